Stohold datasheet
=================

Stohold multiplies a 25 MHz reference by N = 20 to 28 and delivers eight phases of 500 to 700 MHz (625 MHz at N = 25) to the samplers of four 2.5 Gb/s lanes. A leakage-compensation loop returns the charge that the loop filter loses, so the main pump no longer has to restore it each reference cycle. A controller on the reference clock calibrates the ring's band, measures that band's gain and sets the pump current from it and N, closes the loop and watches for a missing reference.

Status
------

The first release was cut on commit 94c1572, where ``signoff run signoff/stohold.toml --release`` and ``signoff run signoff/vco_ring.toml --release`` ended SIGNOFF PASS with all 49 rows met and the 3 planted faults caught. Since then the controller returns to holdover when the reference is lost during relock or acquisition, the PFD keeps the cut pulses at a missing edge out of the compensation pump, the phase spacing is judged at every corner with a budget on its spread, the ring's tail and the compensation OTA were made quieter for the receiver's timing budget, and the loop calibrates its own gain, which replaced the open-loop pump code table and took the crossover's spread from 0.65 to 1.50 MHz to 1.09 to 1.32 MHz and random jitter at tt from 14.0 ps, through 5.5 ps, to 5.04 ps. Every figure in the Performance table comes from the clean-clone run of ``.ci/run`` on commit b44ab18, where ``signoff run signoff/vco_ring.toml`` ended SIGNOFF PASS and ``signoff run signoff/stohold.toml`` ended SIGNOFF OPEN, with 67 of its 71 rows met at every corner and the 4 planted faults caught. The four open rows are listed in ``signoff/pending``. Three are budgets of the receiver's timing at tt, each missed after three recorded attempts: random jitter at 5.04 ps against 5 ps and the tail's share of it at 3.34 ps against 2.5 ps (see Random jitter), and the spread of the phase spacing at 9.19 ps against 6.4 ps (see Blocks). The fourth is the calibration's chord row, the calibration's gain against the ring's own at lock points from 0.6 to 1.1 V, which misses its 5 % by up to 50 % at 0.6 V (see Loop-gain calibration). The specification's phase spacing is also judged outside CI on 90 samples of a second draw of parts (``make phases-wide``, row ``phase_spacing_90``), where it misses: 8.49 ps in the worst sample against 8 ps, while the sign-off's 30 samples give 7.99 ps (see Blocks). This row is open in ``signoff/pending`` after three recorded attempts, so the limit holds on the sign-off's draw but not on every part. The loop locks on transistors at tt, ss and ff and at the four crossings of the specification's ranges. Two budgets of the design plan are not met, the spread of the loop-gain product and the main pump's net current at ss above 1.0 V, and the rows that they serve hold (see Plan budgets). Each table says whether a figure comes from the extracted ring, the schematics or the model.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - −40 to 125 °C
   * - Reference
     - 25 MHz, full-swing logic level
   * - Divide ratio N
     - 20 to 28
   * - Output
     - N × 25 MHz, eight phases 45° apart, each for four sampler clock inputs
   * - Bias reference ``iref``
     - 20 µA into the pin
   * - Leakage from the loop filter that the compensation returns
     - up to 2 µA (the OTA's output range), 1 µA in every bench

Every figure below was simulated at three corners: tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). The ring and PFD rows also run at both temperature ends of each corner's process and supply. Four crossings of these ranges (ss at −40 °C, ff at 125 °C and 1.71 V, and each process with its passives at the other corner) were run once outside CI (see Crossings).

Pins of the top level
---------------------

The top level is the subcircuit ``stohold`` in ``spice/stohold.spice``. Its logic inputs are the controller's outputs, and they are static in lock.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``ref``
     - in
     - 25 MHz reference
   * - ``n[4:0]``
     - in
     - Divide ratio, binary
   * - ``band[2:0]``
     - in
     - Capacitor bank code of the ring; frequency rises with the code
   * - ``icp[4:0]``
     - in
     - Main pump current, 16 + code quarter units of vcm over the bias block's RUNIT (2.5 µA at tt, so 40 to 117.5 µA); the compensation pump follows at a quarter
   * - ``ring_en``
     - in
     - Ring bias enable
   * - ``kick``
     - in
     - Ring start preset (p0 low, p4 high); also sets every divider flip-flop to its start state
   * - ``pfd_en``, ``comp_en``, ``ota_en``
     - in
     - PFD, compensation pump and OTA enables
   * - ``lim``
     - in
     - Cuts any pump pulse at 2 to 5 ns while high (in lock), and holds the compensation pump off once one output has been on alone for about 1 ns; cut 2.32 to 4.25 ns, and the hold at least 1.01 ns at ff, 1.33 ns at tt and 1.73 ns at ss, in the PFD bench of the clean-clone run of commit 3cfa662 (schematic)
   * - ``comp_rst``, ``vc_rst``
     - in
     - Integrator reset to vcm, and vctrl preset to the level that ``psel`` selects, with C1 held at vcm
   * - ``psel``
     - in
     - Preset level while ``vc_rst`` is high: vcm = 9/19 of vdd when low, vB = 11/19 of vdd when high
   * - ``iref``
     - in
     - 20 µA bias reference
   * - ``ck0`` to ``ck7``
     - out
     - Eight phases, 45° apart, each for four sampler clock inputs
   * - ``pre[1:0]``
     - out
     - Prescaler state, the ring divided by 4 in Gray code, for the controller's gain count
   * - ``fb``, ``vctrl``, ``vcl``
     - out
     - Divided clock, control voltage and integrator voltage, for observation
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V and ground

Controller
----------

