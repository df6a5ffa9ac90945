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
T {ibias mirror, 5 uA units} -150 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB0 L=1 W=2.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l_100020_100170 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l_100020_100230 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l_99980_100200 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 200 0 0 {name=l_100020_100200 sig_type=std_logic lab=vss}
T {20 uA in: four units, L 1} 30 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MK L=1 W=2.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l_100280_100170 sig_type=std_logic lab=sum}
C {lab_pin.sym} 280 230 0 0 {name=l_100280_100230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 200 0 0 {name=l_100240_100200 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 200 0 0 {name=l_100280_100200 sig_type=std_logic lab=vss}
T {80 uA: 55 uA in MD at vcm} 290 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MS1 L=1 W=2.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l_100540_100170 sig_type=std_logic lab=s1}
C {lab_pin.sym} 540 230 0 0 {name=l_100540_100230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l_100500_100200 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 200 0 0 {name=l_100540_100200 sig_type=std_logic lab=vss}
T {25 uA: half the pair's tail} 550 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MS2 L=1 W=2.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l_100800_100170 sig_type=std_logic lab=s2}
C {lab_pin.sym} 800 230 0 0 {name=l_100800_100230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 200 0 0 {name=l_100760_100200 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 200 0 0 {name=l_100800_100200 sig_type=std_logic lab=vss}
T {25 uA, matched to MS1} 810 155 0 0 0.2 0.2 {}
T {control pair, split tail} -150 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 520 450 0 0 {name=MI1 L=0.9 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 540 420 0 0 {name=l_100540_100420 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 480 0 0 {name=l_100540_100480 sig_type=std_logic lab=s1}
C {lab_pin.sym} 500 450 0 0 {name=l_100500_100450 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 540 450 0 0 {name=l_100540_100450 sig_type=std_logic lab=vss}
T {native: source at 0.36 V or more at vctrl 0.5 V, MS1 keeps headroom} 550 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 780 450 0 0 {name=MI2 L=0.9 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 800 420 0 0 {name=l_100800_100420 sig_type=std_logic lab=d2}
C {lab_pin.sym} 800 480 0 0 {name=l_100800_100480 sig_type=std_logic lab=s2}
C {lab_pin.sym} 760 450 0 0 {name=l_100760_100450 sig_type=std_logic lab=vref}
C {lab_pin.sym} 800 450 0 0 {name=l_100800_100450 sig_type=std_logic lab=vss}
T {native, matched to MI1} 810 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 600 0 0 {name=RS L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 650 570 0 0 {name=l_100650_100570 sig_type=std_logic lab=s1}
C {lab_pin.sym} 650 630 0 0 {name=l_100650_100630 sig_type=std_logic lab=s2}
C {lab_pin.sym} 630 600 0 0 {name=l_100630_100600 sig_type=std_logic lab=vss}
T {10.9 kOhm: sets the gain, 1.2 mA/V in MT at tt} 670 555 0 0 0.2 0.2 {}
T {fold and tail mirror} -150 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -400 0 0 {name=MPA L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l_100800_99570 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -370 0 0 {name=l_100800_99630 sig_type=std_logic lab=d2}
C {lab_pin.sym} 760 -400 0 0 {name=l_100760_99600 sig_type=std_logic lab=d2}
C {lab_pin.sym} 800 -400 0 0 {name=l_100800_99600 sig_type=std_logic lab=vdd}
T {lvt: keeps d2 above s2 at ss} 810 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -400 0 0 {name=MPB L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 0 {name=l_101060_99570 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -370 0 0 {name=l_101060_99630 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1020 -400 0 0 {name=l_101020_99600 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1060 -400 0 0 {name=l_101060_99600 sig_type=std_logic lab=vdd}
T {takes MI2's current out of sum, 1:1} 1070 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MEN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MD L=0.5 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l_100020_99770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l_100020_99830 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 -200 0 0 {name=l_99980_99800 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -200 0 0 {name=l_100020_99800 sig_type=std_logic lab=vdd}
T {mirror unit of MT, L 0.5: output resistance} 30 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MT L=0.5 W=60 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l_101320_99770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -170 0 0 {name=l_101320_99830 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1280 -200 0 0 {name=l_101280_99800 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 -200 0 0 {name=l_101320_99800 sig_type=std_logic lab=vdd}
T {25 units, W 60: 0.55 to 1.5 mA, saturated down to 0.15 V} 1330 -245 0 0 0.2 0.2 {}
T {vref divider: 9/19 of vdd, the ratio of vcm} -150 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 950 0 0 {name=RR0 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 920 0 0 {name=l_100100_100920 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 980 0 0 {name=l_100100_100980 sig_type=std_logic lab=rt1}
C {lab_pin.sym} 80 950 0 0 {name=l_100080_100950 sig_type=std_logic lab=vss}
T {upper 1 of 10, 20.9 kOhm: 4.5 uA} 120 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 950 0 0 {name=RR1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 920 0 0 {name=l_100300_100920 sig_type=std_logic lab=rt1}
C {lab_pin.sym} 300 980 0 0 {name=l_100300_100980 sig_type=std_logic lab=rt2}
C {lab_pin.sym} 280 950 0 0 {name=l_100280_100950 sig_type=std_logic lab=vss}
T {upper 2 of 10: 9/19 ratio} 320 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 950 0 0 {name=RR2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 920 0 0 {name=l_100500_100920 sig_type=std_logic lab=rt2}
C {lab_pin.sym} 500 980 0 0 {name=l_100500_100980 sig_type=std_logic lab=rt3}
C {lab_pin.sym} 480 950 0 0 {name=l_100480_100950 sig_type=std_logic lab=vss}
T {upper 3 of 10: 9/19 ratio} 520 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 950 0 0 {name=RR3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 920 0 0 {name=l_100700_100920 sig_type=std_logic lab=rt3}
C {lab_pin.sym} 700 980 0 0 {name=l_100700_100980 sig_type=std_logic lab=rt4}
C {lab_pin.sym} 680 950 0 0 {name=l_100680_100950 sig_type=std_logic lab=vss}
T {upper 4 of 10: 9/19 ratio} 720 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 950 0 0 {name=RR4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 920 0 0 {name=l_100900_100920 sig_type=std_logic lab=rt4}
C {lab_pin.sym} 900 980 0 0 {name=l_100900_100980 sig_type=std_logic lab=rt5}
C {lab_pin.sym} 880 950 0 0 {name=l_100880_100950 sig_type=std_logic lab=vss}
T {upper 5 of 10: 9/19 ratio} 920 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 950 0 0 {name=RR5 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 920 0 0 {name=l_101100_100920 sig_type=std_logic lab=rt5}
C {lab_pin.sym} 1100 980 0 0 {name=l_101100_100980 sig_type=std_logic lab=rt6}
C {lab_pin.sym} 1080 950 0 0 {name=l_101080_100950 sig_type=std_logic lab=vss}
T {upper 6 of 10: 9/19 ratio} 1120 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 950 0 0 {name=RR6 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 920 0 0 {name=l_101300_100920 sig_type=std_logic lab=rt6}
C {lab_pin.sym} 1300 980 0 0 {name=l_101300_100980 sig_type=std_logic lab=rt7}
C {lab_pin.sym} 1280 950 0 0 {name=l_101280_100950 sig_type=std_logic lab=vss}
T {upper 7 of 10: 9/19 ratio} 1320 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 950 0 0 {name=RR7 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 920 0 0 {name=l_101500_100920 sig_type=std_logic lab=rt7}
C {lab_pin.sym} 1500 980 0 0 {name=l_101500_100980 sig_type=std_logic lab=rt8}
C {lab_pin.sym} 1480 950 0 0 {name=l_101480_100950 sig_type=std_logic lab=vss}
T {upper 8 of 10: 9/19 ratio} 1520 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 950 0 0 {name=RR8 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 920 0 0 {name=l_101700_100920 sig_type=std_logic lab=rt8}
C {lab_pin.sym} 1700 980 0 0 {name=l_101700_100980 sig_type=std_logic lab=rt9}
C {lab_pin.sym} 1680 950 0 0 {name=l_101680_100950 sig_type=std_logic lab=vss}
T {upper 9 of 10: 9/19 ratio} 1720 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 950 0 0 {name=RR9 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 920 0 0 {name=l_101900_100920 sig_type=std_logic lab=rt9}
C {lab_pin.sym} 1900 980 0 0 {name=l_101900_100980 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1880 950 0 0 {name=l_101880_100950 sig_type=std_logic lab=vss}
T {upper 10 of 10: 9/19 ratio} 1920 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1150 0 0 {name=RR10 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1120 0 0 {name=l_100100_101120 sig_type=std_logic lab=vref}
C {lab_pin.sym} 100 1180 0 0 {name=l_100100_101180 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 80 1150 0 0 {name=l_100080_101150 sig_type=std_logic lab=vss}
T {lower 1 of 9: 9/19 ratio} 120 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1150 0 0 {name=RR11 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1120 0 0 {name=l_100300_101120 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 300 1180 0 0 {name=l_100300_101180 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 280 1150 0 0 {name=l_100280_101150 sig_type=std_logic lab=vss}
T {lower 2 of 9: 9/19 ratio} 320 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1150 0 0 {name=RR12 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1120 0 0 {name=l_100500_101120 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 500 1180 0 0 {name=l_100500_101180 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 480 1150 0 0 {name=l_100480_101150 sig_type=std_logic lab=vss}
T {lower 3 of 9: 9/19 ratio} 520 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1150 0 0 {name=RR13 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 1120 0 0 {name=l_100700_101120 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 700 1180 0 0 {name=l_100700_101180 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 680 1150 0 0 {name=l_100680_101150 sig_type=std_logic lab=vss}
T {lower 4 of 9: 9/19 ratio} 720 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1150 0 0 {name=RR14 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1120 0 0 {name=l_100900_101120 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 900 1180 0 0 {name=l_100900_101180 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 880 1150 0 0 {name=l_100880_101150 sig_type=std_logic lab=vss}
T {lower 5 of 9: 9/19 ratio} 920 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1150 0 0 {name=RR15 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 1120 0 0 {name=l_101100_101120 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 1100 1180 0 0 {name=l_101100_101180 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 1080 1150 0 0 {name=l_101080_101150 sig_type=std_logic lab=vss}
T {lower 6 of 9: 9/19 ratio} 1120 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1150 0 0 {name=RR16 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1120 0 0 {name=l_101300_101120 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 1300 1180 0 0 {name=l_101300_101180 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 1280 1150 0 0 {name=l_101280_101150 sig_type=std_logic lab=vss}
T {lower 7 of 9: 9/19 ratio} 1320 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1150 0 0 {name=RR17 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1120 0 0 {name=l_101500_101120 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 1500 1180 0 0 {name=l_101500_101180 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 1480 1150 0 0 {name=l_101480_101150 sig_type=std_logic lab=vss}
T {lower 8 of 9: 9/19 ratio} 1520 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 1150 0 0 {name=RR18 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1120 0 0 {name=l_101700_101120 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 1700 1180 0 0 {name=l_101700_101180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1150 0 0 {name=l_101680_101150 sig_type=std_logic lab=vss}
T {lower 9 of 9: 9/19 ratio} 1720 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 950 0 0 {name=CREF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 920 0 0 {name=l_102200_100920 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2200 980 0 0 {name=l_102200_100980 sig_type=std_logic lab=vss}
T {1.8 pF: pole at 0.9 MHz on the divider's noise} 2220 905 0 0 0.2 0.2 {}
T {wire loads} -150 1450 0 0 0.3 0.3 {}
T {Lengths assume a block of about 120 by 90 um, set by the 25 MT units and the divider.} -150 1480 0 0 0.25 0.25 {}
C {capa.sym} 100 1570 0 0 {name=cw_pg m=1 value=18f}
C {lab_pin.sym} 100 1540 0 0 {name=l_100100_101540 sig_type=std_logic lab=pg}
C {lab_pin.sym} 100 1600 0 0 {name=l_100100_101600 sig_type=std_logic lab=vss}
T {90 um M1 along the MT gates at 0.2 fF/um} 120 1525 0 0 0.2 0.2 {}
C {capa.sym} 520 1570 0 0 {name=cw_vtail m=1 value=18f}
C {lab_pin.sym} 520 1540 0 0 {name=l_100520_101540 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 520 1600 0 0 {name=l_100520_101600 sig_type=std_logic lab=vss}
T {90 um M2 drain strap along MT at 0.2 fF/um} 540 1525 0 0 0.2 0.2 {}
C {capa.sym} 940 1570 0 0 {name=cw_sum m=1 value=8f}
C {lab_pin.sym} 940 1540 0 0 {name=l_100940_101540 sig_type=std_logic lab=sum}
C {lab_pin.sym} 940 1600 0 0 {name=l_100940_101600 sig_type=std_logic lab=vss}
T {40 um M1 from MK to MEN and MPB at 0.2 fF/um} 960 1525 0 0 0.2 0.2 {}
C {capa.sym} 1360 1570 0 0 {name=cw_d2 m=1 value=6f}
C {lab_pin.sym} 1360 1540 0 0 {name=l_101360_101540 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1360 1600 0 0 {name=l_101360_101600 sig_type=std_logic lab=vss}
T {30 um M1 from MI2 to MPA and MPB at 0.2 fF/um} 1380 1525 0 0 0.2 0.2 {}
C {capa.sym} 100 1740 0 0 {name=cw_s1 m=1 value=3f}
C {lab_pin.sym} 100 1710 0 0 {name=l_100100_101710 sig_type=std_logic lab=s1}
C {lab_pin.sym} 100 1770 0 0 {name=l_100100_101770 sig_type=std_logic lab=vss}
T {15 um M1 from MI1 to RS and MS1 at 0.2 fF/um} 120 1695 0 0 0.2 0.2 {}
C {capa.sym} 520 1740 0 0 {name=cw_s2 m=1 value=3f}
C {lab_pin.sym} 520 1710 0 0 {name=l_100520_101710 sig_type=std_logic lab=s2}
C {lab_pin.sym} 520 1770 0 0 {name=l_100520_101770 sig_type=std_logic lab=vss}
T {15 um M1 from MI2 to RS and MS2 at 0.2 fF/um} 540 1695 0 0 0.2 0.2 {}
C {capa.sym} 940 1740 0 0 {name=cw_vref m=1 value=12f}
C {lab_pin.sym} 940 1710 0 0 {name=l_100940_101710 sig_type=std_logic lab=vref}
C {lab_pin.sym} 940 1770 0 0 {name=l_100940_101770 sig_type=std_logic lab=vss}
T {60 um M1 from the divider to CREF and MI2 at 0.2 fF/um} 960 1695 0 0 0.2 0.2 {}
C {capa.sym} 1360 1740 0 0 {name=cw_ibias m=1 value=6f}
C {lab_pin.sym} 1360 1710 0 0 {name=l_101360_101710 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1360 1770 0 0 {name=l_101360_101770 sig_type=std_logic lab=vss}
T {30 um M1 to the 28 mirror gates at 0.2 fF/um} 1380 1695 0 0 0.2 0.2 {}
