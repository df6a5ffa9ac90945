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
C {ipin.sym} -300 300 0 0 {name=p6 lab=en}
C {ipin.sym} -300 340 0 0 {name=p7 lab=ibias}
C {ipin.sym} -300 380 0 0 {name=p8 lab=ibias_amp}
C {iopin.sym} -300 420 0 0 {name=p9 lab=vcl}
C {iopin.sym} -300 460 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 500 0 0 {name=p11 lab=vss}
T {Compensation charge pump} -300 -100 0 0 0.2 0.2 {}
T {A quarter-scale copy of cp_main: one 2.5 uA sub-cell for each of its units, on the same drivers} 100 -140 0 0 0.2 0.2 {}
T {5 units, always on} 40 10 0 0 0.2 0.2 {}
T {every device as in cp_main} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPCa L=0.15 W=0.6 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 130 0 0 {name=l11 sig_type=std_logic lab=pa_k}
C {lab_pin.sym} 80 100 0 0 {name=l12 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 100 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {static code switch: 5 mV drop} 140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 270 0 0 {name=MPSa L=0.15 W=0.42 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 240 0 0 {name=l14 sig_type=std_logic lab=pa_k}
C {lab_pin.sym} 120 300 0 0 {name=l15 sig_type=std_logic lab=pa_s}
C {lab_pin.sym} 80 270 0 0 {name=l16 sig_type=std_logic lab=upb}
C {lab_pin.sym} 120 270 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {hvt, minimum: off leakage, upb load} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MPIa L=0.5 W=1.1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 0 {name=l18 sig_type=std_logic lab=pa_s}
C {lab_pin.sym} 120 470 0 0 {name=l19 sig_type=std_logic lab=pa_c}
C {lab_pin.sym} 80 440 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 440 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {Vov 0.2 V: headroom at 1.2 V} 140 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 610 0 0 {name=MPKa L=0.5 W=2.0 nf=2 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 580 0 0 {name=l22 sig_type=std_logic lab=pa_c}
C {lab_pin.sym} 120 640 0 0 {name=l23 sig_type=std_logic lab=pump}
C {lab_pin.sym} 80 610 0 0 {name=l24 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 120 610 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {cascode, 2 fingers: half the drain leakage} 140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 780 0 0 {name=MNKa L=0.5 W=0.7 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 750 0 0 {name=l26 sig_type=std_logic lab=pump}
C {lab_pin.sym} 120 810 0 0 {name=l27 sig_type=std_logic lab=na_c}
C {lab_pin.sym} 80 780 0 0 {name=l28 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 120 780 0 0 {name=l29 sig_type=std_logic lab=vss}
T {cascode: rout over 0.5 to 1.2 V} 140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 950 0 0 {name=MNIa L=0.875 W=0.7 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 920 0 0 {name=l30 sig_type=std_logic lab=na_c}
C {lab_pin.sym} 120 980 0 0 {name=l31 sig_type=std_logic lab=na_s}
C {lab_pin.sym} 80 950 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 950 0 0 {name=l33 sig_type=std_logic lab=vss}
T {its Cgs balances up and dn charge} 140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1120 0 0 {name=MNSa L=0.15 W=0.42 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1090 0 0 {name=l34 sig_type=std_logic lab=na_s}
C {lab_pin.sym} 120 1150 0 0 {name=l35 sig_type=std_logic lab=na_k}
C {lab_pin.sym} 80 1120 0 0 {name=l36 sig_type=std_logic lab=dn}
C {lab_pin.sym} 120 1120 0 0 {name=l37 sig_type=std_logic lab=vss}
T {minimum: dn load} 140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1290 0 0 {name=MNCa L=0.15 W=0.42 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1260 0 0 {name=l38 sig_type=std_logic lab=na_k}
C {lab_pin.sym} 120 1320 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1290 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 1290 0 0 {name=l41 sig_type=std_logic lab=vss}
T {static code switch} 140 1270 0 0 0.2 0.2 {}
T {1 unit on icp[0], sized as above} 300 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=MPC0 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 70 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 130 0 0 {name=l43 sig_type=std_logic lab=p0_k}
C {lab_pin.sym} 340 100 0 0 {name=l44 sig_type=std_logic lab=cpb0}
C {lab_pin.sym} 380 100 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 270 0 0 {name=MPS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 380 240 0 0 {name=l46 sig_type=std_logic lab=p0_k}
C {lab_pin.sym} 380 300 0 0 {name=l47 sig_type=std_logic lab=p0_s}
C {lab_pin.sym} 340 270 0 0 {name=l48 sig_type=std_logic lab=upb}
C {lab_pin.sym} 380 270 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=MPI0 L=0.5 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 0 {name=l50 sig_type=std_logic lab=p0_s}
C {lab_pin.sym} 380 470 0 0 {name=l51 sig_type=std_logic lab=p0_c}
C {lab_pin.sym} 340 440 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 440 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 610 0 0 {name=MPK0 L=0.5 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 580 0 0 {name=l54 sig_type=std_logic lab=p0_c}
C {lab_pin.sym} 380 640 0 0 {name=l55 sig_type=std_logic lab=pump}
C {lab_pin.sym} 340 610 0 0 {name=l56 sig_type=std_logic lab=vbpc0}
C {lab_pin.sym} 380 610 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 780 0 0 {name=MNK0 L=0.5 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l58 sig_type=std_logic lab=pump}
C {lab_pin.sym} 380 810 0 0 {name=l59 sig_type=std_logic lab=n0_c}
C {lab_pin.sym} 340 780 0 0 {name=l60 sig_type=std_logic lab=vbnc0}
C {lab_pin.sym} 380 780 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 950 0 0 {name=MNI0 L=0.875 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 920 0 0 {name=l62 sig_type=std_logic lab=n0_c}
C {lab_pin.sym} 380 980 0 0 {name=l63 sig_type=std_logic lab=n0_s}
C {lab_pin.sym} 340 950 0 0 {name=l64 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 950 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1120 0 0 {name=MNS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1090 0 0 {name=l66 sig_type=std_logic lab=n0_s}
C {lab_pin.sym} 380 1150 0 0 {name=l67 sig_type=std_logic lab=n0_k}
C {lab_pin.sym} 340 1120 0 0 {name=l68 sig_type=std_logic lab=dn}
C {lab_pin.sym} 380 1120 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1290 0 0 {name=MNC0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1260 0 0 {name=l70 sig_type=std_logic lab=n0_k}
C {lab_pin.sym} 380 1320 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1290 0 0 {name=l72 sig_type=std_logic lab=cp0}
C {lab_pin.sym} 380 1290 0 0 {name=l73 sig_type=std_logic lab=vss}
T {2 units on icp[1], sized as above} 560 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MPC1 L=0.15 W=0.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 130 0 0 {name=l75 sig_type=std_logic lab=p1_k}
C {lab_pin.sym} 600 100 0 0 {name=l76 sig_type=std_logic lab=cpb1}
C {lab_pin.sym} 640 100 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 270 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 640 240 0 0 {name=l78 sig_type=std_logic lab=p1_k}
C {lab_pin.sym} 640 300 0 0 {name=l79 sig_type=std_logic lab=p1_s}
C {lab_pin.sym} 600 270 0 0 {name=l80 sig_type=std_logic lab=upb}
C {lab_pin.sym} 640 270 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 440 0 0 {name=MPI1 L=0.5 W=1.1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 410 0 0 {name=l82 sig_type=std_logic lab=p1_s}
C {lab_pin.sym} 640 470 0 0 {name=l83 sig_type=std_logic lab=p1_c}
C {lab_pin.sym} 600 440 0 0 {name=l84 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 440 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 610 0 0 {name=MPK1 L=0.5 W=2.0 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 580 0 0 {name=l86 sig_type=std_logic lab=p1_c}
C {lab_pin.sym} 640 640 0 0 {name=l87 sig_type=std_logic lab=pump}
C {lab_pin.sym} 600 610 0 0 {name=l88 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 640 610 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 780 0 0 {name=MNK1 L=0.5 W=0.7 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l90 sig_type=std_logic lab=pump}
C {lab_pin.sym} 640 810 0 0 {name=l91 sig_type=std_logic lab=n1_c}
C {lab_pin.sym} 600 780 0 0 {name=l92 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 640 780 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 950 0 0 {name=MNI1 L=0.875 W=0.7 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 920 0 0 {name=l94 sig_type=std_logic lab=n1_c}
C {lab_pin.sym} 640 980 0 0 {name=l95 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 600 950 0 0 {name=l96 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 950 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1120 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1090 0 0 {name=l98 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 640 1150 0 0 {name=l99 sig_type=std_logic lab=n1_k}
C {lab_pin.sym} 600 1120 0 0 {name=l100 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 1120 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1290 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1260 0 0 {name=l102 sig_type=std_logic lab=n1_k}
C {lab_pin.sym} 640 1320 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1290 0 0 {name=l104 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 640 1290 0 0 {name=l105 sig_type=std_logic lab=vss}
T {4 units on icp[2], sized as above} 820 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 0 {name=MPC2 L=0.15 W=0.6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 130 0 0 {name=l107 sig_type=std_logic lab=p2_k}
C {lab_pin.sym} 860 100 0 0 {name=l108 sig_type=std_logic lab=cpb2}
C {lab_pin.sym} 900 100 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 270 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 900 240 0 0 {name=l110 sig_type=std_logic lab=p2_k}
C {lab_pin.sym} 900 300 0 0 {name=l111 sig_type=std_logic lab=p2_s}
C {lab_pin.sym} 860 270 0 0 {name=l112 sig_type=std_logic lab=upb}
C {lab_pin.sym} 900 270 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 440 0 0 {name=MPI2 L=0.5 W=1.1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 410 0 0 {name=l114 sig_type=std_logic lab=p2_s}
C {lab_pin.sym} 900 470 0 0 {name=l115 sig_type=std_logic lab=p2_c}
C {lab_pin.sym} 860 440 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 440 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 610 0 0 {name=MPK2 L=0.5 W=2.0 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 580 0 0 {name=l118 sig_type=std_logic lab=p2_c}
C {lab_pin.sym} 900 640 0 0 {name=l119 sig_type=std_logic lab=pump}
C {lab_pin.sym} 860 610 0 0 {name=l120 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 900 610 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 780 0 0 {name=MNK2 L=0.5 W=0.7 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l122 sig_type=std_logic lab=pump}
C {lab_pin.sym} 900 810 0 0 {name=l123 sig_type=std_logic lab=n2_c}
C {lab_pin.sym} 860 780 0 0 {name=l124 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 900 780 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 950 0 0 {name=MNI2 L=0.875 W=0.7 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 920 0 0 {name=l126 sig_type=std_logic lab=n2_c}
C {lab_pin.sym} 900 980 0 0 {name=l127 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} 860 950 0 0 {name=l128 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 900 950 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1120 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1090 0 0 {name=l130 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} 900 1150 0 0 {name=l131 sig_type=std_logic lab=n2_k}
C {lab_pin.sym} 860 1120 0 0 {name=l132 sig_type=std_logic lab=dn}
C {lab_pin.sym} 900 1120 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1290 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1260 0 0 {name=l134 sig_type=std_logic lab=n2_k}
C {lab_pin.sym} 900 1320 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1290 0 0 {name=l136 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 900 1290 0 0 {name=l137 sig_type=std_logic lab=vss}
T {code gated by en} 1080 1370 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1140 1460 0 0 {name=XEN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1100 1460 0 0 {name=l138 sig_type=std_logic lab=en}
C {lab_pin.sym} 1180 1460 0 0 {name=l139 sig_type=std_logic lab=enb}
C {sky130_stdcells/nand2_1.sym} 1160 1630 0 0 {name=XG0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1100 1610 0 0 {name=l140 sig_type=std_logic lab=icp[0]}
C {lab_pin.sym} 1100 1650 0 0 {name=l141 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 1630 0 0 {name=l142 sig_type=std_logic lab=cpb0}
C {sky130_stdcells/inv_1.sym} 1340 1630 0 0 {name=XC0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 1630 0 0 {name=l143 sig_type=std_logic lab=cpb0}
C {lab_pin.sym} 1380 1630 0 0 {name=l144 sig_type=std_logic lab=cp0}
C {sky130_stdcells/nand2_1.sym} 1160 1800 0 0 {name=XG1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1100 1780 0 0 {name=l145 sig_type=std_logic lab=icp[1]}
C {lab_pin.sym} 1100 1820 0 0 {name=l146 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 1800 0 0 {name=l147 sig_type=std_logic lab=cpb1}
C {sky130_stdcells/inv_1.sym} 1340 1800 0 0 {name=XC1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 1800 0 0 {name=l148 sig_type=std_logic lab=cpb1}
C {lab_pin.sym} 1380 1800 0 0 {name=l149 sig_type=std_logic lab=cp1}
C {sky130_stdcells/nand2_1.sym} 1160 1970 0 0 {name=XG2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1100 1950 0 0 {name=l150 sig_type=std_logic lab=icp[2]}
C {lab_pin.sym} 1100 1990 0 0 {name=l151 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 1970 0 0 {name=l152 sig_type=std_logic lab=cpb2}
C {sky130_stdcells/inv_1.sym} 1340 1970 0 0 {name=XC2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 1970 0 0 {name=l153 sig_type=std_logic lab=cpb2}
C {lab_pin.sym} 1380 1970 0 0 {name=l154 sig_type=std_logic lab=cp2}
T {load balance} 1340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 100 0 0 {name=MPLD L=0.15 W=0.42 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 130 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 100 0 0 {name=l157 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1420 100 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {as cp_main, a quarter} 1440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1290 0 0 {name=MNLU L=0.15 W=0.42 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1260 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1320 0 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1290 0 0 {name=l161 sig_type=std_logic lab=up}
C {lab_pin.sym} 1420 1290 0 0 {name=l162 sig_type=std_logic lab=vss}
T {as cp_main, a quarter} 1440 1270 0 0 0.2 0.2 {}
T {output to vcl while en, else to the dummy} 1600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 440 0 0 {name=MNEN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 410 0 0 {name=l163 sig_type=std_logic lab=pump}
C {lab_pin.sym} 1680 470 0 0 {name=l164 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 1640 440 0 0 {name=l165 sig_type=std_logic lab=en}
C {lab_pin.sym} 1680 440 0 0 {name=l166 sig_type=std_logic lab=vss}
T {30 uA at a few mV} 1700 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 440 0 0 {name=MPEN L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 410 0 0 {name=l167 sig_type=std_logic lab=pump}
C {lab_pin.sym} 1940 470 0 0 {name=l168 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 1900 440 0 0 {name=l169 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1940 440 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {lvt half carries vcl near 1.2 V} 1960 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 780 0 0 {name=MNDM L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 750 0 0 {name=l171 sig_type=std_logic lab=pump}
C {lab_pin.sym} 1680 810 0 0 {name=l172 sig_type=std_logic lab=dmy}
C {lab_pin.sym} 1640 780 0 0 {name=l173 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1680 780 0 0 {name=l174 sig_type=std_logic lab=vss}
T {leakage only} 1700 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 780 0 0 {name=MPDM L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 750 0 0 {name=l175 sig_type=std_logic lab=pump}
C {lab_pin.sym} 1940 810 0 0 {name=l176 sig_type=std_logic lab=dmy}
C {lab_pin.sym} 1900 780 0 0 {name=l177 sig_type=std_logic lab=en}
C {lab_pin.sym} 1940 780 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {as MNDM} 1960 760 0 0 0.2 0.2 {}
T {dummy node follows vcl} 1600 1000 0 0 0.2 0.2 {}
C {xschem/cp_amp.sym} 1720 1120 0 0 {name=XAMP}
C {lab_pin.sym} 1660 1100 0 0 {name=l179 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 1780 1120 0 0 {name=l180 sig_type=std_logic lab=dmy}
C {lab_pin.sym} 1660 1140 0 0 {name=l181 sig_type=std_logic lab=ibias_amp}
C {lab_pin.sym} 1720 1080 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1160 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 1120 0 0 {name=CDMY model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 1090 0 0 {name=l184 sig_type=std_logic lab=dmy}
C {lab_pin.sym} 1960 1150 0 0 {name=l185 sig_type=std_logic lab=vss}
T {holds dmy through an en edge} 1980 1100 0 0 0.2 0.2 {}
T {N reference from ibias} 2380 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 950 0 0 {name=MNRK L=0.5 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 920 0 0 {name=l186 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2460 980 0 0 {name=l187 sig_type=std_logic lab=nr_c}
C {lab_pin.sym} 2420 950 0 0 {name=l188 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2460 950 0 0 {name=l189 sig_type=std_logic lab=vss}
T {as unit cascode} 2480 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1120 0 0 {name=MNRI L=0.875 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1090 0 0 {name=l190 sig_type=std_logic lab=nr_c}
C {lab_pin.sym} 2460 1150 0 0 {name=l191 sig_type=std_logic lab=nr_s}
C {lab_pin.sym} 2420 1120 0 0 {name=l192 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2460 1120 0 0 {name=l193 sig_type=std_logic lab=vss}
T {unit source, ibias diode} 2480 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1290 0 0 {name=MNRS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1260 0 0 {name=l194 sig_type=std_logic lab=nr_s}
C {lab_pin.sym} 2460 1320 0 0 {name=l195 sig_type=std_logic lab=nr_k}
C {lab_pin.sym} 2420 1290 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 1290 0 0 {name=l197 sig_type=std_logic lab=vss}
T {replica of dn switch} 2480 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1460 0 0 {name=MNRC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1430 0 0 {name=l198 sig_type=std_logic lab=nr_k}
C {lab_pin.sym} 2460 1490 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1460 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 1460 0 0 {name=l201 sig_type=std_logic lab=vss}
T {replica of code switch} 2480 1440 0 0 0.2 0.2 {}
T {P reference from one N unit} 2640 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 950 0 0 {name=MNQK L=0.5 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 920 0 0 {name=l202 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 980 0 0 {name=l203 sig_type=std_logic lab=nq_c}
C {lab_pin.sym} 2680 950 0 0 {name=l204 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2720 950 0 0 {name=l205 sig_type=std_logic lab=vss}
T {as unit} 2740 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1120 0 0 {name=MNQI L=0.875 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1090 0 0 {name=l206 sig_type=std_logic lab=nq_c}
C {lab_pin.sym} 2720 1150 0 0 {name=l207 sig_type=std_logic lab=nq_s}
C {lab_pin.sym} 2680 1120 0 0 {name=l208 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2720 1120 0 0 {name=l209 sig_type=std_logic lab=vss}
T {as unit} 2740 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1290 0 0 {name=MNQS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1260 0 0 {name=l210 sig_type=std_logic lab=nq_s}
C {lab_pin.sym} 2720 1320 0 0 {name=l211 sig_type=std_logic lab=nq_k}
C {lab_pin.sym} 2680 1290 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 1290 0 0 {name=l213 sig_type=std_logic lab=vss}
T {as unit} 2740 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1460 0 0 {name=MNQC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1430 0 0 {name=l214 sig_type=std_logic lab=nq_k}
C {lab_pin.sym} 2720 1490 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 1460 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 1460 0 0 {name=l217 sig_type=std_logic lab=vss}
T {as unit} 2740 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 270 0 0 {name=MPRC L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 240 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 300 0 0 {name=l219 sig_type=std_logic lab=pr_k}
C {lab_pin.sym} 2940 270 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 270 0 0 {name=l221 sig_type=std_logic lab=vdd}
T {replica of code switch} 3000 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2960 440 0 0 {name=MPRS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2980 410 0 0 {name=l222 sig_type=std_logic lab=pr_k}
C {lab_pin.sym} 2980 470 0 0 {name=l223 sig_type=std_logic lab=pr_s}
C {lab_pin.sym} 2940 440 0 0 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 440 0 0 {name=l225 sig_type=std_logic lab=vdd}
T {replica of up switch} 3000 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 610 0 0 {name=MPRI L=0.5 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 580 0 0 {name=l226 sig_type=std_logic lab=pr_s}
C {lab_pin.sym} 2980 640 0 0 {name=l227 sig_type=std_logic lab=pr_c}
C {lab_pin.sym} 2940 610 0 0 {name=l228 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2980 610 0 0 {name=l229 sig_type=std_logic lab=vdd}
T {unit source, vbp diode} 3000 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 780 0 0 {name=MPRK L=0.5 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 750 0 0 {name=l230 sig_type=std_logic lab=pr_c}
C {lab_pin.sym} 2980 810 0 0 {name=l231 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2940 780 0 0 {name=l232 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2980 780 0 0 {name=l233 sig_type=std_logic lab=vdd}
T {as unit cascode} 3000 760 0 0 0.2 0.2 {}
T {cascode gates} 3160 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 610 0 0 {name=MPB L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 580 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3240 640 0 0 {name=l235 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3200 610 0 0 {name=l236 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3240 610 0 0 {name=l237 sig_type=std_logic lab=vdd}
T {L=0.8: vbpc near 0.5 V, so pa_c idles above 1.1 V, over vctrl and vcl} 3260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3480 610 0 0 {name=MPB2 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 580 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3500 640 0 0 {name=l239 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3460 610 0 0 {name=l240 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3500 610 0 0 {name=l241 sig_type=std_logic lab=vdd}
T {as MPB} 3520 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3220 950 0 0 {name=MNB L=0.875 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 920 0 0 {name=l242 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3240 980 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 950 0 0 {name=l244 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3240 950 0 0 {name=l245 sig_type=std_logic lab=vss}
T {unit mirror, no cascode needed} 3260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3480 950 0 0 {name=MNB2 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 920 0 0 {name=l246 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3500 980 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 950 0 0 {name=l248 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3500 950 0 0 {name=l249 sig_type=std_logic lab=vss}
T {L=3: vbnc near 1.0 V, so na_c idles below 0.56 V, under vctrl and vcl} 3520 930 0 0 0.2 0.2 {}
T {bias decoupling} 3680 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 440 0 0 {name=CBP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3740 410 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3740 470 0 0 {name=l251 sig_type=std_logic lab=vbp}
T {a quarter of cp_main's, as its kick} 3760 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 440 0 0 {name=CBPC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 410 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4000 470 0 0 {name=l253 sig_type=std_logic lab=vbpc}
T {as CBP} 4020 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 1120 0 0 {name=CBN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3740 1090 0 0 {name=l254 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3740 1150 0 0 {name=l255 sig_type=std_logic lab=vss}
T {as CBP} 3760 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1120 0 0 {name=CBNC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 1090 0 0 {name=l256 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 4000 1150 0 0 {name=l257 sig_type=std_logic lab=vss}
T {as CBP} 4020 1100 0 0 0.2 0.2 {}
C {capa.sym} 4260 440 0 0 {name=cw_vcl m=1 value=5f}
C {lab_pin.sym} 4260 410 0 0 {name=l258 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 4260 470 0 0 {name=l259 sig_type=std_logic lab=vss}
T {25 um M2 at 0.2 fF/um} 4280 420 0 0 0.2 0.2 {}
C {capa.sym} 4260 610 0 0 {name=cw_pump m=1 value=2f}
C {lab_pin.sym} 4260 580 0 0 {name=l260 sig_type=std_logic lab=pump}
C {lab_pin.sym} 4260 640 0 0 {name=l261 sig_type=std_logic lab=vss}
T {10 um M1 at 0.2 fF/um} 4280 590 0 0 0.2 0.2 {}
C {capa.sym} 4260 780 0 0 {name=cw_dmy m=1 value=4f}
C {lab_pin.sym} 4260 750 0 0 {name=l262 sig_type=std_logic lab=dmy}
C {lab_pin.sym} 4260 810 0 0 {name=l263 sig_type=std_logic lab=vss}
T {20 um M1 at 0.2 fF/um} 4280 760 0 0 0.2 0.2 {}
C {capa.sym} 4260 950 0 0 {name=cw_up m=1 value=2f}
C {lab_pin.sym} 4260 920 0 0 {name=l264 sig_type=std_logic lab=up}
C {lab_pin.sym} 4260 980 0 0 {name=l265 sig_type=std_logic lab=vss}
T {10 um M1 at 0.2 fF/um} 4280 930 0 0 0.2 0.2 {}
C {capa.sym} 4260 1120 0 0 {name=cw_upb m=1 value=2f}
C {lab_pin.sym} 4260 1090 0 0 {name=l266 sig_type=std_logic lab=upb}
C {lab_pin.sym} 4260 1150 0 0 {name=l267 sig_type=std_logic lab=vss}
T {10 um M1 at 0.2 fF/um} 4280 1100 0 0 0.2 0.2 {}
C {capa.sym} 4260 1290 0 0 {name=cw_dn m=1 value=2f}
C {lab_pin.sym} 4260 1260 0 0 {name=l268 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4260 1320 0 0 {name=l269 sig_type=std_logic lab=vss}
T {10 um M1 at 0.2 fF/um} 4280 1270 0 0 0.2 0.2 {}
C {capa.sym} 4260 1460 0 0 {name=cw_dnb m=1 value=2f}
C {lab_pin.sym} 4260 1430 0 0 {name=l270 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 4260 1490 0 0 {name=l271 sig_type=std_logic lab=vss}
T {10 um M1 at 0.2 fF/um} 4280 1440 0 0 0.2 0.2 {}
T {cascode gates of the code units} 300 1420 0 0 0.2 0.2 {}
T {An off unit's cascodes are held off, so the floating nodes of its cells trade no charge with the output.} 300 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1560 0 0 {name=MPKS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1530 0 0 {name=lq1 sig_type=std_logic lab=vbpc0}
C {lab_pin.sym} 340 1560 0 0 {name=lq2 sig_type=std_logic lab=cp0}
C {lab_pin.sym} 380 1590 0 0 {name=lq3 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 380 1560 0 0 {name=lq4 sig_type=std_logic lab=vss}
T {static, minimum: vbpc while the unit is on, one per sub-cell} 400 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1730 0 0 {name=MPKO0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1700 0 0 {name=lq5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1730 0 0 {name=lq6 sig_type=std_logic lab=cp0}
C {lab_pin.sym} 380 1760 0 0 {name=lq7 sig_type=std_logic lab=vbpc0}
C {lab_pin.sym} 380 1730 0 0 {name=lq8 sig_type=std_logic lab=vdd}
T {static, minimum: MPK off while the unit is off} 400 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1900 0 0 {name=MNKS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1870 0 0 {name=lq9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 340 1900 0 0 {name=lq10 sig_type=std_logic lab=cpb0}
C {lab_pin.sym} 380 1930 0 0 {name=lq11 sig_type=std_logic lab=vbnc0}
C {lab_pin.sym} 380 1900 0 0 {name=lq12 sig_type=std_logic lab=vdd}
T {static, minimum: vbnc while the unit is on} 400 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2070 0 0 {name=MNKO0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2040 0 0 {name=lq13 sig_type=std_logic lab=vbnc0}
C {lab_pin.sym} 340 2070 0 0 {name=lq14 sig_type=std_logic lab=cpb0}
C {lab_pin.sym} 380 2100 0 0 {name=lq15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2070 0 0 {name=lq16 sig_type=std_logic lab=vss}
T {static, minimum: MNK off while the unit is off} 400 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1560 0 0 {name=MPKS1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1530 0 0 {name=lq17 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 600 1560 0 0 {name=lq18 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 640 1590 0 0 {name=lq19 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 640 1560 0 0 {name=lq20 sig_type=std_logic lab=vss}
T {as MPKS0} 660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1730 0 0 {name=MPKO1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1700 0 0 {name=lq21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1730 0 0 {name=lq22 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 640 1760 0 0 {name=lq23 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 640 1730 0 0 {name=lq24 sig_type=std_logic lab=vdd}
T {as MPKO0} 660 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1900 0 0 {name=MNKS1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1870 0 0 {name=lq25 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 600 1900 0 0 {name=lq26 sig_type=std_logic lab=cpb1}
C {lab_pin.sym} 640 1930 0 0 {name=lq27 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 640 1900 0 0 {name=lq28 sig_type=std_logic lab=vdd}
T {as MNKS0} 660 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2070 0 0 {name=MNKO1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2040 0 0 {name=lq29 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 600 2070 0 0 {name=lq30 sig_type=std_logic lab=cpb1}
C {lab_pin.sym} 640 2100 0 0 {name=lq31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2070 0 0 {name=lq32 sig_type=std_logic lab=vss}
T {as MNKO0} 660 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1560 0 0 {name=MPKS2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1530 0 0 {name=lq33 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 860 1560 0 0 {name=lq34 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 900 1590 0 0 {name=lq35 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 900 1560 0 0 {name=lq36 sig_type=std_logic lab=vss}
T {as MPKS0} 920 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1730 0 0 {name=MPKO2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1700 0 0 {name=lq37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1730 0 0 {name=lq38 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 900 1760 0 0 {name=lq39 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 900 1730 0 0 {name=lq40 sig_type=std_logic lab=vdd}
T {as MPKO0} 920 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1900 0 0 {name=MNKS2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1870 0 0 {name=lq41 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 860 1900 0 0 {name=lq42 sig_type=std_logic lab=cpb2}
C {lab_pin.sym} 900 1930 0 0 {name=lq43 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 900 1900 0 0 {name=lq44 sig_type=std_logic lab=vdd}
T {as MNKS0} 920 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2070 0 0 {name=MNKO2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2040 0 0 {name=lq45 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 860 2070 0 0 {name=lq46 sig_type=std_logic lab=cpb2}
C {lab_pin.sym} 900 2100 0 0 {name=lq47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2070 0 0 {name=lq48 sig_type=std_logic lab=vss}
T {as MNKO0} 920 2050 0 0 0.2 0.2 {}