``stohold_ctrl`` (``rtl/stohold_ctrl.sv``) runs on the reference clock, and its holdover detector on the divided clock. It has no registers that a user writes: the divide ratio ``n[4:0]`` is its only setting, read once after reset, and the pump code comes from its own measurement of the band's gain (see Loop-gain calibration). Change ``n`` with ``rst_n`` low.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk_ref``, ``clk_fb``
     - in
     - Reference, divided clock (the core's ``fb``)
   * - ``rst_n``
     - in
     - Reset (active low). Hold it low for at least 100 µs after vdd and iref reach their levels (see the cold start below)
   * - ``n[4:0]``
     - in
     - Divide ratio, 20 to 28
   * - ``pre[1:0]``
     - in
     - Prescaler state; both edges of ``pre[1]`` clock the ring count
   * - ``band[2:0]``
     - out
     - Capacitor bank code, found by the band search and frozen in holdover
   * - ``icp[4:0]``
     - out
     - Main pump code, set by the calibration
   * - ``psel``
     - out
     - Preset at vB, high for the calibration's window at vB
   * - ``ring_en``, ``kick``
     - out
     - Ring bias enable, and the ring start preset for one reference cycle after it
   * - ``pfd_en``, ``comp_en``, ``ota_en``
     - out
     - PFD, compensation pump and OTA enables
   * - ``lim``
     - out
     - PFD pulse limit, high with ``lock``
   * - ``comp_rst``, ``vc_rst``
     - out
     - Integrator reset and vctrl preset, both to vcm
   * - ``lock``, ``holdover``, ``cal_fail``
     - out
     - Status

Hold ``rst_n`` low for at least 100 µs after vdd and iref reach their levels, because the tail's bias settles only while ``ring_en`` is low: its bypass switches hold the sinks' common gate and the fixed part's gate on their references then, while vref, the tail's 9/19 reference, is not bypassed and settles over tens of microseconds. A reset released sooner can end in ``cal_fail``, and one released just after a fast supply ramp does, or it can calibrate band and code on a tail that is still settling. In a transient of the bias block and the tail alone from a 0.1 µs ramp of vdd and iref, with ``ring_en`` low until it rises at a chosen time, vctrl at vcm and 830 Ω on vtail, the tail gave no current 0.3 µs after ``ring_en`` rose at 5 µs or earlier at any corner, was 17 % off its settled current at 20 µs, 1.4 % off at 50 µs and within 0.03 % at 100 µs, at tt, ss and ff at −40 and 125 °C (a scratch run outside CI of the bias block and tail of commit 4b938d5, schematics, 0.3, 1 and 1.5 µs after ``ring_en`` rises, against a start with ``ring_en`` low for 500 µs).

A cold start takes the steps below, counted in reference cycles of 40 ns from the release of ``rst_n``:

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
     - What the controller does
   * - Reset release
     - 2
     - ``comp_rst`` and ``vc_rst`` high, so the integrator and vctrl sit at vcm; everything else low; band 4
   * - Ratio check
     - 1
     - ``cal_fail`` and no lock if ``n`` lies outside 20 to 28
   * - Kick
     - 1
     - ``ring_en`` and ``kick`` high
   * - Settle
     - 8
     - ``kick`` low, the ring runs at vcm
   * - Band search
     - 4 × 32 + 3
     - One window of W = 32 reference cycles for each band bit from the top down, and a fourth on the final band. A bit is kept while the window counts at most floor(W √s) = 33 divided-clock edges (s = 1.09), so the search ends on the nearest band. A count of zero kicks the ring once more.
   * - Gain measurement
     - 25 + 32 + 3 + 32
     - The final band's window is also the first ring count at vcm. ``psel`` high, 25 cycles of settling and a window at vB, then ``psel`` low, 3 cycles and a second window at vcm. Each window counts whole ring periods through the prescaler. A count of zero kicks the ring once more.
   * - Code
     - 9
     - The code from the counts (see Loop-gain calibration), one quotient bit a cycle
   * - Acquisition
     - 64 or more
     - ``icp`` from the calibration, ``vc_rst`` low, ``pfd_en`` high after an fb falling edge. Windows of 32 cycles until two in a row count W ± 1, at most 16.
   * - Lock
     - 
     - ``comp_rst`` low, ``comp_en``, ``ota_en``, ``lock`` and ``lim`` high

So a cold start locks about 315 reference cycles (12.6 µs) after reset at the earliest, which the model gives at every corner (cold_start row, 15 µs at most; model bench of the clean-clone run of commit b44ab18). A zero count in the search or the gain measurement costs a second kick and the windows after it: the logic bench's part whose first kick fails locks at 14.24 µs, and one whose count at vB is zero locks at 16.52 µs, over the plan's budget (see Plan budgets). The final band's window raises ``cal_fail`` when its count lies more than ceil(W (√s − 1)) + 1 = 3 from W, except for a short count on band 7 or a long count on band 0: a slow or fast part can still reach its frequency within vctrl's range there, so the controller goes on to acquisition and raises ``cal_fail`` only if 16 windows pass without a match. A reference beyond the reach of band 0 or band 7 is flagged that way.

After the band search the controller closes the loop and watches the reference. Every state below keeps the band that the search found.

.. list-table::
   :header-rows: 1

   * - State
     - Outputs
     - Next state
   * - ACQUIRE
     - ``pfd_en`` high, ``comp_en`` and ``ota_en`` low, integrator held at vcm
     - LOCKED when two windows in a row count W ± 1, HOLD when the reference is lost, FAIL when the budget runs out
   * - LOCKED
     - ``pfd_en``, ``comp_en``, ``ota_en``, ``lock`` and ``lim`` high
     - HOLD when the reference is lost
   * - HOLD
     - ``pfd_en``, ``comp_en``, ``lock`` and ``lim`` low, ``ota_en`` as before, ``holdover`` high
     - After 32 reference edges with no loss between them, ACQUIRE if the loop has not locked since reset and RELOCK otherwise. FAIL or TIMEOUT when the budget runs out
   * - RELOCK
     - ``pfd_en`` and ``ota_en`` high, ``comp_en``, ``lock`` and ``lim`` low
     - LOCKED when two windows in a row count W ± 1, HOLD when the reference is lost, TIMEOUT when the budget runs out
   * - TIMEOUT
     - ``pfd_en``, ``comp_en`` and ``lock`` low, ``ota_en``, ``holdover`` and ``cal_fail`` high, ring running
     - None until reset
   * - FAIL
     - ``ring_en``, ``pfd_en`` and ``lock`` low, ``vc_rst`` and ``cal_fail`` high
     - None until reset

In lock, each reference edge steps a two-bit Gray count that fb's falling edge samples. The first fb falling edge that finds no new reference edge drops ``pfd_en``, ``comp_en``, ``lock`` and ``lim`` at once and raises ``holdover``. The band stays frozen and ``ota_en`` stays high, because the OTA goes on returning the leakage while the pumps are off. The divided-clock counter is Gray-coded and crosses to the reference clock through two flip-flops.

In ACQUIRE and RELOCK, fb can lie at any phase of the reference, so the count is first registered on fb, and the reference counts as lost when two fb falling edges in a row bring no edge at all. A count rather than a toggle is needed because fb's falling edge can land on a reference edge in acquisition, and a toggle then reads one interval with no edge and the next with two as two misses. Holdover is left on an odd count alone, so a reference that returns at twice its frequency is never taken back. This rule never fires while fb runs between a third of and twice the reference frequency, and it gates the pumps within four fb periods of the last reference edge. Until then the main pump's dn runs uncut (``lim`` is low out of lock), so vctrl ends about 0.1 V below its lock point. A part locked near the bottom of the control window can therefore end below 0.5 V after a second loss, and relock then starts from there.

Acquisition and relock share a budget of 16 windows of 32 reference cycles, counted from the start of acquisition or from the loss of lock and running on through any holdover while reference edges arrive. If it runs out before the first lock since reset, the ring stops and ``cal_fail`` is asserted (FAIL). If it runs out after a lock, the controller enters TIMEOUT and the ring runs on at the vctrl that relock left, which is a rail when the reference cannot be reached. A reference that the loss rule never accepts, for example one at twice the nominal frequency, keeps the controller in HOLD until the same budget runs out. To restart after ``cal_fail``, pull ``rst_n`` low. ``holdover`` is low while the ring is off.

The self-checking testbench runs these cases around the real-number model at tt (logic bench of the clean-clone run of commit b44ab18, RTL around the model):

.. list-table::
   :header-rows: 1

   * - Case
     - Pumps gated after the missing edge
     - vctrl
   * - Single missing edge in lock (N = 20 and 25)
     - 0.52 reference periods at most
     - holds, and the loop relocks without a new search
   * - Second loss during relock, N = 25
     - 3.66 reference periods
     - 0.845 V at lock, 0.751 V after gating
   * - Second loss during relock, N = 20, part locked at 0.617 V
     - 3.50 reference periods
     - 0.548 V after gating
   * - Loss during acquisition
     - 3.42 reference periods
     - 0.748 V after gating, lock again at 0.844 V
   * - Reference back at a lower frequency, through RELOCK
     - ``cal_fail`` 34.3 µs after the return (TIMEOUT)
     - 0.000 V
   * - Reference back at twice the frequency, from HOLD
     - ``cal_fail`` 10.3 µs after the return (TIMEOUT)
     - 0.750 V

The calibration's own cases lock every cold start at 12.52 µs, set the top code 31 on a ring whose gain is 0.40 of the model's and code 0 on one of twice its gain, restart the ring once on a zero count in the search (14.24 µs) or in the window at vB (16.52 µs), and raise ``cal_fail`` on a dead prescaler and on a gain that falls with vctrl. Every one of the 76 calibration windows logged lies within 0.70 ring period of W f / fref, and each of the 24 codes logged is the one that its counts give.

To run the PLL without its compensation, hold ``comp_en`` and ``ota_en`` low at the core's pins whatever the controller drives (see What the compensation buys).

Performance
-----------

The table below holds every row of the sign-off at every corner, with its limit, the least margin over the corners and what made it. Loop, holdover, spur, ring, phases, search, divider, jitter and margin figures are simulated with the extracted netlist of the drawn ring, its parallel fingers merged, and the schematics of the other blocks. Model figures come from the real-number model and the linear loop model, with parameters measured in the same way at the same corner, each the worst over the N that it covers. The PFD rows come from schematics alone, the logic rows from the controller's RTL around the model, and the flow rows from the controller's layout by the stock flow.

.. include:: rows.rst

Other figures of the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - Band and pump code (quarter units) at N = 25, the model's cold start
     - 6, 9 (25)
     - 6, 20 (36)
     - 6, 2 (18)
     - model bench
   * - Band and pump code at N = 25 on the transistor ring's own counts
     - 6, 9 (25)
     - 6, 21 (37)
     - 6, 2 (18)
     - jitter bench
   * - Main pump's net current with the compensation pump nulled, worst code that the calibration sets
     - 0.08 nA
     - 2.3 nA
     - 0.49 nA
     - model bench block runs, schematic
   * - PFD reset overlap, least and most over both temperature ends
     - 199 to 205 ps
     - 253 to 272 ps
     - 160 to 165 ps
     - PFD bench, schematic
   * - Pumps' on-time through the real PFD at the lock's code, N = 25
     - 209.7 ps
     - 264.5 ps
     - 166.7 ps
     - jitter bench
   * - Crossover of the loop at N = 25
     - 1.22 MHz
     - 1.22 MHz
     - 1.26 MHz
     - jitter bench, block runs through the linear model
   * - OTA's Gcl and the compensation zero Gcl / (2π α Ccl)
     - 9.0 µS, 29.8 kHz
     - 7.5 µS, 22.1 kHz
     - 10.5 µS, 39.4 kHz
     - jitter and model benches, schematic

The controller's bench around the model runs on the typical parameters that the model bench measured at tt for N = 25 at the calibrated code (``model/params_tt.json``, from the model bench on commit ff3979b, whose circuits are those of commit b44ab18). It passes all of its cases with no failure and no unknown output after reset, flags a reference too slow and one too fast for any band through acquisition (the slow one below band 0 with vctrl at ground, because the model's band tables run on in a straight line below the control window), locks a part whose top band is short or whose bottom band is long at vcm, gates the pumps within 0.52 reference periods of a missing edge in lock, gates them again when the reference is lost during relock or acquisition, flags a reference that returns at the wrong frequency, and relocks (logic bench of the clean-clone run of commit b44ab18).

