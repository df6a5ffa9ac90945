v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 100 0 0 {name=p1 lab=inp}
C {opin.sym} -300 140 0 0 {name=p2 lab=out}
C {ipin.sym} -300 180 0 0 {name=p3 lab=ibias}
C {iopin.sym} -300 220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 260 0 0 {name=p5 lab=vss}
T {Dummy node buffer} -300 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 610 0 0 {name=MNB L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 580 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 640 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 610 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 610 0 0 {name=l9 sig_type=std_logic lab=vss}
T {ibias diode} 140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 610 0 0 {name=MNT L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 580 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 640 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 610 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 610 0 0 {name=l13 sig_type=std_logic lab=vss}
T {wide: low Vds at inp 0.6 V} 400 590 0 0 0.2 0.2 {}
T {input pair, out fed back} 300 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 440 0 0 {name=MNI L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 410 0 0 {name=l14 sig_type=std_logic lab=mir}
C {lab_pin.sym} 380 470 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 440 0 0 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} 380 440 0 0 {name=l17 sig_type=std_logic lab=vss}
T {lvt, wide: inp down to 0.6 V} 400 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 440 0 0 {name=MNO L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 410 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 470 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 440 0 0 {name=l20 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 440 0 0 {name=l21 sig_type=std_logic lab=vss}
T {as MNI} 660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 270 0 0 {name=MPL L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 240 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l23 sig_type=std_logic lab=mir}
C {lab_pin.sym} 340 270 0 0 {name=l24 sig_type=std_logic lab=mir}
C {lab_pin.sym} 380 270 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {lvt: mir above tail at 1.2 V; long L for gain} 400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 270 0 0 {name=MPO L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 240 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 300 0 0 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 270 0 0 {name=l28 sig_type=std_logic lab=mir}
C {lab_pin.sym} 640 270 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {as MPL} 660 250 0 0 0.2 0.2 {}
