v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p0 lab=clk}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MTAIL L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_100020_100270 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 330 0 0 {name=l_100020_100330 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l_99980_100300 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 300 0 0 {name=l_100020_100300 sig_type=std_logic lab=vss}
T {clocked tail, 2.5 Gb/s} 30 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MIN L=0.15 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l_100020_100120 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 180 0 0 {name=l_100020_100180 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 150 0 0 {name=l_99980_100150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 150 0 0 {name=l_100020_100150 sig_type=std_logic lab=vss}
T {input pair, data at vdd} 30 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPX L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l_100320_99970 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l_100320_100030 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l_100280_100000 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 0 0 0 {name=l_100320_100000 sig_type=std_logic lab=vdd}
T {precharge, both sides} 330 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MLN L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_100020_99970 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 30 0 0 {name=l_100020_100030 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l_99980_100000 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_100020_100000 sig_type=std_logic lab=vss}
T {falling latch side} 30 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MPO L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l_100320_99820 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -120 0 0 {name=l_100320_99880 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 -150 0 0 {name=l_100280_99850 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 -150 0 0 {name=l_100320_99850 sig_type=std_logic lab=vdd}
T {precharge, both sides} 330 -195 0 0 0.2 0.2 {}
T {wire loads} -250 550 0 0 0.3 0.3 {}
C {capa.sym} 0 600 0 0 {name=cw_tail m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 0 {name=l_w0_top sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 630 0 0 {name=l_w0_bot sig_type=std_logic lab=vss}
T {5 um M1} 20 555 0 0 0.2 0.2 {}
C {capa.sym} 200 600 0 0 {name=cw_x m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 570 0 0 {name=l_w1_top sig_type=std_logic lab=x}
C {lab_pin.sym} 200 630 0 0 {name=l_w1_bot sig_type=std_logic lab=vss}
T {5 um M1} 220 555 0 0 0.2 0.2 {}
C {capa.sym} 400 600 0 0 {name=cw_out m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 570 0 0 {name=l_w2_top sig_type=std_logic lab=out}
C {lab_pin.sym} 400 630 0 0 {name=l_w2_bot sig_type=std_logic lab=vss}
T {5 um M1} 420 555 0 0 0.2 0.2 {}
