Design failures
===============

Each entry is a failure met while designing Stohold, with its cause and the fix that went in.

Loop bench
----------

Edge finder rejected ngspice's output
   The crossing finder refused a waveform from the behavioural loop deck because time did not rise strictly. ngspice writes a time point twice at a breakpoint. The check now refuses only time that runs backwards.

OTA
---

PMOS input pair without headroom
   A pfet_01v8 pair of W/L = 20/1 needs about 1.02 V of gate drive at 2.5 µA, so its sources sat at 1.78 V and the tails fell into triode. Both input pairs are now lvt devices, which need about 0.48 V.

PMOS cascode bias collapsed
   A W/L = 1/8 diode could not carry 2.5 µA, and the cascode bias sat at 0.12 V. The diode is now 1/3, which gives about 0.37 V.

Output resistance too low
   With L = 1 cascodes and 0.17 V across the PMOS source devices, the output current moved by 11 nA over vctrl 0.5 to 1.2 V. L = 2 cascodes and a lower cascode bias bring this to 3.8 nA at tt.

Bottom cascode out of saturation at ss
   The mirror drain rose to 0.42 V at ss, so the output NMOS cascode left saturation near vctrl = 0.5 V. Mirror devices of W = 8 and a 1/8 bias diode give 0.36 V at ss and 0.22 V at ff.

Switch well tied to a logic level
   lpf and comp_int have no vdd pin, and tying the PMOS switch's well to rst or rstb forward-biases it in one state. Two small cross-coupled PMOS now tie the well to whichever of rst and rstb is high.

Current read from a ringing node
   In the OTA's transient bench the current through the sense source changed sign on every step, from trapezoidal ringing at the high-impedance output, with no maximum step set. The bench now sets a 5 ns maximum step and reads current as charge averaged over windows.

Compensation zero low at ss
   With res_high_po and the MIM both high at ss, Gcl fell to 6.9 µS and the compensation zero to 20.3 kHz, so the model needed 31.2 µs to settle at ss even with no net pump current (commit 7f101ab). Six degeneration units instead of eight raise Gcl by 1.28× at every corner (8.8 µS at ss, 10.3 µS at tt, 11.9 µS at ff) and fz at ss to 26.0 kHz, where fc/fz stays at 21.6 or more over N = 20 to 28. The output still moves 3.9 nA over vctrl 0.5 to 1.2 V at tt, its range at ss is −3.0 to +5.1 µA, and it stays within 27 pA with ota_en low.

OTA noise from its undegenerated sources
   The OTA gave 4.69 ps of the 13.96 ps of random jitter at tt, N = 25 (jitter bench, clean-clone run of commit 3cfa662), against the receiver's budget of 1.5 ps. Its output noise current was 3.7 pA/√Hz at 1 MHz, 60 % of it from the folded mirror MN3 and MN4 and most of the rest from MP3, MP4 and the split tails MT1 and MT2, all at 2.5 to 7.5 µA without degeneration. Because the OTA is on all the time, its noise enters vctrl at full duty. Every source in the signal path now sits on a res_high_po, the NMOS pair has one tail through its two degeneration resistors, so its tail noise is common-mode, the pairs run at 1.7 µA and 0.44 µA a side, Gcl falls to 9.0 µS and Ccl to 11.9 pF. The output noise is 1.0 pA/√Hz at 1 MHz, and the OTA gives 1.25 ps (jitter bench on commit 731bdd3).

Folded current too small for the output range
   A first degenerated OTA reached only +1.3 to +2.7 µA over the corners at the top of vcl. The PMOS pair's signal reaches the output branch twice, through the mirror and directly, so the cascode current must cover more than the output current. The PMOS pair now carries about a fifth of Gcl, and the folded current is 1.3 µA, which gives +2.4 µA or more at every corner.

Mirror degeneration that collapsed the negative range
   With 0.2 V across the mirror's degeneration at its nominal current, the output reached only −1.56 µA at tt and −1.13 µA at ss, because the mirror carries its bias plus the signal and its devices fell into triode. The mirror resistors are 100 kΩ (0.13 V at the null), and the cascode bias comes from a diode on resistors that tracks the drop.

Slow mirror node shifted the swept OTA curve
   On the first working quiet OTA, holdover drift at tt rose from 0.092 % to 0.178 %. The mirror's gate node lagged the model bench's vcl sweep by about 10 mV, and the output's hard saturation at each end of the sweep kicked the bias nodes, so the preset vcl was about 13 nA short of the leakage. Smaller mirror gates, a faster cascode bias and two diode clamps that conduct only when a cascode cuts off bring the swept and static nulls within 0.4 mV at every corner, and the drift at tt to 0.133 %.

Bias and pumps
--------------

Resistor multiplier ignored
   ``mult`` on a res_high_po instance is ignored by ngspice without a warning, so vcm came out at 0.90 V. Unit resistors are now repeated as separate instances.

Weak cascode-bias diode
   The PMOS cascode-bias diode (W/L = 0.42/2) put its bias at 0.10 V. It is now 0.6/0.5. This PMOS has a threshold near 1 V, so PMOS diode nodes sit at 0.5 to 0.7 V.

False operating point of the V-I loop
   The bias loop that sets the pump unit current settled at vr = 1.19 V and about 17.5 µA, because its PMOS load was too weak and the input device was in triode. A wider load and an lvt input pair fixed it.

V-I loop undershoot
   The loop then undershot a step by 34 %. About 4 pF of compensation, a 10 µA amplifier tail and a smaller output device removed it, with no overshoot left.

Pump leakage at ss
   The off-state leakage of cp_main at ss was 9.7 nA through the standard PMOS up switch. An hvt switch brought it to 1.2 nA, and a wider dn switch to 0.61 nA. The rest is junction leakage.

Buffer clipping and offset
   The first cp_amp clipped at 1.04 V because its mirror node fell below the tail. An lvt PMOS load fixed that. Its offset was then up to 10.9 mV near 0.5 V, and longer channels brought it to 6.3 mV or less.

Charge left on the source nodes
   cp_main's source nodes kept discharging after each pulse and gave +10.9 fC per cycle, because the PMOS source capacitance was about three times the NMOS one. A larger NMOS source device (W/L = 4/1) brought it to about −2 fC.

Skewed switch edges
   An hvt dummy on up against an NMOS switch on dn skewed the up and dn edges by 12 to 20 ps. The dummies were swapped so that both lines drive NMOS loads, and the skew is now 4 ps.

Disabled compensation pump still pumping
   With ``en`` low, cp_comp's switch edges still moved −0.32 fC per cycle between vcl and the dummy node. A static enable switch in series with vcl removed it.

Time step too small at a pulse edge
   ngspice stopped with "timestep too small" at a 50 ns pulse edge in the charge bench with a 4 ps maximum step. A 3 ps maximum step avoids it.

Compensation pump sharing none of the main pump's error
   The main pump lost 7 to 13 fC a cycle through the real PFD, while the compensation pump steered always-on sources and lost 0.3 to 0.5 fC. The compensation loop nulls its own pump, so the OTA settled 144 to 184 nA above the leakage. Both pumps are now built from one 2.5 µA source-switched cell (four per unit in cp_main, one in cp_comp), so the compensation pump carries a quarter of the main pump's error and follows the pump code (α = 4.00 to 4.02).

Phase error of a quarter-scale replica
   A compensation pump that copies the main pump's error nulls at a phase error of the main pump's charge over Icp. With the first cell that was 46 ps at tt. Sizing the NMOS source device at W/L = 0.7/0.875 balanced the up and down charge, from −4.1 to −0.5 fC.

Charge error following the output voltage
   The residual moved 3.5 fC/V with vctrl − vcl, because the source-switched tails depend on their drain voltage. Balanced devices and L = 0.5 cascodes brought it to about 0.6 fC/V.

Pump leakage from wider cascodes
   The wider cascode drains raised the off leakage to 1.2 nA at ss. A two-finger cascode brought it to 0.71 nA.

Narrow-width mirror error
   A W = 10 mirror against W = 2.5 fingers gave 12.9 µA for 10 µA. Equal fingers throughout the mirror fixed it.

Net static current at ss, and compensation settling there
   With the compensation pump nulled, the main pump still nets 5 to 8 nA at code 3 and 11 to 18 nA at code 7 at ss (0.3 to 0.7 fC a cycle), against the plan's 5 nA. tt and ff stay under 5 nA. The ss pump code is 7 at N = 20 and 25, and the OTA then settles only 18 nA from the leakage, inside the 2 % band by 2 nA, so the model needs 48.9 µs to stay within it against the specification's 40 µs (50.5 µs in the run of commit 42f9ebf). Three attempts were made on the pumps: a quarter-scale copy of the main pump's switching (tt code 3: −7.8 nA), a balanced NMOS source device with L = 0.5 cascodes (tt code 3: 0 to +5.6 nA over vctrl 0.7 to 1.1 V, ff 0.3 nA), and two-finger cascodes (ss code 3: 5.0 nA, ss code 7: 11 to 18 nA). The row stayed open with its best ss figure until the cause in the next entry was found.

Cascode source node following the output at ss
   In the run of commit 7f101ab the main pump still netted 16.9 nA at ss at code 6, and the model needed 45.4 µs. The PMOS cascode of every cell (MPK) is biased so low that its source node pa_c idles at the higher of the output and vbpc plus the gate voltage of a nearly off MPK, which is 0.925 V at ss. vcl sat at 0.954 V, above that level, and vctrl at lock at 0.78 V, below it. Each cp_comp cell therefore started its up pulse with pa_c about 30 mV higher than a cp_main cell and delivered less up charge. At code 6 the net current was 0.65 nA with both outputs at 0.98 V, and 16.1, 13.0 and −1.4 nA with vctrl at 0.80, 0.90 and 1.00 V against vcl at 0.98 V. tt and ff stayed under 5 nA. The cascode-bias diodes MPB and MPB2 went from L = 1.75 to 1.2, which lifted vbpc at ss from 0.27 to 0.40 V and the idle level of pa_c to 1.03 V, above vctrl and vcl.

Bias decoupling not four times cp_comp's
   With the higher vbpc, pa_c idles at a level set by vbpc rather than by the output, so the kick that the switch edges leave on the bias nodes reaches the charge. With both outputs at 0.954 V the net current at code 7 rose from 1.5 to 4.6 nA. The kick per cell is divided by the node's capacitance, which was not four times cp_comp's on two counts. The MIM model widens each side of a plate by 0.245 µm at ss, so a 20 µm plate is 3.9 times a 10 µm plate, and the 8 fF ibias route in bias is the same for both pumps. cp_main's four decoupling capacitors are now four 10 µm plates each, which brought code 7 to 3.1 nA. CBNW (3.3 µm, 24 fF) gives cp_main's ibias node three more routes, and a test with the route matched in bias gave 0.2 nA.

