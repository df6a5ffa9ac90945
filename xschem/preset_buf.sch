v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -560 0 0 {name=p_vcm lab=vcm}
C {iopin.sym} 0 -520 0 0 {name=p_vb lab=vb}
C {ipin.sym} 0 -480 0 0 {name=p_psel lab=psel}
C {ipin.sym} 0 -440 0 0 {name=p_pselb lab=pselb}
C {ipin.sym} 0 -400 0 0 {name=p_en lab=en}
C {ipin.sym} 0 -360 0 0 {name=p_enb lab=enb}
C {iopin.sym} 0 -320 0 0 {name=p_vpre lab=vpre}
C {iopin.sym} 0 -280 0 0 {name=p_vsense lab=vsense}
C {iopin.sym} 0 -240 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 0 -200 0 0 {name=p_vss lab=vss}
T {Preset buffer} 0 -700 0 0 0.5 0.5 {}
T {Unity-gain buffer of the selected ladder tap, on only while en is high} 300 -700 0 0 0.3 0.3 {}
T {select the tap} 300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 380 -400 0 0 {name=l2 lab=pselb}
C {lab_pin.sym} 420 -370 0 1 {name=l3 lab=vcm}
C {lab_pin.sym} 420 -400 0 1 {name=l4 lab=vss}
T {gate load only; L=0.5 keeps the taps apart when off} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l5 lab=vin}
C {lab_pin.sym} 780 -400 0 0 {name=l6 lab=psel}
C {lab_pin.sym} 820 -370 0 1 {name=l7 lab=vcm}
C {lab_pin.sym} 820 -400 0 1 {name=l8 lab=vdd}
T {matched to MS1} 860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l9 lab=vin}
C {lab_pin.sym} 1180 -400 0 0 {name=l10 lab=psel}
C {lab_pin.sym} 1220 -370 0 1 {name=l11 lab=vb}
C {lab_pin.sym} 1220 -400 0 1 {name=l12 lab=vss}
T {as MS1} 1260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=MS4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l13 lab=vin}
C {lab_pin.sym} 1580 -400 0 0 {name=l14 lab=pselb}
C {lab_pin.sym} 1620 -370 0 1 {name=l15 lab=vb}
C {lab_pin.sym} 1620 -400 0 1 {name=l16 lab=vdd}
T {as MS2} 1660 -420 0 0 0.2 0.2 {}
T {bias, off with en} 300 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MB1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -40 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 420 -10 0 1 {name=l19 lab=rtop}
C {lab_pin.sym} 420 -40 0 1 {name=l20 lab=vdd}
T {switch: 30 mV at 6 uA} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 -40 0 0 {name=RB L=22 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -70 0 1 {name=l21 lab=rtop}
C {lab_pin.sym} 800 -10 0 1 {name=l22 lab=nb}
C {lab_pin.sym} 780 -40 0 0 {name=l23 lab=vss}
T {166 kOhm: 6.3 uA at tt, 5.2 uA at ss} 830 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l24 lab=nb}
C {lab_pin.sym} 1180 -40 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 1220 -10 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1220 -40 0 1 {name=l27 lab=vss}
T {mirror unit of M5 and M7} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -40 0 0 {name=MB3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l28 lab=nb}
C {lab_pin.sym} 1580 -40 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 1620 -10 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1620 -40 0 1 {name=l31 lab=vss}
T {takes M7 off within a few ns} 1660 -60 0 0 0.2 0.2 {}
T {input stage} 300 160 0 0 0.3 0.3 {}
T {M1 takes vsense, the buffer's feedback from beyond the preset switch, so the switch's drop stays out of the preset level.} 300 190 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=M5 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l32 lab=tail}
C {lab_pin.sym} 380 360 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 420 390 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 420 360 0 1 {name=l35 lab=vss}
T {4 units, 24 uA: 7 V/us into CC} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 360 0 0 {name=M1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l36 lab=d1}
C {lab_pin.sym} 780 360 0 0 {name=l37 lab=vsense}
C {lab_pin.sym} 820 390 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 820 360 0 1 {name=l39 lab=vss}
T {lvt for inputs of 0.8 to 1.1 V; L=2 for gain} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 360 0 0 {name=M2 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l40 lab=n1}
C {lab_pin.sym} 1180 360 0 0 {name=l41 lab=vin}
C {lab_pin.sym} 1220 390 0 1 {name=l42 lab=tail}
C {lab_pin.sym} 1220 360 0 1 {name=l43 lab=vss}
T {matched to M1} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 360 0 0 {name=M3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1580 360 0 0 {name=l45 lab=d1}
C {lab_pin.sym} 1620 390 0 1 {name=l46 lab=d1}
C {lab_pin.sym} 1620 360 0 1 {name=l47 lab=vdd}
T {lvt keeps M1 and M2 saturated at vB, ff, -40 C} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 360 0 0 {name=M4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1980 360 0 0 {name=l49 lab=d1}
C {lab_pin.sym} 2020 390 0 1 {name=l50 lab=n1}
C {lab_pin.sym} 2020 360 0 1 {name=l51 lab=vdd}
T {matched to M3} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 360 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 330 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 2380 360 0 0 {name=l53 lab=en}
C {lab_pin.sym} 2420 390 0 1 {name=l54 lab=n1}
C {lab_pin.sym} 2420 360 0 1 {name=l55 lab=vdd}
T {turns M6 off by its gate, so vpre stays quiet} 2460 340 0 0 0.2 0.2 {}
T {output stage} 300 560 0 0 0.3 0.3 {}
T {MD keeps the lvt M6 from leaking into vpre, and so into the tap, while the buffer is off.} 300 590 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 760 0 0 {name=MD L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 380 760 0 0 {name=l57 lab=enb}
C {lab_pin.sym} 420 790 0 1 {name=l58 lab=s6}
C {lab_pin.sym} 420 760 0 1 {name=l59 lab=vdd}
T {90 mV at 200 uA; keeps the buffer under 2 nA off at ss} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 760 0 0 {name=M6 L=1 W=4 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 730 0 1 {name=l60 lab=s6}
C {lab_pin.sym} 780 760 0 0 {name=l61 lab=n1}
C {lab_pin.sym} 820 790 0 1 {name=l62 lab=vpre}
C {lab_pin.sym} 820 760 0 1 {name=l63 lab=vdd}
T {24 x 4 um: 200 uA, gm 1.4 mS at tt} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 760 0 0 {name=M7 L=1 W=2 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 730 0 1 {name=l64 lab=vpre}
C {lab_pin.sym} 1180 760 0 0 {name=l65 lab=nb}
C {lab_pin.sym} 1220 790 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1220 760 0 1 {name=l67 lab=vss}
T {30 units, 190 uA: sinks R1's 28 uA and slews C2} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 760 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 730 0 1 {name=l68 lab=n1}
C {lab_pin.sym} 1600 790 0 1 {name=l69 lab=cz}
T {3.3 pF: 10 MHz loop, inside the pole of the preset switch and C2} 1630 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 760 0 0 {name=MC1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 730 0 1 {name=l70 lab=cz}
C {lab_pin.sym} 1980 760 0 0 {name=l71 lab=en}
C {lab_pin.sym} 2020 790 0 1 {name=l72 lab=vpre}
C {lab_pin.sym} 2020 760 0 1 {name=l73 lab=vss}
T {opens CC while off, so n1 does not kick vpre} 2060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 760 0 0 {name=MC2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 730 0 1 {name=l74 lab=cz}
C {lab_pin.sym} 2380 760 0 0 {name=l75 lab=enb}
C {lab_pin.sym} 2420 790 0 1 {name=l76 lab=vpre}
C {lab_pin.sym} 2420 760 0 1 {name=l77 lab=vdd}
T {with MC1: 1 to 2 kOhm, well below CC at 10 MHz} 2460 740 0 0 0.2 0.2 {}
T {hold the outputs at the tap while off} 300 960 0 0 0.3 0.3 {}
T {vpre and vsense then sit at vcm in lock, so the preset switches leak as they did from the tap.} 300 990 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1160 0 0 {name=MH1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1130 0 1 {name=l78 lab=vpre}
C {lab_pin.sym} 380 1160 0 0 {name=l79 lab=enb}
C {lab_pin.sym} 420 1190 0 1 {name=l80 lab=vin}
C {lab_pin.sym} 420 1160 0 1 {name=l81 lab=vss}
T {long: holds pA, and lets the turn-off kick reach the tap slowly} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1160 0 0 {name=MH2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 1 {name=l82 lab=vsense}
C {lab_pin.sym} 1180 1160 0 0 {name=l83 lab=enb}
C {lab_pin.sym} 1220 1190 0 1 {name=l84 lab=vin}
C {lab_pin.sym} 1220 1160 0 1 {name=l85 lab=vss}
T {as MH1} 1260 1140 0 0 0.2 0.2 {}
T {wire loads} 3000 -700 0 0 0.3 0.3 {}
T {Lengths assume a cell of about 90 by 80 um, set by CC and the rows of M6 and M7.} 3000 -670 0 0 0.25 0.25 {}
C {capa.sym} 3000 -560 0 0 {name=cw_vin m=1 value=6f}
C {lab_pin.sym} 3000 -590 0 0 {name=l86 lab=vin}
C {lab_pin.sym} 3000 -530 0 0 {name=l87 lab=vss}
T {30 um M1 to M2 and the select devices at 0.2 fF/um} 3020 -580 0 0 0.2 0.2 {}
C {capa.sym} 3420 -560 0 0 {name=cw_vpre m=1 value=20f}
C {lab_pin.sym} 3420 -590 0 0 {name=l88 lab=vpre}
C {lab_pin.sym} 3420 -530 0 0 {name=l89 lab=vss}
T {100 um M2 from M6 and M7 to the filter's switches at 0.2 fF/um} 3440 -580 0 0 0.2 0.2 {}
C {capa.sym} 3840 -560 0 0 {name=cw_vsense m=1 value=20f}
C {lab_pin.sym} 3840 -590 0 0 {name=l90 lab=vsense}
C {lab_pin.sym} 3840 -530 0 0 {name=l91 lab=vss}
T {100 um M2 from the filter's sense switch at 0.2 fF/um} 3860 -580 0 0 0.2 0.2 {}
C {capa.sym} 4260 -560 0 0 {name=cw_n1 m=1 value=12f}
C {lab_pin.sym} 4260 -590 0 0 {name=l92 lab=n1}
C {lab_pin.sym} 4260 -530 0 0 {name=l93 lab=vss}
T {60 um M1 along the gates of M6 at 0.2 fF/um} 4280 -580 0 0 0.2 0.2 {}
C {capa.sym} 3000 -360 0 0 {name=cw_nb m=1 value=12f}
C {lab_pin.sym} 3000 -390 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 3000 -330 0 0 {name=l95 lab=vss}
T {60 um M1 along the gates of M5 and M7 at 0.2 fF/um} 3020 -380 0 0 0.2 0.2 {}
C {capa.sym} 3420 -360 0 0 {name=cw_s6 m=1 value=12f}
C {lab_pin.sym} 3420 -390 0 0 {name=l96 lab=s6}
C {lab_pin.sym} 3420 -330 0 0 {name=l97 lab=vss}
T {60 um M1 along the sources of M6 at 0.2 fF/um} 3440 -380 0 0 0.2 0.2 {}
C {capa.sym} 3840 -360 0 0 {name=cw_d1 m=1 value=2f}
C {lab_pin.sym} 3840 -390 0 0 {name=l98 lab=d1}
C {lab_pin.sym} 3840 -330 0 0 {name=l99 lab=vss}
T {10 um M1 at 0.2 fF/um} 3860 -380 0 0 0.2 0.2 {}
C {capa.sym} 4260 -360 0 0 {name=cw_tail m=1 value=2f}
C {lab_pin.sym} 4260 -390 0 0 {name=l100 lab=tail}
C {lab_pin.sym} 4260 -330 0 0 {name=l101 lab=vss}
T {10 um M1 at 0.2 fF/um} 4280 -380 0 0 0.2 0.2 {}
C {capa.sym} 3000 -160 0 0 {name=cw_cz m=1 value=2f}
C {lab_pin.sym} 3000 -190 0 0 {name=l102 lab=cz}
C {lab_pin.sym} 3000 -130 0 0 {name=l103 lab=vss}
T {10 um M1 at 0.2 fF/um} 3020 -180 0 0 0.2 0.2 {}
C {capa.sym} 3420 -160 0 0 {name=cw_rtop m=1 value=2f}
C {lab_pin.sym} 3420 -190 0 0 {name=l104 lab=rtop}
C {lab_pin.sym} 3420 -130 0 0 {name=l105 lab=vss}
T {10 um M1 at 0.2 fF/um} 3440 -180 0 0 0.2 0.2 {}
C {capa.sym} 3840 -160 0 0 {name=cw_en m=1 value=8f}
C {lab_pin.sym} 3840 -190 0 0 {name=l106 lab=en}
C {lab_pin.sym} 3840 -130 0 0 {name=l107 lab=vss}
T {40 um M1 to M10, MC1 at 0.2 fF/um} 3860 -180 0 0 0.2 0.2 {}
C {capa.sym} 4260 -160 0 0 {name=cw_enb m=1 value=8f}
C {lab_pin.sym} 4260 -190 0 0 {name=l108 lab=enb}
C {lab_pin.sym} 4260 -130 0 0 {name=l109 lab=vss}
T {40 um M1 to MB1, MB3, MD, MC2, MH1, MH2 at 0.2 fF/um} 4280 -180 0 0 0.2 0.2 {}
C {capa.sym} 3000 40 0 0 {name=cw_psel m=1 value=4f}
C {lab_pin.sym} 3000 10 0 0 {name=l110 lab=psel}
C {lab_pin.sym} 3000 70 0 0 {name=l111 lab=vss}
T {20 um M1 to MS2 and MS3 at 0.2 fF/um} 3020 20 0 0 0.2 0.2 {}
C {capa.sym} 3420 40 0 0 {name=cw_pselb m=1 value=4f}
C {lab_pin.sym} 3420 10 0 0 {name=l112 lab=pselb}
C {lab_pin.sym} 3420 70 0 0 {name=l113 lab=vss}
T {20 um M1 to MS1 and MS4 at 0.2 fF/um} 3440 20 0 0 0.2 0.2 {}
C {capa.sym} 3840 40 0 0 {name=cw_vcm m=1 value=4f}
C {lab_pin.sym} 3840 10 0 0 {name=l114 lab=vcm}
C {lab_pin.sym} 3840 70 0 0 {name=l115 lab=vss}
T {20 um M1 to MS1 and MS2 at 0.2 fF/um} 3860 20 0 0 0.2 0.2 {}
C {capa.sym} 4260 40 0 0 {name=cw_vb m=1 value=4f}
C {lab_pin.sym} 4260 10 0 0 {name=l116 lab=vb}
C {lab_pin.sym} 4260 70 0 0 {name=l117 lab=vss}
T {20 um M1 to MS3 and MS4 at 0.2 fF/um} 4280 20 0 0 0.2 0.2 {}