The controller goes through the stock OpenROAD flow on sky130hd with both kit views (slow at 100 °C and 1.60 V, fast at −40 °C and 1.95 V) and a 5 % derate. clk_pre, on ``pre[1]``, is timed at 215 MHz, the prescaler's rate at the top band with vctrl at the supply, and every path from it into the reference domain within two ring periods. Its worst setup slack is 0.161 ns at the slow view, on the prescaler clock's reset recovery, and its worst hold slack 0.109 ns at the fast view (clean-clone run of commit b44ab18), with no routing or antenna violation. clk_ref, clk_fb and clk_pre are asynchronous to each other, so the holdover detector's direct comparison of the reference count at fb's falling edge is not timed by the flow. It relies on the divider's duty keeping that edge clear of the reference edge in lock.

Crossings
---------

Each block's shortest bench also ran once, outside CI, at four crossings of the specification's ranges: ss at 1.71 V and −40 °C, ff at 1.71 V and 125 °C, and ff and ss with their resistors and capacitors at the other process's corner (``make crossings``, the Crossings document). In the run on commit e5c363c, whose circuits are those of the clean-clone run of commit b44ab18, every row of the PFD, ring, divider, holdover, spur, model and loop benches held at all four but the calibration's chord row, which misses there as at the corners (21.4 to 36.0 % against 5 %), and the loop locked at each. The least margins were a static phase error of 14.4 ps (ff at 125 °C), a reference spur of −46.1 dBc (ff at 125 °C), a holdover drift of 0.21 % (ss, passives low), a calibrated crossover of 1.35 MHz at most with 55.4° or more, a compensation ratio of 34.3 (ss, passives low), compensation settling in 25.2 µs (ff, passives high), a supply pushing of 51.5 MHz/V (ss at −40 °C), a power of 18.7 mW (ff, passives high) and a PFD overlap of 171 to 272 ps. The run took 6,291 s of CPU. In its first pass the PFD bench at ff, 125 °C and 1.71 V ran out of its 10 minutes of wall time while it waited for core tokens behind the other 27 runs, and it was run again alone (50 s of CPU). On the pump code table (commit 72df2ea) the crossover at the crossings was 0.80 to 1.17 MHz. The first run of the crossings, on the release's circuits, found three faults, each mended before its run: the PFD's overlap at ss and −40 °C (321 ps), a flip-flop set by a solver step in the settling run at ff with high passives, and the divider bench's clock ranges.

Plan budgets
------------

Four budgets of the design plan bound figures that no row of the specification judges directly.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - Design
     - Status
   * - Main pump's net current with the compensation pump nulled
     - 5 nA or less
     - 0.08 to 2.3 nA at the codes that the calibration sets at the lock points (model bench of the clean-clone run of commit b44ab18, schematic); at ss up to 3.1 nA at vctrl 0.6 V and −7.5 nA at 1.1 V, where codes 21 and up exceed 5 nA (``signoff sim bench/pump_codes.toml codes`` on commit 89b618f, outside CI)
     - met at the lock points, not met at ss above about 1.0 V, listed in ``signoff/pending``
   * - PFD reset overlap at every corner and temperature
     - 150 to 300 ps
     - 160 to 272 ps over every corner's temperature ends (PFD bench of the clean-clone run of commit b44ab18, schematic), 175 to 278 ps at the crossings (``make crossings`` on commit 5c79a33, before the 16-cell pump floor)
     - met since the reset delay's load became a MOS gate (design failures, PFD and divider)
   * - Spread of Icp·Kvco/N about 100 µA × 260 MHz/V / 25
     - ±20 %
     - 0.885 to 1.427 of the plan's product at the calibrated codes over every corner, both temperature ends, N = 20 to 28, every window's count rounded either way and the ring 5 % faster and slower (model bench of the clean-clone run of commit b44ab18); 0.49 to 1.65 with the old pump code table
     - not met, listed in ``signoff/pending``; the calibration holds the crossover, which the product was budgeted for
   * - Cold start with a zero-count restart
     - 14.2 µs (stretch limit 15 µs)
     - 14.24 µs with the restart in the search, 16.52 µs with the restart in the window at vB, which runs the search again (logic bench of the clean-clone run of commit b44ab18); 12.58 µs without a restart (cold_start row)
     - not met for a restart at vB, listed in ``signoff/pending``

The calibration holds Icp·Kvco·R1/N, which sets the crossover, rather than Icp·Kvco/N. R1 runs about 10 to 15 % high at ss and low at ff, so the product spreads from 0.885 (ss) to 1.427 (ff) of the plan's figure while the crossover stays within 1.089 to 1.322 MHz with 55.6° or more (see Loop-gain calibration). The old pump code table, one code per (N, band) entry for every temperature of every corner, spread the product from 0.49 to 1.65 and the crossover from 0.654 to 1.498 MHz. At the crossings the calibration's worst crossover is 1.35 MHz with 55.4° or more (``make crossings`` on commit e5c363c), where the table gave 0.80 to 1.17 MHz (commit 72df2ea).

Loop-gain calibration
---------------------

After the band search the controller measures the gain of the band that it found and sets the main pump's code from it, so the crossover stays near 1.2 MHz whatever the ring's corner, temperature, mismatch or extraction.

While ``vc_rst`` is high, ``preset_buf`` holds vctrl at one of two taps of a 19-unit res_high_po ladder in the bias block: vcm = 9/19 of vdd with ``psel`` low and vB = 11/19 of vdd with ``psel`` high, 0.180 to 0.199 V apart over the supply range. The buffer's input is switched between the taps, so its offset is common to both levels and cancels in their difference, and a second copy holds C1 at vcm throughout, so only C2 follows ``psel``. vctrl settles to 0.1 % of the gap within 110 to 290 ns of a ``psel`` edge (scratch transistor decks of the schematics on commit c116a91). The ring is counted through the ``prescaler``, a TSPC divide-by-4 clocked by the divider's own input buffer, so the eight phases keep equal loads. The controller counts both edges of ``pre[1]`` and reads the two Gray-coded state bits at both ends of each window, so a window of 32 reference cycles resolves one ring period out of about 800.

The controller takes three windows: the search's final one at vcm, one at vB after 25 cycles of settling, and a second one at vcm 3 cycles after ``psel`` falls. The two vcm counts are summed, which cancels the slow drift of the tail's filtered bias. From the counts it forms:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - H
     - Ring periods in the window at vB
   * - S
     - Ring periods in both windows at vcm
   * - Chord Δ
     - H − S/2, 109 at tt for N = 25 on band 6 (802, 911 and 802 counted, jitter bench of the clean-clone run of commit b44ab18, extracted ring)
   * - Lock offset
     - (W N − S/2) / Δ gaps above vcm, W = 32
   * - Gain at the lock, G
     - Δ (1 + κ/2) − κ (W N − S/2), κ = 11/64
   * - Code
     - q = round(K N / G), K = 119, clamped to 16 to 47 quarter units; ``icp`` = q − 16

The ring's gain falls by a fifth to a quarter from 0.75 to 1.1 V, where the tail loses headroom, and the chord reads it halfway between the taps. The lock lies near vcm on the middle bands and up to 1.8 gaps above it on band 7 when that band is short at vcm, so the chord alone read the gain at the lock 9.9 % low to 15.6 % high at the search's own lock points (ring bench on commit c116a91, extracted ring). G extends the chord to the lock's offset, which the counts already hold, and needs no second division. The code is formed by a restoring divider, one quotient bit a cycle. A zero count kicks the ring once more, and a G that is not positive raises ``cal_fail``.

The pump's unit is vcm over RUNIT, twelve res_high_po units of R1's own width, and the gap is 2/19 of vdd, so the crossover goes as q G R1 / (RUNIT N) and depends on neither the supply nor the resistor's corner. RUNIT gives 2.5 µA a quarter unit at tt, 1.98 µA at ss and 3.14 µA at ff, and every code's current lies within 0.15 % of its quarter units, with the compensation pump's ratio within 0.51 % over all 32 codes (pfd bench of the clean-clone run of commit b44ab18, schematic). K centres the crossover over tt, ss and ff (``python3 model/loop.py centre`` on the model bench's points files).