Off code units trading charge with the output
   At code 0 the net current then moved from −24 to +25 nA between vctrl 0.8 and 1.0 V, with vcl at 0.924 V. The cells of an off code unit kept their cascodes on vbpc and vbnc while their source nodes, cut from the supplies by the code switches, floated. The switch edges and the slow settling of those nodes from the operating point moved charge between them and the output, and the charge run, whose window ends 70 ns after its first edge, counts it. The error grows with the number of off cells (unit 0 alone gave ±3.5 nA at code 6). The cascode gates of each code unit are now switched by static minimum devices, to vbpc and vbnc while the unit is on and to vdd and vss while it is off. Code 0 then netted 1.9 and 1.8 nA at vctrl 0.8 and 1.0 V.

NMOS cascode source node at the low end of lock
   The model's cold starts at N = 20 to 28 lock at ss with vctrl from 0.72 to 0.93 V, and at vctrl 0.72 V the net current was 5.2 to 7.7 nA at codes 2 to 7. na_c idled at 0.68 V (vbnc 1.18 V) and is pushed to about 0.84 V at each dn edge, above a lower output, so the dn side's charge followed the output below about 0.8 V. MNB2 at L = 3 instead of 5 lowers vbnc to 1.03 V and the idle level of na_c to 0.56 V, which brought code 6 at 0.72 V to 2.0 nA. It also moved code 6 at 1.0 V, close to pa_c's idle level of 1.03 V, from −1.0 to −6.7 nA. MPB and MPB2 at L = 1.0 gave −2.7 nA there, and at L = 0.8 (vbpc 0.51 V, pa_c idling at 1.12 V at ss) code 7 gave 0.8 and −1.1 nA at 0.72 and 1.0 V. Up and down still match within 0.8 % over vctrl 0.5 to 1.2 V at every corner (0.5 % before), and the currents per code are unchanged. With all of these changes the main pump nets at most 1.1 nA at ss over vctrl 0.72 to 1.0 V and codes 0 to 7 (0.5 nA at tt and ff), and the model settles in 24.5 µs at ss (commit 1cae4d3).

Symbol path of the buffer
   xschem resolves a symbol path from the working folder, not from the schematic. cp_comp therefore names ``xschem/cp_amp.sym``, and the Makefile netlists from the project's root.

PFD and divider
---------------

Divider bench too slow
   Five divider copies on one clock with a fixed step limit took 421 s of CPU at tt. Two runs, shared logic inverters, a step limit from each corner's clock range and merged lane loads brought it to 130 to 300 s.

Last fb period rejected
   The divider bench's period check rejected a valid last period, because fb lags its clock edge and its last edge came after the last clock edge. Periods that end after the last clock edge are now left out.

Reset pulse spread over corners
   The first PFD (dfrtp flip-flops with an a21oi reset) kept both outputs on for 231 ps at tt, 345 ps at ss and 157 ps at ff. The flip-flops' own reset loop spreads 2.2:1 over corners, wider than the 150 to 300 ps window. The outputs are now gated by a delayed copy of the overlap (a weak NAND into a fixed MIM load), so the flip-flop reset time drops out, and the spread is 1.55:1.

NAND-latch PFD
   A PFD built from NAND latches still took 236 ps from reset to output at tt, from the fan-out on the reset net, and was dropped.

Skewed complement outputs
   Complements made by one-stage against two-stage kit cells skewed up against upb by 67 ps at tt and 118 ps at ss. A pass gate in the complement path brings the skew to 6 ps or less.

Slow ramp at the output gates
   Driving the output gates straight from the RC ramp gave 103 ps of skew on the falling edge, because the two gates switch at different thresholds. Two inverters now sharpen the ramp first.

Short pulse limit
   Four kit delay cells cut a pulse at only 1.9 ns. Seven are used, which cut at 3.1 ns at tt.

Pulse limit on a model that fails its own check
   The seven kit delay cells of the pulse limit hold an hvt PMOS whose ss model fails BSIM4's parameter check, and with the check off their ss cut (2.38 to 2.78 ns) came out shorter than tt's (3.1 ns). The cut is now a nor2 into a res_high_po and MIM RC, sharpened by an inverter, all standard-threshold. It cuts at 2.32 to 4.24 ns over every corner and both temperature ends, and the PFD passes the check in plain ngspice.

Reset overlap over its limit at ss
   With the new pump loads the overlap reached 301 ps at ss, 125 °C. A smaller reset-delay capacitor (1.2 µm a side) gives 281 ps at ss and 158 ps at ff. At ss and −40 °C it is 314 ps, because this one overlap spreads 2:1 between the slow-cold and fast-cold ends, which the capacitor alone cannot close.

Reset overlap under its limit at ff with the new pumps
   With the quarter-scale pumps' gate loads the overlap fell to 136 ps at ff, against 150 ps, while ss gave 262 ps, a spread of 1.93 against the window's 2.0. A larger C1 alone raised both (146 and 287 ps). A longer R1 lets the RC, which spreads less than the gates, take more of the overlap: R1 at L = 3.4 µm with C1 at 1.2 µm a side gives 152 ps at ff, 209 ps at tt and 289 ps at ss.

Reset overlap following the MIM's corners
   At the crossings, ss at −40 °C with resistors and capacitors high kept both outputs on for 321 ps, and ff at −40 °C 152 ps, a spread of 2.11 against the window's 2.0. The 1.2 µm reset-delay MIM was the cause: the kit widens each side of a plate by 0.055 to 0.245 µm between its low and high corners, so this small plate held 2.8 fF at ff and 4.7 fF at ss and moved with the gates. Larger plates on a shorter R1 still spread 2.10 in a sweep of plain ngspice decks. The delay load is now the gate of a 1 by 0.5 µm nfet_01v8 with its source, drain and body at vss, about 4.2 fF within 2 % over the corners. The PFD bench gives 164 ps at ff, 206 ps at tt and 278 ps at ss and −40 °C, and 175 to 266 ps at the crossings.

PFD bench read high at ff
   A 50 ps maximum step with the default truncation tolerance read the ff overlap 20 ps high. trtol = 1 agrees with a 5 ps step.

Divider stuck in a wrong ring cycle
   At ss and 300 MHz with N = 28 the divider settled into periods of 4, 12 and 12 cycles. rst cleared only the first flip-flop of the twisted ring, which needed seven prescaler edges to flush while the bench held rst for four and a half, and a twisted ring does not correct itself. rst now clears the odd flip-flops, and the start state is reached within two edges.

Cut pulses in the compensation pump
   In the release's holdover bench vcl fell 5.4 mV at tt (5.1 mV at ss, 5.8 mV at ff) between the missing reference edge and gating, because two cut dn pulses of about 3 ns reached the compensation pump. Times the OTA's 10.3 µS that left 55 nA of the leakage unreturned, which was the whole 0.41 % of drift at tt. The bench also gated the pumps two reference periods late, where the controller gates them half a period after the missing edge. The PFD now holds the compensation pump's enable low while one of its outputs has been on alone for more than about 1 ns, and the bench gates at the controller's time. vcl then moves 1.2 to 1.4 mV and the drift is 0.06 to 0.18 %.

Compensation hold timed from the whole pulse
   The first hold was a second RC ramp on the PFD's ``any_n``, which is low for the whole pulse, the reset overlap included. A 0.5 ns phase lead kept ``any_n`` low for 0.87 ns at ff −40 °C and 1.12 ns at ss −40 °C, so a hold that let the loop's phase steps through at ff left the compensation pump 7.2 of a cut pulse's 9.6 fC, and one that cut more held 0.5 ns leads at ff (scratch decks on the schematics). The ramp is now driven from one output on alone (an AOI22 of up, upb, dn and dnb), so the overlap no longer counts, and 0.5 ns leads pass at every corner and temperature end.

Compensation hold released late
   With the AOI22 driving the hold's RC directly, the hold ended 904 ps after the cut at tt −40 °C, because the gate's series PMOS had to lift its output against the resistor's current into the discharged capacitor. Twice the PMOS width still gave 606 ps at ss −40 °C and raised the edge mismatch at tt 125 °C from 5.2 to 7.8 ps. A kit inverter now drives the ramp, and the release is 259 to 478 ps with the edge mismatch at 5.1 ps at tt.

Controller
----------

Cycle slip on relock
   After a single missing reference edge the loop lost one output cycle, because the PFD was enabled just after a reference edge, so its first edge was the late fb edge, which held dn for a whole period. The PFD enable now rises only after two fb falling edges, and still drops at once.

Short first search count
   The first search window counted 30 instead of 31 or 32 at band 4, because the fb-side counter leaves reset two fb edges after the kick and the window's start had already been sampled. The search now waits eight reference cycles after the kick.

Slow holdover entry
   With the missing-edge flag passed through two flip-flops, holdover came 1.5 reference periods after the missing edge, two 3 ns cut pulses reached the pumps, and the model's holdover drift reached 0.76 %. Entry now compares the live reference toggle at the first fb falling edge, which is allowed only in lock, where the divider's duty keeps that edge clear of the reference edge. The drift fell to 0.42 %.

Unknown test on a joined group of wires
   Icarus' ``$isunknown`` on a concatenation returned 1 with every bit known. The model's unknown-output assertion uses a reduction parity against x instead.

Pins beside the grid's edge strap
   The controller's first run through the stock flow left six met3 spacing violations between pins on the right edge and the via stacks of the met4 power strap on the core's edge, and each detailed-routing repair pass spent five minutes without clearing them. A core margin of 5 µm instead of the default 1 µm moves the strap away from the pins, and the block routes clean.

End band rejected before acquisition
   At ss −40 °C and N = 28 every band is slower than 700 MHz at vcm, so the search ends on band 7, which runs at 641.0 MHz there without mismatch against the 634.4 MHz that a count of 29 needs. Two of ten mismatch samples counted 27 or 28 and raised ``cal_fail`` at once, although one of them reaches 700 MHz near vctrl = 1.03 V. A short count on band 7 other than zero, and a long count on band 0, now go on to acquisition, and ``cal_fail`` rises only if the count does not match within its 16 windows.

Model locked below ground
   With the end bands left to acquisition, the logic bench's too-slow reference (258 MHz at N = 25) locked the model at vctrl = −0.22 V and the model's vctrl assertion failed 246 times. The model's vctrl had no bound, and the band tables are extended past their last points at 0.4 and 1.3 V, so band 0 reached any frequency. The model now holds vctrl and C1 within 0 V and vdd, where band 0 at tt runs no slower than 291 MHz, and the case fails through acquisition's limit.

