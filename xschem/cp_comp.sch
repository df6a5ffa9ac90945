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
C {ipin.sym} -300 260 0 0 {name=p5 lab=en}
C {ipin.sym} -300 300 0 0 {name=p6 lab=ibias}
C {iopin.sym} -300 340 0 0 {name=p7 lab=vcl}
C {iopin.sym} -300 380 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 420 0 0 {name=p9 lab=vss}
T {Compensation charge pump} -300 -100 0 0 0.2 0.2 {}
T {two units of cp_main, always on while en} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPC L=0.15 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 130 0 0 {name=l11 sig_type=std_logic lab=p_k}
C {lab_pin.sym} 80 100 0 0 {name=l12 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 100 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {code switch replica, gated by en} 140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 270 0 0 {name=MPS L=0.15 W=0.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 240 0 0 {name=l14 sig_type=std_logic lab=p_k}
C {lab_pin.sym} 120 300 0 0 {name=l15 sig_type=std_logic lab=p_s}
C {lab_pin.sym} 80 270 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 270 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {up switch replica, on} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MPI L=0.5 W=5.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 0 {name=l18 sig_type=std_logic lab=p_s}
C {lab_pin.sym} 120 470 0 0 {name=l19 sig_type=std_logic lab=p_c}
C {lab_pin.sym} 80 440 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 440 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {as cp_main unit} 140 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 610 0 0 {name=MPK L=0.3 W=6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 580 0 0 {name=l22 sig_type=std_logic lab=p_c}
C {lab_pin.sym} 120 640 0 0 {name=l23 sig_type=std_logic lab=pu}
C {lab_pin.sym} 80 610 0 0 {name=l24 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 120 610 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {as cp_main unit} 140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 950 0 0 {name=MNK L=0.3 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 920 0 0 {name=l26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 980 0 0 {name=l27 sig_type=std_logic lab=n_c}
C {lab_pin.sym} 80 950 0 0 {name=l28 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 120 950 0 0 {name=l29 sig_type=std_logic lab=vss}
T {as cp_main unit} 140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1120 0 0 {name=MNI L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1090 0 0 {name=l30 sig_type=std_logic lab=n_c}
C {lab_pin.sym} 120 1150 0 0 {name=l31 sig_type=std_logic lab=n_s}
C {lab_pin.sym} 80 1120 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 1120 0 0 {name=l33 sig_type=std_logic lab=vss}
T {as cp_main unit} 140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1290 0 0 {name=MNS L=0.15 W=0.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1260 0 0 {name=l34 sig_type=std_logic lab=n_s}
C {lab_pin.sym} 120 1320 0 0 {name=l35 sig_type=std_logic lab=n_k}
C {lab_pin.sym} 80 1290 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1290 0 0 {name=l37 sig_type=std_logic lab=vss}
T {dn switch replica, on} 140 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1460 0 0 {name=MNC L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1430 0 0 {name=l38 sig_type=std_logic lab=n_k}
C {lab_pin.sym} 120 1490 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1460 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 1460 0 0 {name=l41 sig_type=std_logic lab=vss}
T {code switch replica, gated by en} 140 1440 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 360 1460 0 0 {name=XEN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 320 1460 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 400 1460 0 0 {name=l43 sig_type=std_logic lab=enb}
T {up steering} 560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 440 0 0 {name=MNUV L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 410 0 0 {name=l44 sig_type=std_logic lab=vcl_sw}
C {lab_pin.sym} 640 470 0 0 {name=l45 sig_type=std_logic lab=pu}
C {lab_pin.sym} 600 440 0 0 {name=l46 sig_type=std_logic lab=up}
C {lab_pin.sym} 640 440 0 0 {name=l47 sig_type=std_logic lab=vss}
T {NMOS half carries low vcl} 660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 440 0 0 {name=MPUV L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 410 0 0 {name=l48 sig_type=std_logic lab=vcl_sw}
C {lab_pin.sym} 900 470 0 0 {name=l49 sig_type=std_logic lab=pu}
C {lab_pin.sym} 860 440 0 0 {name=l50 sig_type=std_logic lab=upb}
C {lab_pin.sym} 900 440 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {lvt half carries vcl near 1.2 V} 920 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 440 0 0 {name=MNUD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 410 0 0 {name=l52 sig_type=std_logic lab=dmy}
C {lab_pin.sym} 1160 470 0 0 {name=l53 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1120 440 0 0 {name=l54 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1160 440 0 0 {name=l55 sig_type=std_logic lab=vss}
T {to dummy while up is low} 1180 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 440 0 0 {name=MPUD L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 410 0 0 {name=l56 sig_type=std_logic lab=dmy}
C {lab_pin.sym} 1420 470 0 0 {name=l57 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1380 440 0 0 {name=l58 sig_type=std_logic lab=up}
C {lab_pin.sym} 1420 440 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {dn steering} 560 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1120 0 0 {name=MNDV L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1090 0 0 {name=l60 sig_type=std_logic lab=pd}
C {lab_pin.sym} 640 1150 0 0 {name=l61 sig_type=std_logic lab=vcl_sw}
C {lab_pin.sym} 600 1120 0 0 {name=l62 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 1120 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 1120 0 0 {name=MPDV L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1090 0 0 {name=l64 sig_type=std_logic lab=pd}
C {lab_pin.sym} 900 1150 0 0 {name=l65 sig_type=std_logic lab=vcl_sw}
C {lab_pin.sym} 860 1120 0 0 {name=l66 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 900 1120 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1120 0 0 {name=MNDD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1090 0 0 {name=l68 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1160 1150 0 0 {name=l69 sig_type=std_logic lab=dmy}
C {lab_pin.sym} 1120 1120 0 0 {name=l70 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1160 1120 0 0 {name=l71 sig_type=std_logic lab=vss}
T {from dummy while dn is low} 1180 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1120 0 0 {name=MPDD L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 0 {name=l72 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 1150 0 0 {name=l73 sig_type=std_logic lab=dmy}
C {lab_pin.sym} 1380 1120 0 0 {name=l74 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1420 1120 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MNEN L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l76 sig_type=std_logic lab=vcl_sw}
C {lab_pin.sym} 640 130 0 0 {name=l77 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 600 100 0 0 {name=l78 sig_type=std_logic lab=en}
C {lab_pin.sym} 640 100 0 0 {name=l79 sig_type=std_logic lab=vss}
T {TG edges still pump charge between vcl and dmy with the sources off} 660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 100 0 0 {name=MPEN L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l80 sig_type=std_logic lab=vcl_sw}
C {lab_pin.sym} 900 130 0 0 {name=l81 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 860 100 0 0 {name=l82 sig_type=std_logic lab=enb}
C {lab_pin.sym} 900 100 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {dummy node follows vcl} 820 710 0 0 0.2 0.2 {}
C {xschem/cp_amp.sym} 880 780 0 0 {name=XAMP}
C {lab_pin.sym} 820 760 0 0 {name=l84 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 940 780 0 0 {name=l85 sig_type=std_logic lab=dmy}
C {lab_pin.sym} 820 800 0 0 {name=l86 sig_type=std_logic lab=amp_ib}
C {lab_pin.sym} 880 740 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 820 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 780 0 0 {name=CDMY model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 750 0 0 {name=l89 sig_type=std_logic lab=dmy}
C {lab_pin.sym} 1400 810 0 0 {name=l90 sig_type=std_logic lab=vss}
T {holds dmy through each TG edge} 1420 760 0 0 0.2 0.2 {}
T {cp_amp bias} 1600 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 100 0 0 {name=MPM L=0.5 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 70 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 130 0 0 {name=l92 sig_type=std_logic lab=pm_c}
C {lab_pin.sym} 1640 100 0 0 {name=l93 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1680 100 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {no switch drop: above 1 unit} 1700 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 270 0 0 {name=MPMK L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 240 0 0 {name=l95 sig_type=std_logic lab=pm_c}
C {lab_pin.sym} 1680 300 0 0 {name=l96 sig_type=std_logic lab=amp_ib}
C {lab_pin.sym} 1640 270 0 0 {name=l97 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1680 270 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {N reference from ibias} 2120 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 950 0 0 {name=MNRK L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 920 0 0 {name=l99 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2200 980 0 0 {name=l100 sig_type=std_logic lab=nr_c}
C {lab_pin.sym} 2160 950 0 0 {name=l101 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2200 950 0 0 {name=l102 sig_type=std_logic lab=vss}
T {cascode, as unit} 2220 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1120 0 0 {name=MNRI L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 1090 0 0 {name=l103 sig_type=std_logic lab=nr_c}
C {lab_pin.sym} 2200 1150 0 0 {name=l104 sig_type=std_logic lab=nr_s}
C {lab_pin.sym} 2160 1120 0 0 {name=l105 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2200 1120 0 0 {name=l106 sig_type=std_logic lab=vss}
T {unit source, ibias diode} 2220 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1290 0 0 {name=MNRS L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 1260 0 0 {name=l107 sig_type=std_logic lab=nr_s}
C {lab_pin.sym} 2200 1320 0 0 {name=l108 sig_type=std_logic lab=nr_k}
C {lab_pin.sym} 2160 1290 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 1290 0 0 {name=l110 sig_type=std_logic lab=vss}
T {replica of dn switch} 2220 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1460 0 0 {name=MNRC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 1430 0 0 {name=l111 sig_type=std_logic lab=nr_k}
C {lab_pin.sym} 2200 1490 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 1460 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 1460 0 0 {name=l114 sig_type=std_logic lab=vss}
T {replica of code switch} 2220 1440 0 0 0.2 0.2 {}
T {P reference from one N unit} 2380 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 950 0 0 {name=MNQK L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 920 0 0 {name=l115 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2460 980 0 0 {name=l116 sig_type=std_logic lab=nq_c}
C {lab_pin.sym} 2420 950 0 0 {name=l117 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2460 950 0 0 {name=l118 sig_type=std_logic lab=vss}
T {as unit} 2480 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1120 0 0 {name=MNQI L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1090 0 0 {name=l119 sig_type=std_logic lab=nq_c}
C {lab_pin.sym} 2460 1150 0 0 {name=l120 sig_type=std_logic lab=nq_s}
C {lab_pin.sym} 2420 1120 0 0 {name=l121 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2460 1120 0 0 {name=l122 sig_type=std_logic lab=vss}
T {as unit} 2480 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1290 0 0 {name=MNQS L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1260 0 0 {name=l123 sig_type=std_logic lab=nq_s}
C {lab_pin.sym} 2460 1320 0 0 {name=l124 sig_type=std_logic lab=nq_k}
C {lab_pin.sym} 2420 1290 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 1290 0 0 {name=l126 sig_type=std_logic lab=vss}
T {as unit} 2480 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1460 0 0 {name=MNQC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1430 0 0 {name=l127 sig_type=std_logic lab=nq_k}
C {lab_pin.sym} 2460 1490 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1460 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 1460 0 0 {name=l130 sig_type=std_logic lab=vss}
T {as unit} 2480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 270 0 0 {name=MPRC L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 240 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 300 0 0 {name=l132 sig_type=std_logic lab=pr_k}
C {lab_pin.sym} 2680 270 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 270 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {replica of code switch} 2740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 440 0 0 {name=MPRS L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2720 410 0 0 {name=l135 sig_type=std_logic lab=pr_k}
C {lab_pin.sym} 2720 470 0 0 {name=l136 sig_type=std_logic lab=pr_s}
C {lab_pin.sym} 2680 440 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 440 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {replica of up switch} 2740 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 610 0 0 {name=MPRI L=0.5 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 580 0 0 {name=l139 sig_type=std_logic lab=pr_s}
C {lab_pin.sym} 2720 640 0 0 {name=l140 sig_type=std_logic lab=pr_c}
C {lab_pin.sym} 2680 610 0 0 {name=l141 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 610 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {unit source, vbp diode} 2740 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 780 0 0 {name=MPRK L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 750 0 0 {name=l143 sig_type=std_logic lab=pr_c}
C {lab_pin.sym} 2720 810 0 0 {name=l144 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2680 780 0 0 {name=l145 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2720 780 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {cascode, as unit} 2740 760 0 0 0.2 0.2 {}
T {cascode gates} 2900 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 610 0 0 {name=MPB L=0.5 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 580 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 640 0 0 {name=l148 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2940 610 0 0 {name=l149 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2980 610 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {weak diode sets vbpc} 3000 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 610 0 0 {name=MPB2 L=0.5 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 580 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3240 640 0 0 {name=l152 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3200 610 0 0 {name=l153 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3240 610 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {as MPB} 3260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 950 0 0 {name=MNB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 920 0 0 {name=l155 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2980 980 0 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 950 0 0 {name=l157 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2980 950 0 0 {name=l158 sig_type=std_logic lab=vss}
T {plain mirror, needs no cascode} 3000 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3220 950 0 0 {name=MNB2 L=1.5 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 920 0 0 {name=l159 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3240 980 0 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 950 0 0 {name=l161 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3240 950 0 0 {name=l162 sig_type=std_logic lab=vss}
T {weak diode sets vbnc} 3260 930 0 0 0.2 0.2 {}
T {bias decoupling} 3420 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 440 0 0 {name=CBP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3480 410 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 470 0 0 {name=l164 sig_type=std_logic lab=vbp}
T {holds vbp against switching kick} 3500 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 440 0 0 {name=CBPC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3740 410 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3740 470 0 0 {name=l166 sig_type=std_logic lab=vbpc}
T {as CBP} 3760 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 1120 0 0 {name=CBN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3480 1090 0 0 {name=l167 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3480 1150 0 0 {name=l168 sig_type=std_logic lab=vss}
T {holds vbn against switching kick} 3500 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 1120 0 0 {name=CBNC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3740 1090 0 0 {name=l169 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3740 1150 0 0 {name=l170 sig_type=std_logic lab=vss}
T {as CBN} 3760 1100 0 0 0.2 0.2 {}
C {capa.sym} 1920 440 0 0 {name=cw_vcl m=1 value=5f}
C {lab_pin.sym} 1920 410 0 0 {name=l171 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 1920 470 0 0 {name=l172 sig_type=std_logic lab=vss}
T {25 um M2 at 0.2 fF/um} 1940 420 0 0 0.2 0.2 {}
C {capa.sym} 1920 610 0 0 {name=cw_dmy m=1 value=4f}
C {lab_pin.sym} 1920 580 0 0 {name=l173 sig_type=std_logic lab=dmy}
C {lab_pin.sym} 1920 640 0 0 {name=l174 sig_type=std_logic lab=vss}
T {20 um M1 at 0.2 fF/um} 1940 590 0 0 0.2 0.2 {}
C {capa.sym} 1920 780 0 0 {name=cw_up m=1 value=2f}
C {lab_pin.sym} 1920 750 0 0 {name=l175 sig_type=std_logic lab=up}
C {lab_pin.sym} 1920 810 0 0 {name=l176 sig_type=std_logic lab=vss}
T {10 um M1 at 0.2 fF/um} 1940 760 0 0 0.2 0.2 {}
C {capa.sym} 1920 950 0 0 {name=cw_upb m=1 value=2f}
C {lab_pin.sym} 1920 920 0 0 {name=l177 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1920 980 0 0 {name=l178 sig_type=std_logic lab=vss}
T {10 um M1 at 0.2 fF/um} 1940 930 0 0 0.2 0.2 {}
C {capa.sym} 1920 1120 0 0 {name=cw_dn m=1 value=2f}
C {lab_pin.sym} 1920 1090 0 0 {name=l179 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1920 1150 0 0 {name=l180 sig_type=std_logic lab=vss}
T {10 um M1 at 0.2 fF/um} 1940 1100 0 0 0.2 0.2 {}
C {capa.sym} 1920 1290 0 0 {name=cw_dnb m=1 value=2f}
C {lab_pin.sym} 1920 1260 0 0 {name=l181 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1920 1320 0 0 {name=l182 sig_type=std_logic lab=vss}
T {10 um M1 at 0.2 fF/um} 1940 1270 0 0 0.2 0.2 {}
