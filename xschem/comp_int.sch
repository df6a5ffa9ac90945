v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p_vcl lab=vcl}
C {iopin.sym} 0 -360 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} 0 -320 0 0 {name=p_rst lab=rst}
C {ipin.sym} 0 -280 0 0 {name=p_rstb lab=rstb}
C {iopin.sym} 0 -240 0 0 {name=p_vss lab=vss}
T {Compensation integrator} 0 -500 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C1 model=cap_mim_m3_1 W=29.13 L=29.13 MF=7 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l2 lab=vcl}
C {lab_pin.sym} 400 -70 0 1 {name=l3 lab=vss}
T {Ccl 11.9 pF: 7 of 29.13 um square, fz with the OTA's 9 uS} 430 -120 0 0 0.2 0.2 {}
T {reset switch to vcm} 300 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l7 lab=vcl}
C {lab_pin.sym} 380 400 0 0 {name=l8 lab=rst}
C {lab_pin.sym} 420 430 0 1 {name=l9 lab=vcm}
C {lab_pin.sym} 420 400 0 1 {name=l10 lab=vss}
T {lvt, W=1: 10.6 kOhm at ss, leak 12 pA} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l13 lab=vcl}
C {lab_pin.sym} 680 400 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 720 430 0 1 {name=l15 lab=vcm}
C {lab_pin.sym} 720 400 0 1 {name=l16 lab=nw}
T {The block has no vdd pin, so MW1 and MW2 tie the switch well to whichever of rst and rstb is high.} 300 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MW1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l19 lab=rst}
C {lab_pin.sym} 380 700 0 0 {name=l20 lab=rstb}
C {lab_pin.sym} 420 730 0 1 {name=l21 lab=nw}
C {lab_pin.sym} 420 700 0 1 {name=l22 lab=nw}
T {min size: well load only} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MW2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l25 lab=rstb}
C {lab_pin.sym} 680 700 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 720 730 0 1 {name=l27 lab=nw}
C {lab_pin.sym} 720 700 0 1 {name=l28 lab=nw}
T {wire loads} 1050 -450 0 0 0.3 0.3 {}
T {Lengths assume a block of about 100 by 100 um, set by the seven plates of C1 in three rows.} 1050 -420 0 0 0.25 0.25 {}
C {capa.sym} 1300 -330 0 0 {name=cw_vcl m=1 value=16f}
C {lab_pin.sym} 1300 -360 0 0 {name=lw0 lab=vcl}
C {lab_pin.sym} 1300 -300 0 0 {name=lw1 lab=vss}
T {80 um M2 across the C1 plates to the switch at 0.2 fF/um} 1320 -350 0 0 0.2 0.2 {}
C {capa.sym} 1720 -330 0 0 {name=cw_vcm m=1 value=4f}
C {lab_pin.sym} 1720 -360 0 0 {name=lw2 lab=vcm}
C {lab_pin.sym} 1720 -300 0 0 {name=lw3 lab=vss}
T {20 um M1 to the switch at 0.2 fF/um} 1740 -350 0 0 0.2 0.2 {}
C {capa.sym} 2140 -330 0 0 {name=cw_rst m=1 value=4f}
C {lab_pin.sym} 2140 -360 0 0 {name=lw4 lab=rst}
C {lab_pin.sym} 2140 -300 0 0 {name=lw5 lab=vss}
T {20 um M1 to MS1, MW1 and MW2 at 0.2 fF/um} 2160 -350 0 0 0.2 0.2 {}
C {capa.sym} 2560 -330 0 0 {name=cw_rstb m=1 value=4f}
C {lab_pin.sym} 2560 -360 0 0 {name=lw6 lab=rstb}
C {lab_pin.sym} 2560 -300 0 0 {name=lw7 lab=vss}
T {20 um M1 to MS2, MW1 and MW2 at 0.2 fF/um} 2580 -350 0 0 0.2 0.2 {}
C {capa.sym} 2980 -330 0 0 {name=cw_nw m=1 value=3f}
C {lab_pin.sym} 2980 -360 0 0 {name=lw8 lab=nw}
C {lab_pin.sym} 2980 -300 0 0 {name=lw9 lab=vss}
T {15 um M1 to the MS2 well at 0.2 fF/um} 3000 -350 0 0 0.2 0.2 {}