Gap case calibrated
   The first case for a gap above a middle band raised band 4 alone by 1.2×, which left band 3 at a mean count of 28.5. Its final count fell within the tolerance, and the part locked instead of failing at once. Band 3 is now also lowered by 0.95×, which gives a mean count of 27.0.

Pump code for a slow ring at ff, 27 °C
   At ff, 27 °C the search ends on band 6 for N = 26, because band 7 runs at 703.5 MHz at vcm there, and the table gave (26, 6) code 5, 122.2 µA. With the ring's 552 MHz/V at the lock point the model gives a crossover of 2.19 MHz and 49.5° of margin. The table's data held each corner at its own temperature, with the bands read at 0.85 V rather than at vcm, and the generator interpolated between corners by the ring's speed, so (26, 6) got a slow ring's code, and the model bench, which judges each corner at its own temperature, never met the case. The table's data now come from ``make icp-data`` at −40, 27 and 125 °C at every corner, and each code is chosen over every corner and temperature at which the search picks its band (design review, Y1).

Table interpolated straight between the temperature ends
   The first new table read each quantity on a straight line between −40 and 125 °C. Against a direct run at ff, 27 °C it read every band at vcm 2.5 to 2.7 % slow (band 7 at 685.8 against 703.3 MHz), because the ring's frequency bends with temperature, and that moves the search's band edges by several degrees. Each quantity now lies on the parabola through −40, 27 and 125 °C, and direct runs at ff and ss at 80 °C agree with it within 0.35 % on the bands at vcm and 2.2 % on the crossover.

Reference lost during relock or acquisition
   With the controller of the first release, the self-checking testbench's new cases at tt (N = 25) stopped the reference a second time during relock and once during acquisition. Holdover never came, ``pfd_en`` stayed high, and vctrl reached 0.000 V within 0.5 µs and stayed there. A reference that returned at 0.3 or 2.0 times its frequency raised no ``cal_fail`` within 576 reference cycles. The missed-edge detector was armed only in lock, the time-out of acquisition ran on the reference clock that had stopped, and relock had none. The detector is now armed whenever the PFD is enabled. Out of lock it registers the reference toggle on fb and calls the reference lost at the second fb falling edge in a row without a reference edge, and acquisition, holdover and relock share one budget of 16 windows that ends in FAIL before a first lock and in TIMEOUT after one.

Loss rule out of lock too slow
   The first loss rule out of lock waited for the fourth fb falling edge without a reference edge, and the pumps were gated 7.04 reference periods after the missing edge, with vctrl 0.170 V below its lock point at N = 25. At the third edge a part locked at 0.617 V still fell to 0.485 V, below the control window. dn runs uncut out of lock, and its step across R1 slows fb, so every fb period of waiting costs about 45 ns of full pump current. The rule now fires at the second edge, the fewest that an fb up to 20 % fast allows, and that part ends at 0.517 V.

Wrong-frequency return within the model's reach
   With the two-edge loss rule, a reference back at 0.3 of its frequency (fb 3.3 times the reference) is never taken as present, so the testbench's slow case timed out from HOLD and never reached RELOCK. Every reference that the rule does take, with fb between two thirds of and twice the reference, lies within the model's reach, because the model's vctrl runs from rail to rail, so the model relocked there outside the control window. The slow case now uses a part with half the table's tuning gain about vcm and a reference at 0.6 of its frequency, which the rule takes and the band cannot reach, and the case at twice the frequency covers the time-out from HOLD.

Relock time-out a window late
   A reference back at a lower frequency raised ``cal_fail`` 546 reference cycles after its return, against the testbench's first bound of 16 windows (512 cycles). Each exit from holdover starts a new window, so the part of a window spent in holdover before the exit is not counted. The testbench now allows one window for each exit from holdover.

Model bench and lock point on different bands
   In the release run the model bench reported band 7 at ss for N = 25, where the loop, holdover, spur, margin and jitter benches locked on band 6. Band 7 reads 661.3 to 661.8 MHz at vcm there, an expected count of 33.89 against the keep bound of 33, and the controller's window reads that count as 33 or 34 by the phase at which it opens. The model's cold start, which runs the real controller, read 33 and kept band 7, and the model bench put its band and code in place of its own search's. Every bench now takes its band from one search function on ring runs at vcm read over 8 to 22 ns, and a cold start that ends on another band must end where the search can land and is judged beside the search's band.

Pump code chooser blind to the window's rounding
   The chooser spread the bands by only 0.5 %, while one count of a 32-cycle window is about 3 % of frequency. The release run's model bench at ff, −40 °C sent N = 20 to band 3, code 1, at 1.72 times the plan's Icp·Kvco/N and 1.552 MHz, outside the 0.53 to 1.60 that the chooser reported. The chooser now follows the search with every window's count rounded either way and the ring 5 % faster and slower, and eleven entries changed code. Over every point reached, Icp·Kvco/N spans 0.49 to 1.65 of the plan's, the crossover 0.654 to 1.498 MHz, and the phase margin is 55.2° or more (``make icp-table`` on commit ab4e3fe, model).

Three-point band curves read the gain low at ff
   At the chooser's highest crossover (ff, −40 °C, N = 24, band 5, ring 5 % fast, code 1) the chooser gives 1.498 MHz and 55.2° and the margin bench 1.664 MHz and 54.15° (commit ab4e3fe). The quadratic through band 5's points at 0.5 V, vcm and 1.2 V gives 536.5 MHz/V at 0.870 V, where three runs 50 mV apart give 601.9 MHz/V. No row fails, since the margin rows run on the bench's own local fit. The fix, more points of vctrl in the table bench's data, is not made yet.

Oscillator
----------

Phase spacing at the search's band
   Measured at the band that each sample's own search picks for N = 25 (band 6 at tt in 27 of 30 samples, not the band 5 of the first bench), the worst of 30 samples was 7.65 ps at tt, 7.49 ps at ss and 7.31 ps at ff, within 8 ps, but the mean plus three sigma was 8.82 ps at tt (mean 4.37 ps, sigma 1.49 ps) against the receiver's budget of 6.4 ps (phases bench with 30 samples on commit 121830c, extracted ring with schematics). Each sample's last deck was run again with the ring's nodes recorded. The ring's own nodes, read at the buffer's 0.67 V trip point, spread their spacing by 1.74 ps rms and the buffers by 1.64 ps rms, so a buffer without mismatch would still leave about 5.8 ps, an estimate from the ring's share. Three sizes of the buffer's input pair were tried at tt. Twice the area at the same ratio (MN1 22.5/0.21 µm, MP1 5.7/0.21 µm) gave 7.38 ps, but its gate slowed the ring by 9.4 %, and the ring bench at ss then reached only 686 MHz in band 7 at −40 °C. 1.4 times the area at the same load (L = 0.3 µm) left the hvt PMOS unable to lift the first stage in half a period, and no sample had edges. A longer NMOS alone (13/0.25 µm) slowed the first stage and gave 9.19 ps with one sample at 8.15 ps. The buffer stays at 16 and 4 µm, and the budget stays open in the pending list until the ring's own mismatch falls or the ring has the speed to carry a larger buffer.

Phase spacing on a second draw of parts
   The sign-off's 30 samples at tt gave 7.99 ps at worst against the 8 ps limit, and another 30 samples gave 8.04 ps. The row ``phase_spacing_90`` (``make phases-wide``, signoff's second draw, seeds 10001 to 10090) gives 8.49 ps in sample 10043 (mean 4.17 ps, sigma 1.40 ps) on the circuits of commit ad833e6, where seeds 1 to 90 give 7.99 ps at worst (mean 4.23 ps, sigma 1.59 ps; two of those samples run again alone after a time-out). Scratch runs of copies of the phases deck outside signoff (seeds 1 to 30 at band 6, each device group's mismatch switched off in a renamed copy of the kit's model) split the spread of the rising-edge gaps, 2.62 ps rms: without the ring's main PMOS mismatch the ring's nodes at 0.67 V fall from 1.87 to 0.68 ps rms and the phases to 1.66 ps, and without the first buffer NMOS's mismatch the phases fall to 2.11 ps. The hvt PMOS, the output stage, the ring's NMOS and the latches add little. Stronger devices cost speed at the same current: a fourth latch finger cut the phases to 2.01 ps but slowed the ring by about 7 % (vctrl 0.10 V higher at 625 MHz), and ring PMOS at 0.18 µm by about 9 %. Three buffer changes were tried and none kept:

   1. Four stages with the first one unchanged and a small second stage that trips high (12/2 µm, then 24/8 µm and the old output stage), so that MN1 discharges a light node: 5.74 ps at worst and 6.77 ps mean plus three sigma over the sign-off's 30 samples at tt, but the faster first stage's Miller charge slowed the ring by 1.5 %, and the ring bench at ss −40 °C, N = 28 read 63.6 MHz/V of supply pushing against 60 (``signoff sim`` on the working tree, extracted ring with schematics).
   2. The same taper (8/1.5 and 16/6 µm) over an NMOS cascode with its gate at vdd: the ring's speed came back, but pushing read 61.7 MHz/V at ss −40 °C with the tail's headroom unchanged (315 mV), because the cascode's source still swings with vdd. With the cascode replica's sink at 35 µA instead of 50 µA (a scratch deck of the same step) pushing fell to 54.9 MHz/V, but on the second draw the phases gave 8.08 ps at worst (mean 4.15 ps, sigma 1.37 ps), no real gain, for 1.5 mW more at tt (18.6 mW, loop bench) and 28 % more CPU time in every oscillator run.
   3. Both first-stage devices cascoded: pushing 49.9 MHz/V at ss −40 °C (scratch deck), but the weaker pull-up lowered the trip point, and the worst of 45 scratch samples rose to 8.03 ps.

   The buffer stays as it was, and ``phase_spacing_90`` stays open in the pending list at 8.49 ps. The spread is set by device area at the ring's speed: the ring and its buffers need more area and current together, a larger ring on a tail with more output current.

