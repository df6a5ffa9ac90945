v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PFD with pulse limiter} -400 -700 0 0 0.5 0.5 {}
C {ipin.sym} -400 -600 0 0 {name=p_ref lab=ref}
C {ipin.sym} -400 -560 0 0 {name=p_fb lab=fb}
C {ipin.sym} -400 -520 0 0 {name=p_en lab=en}
C {ipin.sym} -400 -480 0 0 {name=p_lim lab=lim}
C {opin.sym} -400 -440 0 0 {name=p_up lab=up}
C {opin.sym} -400 -400 0 0 {name=p_upb lab=upb}
C {opin.sym} -400 -360 0 0 {name=p_dn lab=dn}
C {opin.sym} -400 -320 0 0 {name=p_dnb lab=dnb}
C {opin.sym} -400 -200 0 0 {name=p_long lab=long_n}
C {iopin.sym} -400 -280 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p_vss lab=vss}
T {store edge state} 0 -150 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=x_ff_up VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -20 0 0 {name=l13 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l15 lab=rst_n}
C {lab_pin.sym} 90 -20 0 0 {name=l16 lab=qup}
C {sky130_stdcells/dfrtp_1.sym} 0 600 0 0 {name=x_ff_dn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 580 0 0 {name=l18 lab=fb}
C {lab_pin.sym} -90 600 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -90 620 0 0 {name=l20 lab=rst_n}
C {lab_pin.sym} 90 580 0 0 {name=l21 lab=qdn}
T {time the overlap} 400 150 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 400 300 0 0 {name=x_both VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 280 0 0 {name=l24 lab=qup}
C {lab_pin.sym} 340 320 0 0 {name=l25 lab=qdn}
C {lab_pin.sym} 460 300 0 0 {name=l26 lab=both_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 300 0 0 {name=R1 L=3.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 270 0 0 {name=l28 lab=both_n}
C {lab_pin.sym} 700 330 0 0 {name=l29 lab=both_rc}
C {lab_pin.sym} 680 300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=Mdelay L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l33 lab=both_rc}
C {lab_pin.sym} 920 330 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l35 lab=vss}
T {R1: long enough that the RC share of the overlap, which spreads less over corners than the gates, narrows the spread} 700 380 0 0 0.2 0.2 {}
T {Mdelay: about 4.2 fF of gate, within 2 % over corners, where a 1.2 um MIM went from 2.8 fF at ff to 4.7 fF at ss along with the gates} 700 400 0 0 0.2 0.2 {}
T {overlap 164 ps at ff to 278 ps at ss over both temperature ends} 700 420 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 300 0 0 {name=x_sharp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1060 300 0 0 {name=l37 lab=both_rc}
C {lab_pin.sym} 1140 300 0 0 {name=l38 lab=both_del}
C {sky130_stdcells/inv_2.sym} 1300 300 0 0 {name=x_clear VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 300 0 0 {name=l40 lab=both_del}
C {lab_pin.sym} 1340 300 0 0 {name=l41 lab=clear_n}
T {restores a fast edge} 1340 280 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 350 0 0 {name=cw_clear m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 320 0 0 {name=l44 lab=clear_n}
C {lab_pin.sym} 1500 380 0 0 {name=l45 lab=vss}
T {40 um M1 to both halves at 0.2 fF/um} 1540 330 0 0 0.2 0.2 {}
T {reset the flops} 1300 600 0 0 0.3 0.3 {}
C {sky130_stdcells/and3_1.sym} 1300 700 0 0 {name=x_rst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1240 660 0 0 {name=l49 lab=clear_n}
C {lab_pin.sym} 1240 700 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1240 740 0 0 {name=l51 lab=cut_n}
C {lab_pin.sym} 1360 700 0 0 {name=l52 lab=rst_n}
C {devices/capa.sym} 1500 750 0 0 {name=cw_rst m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 720 0 0 {name=l54 lab=rst_n}
C {lab_pin.sym} 1500 780 0 0 {name=l55 lab=vss}
T {40 um M1 to both flops at 0.2 fF/um} 1540 730 0 0 0.2 0.2 {}
T {drive up and upb} 1600 -1600 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_2.sym} 1600 -1400 0 0 {name=x_up_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1540 -1420 0 0 {name=l59 lab=qup}
C {lab_pin.sym} 1540 -1380 0 0 {name=l60 lab=clear_n}
C {lab_pin.sym} 1660 -1400 0 0 {name=l61 lab=up_n}
T {output ends when clear_n falls} 1640 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1500 0 0 {name=Mup_tgn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -1530 0 0 {name=l64 lab=up_n}
C {lab_pin.sym} 1880 -1500 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1920 -1470 0 0 {name=l66 lab=up_tg}
C {lab_pin.sym} 1920 -1500 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1500 0 0 {name=Mup_tgp L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -1470 0 0 {name=l69 lab=up_n}
C {lab_pin.sym} 2080 -1500 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2120 -1530 0 0 {name=l71 lab=up_tg}
C {lab_pin.sym} 2120 -1500 0 0 {name=l72 lab=vdd}
T {pass gate matches the inv_2 delay} 2150 -1560 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 2400 -1400 0 0 {name=x_up_drv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2360 -1400 0 0 {name=l75 lab=up_tg}
C {lab_pin.sym} 2440 -1400 0 0 {name=l76 lab=up}
T {20 fF of pump switches} 2440 -1420 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1900 -1200 0 0 {name=x_upb_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1860 -1200 0 0 {name=l79 lab=up_n}
C {lab_pin.sym} 1940 -1200 0 0 {name=l80 lab=upb_i}
C {sky130_stdcells/inv_4.sym} 2400 -1200 0 0 {name=x_upb_drv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2360 -1200 0 0 {name=l82 lab=upb_i}
C {lab_pin.sym} 2440 -1200 0 0 {name=l83 lab=upb}
T {drive dn and dnb} 1600 -1000 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_2.sym} 1600 -800 0 0 {name=x_dn_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1540 -820 0 0 {name=l86 lab=qdn}
C {lab_pin.sym} 1540 -780 0 0 {name=l87 lab=clear_n}
C {lab_pin.sym} 1660 -800 0 0 {name=l88 lab=dn_n}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -900 0 0 {name=Mdn_tgn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -930 0 0 {name=l90 lab=dn_n}
C {lab_pin.sym} 1880 -900 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1920 -870 0 0 {name=l92 lab=dn_tg}
C {lab_pin.sym} 1920 -900 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -900 0 0 {name=Mdn_tgp L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -870 0 0 {name=l95 lab=dn_n}
C {lab_pin.sym} 2080 -900 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 2120 -930 0 0 {name=l97 lab=dn_tg}
C {lab_pin.sym} 2120 -900 0 0 {name=l98 lab=vdd}
C {sky130_stdcells/inv_4.sym} 2400 -800 0 0 {name=x_dn_drv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2360 -800 0 0 {name=l100 lab=dn_tg}
C {lab_pin.sym} 2440 -800 0 0 {name=l101 lab=dn}
C {sky130_stdcells/inv_2.sym} 1900 -600 0 0 {name=x_dnb_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1860 -600 0 0 {name=l103 lab=dn_n}
C {lab_pin.sym} 1940 -600 0 0 {name=l104 lab=dnb_i}
C {sky130_stdcells/inv_4.sym} 2400 -600 0 0 {name=x_dnb_drv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2360 -600 0 0 {name=l106 lab=dnb_i}
C {lab_pin.sym} 2440 -600 0 0 {name=l107 lab=dnb}
T {cut long pulses} 0 1280 0 0 0.3 0.3 {}
T {either flop set} 0 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=Many_pu L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=lc1 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=lc2 lab=qup}
C {lab_pin.sym} 20 1430 0 0 {name=lc3 lab=any_p}
C {lab_pin.sym} 20 1400 0 0 {name=lc4 lab=vdd}
T {series pair: only recharges C2 between pulses} 40 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Many_pd L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=lc5 lab=any_p}
C {lab_pin.sym} -20 1500 0 0 {name=lc6 lab=qdn}
C {lab_pin.sym} 20 1530 0 0 {name=lc7 lab=any_n}
C {lab_pin.sym} 20 1500 0 0 {name=lc8 lab=vdd}
T {as Many_pu} 40 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1620 0 0 {name=Many_nu L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=lc9 lab=any_n}
C {lab_pin.sym} -20 1620 0 0 {name=lc10 lab=qup}
C {lab_pin.sym} 20 1650 0 0 {name=lc11 lab=vss}
C {lab_pin.sym} 20 1620 0 0 {name=lc12 lab=vss}
T {few kohm: small beside R2} 40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1620 0 0 {name=Many_nd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1590 0 0 {name=lc13 lab=any_n}
C {lab_pin.sym} 280 1620 0 0 {name=lc14 lab=qdn}
C {lab_pin.sym} 320 1650 0 0 {name=lc15 lab=vss}
C {lab_pin.sym} 320 1620 0 0 {name=lc16 lab=vss}
T {as Many_nu} 340 1600 0 0 0.2 0.2 {}
T {ramp} 700 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1500 0 0 {name=R2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 1470 0 0 {name=lc17 lab=any_n}
C {lab_pin.sym} 700 1530 0 0 {name=lc18 lab=cut_rc}
C {lab_pin.sym} 680 1500 0 0 {name=lc19 lab=vss}
T {about 20 kohm: R2 and C2 set most of the cut} 740 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1620 0 0 {name=C2 model=cap_mim_m3_1 W=8.2 L=8.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1590 0 0 {name=lc20 lab=cut_rc}
C {lab_pin.sym} 900 1650 0 0 {name=lc21 lab=vss}
T {about 135 fF: cut 2.3 to 4.2 ns over corners and temperature ends} 940 1610 0 0 0.2 0.2 {}
T {Standard-Vt devices throughout, because the hvt PMOS of the kit's delay cells} 700 1700 0 0 0.2 0.2 {}
T {fails BSIM4's parameter check at ss. Passive corners move with the transistors.} 700 1720 0 0 0.2 0.2 {}
T {sharpen the ramp} 1300 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=Msharp_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=lc22 lab=vdd}
C {lab_pin.sym} 1280 1400 0 0 {name=lc23 lab=cut_rc}
C {lab_pin.sym} 1320 1430 0 0 {name=lc24 lab=cut_del}
C {lab_pin.sym} 1320 1400 0 0 {name=lc25 lab=vdd}
T {twice the NMOS: trips near mid-supply} 1340 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1550 0 0 {name=Msharp_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1520 0 0 {name=lc26 lab=cut_del}
C {lab_pin.sym} 1280 1550 0 0 {name=lc27 lab=cut_rc}
C {lab_pin.sym} 1320 1580 0 0 {name=lc28 lab=vss}
C {lab_pin.sym} 1320 1550 0 0 {name=lc29 lab=vss}
T {small: low crowbar current on the slow ramp} 1340 1530 0 0 0.2 0.2 {}
T {cut only while lim is high} 1800 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=Mcut_pl L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=lc30 lab=vdd}
C {lab_pin.sym} 1780 1400 0 0 {name=lc31 lab=lim}
C {lab_pin.sym} 1820 1430 0 0 {name=lc32 lab=cut_n}
C {lab_pin.sym} 1820 1400 0 0 {name=lc33 lab=vdd}
T {drives one and3 input} 1840 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=Mcut_pd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=lc34 lab=vdd}
C {lab_pin.sym} 2080 1400 0 0 {name=lc35 lab=cut_del}
C {lab_pin.sym} 2120 1430 0 0 {name=lc36 lab=cut_n}
C {lab_pin.sym} 2120 1400 0 0 {name=lc37 lab=vdd}
T {as Mcut_pl} 2140 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1550 0 0 {name=Mcut_nl L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1520 0 0 {name=lc38 lab=cut_n}
C {lab_pin.sym} 1780 1550 0 0 {name=lc39 lab=lim}
C {lab_pin.sym} 1820 1580 0 0 {name=lc40 lab=cut_s}
C {lab_pin.sym} 1820 1550 0 0 {name=lc41 lab=vss}
T {series pair: 1.5 times the PMOS} 1840 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1700 0 0 {name=Mcut_nd L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 0 {name=lc42 lab=cut_s}
C {lab_pin.sym} 1780 1700 0 0 {name=lc43 lab=cut_del}
C {lab_pin.sym} 1820 1730 0 0 {name=lc44 lab=vss}
C {lab_pin.sym} 1820 1700 0 0 {name=lc45 lab=vss}
T {as Mcut_nl} 1840 1680 0 0 0.2 0.2 {}
T {hold the compensation pump on a long one-sided pulse} 0 1950 0 0 0.3 0.3 {}
T {one output on alone} 0 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=Mone_nu L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=lg1 lab=one_n}
C {lab_pin.sym} -20 2100 0 0 {name=lg2 lab=up}
C {lab_pin.sym} 20 2130 0 0 {name=lg3 lab=one_su}
C {lab_pin.sym} 20 2100 0 0 {name=lg4 lab=vss}
T {minimum: loads the pump drivers least} 40 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2250 0 0 {name=Mone_ndb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2220 0 0 {name=lg5 lab=one_su}
C {lab_pin.sym} -20 2250 0 0 {name=lg6 lab=dnb}
C {lab_pin.sym} 20 2280 0 0 {name=lg7 lab=vss}
C {lab_pin.sym} 20 2250 0 0 {name=lg8 lab=vss}
T {as Mone_nu} 40 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2100 0 0 {name=Mone_nd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=lg9 lab=one_n}
C {lab_pin.sym} 280 2100 0 0 {name=lg10 lab=dn}
C {lab_pin.sym} 320 2130 0 0 {name=lg11 lab=one_sd}
C {lab_pin.sym} 320 2100 0 0 {name=lg12 lab=vss}
T {as Mone_nu} 340 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2250 0 0 {name=Mone_nub L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2220 0 0 {name=lg13 lab=one_sd}
C {lab_pin.sym} 280 2250 0 0 {name=lg14 lab=upb}
C {lab_pin.sym} 320 2280 0 0 {name=lg15 lab=vss}
C {lab_pin.sym} 320 2250 0 0 {name=lg16 lab=vss}
T {as Mone_nu} 340 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2100 0 0 {name=Mone_pu L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=lg17 lab=vdd}
C {lab_pin.sym} 580 2100 0 0 {name=lg18 lab=up}
C {lab_pin.sym} 620 2130 0 0 {name=lg19 lab=one_p}
C {lab_pin.sym} 620 2100 0 0 {name=lg20 lab=vdd}
T {minimum: one_n drives only x_alone} 640 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2100 0 0 {name=Mone_pdb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=lg21 lab=vdd}
C {lab_pin.sym} 880 2100 0 0 {name=lg22 lab=dnb}
C {lab_pin.sym} 920 2130 0 0 {name=lg23 lab=one_p}
C {lab_pin.sym} 920 2100 0 0 {name=lg24 lab=vdd}
T {as Mone_pu} 940 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2250 0 0 {name=Mone_pub L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2220 0 0 {name=lg25 lab=one_p}
C {lab_pin.sym} 580 2250 0 0 {name=lg26 lab=upb}
C {lab_pin.sym} 620 2280 0 0 {name=lg27 lab=one_n}
C {lab_pin.sym} 620 2250 0 0 {name=lg28 lab=vdd}
T {as Mone_pu} 640 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2250 0 0 {name=Mone_pd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2220 0 0 {name=lg29 lab=one_p}
C {lab_pin.sym} 880 2250 0 0 {name=lg30 lab=dn}
C {lab_pin.sym} 920 2280 0 0 {name=lg31 lab=one_n}
C {lab_pin.sym} 920 2250 0 0 {name=lg32 lab=vdd}
T {as Mone_pu} 940 2230 0 0 0.2 0.2 {}
T {ramp} 1300 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2150 0 0 {name=R3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2120 0 0 {name=lg33 lab=ramp_n}
C {lab_pin.sym} 1300 2180 0 0 {name=lg34 lab=hold_rc}
C {lab_pin.sym} 1280 2150 0 0 {name=lg35 lab=vss}
T {as R2, so the hold tracks the cut over corners} 1340 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2250 0 0 {name=C3 model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 2220 0 0 {name=lg36 lab=hold_rc}
C {lab_pin.sym} 1500 2280 0 0 {name=lg37 lab=vss}
T {about 50 fF: holds 1.0 ns after one output starts alone at ff, twice the loop's 0.5 ns phase step} 1540 2240 0 0 0.2 0.2 {}
T {sharpen the ramp} 1900 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2100 0 0 {name=Mhold_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2070 0 0 {name=lg38 lab=vdd}
C {lab_pin.sym} 1880 2100 0 0 {name=lg39 lab=hold_rc}
C {lab_pin.sym} 1920 2130 0 0 {name=lg40 lab=hold_del}
C {lab_pin.sym} 1920 2100 0 0 {name=lg41 lab=vdd}
T {as Msharp_p} 1940 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2250 0 0 {name=Mhold_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2220 0 0 {name=lg42 lab=hold_del}
C {lab_pin.sym} 1880 2250 0 0 {name=lg43 lab=hold_rc}
C {lab_pin.sym} 1920 2280 0 0 {name=lg44 lab=vss}
C {lab_pin.sym} 1920 2250 0 0 {name=lg45 lab=vss}
T {as Msharp_n} 1940 2230 0 0 0.2 0.2 {}
T {hold only while lim is high and one output is still on alone} 2300 2000 0 0 0.25 0.25 {}
T {x_alone, x_ramp, x_long: the kit's smallest, each drives one or two gates} 2300 2030 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2300 2100 0 0 {name=x_alone VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2260 2100 0 0 {name=lg46 lab=one_n}
C {lab_pin.sym} 2340 2100 0 0 {name=lg47 lab=alone}
C {sky130_stdcells/inv_1.sym} 1300 2350 0 0 {name=x_ramp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 2350 0 0 {name=lg60 lab=alone}
C {lab_pin.sym} 1340 2350 0 0 {name=lg61 lab=ramp_n}
T {drives the ramp, so one_n and x_alone switch at once at the pulse's end} 1340 2370 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 2600 2250 0 0 {name=x_long VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2540 2210 0 0 {name=lg48 lab=lim}
C {lab_pin.sym} 2540 2250 0 0 {name=lg49 lab=hold_del}
C {lab_pin.sym} 2540 2290 0 0 {name=lg50 lab=alone}
C {lab_pin.sym} 2660 2250 0 0 {name=lg51 lab=long_n}
T {releases the pump as soon as the pulse ends} 2640 2200 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 2300 0 0 {name=cw_long m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2900 2270 0 0 {name=lg52 lab=long_n}
C {lab_pin.sym} 2900 2330 0 0 {name=lg53 lab=vss}
T {40 um M1 to the compensation pump's enable gate at 0.2 fF/um} 2940 2280 0 0 0.2 0.2 {}
