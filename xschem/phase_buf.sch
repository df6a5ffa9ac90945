v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p0 lab=in}
C {opin.sym} -400 -270 0 0 {name=p1 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l_100020_99870 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l_100020_99930 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -100 0 0 {name=l_99980_99900 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -100 0 0 {name=l_100020_99900 sig_type=std_logic lab=vdd}
T {hvt: off with input at vtail; W 4, since it sets only the falling edge and trims the trip point} 30 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l_100020_100070 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 130 0 0 {name=l_100020_100130 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l_99980_100100 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 100 0 0 {name=l_100020_100100 sig_type=std_logic lab=vss}
T {W 16: with MP1's, its threshold mismatch sets the spacing of the rising edges} 30 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP2 L=0.15 W=16 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l_100320_99870 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -70 0 0 {name=l_100320_99930 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 -100 0 0 {name=l_100280_99900 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 -100 0 0 {name=l_100320_99900 sig_type=std_logic lab=vdd}
T {about 55 ps into 0.25 pF} 330 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN2 L=0.15 W=12 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l_100320_100070 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 130 0 0 {name=l_100320_100130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l_100280_100100 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 100 0 0 {name=l_100320_100100 sig_type=std_logic lab=vss}
T {about 50 ps into 0.25 pF} 330 55 0 0 0.2 0.2 {}
T {wire loads} -250 350 0 0 0.3 0.3 {}
C {capa.sym} 0 400 0 0 {name=cw_in m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 370 0 0 {name=l_w0_top sig_type=std_logic lab=in}
C {lab_pin.sym} 0 430 0 0 {name=l_w0_bot sig_type=std_logic lab=vss}
T {15 um M2 from the ring's port} 20 355 0 0 0.2 0.2 {}
C {capa.sym} 200 400 0 0 {name=cw_mid m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 370 0 0 {name=l_w1_top sig_type=std_logic lab=mid}
C {lab_pin.sym} 200 430 0 0 {name=l_w1_bot sig_type=std_logic lab=vss}
T {20 um M1 to six gates} 220 355 0 0 0.2 0.2 {}
C {capa.sym} 400 400 0 0 {name=cw_out m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 370 0 0 {name=l_w2_top sig_type=std_logic lab=out}
C {lab_pin.sym} 400 430 0 0 {name=l_w2_bot sig_type=std_logic lab=vss}
T {15 um M2 to the lane route} 420 355 0 0 0.2 0.2 {}