Tail noise thermal, not flicker
   The tail gave 12.57 ps of the 13.96 ps of random jitter at tt, N = 25 (clean-clone run of commit 3cfa662), against the receiver's budget of 2.5 ps. Its output noise was 98 pA/√Hz at 1 MHz and 86 pA/√Hz at 10 MHz, so above about 300 kHz it was mostly thermal, and area or longer channels could not remove it. MK, MD, MS2, MPA and MPB made over 90 % of it, each multiplied by the 25:4 output mirror, while MT's own noise was already about 2 ps. The fixed part of the current now comes from its own output device MF, whose gate is filtered through 20.6 MΩ and 30 pF. The fold runs at 7.5 times its old current into a 15:18 mirror, every sink is degenerated by 0.15 V of res_high_po, and vref has 29 pF. The tail gives 3.70 ps, the whole PLL draws 17.0 mW at tt instead of 12.0 mW, and the transfer from vctrl to tail current moved by at most 1.4 % at every corner and temperature end (jitter and loop benches on commit 731bdd3, scratch DC sweeps).

Tail's jitter budget out of reach at the present headroom
   Three folds were tried at tt. Five times the old current gave 4.22 ps (commit fe1a2d5, 15.1 mW), 7.5 times gave 3.69 ps (commit 8e77877, kept), and ten times gave 3.41 ps in a scratch run for 1.8 mW more. The output devices MT and MF and the mirror's diode MD leave about 2.7 ps however much current the fold gets, and their noise falls only with more overdrive, which the headroom at ss, −40 °C, N = 28 (MT 179 mV against 120 mV of Vdsat) does not allow. The budget stays open in the pending list.

Fixed part that left the mirror's diode without current
   Taking the whole fixed sink out of the fold into the filtered device left MD without current at vctrl 0.5 V at ff −40 °C, because MPB's drain-voltage error there exceeds the vctrl side's current, and the transfer rose 2.7 %. MK now carries a share of the fixed part in the fold, and MF carries the rest.

Supply step through degenerated sinks
   The degenerated sinks' gates tie to their sources through 20 pF or more, and the cascodes coupled pg's supply step through vkc into ibf. A 30 mV step at ss −40 °C moved the tail's current by 9.6 µA against the old tail's 6.1 µA, enough to take the ring's supply pushing there past 60 MHz/V. MNB now sits behind its own 1.29 MΩ and 6.8 pF, and the bypass capacitors are larger, which gives 5.9 µA. The ring bench reads 47.4 MHz/V at ss.

Start-up with the filtered fixed part
   Parking pg at vdd while en is low, as the old tail did, swung kc by 1.2 V when en rose, which kicked vkc by 66 mV and left an error of 1.3 % on the fixed part's 350 µs filter at ss −40 °C. The output cascodes are now steered to dump devices while en is low, so the fold and both filters never move with en, and the current is within 0.3 % of its final value 0.3 µs after en rises at every corner. The cost is that the tail draws its full current while en is low.

Resistor noise that ngspice leaves out
   The kit's res_xhigh_po body is a voltage-dependent expression, and ngspice's noise analysis gives it no thermal noise, so the tail's filter resistors are silent in the jitter bench. With plain resistors of the same value in a copy, the old tail's 12.57 ps rose to 12.64 ps and the new tail's 3.69 ps to 3.71 ps. The datasheet lists the omission.

False operating point in the tail's filter chains
   The first clean-clone run with the quieter tail (commit 70bad9b) lost one phases sample at tt, whose search read band 4 at 1112 MHz, and the divider's planted fault at ss, whose good run stopped on an overflow in a resistor expression. In both, ngspice's operating point had put the middle nodes of a chain of long res_xhigh_po pieces at kilovolts, and MF's gate at −1.08 V. The kit's xhigh_po body has a voltage coefficient that turns its resistance negative at a few kilovolts across a long piece, so two pieces with opposite kilovolt drops can carry the same current, and with signoff's start-up settings Newton found that solution. The ring then started in a mode at twice its frequency before ``kick`` was released. Each filter resistor (RF0 and RPF0) is now one piece with no middle node, and a single piece cannot carry that current into a gate.

Sampler load drawing static current
   Merging both halves of the sampler left its latch at the metastable point, which drew 32 µA per sampler. Only the falling side's latch NMOS is kept, with its gate at vdd, and the latch PMOS is dropped.

Ring too slow at twice minimum length
   With L = 0.3 µm throughout, band 7 reached only 690 to 730 MHz with vtail at 1.6 V, because the PMOS gives 78 µA/µm there against 183 µA/µm at minimum length. The NMOS keep L = 0.3 µm for flicker noise, and the PMOS are at minimum length.

Tail in triode
   The first ring was too weak for its current, so vtail sat at 1.6 to 1.7 V and each band tuned only 1.11×. The ring devices were widened to 9 µm, and vtail now sits at 1.31 to 1.51 V.

S-shaped tuning curve
   A standard-Vt V-I converter in the tail turned on near 0.6 V and gave 375 to 410 MHz/V near 0.85 V. An lvt converter with more degeneration and a smaller fixed part replaced it.

Kick too weak
   A 1 µm pull-down on p0 and an NMOS from vtail to p4 lost to the 9 µm ring devices once vtail passed about 1 V, so p4 fell to 0.14 V during the kick. 4 µm pull-downs now hold p0 and p7 low, and the ring's own PMOS hold p4 at vtail. This costs about 1.6 % in frequency.

Ring bench start-up
   Starting with ``uic`` put the tail mirror's gate at 0 V, so vtail jumped at t = 0. The bench now starts from the operating point with ``en`` low. A 20 ns kick was too short at vctrl = 0.5 V, and the kick now lasts one reference cycle.

Edge measurement across cycles
   The 80 % crossing sometimes fell in a later cycle than the 20 % one. It is now taken after the 20 % time. A run without a maximum step stopped with "timestep too small", and a 20 ps maximum step fixed it.

Hot parts short of tuning, cold parts short of reach
   The first ring bench, on the schematic, found every band tuning only 1.28× at ss 125 °C and 1.32× at tt 125 °C over vctrl 0.5 to 1.2 V, band 0 too fast at vcm at ff 125 °C for N = 20, and four values of N at ss whose band, chosen hot, missed its frequency cold. The lvt V-I converter worked on vctrl − Vgs, and its Vgs moved by 0.15 to 0.25 V over temperature and corners, which shifted every band by 15 to 28 % at a fixed vctrl. The tail now converts vctrl − vref with a degenerated pair of native devices, where vref is a 9/19 divider of vdd as vcm is, so at vcm the tail current is the same at every corner and temperature.

Pair drain without headroom
   An lvt pair feeding the tail's PMOS diode left the pair's drain at 0.48 V at ss −40 °C, because the diode needs 1.2 V, and the top of the range was lost. The reference side's current is now folded through an lvt PMOS mirror.

lvt pair cut off at ss −40 °C
   An lvt input device needs 0.59 V of Vgs at ss −40 °C, so it cut off below about 0.65 V of vctrl. The pair now uses native devices, whose common source stays at 0.36 V or more.

Mirror ratio moving with drain voltage
   An lvt PMOS tail mirror at L = 0.5 µm moved its output ratio from 41 to 56 with vtail. The mirror is a standard PMOS at L = 0.5 µm, with the summing node's headroom coming from the fold.

First pair sizing short at the hot end
   A slope of 0.7 mA/V tuned only 1.33× at ss 125 °C, because the ring's frequency grows as about I^0.65 hot against I^0.86 cold. A smaller degeneration resistor and a 25:1 mirror give 1.47× there.

Drawn ring slower than its estimate
   Each phase node of the drawn ring carries 28.4 fF of extracted wiring against the schematic's 12 fF estimate, from the full-length shielded bus that gives every node the same wire and from the metal4 rise to the stacked bank. At ss 125 °C band 7 reached 737 MHz at 1.2 V against 860 MHz on the schematic with the old tail. With the first sizing of the new tail, the drawn ring reached only 712 MHz at ss −40 °C, and the change below brought it to 763 MHz.

Search failing cold on the drawn ring
   With the new tail and the drawn ring, band 7 ran at only 556 MHz at vcm at ss −40 °C, so the band search raised ``cal_fail`` for N = 25 to 28. The tail's fixed part was raised from 70 to 80 µA, so 55 µA instead of 45 µA reaches the output mirror at vcm, and band 7 now gives 640 MHz there. The bands' tuning ratio at ss 125 °C fell from 1.34 to 1.32 with it, under the 1.35 of the design review's L7, while the reach across temperature still holds.

Oscillator fit read too early on the drawn ring
   On the drawn ring the ten transistor cycles at tt and ss drifted away from lock (−179 to −276 ps at tt), and the correction read as wrong. A 400 ns run of the ring's own deck showed the drawn ring 0.1 to 0.2 % slower over 20 to 40 ns after the kick, where the local fit read it, than from 40 ns on. The fit now reads 40 to 100 ns after the kick.

Extracted fingers slow every ring run
   Magic extracts each 1.8 µm finger as its own device, so the ring holds 184 transistors against the schematic's 64, with 378 coupling capacitors, and a ring run takes 1.7 to 1.9 times as long. Merging each device's fingers into one instance with ``nf`` cut the time by a third but moved band 7 from 737 to 761 MHz, because the model then treats the fingers' diffusions differently, so the benches keep Magic's netlist.

Ring bench window at low frequencies
   At ss −40 °C band 0 runs near 205 MHz at vctrl 0.5 V on the drawn ring, and the bench's window over the run's second half held only two edges. The bench now reads from 4 ns after the kick ends, within 0.3 % of the later window, so three cycles fit down to 190 MHz.

Model bench's band tables at low frequencies
   With the new tail, band 0 at vctrl 0.5 V ran near 250 MHz, and the model bench's window of 10 to 20 ns held only two edges, so the bench stopped at every corner. The tables now read 8 to 22 ns, which holds three cycles down to 215 MHz.

Divider bench's clock range
   The divider bench stops when ck0 leaves the range that sets its run length and time step, and with the drawn ring and new tail band 4 at 0.85 V ran at 566 MHz at ff, under the old 610 MHz. The ranges moved to the new frequencies (nominal about 536 to 567 MHz, top band 808 to 931 MHz).

Phase bench's band out of the window
   On the drawn ring with the old tail, band 4 needed more than 1.2 V for 625 MHz in 10 of 30 mismatch samples, and those samples failed. The bench now moves one band up or down when the search leaves the control window.

Layout rules on the first draw
   Magic's rules found 1380 errors on the first draw of the ring: local interconnect drawn exactly over each contact (li.5), notches where metal2 runs met their risers (met2.1), and an n-tap running to the cell's edge with no n-well overlap (diff/tap.10). Local interconnect now extends 0.08 µm past every contact, runs and risers overlap by a full width, and the taps stop 0.2 µm inside each cell, which keeps abutting taps apart (diff/tap.3). The kit's KLayout deck and LVS passed on the first run after that.

Layout script failing with a clean exit
   Magic exits with 0 after an error in its script and writes no GDS, so a broken script once passed ``make layout``. The target now deletes the GDS first and fails when none was written.

