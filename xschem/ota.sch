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
T {Each bias diode carries a source resistor like the sources that it mirrors, so its ratio holds over the corners.} 300 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -290 0 0 {name=MB0 L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -320 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 380 -290 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 420 -260 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 420 -290 0 1 {name=l4 lab=vss}
T {NMOS unit W=4 L=4: 2.5 uA} 460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -290 0 0 {name=MEN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -320 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 1000 -290 0 0 {name=l6 lab=en}
C {lab_pin.sym} 1040 -260 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 1040 -290 0 1 {name=l8 lab=vss}
T {min size: static switch} 1080 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -290 0 0 {name=MEN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -320 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 1620 -290 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 1660 -260 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1660 -290 0 1 {name=l12 lab=vss}
T {min size: nb to vss when off} 1700 -310 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2260 -290 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2220 -290 0 0 {name=l13 lab=en}
C {lab_pin.sym} 2300 -290 0 1 {name=l14 lab=enb}
T {inv_1: static enable, smallest cell} 2260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -290 0 0 {name=MB1 L=4 W=2.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -320 0 1 {name=l15 lab=pb}
C {lab_pin.sym} 2860 -290 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 2900 -260 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2900 -290 0 1 {name=l18 lab=vss}
T {1.5 uA into the pb diode} 2940 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 10 0 0 {name=MB2 L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -20 0 1 {name=l19 lab=sb2}
C {lab_pin.sym} 380 10 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 420 40 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 420 10 0 1 {name=l22 lab=vdd}
T {pb diode, same density as MP3} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 10 0 0 {name=RB21 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -20 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 40 0 1 {name=l24 lab=rb2_1}
C {lab_pin.sym} 1000 10 0 0 {name=l25 lab=vdd}
T {2 units, 173 kOhm: 0.26 V as on RF1} 1050 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 10 0 0 {name=RB22 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 -20 0 1 {name=l26 lab=rb2_1}
C {lab_pin.sym} 1640 40 0 1 {name=l27 lab=sb2}
C {lab_pin.sym} 1620 10 0 0 {name=l28 lab=vdd}
T {2 of 2 in series} 1670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 10 0 0 {name=MEN3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -20 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2240 10 0 0 {name=l30 lab=en}
C {lab_pin.sym} 2280 40 0 1 {name=l31 lab=pb}
C {lab_pin.sym} 2280 10 0 1 {name=l32 lab=vdd}
T {min size: pb to vdd when off} 2320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 10 0 0 {name=MB3 L=4 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -20 0 1 {name=l33 lab=cp}
C {lab_pin.sym} 2860 10 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 2900 40 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2900 10 0 1 {name=l36 lab=vss}
T {2 uA: low cp impedance, quick ramp} 2940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 310 0 0 {name=MB4 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 280 0 1 {name=l37 lab=sb4}
C {lab_pin.sym} 380 310 0 0 {name=l38 lab=cp}
C {lab_pin.sym} 420 340 0 1 {name=l39 lab=cp}
C {lab_pin.sym} 420 310 0 1 {name=l40 lab=vdd}
T {sets f1, f2 0.11 V under the MP3 source} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 310 0 0 {name=RB41 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 280 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 340 0 1 {name=l42 lab=rb4_1}
C {lab_pin.sym} 1000 310 0 0 {name=l43 lab=vdd}
T {2 units: cp tracks the drop on RF1} 1050 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 310 0 0 {name=RB42 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 280 0 1 {name=l44 lab=rb4_1}
C {lab_pin.sym} 1640 340 0 1 {name=l45 lab=sb4}
C {lab_pin.sym} 1620 310 0 0 {name=l46 lab=vdd}
T {2 of 2 in series} 1670 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 310 0 0 {name=MEN4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 280 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2240 310 0 0 {name=l48 lab=en}
C {lab_pin.sym} 2280 340 0 1 {name=l49 lab=cp}
C {lab_pin.sym} 2280 310 0 1 {name=l50 lab=vdd}
T {min size: cp to vdd when off} 2320 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 310 0 0 {name=MB5 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 280 0 1 {name=l51 lab=sb5}
C {lab_pin.sym} 2860 310 0 0 {name=l52 lab=pb}
C {lab_pin.sym} 2900 340 0 1 {name=l53 lab=cn}
C {lab_pin.sym} 2900 310 0 1 {name=l54 lab=vdd}
T {1 uA from pb into the cn diode} 2940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 610 0 0 {name=RB51 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 580 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 400 640 0 1 {name=l56 lab=rb5_1}
C {lab_pin.sym} 380 610 0 0 {name=l57 lab=vdd}
T {3 units: 0.26 V as on RF1} 430 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 610 0 0 {name=RB52 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 580 0 1 {name=l58 lab=rb5_1}
C {lab_pin.sym} 1020 640 0 1 {name=l59 lab=rb5_2}
C {lab_pin.sym} 1000 610 0 0 {name=l60 lab=vdd}
T {2 of 3 in series} 1050 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 610 0 0 {name=RB53 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 580 0 1 {name=l61 lab=rb5_2}
C {lab_pin.sym} 1640 640 0 1 {name=l62 lab=sb5}
C {lab_pin.sym} 1620 610 0 0 {name=l63 lab=vdd}
T {3 of 3 in series} 1670 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 610 0 0 {name=MB6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 580 0 1 {name=l64 lab=cn}
C {lab_pin.sym} 2240 610 0 0 {name=l65 lab=cn}
C {lab_pin.sym} 2280 640 0 1 {name=l66 lab=sb6}
C {lab_pin.sym} 2280 610 0 1 {name=l67 lab=vss}
T {cn: g1, g2 near 0.4 V} 2320 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 610 0 0 {name=RB61 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 580 0 1 {name=l68 lab=sb6}
C {lab_pin.sym} 2880 640 0 1 {name=l69 lab=rb6_1}
C {lab_pin.sym} 2860 610 0 0 {name=l70 lab=vss}
T {4 units: cn tracks the drop on RM1} 2910 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 910 0 0 {name=RB62 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 880 0 1 {name=l71 lab=rb6_1}
C {lab_pin.sym} 400 940 0 1 {name=l72 lab=rb6_2}
C {lab_pin.sym} 380 910 0 0 {name=l73 lab=vss}
T {2 of 4 in series} 430 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 910 0 0 {name=RB63 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 880 0 1 {name=l74 lab=rb6_2}
C {lab_pin.sym} 1020 940 0 1 {name=l75 lab=rb6_3}
C {lab_pin.sym} 1000 910 0 0 {name=l76 lab=vss}
T {3 of 4 in series} 1050 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 910 0 0 {name=RB64 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 880 0 1 {name=l77 lab=rb6_3}
C {lab_pin.sym} 1640 940 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1620 910 0 0 {name=l79 lab=vss}
T {4 of 4 in series} 1670 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 910 0 0 {name=MEN5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 880 0 1 {name=l80 lab=cn}
C {lab_pin.sym} 2240 910 0 0 {name=l81 lab=enb}
C {lab_pin.sym} 2280 940 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2280 910 0 1 {name=l83 lab=vss}
T {min size: cn to vss when off} 2320 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 910 0 0 {name=MB7 L=4 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 880 0 1 {name=l84 lab=pt}
C {lab_pin.sym} 2860 910 0 0 {name=l85 lab=nb}
C {lab_pin.sym} 2900 940 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2900 910 0 1 {name=l87 lab=vss}
T {0.5 uA into the pt diode} 2940 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1210 0 0 {name=MB8 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1180 0 1 {name=l88 lab=sb8}
C {lab_pin.sym} 380 1210 0 0 {name=l89 lab=pt}
C {lab_pin.sym} 420 1240 0 1 {name=l90 lab=pt}
C {lab_pin.sym} 420 1210 0 1 {name=l91 lab=vdd}
T {pt diode, as MT3} 460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 1210 0 0 {name=RB81 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 1180 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1020 1240 0 1 {name=l93 lab=rb8_1}
C {lab_pin.sym} 1000 1210 0 0 {name=l94 lab=vdd}
T {2 units: drop as on RT3} 1050 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 1210 0 0 {name=RB82 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 1180 0 1 {name=l95 lab=rb8_1}
C {lab_pin.sym} 1640 1240 0 1 {name=l96 lab=sb8}
C {lab_pin.sym} 1620 1210 0 0 {name=l97 lab=vdd}
T {2 of 2 in series} 1670 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 1210 0 0 {name=MEN6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1180 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 2240 1210 0 0 {name=l99 lab=en}
C {lab_pin.sym} 2280 1240 0 1 {name=l100 lab=pt}
C {lab_pin.sym} 2280 1210 0 1 {name=l101 lab=vdd}
T {min size: pt to vdd when off} 2320 1190 0 0 0.2 0.2 {}
T {NMOS pair} 300 1610 0 0 0.3 0.3 {}
T {Bodies are tied to sources to keep the body effect out of Gcl, so M1 and M2 need their own deep n-well.} 300 1660 0 0 0.25 0.25 {}
T {One tail through RN1 to RN4 makes the tail's noise common-mode, at the cost of 0.18 V of headroom.} 300 1690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1820 0 0 {name=M1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1790 0 1 {name=l102 lab=f1}
C {lab_pin.sym} 380 1820 0 0 {name=l103 lab=inp}
C {lab_pin.sym} 420 1850 0 1 {name=l104 lab=sn1}
C {lab_pin.sym} 420 1820 0 1 {name=l105 lab=sn1}
T {lvt, weak inversion at 1.7 uA} 460 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 1820 0 0 {name=M2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 1 {name=l106 lab=f2}
C {lab_pin.sym} 1000 1820 0 0 {name=l107 lab=inn}
C {lab_pin.sym} 1040 1850 0 1 {name=l108 lab=sn2}
C {lab_pin.sym} 1040 1820 0 1 {name=l109 lab=sn2}
T {lvt, matched to M1} 1080 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 1820 0 0 {name=RN1 L=51 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 1790 0 1 {name=l110 lab=sn1}
C {lab_pin.sym} 1640 1850 0 1 {name=l111 lab=rn_1}
C {lab_pin.sym} 1620 1820 0 0 {name=l112 lab=vss}
T {2 x 51 um, 105 kOhm a side: Gcl} 1670 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2260 1820 0 0 {name=RN2 L=51 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2260 1790 0 1 {name=l113 lab=rn_1}
C {lab_pin.sym} 2260 1850 0 1 {name=l114 lab=tn}
C {lab_pin.sym} 2240 1820 0 0 {name=l115 lab=vss}
T {2 of 2 in series} 2290 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 1820 0 0 {name=RN3 L=51 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 1790 0 1 {name=l116 lab=sn2}
C {lab_pin.sym} 2880 1850 0 1 {name=l117 lab=rn_3}
C {lab_pin.sym} 2860 1820 0 0 {name=l118 lab=vss}
T {matched to RN1} 2910 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2120 0 0 {name=RN4 L=51 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2090 0 1 {name=l119 lab=rn_3}
C {lab_pin.sym} 400 2150 0 1 {name=l120 lab=tn}
C {lab_pin.sym} 380 2120 0 0 {name=l121 lab=vss}
T {2 of 2 in series} 430 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2120 0 0 {name=MT1 L=4 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 2090 0 1 {name=l122 lab=tn}
C {lab_pin.sym} 1000 2120 0 0 {name=l123 lab=nb}
C {lab_pin.sym} 1040 2150 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1040 2120 0 1 {name=l125 lab=vss}
T {3.4 uA common tail: its noise is common-mode} 1080 2100 0 0 0.2 0.2 {}
T {PMOS pair} 300 2520 0 0 0.3 0.3 {}
T {Each device sits in its own n-well tied to its source.} 300 2570 0 0 0.25 0.25 {}
T {Split tails keep the headroom at ss and -40 C, so their noise is differential and RT3, RT4 hold it down.} 300 2600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2730 0 0 {name=M3 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2700 0 1 {name=l126 lab=sp1}
C {lab_pin.sym} 380 2730 0 0 {name=l127 lab=inp}
C {lab_pin.sym} 420 2760 0 1 {name=l128 lab=g1}
C {lab_pin.sym} 420 2730 0 1 {name=l129 lab=sp1}
T {lvt: headroom at 1.71 V} 460 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 2730 0 0 {name=M4 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 2700 0 1 {name=l130 lab=sp2}
C {lab_pin.sym} 1000 2730 0 0 {name=l131 lab=inn}
C {lab_pin.sym} 1040 2760 0 1 {name=l132 lab=g2}
C {lab_pin.sym} 1040 2730 0 1 {name=l133 lab=sp2}
T {lvt, matched to M3} 1080 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 2730 0 0 {name=RP1 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 2700 0 1 {name=l134 lab=sp1}
C {lab_pin.sym} 1640 2760 0 1 {name=l135 lab=rp_1}
C {lab_pin.sym} 1620 2730 0 0 {name=l136 lab=vss}
T {13 units, 1.13 MOhm: a fifth of Gcl} 1670 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2260 2730 0 0 {name=RP2 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2260 2700 0 1 {name=l137 lab=rp_1}
C {lab_pin.sym} 2260 2760 0 1 {name=l138 lab=rp_2}
C {lab_pin.sym} 2240 2730 0 0 {name=l139 lab=vss}
T {2 of 13 in series} 2290 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 2730 0 0 {name=RP3 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 2700 0 1 {name=l140 lab=rp_2}
C {lab_pin.sym} 2880 2760 0 1 {name=l141 lab=rp_3}
C {lab_pin.sym} 2860 2730 0 0 {name=l142 lab=vss}
T {3 of 13 in series} 2910 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 3030 0 0 {name=RP4 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3000 0 1 {name=l143 lab=rp_3}
C {lab_pin.sym} 400 3060 0 1 {name=l144 lab=rp_4}
C {lab_pin.sym} 380 3030 0 0 {name=l145 lab=vss}
T {4 of 13 in series} 430 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 3030 0 0 {name=RP5 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 3000 0 1 {name=l146 lab=rp_4}
C {lab_pin.sym} 1020 3060 0 1 {name=l147 lab=rp_5}
C {lab_pin.sym} 1000 3030 0 0 {name=l148 lab=vss}
T {5 of 13 in series} 1050 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 3030 0 0 {name=RP6 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 3000 0 1 {name=l149 lab=rp_5}
C {lab_pin.sym} 1640 3060 0 1 {name=l150 lab=rp_6}
C {lab_pin.sym} 1620 3030 0 0 {name=l151 lab=vss}
T {6 of 13 in series} 1670 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2260 3030 0 0 {name=RP7 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2260 3000 0 1 {name=l152 lab=rp_6}
C {lab_pin.sym} 2260 3060 0 1 {name=l153 lab=rp_7}
C {lab_pin.sym} 2240 3030 0 0 {name=l154 lab=vss}
T {7 of 13 in series} 2290 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 3030 0 0 {name=RP8 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 3000 0 1 {name=l155 lab=rp_7}
C {lab_pin.sym} 2880 3060 0 1 {name=l156 lab=rp_8}
C {lab_pin.sym} 2860 3030 0 0 {name=l157 lab=vss}
T {8 of 13 in series} 2910 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 3330 0 0 {name=RP9 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3300 0 1 {name=l158 lab=rp_8}
C {lab_pin.sym} 400 3360 0 1 {name=l159 lab=rp_9}
C {lab_pin.sym} 380 3330 0 0 {name=l160 lab=vss}
T {9 of 13 in series} 430 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 3330 0 0 {name=RP10 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 3300 0 1 {name=l161 lab=rp_9}
C {lab_pin.sym} 1020 3360 0 1 {name=l162 lab=rp_10}
C {lab_pin.sym} 1000 3330 0 0 {name=l163 lab=vss}
T {10 of 13 in series} 1050 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 3330 0 0 {name=RP11 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 3300 0 1 {name=l164 lab=rp_10}
C {lab_pin.sym} 1640 3360 0 1 {name=l165 lab=rp_11}
C {lab_pin.sym} 1620 3330 0 0 {name=l166 lab=vss}
T {11 of 13 in series} 1670 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2260 3330 0 0 {name=RP12 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2260 3300 0 1 {name=l167 lab=rp_11}
C {lab_pin.sym} 2260 3360 0 1 {name=l168 lab=rp_12}
C {lab_pin.sym} 2240 3330 0 0 {name=l169 lab=vss}
T {12 of 13 in series} 2290 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 3330 0 0 {name=RP13 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 3300 0 1 {name=l170 lab=rp_12}
C {lab_pin.sym} 2880 3360 0 1 {name=l171 lab=sp2}
C {lab_pin.sym} 2860 3330 0 0 {name=l172 lab=vss}
T {13 of 13 in series} 2910 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3630 0 0 {name=MT3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3600 0 1 {name=l173 lab=st3}
C {lab_pin.sym} 380 3630 0 0 {name=l174 lab=pt}
C {lab_pin.sym} 420 3660 0 1 {name=l175 lab=sp1}
C {lab_pin.sym} 420 3630 0 1 {name=l176 lab=vdd}
T {0.5 uA split tail} 460 3610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 3630 0 0 {name=RT31 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 3600 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1020 3660 0 1 {name=l178 lab=rt3_1}
C {lab_pin.sym} 1000 3630 0 0 {name=l179 lab=vdd}
T {2 units, 75 mV: what the headroom at ss and -40 C allows} 1050 3610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 3630 0 0 {name=RT32 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 3600 0 1 {name=l180 lab=rt3_1}
C {lab_pin.sym} 1640 3660 0 1 {name=l181 lab=st3}
C {lab_pin.sym} 1620 3630 0 0 {name=l182 lab=vdd}
T {2 of 2 in series} 1670 3610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 3630 0 0 {name=MT4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 3600 0 1 {name=l183 lab=st4}
C {lab_pin.sym} 2240 3630 0 0 {name=l184 lab=pt}
C {lab_pin.sym} 2280 3660 0 1 {name=l185 lab=sp2}
C {lab_pin.sym} 2280 3630 0 1 {name=l186 lab=vdd}
T {matched to MT3} 2320 3610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 3630 0 0 {name=RT41 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 3600 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 2880 3660 0 1 {name=l188 lab=rt4_1}
C {lab_pin.sym} 2860 3630 0 0 {name=l189 lab=vdd}
T {2 units, as RT3} 2910 3610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 3930 0 0 {name=RT42 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3900 0 1 {name=l190 lab=rt4_1}
C {lab_pin.sym} 400 3960 0 1 {name=l191 lab=st4}
C {lab_pin.sym} 380 3930 0 0 {name=l192 lab=vdd}
T {2 of 2 in series} 430 3910 0 0 0.2 0.2 {}
T {folded cascode summing and output} 300 4330 0 0 0.3 0.3 {}
T {Every source in the signal path has a res_high_po under it, so its noise falls to near that of the resistor.} 300 4380 0 0 0.25 0.25 {}
T {MK1 and MK2 only conduct when the output is driven past its range, and keep the mirror quick to recover.} 300 4410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 4540 0 0 {name=MP3 L=2 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4510 0 1 {name=l193 lab=sf1}
C {lab_pin.sym} 380 4540 0 0 {name=l194 lab=pb}
C {lab_pin.sym} 420 4570 0 1 {name=l195 lab=f1}
C {lab_pin.sym} 420 4540 0 1 {name=l196 lab=vdd}
T {3 uA: the N side 1.7 uA and 1.3 uA to MP5} 460 4520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 4540 0 0 {name=RF1 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 4510 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1020 4570 0 1 {name=l198 lab=sf1}
C {lab_pin.sym} 1000 4540 0 0 {name=l199 lab=vdd}
T {86.7 kOhm, 0.26 V: noise near 4kT/RF1} 1050 4520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 4540 0 0 {name=MP4 L=2 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 4510 0 1 {name=l200 lab=sf2}
C {lab_pin.sym} 1620 4540 0 0 {name=l201 lab=pb}
C {lab_pin.sym} 1660 4570 0 1 {name=l202 lab=f2}
C {lab_pin.sym} 1660 4540 0 1 {name=l203 lab=vdd}
T {matched to MP3} 1700 4520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2260 4540 0 0 {name=RF2 L=85.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2260 4510 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 2260 4570 0 1 {name=l205 lab=sf2}
C {lab_pin.sym} 2240 4540 0 0 {name=l206 lab=vdd}
T {as RF1} 2290 4520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 4540 0 0 {name=MP5 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 4510 0 1 {name=l207 lab=f1}
C {lab_pin.sym} 2860 4540 0 0 {name=l208 lab=cp}
C {lab_pin.sym} 2900 4570 0 1 {name=l209 lab=o1}
C {lab_pin.sym} 2900 4540 0 1 {name=l210 lab=vdd}
T {wide: low Vdsat} 2940 4520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 4840 0 0 {name=MP6 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4810 0 1 {name=l211 lab=f2}
C {lab_pin.sym} 380 4840 0 0 {name=l212 lab=cp}
C {lab_pin.sym} 420 4870 0 1 {name=l213 lab=out}
C {lab_pin.sym} 420 4840 0 1 {name=l214 lab=vdd}
T {wide: out to 1.2 V at 1.71 V} 460 4820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 4840 0 0 {name=MN5 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 4810 0 1 {name=l215 lab=o1}
C {lab_pin.sym} 1000 4840 0 0 {name=l216 lab=cn}
C {lab_pin.sym} 1040 4870 0 1 {name=l217 lab=g1}
C {lab_pin.sym} 1040 4840 0 1 {name=l218 lab=vss}
T {cascode} 1080 4820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 4840 0 0 {name=MN6 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 4810 0 1 {name=l219 lab=out}
C {lab_pin.sym} 1620 4840 0 0 {name=l220 lab=cn}
C {lab_pin.sym} 1660 4870 0 1 {name=l221 lab=g2}
C {lab_pin.sym} 1660 4840 0 1 {name=l222 lab=vss}
T {cascode: out down to 0.5 V} 1700 4820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 4840 0 0 {name=MN3 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 4810 0 1 {name=l223 lab=g1}
C {lab_pin.sym} 2240 4840 0 0 {name=l224 lab=o1}
C {lab_pin.sym} 2280 4870 0 1 {name=l225 lab=sm1}
C {lab_pin.sym} 2280 4840 0 1 {name=l226 lab=vss}
T {small gate area: o1 follows the model ramp} 2320 4820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 4840 0 0 {name=RM1 L=98.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 4810 0 1 {name=l227 lab=sm1}
C {lab_pin.sym} 2880 4870 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 2860 4840 0 0 {name=l229 lab=vss}
T {100 kOhm, 0.13 V: -2 uA still fits at 0.5 V} 2910 4820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 5140 0 0 {name=MN4 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 5110 0 1 {name=l230 lab=g2}
C {lab_pin.sym} 380 5140 0 0 {name=l231 lab=o1}
C {lab_pin.sym} 420 5170 0 1 {name=l232 lab=sm2}
C {lab_pin.sym} 420 5140 0 1 {name=l233 lab=vss}
T {matched to MN3} 460 5120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 5140 0 0 {name=RM2 L=98.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 5110 0 1 {name=l234 lab=sm2}
C {lab_pin.sym} 1020 5170 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1000 5140 0 0 {name=l236 lab=vss}
T {as RM1} 1050 5120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 5140 0 0 {name=MK1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 5110 0 1 {name=l237 lab=g1}
C {lab_pin.sym} 1620 5140 0 0 {name=l238 lab=g1}
C {lab_pin.sym} 1660 5170 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1660 5140 0 1 {name=l240 lab=vss}
T {clamp: g1 stays low when MN5 cuts off} 1700 5120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 5140 0 0 {name=MK2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 5110 0 1 {name=l241 lab=g2}
C {lab_pin.sym} 2240 5140 0 0 {name=l242 lab=g2}
C {lab_pin.sym} 2280 5170 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2280 5140 0 1 {name=l244 lab=vss}
T {clamp: g2 stays low when MN6 cuts off} 2320 5120 0 0 0.2 0.2 {}
T {wire loads} 150 5590 0 0 0.3 0.3 {}
T {Lengths assume a block of about 160 by 140 um, set by the 38 resistor units and the pairs' wells.} 150 5620 0 0 0.25 0.25 {}
T {The straps between resistor units and from each resistor to its device's source are a few microns and carry no estimate.} 150 5650 0 0 0.25 0.25 {}
C {capa.sym} 400 5770 0 0 {name=cw_out m=1 value=6f}
C {lab_pin.sym} 400 5740 0 0 {name=lw245 lab=out}
C {lab_pin.sym} 400 5800 0 0 {name=lw246 lab=vss}
T {30 um M2 to the block edge at 0.2 fF/um} 420 5750 0 0 0.2 0.2 {}
C {capa.sym} 1020 5770 0 0 {name=cw_inp m=1 value=16f}
C {lab_pin.sym} 1020 5740 0 0 {name=lw247 lab=inp}
C {lab_pin.sym} 1020 5800 0 0 {name=lw248 lab=vss}
T {80 um M2 from M1 to M3 at 0.2 fF/um} 1040 5750 0 0 0.2 0.2 {}
C {capa.sym} 1640 5770 0 0 {name=cw_inn m=1 value=16f}
C {lab_pin.sym} 1640 5740 0 0 {name=lw249 lab=inn}
C {lab_pin.sym} 1640 5800 0 0 {name=lw250 lab=vss}
T {80 um M2 from M2 to M4 at 0.2 fF/um} 1660 5750 0 0 0.2 0.2 {}
C {capa.sym} 2260 5770 0 0 {name=cw_f1 m=1 value=10f}
C {lab_pin.sym} 2260 5740 0 0 {name=lw251 lab=f1}
C {lab_pin.sym} 2260 5800 0 0 {name=lw252 lab=vss}
T {50 um M1 from M1 to MP3 and MP5 at 0.2 fF/um} 2280 5750 0 0 0.2 0.2 {}
C {capa.sym} 2880 5770 0 0 {name=cw_f2 m=1 value=10f}
C {lab_pin.sym} 2880 5740 0 0 {name=lw253 lab=f2}
C {lab_pin.sym} 2880 5800 0 0 {name=lw254 lab=vss}
T {50 um M1 from M2 to MP4 and MP6 at 0.2 fF/um} 2900 5750 0 0 0.2 0.2 {}
C {capa.sym} 400 5940 0 0 {name=cw_g1 m=1 value=10f}
C {lab_pin.sym} 400 5910 0 0 {name=lw255 lab=g1}
C {lab_pin.sym} 400 5970 0 0 {name=lw256 lab=vss}
T {50 um M1 from M3 to MN3, MN5 and MK1 at 0.2 fF/um} 420 5920 0 0 0.2 0.2 {}
C {capa.sym} 1020 5940 0 0 {name=cw_g2 m=1 value=10f}
C {lab_pin.sym} 1020 5910 0 0 {name=lw257 lab=g2}
C {lab_pin.sym} 1020 5970 0 0 {name=lw258 lab=vss}
T {50 um M1 from M4 to MN4, MN6 and MK2 at 0.2 fF/um} 1040 5920 0 0 0.2 0.2 {}
C {capa.sym} 1640 5940 0 0 {name=cw_o1 m=1 value=6f}
C {lab_pin.sym} 1640 5910 0 0 {name=lw259 lab=o1}
C {lab_pin.sym} 1640 5970 0 0 {name=lw260 lab=vss}
T {30 um M1 to the MN3 and MN4 gates at 0.2 fF/um} 1660 5920 0 0 0.2 0.2 {}
C {capa.sym} 2260 5940 0 0 {name=cw_sn1 m=1 value=6f}
C {lab_pin.sym} 2260 5910 0 0 {name=lw261 lab=sn1}
C {lab_pin.sym} 2260 5970 0 0 {name=lw262 lab=vss}
T {30 um M1 from M1 to RN1 at 0.2 fF/um} 2280 5920 0 0 0.2 0.2 {}
C {capa.sym} 2880 5940 0 0 {name=cw_sn2 m=1 value=6f}
C {lab_pin.sym} 2880 5910 0 0 {name=lw263 lab=sn2}
C {lab_pin.sym} 2880 5970 0 0 {name=lw264 lab=vss}
T {30 um M1 from M2 to RN3 at 0.2 fF/um} 2900 5920 0 0 0.2 0.2 {}
C {capa.sym} 400 6110 0 0 {name=cw_tn m=1 value=6f}
C {lab_pin.sym} 400 6080 0 0 {name=lw265 lab=tn}
C {lab_pin.sym} 400 6140 0 0 {name=lw266 lab=vss}
T {30 um M1 from RN2 and RN4 to MT1 at 0.2 fF/um} 420 6090 0 0 0.2 0.2 {}
C {capa.sym} 1020 6110 0 0 {name=cw_sp1 m=1 value=8f}
C {lab_pin.sym} 1020 6080 0 0 {name=lw267 lab=sp1}
C {lab_pin.sym} 1020 6140 0 0 {name=lw268 lab=vss}
T {40 um M1 from M3 to MT3 and RP1 at 0.2 fF/um} 1040 6090 0 0 0.2 0.2 {}
C {capa.sym} 1640 6110 0 0 {name=cw_sp2 m=1 value=8f}
C {lab_pin.sym} 1640 6080 0 0 {name=lw269 lab=sp2}
C {lab_pin.sym} 1640 6140 0 0 {name=lw270 lab=vss}
T {40 um M1 from M4 to MT4 and RP13 at 0.2 fF/um} 1660 6090 0 0 0.2 0.2 {}
C {capa.sym} 2260 6110 0 0 {name=cw_pb m=1 value=20f}
C {lab_pin.sym} 2260 6080 0 0 {name=lw271 lab=pb}
C {lab_pin.sym} 2260 6140 0 0 {name=lw272 lab=vss}
T {100 um M2 to four PMOS gates at 0.2 fF/um} 2280 6090 0 0 0.2 0.2 {}
C {capa.sym} 2880 6110 0 0 {name=cw_pt m=1 value=10f}
C {lab_pin.sym} 2880 6080 0 0 {name=lw273 lab=pt}
C {lab_pin.sym} 2880 6140 0 0 {name=lw274 lab=vss}
T {50 um M2 to three PMOS gates at 0.2 fF/um} 2900 6090 0 0 0.2 0.2 {}
C {capa.sym} 400 6280 0 0 {name=cw_nb m=1 value=16f}
C {lab_pin.sym} 400 6250 0 0 {name=lw275 lab=nb}
C {lab_pin.sym} 400 6310 0 0 {name=lw276 lab=vss}
T {80 um M2 to four NMOS gates at 0.2 fF/um} 420 6260 0 0 0.2 0.2 {}
C {capa.sym} 1020 6280 0 0 {name=cw_cp m=1 value=10f}
C {lab_pin.sym} 1020 6250 0 0 {name=lw277 lab=cp}
C {lab_pin.sym} 1020 6310 0 0 {name=lw278 lab=vss}
T {50 um M1 to MP5 and MP6 at 0.2 fF/um} 1040 6260 0 0 0.2 0.2 {}
C {capa.sym} 1640 6280 0 0 {name=cw_cn m=1 value=10f}
C {lab_pin.sym} 1640 6250 0 0 {name=lw279 lab=cn}
C {lab_pin.sym} 1640 6310 0 0 {name=lw280 lab=vss}
T {50 um M1 to MN5 and MN6 at 0.2 fF/um} 1660 6260 0 0 0.2 0.2 {}
C {capa.sym} 2260 6280 0 0 {name=cw_en m=1 value=12f}
C {lab_pin.sym} 2260 6250 0 0 {name=lw281 lab=en}
C {lab_pin.sym} 2260 6310 0 0 {name=lw282 lab=vss}
T {60 um M1 to five gates at 0.2 fF/um} 2280 6260 0 0 0.2 0.2 {}
C {capa.sym} 2880 6280 0 0 {name=cw_enb m=1 value=8f}
C {lab_pin.sym} 2880 6250 0 0 {name=lw283 lab=enb}
C {lab_pin.sym} 2880 6310 0 0 {name=lw284 lab=vss}
T {40 um M1 to MEN2 and MEN5 at 0.2 fF/um} 2900 6260 0 0 0.2 0.2 {}
C {capa.sym} 400 6450 0 0 {name=cw_ibias m=1 value=4f}
C {lab_pin.sym} 400 6420 0 0 {name=lw285 lab=ibias}
C {lab_pin.sym} 400 6480 0 0 {name=lw286 lab=vss}
T {20 um M1 to MB0 and MEN1 at 0.2 fF/um} 420 6430 0 0 0.2 0.2 {}