Crossover and phase margin from the model bench, with the real controller calibrating the model's ring at N = 20, 25 and 28 and the band search's counts read either way, the ring as simulated and 5 % slow and fast (two sigma of mismatch), and the linear loop at every band and code that these readings reach, against the pump code table that the calibration replaced (model bench of the clean-clone run of ``.ci/run`` on commit b44ab18, model on the extracted ring and the schematics):

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Points
     - Crossover
     - Least phase margin
     - Codes (q − 16)
   * - tt
     - −40 °C
     - 15
     - 1.181 to 1.322 MHz
     - 56.2°
     - 3 to 15
   * - tt
     - 27 °C
     - 19
     - 1.154 to 1.304 MHz
     - 56.4°
     - 6 to 16
   * - tt
     - 125 °C
     - 26
     - 1.137 to 1.271 MHz
     - 56.6°
     - 11 to 21
   * - ss
     - −40 °C
     - 17
     - 1.089 to 1.286 MHz
     - 55.8°
     - 4 to 26
   * - ss
     - 125 °C
     - 22
     - 1.119 to 1.262 MHz
     - 55.6°
     - 15 to 31
   * - ff
     - −40 °C
     - 16
     - 1.203 to 1.307 MHz
     - 55.7°
     - 0 to 7
   * - ff
     - 125 °C
     - 23
     - 1.128 to 1.289 MHz
     - 56.3°
     - 5 to 13
   * - All, with the calibration
     - 
     - 138
     - 1.089 to 1.322 MHz (rows: 0.96 to 1.44)
     - 55.6° (row: 54°)
     - 0 to 31
   * - All, with the old pump code table
     - 
     - 
     - 0.654 to 1.498 MHz
     - 55.2°
     - 0 and 1 of 8

The old table's crossover spread over 0.654 to 1.498 MHz with 55.2° or more (``make icp-table`` on commit ab4e3fe, model; the target left with the table). Its codes were one per (N, band) entry for every temperature of every corner, and it used only two of its eight codes.

The margin bench runs the linear loop on transistor block runs at the calibration's two hardest points, with the code that the calibration gives there: at ss, −40 °C, N = 28 on band 7 with the ring 5 % slow, where the lock lies near 1.16 V and the gain there is 81 ring periods a window against the chord's 104, the code is q = 41 and the crossover 1.109 MHz with 57.6°, and at ff, −40 °C, N = 20 on band 2 with the ring 5 % fast, where the code sits on its floor of 16 quarter units (16.09 asked), 1.220 MHz with 55.9°. The review's case, ff, 27 °C, N = 26 on band 6, gives 1.242 MHz with 56.1° at q = 21 (margin bench of the same run, extracted ring with schematics). With the chord alone and the floor at 20 quarter units, the first two gave 0.822 and 1.461 MHz. The other rows of the calibration are the ring bench's preset gap, the error of the gap that the ring sees with the controller's timing (0.21 to 0.29 % low at every corner at −40, 27 and 125 °C against 1 %), the prescaler's count at the top band with vctrl at the supply (no error at any corner or temperature end, divider bench), the logic bench's window row (every window within 0.70 ring period of W f / fref), and the compensation's settling at the lowest and highest code that the calibration picks (18.9 µs at ff, 22.9 µs at tt and 26.1 µs at ss against 40 µs, model).

The ring bench's chord row compares G with the band's own gain at every lock point from 0.6 to 1.1 V, and it is not met: 31.9 % at tt, 26.3 % at ss and 50.5 % at ff at −40 °C, and 26.2, 21.9 and 33.9 % at 125 °C against 5 %, every worst at 0.6 V. The ring's gain peaks near 0.75 V and falls on both sides, so a correction linear in the lock's offset cannot hold 5 % over the whole range. At the lock points that the search reaches, G lies within −3.0 to +6.9 % of the band's gain, where the chord alone gave −9.9 to +15.6 % (ring bench of the same run). The row stands in ``signoff/pending``. A tuning curve whose gain holds within 5 % over 0.6 to 1.1 V, or windows at taps on both sides of the predicted lock, would close it.

Holdover drift
--------------

When the reference stops, fb arrives with no reference edge, and the PFD's pulse limit cuts the dn pulse after 2.3 to 4.3 ns. The main pump takes the whole cut pulse, which gives the step at gating. The compensation pump takes only its first part, because the PFD holds the pump's enable low (its ``long_n`` output, gated with ``comp_en`` in the core) once one output has been on alone for 1.0 ns at ff, 1.3 to 1.4 ns at tt and 1.7 to 2.0 ns at ss, while ``lim`` is high. One output runs alone for at most 0.5 ns after the loop bench's phase step, and the hold never acts there (``pfd_hold_clean``), so it leaves locked operation unchanged. The controller then gates both pumps at fb's next falling edge, half a reference period after the missing edge, which the holdover bench replays.

The charge that reaches the integrator moves vcl by −1.91 mV at tt, −2.51 mV at ss and −1.45 mV at ff before gating. In holdover the OTA keeps returning the current that vcl sets, so it falls 18.1 nA (tt), 19.5 nA (ss) and 16.5 nA (ff) short of the leakage. This shortfall on C1 and C2, not the leakage itself, sets the drift. The drift over 10 µs is 0.15 % at tt, 0.11 % at ss and 0.20 % at ff, against the limit of 1 % (holdover bench of the clean-clone run of commit b44ab18, extracted ring with schematics, at the calibrated codes of 25, 37 and 18 quarter units). On the old table's codes the drift was 0.13, 0.07 and 0.26 % (clean-clone run of commit 4e803c7). Before the compensation hold, with two cut pulses let through, vcl fell 5.1 to 5.8 mV and the drift was 0.22 to 0.74 % (release run).

Holdover and spur away from the corners' own lock points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The highest Icp·Kvco/N that the calibration sets is at its floor, at ff, −40 °C, N = 20 on band 2 with the ring 5 % fast, where the margin bench's highest-crossover row runs. The holdover and spur benches were run once there, outside CI, with the lock point's N, band and ring scale as bench parameters (extracted ring, schematics of the other blocks, on commit ff3979b, whose circuits are those of commit b44ab18):

.. list-table::
   :header-rows: 1

   * - Point
     - Band, code, gain
     - Holdover drift
     - Step at gating
     - vcl step
     - Reference spur
   * - ff, −40 °C, N = 20, ring 5 % fast
     - 2, 0 (16 quarter units), 548 MHz/V
     - 0.24 %
     - 0.17 %
     - −1.36 mV
     - −47.8 dBc

The commands were ``signoff sim signoff/stohold.toml holdover --corner ff --at temp=-40 --at ratio=20 --at band=2 --at ring=1.05`` and the same with ``spur``. On the old pump code table the highest product was at ff, −40 °C, N = 24 on band 5 with the ring 5 % fast, where the same benches gave 0.30 % and −43.0 dBc (commit 72df2ea).

What the compensation buys
--------------------------

A loop whose compensation is off runs on its main pump alone: to use the PLL that way, hold ``comp_en`` and ``ota_en`` low at the core's pins, whatever the controller drives. The main pump then returns the leakage itself in every reference cycle, so fb settles late by about the leakage over the pump current times the reference period (1 µA on 59.9 µA at tt, code 1: 668 ps), and the filter's voltage saws at 25 MHz.

``make comp-off`` (outside CI, 4,254 s of CPU and about 5 minutes on 8 cores) runs three benches at tt, ss and ff with 1 µA of leakage, once with ``comp_en`` and ``ota_en`` high and once with both low, and at ss with the compensation on at 0, 1 and 2 µA, the end of the OTA's ±2 µA output range. ``bench/comp_table.py`` prints the tables below from the runs' logs. Every figure comes from that run on commit f8e6d02, whose circuits and benches are those of the release run, on the pump code table of that release, with the extracted ring and the schematics of the other blocks (it has not been run on the calibration):

- the loop bench's settling run alone (``bench/loop.py settle``): the same presets and 0.5 ns phase step as the loop bench, so with the compensation on it repeats the loop bench's own run and figures. With it off, the loop settles to its own static phase error. "Within 5 ps from" is the first reference edge after which the error stays within 5 ps (1 % of the step) of its settled value, counted from the start of the run;
- the spur bench, with fb late by the main pump's own lock when the compensation is off, where the main pump's charge per cycle, read through the real PFD with the edges together and grown at its up current, equals the leakage's; a lock a little off that lag leaves a slow ramp of vctrl, which the bench removes before it reads the 25 MHz tone (tt: +0.11 mV/µs);
- the holdover bench, from the same lock with the compensation off, and with the OTA's output open throughout (``ota_en`` low), so nothing returns the leakage in holdover.

Compensation on against off, 1 µA of leakage, N = 25 (signed static phase error: positive when fb lags):

