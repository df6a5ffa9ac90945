v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 100 0 0 {name=p1 lab=iref}
C {opin.sym} -300 140 0 0 {name=p2 lab=vcm}
C {opin.sym} -300 180 0 0 {name=p3 lab=ibias_cp}
C {opin.sym} -300 220 0 0 {name=p4 lab=ibias_cc}
C {opin.sym} -300 260 0 0 {name=p5 lab=ibias_amp}
C {opin.sym} -300 300 0 0 {name=p6 lab=ibias_ota}
C {opin.sym} -300 340 0 0 {name=p7 lab=ibias_tail}
C {iopin.sym} -300 380 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 420 0 0 {name=p9 lab=vss}
T {Bias generator} -300 -100 0 0 0.2 0.2 {}
T {iref mirrors} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 780 0 0 {name=MNREF L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 750 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 810 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 780 0 0 {name=l12 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 780 0 0 {name=l13 sig_type=std_logic lab=vss}
T {iref diode, long L} 140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 780 0 0 {name=MNP L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l14 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 380 810 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 780 0 0 {name=l16 sig_type=std_logic lab=iref}
C {lab_pin.sym} 380 780 0 0 {name=l17 sig_type=std_logic lab=vss}
T {1:1, feeds MPREF} 400 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 780 0 0 {name=MNT L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 810 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 780 0 0 {name=l20 sig_type=std_logic lab=iref}
C {lab_pin.sym} 640 780 0 0 {name=l21 sig_type=std_logic lab=vss}
T {10 uA amplifier tail} 660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=MPREF L=2 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 70 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 130 0 0 {name=l23 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 340 100 0 0 {name=l24 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 380 100 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {two 10 uA units} 400 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MPAMP L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 130 0 0 {name=l27 sig_type=std_logic lab=ibias_amp}
C {lab_pin.sym} 600 100 0 0 {name=l28 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 640 100 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {10 uA, one unit for cp_amp} 660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 0 {name=MPOTA L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 130 0 0 {name=l31 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 860 100 0 0 {name=l32 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 900 100 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {10 uA, one unit for the OTA} 920 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 100 0 0 {name=MPTAIL L=2 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 70 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 130 0 0 {name=l35 sig_type=std_logic lab=ibias_tail}
C {lab_pin.sym} 1120 100 0 0 {name=l36 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 1160 100 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {20 uA, two units for vco_tail} 1180 80 0 0 0.2 0.2 {}
T {vcm divider, 9 of 19 units} 40 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1290 0 0 {name=RTOP0 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1260 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1320 0 0 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 80 1290 0 0 {name=l40 sig_type=std_logic lab=vss}
T {upper 1 of 9, 150 um: 7.9k source} 120 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1290 0 0 {name=RTOP1 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 1260 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1320 0 0 {name=l42 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 340 1290 0 0 {name=l43 sig_type=std_logic lab=vss}
T {upper 2 of 9, 150 um: 9/19 ratio} 400 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 1290 0 0 {name=RTOP2 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 1260 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1320 0 0 {name=l45 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 600 1290 0 0 {name=l46 sig_type=std_logic lab=vss}
T {upper 3 of 9, 150 um: 9/19 ratio} 660 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 1290 0 0 {name=RTOP3 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 1260 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1320 0 0 {name=l48 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 1290 0 0 {name=l49 sig_type=std_logic lab=vss}
T {upper 4 of 9, 150 um: 9/19 ratio} 920 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 1290 0 0 {name=RTOP4 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 1260 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1320 0 0 {name=l51 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1120 1290 0 0 {name=l52 sig_type=std_logic lab=vss}
T {upper 5 of 9, 150 um: 9/19 ratio} 1180 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1290 0 0 {name=RTOP5 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1260 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1320 0 0 {name=l54 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 1290 0 0 {name=l55 sig_type=std_logic lab=vss}
T {upper 6 of 9, 150 um: 9/19 ratio} 1440 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1660 1290 0 0 {name=RTOP6 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 1260 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1320 0 0 {name=l57 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1640 1290 0 0 {name=l58 sig_type=std_logic lab=vss}
T {upper 7 of 9, 150 um: 9/19 ratio} 1700 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 1290 0 0 {name=RTOP7 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1260 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1320 0 0 {name=l60 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1900 1290 0 0 {name=l61 sig_type=std_logic lab=vss}
T {upper 8 of 9, 150 um: 9/19 ratio} 1960 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2180 1290 0 0 {name=RTOP8 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 1260 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 1320 0 0 {name=l63 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2160 1290 0 0 {name=l64 sig_type=std_logic lab=vss}
T {upper 9 of 9, 150 um: 9/19 ratio} 2220 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1460 0 0 {name=RBOT0 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1430 0 0 {name=l65 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 100 1490 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1460 0 0 {name=l67 sig_type=std_logic lab=vss}
T {lower 1 of 10, 150 um: 9/19 ratio} 140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1460 0 0 {name=RBOT1 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 1430 0 0 {name=l68 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 360 1490 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1460 0 0 {name=l70 sig_type=std_logic lab=vss}
T {lower 2 of 10, 150 um: 9/19 ratio} 400 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 1460 0 0 {name=RBOT2 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 1430 0 0 {name=l71 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 1490 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1460 0 0 {name=l73 sig_type=std_logic lab=vss}
T {lower 3 of 10, 150 um: 9/19 ratio} 660 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 1460 0 0 {name=RBOT3 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 1430 0 0 {name=l74 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 880 1490 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1460 0 0 {name=l76 sig_type=std_logic lab=vss}
T {lower 4 of 10, 150 um: 9/19 ratio} 920 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 1460 0 0 {name=RBOT4 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 1430 0 0 {name=l77 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1140 1490 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1460 0 0 {name=l79 sig_type=std_logic lab=vss}
T {lower 5 of 10, 150 um: 9/19 ratio} 1180 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1460 0 0 {name=RBOT5 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1430 0 0 {name=l80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1400 1490 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1460 0 0 {name=l82 sig_type=std_logic lab=vss}
T {lower 6 of 10, 150 um: 9/19 ratio} 1440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1660 1460 0 0 {name=RBOT6 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 1430 0 0 {name=l83 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1660 1490 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 1460 0 0 {name=l85 sig_type=std_logic lab=vss}
T {lower 7 of 10, 150 um: 9/19 ratio} 1700 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 1460 0 0 {name=RBOT7 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1430 0 0 {name=l86 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1920 1490 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 1460 0 0 {name=l88 sig_type=std_logic lab=vss}
T {lower 8 of 10, 150 um: 9/19 ratio} 1960 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2180 1460 0 0 {name=RBOT8 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 1430 0 0 {name=l89 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2180 1490 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 1460 0 0 {name=l91 sig_type=std_logic lab=vss}
T {lower 9 of 10, 150 um: 9/19 ratio} 2220 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2440 1460 0 0 {name=RBOT9 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2440 1430 0 0 {name=l92 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2440 1490 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1460 0 0 {name=l94 sig_type=std_logic lab=vss}
T {lower 10 of 10, 150 um: 9/19 ratio} 2480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1290 0 0 {name=CVCM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 1260 0 0 {name=l95 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2700 1320 0 0 {name=l96 sig_type=std_logic lab=vss}
T {absorbs switch kicks} 2720 1270 0 0 0.2 0.2 {}
T {unit current: vcm over RUNIT} 1340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 610 0 0 {name=MNA1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 580 0 0 {name=l97 sig_type=std_logic lab=amp_d}
C {lab_pin.sym} 1420 640 0 0 {name=l98 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 610 0 0 {name=l99 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1420 610 0 0 {name=l100 sig_type=std_logic lab=vss}
T {lvt: tail headroom at vcm} 1440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 610 0 0 {name=MNA2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 580 0 0 {name=l101 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 1680 640 0 0 {name=l102 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1640 610 0 0 {name=l103 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1680 610 0 0 {name=l104 sig_type=std_logic lab=vss}
T {lvt, matched to MNA1: tail headroom} 1700 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 270 0 0 {name=MPA1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 240 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 300 0 0 {name=l106 sig_type=std_logic lab=amp_d}
C {lab_pin.sym} 1380 270 0 0 {name=l107 sig_type=std_logic lab=amp_d}
C {lab_pin.sym} 1420 270 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {load diode, W=8: low Vsg, MNA1 headroom} 1440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 270 0 0 {name=MPA2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 240 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 300 0 0 {name=l110 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 1640 270 0 0 {name=l111 sig_type=std_logic lab=amp_d}
C {lab_pin.sym} 1680 270 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {mirror load, matched to MPA1} 1700 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 270 0 0 {name=MPVI L=1 W=2.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 240 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 300 0 0 {name=l114 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1900 270 0 0 {name=l115 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 1940 270 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {drain near output level; 2.5 um fingers as MPCP and MPCC} 1960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 780 0 0 {name=RUNIT L=85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 750 0 0 {name=l117 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1920 810 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 780 0 0 {name=l119 sig_type=std_logic lab=vss}
T {85k: tracks the filter R1} 1940 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 270 0 0 {name=MPCP L=1 W=2.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 240 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 300 0 0 {name=l121 sig_type=std_logic lab=ibias_cp}
C {lab_pin.sym} 2160 270 0 0 {name=l122 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 2200 270 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {10 uA, four units for cp_main} 2220 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 270 0 0 {name=MPCC L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 240 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 300 0 0 {name=l125 sig_type=std_logic lab=ibias_cc}
C {lab_pin.sym} 2420 270 0 0 {name=l126 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 2460 270 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {2.5 uA, one unit for cp_comp} 2480 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 610 0 0 {name=CC model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 2180 580 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 640 0 0 {name=l129 sig_type=std_logic lab=vgi}
T {dominant pole of the V-I loop} 2200 590 0 0 0.2 0.2 {}
T {wire loads} -150 1700 0 0 0.3 0.3 {}
T {Lengths assume a block of about 160 by 160 um, set by the 150 um divider units and the two MIM plates.} -150 1730 0 0 0.25 0.25 {}
C {capa.sym} 100 1820 0 0 {name=cw_vcm m=1 value=16f}
C {lab_pin.sym} 100 1790 0 0 {name=lw0 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 100 1850 0 0 {name=lw1 sig_type=std_logic lab=vss}
T {80 um M2 across the divider to CVCM at 0.2 fF/um} 120 1800 0 0 0.2 0.2 {}
C {capa.sym} 520 1820 0 0 {name=cw_vbpr m=1 value=14f}
C {lab_pin.sym} 520 1790 0 0 {name=lw2 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 520 1850 0 0 {name=lw3 sig_type=std_logic lab=vss}
T {70 um M1 along six PMOS units at 0.2 fF/um} 540 1800 0 0 0.2 0.2 {}
C {capa.sym} 940 1820 0 0 {name=cw_iref m=1 value=6f}
C {lab_pin.sym} 940 1790 0 0 {name=lw4 sig_type=std_logic lab=iref}
C {lab_pin.sym} 940 1850 0 0 {name=lw5 sig_type=std_logic lab=vss}
T {30 um M1 to three NMOS gates at 0.2 fF/um} 960 1800 0 0 0.2 0.2 {}
C {capa.sym} 1360 1820 0 0 {name=cw_vgi m=1 value=12f}
C {lab_pin.sym} 1360 1790 0 0 {name=lw6 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 1360 1850 0 0 {name=lw7 sig_type=std_logic lab=vss}
T {60 um M1 to CC and nine gates at 0.2 fF/um} 1380 1800 0 0 0.2 0.2 {}
C {capa.sym} 1780 1820 0 0 {name=cw_vr m=1 value=8f}
C {lab_pin.sym} 1780 1790 0 0 {name=lw8 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1780 1850 0 0 {name=lw9 sig_type=std_logic lab=vss}
T {40 um M1 to RUNIT at 0.2 fF/um} 1800 1800 0 0 0.2 0.2 {}
C {capa.sym} 2200 1820 0 0 {name=cw_amp_d m=1 value=3f}
C {lab_pin.sym} 2200 1790 0 0 {name=lw10 sig_type=std_logic lab=amp_d}
C {lab_pin.sym} 2200 1850 0 0 {name=lw11 sig_type=std_logic lab=vss}
T {15 um M1 at 0.2 fF/um} 2220 1800 0 0 0.2 0.2 {}
C {capa.sym} 100 1990 0 0 {name=cw_tail m=1 value=3f}
C {lab_pin.sym} 100 1960 0 0 {name=lw12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 100 2020 0 0 {name=lw13 sig_type=std_logic lab=vss}
T {15 um M1 at 0.2 fF/um} 120 1970 0 0 0.2 0.2 {}
C {capa.sym} 520 1990 0 0 {name=cw_ibias_cp m=1 value=8f}
C {lab_pin.sym} 520 1960 0 0 {name=lw14 sig_type=std_logic lab=ibias_cp}
C {lab_pin.sym} 520 2020 0 0 {name=lw15 sig_type=std_logic lab=vss}
T {40 um M2 to the block edge at 0.2 fF/um} 540 1970 0 0 0.2 0.2 {}
C {capa.sym} 940 1990 0 0 {name=cw_ibias_cc m=1 value=8f}
C {lab_pin.sym} 940 1960 0 0 {name=lw16 sig_type=std_logic lab=ibias_cc}
C {lab_pin.sym} 940 2020 0 0 {name=lw17 sig_type=std_logic lab=vss}
T {40 um M2 to the block edge at 0.2 fF/um} 960 1970 0 0 0.2 0.2 {}
C {capa.sym} 1360 1990 0 0 {name=cw_ibias_amp m=1 value=8f}
C {lab_pin.sym} 1360 1960 0 0 {name=lw18 sig_type=std_logic lab=ibias_amp}
C {lab_pin.sym} 1360 2020 0 0 {name=lw19 sig_type=std_logic lab=vss}
T {40 um M2 to the block edge at 0.2 fF/um} 1380 1970 0 0 0.2 0.2 {}
C {capa.sym} 1780 1990 0 0 {name=cw_ibias_ota m=1 value=8f}
C {lab_pin.sym} 1780 1960 0 0 {name=lw20 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 1780 2020 0 0 {name=lw21 sig_type=std_logic lab=vss}
T {40 um M2 to the block edge at 0.2 fF/um} 1800 1970 0 0 0.2 0.2 {}
C {capa.sym} 2200 1990 0 0 {name=cw_ibias_tail m=1 value=8f}
C {lab_pin.sym} 2200 1960 0 0 {name=lw22 sig_type=std_logic lab=ibias_tail}
C {lab_pin.sym} 2200 2020 0 0 {name=lw23 sig_type=std_logic lab=vss}
T {40 um M2 to the block edge at 0.2 fF/um} 2220 1970 0 0 0.2 0.2 {}
