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
C {sky130_fd_pr/res_high_po_0p35.sym} 700 300 0 0 {name=R1 L=0.75 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 270 0 0 {name=l28 lab=both_n}
C {lab_pin.sym} 700 330 0 0 {name=l29 lab=both_rc}
C {lab_pin.sym} 680 300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C1 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l32 lab=both_rc}
C {lab_pin.sym} 900 330 0 0 {name=l33 lab=vss}
T {R1 and C1 set most of the overlap. A weak nand into a fixed MIM load} 700 380 0 0 0.2 0.2 {}
T {spreads less over corners than extra gates would.} 700 400 0 0 0.2 0.2 {}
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
C {sky130_stdcells/or2_1.sym} 0 1400 0 0 {name=x_any VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1380 0 0 {name=l110 lab=qup}
C {lab_pin.sym} -60 1420 0 0 {name=l111 lab=qdn}
C {lab_pin.sym} 60 1400 0 0 {name=l112 lab=any}
C {sky130_stdcells/dlygate4sd3_1.sym} 300 1400 0 0 {name=x_cut0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 1400 0 0 {name=l114 lab=any}
C {lab_pin.sym} 340 1400 0 0 {name=l115 lab=any_d1}
C {sky130_stdcells/dlygate4sd3_1.sym} 550 1400 0 0 {name=x_cut1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 1400 0 0 {name=l117 lab=any_d1}
C {lab_pin.sym} 590 1400 0 0 {name=l118 lab=any_d2}
C {sky130_stdcells/dlygate4sd3_1.sym} 800 1400 0 0 {name=x_cut2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1400 0 0 {name=l120 lab=any_d2}
C {lab_pin.sym} 840 1400 0 0 {name=l121 lab=any_d3}
C {sky130_stdcells/dlygate4sd3_1.sym} 1050 1400 0 0 {name=x_cut3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1010 1400 0 0 {name=l123 lab=any_d3}
C {lab_pin.sym} 1090 1400 0 0 {name=l124 lab=any_d4}
C {sky130_stdcells/dlygate4sd3_1.sym} 1300 1400 0 0 {name=x_cut4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 1400 0 0 {name=l126 lab=any_d4}
C {lab_pin.sym} 1340 1400 0 0 {name=l127 lab=any_d5}
C {sky130_stdcells/dlygate4sd3_1.sym} 1550 1400 0 0 {name=x_cut5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1510 1400 0 0 {name=l129 lab=any_d5}
C {lab_pin.sym} 1590 1400 0 0 {name=l130 lab=any_d6}
C {sky130_stdcells/dlygate4sd3_1.sym} 1800 1400 0 0 {name=x_cut6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 1400 0 0 {name=l132 lab=any_d6}
C {lab_pin.sym} 1840 1400 0 0 {name=l133 lab=any_d7}
T {7 x dlygate4sd3 for a 3 ns cut at tt} 300 1330 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 2150 1400 0 0 {name=x_cut VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2090 1360 0 0 {name=l136 lab=lim}
C {lab_pin.sym} 2090 1400 0 0 {name=l137 lab=any}
C {lab_pin.sym} 2090 1440 0 0 {name=l138 lab=any_d7}
C {lab_pin.sym} 2210 1400 0 0 {name=l139 lab=cut_n}
T {cut only while the pulse is still on} 2190 1380 0 0 0.2 0.2 {}
