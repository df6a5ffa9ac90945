Stohold datasheet
=================

Stohold multiplies a 25 MHz reference by N = 20 to 28 and delivers eight phases of 500 to 700 MHz (625 MHz at N = 25) to the samplers of four 2.5 Gb/s lanes. A leakage-compensation loop returns the charge that the loop filter loses, so the main pump no longer has to restore it each reference cycle. A controller on the reference clock calibrates the ring's band, sets the pump current for N and the band, closes the loop and watches for a missing reference.

Status
------

The loop locks on the schematic at tt, ss and ff in the two-run form, and the holdover drift and reference spur meet their limits at every corner. Compensation settling misses its 40 µs at ss (50.5 µs in the model), because the main pump's residual current at the top code is about 18 nA there. The controller passes the stock OpenROAD flow. The ring, phases and jitter benches and the drawn ring are not built yet, and every open item stands in ``signoff/pending``. All figures here come from schematics with junction areas and estimated wire loads, or from the model, as each table says.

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
   * - Bias reference ``iref``
     - 20 µA into the pin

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
   * - ``icp[2:0]``
     - in
     - Main pump current, (5 + code) × 10 µA at tt; the compensation pump follows at a quarter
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
     - Cuts any pump pulse at 2.3 to 4.3 ns while high (in lock)
   * - ``comp_rst``, ``vc_rst``
     - in
     - Integrator reset and vctrl preset, both to vcm
   * - ``iref``
     - in
     - 20 µA bias reference
   * - ``ck0`` to ``ck7``
     - out
     - Eight phases, 45° apart, each for four sampler clock inputs
   * - ``fb``, ``vctrl``, ``vcl``
     - out
     - Divided clock, control voltage and integrator voltage, for observation
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V and ground

Controller
----------

``stohold_ctrl`` (``rtl/stohold_ctrl.sv``) runs on the reference clock. Its only input besides the clocks and reset is ``n[4:0]``, and its outputs drive the pins above.

After reset it holds the integrator at vcm (``comp_rst``) and vctrl at vcm (``vc_rst``), enables the ring and kicks it for one reference cycle. The band search then sets the band bits from the top down. Each step counts divided-clock edges over W = 32 reference cycles and keeps the bit when the count is at most floor(W √s), with the band step s = 1.09, so the search ends on the nearest band. A count of zero restarts the ring once. If the final count is more than ceil(W (√s − 1)) + 1 from W, or N lies outside 20 to 28, ``cal_fail`` is raised and lock never follows.

Otherwise the pump code is read from the (N, band) table, vctrl is released and the PFD is enabled after two fb falling edges. Once the count is within W ± 1 in two windows in a row, the integrator is released, ``comp_en`` and ``ota_en`` rise, and ``lock`` and ``lim`` follow. A cold start whose count does not match within 16 windows raises ``cal_fail``.

In lock, each reference edge flips a toggle that fb's falling edge samples. The first fb falling edge that finds no new reference edge drops ``pfd_en``, ``comp_en``, ``lock`` and ``lim`` at once and raises ``holdover``, with the band frozen and ``ota_en`` kept high, because the OTA holds vctrl in holdover. After 32 good fb periods in a row the loop relocks without a new search. The divided-clock counter is Gray-coded and crosses to the reference clock through two flip-flops.

The pump code table holds Icp·Kvco/N at its N = 25 value. It is written by ``rtl/icp_table.py`` from the ring's band frequencies and gains and the pump currents measured by the model bench's block runs at each corner (``rtl/icp_table.csv``). Where ss and tt choose the same band for the same N (N = 26 and 28), the code that is best for both leaves Icp·Kvco/N up to 34 % from its target at one of them, so the plan's ±20 % holds only for the other ratios. In the CI run of commit df1f9f3 the tt model chose band 6 rather than 5 at N = 28, which lies almost halfway between them, and code 6 there gives Icp·Kvco/N 44 % above its N = 25 value. The bandwidth and phase margin rows hold at N = 20, 25 and 28.