Merge stopped by Magic's remarks
   The first merge of the ring's fingers stopped on a capacitor line, because Magic ends the line of every capacitor to a node that it finds floating with ``$ **FLOATING``. The merge now drops inline comments before it reads a line, and still refuses any line it cannot read.

Wiring capacitors in a new order on every run
   Two extractions of the same GDS wrote the same wiring capacitors in a different order, so the merged netlist changed from run to run. The merge now sorts them by their nodes and numbers them again.

Merged ring fast with nf left at 1
   With the fingers merged into one device of the summed width and nf = 1, the ring ran 2.1 % faster at tt than Magic's netlist at the same tail gate (600.9 against 588.4 MHz at 0.72 V) and 4.3 % faster at ss, and the phases bench found 625 MHz at a vctrl 0.04 V lower. The kit's models are binned on w/nf, so a 9 µm device with nf = 1 took the bin of a 9 µm finger instead of that of the 1.8 µm fingers that are drawn.

Merged NMOS with too little mismatch
   Setting nf to the finger count gave Magic's frequencies at tt and within 0.5 % at ss and ff, but the kit scales an NMOS's threshold mismatch and its corner shift by a narrow-width factor of the instance's w. 300 merged NMOS of 5 × 1.8/0.3 µm at tt spread their current by 1.90 % against 2.20 % for the fingers, an 11 to 17 % smaller draw. The merge now writes each group as one finger with m = mult = k and the fingers' mean junctions. The kit draws mismatch as 1/sqrt(l·w·mult), so the group keeps the fingers' combined mismatch (2.08 % in the same probe), and the spacing bench gives Magic's netlist's frequency at all three corners (588.4, 663.4 and 641.2 MHz at a tail gate of 0.72 V).

Tail out of saturation in the upper half of the window
   The single PMOS output of the tail had 155 mV across it at ss 125 °C, band 7, vctrl 1.2 V, against a Vdsat of 154 mV, so a −30 mV supply step moved the ring by 277 MHz/V (design review, X2). Step runs of the old tail and ring outside CI gave about 190 MHz/V near N = 28's lock point at ss 125 °C and 160 MHz/V near N = 25 at tt. With vtail and vref held, the output device's own conductance carried 11 µA of the 15 µA that 30 mV moved at ss 125 °C, and XMK's drain on the summing node, which follows vdd, most of the rest. The entries below led to the repair.

Low-Vt NMOS alone too little for a cascode
   Swapping the ring's NMOS for nfet_01v8_lvt at L = 0.3 µm in a copy of the extracted netlist lowered vtail by only 50 to 60 mV at the same current. At ss −40 °C band 7 still needed 1.49 V for 700 MHz with an ideal current source (1.54 V before), which leaves 0.22 V for a two-device output. Wider main inverters do more: with 10 fingers of 1.8 µm and the latch at 2, band 7 reached 700 MHz at 1.32 V there at about the same current.

Low-Vt ring spreading the phases
   The drawn ring with low-Vt NMOS, 11 main fingers and a 2-finger latch spread the buffered phases by 7.9 to 13.4 ps in four mismatch samples at tt (phases bench, limit 8 ps), because it ran at a lower vtail with weaker latches and the low-Vt devices draw more threshold mismatch. In copies of its netlist a 4-finger latch gave 8.3 and 9.1 ps in the two worst samples and standard NMOS with a 3-finger latch 4.0 and 4.1 ps. The ring is now drawn with standard NMOS, 11 main fingers and a 3-finger latch, which needs 1.37 V for 700 MHz at ss −40 °C with an ideal current source. The drawn ring gave 3.7 to 8.0 ps in the four samples (mean 5.7 ps, against 4.4 ps for the old ring in its first four), so the 30-sample row has little margin left.

Cascode gated from the mirror node
   A low-Vt cascode whose gate shared pg with a longer output device left the output device at 0.14 to 0.18 V against a Vdsat of 0.13 to 0.22 V, and a low-Vt output pair had so little output resistance that 30 mV of supply still moved the output by 4 to 18 µA. The output is now a standard PMOS pair at L = 0.5 µm, with the cascode gate held by a replica diode (MCB) that follows vdd.

Cascode bias current through the mirror input
   A resistor from pg to the cascode gate, fed by a current sink, put the sink's current into MD's branch, so the sink's drain swing and its gate coupling onto the filtered bias node reached the output 25 times over (7 µA of output change for 30 mV at ss −40 °C in a step run, against 1.2 µA at DC). The replica diode now carries its own 10 µA from vdd, and its sink's gate is on ibias, outside the filter.

Cascode gate slow after a step
   With 5 µA in the replica diode and nothing else on vcas, vcas followed a supply step with a time constant of about 40 ns, and the ring moved by 100 to 156 MHz/V in the first 10 ns after the step at ss −40 °C. The diode now carries 10 µA and MCV ties vcas to vdd with 6.8 pF.

Decoupling vtail made the step worse
   A 5 pF MOS capacitor from vtail to vss raised the first 10 ns after a step from 70 to 81 MHz/V at ss −40 °C. The supply step injects a fixed charge into the tail's mirror and vtail, and the ring's phase loss is that charge times the frequency's slope with current, whatever the capacitance, while the capacitor only stretches it. It was left out.

vref filter faster than assumed
   The 9/19 divider's Thevenin resistance (100 kΩ) and its 1.8 pF MIM gave a time constant of 0.18 µs, not the 1 µs that was assumed, so within 30 ns of a step vref had moved by 2 mV at ss −40 °C and the converter answered. The divider's units are now 60 µm long (1.5 µA, 300 kΩ) and a 1.7 pF MOS capacitor sits beside the MIM, about 1 µs in all.

Cascoded sink low at ss −40 °C
   With MK's drain held at 0.17 V by its cascode and MB0 diode-connected at 0.75 V, MK carried 10 % less than 4.25 times MB0's current at ss −40 °C, the tail current at vcm rose by 8.6 % from −40 to 125 °C, and band choices made cold missed their frequency hot at N = 20 to 23. MBC now holds MB0's drain where MKC holds MK's, which brought the rise to 4.8 %, most of it from ibias itself.

Hot parts short of reach below vcm
   The wider, low-Vt ring ran about 9 % faster at 125 °C than at −40 °C at the same current (1 % for the old ring, whose higher vtail left it mobility-bound). With RS at 14.6 kΩ band 7 tuned only 1.35× at ss 125 °C, and at 10.5 kΩ band 5, chosen cold for N = 21 at ss, still ran at 525.0 MHz at vctrl 0.5 V hot. RS is 9.4 kΩ.

Random jitter far over its limit
   The first run of the jitter bench estimated 79.2 ps at tt against 15 ps, and 99.4 % of the phase variance came from the tail's output noise. At 100 kHz that noise comes from the fixed part's mirror (MB0 and MK, 61 %) and the bias block's reference (30 %), small currents whose relative noise the 25:1 mirror copies into the ring's 1.4 mA. No fix has gone in yet. The fixed part does not carry vctrl, so its gate can be filtered without a pole in the loop, and MK and MS2 need more gate area or degeneration. The bench finds that 15.2 dB less tail noise is needed at today's crossover of 0.80 MHz. The fix that went in is under Tail noise from the filter resistors and the fixed part's small currents.

Cascoded ring spreading the phases
   With the cascoded tail and the 11-finger ring, the phases bench spread the buffered phases by up to 8.31 ps at tt, over the 8 ps limit in 2 of its 30 samples, against 7.03 ps before, because the ring runs at a lower vtail at 625 MHz. Doubling the phase buffer's input devices brought the worst sample to 5.83 ps but slowed the ring by about 5 %, and 1.5 times gave 6.56 ps with band 7 at only 707.6 MHz at 1.2 V and 88.6 MHz/V of supply pushing at ss −40 °C, N = 28, where the tail's output device reached its Vdsat. The bench times the rising edges of the phases, which the buffer's first NMOS sets. That NMOS is now 13 µm wide and the hvt PMOS, which only sets the falling edge, 5 µm, so the ring sees the same load: 6.75 ps in the worst of 30 samples, and 46.8 MHz/V at ss −40 °C.

Phase spacing on new mismatch draws
   With the quieter tail the netlist holds more devices, so the 30 fixed seeds draw other mismatch for the ring and the buffers, and the phases bench gave 8.63 ps in sample 16 against the 8 ps limit (clean-clone run of commit b7e8089). The mean over the samples was 4.6 ps as before, so the old draws had been lucky. In that sample the ring's own nodes were spaced within 4.1 ps at 0.45 V, and the buffers' first stage spread its 175 ps delay by 5.5 ps over the phases, against 1.2 ps for the second stage. The first stage is ratioed while the ring's rising node turns off the hvt PMOS, so the mismatch of both devices moves its trip point on a slow edge. On the same draws (each sample's last deck, outside signoff), halving the second stage brought the four worst samples to 7.5 ps at most but would break the buffer's 60 ps edge budget, and MN1 at 15 µm with MP1 at 3 µm made sample 17 worse (8.17 ps). MN1 at 16 µm with MP1 at 4 µm gives 7.51 ps in the worst of the 30 samples and a mean of 4.29 ps, for about 1 % of the ring's speed, and is kept.

Tail output device at its edge after the buffer change
   The wider buffer input slows the ring by about 1 %, so band 7 locks N = 28 at ss −40 °C at vctrl 1.082 V instead of 1.059 V, where MT had 121 mV against a Vdsat of 124 mV and the supply pushing rose from 26.3 to 50.1 MHz/V (ring bench at ss −40 °C, signoff sim of the tree of commit b7e8089 with the buffer change). MNB now sinks 15 µA instead of 10 µA into the cascode's replica diode, which lowers the cascode's gate and splits the 317 mV between MT (178 mV) and MC (136 mV, Vdsat 124 mV). The pushing there is 41.7 MHz/V and band 7 reaches 751.5 MHz at 1.2 V (same bench and tree with MNB).

Pump codes from the old ring's gain
   With the cascoded tail the ring's gain at lock rose by about a quarter, and the old code table put tt and ff at code 6 for N = 23 to 27, with the crossover at 2.0 MHz and 48 to 50° of margin at tt, and 2.6 MHz and 44° at ff (model bench). The table is now written from the model bench's block runs on the new ring, and its target is the plan's 100 µA × 260 MHz/V / 25 instead of 85 % of it. tt and ss choose the same bands with gains about 1.3× apart, and R1 is higher where the gain is lower, so the crossover spreads less than the product: 0.75 to 1.74 MHz over N and corners, with 53° or more of margin, and tt at N = 25 sits at code 2.