.. list-table::
   :header-rows: 1

   * - Corner
     - Compensation
     - Leakage (µA)
     - Static phase error (ps)
     - Within 5 ps from (µs)
     - Reference spur (dBc)
     - Holdover drift (%)
     - Step at gating (%)
   * - tt
     - on
     - 1.004
     - +5.3
     - 1.78
     - -45.8
     - 0.409
     - 0.305
   * - tt
     - off
     - 1.004
     - +676.5
     - 2.14
     - -32.8
     - 7.245
     - 0.960
   * - ss
     - on
     - 1.003
     - +24.2
     - 2.10
     - -53.5
     - 0.218
     - 0.203
   * - ss
     - off
     - 1.003
     - +857.8
     - 3.38
     - -35.9
     - 4.748
     - 0.758
   * - ff
     - on
     - 1.007
     - -11.7
     - 1.30
     - -42.1
     - 0.737
     - 0.448
   * - ff
     - off
     - 1.007
     - +532.2
     - 1.62
     - -29.5
     - 10.882
     - 1.214
   * - Limit
     - 
     - 
     - ≤ 100
     - 
     - ≤ −35
     - < 1
     - reported

The limits are the specification's, with the compensation on. With it off, the static phase error misses its limit at every corner (532 to 858 ps against 100 ps), the holdover drift misses at every corner (4.7 to 10.9 % against 1 %), and the reference spur misses at ff (−29.5 dBc) and holds by 0.9 dB at ss. The loop still settles at every corner, 0.3 to 1.3 µs later than with the compensation on, because its phase has to travel from 0.5 ns early to the late lock.

Leakage at ss with the compensation on, N = 25:

.. list-table::
   :header-rows: 1

   * - Corner
     - Compensation
     - Leakage (µA)
     - Static phase error (ps)
     - Within 5 ps from (µs)
     - Reference spur (dBc)
     - Holdover drift (%)
     - Step at gating (%)
   * - ss
     - on
     - 0.000
     - +24.2
     - 2.10
     - -53.5
     - 0.219
     - 0.203
   * - ss
     - on
     - 1.003
     - +24.2
     - 2.10
     - -53.5
     - 0.218
     - 0.203
   * - ss
     - on
     - 2.000
     - +24.1
     - 2.10
     - -53.5
     - 0.217
     - 0.203
   * - Limit
     - 
     - 
     - ≤ 100
     - 
     - ≤ −35
     - < 1
     - reported

The OTA returns the leakage at each of the three, so the static phase error, spur and drift stay where they are from 0 to 2 µA: at ss the static phase error comes mostly from the compensation pump's null, where fb lags by 41 ps in the spur bench's charge runs, and the holdover drift of 0.22 % is the same with no leakage at all. That bench let two cut pulses into the compensation pump, and the vcl step that they left, not the leakage, set the drift (see Holdover drift). Across the sweep, vcl moves from 0.810 to 1.037 V.

Tail headroom and supply pushing
--------------------------------

The ring bench finds the band that the search picks for N = 20 and 28 and the vctrl where that band runs at N × 25 MHz, steps vdd down by 30 mV with a 0.5 ns edge 20 ns after the kick, and compares the frequency over 30 ns after the step with a run without the step over the same time. A 25 MHz ripple passes the same paths, so 5 mV of it at 60 MHz/V would give about −44 dBc. The table comes from the ring bench of the clean-clone run of commit 4e803c7, on the extracted ring with the tail's schematic, and the clean-clone run of commit b44ab18 gives the same figures. The least headroom is at ss, −40 °C, N = 28, where both tail devices stay saturated (MT 179 mV against 120 mV of Vdsat, MC 135 mV against 124 mV) and the pushing is highest. There the quieter tail pushes by 51.5 MHz/V, against 41.7 MHz/V on the first cascoded tail (clean-clone run of commit 364ea25), although the tail alone moves its current by about the same 6 µA for the step with vtail held (scratch run). The rise has not been traced further.

.. list-table::
   :header-rows: 1

   * - Corner
     - N = 20: band, vctrl
     - vdd − vtail
     - Pushing
     - N = 28: band, vctrl
     - vdd − vtail
     - Output device Vds / Vdsat
     - Pushing
   * - tt, −40 °C
     - 4, 0.824 V
     - 537 mV
     - −9.1 MHz/V
     - 7, 1.010 V
     - 483 mV
     - 190 / 114 mV
     - −20.4 MHz/V
   * - tt, 125 °C
     - 1, 0.842 V
     - 647 mV
     - −7.8 MHz/V
     - 7, 0.864 V
     - 631 mV
     - 271 / 138 mV
     - −17.7 MHz/V
   * - ss, −40 °C
     - 5, 0.809 V
     - 384 mV
     - −6.2 MHz/V
     - 7, 1.075 V
     - 317 mV
     - 179 / 120 mV
     - +51.5 MHz/V
   * - ss, 125 °C
     - 3, 0.772 V
     - 508 mV
     - −7.6 MHz/V
     - 7, 0.919 V
     - 458 mV
     - 261 / 146 mV
     - −2.7 MHz/V
   * - ff, −40 °C
     - 2, 0.884 V
     - 677 mV
     - −15.0 MHz/V
     - 7, 0.963 V
     - 647 mV
     - 196 / 107 mV
     - −25.6 MHz/V
   * - ff, 125 °C
     - 0, 0.811 V
     - 812 mV
     - −11.0 MHz/V
     - 7, 0.833 V
     - 797 mV
     - 279 / 129 mV
     - −18.0 MHz/V

Random jitter
-------------

The jitter bench (``bench/jitter.py``) estimates the random jitter of the locked output at every corner at N = 25, and at tt also at N = 20 and 28, integrated from 10 kHz to 12.5 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is built from simulated sensitivities and device noise in the manner of the linear time-variant theory of "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee). It is an estimate, and the jitter of a noiseless run is never read as random jitter. The ring is the extracted netlist with its fingers merged, and the tail, phase buffers, lane loads, pumps, PFD, OTA, filter and bias are schematics.

The bench first finds each lock point as the holdover and spur benches do, with the band that the search picks, the vctrl where it runs at N × 25 MHz and the pump code that the calibration sets. At tt and N = 25, in the clean-clone run of commit b44ab18 (extracted ring, schematics of the other blocks), that is band 6, pump code 9 (25 quarter units), vctrl 0.849 V and 470.2 MHz/V. The lock points at one corner share the bias, search and filter runs. It then makes one transient of the oscillator from the ``kick`` preset (trap, 200 steps a cycle) and measures the following:

