v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide by 4} -600 -900 0 0 0.5 0.5 {}
C {ipin.sym} -600 -800 0 0 {name=p_clk lab=clk}
C {ipin.sym} -600 -760 0 0 {name=p_rst lab=rst}
C {opin.sym} -600 -720 0 0 {name=p_q lab=q[1:0]}
C {iopin.sym} -600 -640 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -600 0 0 {name=p_vss lab=vss}
T {A two-bit Johnson count, so q steps through 00, 01, 11 and 10 with one bit changing a clk cycle.} -600 -520 0 0 0.25 0.25 {}
T {clk comes from the divider's own clock buffer, which gives ck0 the load of divider_dummy.} -600 -490 0 0 0.25 0.25 {}
T {s0 = not s1 on the rising clk edge} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=s1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=a_pu}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {two-high pull-up, full rate as the divider's} -20 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=a_pu}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=a_x}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {two-high pull-up, full rate} 240 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=a_x}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {data pull-down} 500 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M4 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=a_y}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {precharge, light clk load} 760 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=a_y}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=a_x}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=a_m2}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {two-high evaluate} 1020 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M6 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=a_m2}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {foot, light clk load} 1280 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M7 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=a_y}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=s0}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
T {drives two static gates} 1540 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=M8 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=s0}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=a_y}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=a_m3}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {two-high output pull-down} 1800 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=M9 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l33 lab=a_m3}
C {lab_pin.sym} 2060 0 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 2100 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 2100 0 0 0 {name=l36 lab=vss}
T {foot, light clk load} 2060 50 0 0 0.18 0.18 {}
T {s1 = not s0b on the rising clk edge} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M10 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=s0b}
C {lab_pin.sym} 20 430 0 0 {name=l39 lab=b_pu}
C {lab_pin.sym} 20 400 0 0 {name=l40 lab=vdd}
T {two-high pull-up, full rate as the divider's} -20 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=M11 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l41 lab=b_pu}
C {lab_pin.sym} 240 400 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 280 430 0 0 {name=l43 lab=b_x}
C {lab_pin.sym} 280 400 0 0 {name=l44 lab=vdd}
T {two-high pull-up, full rate} 240 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l45 lab=b_x}
C {lab_pin.sym} 500 400 0 0 {name=l46 lab=s0b}
C {lab_pin.sym} 540 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l48 lab=vss}
T {data pull-down} 500 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=M13 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 760 400 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 800 430 0 0 {name=l51 lab=b_y}
C {lab_pin.sym} 800 400 0 0 {name=l52 lab=vdd}
T {precharge, light clk load} 760 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M14 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l53 lab=b_y}
C {lab_pin.sym} 1020 400 0 0 {name=l54 lab=b_x}
C {lab_pin.sym} 1060 430 0 0 {name=l55 lab=b_m2}
C {lab_pin.sym} 1060 400 0 0 {name=l56 lab=vss}
T {two-high evaluate} 1020 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M15 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l57 lab=b_m2}
C {lab_pin.sym} 1280 400 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 1320 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l60 lab=vss}
T {foot, light clk load} 1280 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=M16 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l62 lab=b_y}
C {lab_pin.sym} 1580 430 0 0 {name=l63 lab=s1}
C {lab_pin.sym} 1580 400 0 0 {name=l64 lab=vdd}
T {drives two static gates} 1540 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=M17 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l65 lab=s1}
C {lab_pin.sym} 1800 400 0 0 {name=l66 lab=b_y}
C {lab_pin.sym} 1840 430 0 0 {name=l67 lab=b_m3}
C {lab_pin.sym} 1840 400 0 0 {name=l68 lab=vss}
T {two-high output pull-down} 1800 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 400 0 0 {name=M18 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l69 lab=b_m3}
C {lab_pin.sym} 2060 400 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 2100 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2100 400 0 0 {name=l72 lab=vss}
T {foot, light clk load} 2060 450 0 0 0.18 0.18 {}
T {close the count} 0 540 0 0 0.3 0.3 {}
T {s0b turns the loop's two inverting flops into a Johnson count.} 0 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M19 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=s0}
C {lab_pin.sym} 20 830 0 0 {name=l75 lab=s0b}
C {lab_pin.sym} 20 800 0 0 {name=l76 lab=vdd}
T {drives the data gates of M10 and M12} -20 850 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l77 lab=s0b}
C {lab_pin.sym} 240 800 0 0 {name=l78 lab=s0}
C {lab_pin.sym} 280 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l80 lab=vss}
T {minimum} 240 850 0 0 0.18 0.18 {}
T {set the start state} 0 940 0 0 0.3 0.3 {}
T {rst holds s0 and s1 low without a clock edge. Nothing opposes these devices while clk is low, as in the divider.} 0 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l81 lab=s0}
C {lab_pin.sym} -20 1200 0 0 {name=l82 lab=rst}
C {lab_pin.sym} 20 1230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=vss}
T {minimum, unopposed while clk is low} -20 1250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l85 lab=s1}
C {lab_pin.sym} 240 1200 0 0 {name=l86 lab=rst}
C {lab_pin.sym} 280 1230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l88 lab=vss}
T {minimum, unopposed while clk is low} 240 1250 0 0 0.18 0.18 {}
T {drive the state to the counter} 0 1340 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 0 1500 0 0 {name=x_q0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1500 0 0 {name=l89 lab=s0}
C {lab_pin.sym} 40 1500 0 0 {name=l90 lab=q[0]}
T {drives the route to the counter} -40 1560 0 0 0.18 0.18 {}
C {sky130_stdcells/buf_2.sym} 300 1500 0 0 {name=x_q1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 1500 0 0 {name=l91 lab=s1}
C {lab_pin.sym} 340 1500 0 0 {name=l92 lab=q[1]}
T {drives the route to the counter} 260 1560 0 0 0.18 0.18 {}
T {wire loads} 1400 540 0 0 0.3 0.3 {}
T {Lengths assume a block of about 25 by 15 um beside the divider's clock buffer, and a counter in the controller about 200 um away.} 1400 570 0 0 0.25 0.25 {}
C {capa.sym} 1400 700 0 0 {name=cw_clk m=1 value=6f}
C {lab_pin.sym} 1400 670 0 0 {name=lw1 lab=clk}
C {lab_pin.sym} 1400 730 0 0 {name=lw2 lab=vss}
T {30 um M1 from the divider's clock buffer to eight gates at 0.2 fF/um} 1420 680 0 0 0.2 0.2 {}
C {capa.sym} 1820 700 0 0 {name=cw_s0 m=1 value=3f}
C {lab_pin.sym} 1820 670 0 0 {name=lw3 lab=s0}
C {lab_pin.sym} 1820 730 0 0 {name=lw4 lab=vss}
T {15 um M1 to M19, M20 and x_q0 at 0.2 fF/um} 1840 680 0 0 0.2 0.2 {}
C {capa.sym} 2240 700 0 0 {name=cw_s0b m=1 value=3f}
C {lab_pin.sym} 2240 670 0 0 {name=lw5 lab=s0b}
C {lab_pin.sym} 2240 730 0 0 {name=lw6 lab=vss}
T {15 um M1 to M10 and M12 at 0.2 fF/um} 2260 680 0 0 0.2 0.2 {}
C {capa.sym} 2660 700 0 0 {name=cw_s1 m=1 value=3f}
C {lab_pin.sym} 2660 670 0 0 {name=lw7 lab=s1}
C {lab_pin.sym} 2660 730 0 0 {name=lw8 lab=vss}
T {15 um M1 to M1, M3 and x_q1 at 0.2 fF/um} 2680 680 0 0 0.2 0.2 {}
C {capa.sym} 1400 900 0 0 {name=cw_rst m=1 value=2f}
C {lab_pin.sym} 1400 870 0 0 {name=lw9 lab=rst}
C {lab_pin.sym} 1400 930 0 0 {name=lw10 lab=vss}
T {10 um M1 from the divider's rst at 0.2 fF/um} 1420 880 0 0 0.2 0.2 {}
C {capa.sym} 1820 900 0 0 {name=cw_q0 m=1 value=40f}
C {lab_pin.sym} 1820 870 0 0 {name=lw11 lab=q[0]}
C {lab_pin.sym} 1820 930 0 0 {name=lw12 lab=vss}
T {200 um M2 to the counter at 0.2 fF/um} 1840 880 0 0 0.2 0.2 {}
C {capa.sym} 2240 900 0 0 {name=cw_q1 m=1 value=40f}
C {lab_pin.sym} 2240 870 0 0 {name=lw13 lab=q[1]}
C {lab_pin.sym} 2240 930 0 0 {name=lw14 lab=vss}
T {200 um M2 to the counter at 0.2 fF/um} 2260 880 0 0 0.2 0.2 {}