Holdover drift at ff with the new codes
   With the new code table, ff at N = 25 runs at code 2 instead of 0, and the two cut pulses at holdover entry take 9.3 mV from the integrator instead of about 7 mV, because the compensation pump's current follows the code. With the ring's gain a quarter higher, vctrl's drift over 10 µs gave 1.15 % at ff (holdover bench), over the 1 % limit. Ccl is now 15.3 pF (nine plates instead of seven), which gives 0.90 % at ff and slows compensation settling at ss from 24.4 to 31.2 µs (limit 40 µs).

Holdover drift at ff with the quieter tail's code table
   The pump code table made again from the model bench on the quieter tail puts (N = 25, band 6) on code 3 instead of 2, and ff's search at N = 25 ends on band 6. The compensation pump's current follows the code, so the two cut pulses at holdover entry took more from the integrator, and the holdover bench gave 0.989 % at ff against the 1 % limit (signoff sim at ff, commit 4862ef6, extracted ring with schematics). Ccl is now ten plates, 17.2 pF from the model bench's fit at tt, which gives 0.891 % at ff and slows compensation settling at ss from 31.1 to 34.6 µs against its 40 µs limit (model bench on the same tree).

Quieter fixed part on the cascoded tail
   A tail with the fixed part filtered through 5.2 MΩ and 10 pF (bypassed while ``en`` is low) and its sinks at 10/2 µm on 0.28 V of source degeneration cut the jitter estimate from 79.2 to 16.7 ps on the old single-device output (jitter bench at tt, commit a8cf4cb on the branch noise, extracted ring with schematics), where the output mirror's diode then made most of the rest. On the cascoded tail the same degeneration left MK with 0.09 V across it, because the drop from its cascode's source to its own source is the difference of the two devices' gate-source voltages whatever the degeneration, and the bands fell by about 5 %. That tail was not kept. A cascode bias that leaves room for the degeneration, and a quieter output mirror, remain to be designed.

Tail noise from the filter resistors and the fixed part's small currents
   A noise run of the tail and bias block alone at the jitter bench's lock point at tt (commit 3f8127c) showed that the three 105 kΩ resistors that filtered ibf made about half of the tail's output noise at 100 kHz and 56 % at 1 MHz, by their thermal noise. The bench's list of the largest shares names transistors only, so it left them out. Most of the rest at 1 MHz came from MK (23 %), flicker and thermal noise alike, and from MS2 (6 %). The fixed part now runs at four times the current (340 µA in MK, 100 µA in MS1 and MS2, about 230 µA in MD at vcm and 25:4 into MT), so each device's noise is smaller against MD's current. The sinks are 2.5/4 µm units for flicker and a low gm, MKC and MBC take their gate from a tap at 11/19 of vdd so that MK keeps 0.32 V at ss −40 °C for its Vdsat of 0.19 V, and ibf is filtered through 5.2 MΩ and 10 pF, shorted while ``en`` is low. The jitter bench at tt gave 11.9 ps against 60.4 ps, with the tail at 80.5 % of the phase variance, the ring's gain at 473 MHz/V and the crossover at 1.36 MHz as before (commit a4c3321, extracted ring with schematics). The ring bench met every row at tt, ss and ff at −40 and 125 °C (commit 5979160, extracted ring with schematics), but the supply pushing at ss −40 °C rose from 46.8 to 57.1 MHz/V. The tail was kept with the two fixes below. MK, MD and MS2 now make most of the tail's noise.

Filter node kicked when en rises
   With the filtered fixed part, MK's drain fell to vss while ``en`` was low, and when ``en`` rose the charge of MK's channel lifted ibf by 29 mV. The ring's current ran 17 % high 1 µs after ``en`` rose and was still 8 % high 80 µs later (a transient of the tail and bias block alone at tt with vtail held, commit a4c3321). MEK now keeps MK's current flowing into vdd while ``en`` is low, and the current stays within 0.3 % of its settled value from 1 µs after ``en`` rises.

Supply pushing through the cascodes' tap
   The new tap for MKC's gate had no capacitor, so it followed a supply step at once, and k and MK's current followed it. The ring bench found 57.1 MHz/V at ss −40 °C, N = 28 (commit 5979160), against 46.8 MHz/V on the old tail, where the cascode's gate was on the filtered vref. A 1.7 pF MOS capacitor on vkc, about 0.5 µs with the divider, brings it to 32.5 MHz/V (ring bench at ss −40 °C, commit 4893edb, extracted ring with schematics). On the same commit the ring bench meets every row at tt, ss and ff at −40 and 125 °C, with 8.1 to 22.1 MHz/V of pushing at the other five points and band 7 at 755.6 MHz or more at 1.2 V, and the jitter bench at tt gives 11.9 ps. Kept.

Whole loop
----------

Random jitter at ss over its limit
   With the jitter bench run at every corner, ss at N = 25 gave 15.30 ps against 15 ps (commit 8679556), because the ring's gain of 347 MHz/V and the pump at code 0 put the crossover at 0.71 MHz, which passes more of the tail's noise. The quieter tail and OTA bring ss to 6.14 ps (commit 731bdd3).

Random jitter within the receiver's budget
   The receiver's budget holds random jitter at 5 ps at tt, N = 25. The old tail and OTA gave 13.96 ps. The first fold with the old OTA gave 7.39 ps (commit fe1a2d5), and the kept tail with the quiet OTA gives 5.51 ps (commit 731bdd3): tail 3.70 ps, ring 2.91 ps, main pump 1.88 ps, R1 1.75 ps and OTA 1.25 ps. The third fold, at ten times the old current, would give about 5.3 ps for 1.8 mW more. The tail's floor and the 0.99 MHz crossover of code 0 at tt leave the row open in the pending list. A crossover centred on 1.2 MHz would pass less of the oscillator's noise.

Loop run too slow
   The first whole-loop run took about 1.3 s of CPU per nanosecond at 625 MHz, which put a 3 µs run near 65 minutes. Newton iterations, at about 4.5 a step, dominated. Since the maximum step already holds 50 steps a cycle, trtol = 10 with chgtol = 1e-13 (and KLU) halved the cost at the same step count.

Behavioural clocks stepped over
   The first settling run made fb from a tanh of the oscillator's phase, with steps of up to a fiftieth of a reference period. Its edges create no breakpoints, so the solver stepped across them and the reference period read 39.7 to 40.3 ns. A comb of breakpoints every 25 ps within 0.7 ns of each reference edge resolves both clocks to 0.1 ps.

XSPICE oscillator without phase memory
   An XSPICE d_osc in place of the divided ring responded at only half the model's rate to a phase step, and the model disagreed by 28 %. A short pulse on its control input showed why: it times each half period from its last edge at the present frequency, so it forgets the proportional path's pulse. The settling run now integrates the phase on a capacitor.

Operating points that would not converge cold
   At ff, −40 °C, with signoff's HSPICE-compatible ngspice settings, every operating point of the pump-current run and every point of the OTA's DC sweep went through gmin stepping, and the run took over six minutes. The codes are now stepped in one transient, each held 300 ns, and the OTA's vcl is ramped in the same run, so each point starts from the last. The run takes 10 to 20 s at every corner.

Pump currents halved in the preset run
   The pump-current run fed the up-only and down-only copies of each pump from one bias output, so each mirror received half the unit current and code 0 read 37 µA instead of 75 µA. Each copy now has its own bias block.

Settling run creeping at ss
   The ss settling run still moved 4.6 ps over its last ten cycles after 8 µs, against 2 ps. It started from the model's vcl, which came from an OTA sweep that ramped vcl upwards only, and the OTA's lag behind the ramp read its current about 17 nA low, so vcl started 2 mV high. It also started from the model's vctrl, a few millivolts from where the oscillator's local fit gives 625 MHz. The compensation loop then had to move vcl at its own rate, which is slowest at ss. The OTA is now swept up and back down in the same run, with the two branches averaged, and the settling run starts at the local fit's lock point. The ss run settles within 3 µs and the loop locks at every corner.

Settling run restarted from preset voltages
   To stop the settling run as soon as it had settled, it was first split into 1 µs pieces, each started from the last one's vctrl, vz, vcl and oscillator phase. Every restart kicked the phase error by about 15 ps and moved its settled value by 8 ps at ff, because the pumps' and OTA's inner nodes restarted from their operating point. The run is now one transient that pauses every ten reference cycles after 3 µs, judges the last eleven edges in ngspice, and resumes.

Whole loop slow at ff
   The ten transistor cycles took 1065 s of CPU at ff, against 414 s at tt, with about the same number of steps. The ring's latches at −40 °C needed ten Newton iterations a step, twice as many as at tt, because trtol = 10 let the steps grow until Newton struggled. 40 ns of the whole deck took 124 s at trtol = 10 and 97 s at the default of 7, while tt went the other way (46 s and 57 s) and ss was unchanged (39 s), so the benches use trtol = 7 at ff. Device bypass cut the ring's own deck by a third as well, but it moved the ring from 626 to 581 MHz and is not used.

Oscillator fit off the whole deck's ring
   With trtol = 7 at ff, the ten transistor cycles drifted away from lock for five cycles before turning back, and the correction read as wrong. The ring's simulated frequency moves by about 0.1 % with the maximum step and trtol, and the local fit for the settling run's oscillator used the ring deck's 17 ps step while the whole deck uses 32 ps, so at the settled vctrl the transistor ring ran 0.6 MHz faster than the fit. The local fit now uses the whole deck's step and options, and reads 20 to 40 ns after the kick, where the ring's start-up has died away to 0.01 %.

Settling judge quantized to a picosecond
   The first judge inside the settling run measured each reference and fb edge as an absolute time with ngspice's meas and took their difference. A measured value is kept to seven digits, which at 3 µs is 1 ps, so at ff every error came out the same and the judge stopped a run that the bench then found still moving 2.08 ps. Each error is now one trig-targ measure of the difference itself, and a unit test runs the judge on clocks that drift 1.2 and 2 ps over ten cycles. The same test found that the last pause fell at 8.2 µs, past the run's end, and the pauses now end at the limit.

Model against a settling run started off the fit's lock point
   With the local fit on the whole deck's step, the fit gave 628.4 MHz at the model's preset vctrl, 0.5 % above 625 MHz, because the model's tables are read on the ring deck's finer step and earlier in the run. The settling run and the model both started there, so the loop's pull-in to the fit's lock point added to the phase step, and the two disagreed by 52.9 % of the step. The run and the model's step now start where the fit gives 625 MHz (6.9 % at ff).

