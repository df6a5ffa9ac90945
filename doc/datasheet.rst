Stohold datasheet
=================

Stohold multiplies a 25 MHz reference by N = 20 to 28 and delivers eight phases of 500 to 700 MHz (625 MHz at N = 25) to the samplers of four 2.5 Gb/s lanes. A leakage-compensation loop returns the charge that the loop filter loses, so the main pump no longer has to restore it each reference cycle. A controller on the reference clock calibrates the ring's band, sets the pump current for N and the band, closes the loop and watches for a missing reference.

Status
------

The first release was cut on commit 94c1572, where ``signoff run signoff/stohold.toml --release`` and ``signoff run signoff/vco_ring.toml --release`` ended SIGNOFF PASS with all 49 rows met and the 3 planted faults caught. Since then the controller returns to holdover when the reference is lost during relock or acquisition, the PFD keeps the cut pulses at a missing edge out of the compensation pump, the pump code table follows the search's count rounding and the ring's mismatch, the phase spacing is judged at every corner with a budget on its spread, and the ring's tail and the compensation OTA were made quieter for the receiver's timing budget, which took random jitter at tt from 14.0 ps to 5.5 ps. Every figure in the Performance table comes from the clean-clone run of ``.ci/run`` on commit 4e803c7, where ``signoff run signoff/vco_ring.toml`` ended SIGNOFF PASS and ``signoff run signoff/stohold.toml`` ended SIGNOFF OPEN, with 59 of its 62 rows met at every corner and the 3 planted faults caught. The three open rows are budgets of the receiver's timing at tt, each missed after three recorded attempts and listed in ``signoff/pending``: random jitter at 5.51 ps against 5 ps and the tail's share of it at 3.70 ps against 2.5 ps (see Random jitter), and the spread of the phase spacing at 7.87 ps against 6.4 ps (see Blocks). The loop locks on transistors at tt, ss and ff and at the four crossings of the specification's ranges. One budget of the design plan, the spread of the loop gain, is not met, and the rows that it serves hold (see Plan budgets). Each table says whether a figure comes from the extracted ring, the schematics or the model.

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
     - Cuts any pump pulse at 2 to 5 ns while high (in lock), and holds the compensation pump off once one output has been on alone for about 1 ns; cut 2.32 to 4.25 ns, and the hold at least 1.01 ns at ff, 1.33 ns at tt and 1.73 ns at ss, in the PFD bench of the clean-clone run of commit 3cfa662 (schematic)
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