Performance
-----------

All figures come from the clean-clone CI run of commit df1f9f3. Loop, holdover, spur, PFD and divider figures are simulated on the schematics. Model figures come from the real-number model and the linear loop model, with parameters measured on the schematics at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - Lock, N = 25, 1 µA leakage (settling run settled, ten transistor cycles right)
     - locked
     - locked
     - locked
     - locked
     - loop bench, schematic
   * - Static phase error
     - 7.2 ps
     - 27.1 ps
     - 1.8 ps
     - 100 ps
     - loop bench settling run, schematic
   * - Model against the settling run, phase step of 0.5 ns
     - 3.5 %
     - 12.4 %
     - 4.3 %
     - 20 %
     - loop bench
   * - Power with 32 sampler loads
     - 10.3 mW
     -
     -
     - 40 mW
     - loop bench transistor run, schematic
   * - Output drift over 10 µs of holdover
     - 0.39 %
     - 0.29 %
     - 0.45 %
     - 1 %
     - holdover bench, schematic
   * - Output step at pump gating
     - 0.26 %
     - 0.27 %
     - 0.24 %
     - none (stretch)
     - holdover bench, schematic
   * - Reference spur
     - −46.4 dBc
     - −50.7 dBc
     - −47.5 dBc
     - −35 dBc
     - spur bench, schematic
   * - Crossover, worst of N = 20, 25, 28
     - 1.47 MHz
     - 1.14 MHz
     - 0.88 MHz
     - 0.5 to 2.0 MHz
     - model
   * - Phase margin, worst of N = 20, 25, 28
     - 55.1°
     - 57.2°
     - 55.2°
     - 50°
     - model
   * - Crossover over the compensation zero
     - 39.6
     - 47.2
     - 25.6
     - 20
     - model
   * - Compensation within 2 % of the leakage
     - 24.1 µs
     - 50.5 µs
     - 18.2 µs
     - 40 µs
     - model
   * - Cold start to lock
     - 8.3 µs
     - 8.3 µs
     - 8.3 µs
     - 15 µs (stretch)
     - model
   * - Main pump's net current with the compensation pump nulled
     - 0.9 nA (code 3)
     - 18 nA (code 7)
     - 0.5 nA (code 0)
     - 5 nA (plan)
     - model bench block runs, schematic
   * - Band and pump code at N = 25
     - 4, 3
     - 5, 7
     - 3, 0
     -
     - model bench

The controller's bench around the model (typical parameters) passes all of its cases with no failure and no unknown output after reset, flags a reference too slow for any band, gates the pumps 0.50 reference periods after a missing edge, and relocks.

The controller goes through the stock OpenROAD flow on sky130hd with both kit views (slow at 100 °C and 1.60 V, fast at −40 °C and 1.95 V) and a 5 % derate. Its worst setup slack is 5.35 ns, in clk_fb's 16 ns low phase from the holdover register to the ``lock`` output, and its worst hold slack is 0.107 ns at the fast view, with no routing or antenna violation. These figures come from the flow bench in the same CI run. clk_ref and clk_fb are timed as asynchronous clocks, so the holdover detector's direct comparison of the reference toggle at fb's falling edge is not timed by the flow. It relies on the divider's duty keeping that edge clear of the reference edge in lock.

Blocks
------