Holdover cut pulse shortened by coarse steps
   The first holdover deck, with a long maximum step for the hold, read the pulse limit's cut as 2.26 ns at tt against the PFD bench's 3.04 ns. A breakpoint comb now forces 50 ps steps about each clock edge and leaves the hold coarse. Clocks from stepped sources crowded the solver's breakpoints a few picoseconds apart and stopped a reference run with "timestep too small", so the holdover and spur clocks use the same tanh-of-a-sine source as the settling run.

Lane load file read while it was written
   The lane load file that the benches write once per run folder was written by whichever thread asked first, and another thread could include it while it was half written. It is now written under a lock to a temporary name and renamed.

Sign-off run over its time
   Two clean-clone runs took 49 and 54 minutes on 8 cores, against 45. The longest path was the ff loop bench (33 minutes), and then the filter fault, which reruns the model bench at every corner two at a time (14 minutes). The charge run is now three runs side by side, the local fit for the settling run runs beside it, the model's band tables read 20 ns runs instead of 25 ns, the model's three cold starts run side by side, and the settling run stops as soon as it has settled. With trtol = 7 at ff, the clean-clone run of commit 42f9ebf took 36 minutes, and with the ff loop bench given the cores first, that of commit df1f9f3 took 33.

Sign-off run over its time with the drawn ring
   The first clean-clone run with the drawn ring (commit 22d2bbe) spent 3230 s in the PLL's benches on 8 cores, against 26 minutes before the ring was drawn, and five bench runs passed their 20-minute time-outs: the ring bench at ff −40 °C, the holdover bench at ff and the spur bench at tt and ss. signoff starts the benches in the order of the specification's rows, so the six ring runs and the 30 phase samples, each ring run up to eight ngspice runs wide, started before the loop benches and shared the cores with them. Every run with the drawn ring also takes 1.7 to 1.9 times as long, because Magic extracts each finger as its own device. The time-outs now allow for the shared cores. The run still takes longer than the 45 minutes that CI allows, and that stays open: fewer, wider fingers in the ring's layout would halve its device count.

Sign-off over its CPU budget with the drawn ring
   A clean clone's run of commit 7f101ab spent 16,600 s of CPU in the benches and 2,800 s more in the planted faults, and took 50 minutes on 8 cores. Much of it went into work that the rows do not need. Magic's extraction gave every finger its own device, and each device costs about 27 ms of set-up in every ngspice run and a share of every time step. The loop bench repeated the model bench's eight-band tables and cold starts to reach one lock point. The ring bench paid the set-up again for every point. Each pump code took three charge runs on 10 ps steps throughout, and the return and first-edge runs held the whole core or deck. The ring is now simulated with its fingers merged, the loop bench measures its own band alone, a code's charge is one run with fine steps only about the edges, each band's points share one run, the divider's input dummies are one device a type, and the return, settling and spur runs are shorter or coarser where their figures allow. The clean-clone run of commit aadb341 spent 8,412 s in the benches and 1,408 s in the faults, and passed in 31.6 minutes, with the ff loop bench on the longest path. Its ten transistor cycles, which waited for the settling run, now run beside it, and signoff gets twice as many slots as cores so that the loop benches start at once. The run of commit 2f079c1 spent 8,546 s in the benches and 1,621 s in the faults, and passed in 26 minutes.

Sign-off over its time and CPU with the cascoded tail
   The clean-clone run of commit 9645ba1 took 1984 s of wall time and 12,184 s of bench CPU with 1,644 s more for the planted faults, against 30 minutes and 12,000 s. The ring bench cost 3,094 s against 1,320 s, because every run now steps the supply at the lock points of N = 20 and 28 against a run without the step, and the wider ring costs more in every bench that holds it. Twice as many slots as cores held about 25 processes on the 8 cores and doubled the CPU time of the phases bench. One slot a core with two ngspice runs a bench (commit 3221630) gave 10,994 s and 1,552 s in 2012 s of wall time. The cause was the load, not the benches: the model bench's band 0 deck at ff took 42 s of CPU in that run, 23 s alone and 28 s each with 8 copies on the 8 cores. Every simulation of the sign-off now waits for one of the core tokens (one a core), with two signoff slots a core and the loop benches asking first, and the ring bench's supply step comes 20 ns after the kick. The clean-clone run of commit 364ea25 took 1655 s of wall time, 8,854 s of bench CPU and 1,529 s for the faults.

Sample starved of core tokens
   The clean-clone run of ``.ci/run`` on commit 94b0ecc, on a machine whose benches took 23,857 s of CPU for the 10,481 s of the run of commit b44ab18, lost phases sample 26 at tt: its last run waited 16 minutes for one of the eight core tokens while the loop benches' runs took them, and the bench's 20 minutes ran out (3,501 s of wall time in all). Nothing else failed, and every other row held its figure. ``patience = 2`` in ``signoff/stohold.toml``, which doubles every bench's time-out, did not mend it: the project's CI of commit 4188ca2 failed in the sign-off's spec check again after 3,871 s (the part of its log that was kept does not name the row). The cause was the pool itself: a waiting run took a free token only if it asked first, and the loop benches' runs asked every 50 ms against every 500 ms, so they could hold the other benches off for as long as they kept asking. The runs now queue in the order in which they asked, the loop benches' as though they had asked 300 s earlier, so that no run waits for one that asked more than 300 s after it; the unit tests check the order, the urgent runs' lead and a dead run's ticket. With the queue, the clean-clone run of commit 5bdc7ed on the same machine ended in SIGNOFF OPEN with only the pending list's rows open, in 3,572 s of wall time; in three looks at its queue while the benches ran, the oldest ticket had waited about two minutes at most. The pfd bench at tt takes 145 s of CPU alone on that machine against the 68 s for which the bench's time-outs were set, so the doubled time-outs stay.

Sign-off CPU on a slower machine
   The clean-clone run of ``.ci/run`` of commit 5bdc7ed took about 25,000 s of bench CPU with the faults, against the 12,000 s of the plan's CI budget, in 3,572 s of wall time on 8 cores. The circuits and benches were those of commit b44ab18, whose run took about 10,990 s. The cause is the machine: the pfd bench alone at tt took 145 s of CPU on it (``signoff sim`` on the tree of commit 4188ca2) against 68 s, and the run's jitter and pfd benches at tt passed their base time-outs (20.4 and 13.1 minutes against 20 and 10), so ``patience = 2`` stays. No fix yet: it stays open as ``budget_ci_cpu``. The loop, phases, ring and model benches hold three quarters of the time, and they are where a cut would have to come from.

Ring run stopped at its last point
   The holdover bench at ff stopped in its band search with "Timestep too small" at exactly 25 ns, the run's end (signoff sim at ff of the tree of commit fb14e0e with the regenerated code table). The kick's corners and the end lay on the 20 ps grid of the maximum step, so the last step was left a rounding error short. Outside signoff, without its start-up file, the same deck ended cleanly at 25 ns and failed at 26 and 25.5 ns, and every end off the grid passed. Ring runs now end a third of a maximum step past the last point that they read.

Charge run with a shared reference
   With the pulse limit's lone PFD in the same deck as the first code's pumps, both PFDs hung on one reference inverter, whose heavier load delayed ref against fb, and code 0's main charge read −1.87 fC against −1.24 fC with its own inverter. The lone PFD runs on a deck of its own again.

Static phase error from the pumps' own charge
   The first tt run locked with a static phase error of 54 ps that was still drifting down at 2.5 µs. The integrator had been preset to return the leakage alone, but the main pump loses 8.3 fC a cycle through the real PFD (charge left on its source nodes), which the compensation loop must also return, with a time constant of about 6 µs. The bench now measures both pumps' charge through the real PFD and presets vcl where the compensation pump delivers no net charge.

Divider starts in a wrong ring state at ff
   At ff (1.89 V, −40 °C) the whole-loop run gave an fb edge every 8 to 12 ns instead of every 40 ns from the first edge on, so the PFD pumped down and the output ended at 474 MHz. The top level holds the divider in reset with ``kick``, while the ring is stopped. The divider's reset clears only the odd flip-flops of its twisted ring and needs two prescaler edges to reach its start state, so with no clock during reset the ring keeps whatever state the operating point gave it. At tt and ss that state was a valid one, and at ff it was not, and a twisted ring does not correct itself. ``rst`` now holds the prescaler's clock nodes low and sets every flip-flop of the ring directly, with no clock, and the divider bench starts five copies from forced bad states at every corner. All three corners lock.

Flip-flop set without a clock in the settling run
   At the crossing of ff with resistors and capacitors high, the settling run's phase error jumped by 628 ps at 1.8 µs, long after lock, and the model agreed with it only within 125.6 % of the step. The dn flip-flop had set with fb held high. One 1.6 ns step of the solver crossed both clocks' falling edges, which made no breakpoints of their own, and the kit flip-flop's master and slave latches switched in the wrong order inside that step. With the gear method the same deck lost charge from vctrl in the same way at another falling edge. The settling, return and compensation-off runs now place solver points every 100 ps within 0.6 ns of each falling reference edge, as they did about the rising ones. At that crossing the model then agrees within 9.3 %, and at tt the settling run gives 5.3 ps and 7.0 % against 6.3 ps and 6.8 % before, in 324 s of CPU.

Loop-gain calibration
---------------------

Preset settling through the ladder's tap
   The first preset held vctrl through the ladder's vB or vcm tap (about 7.7 kΩ at vB) and 1.5 to 2.5 kΩ of switches, of the order of R1's 6.8 kΩ, so C1 charged through both and vctrl settled at vB with a time constant of 1.30 µs at ff, −40 °C, 1.85 µs at tt and 2.70 µs at ss, 125 °C (scratch transistor deck on the schematics of commit 0595c7a, the OTA off, 1 µA of leakage). With 1 µs of settling, a 1.28 µs window at vB and the second vcm window inside the 1.4 µs re-preset, vctrl averaged 28 to 35 mV short of vB and 64 to 67 mV above vcm, so the gain read 31 % (ff) to 43 % (ss) low. The ladder's Thevenin resistance cannot drop without slowing vcm, and 5 τ of settling at ss (14 µs) does not fit the cold start.

Prescaler reset opposed while its clock is high
   In the divider bench at tt, a prescaler copy on ck6 forced to state 11 showed 10 instead of 00 at the first clock edge after its reset fell. ck6 is high under kick, so each TSPC flop's output stage runs during the reset and opposes the reset devices, which only set the output nodes. In the top level the prescaler's clock follows ck0, which kick holds low, as the divider's own reset assumes, so the circuit was kept. The bench judges the reset state only on a copy whose clock is low when the reset falls, and the Gray count on every copy.