* The impulse sensitivity function (ISF) of p0, from 32 charge kicks of 1 fC into p0 (a current pulse of 20 ps, 0.25 % of the node's charge swing of 410 fC), four cycles apart and spread over the cycle. A kick's shift is the step that it leaves in the rising and falling edge times of all eight phase nodes. Each edge train is fitted with a quadratic drift through the edges before the kick and those from 1.5 cycles after it, and the median over the sixteen trains is used. Γ(x) = 2π Δt/T · q_max/Δq, where Δt is the advance of the edges and x is the kick's place after p0's rising mid-swing crossing.
* The phase offsets of p1 to p7 against p0. By the ring's symmetry every phase node is given p0's ISF delayed by its own offset. The offsets come out at multiples of T/8 within about 0.001 of a cycle, and four more kicks into p2 in the same run match p0's ISF so delayed within 3.6 % of its peak. The bench stops if they differ by more than 30 %.
* The ring's gain per tail current, 0.326 MHz/µA at tt, from a 20 µA step into vtail at the end of the run.

Every ring transistor is then copied with its terminals held at the transient's voltages at 15 instants of the cycle before the first kick, and one ``.noise`` (on the default solver, because KLU breaks ``.noise``) gives each copy's drain-current noise, thermal and flicker, from 1 kHz to 100 MHz. Devices that differ only by the phase node that they sit on share one noise waveform, so together they sample it 120 times a cycle. A device's noise enters the phase node on its drain or source with the effective ISF Γ·α, where α follows its noise over the cycle. A band switch's noise is taken into the phase node behind its bank capacitor in full, which overstates it. For a device whose one-sided noise density is S(x) over the cycle, the single-sideband phase noise is

* L(f) = ⟨Γ² S⟩ / (2 q_max² (2πf)²) for thermal noise, and
* L(f) = ⟨Γ √S(f)⟩² / (2 q_max² (2πf)²) for flicker noise, which gives the 1/f³ region from the ISF's mean,

where ⟨⟩ is the mean over one cycle. The tail is taken as a stationary source: its output noise current with vtail held at its mean (a ``.noise`` of the tail and bias block at the lock point) becomes frequency noise through the gain per tail current, L(f) = K² S(f) / (2 f²).

The loop's noise transfers come from ``model/loop.py`` (``noise_transfers``), on the open loop that the model uses for its crossover: Icp, Kvco, R1, C1, C2, the compensation zero, N and half a reference period of delay. The bench measures what they need in block runs: at tt and N = 25, Icp 62.5 µA, the OTA's 8.99 µS at vcl, R1, C1, C2 and Ccl from the filter's impedance, and the pumps' on-time of 209.7 ps through the real PFD at the lock's code. The main pump's output noise with both sources on is scaled by its duty, the on-time over the reference period. The OTA's output noise current enters vctrl, and R1 contributes 4kT·R1 in series with C1. The reference is not simulated. The bench assumes a 25 MHz crystal oscillator of −130, −145, −155 and −160 dBc/Hz at 1 kHz, 10 kHz, 100 kHz and 1 MHz and beyond, which is an assumption and not a measured part. The phase-noise sum is integrated as σφ² = 2∫L(f) df, and σt = σφ / (2π · 625 MHz).

The following figures come from the jitter bench of the clean-clone run of commit b44ab18, which took 406 s of CPU at tt (three N) and 114 s and 149 s at ss and ff. The jitter of each source is its share of the integrated phase variance, as a time. On the old pump code table's codes the same bench gave 5.51 ps at tt, 6.14 ps at ss and 5.14 ps at ff at N = 25 (clean-clone run of commit 4e803c7), with crossovers of 0.99, 0.70 and 1.35 MHz, and before the tail and OTA were made quieter 13.96 ps at tt (clean-clone run of commit 3cfa662).

.. list-table::
   :header-rows: 1

   * - Source
     - tt, N = 20
     - tt, N = 25
     - tt, N = 28
     - ss, N = 25
     - ff, N = 25
   * - Lock point: band, code, crossover
     - 2, 9, 1.22 MHz
     - 6, 9, 1.22 MHz
     - 7, 12, 1.25 MHz
     - 6, 21, 1.22 MHz
     - 6, 2, 1.26 MHz
   * - Tail and its bias
     - 3.34 ps
     - 3.34 ps
     - 3.06 ps
     - 3.18 ps
     - 3.47 ps
   * - Ring devices (NMOS, PMOS, latches, band switches)
     - 2.79 ps
     - 2.61 ps
     - 2.33 ps
     - 2.51 ps
     - 2.96 ps
   * - Main pump
     - 1.91 ps
     - 1.91 ps
     - 1.93 ps
     - 2.23 ps
     - 1.64 ps
   * - R1
     - 1.59 ps
     - 1.58 ps
     - 1.44 ps
     - 1.43 ps
     - 1.71 ps
   * - OTA
     - 1.12 ps
     - 1.12 ps
     - 1.01 ps
     - 1.00 ps
     - 1.22 ps
   * - Reference (assumed)
     - 0.18 ps
     - 0.18 ps
     - 0.19 ps
     - 0.18 ps
     - 0.19 ps
   * - Random jitter, 10 kHz to 12.5 MHz
     - 5.14 ps
     - 5.04 ps
     - 4.66 ps
     - 4.94 ps
     - 5.29 ps

.. list-table::
   :header-rows: 1

   * - Figure at N = 25
     - tt
     - ss
     - ff
     - Limit
   * - Random jitter
     - 5.04 ps (0.020 rad)
     - 4.94 ps
     - 5.29 ps
     - 15 ps; the receiver's budget 5 ps at tt
   * - Free-running L at 1 MHz
     - −101.5 dBc/Hz
     - −102.1 dBc/Hz
     - −100.6 dBc/Hz
     -
   * - Locked L at 100 kHz and 1 MHz
     - −102.0, −100.9 dBc/Hz
     - −101.0, −101.3 dBc/Hz
     - −103.2, −100.2 dBc/Hz
     -
   * - ISF, rms and mean
     - 0.628, 0.397
     - 0.477, 0.305
     - 0.840, 0.470
     -
   * - Ring's gain per tail current
     - 0.326 MHz/µA
     - 0.291 MHz/µA
     - 0.357 MHz/µA
     -

The tail gives 44 % of the phase variance at tt and the ring's own devices about 27 %. The receiver's budget gives the tail 2.5 ps, and it stays at 3.34 ps after three recorded attempts (design failures, Oscillator): its output devices MT and MF and the mirror's diode MD leave about 2.7 ps at the headroom that ss, −40 °C, N = 28 allows, however much current the fold gets. The calibration's crossover of 1.22 MHz at tt, against code 0's 0.99 MHz on the old table, took random jitter from 5.51 to 5.04 ps, 0.04 ps over the receiver's 5 ps. Without the tail's noise it would be 3.8 ps, and with the main pump raised to 108 µA, which puts the crossover at 2 MHz, 4.2 ps. The kick devices, which are off in lock, add nothing measurable.

The estimate leaves out the noise of the phase buffers, divider, PFD and compensation pump, the tail's noise near the harmonics of the oscillation, the ring's own noise current drawn through vtail, and the noise of the 20 µA reference into ``iref``, which the bench drives from an ideal source. Each block's noise run has a bias block of its own, so the bias block's noise is counted once in each, as if uncorrelated. It takes the ISF at 625.6 MHz, the ring's frequency at the lock point's vctrl once its tail has settled. ngspice gives the body of the kit's res_xhigh_po no thermal noise, so the tail's two filter resistors are silent in the estimate. With plain resistors of the same value in a copy of the tail, the tail's share at tt rose from 3.69 to 3.71 ps (scratch run, schematic).

The phase-noise plot is in Plots.

Blocks
------

The figures below come from the run that each row names. Every block but the ring is simulated from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Block
     - Design
     - Measured
   * - ``pfd``
     - Two kit flip-flops. A weak NAND through R1 into the gate of a 1 by 0.5 µm nfet_01v8 times the overlap and gates the outputs. The gate holds about 4.2 fF within 2 % over the corners, where a small MIM plate followed the gates' speed. The pulse limit is a NOR into a res_high_po and MIM RC, sharpened by an inverter, all standard-threshold, and its cut clears both flip-flops. A second RC, driven by a kit inverter from an AOI22 that sees one output on alone, gives ``long_n``, which holds the compensation pump off through a kit and2 with ``comp_en`` in the core while a one-sided pulse outlasts about 1 ns and ``lim`` is high.
     - PFD bench of the clean-clone run of commit b44ab18: overlap 202 ps at tt (ss 253 ps, ff 160 ps), 160 to 272 ps over every corner's temperature ends. Cut 2.99 to 3.09 ns (ss 3.79 to 4.25 ns, ff 2.32 to 2.34 ns) over both temperature ends. Compensation hold from 1.33 ns at tt (ss 1.73 ns, ff 1.01 ns), passing 44.7 to 46.9 % of a cut pulse to the compensation pump, and never acting with the edges together, after a 0.5 ns step or with ``lim`` low. Edges matched within 5.2 ps. No model-check error at any corner.
   * - ``cp_main``, ``cp_comp``, ``cp_amp``
     - One source-switched, cascoded cell of a quarter unit (2.5 µA at tt), 16 always on and 1, 2, 4, 8 and 16 more on the bits of ``icp[4:0]``, so cp_main carries 16 to 47 quarter units. cp_comp holds a quarter of every group on the same drivers, its smallest groups split by cascodes into a dummy, so it follows every code at a quarter and carries a quarter of the main pump's switching error. The cascode bias keeps both cascode source nodes outside vctrl and vcl over the lock range, the cascodes of a code group that is off are switched off with it, and cp_main's bias decoupling is four times cp_comp's. cp_amp holds cp_comp's idle output at vcl.
     - PFD bench of the clean-clone run of commit b44ab18: a quarter unit of 2.500 µA at tt (ss 1.985 µA, ff 3.141 µA), so Icp runs from 40.0 to 117.5 µA at tt. Every code's current lies within 0.15 % of its quarter units, and α = Icp / Icomp spreads by 0.51 % or less over all 32 codes. Net current with cp_comp nulled as in the table above at the lock points. Over vctrl 0.6 to 1.1 V at ss it reaches −7.5 nA at 1.1 V and code 27 (pump code bench outside CI, commit 89b618f). Up and down match within 0.8 % over vctrl 0.5 to 1.2 V. In a probe of the spur bench's deck at tt, outside CI and before the cascode bias changed, cp_main drew about 13 fC from vctrl within 1.5 ns after each pulse and returned it over about 35 ns, which sets the reference spur.
   * - ``bias``
     - vcm and vB as 9/19 and 11/19 of the supply, two taps of one ladder of 19 res_high_po_5p73 units, so the calibration's gap of 2/19 has a mismatch sigma of about 0.11 %. The pump unit current is vcm across RUNIT, twelve res_high_po units of R1's own width, through a V-I loop, so Icp·R1/vdd holds at every process corner.
     - Model bench of the clean-clone run of commit b44ab18: vcm 0.853 V at tt (ss 0.810 V, ff 0.895 V). Quarter unit 2.500 µA at tt (PFD bench). Icp·R1/vdd within −0.41 to +0.37 % of tt at every corner and temperature end (``signoff sim bench/pump_codes.toml unit`` on commit 6aa889e, outside CI).
   * - ``preset_buf``
     - A two-stage Miller buffer with its own switched bias, whose input is switched between the vcm and vB taps by ``psel``, and which senses vctrl beyond the preset switch. It runs only while ``vc_rst`` is high. A second copy with both inputs on vcm holds C1 at vcm, so C1 never moves with ``psel``. While off, its Miller capacitor is opened and its output device turned off at the gate.
     - Ring bench of the clean-clone run of commit b44ab18: the gap that the ring sees between the window at vB and the two at vcm with the controller's timing is 0.21 to 0.29 % low at every corner at −40, 27 and 125 °C. vctrl settles to 0.1 % of the gap 110 to 290 ns after a ``psel`` edge, and C1 starts acquisition within 0.64 mV of vcm (scratch decks on commit c116a91). Each copy draws under 2 nA when off at ss, 125 °C, and vctrl's and vz's leakage in lock is 203 pA at ss, 125 °C, against 39 pA with the unbuffered preset.
   * - ``ota``
     - Complementary lvt input pairs in weak inversion. The NMOS pair (1.7 µA a side) has one tail through its two 105 kΩ degeneration resistors, so the tail's noise is common-mode. The PMOS pair keeps split tails for headroom at ss and −40 °C and carries about a fifth of Gcl on 1.13 MΩ. Every current source in the signal path sits on a res_high_po, so its noise is near the resistor's rather than near 2qI, and the folded-cascode output has two diode clamps that conduct only when a cascode cuts off, which keep the swept and static curves together.
     - Model and jitter benches of the clean-clone run of commit b44ab18, OTA swept up and back down: Gcl 9.0 µS at tt (ss 7.5 µS, ff 10.5 µS). Compensation zero 29.8 kHz (ss 22.1 kHz, ff 39.4 kHz), and the crossover over the zero is 31.1 or more. In block runs outside CI on commit 469cd6a: output noise 1.0 pA/√Hz at 1 MHz and 1.7 pA/√Hz at 10 kHz (the first OTA 3.7 and 7.8 pA/√Hz), ±2 µA reached within vcl 0.53 to 1.08 V at ss and 0.63 to 1.08 V at tt at vctrl 0.5, 0.85 and 1.2 V, at most 74 pA with ``ota_en`` low, and Gcl·R within −2.5 to +0.1 % of its tt value over the corners.
   * - ``lpf``, ``comp_int``
     - R1 6.8 kΩ (res_high_po), C1 100 pF, C2 4.2 pF, Ccl 11.9 pF (cap_mim_m3_1, seven plates), lvt transmission-gate preset switches on vctrl (W = 12) and on C1's node (W = 8), a small sense switch for the preset buffer, and the integrator's reset switch.
     - Model bench impedance fit at tt, with the wire loads (clean-clone run of commit b44ab18): R1 6.80 kΩ, C1 100 pF, C2 4.23 pF, Ccl 12.0 pF.
   * - ``vco_tail``
     - A native NMOS pair on split 750 µA tails, degenerated by about 330 Ω of res_high_po_5p73, converts vctrl against vref, a 9/19 divider of the supply as vcm is, filtered by 29 pF. A 1.65 mA sink less the pair's tails and the vref side's current folds into a cascoded PMOS mirror of 18:15 into vtail (MD and MT, 60/0.5 µm units), and a fixed 740 µA at tt comes from its own cascoded output device MF, whose gate is a 5:1 replica filtered through 20.6 MΩ and 30 pF (a corner near 250 Hz), so only MF's own noise reaches the ring. Every sink is made of 10/2 µm units over 0.15 V of res_high_po, which cuts their noise power about three times against the undegenerated units at the same headroom. The sinks' common gate is filtered through 5.2 MΩ and 10 pF. While ``en`` is low the output cascodes hand the current to dump devices, so the fold and both filters keep their operating point and the ring's current is within 0.3 % of its final value 0.3 µs after ``en`` rises, once the bias has settled with ``en`` low after power-up (see Controller). The cascode gate comes from a replica diode that follows vdd, so a supply step reaches the output current only through the devices' second-order conductances.
     - Ring bench, in the next row. Against the first cascoded tail (25:4 mirror of a 340 µA fold), the current from vctrl 0.5 to 1.2 V moved by −0.3 to +1.4 % at every corner and temperature end (scratch DC sweeps on commit 62f0f39). The tail's share of random jitter fell from 12.6 to 3.7 ps at tt, and is 3.3 ps at the calibrated code.
   * - ``vco_ring`` (drawn)
     - Four pseudo-differential stages with cross-coupled latches and a 3-bit MIM bank on every phase node, started by ``kick``. The main inverters are 19.8 µm wide (11 fingers of 1.8 µm), PMOS at minimum length and NMOS at 0.3 µm, and the latches 5.4 µm. Drawn by ``layout/vco_ring.tcl`` as eight identical phase cells in two rows about a shielded bus, so every phase node has the same wire and neighbours. 2500 µm². Each phase node carries 37 fF of coupling and wiring capacitance in the extraction.
     - Ring bench at −40 and 125 °C (clean-clone run of commit b44ab18, the same figures as that of commit 4e803c7): band 0 at 0.5 V runs at 271 to 388 MHz and band 7 at 1.2 V at 750 to 860 MHz over the corners and temperature ends, adjacent bands overlap by 83.7 % or more, steps are 1.06 to 1.08× at vcm, and every band tunes 1.44× or more (least at ss 125 °C). At the lock points of N = 20 and 28, vdd − vtail is 317 mV or more (ss −40 °C, N = 28), where the tail's output and cascode devices have 179 and 135 mV against 120 and 124 mV of Vdsat, and a 30 mV supply step moves the ring by at most 51.5 MHz/V there and 25.6 MHz/V or less at every other point (see Tail headroom and supply pushing). The band that the search picks reaches N × 25 MHz at the other temperature end for every N. The whole PLL draws 17.1 mW at tt at 625 MHz with its 32 sampler loads (loop bench of the clean-clone run of commit b44ab18), against 12.0 mW with the first cascoded tail and OTA, because the quieter tail's fold runs at 7.5 times the current. The tail also draws its full current while ``en`` is low. The drawn ring alone on a kit PMOS tail at 625 MHz, without mismatch, spaces its phases within 0.25 to 0.36 ps (``signoff run signoff/vco_ring.toml`` of the same clean-clone run, SIGNOFF PASS).
   * - ``phase_buf``, ``sampler_load``
     - Inverter pair from the vtail swing to full swing. The first inverter is ratioed while the ring's rising node turns its hvt PMOS off, so the threshold mismatch of both devices sets the spacing of the rising edges. Its NMOS is 16 µm wide and its hvt PMOS 4 µm. The sampler load is the clocked tail and precharge devices of a StrongARM sampler.
     - Phases bench, at the band that each sample's search picks for N = 25 (clean-clone run of commit b44ab18): worst adjacent spacing error of the eight buffered phases at 625 MHz 7.99 ps at tt, 7.12 ps at ss and 7.78 ps at ff over 30 mismatch samples each. The mean plus three sigma is 9.19 ps at tt against the receiver's budget of 6.4 ps (7.87 ps on the draws of commit 4e803c7 and 8.84 ps on those of commit 3cfa662, which the bias block's new devices changed), which stays open (design failures, Phase spacing at the search's band): the ring's own nodes spread the spacing about as much as the buffers, and twice the buffer's input area slowed the ring past its range at ss. On 90 samples of signoff's second draw (``make phases-wide`` on the circuits of commit ad833e6, row ``phase_spacing_90``) the worst is 8.49 ps against the specification's 8 ps (mean 4.17 ps, sigma 1.40 ps), so one sample in 90 misses the limit at tt. The ring's main PMOS and the buffer's first NMOS set most of the spread, and three buffer changes that were tried either lost the supply-pushing row at ss −40 °C or left the worst above 8 ps (design failures, Phase spacing on a second draw of parts). This row is open. Loop bench: part of the 17.1 mW at tt.
   * - ``divider``, ``divider_dummy``
     - TSPC ÷2/3 prescaler and a seven-stage twisted ring, fb taken from the ring. ``rst`` sets every flip-flop without a clock. The seven other phases carry a kit-device gate load of its clocked input stage, one PMOS and one NMOS of the stage's summed widths.
     - Divider bench of the clean-clone run of commit b44ab18, clocked by the ring: counts right at N = 20, 25 and 28, in the top band with vctrl at the supply and from five forced bad states at every corner. fb high 45.6 to 52.1 %. Delay from ck0 to fb 492 ps at tt (ss 628 ps, ff 388 ps), from the model bench, against 394 ps before the clock buffer that the prescaler shares.
   * - ``prescaler``
     - A TSPC divide-by-4, two flip-flops in a Johnson ring, whose two outputs step 00, 01, 11, 10 (Gray code) once a ring period. It is clocked by the divider's input buffer, which is sized so that ck0 carries the same charge as the divider dummies on the other seven phases, and reset with the divider by ``kick``.
     - Divider bench of the same run: the state follows the Gray count at every ring edge in the top band with vctrl at the supply at every corner and both temperature ends. A speed search outside CI (``bench/prescaler_speed.toml``, commit 0595c7a) passes up to 1.42 times the top band's frequency at ss, −40 °C, the least margin.

Extracted ring netlist
----------------------

Magic extracts each finger of the drawn ring as its own device, 296 transistors against the schematic's 64 (``make extract`` of the release's ring). ``make extract`` extracts ``build/layout/vco_ring.gds`` again with coupling capacitance (``layout/vco_ring_extract.tcl``) and merges the equal parallel fingers of each device (``layout/merge_fingers.py``) into ``build/layout/vco_ring_merged.spice``. Both sign-off configurations name that file as the ring's ``extracted`` netlist, and every make target that simulates the ring builds it first. A merged device is one finger of the drawn width with ``m`` and ``mult`` set to the finger count, and its junction areas and perimeters are the fingers' mean at each of its two diffusion nodes. The kit's models are binned on the finger's width and draw mismatch as 1/sqrt(l·w·mult), so the merged device keeps both the fingers' speed and their combined mismatch. The 24 MIM capacitors and all 380 wiring capacitors (31 of them zero) keep Magic's values, the wiring capacitors sorted by their nodes, and the ports follow the schematic's order. signoff's LVS and pex checks pass on it, and the bank fault is caught by LVS.

