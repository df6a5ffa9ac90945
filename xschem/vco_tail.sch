v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p0 lab=vctrl}
C {ipin.sym} -400 -270 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=ibias}
C {opin.sym} -400 -210 0 0 {name=p3 lab=vtail}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l_100020_100170 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l_100020_100230 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l_99980_100200 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 200 0 0 {name=l_100020_100200 sig_type=std_logic lab=vss}
T {20 uA in, L 1 to match} 30 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l_100220_100170 sig_type=std_logic lab=sum}
C {lab_pin.sym} 220 230 0 0 {name=l_100220_100230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l_100180_100200 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 200 0 0 {name=l_100220_100200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MV L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l_100420_100170 sig_type=std_logic lab=sum}
C {lab_pin.sym} 420 230 0 0 {name=l_100420_100230 sig_type=std_logic lab=deg}
C {lab_pin.sym} 380 200 0 0 {name=l_100380_100200 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 420 200 0 0 {name=l_100420_100200 sig_type=std_logic lab=vss}
T {lvt: on below 0.5 V, linear with RD} 430 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 350 0 0 {name=RD L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 320 0 0 {name=l_100400_100320 sig_type=std_logic lab=deg}
C {lab_pin.sym} 400 380 0 0 {name=l_100400_100380 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 350 0 0 {name=l_100380_100350 sig_type=std_logic lab=vss}
T {about 29 kOhm: sets Kvco} 420 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_100220_99970 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 30 0 0 {name=l_100220_100030 sig_type=std_logic lab=sum}
C {lab_pin.sym} 180 0 0 0 {name=l_100180_100000 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 0 0 0 {name=l_100220_100000 sig_type=std_logic lab=vss}
T {cuts the diode leg when off} 230 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l_100420_99770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l_100420_99830 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 -200 0 0 {name=l_100380_99800 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 -200 0 0 {name=l_100420_99800 sig_type=std_logic lab=vdd}
T {parks pg at vdd when off} 430 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MD L=0.3 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l_100020_99770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l_100020_99830 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 -200 0 0 {name=l_99980_99800 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -200 0 0 {name=l_100020_99800 sig_type=std_logic lab=vdd}
T {mirror unit, L 0.3} 30 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MT L=0.3 W=7 nf=1 mult=50 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l_100720_99770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -170 0 0 {name=l_100720_99830 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 680 -200 0 0 {name=l_100680_99800 sig_type=std_logic lab=pg}
C {lab_pin.sym} 720 -200 0 0 {name=l_100720_99800 sig_type=std_logic lab=vdd}
T {50 units: 0.95 to 1.55 mA} 730 -245 0 0 0.2 0.2 {}