Clock buffer's input charge
   With the divider's new clock buffer at 3.0 and 2.0 µm (two thirds of divider_dummy's 3.9 and 2.6 µm), ck0 gave 11.57 fC on a rising 625 MHz edge at tt against the dummy's 13.38 fC, 13.5 % less, so phase 0 would have run early. The inverter's Miller charge does not make up for the narrower gates. At 3.5 and 2.3 µm the charge is within 0.5 % of the dummy's at tt, ss and ff on both edges.

Prescaler speed search
   The first speed search at tt ran the clock during the reset, so the first sample fell mid-swing and the search stopped at 1134 MHz. Driven from the phase buffer through a kit inverter, ck0 also lost its swing above 1.25 GHz at tt. The clock now starts after the reset and an inv_4 and inv_16 drive ck0 in that search, which runs outside CI.

Ladder unit
   A string of 19 res_high_po_2p85 units gave the 2/19 gap a mismatch sigma of 0.28 % (40 seeds, scratch deck). The res_high_po_5p73 units give 0.11 %, and vcm settles to 1 % of a 10 µA step in 71.2 ns against 68.6 ns before, from the wider units' capacitance.

False holdover in acquisition after the calibration
   In the logic bench's top_band_slow case (N = 28, band 7 at 0.80 of the target at vcm, lock at 1.046 V), holdover was raised with the reference running once the controller went from the gain measurement to acquisition. fb's falling edge landed within 70 ps of the reference edge while fb's period wobbled by about 40 ns, so one fb interval read no edge and the next read two edges as none, and the one-bit reference toggle took two misses in a row as a lost reference. The reference edges are now counted in two-bit Gray code, and out of lock the reference is lost only after two fb intervals in a row with no edge at all. Holdover is still left on odd counts only, so a reference that returns at twice its frequency is never taken back (wrong_fast).

Calibration window holding a cycle of the previous band
   The first vcm window, the search's final one, read 804 ring periods against 802.43 at the cold_n25 case, an error of 1.57 periods against the window row's one. The counts reach the reference domain through two synchroniser stages, so a window opened one cycle after a band change started a cycle of the previous band early. A window after a band change now opens three cycles after it, which costs 0.24 µs of the search. The worst window error is 0.79 ring periods.

Window counts beyond the counter at out-of-reach references
   The too_slow case, with its reference at about 5.5 MHz, held 2744 ring periods in a window, which wrapped the 11-bit count to 696. The counter covers 2047 periods, enough for 860 MHz at 25 MHz. That case judges cal_fail, which it still raises, and the testbench now logs calibration windows only with the reference within 10 % of 25 MHz.

Prescaler crossing over its time limit at the slow corner
   The flow first gave −0.203 ns of setup slack on the path from the prescaler's rise count to its first synchroniser stage, timed within one ring period (1.16 ns at 215 MHz). pre[1]'s clock tree (0.73 ns) and clock-to-output (0.81 ns) took 1.70 ns against 1.50 ns. The rise count is now read while pre[1] is low and its copy, made at the fall, while pre[1] is high, so the count read changed two ring periods before the state that selects it. The crossing is timed within two ring periods (2.33 ns) and has 0.94 ns of slack at the slow corner.

One preset buffer on vctrl and C1
   The first buffered preset drove vctrl and C1's node vz from one output. Moving C1 by the 0.19 V gap takes 19 pC at each psel edge, and its charging current through R1 turned the buffer's load from 104 pF into a few kΩ within the loop's band, so the loop settled with a slow tail: at ss vctrl was still 60 mV high when the second vcm window opened, 0.12 µs after psel fell (scratch deck). A second copy of ``preset_buf`` now holds vz at vcm through the whole preset, so C1 never moves with psel, and only vctrl and C2 follow the selected tap.

Gain error of the vctrl buffer
   With C1 held, the vctrl buffer sees R1 and the preset switch, about 9 kΩ, to a held node, and with L = 1 inputs and a 100 µA output stage its loop gain fell to about 330, so the gap read 0.57 % low at tt. L = 2 inputs and a 200 µA output stage give a loop gain near 850 and 0.23 % low.

Buffer slewing at ss
   With a W = 4 preset switch (about 4 kΩ at vB at ss) and a 12 µA input stage, vctrl was 60 mV above vcm when the second vcm window opened at ss, 125 °C, and the gap read 0.75 % low. The switch is now W = 12 (about 1 kΩ) and the input stage 24 µA, and the gap reads 0.20 % low at ss.

Turn-off kicks into the preset and the vcm tap
   When vc_rst fell, the buffer's first stage collapsed and its Miller capacitor lifted the output to 1.97 V, above vdd. Cutting the output device's source instead let it sink 200 µA for a few ns and dump that into the vcm tap (35 mV for about 50 ns), and its lvt device leaked 60 nA into the tap at ss, 125 °C. The Miller capacitor is now opened by a switch while the buffer is off, the output device is turned off at its gate, and the holds are long (L = 4). Each buffer draws under 2 nA when off at ss, 125 °C, and the vcm tap still moves by up to about 15 mV for about 100 ns when vc_rst falls, while the OTA is off and the integrator is in reset.

Icp·R1 over vdd following the process corner
   The pump unit is vcm over RUNIT, one res_high_po_0p35 of 85 µm, and the calibration needs R1 over RUNIT to hold at every corner. Icp·R1/vdd was +2.0 to +2.5 % at ss and −2.2 to −2.5 % at ff against tt (scratch deck on the schematics of commit 31c0a0f), because the kit's poly width moves with the transistor corner, which is 3.4 % of a 0.35 µm body and 0.8 % of R1's 1.41 µm one. RUNIT is now twelve res_high_po_1p41 units of 29.66 µm, R1's own width, and Icp·R1/vdd stays within −0.41 to +0.37 % of tt at every corner and temperature end (unit run of ``bench/pump_codes.toml`` on commit 6aa889e, schematics). The V-I loop's phase margin fell from 68 to 75° to 56.6 to 67.8° with the string's capacitance.

Short code hold in the preset run
   The preset run held each pump code for 300 ns, but the two smallest groups' gate bias settles through about 110 ns of RC, so every code that switches icp[1:0] read up to 9 % low at tt and alpha read 4.2 to 4.5 instead of 4.0. The model bench first took this for a fault of the pump's low bits, and comp_settling_margin read 32.96 µs at ss. The run now holds 1.2 µs wherever a step moves icp[1:0], and it measures code 0 and each bit alone, from which every code is summed, which costs 7 holds instead of 32. The pump itself gives every code within 0.15 % of its quarter units (pfd bench).

Lock point missed near the top of band 7
   At ss, −40 °C, N = 28, band 7 with the ring 5 % slow, the margin bench's local tuning guessed the lock at 1.33 V from vcm, where the band flattens, and its one recentring fell back to 0.88 V, so the bench stopped ("band 7 misses 737 MHz near 1.126 V"). The old table never placed a lock this high. The local tuning's centre is now held inside the control window and recentred up to twice.

Crossover set by the chord's middle
   The calibration first set the code from the chord from vcm to vB. The ring's gain falls by a fifth to a quarter from 0.75 to 1.1 V, and the lock lies near vcm on the middle bands but up to 1.8 gaps above it on an end band, so the chord read the gain at the lock 9.9 % low to 15.6 % high at the search's own lock points (ring bench) and the margin bench crossed at 0.822 MHz at ss, −40 °C, N = 28, band 7 with the ring 5 % slow, and at 1.461 MHz at ff, −40 °C, N = 20, where the code sat on its floor of 20 quarter units. The controller now uses the gain at the lock, which its own counts place at (W N − S/2) / (H − S/2) gaps above vcm, as G = chord (1 + κ/2) − κ (W N − S/2) with κ = 11/64, the code's floor is 16 quarter units, and K is 119. The model's crossover spread over tt, ss and ff, every N, window rounding and the ring 5 % either way went from 0.912 to 1.494 MHz to 1.089 to 1.322 MHz, and the margin bench's two cells cross at 1.109 and 1.220 MHz.

Chord against the gain at the lock points
   Over lock points from 0.6 to 1.1 V the ring bench's cal_chord_error row reads 22 to 50 % against 5 %, every worst at 0.6 V. The ring's gain peaks near 0.75 V and falls on both sides, so no correction linear in the lock's offset holds 5 % over that range, and the least worst is 20.4 % at κ = 2/64. At the lock points that the search reaches, G is within −3.0 to +6.9 % of the ring's gain. The row stays open in ``signoff/pending``.

Logic case at the bottom of the control window
   With K raised from 109 to 116 on the chord alone, the logic bench's relock_loss_low case (N = 20, locked at 0.62 V) let vctrl fall to 0.493 V in the 3.6 reference periods between the missing edge and gating, under the 0.5 V that the case holds. The case had 5 mV of margin at K = 109. With the gain at the lock, the case's part, whose lock lies below vcm, asks a lower code, and vctrl stays at 0.548 V (logic bench of the clean-clone run of commit b44ab18).

Restart in the window at vB over the cold-start budget
   A zero count in the calibration's window at vB kicks the ring again and runs the whole search again, so the logic bench's high_window_restart case locks at 16.52 µs, over the plan's 14.2 µs with a zero-count restart and the 15 µs of the stretch limit. A restart in the search locks at 14.24 µs. Not fixed: the restart could resume at the gain measurement on the band already found, or the 25 cycles of settling at vB, sized for the unbuffered preset, could be shortened now that the buffer settles in under 0.3 µs. It stays in ``signoff/pending``.

PFD bench out of its time in the crossings' queue
   ``make crossings`` starts all 28 of its runs at once, and they share the machine's core tokens. On the calibration's circuits the PFD bench, which now also steps both pumps through all 32 codes, ran out of its 10 minutes of wall time at ff, 125 °C and 1.71 V while it waited for tokens, and the crossings table refused the run. Run again alone, it took 50 s of CPU and met every row. Not changed: the sign-off's own runs take about a minute of wall time for it.

Idle draw of one code at 125 °C on the unfinished 5-bit pump
   On the work-in-progress 5-bit pump (tree of commit cfbba3a), the model bench's charge run at 125 °C gave −43.0 fC a cycle at code 15 with the edges together and no compensation charge, about 1.07 µA drawn from vctrl while the PFD was idle, and the forced cold start at that code never settled the compensation (comp_settling_codes at its 80 µs limit). Codes 12, 14 and 16 at 125 °C and code 15 at 27 °C gave under 1.1 fC. It was not traced on that tree. On the finished pump the main pump's net current at the null is 2.3 nA or less at the calibrated codes and comp_settling_codes settles in 26.1 µs or less at every corner (clean-clone run of commit b44ab18).
