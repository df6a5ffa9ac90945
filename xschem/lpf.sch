v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p_vctrl lab=vctrl}
C {iopin.sym} 0 -360 0 0 {name=p_vpre lab=vpre}
C {iopin.sym} -200 -360 0 0 {name=p_vsense lab=vsense}
C {iopin.sym} -200 -400 0 0 {name=p_vzpre lab=vzpre}
C {ipin.sym} 0 -320 0 0 {name=p_rst lab=rst}
C {ipin.sym} 0 -280 0 0 {name=p_rstb lab=rstb}
C {iopin.sym} 0 -240 0 0 {name=p_vss lab=vss}
T {Loop filter} 0 -500 0 0 0.5 0.5 {}
T {R1 C1 zero, C2 ripple pole} 300 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -300 0 0 {name=R1 L=28.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 1 {name=l3 lab=vctrl}
C {lab_pin.sym} 400 -270 0 1 {name=l4 lab=vz}
C {lab_pin.sym} 380 -300 0 0 {name=l5 lab=vss}
T {6.8 kOhm, 1.41 um wide for matching} 430 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=55 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l8 lab=vz}
C {lab_pin.sym} 400 -70 0 1 {name=l9 lab=vss}
T {100 pF: 55 of the 30 um maximum} 430 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=C2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=3 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l12 lab=vctrl}
C {lab_pin.sym} 800 -70 0 1 {name=l13 lab=vss}
T {4.2 pF: 3 of 26.31 um square} 830 -120 0 0 0.2 0.2 {}
T {preset switches} 300 100 0 0 0.3 0.3 {}
T {The vctrl buffer drives MS1 and MS2 and senses vctrl through MK. The second buffer holds vz at vcm through MZ1 and MZ2, so C1 stays put when psel moves.} 300 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MS1 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l17 lab=vctrl}
C {lab_pin.sym} 380 400 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 420 430 0 1 {name=l19 lab=vpre}
C {lab_pin.sym} 420 400 0 1 {name=l20 lab=vss}
T {lvt, W=12: about 1 kOhm at vB at ss, so the pole with C2 lies near 35 MHz, beyond the buffer's loop; leak about 120 pA} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=MS2 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l23 lab=vctrl}
C {lab_pin.sym} 680 400 0 0 {name=l24 lab=rstb}
C {lab_pin.sym} 720 430 0 1 {name=l25 lab=vpre}
C {lab_pin.sym} 720 400 0 1 {name=l26 lab=nw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=MZ1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=lz1 lab=vz}
C {lab_pin.sym} 980 400 0 0 {name=lz2 lab=rst}
C {lab_pin.sym} 1020 430 0 1 {name=lz3 lab=vzpre}
C {lab_pin.sym} 1020 400 0 1 {name=lz4 lab=vss}
T {lvt, W=8: R1's 28 uA at vB moves vz by 15 to 25 mV} 1060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 400 0 0 {name=MZ2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=lz5 lab=vz}
C {lab_pin.sym} 1280 400 0 0 {name=lz6 lab=rstb}
C {lab_pin.sym} 1320 430 0 1 {name=lz7 lab=vzpre}
C {lab_pin.sym} 1320 400 0 1 {name=lz8 lab=nw}
T {matched to MZ1} 1360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=MK L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=lk1 lab=vctrl}
C {lab_pin.sym} 1580 400 0 0 {name=lk2 lab=rst}
C {lab_pin.sym} 1620 430 0 1 {name=lk3 lab=vsense}
C {lab_pin.sym} 1620 400 0 1 {name=lk4 lab=vss}
T {sense: carries only the buffer's gate, so the smallest lvt passes 0.8 to 1.1 V} 1660 380 0 0 0.2 0.2 {}
T {The block has no vdd pin, so MW1 and MW2 tie the switch well to whichever of rst and rstb is high.} 300 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MW1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l29 lab=rst}
C {lab_pin.sym} 380 700 0 0 {name=l30 lab=rstb}
C {lab_pin.sym} 420 730 0 1 {name=l31 lab=nw}
C {lab_pin.sym} 420 700 0 1 {name=l32 lab=nw}
T {min size: well load only} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MW2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l35 lab=rstb}
C {lab_pin.sym} 680 700 0 0 {name=l36 lab=rst}
C {lab_pin.sym} 720 730 0 1 {name=l37 lab=nw}
C {lab_pin.sym} 720 700 0 1 {name=l38 lab=nw}
T {wire loads} 1050 -450 0 0 0.3 0.3 {}
T {Lengths assume a block of about 290 by 260 um, set by the 55 plates of C1 and the row of C2.} 1050 -420 0 0 0.25 0.25 {}
C {capa.sym} 1300 -330 0 0 {name=cw_vctrl m=1 value=20f}
C {lab_pin.sym} 1300 -360 0 0 {name=lw0 lab=vctrl}
C {lab_pin.sym} 1300 -300 0 0 {name=lw1 lab=vss}
T {100 um M2 along C2 to R1 and the switch at 0.2 fF/um} 1320 -350 0 0 0.2 0.2 {}
C {capa.sym} 1720 -330 0 0 {name=cw_vz m=1 value=50f}
C {lab_pin.sym} 1720 -360 0 0 {name=lw2 lab=vz}
C {lab_pin.sym} 1720 -300 0 0 {name=lw3 lab=vss}
T {250 um M2 spine across the C1 rows at 0.2 fF/um} 1740 -350 0 0 0.2 0.2 {}
C {capa.sym} 2560 -330 0 0 {name=cw_rst m=1 value=8f}
C {lab_pin.sym} 2560 -360 0 0 {name=lw6 lab=rst}
C {lab_pin.sym} 2560 -300 0 0 {name=lw7 lab=vss}
T {40 um M1 to MS1, MZ1, MK, MW1 and MW2 at 0.2 fF/um} 2580 -350 0 0 0.2 0.2 {}
C {capa.sym} 2980 -330 0 0 {name=cw_rstb m=1 value=6f}
C {lab_pin.sym} 2980 -360 0 0 {name=lw8 lab=rstb}
C {lab_pin.sym} 2980 -300 0 0 {name=lw9 lab=vss}
T {30 um M1 to MS2, MZ2, MW1 and MW2 at 0.2 fF/um} 3000 -350 0 0 0.2 0.2 {}
C {capa.sym} 3400 -330 0 0 {name=cw_nw m=1 value=5f}
C {lab_pin.sym} 3400 -360 0 0 {name=lw10 lab=nw}
C {lab_pin.sym} 3400 -300 0 0 {name=lw11 lab=vss}
T {25 um M1 to the wells of MS2 and MZ2 at 0.2 fF/um} 3420 -350 0 0 0.2 0.2 {}
C {capa.sym} 3820 -330 0 0 {name=cw_vpre m=1 value=4f}
C {lab_pin.sym} 3820 -360 0 0 {name=lw20 lab=vpre}
C {lab_pin.sym} 3820 -300 0 0 {name=lw21 lab=vss}
T {20 um M1 joining MS1 and MS2 at 0.2 fF/um} 3840 -350 0 0 0.2 0.2 {}
C {capa.sym} 4240 -330 0 0 {name=cw_vzpre m=1 value=4f}
C {lab_pin.sym} 4240 -360 0 0 {name=lw22 lab=vzpre}
C {lab_pin.sym} 4240 -300 0 0 {name=lw23 lab=vss}
T {20 um M1 joining MZ1 and MZ2 at 0.2 fF/um} 4260 -350 0 0 0.2 0.2 {}
C {capa.sym} 4660 -330 0 0 {name=cw_vsense m=1 value=2f}
C {lab_pin.sym} 4660 -360 0 0 {name=lw24 lab=vsense}
C {lab_pin.sym} 4660 -300 0 0 {name=lw25 lab=vss}
T {10 um M1 from MK at 0.2 fF/um} 4680 -350 0 0 0.2 0.2 {}
