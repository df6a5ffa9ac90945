v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} 0 -360 0 0 {name=p_inn lab=inn}
C {opin.sym} 0 -320 0 0 {name=p_out lab=out}
C {ipin.sym} 0 -280 0 0 {name=p_en lab=en}
C {ipin.sym} 0 -240 0 0 {name=p_ibias lab=ibias}
C {iopin.sym} 0 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 0 -160 0 0 {name=p_vss lab=vss}
T {Compensation OTA} 0 -500 0 0 0.5 0.5 {}
T {bias and enable} 300 -500 0 0 0.3 0.3 {}
T {en low: every bias line goes to its rail, so out is open} 300 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MB0 L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l4 lab=ibias}
C {lab_pin.sym} 380 -200 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 420 -170 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l7 lab=vss}
T {NMOS unit W=4 L=4: 2.5 uA} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MEN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} 380 100 0 0 {name=l11 lab=en}
C {lab_pin.sym} 420 130 0 1 {name=l12 lab=nb}
C {lab_pin.sym} 420 100 0 1 {name=l13 lab=vss}
T {min size: static switch} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MEN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l16 lab=nb}
C {lab_pin.sym} 380 300 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 420 330 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l19 lab=vss}
T {min size: nb to vss when off} 460 280 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 500 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 500 0 0 {name=l21 lab=en}
C {lab_pin.sym} 440 500 0 1 {name=l22 lab=enb}
T {inv_1: static enable, smallest cell} 400 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MB2 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l24 lab=pb}
C {lab_pin.sym} 680 -200 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 720 -230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 720 -200 0 1 {name=l27 lab=vdd}
T {PMOS unit W=8 L=2: 2.5 uA} 760 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MB1 L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l30 lab=pb}
C {lab_pin.sym} 680 100 0 0 {name=l31 lab=nb}
C {lab_pin.sym} 720 130 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l33 lab=vss}
T {2 units: 5 uA} 760 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MEN3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l36 lab=pb}
C {lab_pin.sym} 680 300 0 0 {name=l37 lab=en}
C {lab_pin.sym} 720 270 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 720 300 0 1 {name=l39 lab=vdd}
T {min size: pb to vdd when off} 760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MB4 L=3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l41 lab=cp}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=cp}
C {lab_pin.sym} 1020 -230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 -200 0 1 {name=l44 lab=vdd}
T {L=3: cp near 0.37 V, MP3 headroom} 1060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MB3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l47 lab=cp}
C {lab_pin.sym} 980 100 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 1020 130 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l50 lab=vss}
T {1 unit: 2.5 uA} 1060 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MEN4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l53 lab=cp}
C {lab_pin.sym} 980 300 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1020 270 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 300 0 1 {name=l56 lab=vdd}
T {min size: cp to vdd when off} 1060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MB5 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=l58 lab=cn}
C {lab_pin.sym} 1280 -200 0 0 {name=l59 lab=pb}
C {lab_pin.sym} 1320 -230 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1320 -200 0 1 {name=l61 lab=vdd}
T {1 unit: 2.5 uA} 1360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MB6 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l64 lab=cn}
C {lab_pin.sym} 1280 100 0 0 {name=l65 lab=cn}
C {lab_pin.sym} 1320 130 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l67 lab=vss}
T {L=8: g1 near 0.28 V, MN3 headroom} 1360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MEN5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l70 lab=cn}
C {lab_pin.sym} 1280 300 0 0 {name=l71 lab=enb}
C {lab_pin.sym} 1320 330 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l73 lab=vss}
T {min size: cn to vss when off} 1360 280 0 0 0.2 0.2 {}
T {NMOS pair} 1600 -500 0 0 0.3 0.3 {}
T {Bodies are tied to sources to keep the body effect out of Gcl, so M1 and M2 need their own deep n-well.} 1600 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -200 0 0 {name=M1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l77 lab=f1}
C {lab_pin.sym} 1680 -200 0 0 {name=l78 lab=inp}
C {lab_pin.sym} 1720 -170 0 1 {name=l79 lab=sn1}
C {lab_pin.sym} 1720 -200 0 1 {name=l80 lab=sn1}
T {lvt, weak inversion: gm R near 20} 1760 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -200 0 0 {name=M2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l83 lab=f2}
C {lab_pin.sym} 1980 -200 0 0 {name=l84 lab=inn}
C {lab_pin.sym} 2020 -170 0 1 {name=l85 lab=sn2}
C {lab_pin.sym} 2020 -200 0 1 {name=l86 lab=sn2}
T {lvt, matched to M1: gm R near 20} 2060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MT1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l88 lab=sn1}
C {lab_pin.sym} 1680 300 0 0 {name=l89 lab=nb}
C {lab_pin.sym} 1720 330 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=l91 lab=vss}
T {1 unit: 2.5 uA} 1760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MT2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l94 lab=sn2}
C {lab_pin.sym} 1980 300 0 0 {name=l95 lab=nb}
C {lab_pin.sym} 2020 330 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l97 lab=vss}
T {1 unit: 2.5 uA} 2060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 50 0 0 {name=RN1 L=56.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 20 0 1 {name=l99 lab=sn1}
C {lab_pin.sym} 2300 80 0 1 {name=l100 lab=rn1}
C {lab_pin.sym} 2280 50 0 0 {name=l101 lab=vss}
T {6 x 56.2 um, 352 kOhm: Gcl 10 uS} 2330 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 50 0 0 {name=RN2 L=56.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2420 20 0 1 {name=l104 lab=rn1}
C {lab_pin.sym} 2420 80 0 1 {name=l105 lab=rn2}
C {lab_pin.sym} 2400 50 0 0 {name=l106 lab=vss}
T {2 of 6 in series: Gcl} 2380 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2540 50 0 0 {name=RN3 L=56.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2540 20 0 1 {name=l108 lab=rn2}
C {lab_pin.sym} 2540 80 0 1 {name=l109 lab=rn3}
C {lab_pin.sym} 2520 50 0 0 {name=l110 lab=vss}
T {3 of 6 in series: Gcl} 2500 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2660 50 0 0 {name=RN4 L=56.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2660 20 0 1 {name=l112 lab=rn3}
C {lab_pin.sym} 2660 80 0 1 {name=l113 lab=rn4}
C {lab_pin.sym} 2640 50 0 0 {name=l114 lab=vss}
T {4 of 6 in series: Gcl} 2620 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2780 50 0 0 {name=RN5 L=56.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2780 20 0 1 {name=l116 lab=rn4}
C {lab_pin.sym} 2780 80 0 1 {name=l117 lab=rn5}
C {lab_pin.sym} 2760 50 0 0 {name=l118 lab=vss}
T {5 of 6 in series: Gcl} 2740 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 50 0 0 {name=RN6 L=56.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 20 0 1 {name=l120 lab=rn5}
C {lab_pin.sym} 2900 80 0 1 {name=l121 lab=sn2}
C {lab_pin.sym} 2880 50 0 0 {name=l122 lab=vss}
T {6 of 6 in series: Gcl} 2860 110 0 0 0.2 0.2 {}
T {PMOS pair} 1600 600 0 0 0.3 0.3 {}
T {Each device sits in its own n-well tied to its source.} 1600 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=MT3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 830 0 1 {name=l134 lab=sp1}
C {lab_pin.sym} 1680 800 0 0 {name=l135 lab=pb}
C {lab_pin.sym} 1720 770 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1720 800 0 1 {name=l137 lab=vdd}
T {1 unit: 2.5 uA} 1760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MT4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 830 0 1 {name=l140 lab=sp2}
C {lab_pin.sym} 1980 800 0 0 {name=l141 lab=pb}
C {lab_pin.sym} 2020 770 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 2020 800 0 1 {name=l143 lab=vdd}
T {1 unit: 2.5 uA} 2060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1200 0 0 {name=M3 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 1230 0 1 {name=l145 lab=g1}
C {lab_pin.sym} 1680 1200 0 0 {name=l146 lab=inp}
C {lab_pin.sym} 1720 1170 0 1 {name=l147 lab=sp1}
C {lab_pin.sym} 1720 1200 0 1 {name=l148 lab=sp1}
T {lvt, weak inversion: headroom at 1.71 V} 1760 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=M4 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l151 lab=g2}
C {lab_pin.sym} 1980 1200 0 0 {name=l152 lab=inn}
C {lab_pin.sym} 2020 1170 0 1 {name=l153 lab=sp2}
C {lab_pin.sym} 2020 1200 0 1 {name=l154 lab=sp2}
T {lvt, matched to M3: headroom at 1.71 V} 2060 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 1000 0 0 {name=RP1 L=56.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 970 0 1 {name=l156 lab=sp1}
C {lab_pin.sym} 2300 1030 0 1 {name=l157 lab=rp1}
C {lab_pin.sym} 2280 1000 0 0 {name=l158 lab=vss}
T {6 x 56.2 um, 352 kOhm: Gcl 10 uS} 2330 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 1000 0 0 {name=RP2 L=56.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2420 970 0 1 {name=l161 lab=rp1}
C {lab_pin.sym} 2420 1030 0 1 {name=l162 lab=rp2}
C {lab_pin.sym} 2400 1000 0 0 {name=l163 lab=vss}
T {2 of 6 in series: Gcl} 2380 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2540 1000 0 0 {name=RP3 L=56.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2540 970 0 1 {name=l165 lab=rp2}
C {lab_pin.sym} 2540 1030 0 1 {name=l166 lab=rp3}
C {lab_pin.sym} 2520 1000 0 0 {name=l167 lab=vss}
T {3 of 6 in series: Gcl} 2500 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2660 1000 0 0 {name=RP4 L=56.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2660 970 0 1 {name=l169 lab=rp3}
C {lab_pin.sym} 2660 1030 0 1 {name=l170 lab=rp4}
C {lab_pin.sym} 2640 1000 0 0 {name=l171 lab=vss}
T {4 of 6 in series: Gcl} 2620 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2780 1000 0 0 {name=RP5 L=56.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2780 970 0 1 {name=l173 lab=rp4}
C {lab_pin.sym} 2780 1030 0 1 {name=l174 lab=rp5}
C {lab_pin.sym} 2760 1000 0 0 {name=l175 lab=vss}
T {5 of 6 in series: Gcl} 2740 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 1000 0 0 {name=RP6 L=56.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 970 0 1 {name=l177 lab=rp5}
C {lab_pin.sym} 2900 1030 0 1 {name=l178 lab=sp2}
C {lab_pin.sym} 2880 1000 0 0 {name=l179 lab=vss}
T {6 of 6 in series: Gcl} 2860 1060 0 0 0.2 0.2 {}
T {folded cascode summing and output} 300 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MP3 L=2 W=8 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l190 lab=f1}
C {lab_pin.sym} 380 800 0 0 {name=l191 lab=pb}
C {lab_pin.sym} 420 770 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 420 800 0 1 {name=l193 lab=vdd}
T {3 units: 7.5 uA, above twice the tail} 460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MP4 L=2 W=8 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l196 lab=f2}
C {lab_pin.sym} 680 800 0 0 {name=l197 lab=pb}
C {lab_pin.sym} 720 770 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 720 800 0 1 {name=l199 lab=vdd}
T {3 units: 7.5 uA, matched to MP3} 760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MP5 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1130 0 1 {name=l201 lab=o1}
C {lab_pin.sym} 380 1100 0 0 {name=l202 lab=cp}
C {lab_pin.sym} 420 1070 0 1 {name=l203 lab=f1}
C {lab_pin.sym} 420 1100 0 1 {name=l204 lab=vdd}
T {L=2: output resistance} 460 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1100 0 0 {name=MP6 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1130 0 1 {name=l207 lab=out}
C {lab_pin.sym} 680 1100 0 0 {name=l208 lab=cp}
C {lab_pin.sym} 720 1070 0 1 {name=l209 lab=f2}
C {lab_pin.sym} 720 1100 0 1 {name=l210 lab=vdd}
T {L=2: output resistance at out} 760 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MN5 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l212 lab=o1}
C {lab_pin.sym} 380 1400 0 0 {name=l213 lab=cn}
C {lab_pin.sym} 420 1430 0 1 {name=l214 lab=g1}
C {lab_pin.sym} 420 1400 0 1 {name=l215 lab=vss}
T {L=2: output resistance} 460 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1400 0 0 {name=MN6 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1370 0 1 {name=l218 lab=out}
C {lab_pin.sym} 680 1400 0 0 {name=l219 lab=cn}
C {lab_pin.sym} 720 1430 0 1 {name=l220 lab=g2}
C {lab_pin.sym} 720 1400 0 1 {name=l221 lab=vss}
T {L=2: output resistance at out} 760 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=MN3 L=4 W=8 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l223 lab=g1}
C {lab_pin.sym} 380 1700 0 0 {name=l224 lab=o1}
C {lab_pin.sym} 420 1730 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 420 1700 0 1 {name=l226 lab=vss}
T {3 units: 7.5 uA, matched to MN4} 460 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1700 0 0 {name=MN4 L=4 W=8 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1670 0 1 {name=l229 lab=g2}
C {lab_pin.sym} 680 1700 0 0 {name=l230 lab=o1}
C {lab_pin.sym} 720 1730 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 720 1700 0 1 {name=l232 lab=vss}
T {W=8: low Vdsat at 0.5 V out} 760 1680 0 0 0.2 0.2 {}
T {wire loads} 150 2050 0 0 0.3 0.3 {}
T {Lengths assume a block of about 120 by 100 um, set by the two resistor strings and the pairs' wells.} 150 2080 0 0 0.25 0.25 {}
T {The straps between resistor units (rn1 to rn5, rp1 to rp5) are a few microns and carry no estimate.} 150 2110 0 0 0.25 0.25 {}
C {capa.sym} 400 2200 0 0 {name=cw_out m=1 value=6f}
C {lab_pin.sym} 400 2170 0 0 {name=lw0 lab=out}
C {lab_pin.sym} 400 2230 0 0 {name=lw1 lab=vss}
T {30 um M2 to the block edge at 0.2 fF/um} 420 2180 0 0 0.2 0.2 {}
C {capa.sym} 820 2200 0 0 {name=cw_inp m=1 value=12f}
C {lab_pin.sym} 820 2170 0 0 {name=lw2 lab=inp}
C {lab_pin.sym} 820 2230 0 0 {name=lw3 lab=vss}
T {60 um M2 from M1 to M3 at 0.2 fF/um} 840 2180 0 0 0.2 0.2 {}
C {capa.sym} 1240 2200 0 0 {name=cw_inn m=1 value=12f}
C {lab_pin.sym} 1240 2170 0 0 {name=lw4 lab=inn}
C {lab_pin.sym} 1240 2230 0 0 {name=lw5 lab=vss}
T {60 um M2 from M2 to M4 at 0.2 fF/um} 1260 2180 0 0 0.2 0.2 {}
C {capa.sym} 1660 2200 0 0 {name=cw_f1 m=1 value=8f}
C {lab_pin.sym} 1660 2170 0 0 {name=lw6 lab=f1}
C {lab_pin.sym} 1660 2230 0 0 {name=lw7 lab=vss}
T {40 um M1 from M1 to MP3 and MP5 at 0.2 fF/um} 1680 2180 0 0 0.2 0.2 {}
C {capa.sym} 2080 2200 0 0 {name=cw_f2 m=1 value=8f}
C {lab_pin.sym} 2080 2170 0 0 {name=lw8 lab=f2}
C {lab_pin.sym} 2080 2230 0 0 {name=lw9 lab=vss}
T {40 um M1 from M2 to MP4 and MP6 at 0.2 fF/um} 2100 2180 0 0 0.2 0.2 {}
C {capa.sym} 2500 2200 0 0 {name=cw_g1 m=1 value=8f}
C {lab_pin.sym} 2500 2170 0 0 {name=lw10 lab=g1}
C {lab_pin.sym} 2500 2230 0 0 {name=lw11 lab=vss}
T {40 um M1 from M3 to MN3 and MN5 at 0.2 fF/um} 2520 2180 0 0 0.2 0.2 {}
C {capa.sym} 400 2370 0 0 {name=cw_g2 m=1 value=8f}
C {lab_pin.sym} 400 2340 0 0 {name=lw12 lab=g2}
C {lab_pin.sym} 400 2400 0 0 {name=lw13 lab=vss}
T {40 um M1 from M4 to MN4 and MN6 at 0.2 fF/um} 420 2350 0 0 0.2 0.2 {}
C {capa.sym} 820 2370 0 0 {name=cw_o1 m=1 value=6f}
C {lab_pin.sym} 820 2340 0 0 {name=lw14 lab=o1}
C {lab_pin.sym} 820 2400 0 0 {name=lw15 lab=vss}
T {30 um M1 to the MN3 and MN4 gates at 0.2 fF/um} 840 2350 0 0 0.2 0.2 {}
C {capa.sym} 1240 2370 0 0 {name=cw_sn1 m=1 value=6f}
C {lab_pin.sym} 1240 2340 0 0 {name=lw16 lab=sn1}
C {lab_pin.sym} 1240 2400 0 0 {name=lw17 lab=vss}
T {30 um M1 from M1 to MT1 and RN1 at 0.2 fF/um} 1260 2350 0 0 0.2 0.2 {}
C {capa.sym} 1660 2370 0 0 {name=cw_sn2 m=1 value=6f}
C {lab_pin.sym} 1660 2340 0 0 {name=lw18 lab=sn2}
C {lab_pin.sym} 1660 2400 0 0 {name=lw19 lab=vss}
T {30 um M1 from M2 to MT2 and RN6 at 0.2 fF/um} 1680 2350 0 0 0.2 0.2 {}
C {capa.sym} 2080 2370 0 0 {name=cw_sp1 m=1 value=6f}
C {lab_pin.sym} 2080 2340 0 0 {name=lw20 lab=sp1}
C {lab_pin.sym} 2080 2400 0 0 {name=lw21 lab=vss}
T {30 um M1 from M3 to MT3 and RP1 at 0.2 fF/um} 2100 2350 0 0 0.2 0.2 {}
C {capa.sym} 2500 2370 0 0 {name=cw_sp2 m=1 value=6f}
C {lab_pin.sym} 2500 2340 0 0 {name=lw22 lab=sp2}
C {lab_pin.sym} 2500 2400 0 0 {name=lw23 lab=vss}
T {30 um M1 from M4 to MT4 and RP6 at 0.2 fF/um} 2520 2350 0 0 0.2 0.2 {}
C {capa.sym} 400 2540 0 0 {name=cw_pb m=1 value=16f}
C {lab_pin.sym} 400 2510 0 0 {name=lw24 lab=pb}
C {lab_pin.sym} 400 2570 0 0 {name=lw25 lab=vss}
T {80 um M2 to eleven PMOS gates at 0.2 fF/um} 420 2520 0 0 0.2 0.2 {}
C {capa.sym} 820 2540 0 0 {name=cw_nb m=1 value=12f}
C {lab_pin.sym} 820 2510 0 0 {name=lw26 lab=nb}
C {lab_pin.sym} 820 2570 0 0 {name=lw27 lab=vss}
T {60 um M2 to five NMOS gates at 0.2 fF/um} 840 2520 0 0 0.2 0.2 {}
C {capa.sym} 1240 2540 0 0 {name=cw_cp m=1 value=8f}
C {lab_pin.sym} 1240 2510 0 0 {name=lw28 lab=cp}
C {lab_pin.sym} 1240 2570 0 0 {name=lw29 lab=vss}
T {40 um M1 to MP5 and MP6 at 0.2 fF/um} 1260 2520 0 0 0.2 0.2 {}
C {capa.sym} 1660 2540 0 0 {name=cw_cn m=1 value=8f}
C {lab_pin.sym} 1660 2510 0 0 {name=lw30 lab=cn}
C {lab_pin.sym} 1660 2570 0 0 {name=lw31 lab=vss}
T {40 um M1 to MN5 and MN6 at 0.2 fF/um} 1680 2520 0 0 0.2 0.2 {}
C {capa.sym} 2080 2540 0 0 {name=cw_en m=1 value=8f}
C {lab_pin.sym} 2080 2510 0 0 {name=lw32 lab=en}
C {lab_pin.sym} 2080 2570 0 0 {name=lw33 lab=vss}
T {40 um M1 to four gates at 0.2 fF/um} 2100 2520 0 0 0.2 0.2 {}
C {capa.sym} 2500 2540 0 0 {name=cw_enb m=1 value=6f}
C {lab_pin.sym} 2500 2510 0 0 {name=lw34 lab=enb}
C {lab_pin.sym} 2500 2570 0 0 {name=lw35 lab=vss}
T {30 um M1 to MEN2 and MEN5 at 0.2 fF/um} 2520 2520 0 0 0.2 0.2 {}
C {capa.sym} 400 2710 0 0 {name=cw_ibias m=1 value=4f}
C {lab_pin.sym} 400 2680 0 0 {name=lw36 lab=ibias}
C {lab_pin.sym} 400 2740 0 0 {name=lw37 lab=vss}
T {20 um M1 to MB0 and MEN1 at 0.2 fF/um} 420 2690 0 0 0.2 0.2 {}