Two other forms were tried and dropped. One device of the summed width with nf = 1 took a wide finger's model bin and ran 2 to 4 % fast. With nf set to the finger count the speed matched, but the kit scales an NMOS's threshold mismatch by a narrow-width factor of the instance's w, and a merged NMOS drew 11 to 17 % less mismatch than its fingers (a 1.90 % current spread against 2.20 % over 300 probes of 5 × 1.8/0.3 µm at tt, against 2.08 % with m = mult = 5).

The spacing bench of ``signoff/vco_ring.toml`` holds the ring alone on a kit tail, without mismatch. Its first run at a tail gate of 0.72 V shows what the merge does to the ring's speed: the merged netlist gives Magic's netlist's frequency at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Magic's netlist at 0.72 V
     - Merged at 0.72 V
     - Merged, spacing error at 625 MHz
     - Merged, bench CPU
   * - tt
     - 588.4 MHz
     - 588.4 MHz
     - 0.96 ps
     - 11 s
   * - ss
     - 663.4 MHz
     - 663.4 MHz
     - 0.88 ps
     - 15 s
   * - ff
     - 641.2 MHz
     - 641.2 MHz
     - 1.05 ps
     - 12 s

These figures come from the extracted layout of an earlier drawing of the ring (184 fingers, before the tail's repair widened its inverters), outside CI: ``signoff run signoff/vco_ring.toml -j 2`` on the tree of commit e7b5f69 for the merged netlist (SIGNOFF PASS, with the bank fault caught by LVS), and the same bench with the ``extracted`` key taken out, on the tree of commit 48ef5d5, for Magic's netlist. CPU times move by a few seconds with the machine's load.

The phases bench was run once at tt with 30 mismatch samples on each netlist, with the same seeds (1 to 30), on the tree of commit e7b5f69 (the ``extracted`` key taken out of a copy of ``signoff/stohold.toml`` for Magic's netlist): ``signoff sim signoff/stohold.toml phases --corner tt --samples 30 -j 3``. Both runs simulate the extracted layout of the ring and the schematics of the other blocks, and they were made outside CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - Magic's netlist
     - Merged
   * - Ring transistors
     - 184
     - 64
   * - Frequency, mean and range
     - 625.51 MHz (622.40 to 628.07)
     - 625.30 MHz (622.40 to 627.72)
   * - vctrl, mean
     - 0.885 V
     - 0.884 V
   * - Worst spacing error
     - 6.29 ps (sample 25)
     - 7.03 ps (sample 21)
   * - Least spacing error
     - 1.96 ps
     - 1.63 ps
   * - Mean and sigma of the spacing error
     - 3.96 ps, 1.18 ps
     - 4.27 ps, 1.45 ps
   * - ngspice runs of the search
     - 50
     - 51
   * - Bench CPU, all 30 samples
     - 772 s
     - 447 s

Sample by sample, vctrl agrees within 0.014 V (correlation 0.99), because the tail and buffers draw the same mismatch in both runs. The ring's own draws fall on different devices (184 against 64), so the spacing errors of one sample are not related (correlation −0.02), and only their spread can be compared. The means differ by 0.31 ps, within the 0.34 ps standard error of two sets of 30 samples.

The phases runs used ``STOHOLD_JOBS=1``:

.. code-block:: sh

   make extract
   signoff sim signoff/stohold.toml phases --corner tt --samples 30 -j 3
   signoff run signoff/vco_ring.toml -j 2

Plots
-----

.. image:: plots/tuning.png

Tuning curves of every band at tt, ss and ff at −40, 27 and 125 °C, each band read at 13 points of vctrl from 0.3 to 1.5 V over 8 to 22 ns after the kick, the ring bench's window (``make tuning`` on commit 94c1572, extracted ring with schematics, 2,456 s of CPU, on the first cascoded tail, whose transfer the quieter tail follows within 1.4 %). The ring tunes nearly linearly across the control window of 0.5 to 1.2 V and flattens above about 1.3 V, where the tail runs out of headroom, and below 0.4 V at −40 °C. The shaded band is the output range of 500 to 700 MHz.

.. image:: plots/lock_tt.png

Settling run and ten transistor cycles at tt, from the loop bench of the clean-clone run of commit b44ab18 (extracted ring with schematics, behavioural oscillator in the settling run). ``make lock`` makes it again.

.. image:: plots/phase_noise.png

Phase noise by source at tt, free-running and locked, written by ``bench/plot_phase_noise.py`` from the ``phase_noise.csv`` that the jitter bench of the clean-clone run of commit b44ab18 wrote in its run folder for N = 25. It is an estimate (see Random jitter).

.. image:: plots/vco_ring_layout.png

The drawn ring, from ``make layout-plot``.

What was not simulated
----------------------

* Only the ring is drawn. Every other block is simulated from its schematic, with junction areas and estimated wire loads, and its layout, extraction and LVS are not done.
* The whole loop on transistors does not run from its phase step until it settles in CI. The loop bench uses the specification's two-run form at every corner: a settling run with a behavioural oscillator and divider fitted to the ring, and ten reference cycles of the whole loop on transistors. ``make lock-full`` runs the whole loop at tt and takes about two hours of CPU.
* Cold start, the band search, the gain calibration, holdover entry and relock run in the real-number model around the controller's RTL, not on transistors. The benches on transistors take the code that the controller's arithmetic gives from the ring's frequencies at vcm and vB, read at the taps, and the preset's settling at the taps is judged apart in the ring bench.
* The transistor loop runs at N = 25 alone. The other ratios run in the model, the margin bench and, for the ring, in the ring bench's search and reach at N = 20 to 28 and its supply steps at N = 20 and 28.
* Random jitter and phase noise are estimates at the three corners (N = 25) and at N = 20 and 28 at tt, from the ring's impulse sensitivity and each device's ``.noise`` through the loop's noise transfers, because ngspice has no periodic noise analysis and its devices are silent in transient. The phase buffers, divider, PFD and compensation pump are left out of them, and the reference is an assumed crystal oscillator, not a simulated part. ngspice gives the body of the kit's res_xhigh_po no thermal noise.
* Mismatch runs only where matching sets a row: 30 samples of the phases at tt, and 4 samples of the band search's end bands at each corner.
* Between the temperature ends, the model bench calibrates and judges the loop at −40, 27 and 125 °C at every corner's process and supply, and the transistor loop's lock point runs only at the margin bench's 27 °C point at ff. The calibration measures the ring at whatever temperature it starts, so temperatures in between rest on the same arithmetic, and the ring's gain moves smoothly with temperature. A temperature change after the calibration is not followed, because the code is set once at the cold start.
* Supply noise is simulated only as a 30 mV step at the ring's lock points and as the ring's pushing. No substrate coupling, electromigration, ageing, ESD or package is simulated.
* The crossings ran once, outside CI.