The figures below come from the same CI run, on the schematics: the PFD, divider and spur benches, and the block runs of the model bench (pumps, bias, OTA, filter, ring) at each corner, as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Block
     - Design
     - Measured on the schematic
   * - ``pfd``
     - Two kit flip-flops. A weak NAND through R1 into a MIM load times the overlap and gates the outputs. The pulse limit is a NOR into a res_high_po and MIM RC, sharpened by an inverter, all standard-threshold, and its cut clears both flip-flops.
     - PFD bench: overlap 209 ps (ss 289 ps, ff 152 ps). Cut 2.99 to 3.09 ns (ss 3.78 to 4.24 ns, ff 2.32 to 2.35 ns) over both temperature ends. Edges matched within 5 ps. No model-check error at any corner.
   * - ``cp_main``, ``cp_comp``, ``cp_amp``
     - One source-switched, cascoded 2.5 µA cell, four a unit in cp_main and one in cp_comp, on the same drivers, so the compensation pump follows the code at a quarter and carries a quarter of the main pump's switching error. cp_amp holds cp_comp's idle output at vcl.
     - Model bench: Icp (5 + code) × 10 µA at tt (49.9 to 119.8 µA), ss 40.6 to 97.4 µA, ff 61.2 to 146.8 µA. α = 4.000 at every code and corner. Net current with cp_comp nulled as in the table above. In a probe of the spur bench's deck at tt, outside CI, cp_main drew about 13 fC from vctrl within 1.5 ns after each pulse and returned it over about 35 ns, which sets the reference spur.
   * - ``bias``
     - vcm as 9/19 of the supply. The pump unit current is vcm across a res_high_po resistor through a V-I loop.
     - Model bench: vcm 0.853 V at tt (ss 0.810 V, ff 0.895 V). Unit current 10.0 µA at tt.
   * - ``ota``
     - Complementary lvt input pairs in weak inversion, degenerated by res_high_po, folded-cascode output.
     - Model bench, OTA swept up and back down: Gcl 7.98 µS at tt (ss 6.88 µS, ff 9.24 µS). Compensation zero 26.4 kHz (ss 20.3 kHz, ff 34.6 kHz).
   * - ``lpf``, ``comp_int``
     - R1 6.8 kΩ (res_high_po), C1 100 pF, C2 4.2 pF, Ccl 12 pF (cap_mim_m3_1), lvt transmission-gate preset and reset switches.
     - Model bench impedance fit at tt, with the wire loads: R1 6.80 kΩ, C1 100 pF, C2 4.23 pF, Ccl 12.0 pF.
   * - ``vco_tail``, ``vco_ring``
     - Fixed part and an lvt V-I converter into a PMOS tail. Four pseudo-differential stages with cross-coupled latches and a 3-bit bank on every phase node, started by ``kick``.
     - Model bench, band at vctrl 0.5, 0.85 and 1.2 V, read 10 to 20 ns into each run: band 4 gives 501 to 718 MHz at tt, steps of 1.07 to 1.11×. The ring and its range rows are not yet judged by a ring bench.
   * - ``phase_buf``, ``sampler_load``
     - Inverter pair from the vtail swing to full swing. The sampler load is the clocked tail and precharge devices of a StrongARM sampler.
     - Loop bench: part of the 10.3 mW at tt.
   * - ``divider``, ``divider_dummy``
     - TSPC ÷2/3 prescaler and a seven-stage twisted ring, fb taken from the ring. ``rst`` sets every flip-flop without a clock. The seven other phases carry a kit-device copy of its clocked input stage.
     - Divider bench, clocked by the ring: counts right at N = 20, 25 and 28, in the top band with vctrl at the supply (1014 MHz at tt, 884 MHz at ss, 1136 MHz at ff) and from five forced bad states at every corner. fb high 45.7 to 52.2 %. Delay from ck0 to fb 398 ps at tt (ss 510 ps, ff 307 ps).

Rules for parts not built yet
-----------------------------

These rules come from the reviews of the plan, and each stands in ``signoff/pending`` until its bench exists.

* Every band that the band search can choose at one temperature end reaches the same frequency at the other end within vctrl 0.5 to 1.2 V. The ring bench will check it.
* A settling run starts with vcl 12 mV (0.1 µA) from its settled value and requires vcl to move back at about the model's rate.
* Every band tunes at least 1.35× over vctrl 0.5 to 1.2 V at every corner and temperature end.