``stohold_ctrl`` (``rtl/stohold_ctrl.sv``) runs on the reference clock, and its holdover detector on the divided clock. It has no registers that a user writes: the divide ratio ``n[4:0]`` is its only setting, read once after reset, and the pump code comes from the (N, band) table ``rtl/icp_table.svh`` that is built into it (see Pump code table). Change ``n`` with ``rst_n`` low.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk_ref``, ``clk_fb``, ``rst_n``
     - in
     - Reference, divided clock (the core's ``fb``), reset (active low)
   * - ``n[4:0]``
     - in
     - Divide ratio, 20 to 28
   * - ``band[2:0]``
     - out
     - Capacitor bank code, found by the band search and frozen in holdover
   * - ``icp[2:0]``
     - out
     - Main pump code, from the (N, band) table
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
   * - Acquisition
     - 64 or more
     - ``icp`` from the table, ``vc_rst`` low, ``pfd_en`` high after an fb falling edge. Windows of 32 cycles until two in a row count W ± 1, at most 16.
   * - Lock
     - 
     - ``comp_rst`` low, ``comp_en``, ``ota_en``, ``lock`` and ``lim`` high

So a cold start locks 207 reference cycles (8.3 µs) after reset at the earliest, which the model gives at every corner in the release run (cold_start row). The final band's window raises ``cal_fail`` when its count lies more than ceil(W (√s − 1)) + 1 = 3 from W, except for a short count on band 7 or a long count on band 0: a slow or fast part can still reach its frequency within vctrl's range there, so the controller goes on to acquisition and raises ``cal_fail`` only if 16 windows pass without a match. A reference beyond the reach of band 0 or band 7 is flagged that way.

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

In lock, each reference edge flips a toggle that fb's falling edge samples. The first fb falling edge that finds no new reference edge drops ``pfd_en``, ``comp_en``, ``lock`` and ``lim`` at once and raises ``holdover``. The band stays frozen and ``ota_en`` stays high, because the OTA goes on returning the leakage while the pumps are off. The divided-clock counter is Gray-coded and crosses to the reference clock through two flip-flops.

In ACQUIRE and RELOCK, fb can lie at any phase of the reference, so the toggle is first registered on fb, and the reference counts as lost when two fb falling edges in a row bring none of its edges. This rule never fires while fb runs between two thirds of and twice the reference frequency, and it gates the pumps within four fb periods of the last reference edge. Until then the main pump's dn runs uncut (``lim`` is low out of lock), so vctrl ends about 0.1 V below its lock point. A part locked near the bottom of the control window can therefore end below 0.5 V after a second loss, and relock then starts from there.

Acquisition and relock share a budget of 16 windows of 32 reference cycles, counted from the start of acquisition or from the loss of lock and running on through any holdover while reference edges arrive. If it runs out before the first lock since reset, the ring stops and ``cal_fail`` is asserted (FAIL). If it runs out after a lock, the controller enters TIMEOUT and the ring runs on at the vctrl that relock left, which is a rail when the reference cannot be reached. A reference that the loss rule never accepts, for example one at twice the nominal frequency, keeps the controller in HOLD until the same budget runs out. To restart after ``cal_fail``, pull ``rst_n`` low. ``holdover`` is low while the ring is off.

The self-checking testbench runs these cases around the real-number model at tt (logic bench on commit b95edff, RTL around the model):

.. list-table::
   :header-rows: 1

   * - Case
     - Pumps gated after the missing edge
     - vctrl
   * - Single missing edge in lock (N = 20 and 25)
     - 0.52 reference periods at most
     - holds, and the loop relocks without a new search
   * - Second loss during relock, N = 25
     - 3.75 reference periods
     - 0.847 V at lock, 0.753 V after gating
   * - Second loss during relock, N = 20, part locked at 0.617 V
     - 3.44 reference periods
     - 0.517 V after gating
   * - Loss during acquisition
     - 3.37 reference periods
     - 0.761 V after gating, lock again at 0.846 V
   * - Reference back at a lower frequency, through RELOCK
     - ``cal_fail`` 34.3 µs after the return (TIMEOUT)
     - 0.000 V
   * - Reference back at twice the frequency, from HOLD
     - ``cal_fail`` 10.3 µs after the return (TIMEOUT)
     - 0.733 V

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
   * - Band and pump code at N = 25, the search's
     - 6, 0
     - 6, 0
     - 6, 0
     - model bench (the model's cold start ends on band 7 at ff, which the search can also land on, and is judged there beside band 6)
   * - Main pump's net current with the compensation pump nulled, worst code that the table uses
     - 0.048 nA
     - 0.21 nA
     - 0.19 nA
     - model bench block runs, schematic
   * - PFD reset overlap, least and most over both temperature ends
     - 200 to 207 ps
     - 255 to 275 ps
     - 162 to 166 ps
     - PFD bench, schematic
   * - Pumps' on-time through the real PFD at the lock's code, N = 25
     - 211.3 ps
     - 266.6 ps
     - 167.8 ps
     - jitter bench
   * - Crossover of the loop at N = 25
     - 0.99 MHz
     - 0.70 MHz
     - 1.35 MHz
     - jitter bench, block runs through the linear model
   * - OTA's Gcl and the compensation zero Gcl / (2π α Ccl)
     - 9.0 µS, 29.9 kHz
     - 7.5 µS, 22.2 kHz
     - 10.6 µS, 39.6 kHz
     - model bench, schematic

The controller's bench around the model runs on the typical parameters that the model bench measured at tt for N = 25 on the quieter tail and OTA, with ``signoff sim`` on commit 731bdd3 (``model/params_tt.json``). It passes all of its cases with no failure and no unknown output after reset, flags a reference too slow and one too fast for any band through acquisition (the slow one below band 0 with vctrl at ground, because the model's band tables run on in a straight line below the control window), locks a part whose top band is short or whose bottom band is long at vcm, gates the pumps within 0.52 reference periods of a missing edge in lock, gates them again when the reference is lost during relock or acquisition, flags a reference that returns at the wrong frequency, and relocks (logic bench of the clean-clone run of commit 4e803c7).

The controller goes through the stock OpenROAD flow on sky130hd with both kit views (slow at 100 °C and 1.60 V, fast at −40 °C and 1.95 V) and a 5 % derate. Its worst setup slack is 5.36 ns at the slow view and its worst hold slack 0.079 ns at the fast view (clean-clone run of commit 4e803c7), with no routing or antenna violation. clk_ref and clk_fb are timed as asynchronous clocks, so the holdover detector's direct comparison of the reference toggle at fb's falling edge is not timed by the flow. It relies on the divider's duty keeping that edge clear of the reference edge in lock.

Crossings
---------

Each block's shortest bench also ran once, outside CI, at four crossings of the specification's ranges: ss at 1.71 V and −40 °C, ff at 1.71 V and 125 °C, and ff and ss with their resistors and capacitors at the other process's corner (``make crossings``, the Crossings document). In the run on commit 72df2ea, whose circuits are those of the clean-clone run of commit 4e803c7, every row of the PFD, ring, divider, holdover, spur, model and loop benches held at all four, and the loop locked at each. The least margins there were a static phase error of 13.4 ps (ff at 125 °C), a reference spur of −47.2 dBc (ff at 125 °C), a holdover drift of 0.16 % (ss, passives low), a crossover of 0.80 to 1.17 MHz with 55.5° of margin or more, a compensation ratio of 24.1 (ff at 125 °C), compensation settling in 25.3 µs (ff, passives high), a supply pushing of 51.5 MHz/V (ss at −40 °C), a power of 18.5 mW (ff, passives high) and a PFD overlap of 172 to 275 ps. The first run of the crossings, on the release's circuits, found three faults, each mended before its run: the PFD's overlap at ss and −40 °C (321 ps), a flip-flop set by a solver step in the settling run at ff with high passives, and the divider bench's clock ranges.

Plan budgets
------------

Three budgets of the design plan bound figures that no row of the specification judges directly.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - Design
     - Status
   * - Main pump's net current with the compensation pump nulled
     - 5 nA or less
     - 0.048 to 0.21 nA at the table's codes (model bench of the clean-clone run of commit 4e803c7, schematic), 1.1 nA or less over every code and vctrl 0.72 to 1.0 V at ss (block runs outside CI, as in the Blocks table)
     - met
   * - PFD reset overlap at every corner and temperature
     - 150 to 300 ps
     - 162 to 275 ps over every corner's temperature ends (PFD bench of the clean-clone run of commit 4e803c7, schematic), 175 to 278 ps at the crossings (``make crossings`` on commit 5c79a33)
     - met since the reset delay's load became a MOS gate (design failures, PFD and divider)
   * - Spread of Icp·Kvco/N about 100 µA × 260 MHz/V / 25
     - ±20 %
     - 0.49 to 1.65 of the plan's product over every corner and temperature at which the search can land on each band, with every window's count rounded either way and the ring 5 % faster and slower (model on the table bench's block runs, ``make icp-table``)
     - not met, listed in ``signoff/pending``

The loop gain spreads wider than planned for three reasons. The drawn ring's gain differs by about 1.3 times between tt and ss on the same bands, the pump code is one per (N, band) entry, which must hold at every temperature of every corner that can land on that band, and a window's count can round either way. R1 is higher where the gain is lower, so the crossover spreads less than the gain, 2.3 times, from 0.654 to 1.498 MHz over every point that the table reaches, with 55.2° of margin or more (model, on the table bench's data, which hold the first OTA's Gcl and Ccl; the margin bench's worst point gives 53.8° on the quieter OTA). The rows that the budget serves hold with margin in the clean-clone run of commit 4e803c7 (model, and the extracted ring with schematics): the crossover is 0.68 to 1.40 MHz at the corners (bandwidth row, 0.5 to 2 MHz) and 0.67 to 1.67 MHz at the margin bench's three points, the phase margin is 53.8° or more, the compensation zero stays 30 times or more below the crossover, and the highest gain (ff) still holds the reference spur at −44.6 dBc and the holdover drift at 0.26 %. The low crossover of code 0 at tt (0.99 MHz) costs random jitter: the jitter bench's estimate at tt falls from 5.5 ps to 4.1 ps with the pump raised to a 2 MHz crossover. At the crossings (``make crossings`` on commit 72df2ea), the crossover was 0.80 to 1.17 MHz. A designer who needs a tighter bandwidth must add pump codes for temperature, which the controller does not measure.

Pump code table
---------------

Each (N, band) entry holds the code whose loop keeps its crossover nearest 1 MHz, the middle of the 0.5 to 2.0 MHz window by ratio, at every corner and every temperature at which the band search ends on that band for that N. The table is made in two steps, both outside CI:

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make icp-data``
     - Runs the table bench (``bench/loop.py table`` through ``bench/icp_data.toml``) at tt, ss and ff at −40, 27 and 125 °C, and at ff and ss at 80 °C as a check. Each run measures every band at vctrl 0.5 V, vcm and 1.2 V, both pumps' currents by code at vcm, the filter, the integrator and the OTA's transconductance. ``rtl/icp_data.py`` writes them into ``rtl/icp_table.csv``. The runs took about 1,800 s of CPU, five minutes on 8 cores.
   * - ``make icp-table``
     - ``rtl/icp_table.py`` reads ``rtl/icp_table.csv``, chooses every code and writes ``rtl/icp_table.svh``. It prints every entry's crossover, margin and Icp·Kvco/N, the spread of both, the points of least margin and highest loop gain, and the check against the direct runs at 80 °C.

The chooser steps each corner from −40 to 125 °C in 5 °C steps, with every quantity on the parabola through its values at −40, 27 and 125 °C. At each step it runs the controller's band search (``bench/blocks.py``, the same function that every bench uses) on the bands at vcm for every N. One count of a 32-cycle window is about 3 % of frequency, and the window reads the expected count rounded down or up by the phase at which it opens, so the chooser follows the search with every window's count rounded either way. It does so on the simulated ring and on rings 5 % faster and slower, two sigma of the ring's mismatch (the search bench's samples run 0.3 to 3.2 % slower than the ring without mismatch). Each band that some reading lands on is judged at the slowest and fastest ring that lands there, and each point gives the band's lock point and gain from the cubic fit of its three points, as the model bench reads them. The linear loop of ``model/loop.py`` gives its crossover and phase margin at each code. Of the codes that keep every point of an entry within 0.525 to 1.905 MHz and at 51° or more, the chooser takes the one whose worst point lies nearest 1 MHz by ratio. An entry that the search never reaches gets the code of the point whose band lies nearest N × 25 MHz, with the band scaled to it.

The figures below are the chooser's (``make icp-table`` on commit ab4e3fe), from the model on the table bench's block runs of commit c44c400 (extracted ring, schematics of the other blocks), recorded in the header of ``rtl/icp_table.csv``:

.. list-table::
   :header-rows: 1

   * - Over every point that the search can reach
     - Figure
   * - Crossover
     - 0.654 to 1.498 MHz
   * - Phase margin
     - 55.2° or more
   * - Icp·Kvco/N against the plan's 100 µA × 260 MHz/V / 25
     - 0.49 to 1.65
   * - Least margin and highest crossover
     - ff, −40 °C, N = 24, band 5, ring 5 % fast, code 1: 1.498 MHz, 55.2°
   * - Lowest crossover
     - ss, 125 °C, N = 26, band 7, ring 5 % slow, code 0: 0.654 MHz
   * - Without the ring's mismatch
     - 0.678 MHz (ss, 125 °C, N = 21, band 3) to 1.422 MHz with 55.6° (ff, −40 °C, N = 24, band 5)
   * - Codes used
     - 0 and 1; tt at N = 25 is on band 6, code 0

The table uses only the two lowest codes (50 and 60 µA at tt), because the drawn ring's gain is about 1.7 times the plan's 260 MHz/V. Icp·Kvco/N still spreads from 0.49 to 1.65 of the plan's figure, against its ±20 %, because tt and ss choose the same bands with gains about 1.3 times apart, one code must hold every temperature of a corner, and a window's count may round either way. The crossover spreads less, by 2.3 times, because R1 is higher where the gain is lower, and it stays within its window with 50° of margin or more at every point.

Every point's crossover comes from the bands' three-point fits, which do not hold a band's curvature near vcm at ff and −40 °C. At the highest crossover the fit gives 536.5 MHz/V where three runs 50 mV apart about the lock point give 601.9 MHz/V, 12 % more, so the margin bench there reads 1.664 MHz and 54.15° against the chooser's 1.498 MHz and 55.2° (``signoff sim signoff/stohold.toml margin`` on commit ab4e3fe, extracted ring and schematics through the linear model). The model bench's band tables are built the same way, so its crossover at ff reads low by a similar share. More points of vctrl in the table bench's data would close the gap.

The straight line between −40 and 125 °C that a first version used read every band at vcm 2.5 to 2.7 % slow against a direct run at ff, 27 °C (band 7: 685.8 against 703.3 MHz). The table therefore uses three temperatures. Against direct runs at 80 °C, which are not among them, the parabolas agree within 0.3 % on every band at vcm and within 2.2 % on the crossover:

.. list-table::
   :header-rows: 1

   * - Check
     - Bands at vcm, direct against interpolated
     - Crossover at the table's codes, direct against interpolated
   * - Straight line, ff, 27 °C
     - 503.5 against 489.9 MHz (band 0) to 703.3 against 685.8 MHz (band 7)
     - 1.455 against 1.478 MHz at N = 26, band 6, on that version's code 2
   * - Parabola, ff, 80 °C
     - 519.9 against 521.2 MHz (band 0) to 720.1 against 721.9 MHz (band 7)
     - 0.935 against 0.948 MHz at N = 26, band 5, the largest difference
   * - Parabola, ss, 80 °C
     - 426.0 against 426.8 MHz (band 0) to 652.3 against 654.1 MHz (band 7)
     - 0.748 against 0.765 MHz at N = 26, band 7, the largest difference

Rows of ``signoff/stohold.toml`` keep the review's case (design review, Y1) and the table's extremes in CI: the lowest crossover at ss, 125 °C, N = 26 on band 7 with the ring 5 % slow, and the highest crossover and least margin at ff, −40 °C, N = 24 on band 5 with the ring 5 % fast. The margin bench (``bench/margin.py``) finds the lock point at the row's temperature and N, holds it to the band where the search lands on a ring scaled by the row's factor, and runs the linear loop on the block runs there. In the margin bench on commit ab4e3fe these points give 0.677 MHz (60.2°) and 1.664 MHz (54.15°), and ff, 27 °C, N = 26 gives 1.369 MHz and 56.0° on band 6, code 1.

Holdover drift
~~~~~~~~~~~~~~

When the reference stops, fb arrives with no reference edge, and the PFD's pulse limit cuts the dn pulse after 2.3 to 4.3 ns. The main pump takes the whole cut pulse, which gives the step at gating. The compensation pump takes only its first part, because the PFD holds the pump's enable low (its ``long_n`` output, gated with ``comp_en`` in the core) once one output has been on alone for 1.0 ns at ff, 1.3 to 1.4 ns at tt and 1.7 to 2.0 ns at ss, while ``lim`` is high. One output runs alone for at most 0.5 ns after the loop bench's phase step, and the hold never acts there (``pfd_hold_clean``), so it leaves locked operation unchanged. The controller then gates both pumps at fb's next falling edge, half a reference period after the missing edge, which the holdover bench replays.

The charge that reaches the integrator moves vcl by −1.50 mV at tt, −1.43 mV at ss and −1.58 mV at ff before gating. In holdover the OTA keeps returning the current that vcl sets, so it falls 14.5 nA (tt), 11.0 nA (ss) and 18.2 nA (ff) short of the leakage. This shortfall on C1 and C2, not the leakage itself, sets the drift. At tt, 14.5 nA on 104 pF for 10 µs at 470 MHz/V gives 0.10 % of the measured 0.13 %. The drift over 10 µs is 0.13 % at tt, 0.07 % at ss and 0.26 % at ff, against the limit of 1 % (holdover bench of the clean-clone run of commit 4e803c7, extracted ring with schematics). With the first OTA the drift was 0.09 % at tt (clean-clone run of commit 3cfa662). Before the compensation hold, with two cut pulses let through, vcl fell 5.1 to 5.8 mV and the drift was 0.22 to 0.74 % (release run).

Holdover and spur away from the corners' own lock points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The highest Icp·Kvco/N that the table reaches is at ff, −40 °C, N = 24 on band 5 with the ring 5 % fast. The holdover and spur benches were run once there, outside CI, with the lock point's N, band and ring scale as bench parameters (extracted ring, schematics of the other blocks, on commit 72df2ea with the quieter tail and OTA):

.. list-table::
   :header-rows: 1

   * - Point
     - Band, code, gain
     - Holdover drift
     - Step at gating
     - vcl step
     - Reference spur
   * - ff, −40 °C, N = 24, ring 5 % fast
     - 5, 1, 633 MHz/V
     - 0.30 %
     - 0.23 %
     - −1.93 mV
     - −43.0 dBc

The commands were ``signoff sim signoff/stohold.toml holdover --corner ff --at temp=-40 --at ratio=24 --at band=5 --at ring=1.05`` and the same with ``spur``. With the first OTA on commit 3cfa662 they gave 0.19 % and −42.1 dBc. On the table of commit 0b74ab0 and the holdover bench of the release, the same benches gave 0.71 % and −41.9 dBc at ff, −40 °C, N = 27 (band 7, code 1, 650 MHz/V), and 0.51 % and −44.0 dBc at the review's case, ff, 27 °C, N = 26 (band 6, code 0, 554 MHz/V). With the old code 5 there the spur bench gave −37.7 dBc.

What the compensation buys
--------------------------

A loop whose compensation is off runs on its main pump alone: to use the PLL that way, hold ``comp_en`` and ``ota_en`` low at the core's pins, whatever the controller drives. The main pump then returns the leakage itself in every reference cycle, so fb settles late by about the leakage over the pump current times the reference period (1 µA on 59.9 µA at tt, code 1: 668 ps), and the filter's voltage saws at 25 MHz.

``make comp-off`` (outside CI, 4,254 s of CPU and about 5 minutes on 8 cores) runs three benches at tt, ss and ff with 1 µA of leakage, once with ``comp_en`` and ``ota_en`` high and once with both low, and at ss with the compensation on at 0, 1 and 2 µA, the end of the OTA's ±2 µA output range. ``bench/comp_table.py`` prints the tables below from the runs' logs. Every figure comes from that run on commit f8e6d02, whose circuits and benches are those of the release run, with the extracted ring and the schematics of the other blocks:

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

The ring bench finds the band that the search picks for N = 20 and 28 and the vctrl where that band runs at N × 25 MHz, steps vdd down by 30 mV with a 0.5 ns edge 20 ns after the kick, and compares the frequency over 30 ns after the step with a run without the step over the same time. A 25 MHz ripple passes the same paths, so 5 mV of it at 60 MHz/V would give about −44 dBc. The table comes from the ring bench of the clean-clone run of commit 4e803c7, on the extracted ring with the tail's schematic. The least headroom is at ss, −40 °C, N = 28, where both tail devices stay saturated (MT 179 mV against 120 mV of Vdsat, MC 135 mV against 124 mV) and the pushing is highest. There the quieter tail pushes by 51.5 MHz/V, against 41.7 MHz/V on the first cascoded tail (clean-clone run of commit 364ea25), although the tail alone moves its current by about the same 6 µA for the step with vtail held (scratch run). The rise has not been traced further.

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

The bench first finds each lock point as the holdover and spur benches do, with the band that the search picks, the vctrl where it runs at N × 25 MHz and the pump code of the table. At tt and N = 25, in the clean-clone run of commit 4e803c7 (extracted ring, schematics of the other blocks), that is band 6, pump code 0, vctrl 0.849 V and 470.2 MHz/V. The lock points at one corner share the bias, search and filter runs. It then makes one transient of the oscillator from the ``kick`` preset (trap, 200 steps a cycle) and measures the following:

* The impulse sensitivity function (ISF) of p0, from 32 charge kicks of 1 fC into p0 (a current pulse of 20 ps, 0.25 % of the node's charge swing of 410 fC), four cycles apart and spread over the cycle. A kick's shift is the step that it leaves in the rising and falling edge times of all eight phase nodes. Each edge train is fitted with a quadratic drift through the edges before the kick and those from 1.5 cycles after it, and the median over the sixteen trains is used. Γ(x) = 2π Δt/T · q_max/Δq, where Δt is the advance of the edges and x is the kick's place after p0's rising mid-swing crossing.
* The phase offsets of p1 to p7 against p0. By the ring's symmetry every phase node is given p0's ISF delayed by its own offset. The offsets come out at multiples of T/8 within about 0.001 of a cycle, and four more kicks into p2 in the same run match p0's ISF so delayed within 3.6 % of its peak. The bench stops if they differ by more than 30 %.
* The ring's gain per tail current, 0.326 MHz/µA at tt, from a 20 µA step into vtail at the end of the run.

Every ring transistor is then copied with its terminals held at the transient's voltages at 15 instants of the cycle before the first kick, and one ``.noise`` (on the default solver, because KLU breaks ``.noise``) gives each copy's drain-current noise, thermal and flicker, from 1 kHz to 100 MHz. Devices that differ only by the phase node that they sit on share one noise waveform, so together they sample it 120 times a cycle. A device's noise enters the phase node on its drain or source with the effective ISF Γ·α, where α follows its noise over the cycle. A band switch's noise is taken into the phase node behind its bank capacitor in full, which overstates it. For a device whose one-sided noise density is S(x) over the cycle, the single-sideband phase noise is

* L(f) = ⟨Γ² S⟩ / (2 q_max² (2πf)²) for thermal noise, and
* L(f) = ⟨Γ √S(f)⟩² / (2 q_max² (2πf)²) for flicker noise, which gives the 1/f³ region from the ISF's mean,

where ⟨⟩ is the mean over one cycle. The tail is taken as a stationary source: its output noise current with vtail held at its mean (a ``.noise`` of the tail and bias block at the lock point) becomes frequency noise through the gain per tail current, L(f) = K² S(f) / (2 f²).

The loop's noise transfers come from ``model/loop.py`` (``noise_transfers``), on the open loop that the model uses for its crossover: Icp, Kvco, R1, C1, C2, the compensation zero, N and half a reference period of delay. The bench measures what they need in block runs: at tt and N = 25, Icp 49.9 µA, the OTA's 9.02 µS at vcl, R1, C1, C2 and Ccl from the filter's impedance, and the pumps' on-time of 211.3 ps through the real PFD at the lock's code. The main pump's output noise with both sources on is scaled by its duty, the on-time over the reference period. The OTA's output noise current enters vctrl, and R1 contributes 4kT·R1 in series with C1. The reference is not simulated. The bench assumes a 25 MHz crystal oscillator of −130, −145, −155 and −160 dBc/Hz at 1 kHz, 10 kHz, 100 kHz and 1 MHz and beyond, which is an assumption and not a measured part. The phase-noise sum is integrated as σφ² = 2∫L(f) df, and σt = σφ / (2π · 625 MHz).

The following figures come from the jitter bench of the clean-clone run of commit 4e803c7, which took 303 s of CPU at tt (three N) and 104 s and 126 s at ss and ff. The jitter of each source is its share of the integrated phase variance, as a time. Before the tail and OTA were made quieter, the same bench gave 13.96 ps at tt, N = 25 (clean-clone run of commit 3cfa662), 81 % of the variance from the tail and 11 % from the OTA, and 15.3 ps at ss.

.. list-table::
   :header-rows: 1

   * - Source
     - tt, N = 20
     - tt, N = 25
     - tt, N = 28
     - ss, N = 25
     - ff, N = 25
   * - Lock point: band, code, crossover
     - 2, 0, 0.99 MHz
     - 6, 0, 0.99 MHz
     - 7, 1, 1.08 MHz
     - 6, 0, 0.70 MHz
     - 6, 0, 1.35 MHz
   * - Tail and its bias
     - 3.70 ps
     - 3.70 ps
     - 3.28 ps
     - 4.15 ps
     - 3.35 ps
   * - Ring devices (NMOS, PMOS, latches, band switches)
     - 3.10 ps
     - 2.91 ps
     - 2.51 ps
     - 3.32 ps
     - 2.84 ps
   * - Main pump
     - 1.88 ps
     - 1.88 ps
     - 1.89 ps
     - 2.02 ps
     - 1.71 ps
   * - R1
     - 1.75 ps
     - 1.75 ps
     - 1.54 ps
     - 1.86 ps
     - 1.66 ps
   * - OTA
     - 1.26 ps
     - 1.25 ps
     - 1.09 ps
     - 1.35 ps
     - 1.18 ps
   * - Reference (assumed)
     - 0.17 ps
     - 0.17 ps
     - 0.18 ps
     - 0.15 ps
     - 0.19 ps
   * - Random jitter, 10 kHz to 12.5 MHz
     - 5.62 ps
     - 5.51 ps
     - 4.92 ps
     - 6.14 ps
     - 5.14 ps

.. list-table::
   :header-rows: 1

   * - Figure at N = 25
     - tt
     - ss
     - ff
     - Limit
   * - Random jitter
     - 5.51 ps (0.022 rad)
     - 6.14 ps
     - 5.14 ps
     - 15 ps; the receiver's budget 5 ps at tt
   * - Free-running L at 1 MHz
     - −101.5 dBc/Hz
     - −102.1 dBc/Hz
     - −100.6 dBc/Hz
     -
   * - Locked L at 100 kHz and 1 MHz
     - −100.9, −99.9 dBc/Hz
     - −97.8, −99.7 dBc/Hz
     - −103.5, −100.7 dBc/Hz
     -
   * - ISF, rms and mean
     - 0.628, 0.397
     - 0.477, 0.305
     - 0.844, 0.469
     -
   * - Ring's gain per tail current
     - 0.326 MHz/µA
     - 0.291 MHz/µA
     - 0.357 MHz/µA
     -

The tail now gives 45 % of the phase variance at tt and the ring's own devices 28 %. The receiver's budget gives the tail 2.5 ps, and it stays at 3.70 ps after three recorded attempts (design failures, Oscillator): its output devices MT and MF and the mirror's diode MD leave about 2.7 ps at the headroom that ss, −40 °C, N = 28 allows, however much current the fold gets. Without the tail's noise the jitter at tt would be 4.1 ps, and with the main pump raised to 108 µA, which puts the crossover at 2 MHz, it would be 4.1 ps as well. The low crossover of code 0 at tt and ss lets through more of the oscillator's noise, so ss, at 0.70 MHz, is the worst corner. The kick devices, which are off in lock, add nothing measurable.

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
     - PFD bench of the clean-clone run of commit 4e803c7: overlap 204 ps at tt (ss 255 ps, ff 162 ps), 162 to 275 ps over every corner's temperature ends. Cut 2.99 to 3.09 ns (ss 3.79 to 4.25 ns, ff 2.32 to 2.34 ns) over both temperature ends. Compensation hold from 1.33 ns at tt (ss 1.73 ns, ff 1.01 ns), passing 44.7 to 46.8 % of a cut pulse to the compensation pump, and never acting with the edges together, after a 0.5 ns step or with ``lim`` low. Edges matched within 5.1 ps. No model-check error at any corner.
   * - ``cp_main``, ``cp_comp``, ``cp_amp``
     - One source-switched, cascoded 2.5 µA cell, four a unit in cp_main and one in cp_comp, on the same drivers, so the compensation pump follows the code at a quarter and carries a quarter of the main pump's switching error. The cascode bias keeps both cascode source nodes outside vctrl and vcl over the lock range, the cascodes of a code unit that is off are switched off with it, and cp_main's bias decoupling is four times cp_comp's. cp_amp holds cp_comp's idle output at vcl.
     - Model bench of the clean-clone run of commit 4e803c7: Icp (5 + code) × 10 µA at tt (49.9 to 119.7 µA), ss 40.6 to 97.4 µA, ff 61.1 to 146.6 µA. α = 4.00 at every code and corner. Net current with cp_comp nulled as in the table above, and at most 1.1 nA over every code and vctrl 0.72 to 1.0 V at ss in block runs outside CI. Up and down match within 0.8 % over vctrl 0.5 to 1.2 V. In a probe of the spur bench's deck at tt, outside CI and before the cascode bias changed, cp_main drew about 13 fC from vctrl within 1.5 ns after each pulse and returned it over about 35 ns, which sets the reference spur.
   * - ``bias``
     - vcm as 9/19 of the supply. The pump unit current is vcm across a res_high_po resistor through a V-I loop.
     - Model bench of the clean-clone run of commit 4e803c7: vcm 0.853 V at tt (ss 0.810 V, ff 0.895 V). Unit current 10.0 µA at tt.
   * - ``ota``
     - Complementary lvt input pairs in weak inversion. The NMOS pair (1.7 µA a side) has one tail through its two 105 kΩ degeneration resistors, so the tail's noise is common-mode. The PMOS pair keeps split tails for headroom at ss and −40 °C and carries about a fifth of Gcl on 1.13 MΩ. Every current source in the signal path sits on a res_high_po, so its noise is near the resistor's rather than near 2qI, and the folded-cascode output has two diode clamps that conduct only when a cascode cuts off, which keep the swept and static curves together.
     - Model bench of the clean-clone run of commit 4e803c7, OTA swept up and back down: Gcl 9.0 µS at tt (ss 7.5 µS, ff 10.6 µS). Compensation zero 29.9 kHz (ss 22.2 kHz, ff 39.6 kHz), and the crossover over the zero is 30.6 or more. In block runs outside CI on commit 469cd6a: output noise 1.0 pA/√Hz at 1 MHz and 1.7 pA/√Hz at 10 kHz (the first OTA 3.7 and 7.8 pA/√Hz), ±2 µA reached within vcl 0.53 to 1.08 V at ss and 0.63 to 1.08 V at tt at vctrl 0.5, 0.85 and 1.2 V, at most 74 pA with ``ota_en`` low, and Gcl·R within −2.5 to +0.1 % of its tt value over the corners.
   * - ``lpf``, ``comp_int``
     - R1 6.8 kΩ (res_high_po), C1 100 pF, C2 4.2 pF, Ccl 11.9 pF (cap_mim_m3_1, seven plates), lvt transmission-gate preset and reset switches.
     - Model bench impedance fit at tt, with the wire loads (clean-clone run of commit 4e803c7): R1 6.80 kΩ, C1 100 pF, C2 4.23 pF, Ccl 12.0 pF.
   * - ``vco_tail``
     - A native NMOS pair on split 750 µA tails, degenerated by about 330 Ω of res_high_po_5p73, converts vctrl against vref, a 9/19 divider of the supply as vcm is, filtered by 29 pF. A 1.65 mA sink less the pair's tails and the vref side's current folds into a cascoded PMOS mirror of 18:15 into vtail (MD and MT, 60/0.5 µm units), and a fixed 740 µA at tt comes from its own cascoded output device MF, whose gate is a 5:1 replica filtered through 20.6 MΩ and 30 pF (a corner near 250 Hz), so only MF's own noise reaches the ring. Every sink is made of 10/2 µm units over 0.15 V of res_high_po, which cuts their noise power about three times against the undegenerated units at the same headroom. The sinks' common gate is filtered through 5.2 MΩ and 10 pF. While ``en`` is low the output cascodes hand the current to dump devices, so the fold and both filters keep their operating point and the ring's current is within 0.3 % of its final value 0.3 µs after ``en`` rises. The cascode gate comes from a replica diode that follows vdd, so a supply step reaches the output current only through the devices' second-order conductances.
     - Ring bench, in the next row. Against the first cascoded tail (25:4 mirror of a 340 µA fold), the current from vctrl 0.5 to 1.2 V moved by −0.3 to +1.4 % at every corner and temperature end (scratch DC sweeps on commit 62f0f39), so the pump code table stands. The tail's share of random jitter fell from 12.6 to 3.7 ps at tt.
   * - ``vco_ring`` (drawn)
     - Four pseudo-differential stages with cross-coupled latches and a 3-bit MIM bank on every phase node, started by ``kick``. The main inverters are 19.8 µm wide (11 fingers of 1.8 µm), PMOS at minimum length and NMOS at 0.3 µm, and the latches 5.4 µm. Drawn by ``layout/vco_ring.tcl`` as eight identical phase cells in two rows about a shielded bus, so every phase node has the same wire and neighbours. 2500 µm². Each phase node carries 37 fF of coupling and wiring capacitance in the extraction.
     - Ring bench at −40 and 125 °C (clean-clone run of commit 4e803c7): band 0 at 0.5 V runs at 271 to 388 MHz and band 7 at 1.2 V at 750 to 860 MHz over the corners and temperature ends, adjacent bands overlap by 83.7 % or more, steps are 1.06 to 1.08× at vcm, and every band tunes 1.44× or more (least at ss 125 °C). At the lock points of N = 20 and 28, vdd − vtail is 317 mV or more (ss −40 °C, N = 28), where the tail's output and cascode devices have 179 and 135 mV against 120 and 124 mV of Vdsat, and a 30 mV supply step moves the ring by at most 51.5 MHz/V there and 25.6 MHz/V or less at every other point (see Tail headroom and supply pushing). The band that the search picks reaches N × 25 MHz at the other temperature end for every N. The whole PLL draws 16.9 mW at tt at 625 MHz with its 32 sampler loads (loop bench), against 12.0 mW with the first cascoded tail and OTA, because the quieter tail's fold runs at 7.5 times the current. The tail also draws its full current while ``en`` is low. The drawn ring alone on a kit PMOS tail at 625 MHz, without mismatch, spaces its phases within 0.25 to 0.36 ps (``signoff run signoff/vco_ring.toml`` of the same clean-clone run, SIGNOFF PASS).
   * - ``phase_buf``, ``sampler_load``
     - Inverter pair from the vtail swing to full swing. The first inverter is ratioed while the ring's rising node turns its hvt PMOS off, so the threshold mismatch of both devices sets the spacing of the rising edges. Its NMOS is 16 µm wide and its hvt PMOS 4 µm. The sampler load is the clocked tail and precharge devices of a StrongARM sampler.
     - Phases bench, at the band that each sample's search picks for N = 25 (clean-clone run of commit 4e803c7): worst adjacent spacing error of the eight buffered phases at 625 MHz 6.68 ps at tt, 6.90 ps at ss and 6.82 ps at ff over 30 mismatch samples each. The mean plus three sigma is 7.87 ps at tt against the receiver's budget of 6.4 ps (8.84 ps on other draws in the run of commit 3cfa662), which stays open (design failures, Phase spacing at the search's band): the ring's own nodes spread the spacing about as much as the buffers, and twice the buffer's input area slowed the ring past its range at ss. Loop bench: part of the 16.9 mW at tt.
   * - ``divider``, ``divider_dummy``
     - TSPC ÷2/3 prescaler and a seven-stage twisted ring, fb taken from the ring. ``rst`` sets every flip-flop without a clock. The seven other phases carry a kit-device gate load of its clocked input stage, one PMOS and one NMOS of the stage's summed widths.
     - Divider bench, clocked by the ring: counts right at N = 20, 25 and 28, in the top band with vctrl at the supply and from five forced bad states at every corner. fb high 45.6 to 52.1 %. Delay from ck0 to fb 394 ps at tt (ss 511 ps, ff 305 ps), from the model bench.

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

Settling run and ten transistor cycles at tt, from the loop bench of the clean-clone run of commit 4e803c7 (extracted ring with schematics, behavioural oscillator in the settling run). ``make lock`` makes it again.

.. image:: plots/phase_noise.png

Phase noise by source at tt, free-running and locked, written by ``bench/plot_phase_noise.py`` from the ``phase_noise.csv`` that the jitter bench of the clean-clone run of commit 4e803c7 wrote in its run folder for N = 25. It is an estimate (see Random jitter).

.. image:: plots/vco_ring_layout.png

The drawn ring, from ``make layout-plot``.

What was not simulated
----------------------

* Only the ring is drawn. Every other block is simulated from its schematic, with junction areas and estimated wire loads, and its layout, extraction and LVS are not done.
* The whole loop on transistors does not run from its phase step until it settles in CI. The loop bench uses the specification's two-run form at every corner: a settling run with a behavioural oscillator and divider fitted to the ring, and ten reference cycles of the whole loop on transistors. ``make lock-full`` runs the whole loop at tt and takes about two hours of CPU.
* Cold start, calibration, holdover entry and relock run in the real-number model around the controller's RTL, not on transistors.
* The transistor loop runs at N = 25 alone. The other ratios run in the model, in the pump code table's analysis and, for the ring, in the ring bench's search and reach at N = 20 to 28 and its supply steps at N = 20 and 28.
* Random jitter and phase noise are estimates at the three corners (N = 25) and at N = 20 and 28 at tt, from the ring's impulse sensitivity and each device's ``.noise`` through the loop's noise transfers, because ngspice has no periodic noise analysis and its devices are silent in transient. The phase buffers, divider, PFD and compensation pump are left out of them, and the reference is an assumed crystal oscillator, not a simulated part. ngspice gives the body of the kit's res_xhigh_po no thermal noise.
* Mismatch runs only where matching sets a row: 30 samples of the phases at tt, and 4 samples of the band search's end bands at each corner.
* Between the temperature ends, the ring and pumps are simulated at −40, 27 and 125 °C (and 80 °C as a check) for the pump code table, and the loop only at the margin bench's 27 °C point at ff. The rest of the range rests on the table's parabolas in temperature.
* Supply noise is simulated only as a 30 mV step at the ring's lock points and as the ring's pushing. No substrate coupling, electromigration, ageing, ESD or package is simulated.
* The crossings ran once, outside CI.
