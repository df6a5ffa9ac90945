v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 100 0 0 {name=p1 lab=iref}
C {opin.sym} -300 140 0 0 {name=p2 lab=vcm}
C {opin.sym} -300 160 0 0 {name=p10 lab=vb}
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
T {vB and vcm ladder: 19 units in series, vB at 11/19 and vcm at 9/19 of vdd} 40 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 1290 0 0 {name=RL0 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1260 0 0 {name=ld1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1320 0 0 {name=ld2 sig_type=std_logic lab=ld1}
C {lab_pin.sym} 80 1290 0 0 {name=ld3 sig_type=std_logic lab=vss}
T {1 of 19, 1.67 kOhm, 5.73 um wide: 31.7 kOhm in all as before, so vcm keeps its 7.9 kOhm source} 120 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 1290 0 0 {name=RL1 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 360 1260 0 0 {name=ld4 sig_type=std_logic lab=ld1}
C {lab_pin.sym} 360 1320 0 0 {name=ld5 sig_type=std_logic lab=ld2}
C {lab_pin.sym} 340 1290 0 0 {name=ld6 sig_type=std_logic lab=vss}
T {2 of 19: ladder ratio} 380 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 620 1290 0 0 {name=RL2 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 620 1260 0 0 {name=ld7 sig_type=std_logic lab=ld2}
C {lab_pin.sym} 620 1320 0 0 {name=ld8 sig_type=std_logic lab=ld3}
C {lab_pin.sym} 600 1290 0 0 {name=ld9 sig_type=std_logic lab=vss}
T {3 of 19: ladder ratio} 640 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 880 1290 0 0 {name=RL3 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 880 1260 0 0 {name=ld10 sig_type=std_logic lab=ld3}
C {lab_pin.sym} 880 1320 0 0 {name=ld11 sig_type=std_logic lab=ld4}
C {lab_pin.sym} 860 1290 0 0 {name=ld12 sig_type=std_logic lab=vss}
T {4 of 19: ladder ratio} 900 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1140 1290 0 0 {name=RL4 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 1260 0 0 {name=ld13 sig_type=std_logic lab=ld4}
C {lab_pin.sym} 1140 1320 0 0 {name=ld14 sig_type=std_logic lab=ld5}
C {lab_pin.sym} 1120 1290 0 0 {name=ld15 sig_type=std_logic lab=vss}
T {5 of 19: ladder ratio} 1160 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 1290 0 0 {name=RL5 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1260 0 0 {name=ld16 sig_type=std_logic lab=ld5}
C {lab_pin.sym} 1400 1320 0 0 {name=ld17 sig_type=std_logic lab=ld6}
C {lab_pin.sym} 1380 1290 0 0 {name=ld18 sig_type=std_logic lab=vss}
T {6 of 19: ladder ratio} 1420 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1660 1290 0 0 {name=RL6 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 1260 0 0 {name=ld19 sig_type=std_logic lab=ld6}
C {lab_pin.sym} 1660 1320 0 0 {name=ld20 sig_type=std_logic lab=ld7}
C {lab_pin.sym} 1640 1290 0 0 {name=ld21 sig_type=std_logic lab=vss}
T {7 of 19: ladder ratio} 1680 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1920 1290 0 0 {name=RL7 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1260 0 0 {name=ld22 sig_type=std_logic lab=ld7}
C {lab_pin.sym} 1920 1320 0 0 {name=ld23 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1900 1290 0 0 {name=ld24 sig_type=std_logic lab=vss}
T {8 of 19: vB below it, 11/19 of vdd} 1940 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2180 1290 0 0 {name=RL8 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 1260 0 0 {name=ld25 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2180 1320 0 0 {name=ld26 sig_type=std_logic lab=ld9}
C {lab_pin.sym} 2160 1290 0 0 {name=ld27 sig_type=std_logic lab=vss}
T {9 of 19: the 2/19 gap, 0.11 % sigma at this width} 2200 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2440 1290 0 0 {name=RL9 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2440 1260 0 0 {name=ld28 sig_type=std_logic lab=ld9}
C {lab_pin.sym} 2440 1320 0 0 {name=ld29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2420 1290 0 0 {name=ld30 sig_type=std_logic lab=vss}
T {10 of 19: the 2/19 gap, vcm below it} 2460 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 1460 0 0 {name=RL10 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1430 0 0 {name=ld31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 100 1490 0 0 {name=ld32 sig_type=std_logic lab=ld11}
C {lab_pin.sym} 80 1460 0 0 {name=ld33 sig_type=std_logic lab=vss}
T {11 of 19: 9/19 ratio} 120 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 1460 0 0 {name=RL11 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 360 1430 0 0 {name=ld34 sig_type=std_logic lab=ld11}
C {lab_pin.sym} 360 1490 0 0 {name=ld35 sig_type=std_logic lab=ld12}
C {lab_pin.sym} 340 1460 0 0 {name=ld36 sig_type=std_logic lab=vss}
T {12 of 19: ladder ratio} 380 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 620 1460 0 0 {name=RL12 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 620 1430 0 0 {name=ld37 sig_type=std_logic lab=ld12}
C {lab_pin.sym} 620 1490 0 0 {name=ld38 sig_type=std_logic lab=ld13}
C {lab_pin.sym} 600 1460 0 0 {name=ld39 sig_type=std_logic lab=vss}
T {13 of 19: ladder ratio} 640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 880 1460 0 0 {name=RL13 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 880 1430 0 0 {name=ld40 sig_type=std_logic lab=ld13}
C {lab_pin.sym} 880 1490 0 0 {name=ld41 sig_type=std_logic lab=ld14}
C {lab_pin.sym} 860 1460 0 0 {name=ld42 sig_type=std_logic lab=vss}
T {14 of 19: ladder ratio} 900 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1140 1460 0 0 {name=RL14 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 1430 0 0 {name=ld43 sig_type=std_logic lab=ld14}
C {lab_pin.sym} 1140 1490 0 0 {name=ld44 sig_type=std_logic lab=ld15}
C {lab_pin.sym} 1120 1460 0 0 {name=ld45 sig_type=std_logic lab=vss}
T {15 of 19: ladder ratio} 1160 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 1460 0 0 {name=RL15 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1430 0 0 {name=ld46 sig_type=std_logic lab=ld15}
C {lab_pin.sym} 1400 1490 0 0 {name=ld47 sig_type=std_logic lab=ld16}
C {lab_pin.sym} 1380 1460 0 0 {name=ld48 sig_type=std_logic lab=vss}
T {16 of 19: ladder ratio} 1420 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1660 1460 0 0 {name=RL16 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 1430 0 0 {name=ld49 sig_type=std_logic lab=ld16}
C {lab_pin.sym} 1660 1490 0 0 {name=ld50 sig_type=std_logic lab=ld17}
C {lab_pin.sym} 1640 1460 0 0 {name=ld51 sig_type=std_logic lab=vss}
T {17 of 19: ladder ratio} 1680 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1920 1460 0 0 {name=RL17 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1430 0 0 {name=ld52 sig_type=std_logic lab=ld17}
C {lab_pin.sym} 1920 1490 0 0 {name=ld53 sig_type=std_logic lab=ld18}
C {lab_pin.sym} 1900 1460 0 0 {name=ld54 sig_type=std_logic lab=vss}
T {18 of 19: ladder ratio} 1940 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2180 1460 0 0 {name=RL18 L=28.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 1430 0 0 {name=ld55 sig_type=std_logic lab=ld18}
C {lab_pin.sym} 2180 1490 0 0 {name=ld56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 1460 0 0 {name=ld57 sig_type=std_logic lab=vss}
T {19 of 19: ladder ratio} 2200 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1290 0 0 {name=CVCM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 1260 0 0 {name=l95 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2700 1320 0 0 {name=l96 sig_type=std_logic lab=vss}
T {absorbs switch kicks} 2720 1270 0 0 0.2 0.2 {}
T {unit current: vcm over RUNIT0 to RUNIT11} 1340 520 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 900 0 0 {name=RUNIT0 L=29.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 870 0 0 {name=lru0a sig_type=std_logic lab=vr}
C {lab_pin.sym} 1400 930 0 0 {name=lru0b sig_type=std_logic lab=ru1}
C {lab_pin.sym} 1380 900 0 0 {name=lru0c sig_type=std_logic lab=vss}
T {R1's own width, so R1 over RUNIT holds at every process corner; 12 units of 7.1 kOhm set 2.5 uA a quarter unit at tt} 1420 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1660 900 0 0 {name=RUNIT1 L=29.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 870 0 0 {name=lru1a sig_type=std_logic lab=ru1}
C {lab_pin.sym} 1660 930 0 0 {name=lru1b sig_type=std_logic lab=ru2}
C {lab_pin.sym} 1640 900 0 0 {name=lru1c sig_type=std_logic lab=vss}
T {as RUNIT0} 1680 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 900 0 0 {name=RUNIT2 L=29.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 870 0 0 {name=lru2a sig_type=std_logic lab=ru2}
C {lab_pin.sym} 1920 930 0 0 {name=lru2b sig_type=std_logic lab=ru3}
C {lab_pin.sym} 1900 900 0 0 {name=lru2c sig_type=std_logic lab=vss}
T {as RUNIT0} 1940 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2180 900 0 0 {name=RUNIT3 L=29.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 870 0 0 {name=lru3a sig_type=std_logic lab=ru3}
C {lab_pin.sym} 2180 930 0 0 {name=lru3b sig_type=std_logic lab=ru4}
C {lab_pin.sym} 2160 900 0 0 {name=lru3c sig_type=std_logic lab=vss}
T {as RUNIT0} 2200 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2440 900 0 0 {name=RUNIT4 L=29.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2440 870 0 0 {name=lru4a sig_type=std_logic lab=ru4}
C {lab_pin.sym} 2440 930 0 0 {name=lru4b sig_type=std_logic lab=ru5}
C {lab_pin.sym} 2420 900 0 0 {name=lru4c sig_type=std_logic lab=vss}
T {as RUNIT0} 2460 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 900 0 0 {name=RUNIT5 L=29.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 870 0 0 {name=lru5a sig_type=std_logic lab=ru5}
C {lab_pin.sym} 2700 930 0 0 {name=lru5b sig_type=std_logic lab=ru6}
C {lab_pin.sym} 2680 900 0 0 {name=lru5c sig_type=std_logic lab=vss}
T {as RUNIT0} 2720 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1070 0 0 {name=RUNIT6 L=29.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1040 0 0 {name=lru6a sig_type=std_logic lab=ru6}
C {lab_pin.sym} 1400 1100 0 0 {name=lru6b sig_type=std_logic lab=ru7}
C {lab_pin.sym} 1380 1070 0 0 {name=lru6c sig_type=std_logic lab=vss}
T {as RUNIT0} 1420 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1660 1070 0 0 {name=RUNIT7 L=29.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 1040 0 0 {name=lru7a sig_type=std_logic lab=ru7}
C {lab_pin.sym} 1660 1100 0 0 {name=lru7b sig_type=std_logic lab=ru8}
C {lab_pin.sym} 1640 1070 0 0 {name=lru7c sig_type=std_logic lab=vss}
T {as RUNIT0} 1680 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 1070 0 0 {name=RUNIT8 L=29.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1040 0 0 {name=lru8a sig_type=std_logic lab=ru8}
C {lab_pin.sym} 1920 1100 0 0 {name=lru8b sig_type=std_logic lab=ru9}
C {lab_pin.sym} 1900 1070 0 0 {name=lru8c sig_type=std_logic lab=vss}
T {as RUNIT0} 1940 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2180 1070 0 0 {name=RUNIT9 L=29.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 1040 0 0 {name=lru9a sig_type=std_logic lab=ru9}
C {lab_pin.sym} 2180 1100 0 0 {name=lru9b sig_type=std_logic lab=ru10}
C {lab_pin.sym} 2160 1070 0 0 {name=lru9c sig_type=std_logic lab=vss}
T {as RUNIT0} 2200 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2440 1070 0 0 {name=RUNIT10 L=29.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2440 1040 0 0 {name=lru10a sig_type=std_logic lab=ru10}
C {lab_pin.sym} 2440 1100 0 0 {name=lru10b sig_type=std_logic lab=ru11}
C {lab_pin.sym} 2420 1070 0 0 {name=lru10c sig_type=std_logic lab=vss}
T {as RUNIT0} 2460 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 1070 0 0 {name=RUNIT11 L=29.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 1040 0 0 {name=lru11a sig_type=std_logic lab=ru11}
C {lab_pin.sym} 2700 1100 0 0 {name=lru11b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 1070 0 0 {name=lru11c sig_type=std_logic lab=vss}
T {as RUNIT0} 2720 1050 0 0 0.2 0.2 {}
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
T {80 um M2 along the ladder to CVCM at 0.2 fF/um} 120 1800 0 0 0.2 0.2 {}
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
T {40 um M1 to RUNIT0 at 0.2 fF/um} 1800 1800 0 0 0.2 0.2 {}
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
C {capa.sym} 2620 1990 0 0 {name=cw_vb m=1 value=8f}
C {lab_pin.sym} 2620 1960 0 0 {name=lwb1 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2620 2020 0 0 {name=lwb2 sig_type=std_logic lab=vss}
T {40 um M2 from the tap to the block edge at 0.2 fF/um} 2640 1970 0 0 0.2 0.2 {}
