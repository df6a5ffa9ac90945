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
T {Ring tail} -400 -400 0 0 0.5 0.5 {}
T {ibias mirror, 5 uA units, and its filter with a bypass} -150 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB0 L=4 W=2.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l_100020_100170 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 230 0 0 {name=l_100020_100230 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l_99980_100200 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 200 0 0 {name=l_100020_100200 sig_type=std_logic lab=vss}
T {20 uA in: four 5 uA units, 2.5/4 as every sink unit} 30 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MBC L=0.5 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_100020_99970 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l_100020_100030 sig_type=std_logic lab=b0}
C {lab_pin.sym} -20 0 0 0 {name=l_99980_100000 sig_type=std_logic lab=vkc}
C {lab_pin.sym} 20 0 0 0 {name=l_100020_100000 sig_type=std_logic lab=vss}
T {MKC's density: MB0's drain sits at MK's, so MK copies it at ss -40 C too} 30 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 200 0 0 {name=RF0 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 170 0 0 {name=l_100260_100170 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 260 230 0 0 {name=l_100260_100230 sig_type=std_logic lab=rf1}
C {lab_pin.sym} 240 200 0 0 {name=l_100240_100200 sig_type=std_logic lab=vss}
T {1.29 MOhm} 280 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 200 0 0 {name=RF1 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 170 0 0 {name=l_100460_100170 sig_type=std_logic lab=rf1}
C {lab_pin.sym} 460 230 0 0 {name=l_100460_100230 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 440 200 0 0 {name=l_100440_100200 sig_type=std_logic lab=vss}
T {1.29 MOhm} 480 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 200 0 0 {name=RF2 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 660 170 0 0 {name=l_100660_100170 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 660 230 0 0 {name=l_100660_100230 sig_type=std_logic lab=rf3}
C {lab_pin.sym} 640 200 0 0 {name=l_100640_100200 sig_type=std_logic lab=vss}
T {1.29 MOhm} 680 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 760 200 0 0 {name=RF3 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 170 0 0 {name=l_100760_100170 sig_type=std_logic lab=rf3}
C {lab_pin.sym} 760 230 0 0 {name=l_100760_100230 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 740 200 0 0 {name=l_100740_100200 sig_type=std_logic lab=vss}
T {5.2 MOhm in all: with CF and the gates a corner near 2 kHz, so the noise of MB0, the bias block and these resistors stays out of the sinks} 780 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CF model=cap_mim_m3_1 W=50 L=50 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l_100900_100170 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 900 230 0 0 {name=l_100900_100230 sig_type=std_logic lab=vss}
T {two 50 um plates, 10 pF} 920 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 200 0 0 {name=MBY L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l_101120_100170 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 230 0 0 {name=l_101120_100230 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 1080 200 0 0 {name=l_101080_100200 sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 200 0 0 {name=l_101120_100200 sig_type=std_logic lab=ibias}
T {shorts the filter while en is low, so ibf starts from MB0's gate; lvt in its own well on ibias, so it conducts at ss -40 C} 1130 155 0 0 0.2 0.2 {}
T {fixed sink, cascoded, and the enable switch} -150 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MK L=4 W=2.5 nf=1 mult=68 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l_100020_100420 sig_type=std_logic lab=k}
C {lab_pin.sym} 20 480 0 0 {name=l_100020_100480 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 450 0 0 {name=l_99980_100450 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 20 450 0 0 {name=l_100020_100450 sig_type=std_logic lab=vss}
T {340 uA, four times the old sink, so its noise weighs less against MD's current; L 4 for flicker, 2.5/4 for a low gm} 30 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 450 0 0 {name=MKC L=0.5 W=5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 420 0 0 {name=l_100280_100420 sig_type=std_logic lab=kc}
C {lab_pin.sym} 280 480 0 0 {name=l_100280_100480 sig_type=std_logic lab=k}
C {lab_pin.sym} 240 450 0 0 {name=l_100240_100450 sig_type=std_logic lab=vkc}
C {lab_pin.sym} 280 450 0 0 {name=l_100280_100450 sig_type=std_logic lab=vss}
T {lvt on vkc, 11/19 of vdd: MK keeps 0.32 V at ss -40 C for its Vdsat of 0.19 V, so pg's motion stays out of it; 64 units carry MK's 340 uA at MBC's density} 290 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 450 0 0 {name=MEN L=0.15 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 420 0 0 {name=l_100540_100420 sig_type=std_logic lab=pg}
C {lab_pin.sym} 540 480 0 0 {name=l_100540_100480 sig_type=std_logic lab=kc}
C {lab_pin.sym} 500 450 0 0 {name=l_100500_100450 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 450 0 0 {name=l_100540_100450 sig_type=std_logic lab=vss}
T {cuts the sink when off; a unit for each 85 uA} 550 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 450 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 420 0 0 {name=l_100800_100420 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 480 0 0 {name=l_100800_100480 sig_type=std_logic lab=pg}
C {lab_pin.sym} 760 450 0 0 {name=l_100760_100450 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 450 0 0 {name=l_100800_100450 sig_type=std_logic lab=vdd}
T {parks pg at vdd when off} 810 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 450 0 0 {name=MEK L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 420 0 0 {name=l_101060_100420 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 480 0 0 {name=l_101060_100480 sig_type=std_logic lab=kc}
C {lab_pin.sym} 1020 450 0 0 {name=l_101020_100450 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 450 0 0 {name=l_101060_100450 sig_type=std_logic lab=vdd}
T {keeps MK's current flowing into vdd while en is low. Without it MK's drain falls to vss, and when en rises the charge of MK's channel lifts ibf by 29 mV at tt, which the filter holds for over 100 us} 1070 405 0 0 0.2 0.2 {}
T {control pair, split tail} -150 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MS1 L=4 W=2.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l_100020_100670 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 730 0 0 {name=l_100020_100730 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l_99980_100700 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 20 700 0 0 {name=l_100020_100700 sig_type=std_logic lab=vss}
T {100 uA: half the pair's tail, in MK's units} 30 655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 700 0 0 {name=MS2 L=4 W=2.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 670 0 0 {name=l_100280_100670 sig_type=std_logic lab=s2}
C {lab_pin.sym} 280 730 0 0 {name=l_100280_100730 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 700 0 0 {name=l_100240_100700 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 280 700 0 0 {name=l_100280_100700 sig_type=std_logic lab=vss}
T {100 uA, matched to MS1} 290 655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 520 700 0 0 {name=MI1 L=0.9 W=5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 540 670 0 0 {name=l_100540_100670 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 730 0 0 {name=l_100540_100730 sig_type=std_logic lab=s1}
C {lab_pin.sym} 500 700 0 0 {name=l_100500_100700 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 540 700 0 0 {name=l_100540_100700 sig_type=std_logic lab=vss}
T {native: source at 0.36 V or more at vctrl 0.5 V, MS1 keeps headroom; four units for each 25 uA} 550 655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 780 700 0 0 {name=MI2 L=0.9 W=5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l_100800_100670 sig_type=std_logic lab=d2}
C {lab_pin.sym} 800 730 0 0 {name=l_100800_100730 sig_type=std_logic lab=s2}
C {lab_pin.sym} 760 700 0 0 {name=l_100760_100700 sig_type=std_logic lab=vref}
C {lab_pin.sym} 800 700 0 0 {name=l_100800_100700 sig_type=std_logic lab=vss}
T {native, matched to MI1} 810 655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 700 0 0 {name=RS L=9.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 670 0 0 {name=l_101040_100670 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1040 730 0 0 {name=l_101040_100730 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1020 700 0 0 {name=l_101020_100700 sig_type=std_logic lab=vss}
T {2.5 kOhm, about a quarter of the old value for four times the pair's current: sets the gain and the hot parts' reach below vcm} 1060 655 0 0 0.2 0.2 {}
T {fold} -150 830 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 950 0 0 {name=MPA L=1 W=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l_100020_100920 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 980 0 0 {name=l_100020_100980 sig_type=std_logic lab=d2}
C {lab_pin.sym} -20 950 0 0 {name=l_99980_100950 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 950 0 0 {name=l_100020_100950 sig_type=std_logic lab=vdd}
T {lvt: keeps d2 above s2 at ss; a unit for each 25 uA} 30 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 950 0 0 {name=MPB L=1 W=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 920 0 0 {name=l_100280_100920 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 980 0 0 {name=l_100280_100980 sig_type=std_logic lab=pg}
C {lab_pin.sym} 240 950 0 0 {name=l_100240_100950 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 950 0 0 {name=l_100280_100950 sig_type=std_logic lab=vdd}
T {takes MI2's current out of pg, 1:1; four units, as MPA} 290 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 950 0 0 {name=MPA1 L=0.5 W=40 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 920 0 0 {name=l_100540_100920 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 980 0 0 {name=l_100540_100980 sig_type=std_logic lab=d1}
C {lab_pin.sym} 500 950 0 0 {name=l_100500_100950 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 950 0 0 {name=l_100540_100950 sig_type=std_logic lab=vdd}
T {MI1's drain follows vdd as MI2's does, so their drain currents cancel; wide for MI1's headroom at 1.2 V; four units for the 100 uA pair} 550 905 0 0 0.2 0.2 {}
T {cascoded mirror into vtail} -150 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MD L=0.5 W=60 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l_100020_101170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l_100020_101230 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 1200 0 0 {name=l_99980_101200 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1200 0 0 {name=l_100020_101200 sig_type=std_logic lab=vdd}
T {four mirror units of MT: 25:4, 230 uA at vcm} 30 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=MDC L=0.5 W=60 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l_100280_101170 sig_type=std_logic lab=m}
C {lab_pin.sym} 280 1230 0 0 {name=l_100280_101230 sig_type=std_logic lab=pg}
C {lab_pin.sym} 240 1200 0 0 {name=l_100240_101200 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 280 1200 0 0 {name=l_100280_101200 sig_type=std_logic lab=vdd}
T {cascode units of MC: MD sits at MT's drain voltage} 290 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MT L=0.5 W=60 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l_100540_101170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1230 0 0 {name=l_100540_101230 sig_type=std_logic lab=x}
C {lab_pin.sym} 500 1200 0 0 {name=l_100500_101200 sig_type=std_logic lab=pg}
C {lab_pin.sym} 540 1200 0 0 {name=l_100540_101200 sig_type=std_logic lab=vdd}
T {25 units: 0.75 to 2.1 mA} 550 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=MC L=0.5 W=60 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l_100800_101170 sig_type=std_logic lab=x}
C {lab_pin.sym} 800 1230 0 0 {name=l_100800_101230 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 760 1200 0 0 {name=l_100760_101200 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 800 1200 0 0 {name=l_100800_101200 sig_type=std_logic lab=vdd}
T {cascode: output resistance with 0.3 V of headroom} 810 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=MCB L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l_101060_101170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1230 0 0 {name=l_101060_101230 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1020 1200 0 0 {name=l_101020_101200 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1060 1200 0 0 {name=l_101060_101200 sig_type=std_logic lab=vdd}
T {replica of an MC unit at 150x its density: MT gets 0.18 V or more at ss -40 C} 1070 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MNB L=4 W=2.5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l_101320_101170 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1320 1230 0 0 {name=l_101320_101230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1200 0 0 {name=l_101280_101200 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 1200 0 0 {name=l_101320_101200 sig_type=std_logic lab=vss}
T {15 uA in MB0's units, on ibias so its drain swing stays off ibf; splits the headroom between MT and MC at ss -40 C} 1330 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=MCV L=10 W=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l_101580_101170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1230 0 0 {name=l_101580_101230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1200 0 0 {name=l_101540_101200 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1580 1200 0 0 {name=l_101580_101200 sig_type=std_logic lab=vdd}
T {6.8 pF to vdd: vcas follows a supply step} 1590 1155 0 0 0.2 0.2 {}
T {vref divider: 9/19 of vdd, the ratio of vcm} -150 1330 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1450 0 0 {name=RR0 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1420 0 0 {name=l_100100_101420 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1480 0 0 {name=l_100100_101480 sig_type=std_logic lab=rt1}
C {lab_pin.sym} 80 1450 0 0 {name=l_100080_101450 sig_type=std_logic lab=vss}
T {upper 1 of 10, 62.7 kOhm: 1.5 uA} 120 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1450 0 0 {name=RR1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1420 0 0 {name=l_100300_101420 sig_type=std_logic lab=rt1}
C {lab_pin.sym} 300 1480 0 0 {name=l_100300_101480 sig_type=std_logic lab=rt2}
C {lab_pin.sym} 280 1450 0 0 {name=l_100280_101450 sig_type=std_logic lab=vss}
T {upper 2 of 10: 9/19 ratio} 320 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1450 0 0 {name=RR2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1420 0 0 {name=l_100500_101420 sig_type=std_logic lab=rt2}
C {lab_pin.sym} 500 1480 0 0 {name=l_100500_101480 sig_type=std_logic lab=rt3}
C {lab_pin.sym} 480 1450 0 0 {name=l_100480_101450 sig_type=std_logic lab=vss}
T {upper 3 of 10: 9/19 ratio} 520 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1450 0 0 {name=RR3 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 1420 0 0 {name=l_100700_101420 sig_type=std_logic lab=rt3}
C {lab_pin.sym} 700 1480 0 0 {name=l_100700_101480 sig_type=std_logic lab=rt4}
C {lab_pin.sym} 680 1450 0 0 {name=l_100680_101450 sig_type=std_logic lab=vss}
T {upper 4 of 10: 9/19 ratio} 720 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1450 0 0 {name=RR4 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1420 0 0 {name=l_100900_101420 sig_type=std_logic lab=rt4}
C {lab_pin.sym} 900 1480 0 0 {name=l_100900_101480 sig_type=std_logic lab=rt5}
C {lab_pin.sym} 880 1450 0 0 {name=l_100880_101450 sig_type=std_logic lab=vss}
T {upper 5 of 10: 9/19 ratio} 920 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1450 0 0 {name=RR5 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 1420 0 0 {name=l_101100_101420 sig_type=std_logic lab=rt5}
C {lab_pin.sym} 1100 1480 0 0 {name=l_101100_101480 sig_type=std_logic lab=rt6}
C {lab_pin.sym} 1080 1450 0 0 {name=l_101080_101450 sig_type=std_logic lab=vss}
T {upper 6 of 10: 9/19 ratio} 1120 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1450 0 0 {name=RR6 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1420 0 0 {name=l_101300_101420 sig_type=std_logic lab=rt6}
C {lab_pin.sym} 1300 1480 0 0 {name=l_101300_101480 sig_type=std_logic lab=rt7}
C {lab_pin.sym} 1280 1450 0 0 {name=l_101280_101450 sig_type=std_logic lab=vss}
T {upper 7 of 10: 9/19 ratio} 1320 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1450 0 0 {name=RR7 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1420 0 0 {name=l_101500_101420 sig_type=std_logic lab=rt7}
C {lab_pin.sym} 1500 1480 0 0 {name=l_101500_101480 sig_type=std_logic lab=vkc}
C {lab_pin.sym} 1480 1450 0 0 {name=l_101480_101450 sig_type=std_logic lab=vss}
T {upper 8 of 10: vkc below it, 11/19 of vdd for MKC and MBC} 1520 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 1450 0 0 {name=RR8 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1420 0 0 {name=l_101700_101420 sig_type=std_logic lab=vkc}
C {lab_pin.sym} 1700 1480 0 0 {name=l_101700_101480 sig_type=std_logic lab=rt9}
C {lab_pin.sym} 1680 1450 0 0 {name=l_101680_101450 sig_type=std_logic lab=vss}
T {upper 9 of 10: 9/19 ratio} 1720 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 1450 0 0 {name=RR9 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 1420 0 0 {name=l_101900_101420 sig_type=std_logic lab=rt9}
C {lab_pin.sym} 1900 1480 0 0 {name=l_101900_101480 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1880 1450 0 0 {name=l_101880_101450 sig_type=std_logic lab=vss}
T {upper 10 of 10: 9/19 ratio} 1920 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1650 0 0 {name=RR10 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1620 0 0 {name=l_100100_101620 sig_type=std_logic lab=vref}
C {lab_pin.sym} 100 1680 0 0 {name=l_100100_101680 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 80 1650 0 0 {name=l_100080_101650 sig_type=std_logic lab=vss}
T {lower 1 of 9: 9/19 ratio} 120 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1650 0 0 {name=RR11 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1620 0 0 {name=l_100300_101620 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 300 1680 0 0 {name=l_100300_101680 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 280 1650 0 0 {name=l_100280_101650 sig_type=std_logic lab=vss}
T {lower 2 of 9: 9/19 ratio} 320 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1650 0 0 {name=RR12 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1620 0 0 {name=l_100500_101620 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 500 1680 0 0 {name=l_100500_101680 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 480 1650 0 0 {name=l_100480_101650 sig_type=std_logic lab=vss}
T {lower 3 of 9: 9/19 ratio} 520 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1650 0 0 {name=RR13 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 1620 0 0 {name=l_100700_101620 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 700 1680 0 0 {name=l_100700_101680 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 680 1650 0 0 {name=l_100680_101650 sig_type=std_logic lab=vss}
T {lower 4 of 9: 9/19 ratio} 720 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1650 0 0 {name=RR14 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1620 0 0 {name=l_100900_101620 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 900 1680 0 0 {name=l_100900_101680 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 880 1650 0 0 {name=l_100880_101650 sig_type=std_logic lab=vss}
T {lower 5 of 9: 9/19 ratio} 920 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1650 0 0 {name=RR15 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 1620 0 0 {name=l_101100_101620 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 1100 1680 0 0 {name=l_101100_101680 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 1080 1650 0 0 {name=l_101080_101650 sig_type=std_logic lab=vss}
T {lower 6 of 9: 9/19 ratio} 1120 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1650 0 0 {name=RR16 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1620 0 0 {name=l_101300_101620 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 1300 1680 0 0 {name=l_101300_101680 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 1280 1650 0 0 {name=l_101280_101650 sig_type=std_logic lab=vss}
T {lower 7 of 9: 9/19 ratio} 1320 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1650 0 0 {name=RR17 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1620 0 0 {name=l_101500_101620 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 1500 1680 0 0 {name=l_101500_101680 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 1480 1650 0 0 {name=l_101480_101650 sig_type=std_logic lab=vss}
T {lower 8 of 9: 9/19 ratio} 1520 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 1650 0 0 {name=RR18 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1620 0 0 {name=l_101700_101620 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 1700 1680 0 0 {name=l_101700_101680 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1650 0 0 {name=l_101680_101650 sig_type=std_logic lab=vss}
T {lower 9 of 9: 9/19 ratio} 1720 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1450 0 0 {name=CREF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 1420 0 0 {name=l_102200_101420 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2200 1480 0 0 {name=l_102200_101480 sig_type=std_logic lab=vss}
T {1.8 pF} 2220 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1650 0 0 {name=MCREF L=10 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1620 0 0 {name=l_102220_101620 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1680 0 0 {name=l_102220_101680 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1650 0 0 {name=l_102180_101650 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2220 1650 0 0 {name=l_102220_101650 sig_type=std_logic lab=vss}
T {1.7 pF more: 1 us with the divider} 2230 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1650 0 0 {name=MCK L=10 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1620 0 0 {name=l_102520_101620 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 1680 0 0 {name=l_102520_101680 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 1650 0 0 {name=l_102480_101650 sig_type=std_logic lab=vkc}
C {lab_pin.sym} 2520 1650 0 0 {name=l_102520_101650 sig_type=std_logic lab=vss}
T {1.7 pF on vkc: about 0.5 us with the divider. Without it vkc follows a supply step at once and moves k and MK's current with it, and the ring's supply pushing at ss -40 C rose to 57 MHz/V} 2530 1605 0 0 0.2 0.2 {}
T {wire loads} -150 1900 0 0 0.3 0.3 {}
T {Lengths assume a block of about 150 by 120 um, set by the 25 MT and MC units and the divider.} -150 1930 0 0 0.25 0.25 {}
C {capa.sym} 100 2020 0 0 {name=cw_pg m=1 value=18f}
C {lab_pin.sym} 100 1990 0 0 {name=l_100100_101990 sig_type=std_logic lab=pg}
C {lab_pin.sym} 100 2050 0 0 {name=l_100100_102050 sig_type=std_logic lab=vss}
T {90 um M1 along the MT gates at 0.2 fF/um} 120 1975 0 0 0.2 0.2 {}
C {capa.sym} 520 2020 0 0 {name=cw_vtail m=1 value=18f}
C {lab_pin.sym} 520 1990 0 0 {name=l_100520_101990 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 520 2050 0 0 {name=l_100520_102050 sig_type=std_logic lab=vss}
T {90 um M2 drain strap along MC at 0.2 fF/um} 540 1975 0 0 0.2 0.2 {}
C {capa.sym} 940 2020 0 0 {name=cw_x m=1 value=18f}
C {lab_pin.sym} 940 1990 0 0 {name=l_100940_101990 sig_type=std_logic lab=x}
C {lab_pin.sym} 940 2050 0 0 {name=l_100940_102050 sig_type=std_logic lab=vss}
T {90 um M2 between MT and MC at 0.2 fF/um} 960 1975 0 0 0.2 0.2 {}
C {capa.sym} 1360 2020 0 0 {name=cw_vcas m=1 value=18f}
C {lab_pin.sym} 1360 1990 0 0 {name=l_101360_101990 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1360 2050 0 0 {name=l_101360_102050 sig_type=std_logic lab=vss}
T {90 um M1 along the MC gates at 0.2 fF/um} 1380 1975 0 0 0.2 0.2 {}
C {capa.sym} 100 2190 0 0 {name=cw_kc m=1 value=4f}
C {lab_pin.sym} 100 2160 0 0 {name=l_100100_102160 sig_type=std_logic lab=kc}
C {lab_pin.sym} 100 2220 0 0 {name=l_100100_102220 sig_type=std_logic lab=vss}
T {20 um M1 from MKC to MEN at 0.2 fF/um} 120 2145 0 0 0.2 0.2 {}
C {capa.sym} 520 2190 0 0 {name=cw_d2 m=1 value=6f}
C {lab_pin.sym} 520 2160 0 0 {name=l_100520_102160 sig_type=std_logic lab=d2}
C {lab_pin.sym} 520 2220 0 0 {name=l_100520_102220 sig_type=std_logic lab=vss}
T {30 um M1 from MI2 to MPA and MPB at 0.2 fF/um} 540 2145 0 0 0.2 0.2 {}
C {capa.sym} 940 2190 0 0 {name=cw_d1 m=1 value=3f}
C {lab_pin.sym} 940 2160 0 0 {name=l_100940_102160 sig_type=std_logic lab=d1}
C {lab_pin.sym} 940 2220 0 0 {name=l_100940_102220 sig_type=std_logic lab=vss}
T {15 um M1 from MI1 to MPA1 at 0.2 fF/um} 960 2145 0 0 0.2 0.2 {}
C {capa.sym} 1360 2190 0 0 {name=cw_s1 m=1 value=3f}
C {lab_pin.sym} 1360 2160 0 0 {name=l_101360_102160 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1360 2220 0 0 {name=l_101360_102220 sig_type=std_logic lab=vss}
T {15 um M1 from MI1 to RS and MS1 at 0.2 fF/um} 1380 2145 0 0 0.2 0.2 {}
C {capa.sym} 100 2360 0 0 {name=cw_s2 m=1 value=3f}
C {lab_pin.sym} 100 2330 0 0 {name=l_100100_102330 sig_type=std_logic lab=s2}
C {lab_pin.sym} 100 2390 0 0 {name=l_100100_102390 sig_type=std_logic lab=vss}
T {15 um M1 from MI2 to RS and MS2 at 0.2 fF/um} 120 2315 0 0 0.2 0.2 {}
C {capa.sym} 520 2360 0 0 {name=cw_vref m=1 value=12f}
C {lab_pin.sym} 520 2330 0 0 {name=l_100520_102330 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 2390 0 0 {name=l_100520_102390 sig_type=std_logic lab=vss}
T {60 um M1 from the divider to CREF, MI2 and MKC at 0.2 fF/um} 540 2315 0 0 0.2 0.2 {}
C {capa.sym} 940 2360 0 0 {name=cw_ibias m=1 value=6f}
C {lab_pin.sym} 940 2330 0 0 {name=l_100940_102330 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 940 2390 0 0 {name=l_100940_102390 sig_type=std_logic lab=vss}
T {30 um M1 from the pin to MBC, MB0, MNB and RF0 at 0.2 fF/um} 960 2315 0 0 0.2 0.2 {}
C {capa.sym} 1360 2360 0 0 {name=cw_b0 m=1 value=2f}
C {lab_pin.sym} 1360 2330 0 0 {name=l_101360_102330 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1360 2390 0 0 {name=l_101360_102390 sig_type=std_logic lab=vss}
T {10 um M1 from MB0 to MBC at 0.2 fF/um} 1380 2315 0 0 0.2 0.2 {}
C {capa.sym} 100 2530 0 0 {name=cw_ibf m=1 value=6f}
C {lab_pin.sym} 100 2500 0 0 {name=l_100100_102500 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 100 2560 0 0 {name=l_100100_102560 sig_type=std_logic lab=vss}
T {30 um M1 to the mirror gates at 0.2 fF/um} 120 2485 0 0 0.2 0.2 {}
