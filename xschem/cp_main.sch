v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 100 0 0 {name=p1 lab=up}
C {ipin.sym} -300 140 0 0 {name=p2 lab=upb}
C {ipin.sym} -300 180 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 220 0 0 {name=p4 lab=dnb}
C {ipin.sym} -300 260 0 0 {name=p5 lab=icp[2:0]}
C {ipin.sym} -300 300 0 0 {name=p6 lab=ibias}
C {iopin.sym} -300 340 0 0 {name=p7 lab=vctrl}
C {iopin.sym} -300 380 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 420 0 0 {name=p9 lab=vss}
T {Main charge pump} -300 -100 0 0 0.2 0.2 {}
T {Every unit is four 2.5 uA sub-cells, and cp_comp holds one sub-cell per unit, so both pumps lose the same charge per unit} 100 -140 0 0 0.2 0.2 {}
T {5 units, always on} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPCa L=0.15 W=0.6 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 130 0 0 {name=l11 sig_type=std_logic lab=pa_k}
C {lab_pin.sym} 80 100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {static code switch: 5 mV drop} 140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 270 0 0 {name=MPSa L=0.15 W=0.42 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 240 0 0 {name=l14 sig_type=std_logic lab=pa_k}
C {lab_pin.sym} 120 300 0 0 {name=l15 sig_type=std_logic lab=pa_s}
C {lab_pin.sym} 80 270 0 0 {name=l16 sig_type=std_logic lab=upb}
C {lab_pin.sym} 120 270 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {hvt, minimum: off leakage, upb load} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MPIa L=0.5 W=1.1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 0 {name=l18 sig_type=std_logic lab=pa_s}
C {lab_pin.sym} 120 470 0 0 {name=l19 sig_type=std_logic lab=pa_c}
C {lab_pin.sym} 80 440 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 440 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {Vov 0.2 V: headroom at 1.2 V} 140 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 610 0 0 {name=MPKa L=0.5 W=2.0 nf=2 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 580 0 0 {name=l22 sig_type=std_logic lab=pa_c}
C {lab_pin.sym} 120 640 0 0 {name=l23 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 80 610 0 0 {name=l24 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 120 610 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {cascode, 2 fingers: half the drain leakage} 140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 780 0 0 {name=MNKa L=0.5 W=0.7 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 750 0 0 {name=l26 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 120 810 0 0 {name=l27 sig_type=std_logic lab=na_c}
C {lab_pin.sym} 80 780 0 0 {name=l28 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 120 780 0 0 {name=l29 sig_type=std_logic lab=vss}
T {cascode: rout over 0.5 to 1.2 V} 140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 950 0 0 {name=MNIa L=0.875 W=0.7 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 920 0 0 {name=l30 sig_type=std_logic lab=na_c}
C {lab_pin.sym} 120 980 0 0 {name=l31 sig_type=std_logic lab=na_s}
C {lab_pin.sym} 80 950 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 950 0 0 {name=l33 sig_type=std_logic lab=vss}
T {its Cgs balances up and dn charge} 140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1120 0 0 {name=MNSa L=0.15 W=0.42 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1090 0 0 {name=l34 sig_type=std_logic lab=na_s}
C {lab_pin.sym} 120 1150 0 0 {name=l35 sig_type=std_logic lab=na_k}
C {lab_pin.sym} 80 1120 0 0 {name=l36 sig_type=std_logic lab=dn}
C {lab_pin.sym} 120 1120 0 0 {name=l37 sig_type=std_logic lab=vss}
T {minimum: dn load} 140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1290 0 0 {name=MNCa L=0.15 W=0.42 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1260 0 0 {name=l38 sig_type=std_logic lab=na_k}
C {lab_pin.sym} 120 1320 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1290 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1290 0 0 {name=l41 sig_type=std_logic lab=vss}
T {static code switch} 140 1270 0 0 0.2 0.2 {}
T {1 unit on icp[0], sized as above} 300 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=MPC0 L=0.15 W=0.6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 70 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 130 0 0 {name=l43 sig_type=std_logic lab=p0_k}
C {lab_pin.sym} 340 100 0 0 {name=l44 sig_type=std_logic lab=icpb0}
C {lab_pin.sym} 380 100 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 270 0 0 {name=MPS0 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 380 240 0 0 {name=l46 sig_type=std_logic lab=p0_k}
C {lab_pin.sym} 380 300 0 0 {name=l47 sig_type=std_logic lab=p0_s}
C {lab_pin.sym} 340 270 0 0 {name=l48 sig_type=std_logic lab=upb}
C {lab_pin.sym} 380 270 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=MPI0 L=0.5 W=1.1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 0 {name=l50 sig_type=std_logic lab=p0_s}
C {lab_pin.sym} 380 470 0 0 {name=l51 sig_type=std_logic lab=p0_c}
C {lab_pin.sym} 340 440 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 440 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 610 0 0 {name=MPK0 L=0.5 W=2.0 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 580 0 0 {name=l54 sig_type=std_logic lab=p0_c}
C {lab_pin.sym} 380 640 0 0 {name=l55 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 340 610 0 0 {name=l56 sig_type=std_logic lab=vbpc0}
C {lab_pin.sym} 380 610 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 780 0 0 {name=MNK0 L=0.5 W=0.7 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l58 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 380 810 0 0 {name=l59 sig_type=std_logic lab=n0_c}
C {lab_pin.sym} 340 780 0 0 {name=l60 sig_type=std_logic lab=vbnc0}
C {lab_pin.sym} 380 780 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 950 0 0 {name=MNI0 L=0.875 W=0.7 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 920 0 0 {name=l62 sig_type=std_logic lab=n0_c}
C {lab_pin.sym} 380 980 0 0 {name=l63 sig_type=std_logic lab=n0_s}
C {lab_pin.sym} 340 950 0 0 {name=l64 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 950 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1120 0 0 {name=MNS0 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1090 0 0 {name=l66 sig_type=std_logic lab=n0_s}
C {lab_pin.sym} 380 1150 0 0 {name=l67 sig_type=std_logic lab=n0_k}
C {lab_pin.sym} 340 1120 0 0 {name=l68 sig_type=std_logic lab=dn}
C {lab_pin.sym} 380 1120 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1290 0 0 {name=MNC0 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1260 0 0 {name=l70 sig_type=std_logic lab=n0_k}
C {lab_pin.sym} 380 1320 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1290 0 0 {name=l72 sig_type=std_logic lab=icp[0]}
C {lab_pin.sym} 380 1290 0 0 {name=l73 sig_type=std_logic lab=vss}
T {2 units on icp[1], sized as above} 560 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MPC1 L=0.15 W=0.6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 130 0 0 {name=l75 sig_type=std_logic lab=p1_k}
C {lab_pin.sym} 600 100 0 0 {name=l76 sig_type=std_logic lab=icpb1}
C {lab_pin.sym} 640 100 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 270 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 640 240 0 0 {name=l78 sig_type=std_logic lab=p1_k}
C {lab_pin.sym} 640 300 0 0 {name=l79 sig_type=std_logic lab=p1_s}
C {lab_pin.sym} 600 270 0 0 {name=l80 sig_type=std_logic lab=upb}
C {lab_pin.sym} 640 270 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 440 0 0 {name=MPI1 L=0.5 W=1.1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 410 0 0 {name=l82 sig_type=std_logic lab=p1_s}
C {lab_pin.sym} 640 470 0 0 {name=l83 sig_type=std_logic lab=p1_c}
C {lab_pin.sym} 600 440 0 0 {name=l84 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 440 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 610 0 0 {name=MPK1 L=0.5 W=2.0 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 580 0 0 {name=l86 sig_type=std_logic lab=p1_c}
C {lab_pin.sym} 640 640 0 0 {name=l87 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 600 610 0 0 {name=l88 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 640 610 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 780 0 0 {name=MNK1 L=0.5 W=0.7 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l90 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 640 810 0 0 {name=l91 sig_type=std_logic lab=n1_c}
C {lab_pin.sym} 600 780 0 0 {name=l92 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 640 780 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 950 0 0 {name=MNI1 L=0.875 W=0.7 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 920 0 0 {name=l94 sig_type=std_logic lab=n1_c}
C {lab_pin.sym} 640 980 0 0 {name=l95 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 600 950 0 0 {name=l96 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 950 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1120 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1090 0 0 {name=l98 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 640 1150 0 0 {name=l99 sig_type=std_logic lab=n1_k}
C {lab_pin.sym} 600 1120 0 0 {name=l100 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 1120 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1290 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1260 0 0 {name=l102 sig_type=std_logic lab=n1_k}
C {lab_pin.sym} 640 1320 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1290 0 0 {name=l104 sig_type=std_logic lab=icp[1]}
C {lab_pin.sym} 640 1290 0 0 {name=l105 sig_type=std_logic lab=vss}
T {4 units on icp[2], sized as above} 820 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 0 {name=MPC2 L=0.15 W=0.6 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 130 0 0 {name=l107 sig_type=std_logic lab=p2_k}
C {lab_pin.sym} 860 100 0 0 {name=l108 sig_type=std_logic lab=icpb2}
C {lab_pin.sym} 900 100 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 270 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 900 240 0 0 {name=l110 sig_type=std_logic lab=p2_k}
C {lab_pin.sym} 900 300 0 0 {name=l111 sig_type=std_logic lab=p2_s}
C {lab_pin.sym} 860 270 0 0 {name=l112 sig_type=std_logic lab=upb}
C {lab_pin.sym} 900 270 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 440 0 0 {name=MPI2 L=0.5 W=1.1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 410 0 0 {name=l114 sig_type=std_logic lab=p2_s}
C {lab_pin.sym} 900 470 0 0 {name=l115 sig_type=std_logic lab=p2_c}
C {lab_pin.sym} 860 440 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 440 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 610 0 0 {name=MPK2 L=0.5 W=2.0 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 580 0 0 {name=l118 sig_type=std_logic lab=p2_c}
C {lab_pin.sym} 900 640 0 0 {name=l119 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 860 610 0 0 {name=l120 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 900 610 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 780 0 0 {name=MNK2 L=0.5 W=0.7 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l122 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 900 810 0 0 {name=l123 sig_type=std_logic lab=n2_c}
C {lab_pin.sym} 860 780 0 0 {name=l124 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 900 780 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 950 0 0 {name=MNI2 L=0.875 W=0.7 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 920 0 0 {name=l126 sig_type=std_logic lab=n2_c}
C {lab_pin.sym} 900 980 0 0 {name=l127 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} 860 950 0 0 {name=l128 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 900 950 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1120 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1090 0 0 {name=l130 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} 900 1150 0 0 {name=l131 sig_type=std_logic lab=n2_k}
C {lab_pin.sym} 860 1120 0 0 {name=l132 sig_type=std_logic lab=dn}
C {lab_pin.sym} 900 1120 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1290 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1260 0 0 {name=l134 sig_type=std_logic lab=n2_k}
C {lab_pin.sym} 900 1320 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1290 0 0 {name=l136 sig_type=std_logic lab=icp[2]}
C {lab_pin.sym} 900 1290 0 0 {name=l137 sig_type=std_logic lab=vss}
T {code complements} 1080 1370 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1140 1460 0 0 {name=XI0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1100 1460 0 0 {name=l138 sig_type=std_logic lab=icp[0]}
C {lab_pin.sym} 1180 1460 0 0 {name=l139 sig_type=std_logic lab=icpb0}
C {sky130_stdcells/inv_1.sym} 1140 1630 0 0 {name=XI1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1100 1630 0 0 {name=l140 sig_type=std_logic lab=icp[1]}
C {lab_pin.sym} 1180 1630 0 0 {name=l141 sig_type=std_logic lab=icpb1}
C {sky130_stdcells/inv_1.sym} 1140 1800 0 0 {name=XI2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1100 1800 0 0 {name=l142 sig_type=std_logic lab=icp[2]}
C {lab_pin.sym} 1180 1800 0 0 {name=l143 sig_type=std_logic lab=icpb2}
T {load balance} 1340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 100 0 0 {name=MPLD L=0.15 W=0.42 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 130 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 100 0 0 {name=l146 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1420 100 0 0 {name=l147 sig_type=std_logic lab=vdd}
T {dnb sees what upb sees} 1440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1290 0 0 {name=MNLU L=0.15 W=0.42 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1260 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1320 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1290 0 0 {name=l150 sig_type=std_logic lab=up}
C {lab_pin.sym} 1420 1290 0 0 {name=l151 sig_type=std_logic lab=vss}
T {up sees what dn sees} 1440 1270 0 0 0.2 0.2 {}
T {N reference from ibias} 1860 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 950 0 0 {name=MNRK L=0.5 W=0.7 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 920 0 0 {name=l152 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1940 980 0 0 {name=l153 sig_type=std_logic lab=nr_c}
C {lab_pin.sym} 1900 950 0 0 {name=l154 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1940 950 0 0 {name=l155 sig_type=std_logic lab=vss}
T {as unit cascode} 1960 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1120 0 0 {name=MNRI L=0.875 W=0.7 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1090 0 0 {name=l156 sig_type=std_logic lab=nr_c}
C {lab_pin.sym} 1940 1150 0 0 {name=l157 sig_type=std_logic lab=nr_s}
C {lab_pin.sym} 1900 1120 0 0 {name=l158 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1940 1120 0 0 {name=l159 sig_type=std_logic lab=vss}
T {unit source, ibias diode} 1960 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1290 0 0 {name=MNRS L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1260 0 0 {name=l160 sig_type=std_logic lab=nr_s}
C {lab_pin.sym} 1940 1320 0 0 {name=l161 sig_type=std_logic lab=nr_k}
C {lab_pin.sym} 1900 1290 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1290 0 0 {name=l163 sig_type=std_logic lab=vss}
T {replica of dn switch} 1960 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1460 0 0 {name=MNRC L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1430 0 0 {name=l164 sig_type=std_logic lab=nr_k}
C {lab_pin.sym} 1940 1490 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 1460 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1460 0 0 {name=l167 sig_type=std_logic lab=vss}
T {replica of code switch} 1960 1440 0 0 0.2 0.2 {}
T {P reference from one N unit} 2120 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 950 0 0 {name=MNQK L=0.5 W=0.7 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 920 0 0 {name=l168 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2200 980 0 0 {name=l169 sig_type=std_logic lab=nq_c}
C {lab_pin.sym} 2160 950 0 0 {name=l170 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2200 950 0 0 {name=l171 sig_type=std_logic lab=vss}
T {as unit} 2220 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1120 0 0 {name=MNQI L=0.875 W=0.7 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 1090 0 0 {name=l172 sig_type=std_logic lab=nq_c}
C {lab_pin.sym} 2200 1150 0 0 {name=l173 sig_type=std_logic lab=nq_s}
C {lab_pin.sym} 2160 1120 0 0 {name=l174 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2200 1120 0 0 {name=l175 sig_type=std_logic lab=vss}
T {as unit} 2220 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1290 0 0 {name=MNQS L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 1260 0 0 {name=l176 sig_type=std_logic lab=nq_s}
C {lab_pin.sym} 2200 1320 0 0 {name=l177 sig_type=std_logic lab=nq_k}
C {lab_pin.sym} 2160 1290 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 1290 0 0 {name=l179 sig_type=std_logic lab=vss}
T {as unit} 2220 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1460 0 0 {name=MNQC L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 1430 0 0 {name=l180 sig_type=std_logic lab=nq_k}
C {lab_pin.sym} 2200 1490 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 1460 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 1460 0 0 {name=l183 sig_type=std_logic lab=vss}
T {as unit} 2220 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 270 0 0 {name=MPRC L=0.15 W=0.6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 240 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 300 0 0 {name=l185 sig_type=std_logic lab=pr_k}
C {lab_pin.sym} 2420 270 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 270 0 0 {name=l187 sig_type=std_logic lab=vdd}
T {replica of code switch} 2480 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2440 440 0 0 {name=MPRS L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2460 410 0 0 {name=l188 sig_type=std_logic lab=pr_k}
C {lab_pin.sym} 2460 470 0 0 {name=l189 sig_type=std_logic lab=pr_s}
C {lab_pin.sym} 2420 440 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 440 0 0 {name=l191 sig_type=std_logic lab=vdd}
T {replica of up switch} 2480 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 610 0 0 {name=MPRI L=0.5 W=1.1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 580 0 0 {name=l192 sig_type=std_logic lab=pr_s}
C {lab_pin.sym} 2460 640 0 0 {name=l193 sig_type=std_logic lab=pr_c}
C {lab_pin.sym} 2420 610 0 0 {name=l194 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2460 610 0 0 {name=l195 sig_type=std_logic lab=vdd}
T {unit source, vbp diode} 2480 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 780 0 0 {name=MPRK L=0.5 W=2.0 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 750 0 0 {name=l196 sig_type=std_logic lab=pr_c}
C {lab_pin.sym} 2460 810 0 0 {name=l197 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 780 0 0 {name=l198 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2460 780 0 0 {name=l199 sig_type=std_logic lab=vdd}
T {as unit cascode} 2480 760 0 0 0.2 0.2 {}
T {cascode gates} 2640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 610 0 0 {name=MPB L=0.8 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 580 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 640 0 0 {name=l201 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2680 610 0 0 {name=l202 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2720 610 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {L=0.8: vbpc near 0.5 V, so pa_c idles above 1.1 V, over vctrl and vcl} 2740 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 610 0 0 {name=MPB2 L=0.8 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 580 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 640 0 0 {name=l205 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2940 610 0 0 {name=l206 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2980 610 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {as MPB} 3000 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 950 0 0 {name=MNB L=0.875 W=0.7 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 920 0 0 {name=l208 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2720 980 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 950 0 0 {name=l210 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2720 950 0 0 {name=l211 sig_type=std_logic lab=vss}
T {unit mirror, no cascode needed} 2740 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 950 0 0 {name=MNB2 L=3 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 920 0 0 {name=l212 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2980 980 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 950 0 0 {name=l214 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2980 950 0 0 {name=l215 sig_type=std_logic lab=vss}
T {L=3: vbnc near 1.0 V, so na_c idles below 0.56 V, under vctrl and vcl} 3000 930 0 0 0.2 0.2 {}
T {bias decoupling} 3160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 440 0 0 {name=CBP model=cap_mim_m3_1 W=10 L=10 MF=4 spiceprefix=X}
C {lab_pin.sym} 3220 410 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 470 0 0 {name=l217 sig_type=std_logic lab=vbp}
T {four of cp_comp's: the MIM edge term does not scale with area} 3240 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 440 0 0 {name=CBPC model=cap_mim_m3_1 W=10 L=10 MF=4 spiceprefix=X}
C {lab_pin.sym} 3480 410 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 470 0 0 {name=l219 sig_type=std_logic lab=vbpc}
T {as CBP} 3500 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 1120 0 0 {name=CBN model=cap_mim_m3_1 W=10 L=10 MF=4 spiceprefix=X}
C {lab_pin.sym} 3220 1090 0 0 {name=l220 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3220 1150 0 0 {name=l221 sig_type=std_logic lab=vss}
T {as CBP} 3240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 1120 0 0 {name=CBNC model=cap_mim_m3_1 W=10 L=10 MF=4 spiceprefix=X}
C {lab_pin.sym} 3480 1090 0 0 {name=l222 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3480 1150 0 0 {name=l223 sig_type=std_logic lab=vss}
T {as CBP} 3500 1100 0 0 0.2 0.2 {}
C {capa.sym} 3740 440 0 0 {name=cw_vctrl m=1 value=10f}
C {lab_pin.sym} 3740 410 0 0 {name=l224 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 3740 470 0 0 {name=l225 sig_type=std_logic lab=vss}
T {50 um M2 at 0.2 fF/um} 3760 420 0 0 0.2 0.2 {}
C {capa.sym} 3740 610 0 0 {name=cw_up m=1 value=3f}
C {lab_pin.sym} 3740 580 0 0 {name=l226 sig_type=std_logic lab=up}
C {lab_pin.sym} 3740 640 0 0 {name=l227 sig_type=std_logic lab=vss}
T {15 um M1 at 0.2 fF/um} 3760 590 0 0 0.2 0.2 {}
C {capa.sym} 3740 780 0 0 {name=cw_upb m=1 value=3f}
C {lab_pin.sym} 3740 750 0 0 {name=l228 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3740 810 0 0 {name=l229 sig_type=std_logic lab=vss}
T {15 um M1 at 0.2 fF/um} 3760 760 0 0 0.2 0.2 {}
C {capa.sym} 3740 950 0 0 {name=cw_dn m=1 value=3f}
C {lab_pin.sym} 3740 920 0 0 {name=l230 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3740 980 0 0 {name=l231 sig_type=std_logic lab=vss}
T {15 um M1 at 0.2 fF/um} 3760 930 0 0 0.2 0.2 {}
C {capa.sym} 3740 1120 0 0 {name=cw_dnb m=1 value=3f}
C {lab_pin.sym} 3740 1090 0 0 {name=l232 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3740 1150 0 0 {name=l233 sig_type=std_logic lab=vss}
T {15 um M1 at 0.2 fF/um} 3760 1100 0 0 0.2 0.2 {}
T {cascode gates of the code units} 300 1420 0 0 0.2 0.2 {}
T {An off unit's cascodes are held off, so the floating nodes of its cells trade no charge with the output.} 300 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1560 0 0 {name=MPKS0 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1530 0 0 {name=lq1 sig_type=std_logic lab=vbpc0}
C {lab_pin.sym} 340 1560 0 0 {name=lq2 sig_type=std_logic lab=icp[0]}
C {lab_pin.sym} 380 1590 0 0 {name=lq3 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 380 1560 0 0 {name=lq4 sig_type=std_logic lab=vss}
T {static, minimum: vbpc while the unit is on, one per sub-cell} 400 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1730 0 0 {name=MPKO0 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1700 0 0 {name=lq5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1730 0 0 {name=lq6 sig_type=std_logic lab=icp[0]}
C {lab_pin.sym} 380 1760 0 0 {name=lq7 sig_type=std_logic lab=vbpc0}
C {lab_pin.sym} 380 1730 0 0 {name=lq8 sig_type=std_logic lab=vdd}
T {static, minimum: MPK off while the unit is off} 400 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1900 0 0 {name=MNKS0 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1870 0 0 {name=lq9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 340 1900 0 0 {name=lq10 sig_type=std_logic lab=icpb0}
C {lab_pin.sym} 380 1930 0 0 {name=lq11 sig_type=std_logic lab=vbnc0}
C {lab_pin.sym} 380 1900 0 0 {name=lq12 sig_type=std_logic lab=vdd}
T {static, minimum: vbnc while the unit is on} 400 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2070 0 0 {name=MNKO0 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2040 0 0 {name=lq13 sig_type=std_logic lab=vbnc0}
C {lab_pin.sym} 340 2070 0 0 {name=lq14 sig_type=std_logic lab=icpb0}
C {lab_pin.sym} 380 2100 0 0 {name=lq15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2070 0 0 {name=lq16 sig_type=std_logic lab=vss}
T {static, minimum: MNK off while the unit is off} 400 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1560 0 0 {name=MPKS1 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1530 0 0 {name=lq17 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 600 1560 0 0 {name=lq18 sig_type=std_logic lab=icp[1]}
C {lab_pin.sym} 640 1590 0 0 {name=lq19 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 640 1560 0 0 {name=lq20 sig_type=std_logic lab=vss}
T {as MPKS0} 660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1730 0 0 {name=MPKO1 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1700 0 0 {name=lq21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1730 0 0 {name=lq22 sig_type=std_logic lab=icp[1]}
C {lab_pin.sym} 640 1760 0 0 {name=lq23 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 640 1730 0 0 {name=lq24 sig_type=std_logic lab=vdd}
T {as MPKO0} 660 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1900 0 0 {name=MNKS1 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1870 0 0 {name=lq25 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 600 1900 0 0 {name=lq26 sig_type=std_logic lab=icpb1}
C {lab_pin.sym} 640 1930 0 0 {name=lq27 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 640 1900 0 0 {name=lq28 sig_type=std_logic lab=vdd}
T {as MNKS0} 660 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2070 0 0 {name=MNKO1 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2040 0 0 {name=lq29 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 600 2070 0 0 {name=lq30 sig_type=std_logic lab=icpb1}
C {lab_pin.sym} 640 2100 0 0 {name=lq31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2070 0 0 {name=lq32 sig_type=std_logic lab=vss}
T {as MNKO0} 660 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1560 0 0 {name=MPKS2 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1530 0 0 {name=lq33 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 860 1560 0 0 {name=lq34 sig_type=std_logic lab=icp[2]}
C {lab_pin.sym} 900 1590 0 0 {name=lq35 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 900 1560 0 0 {name=lq36 sig_type=std_logic lab=vss}
T {as MPKS0} 920 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1730 0 0 {name=MPKO2 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1700 0 0 {name=lq37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1730 0 0 {name=lq38 sig_type=std_logic lab=icp[2]}
C {lab_pin.sym} 900 1760 0 0 {name=lq39 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 900 1730 0 0 {name=lq40 sig_type=std_logic lab=vdd}
T {as MPKO0} 920 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1900 0 0 {name=MNKS2 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1870 0 0 {name=lq41 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 860 1900 0 0 {name=lq42 sig_type=std_logic lab=icpb2}
C {lab_pin.sym} 900 1930 0 0 {name=lq43 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 900 1900 0 0 {name=lq44 sig_type=std_logic lab=vdd}
T {as MNKS0} 920 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2070 0 0 {name=MNKO2 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2040 0 0 {name=lq45 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 860 2070 0 0 {name=lq46 sig_type=std_logic lab=icpb2}
C {lab_pin.sym} 900 2100 0 0 {name=lq47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2070 0 0 {name=lq48 sig_type=std_logic lab=vss}
T {as MNKO0} 920 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 1290 0 0 {name=CBNW model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3740 1260 0 0 {name=lq900 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3740 1320 0 0 {name=lq901 sig_type=std_logic lab=vss}
T {24 fF, three of cw_ibias_cc in bias: cp_comp's ibias route is as long as this one} 3760 1270 0 0 0.2 0.2 {}
