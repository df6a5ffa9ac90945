Stohold datasheet
=================

Stohold multiplies a 25 MHz reference by N = 20 to 28 and delivers eight phases of 500 to 700 MHz (625 MHz at N = 25) to the samplers of four 2.5 Gb/s lanes. A leakage-compensation loop returns the charge that the loop filter loses, so the main pump no longer has to restore it each reference cycle. A controller on the reference clock calibrates the ring's band, sets the pump current for N and the band, closes the loop and watches for a missing reference.

Status
------

The ring is drawn, and every bench that holds it simulates its extracted netlist, with each device's parallel fingers merged. In the clean-clone run of commit b457020 (extracted ring, schematics of the other blocks, model rows from the model), the loop locks at tt, ss and ff in the two-run form, and the holdover drift, reference spur, range, band overlap, phase spacing and compensation settling meet their limits at every corner, each model row as the worst over N = 20 to 28. The pump code table is chosen over every corner and every temperature from −40 to 125 °C at which the band search picks each band (see Pump code table), so the crossover stays within 0.70 to 1.45 MHz with 55.5° of margin or more at every such point (model), and two rows check the review's case at ff, 27 °C, N = 26 and the table's least margin on block runs in CI. A 30 mV supply step moves the ring by at most 41.7 MHz/V at the lock points of N = 20 and 28, and every band tunes at least 1.45× over the control window, at every corner and temperature end. The controller passes the stock OpenROAD flow. The jitter bench estimates 12.8 ps of random jitter at tt against the 15 ps limit, 81 % of it from the tail's noise (see Random jitter). Both sign-off configurations end SIGNOFF PASS in that run. The crossing runs are not built yet, and every open item stands in ``signoff/pending``. Each table says whether a figure comes from the extracted ring, the schematics or the model.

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

After reset it holds the integrator at vcm (``comp_rst``) and vctrl at vcm (``vc_rst``), enables the ring and kicks it for one reference cycle. The band search then sets the band bits from the top down. Each step counts divided-clock edges over W = 32 reference cycles and keeps the bit when the count is at most floor(W √s), with the band step s = 1.09, so the search ends on the nearest band. A count of zero restarts the ring once. If the final count is more than ceil(W (√s − 1)) + 1 from W, or N lies outside 20 to 28, ``cal_fail`` is raised and lock never follows. A short count on band 7 (other than zero) and a long count on band 0 go on to acquisition instead, because the end band of a slow or fast part can still reach its frequency within vctrl's range.

Otherwise the pump code is read from the (N, band) table, vctrl is released and the PFD is enabled after two fb falling edges. Once the count is within W ± 1 in two windows in a row, the integrator is released, ``comp_en`` and ``ota_en`` rise, and ``lock`` and ``lim`` follow. A cold start whose count does not match within 16 windows raises ``cal_fail``, and this is how a reference beyond the reach of band 0 or band 7 is flagged.

In lock, each reference edge flips a toggle that fb's falling edge samples. The first fb falling edge that finds no new reference edge drops ``pfd_en``, ``comp_en``, ``lock`` and ``lim`` at once and raises ``holdover``, with the band frozen and ``ota_en`` kept high, because the OTA holds vctrl in holdover. After 32 good fb periods in a row the loop relocks without a new search. The divided-clock counter is Gray-coded and crosses to the reference clock through two flip-flops.

The pump code is read from the (N, band) table ``rtl/icp_table.svh`` (see Pump code table).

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

The chooser steps each corner from −40 to 125 °C in 5 °C steps, with every quantity on the parabola through its values at −40, 27 and 125 °C. At each step it runs the controller's band search (``bench/blocks.py``) on the bands at vcm for every N, and again with every band 0.5 % faster and slower for the ring's mismatch and the short runs' read, and keeps every band that the search accepts. Each such point gives the band's lock point and gain from the cubic fit of its three points, as the model bench reads them, and the linear loop of ``model/loop.py`` gives its crossover and phase margin at each code. Of the codes that keep every point of an entry within 0.525 to 1.905 MHz and at 51° or more, the chooser takes the one whose worst point lies nearest 1 MHz by ratio. An entry that the search never reaches gets the code of the point whose band lies nearest N × 25 MHz, with the band scaled to it.

The figures below are the chooser's, from the model on the table bench's block runs (extracted ring, schematics of the other blocks) recorded in the header of ``rtl/icp_table.csv``:

.. list-table::
   :header-rows: 1

   * - Over every entry that the search reaches
     - Figure
   * - Crossover
     - 0.698 to 1.449 MHz
   * - Phase margin
     - 55.5° or more
   * - Icp·Kvco/N against the plan's 100 µA × 260 MHz/V / 25
     - 0.53 to 1.60
   * - Least margin
     - ff, −40 °C, N = 25, band 6, code 1: 1.449 MHz, 55.5°
   * - Lowest crossover
     - ss, 125 °C, N = 22, band 4, code 0: 0.698 MHz, 60.2°
   * - Codes used
     - 0 and 1; tt at N = 25 is on band 6, code 1

The table uses only the two lowest codes (50 and 60 µA at tt), because the drawn ring's gain is about 1.7 times the plan's 260 MHz/V. Icp·Kvco/N still spreads from 0.53 to 1.60 of the plan's figure, against its ±20 %, because tt and ss choose the same bands with gains about 1.3 times apart and one code must hold every temperature of a corner. The crossover spreads less, by 2.1 times, because R1 is higher where the gain is lower, and it stays within its window with 50° of margin or more at every point.

Every point's crossover comes from the bands' three-point fits. The margin bench's local fit about the lock point reads up to 10 % more gain (626 against 566 MHz/V at ff, −40 °C, N = 25, margin bench of the clean-clone run of commit b457020 against the chooser), so a point's crossover there can be up to 10 % higher than the chooser's. The least-margin point still gives 1.59 MHz and 54.7° on the margin bench in that run (extracted ring and schematics through the linear model).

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

Two rows of ``signoff/stohold.toml`` keep the review's case (design review, Y1) and the table's least margin in CI. The margin bench (``bench/margin.py``) finds the lock point as the controller does, at the row's temperature and N, and runs the linear loop on the block runs there.

Holdover and spur away from the corners' own lock points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The highest Icp·Kvco/N of the table is at ff, −40 °C, N = 25, the point that CI's holdover and spur benches already run at ff. The next, away from N = 25, is at ff, −40 °C, N = 27. The holdover and spur benches were run once there and at the review's case, outside CI, with the lock point's N as a bench parameter (extracted ring, schematics of the other blocks, on the tree of commit 0b74ab0):

.. list-table::
   :header-rows: 1

   * - Point
     - Band, code, gain
     - Holdover drift
     - Step at gating
     - Reference spur
     - Command
   * - ff, −40 °C, N = 27
     - 7, 1, 650 MHz/V
     - 0.71 %
     - 0.43 %
     - −41.9 dBc
     - ``signoff sim signoff/stohold.toml holdover spur --corner ff --at ratio=27``
   * - ff, 27 °C, N = 26
     - 6, 0, 554 MHz/V
     - 0.51 %
     - 0.33 %
     - −44.0 dBc
     - ``signoff sim signoff/stohold.toml holdover spur --corner ff --at temp=27 --at ratio=26``

With the old code 5 at the review's case the spur bench gave −37.7 dBc.

What the compensation buys
--------------------------

A loop whose compensation is off runs on its main pump alone: to use the PLL that way, hold ``comp_en`` and ``ota_en`` low at the core's pins, whatever the controller drives. The main pump then returns the leakage itself in every reference cycle, so fb settles late by about the leakage over the pump current times the reference period (1 µA on 59.9 µA at tt, code 1: 668 ps), and the filter's voltage saws at 25 MHz.

``make comp-off`` (outside CI, 5,507 s of CPU and about 12 minutes on 8 cores) runs three benches at tt, ss and ff with 1 µA of leakage, once with ``comp_en`` and ``ota_en`` high and once with both low, and at ss with the compensation on at 0, 1 and 2 µA, the end of the OTA's ±2 µA output range. ``bench/comp_table.py`` prints the tables below from the runs' logs. Every figure comes from that run on the tree of commit 9aba393, with the extracted ring and the schematics of the other blocks:

- the loop bench's settling run alone (``bench/loop.py settle``): the same presets and 0.5 ns phase step as the loop bench, so with the compensation on it repeats the loop bench's own run and figures. With it off, the loop settles to its own static phase error. "Within 5 ps from" is the first reference edge after which the error stays within 5 ps (1 % of the step) of its settled value, counted from the start of the run;
- the spur bench, with fb late by the main pump's own lock when the compensation is off, where the main pump's charge per cycle, read through the real PFD with the edges together and grown at its up current, equals the leakage's; a lock a little off that lag leaves a slow ramp of vctrl, which the bench removes before it reads the 25 MHz tone (tt: +0.10 mV/µs);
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
     - +6.3
     - 1.82
     - −45.8
     - 0.409
     - 0.304
   * - tt
     - off
     - 1.004
     - +679.1
     - 2.18
     - −32.8
     - 7.245
     - 0.960
   * - ss
     - on
     - 1.003
     - +39.6
     - 2.06
     - −53.1
     - 0.219
     - 0.199
   * - ss
     - off
     - 1.003
     - +871.0
     - 3.06
     - −36.1
     - 4.748
     - 0.750
   * - ff
     - on
     - 1.007
     - −13.2
     - 1.18
     - −42.2
     - 0.734
     - 0.449
   * - ff
     - off
     - 1.007
     - +523.0
     - 1.78
     - −29.5
     - 10.882
     - 1.215
   * - Limit
     - 
     - 
     - ≤ 100
     - 
     - ≤ −35
     - < 1
     - reported

The limits are the specification's, with the compensation on. With it off, the static phase error misses its limit at every corner (523 to 871 ps against 100 ps), the holdover drift misses at every corner (4.7 to 10.9 % against 1 %), and the reference spur misses at ff (−29.5 dBc) and holds by 1.1 dB at ss. The loop still settles at every corner, 0.4 to 1.0 µs later than with the compensation on, because its phase has to travel from 0.5 ns early to the late lock.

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
     - +39.6
     - 2.06
     - −53.1
     - 0.220
     - 0.200
   * - ss
     - on
     - 1.003
     - +39.6
     - 2.06
     - −53.1
     - 0.219
     - 0.199
   * - ss
     - on
     - 2.000
     - +39.5
     - 2.06
     - −53.1
     - 0.219
     - 0.199
   * - Limit
     - 
     - 
     - ≤ 100
     - 
     - ≤ −35
     - < 1
     - reported

The OTA returns the leakage at each of the three, so the static phase error, spur and drift stay where they are from 0 to 2 µA: at ss the static phase error comes mostly from the compensation pump's null, where fb lags by 50 ps in the spur bench's charge runs, and the holdover drift of 0.22 % is the same with no leakage at all, so it comes from the filter and OTA themselves and not from the leakage. Across the sweep, vcl moves from 0.810 to 1.037 V.

Performance
-----------

All figures come from the clean-clone run of commit b457020. Loop, holdover, spur, ring, phases, search and divider figures are simulated with the extracted netlist of the drawn ring, its parallel fingers merged, and the schematics of the other blocks. Model figures come from the real-number model and the linear loop model, with parameters measured in the same way at the same corner, each the worst over the N that it covers. The ring rows are the worse of −40 and 125 °C at each corner.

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
     - loop bench, extracted ring
   * - Static phase error
     - 6.3 ps
     - 39.6 ps
     - 13.3 ps
     - 100 ps
     - loop bench settling run, extracted ring
   * - Model against the settling run, phase step of 0.5 ns
     - 6.8 %
     - 8.7 %
     - 8.0 %
     - 20 %
     - loop bench
   * - Compensation return rate over the model's, vcl 12 mV above settled
     - 1.00
     - 1.00
     - 1.00
     - 0.7 to 1.3
     - loop bench return run, extracted ring
   * - Power with 32 sampler loads
     - 12.0 mW
     - 
     - 
     - 40 mW
     - loop bench transistor run, extracted ring
   * - Output drift over 10 µs of holdover
     - 0.41 %
     - 0.22 %
     - 0.73 %
     - 1 %
     - holdover bench, extracted ring
   * - Output step at pump gating
     - 0.30 %
     - 0.20 %
     - 0.45 %
     - reported
     - holdover bench, extracted ring
   * - Reference spur
     - -45.8 dBc
     - -53.1 dBc
     - -42.2 dBc
     - −35 dBc
     - spur bench, extracted ring
   * - Lowest frequency of band 0 (vctrl 0.5 V), worst of −40 and 125 °C
     - 373 MHz
     - 355 MHz
     - 384 MHz
     - 500 MHz
     - ring bench, extracted ring
   * - Highest frequency of band 7 (vctrl 1.2 V), worst of −40 and 125 °C
     - 793 MHz
     - 752 MHz
     - 833 MHz
     - 700 MHz
     - ring bench, extracted ring
   * - Least overlap of adjacent bands
     - 88 %
     - 84 %
     - 91 %
     - 10 %
     - ring bench, extracted ring
   * - Least tuning of a band over vctrl 0.5 to 1.2 V
     - 1.52×
     - 1.45×
     - 1.61×
     - 1.35×
     - ring bench, extracted ring
   * - Frequency change per volt of a 30 mV supply step, lock points of N = 20 and 28, worst of −40 and 125 °C
     - 25.1 MHz/V
     - 41.7 MHz/V
     - 29.2 MHz/V
     - 60 MHz/V
     - ring bench, extracted ring
   * - Bands that the search picks and that miss their frequency, here or at the other temperature end
     - 0
     - 0
     - 0
     - 0
     - ring bench, extracted ring
   * - Mismatch samples whose end band the search rejects although it reaches its frequency
     - 0 of 4
     - 0 of 4
     - 0 of 4
     - 0
     - search bench, extracted ring, band 7 at −40 °C and band 0 at 125 °C
   * - Worst adjacent phase-spacing error at 625 MHz
     - 7.40 ps
     - 
     - 
     - 8 ps
     - phases bench, extracted ring, 30 mismatch samples at tt
   * - Random jitter, 10 kHz to 12.5 MHz (estimate)
     - 12.8 ps
     - 
     - 
     - 15 ps
     - jitter bench, extracted ring with schematics, ISF and .noise through the linear loop model
   * - Crossover, worst of N = 20 to 28
     - 1.11 MHz
     - 0.70 MHz
     - 1.55 MHz
     - 0.5 to 2 MHz
     - model
   * - Phase margin, worst of N = 20 to 28
     - 58.0°
     - 59.7°
     - 54.9°
     - 50°
     - model
   * - Crossover over the compensation zero, worst of N = 20 to 28
     - 39.6
     - 38.3
     - 39.7
     - 20
     - model
   * - Compensation within 2 % of the leakage, worst of N = 20, 25, 28
     - 26.2 µs
     - 34.6 µs
     - 20.0 µs
     - 40 µs
     - model
   * - Cold start to lock
     - 8.3 µs
     - 8.3 µs
     - 8.3 µs
     - 15 µs (stretch)
     - model
   * - Main pump's net current with the compensation pump nulled, worst code that the table uses
     - 0.02 nA
     - 0.22 nA
     - 0.19 nA
     - 5 nA (plan)
     - model bench block runs, schematic
   * - Crossover at ff, 27 °C, N = 26 (design review, Y1)
     - 
     - 
     - 1.16 MHz
     - 0.5 to 2 MHz
     - margin bench, block runs at 27 °C through the linear model
   * - Phase margin at ff, 27 °C, N = 26
     - 
     - 
     - 56.6°
     - 50°
     - margin bench, block runs at 27 °C through the linear model
   * - Crossover and margin at the table's least margin (ff, −40 °C, N = 25)
     - 
     - 
     - 1.59 MHz, 54.7°
     - 0.5 to 2 MHz, 50°
     - margin bench, block runs through the linear model
   * - Band and pump code at N = 25
     - 6, 1
     - 7, 0
     - 6, 1
     - 
     - model bench

The controller's bench around the model runs on the typical parameters that the model bench measured at tt for N = 25 on the ring, tail and buffers with the pump code table of commit 0b74ab0, with ``signoff sim`` (``model/params_tt.json``). It passes all of its cases with no failure and no unknown output after reset, flags a reference too slow and one too fast for any band through acquisition (the slow one below band 0 with vctrl at ground, because the model's band tables run on in a straight line below the control window), locks a part whose top band is short or whose bottom band is long at vcm, gates the pumps 0.50 reference periods after a missing edge, and relocks.

The controller goes through the stock OpenROAD flow on sky130hd with both kit views (slow at 100 °C and 1.60 V, fast at −40 °C and 1.95 V) and a 5 % derate. Its worst setup slack is 5.44 ns at the slow view and its worst hold slack 0.084 ns at the fast view, with no routing or antenna violation. These figures come from the flow bench of the clean-clone run of commit b457020. clk_ref and clk_fb are timed as asynchronous clocks, so the holdover detector's direct comparison of the reference toggle at fb's falling edge is not timed by the flow. It relies on the divider's duty keeping that edge clear of the reference edge in lock.

Tail headroom and supply pushing
--------------------------------

The ring bench finds the band that the search picks for N = 20 and 28 and the vctrl where that band runs at N × 25 MHz, steps vdd down by 30 mV with a 0.5 ns edge 20 ns after the kick, and compares the frequency over 30 ns after the step with a run without the step over the same time. A 25 MHz ripple passes the same paths, so 5 mV of it at 60 MHz/V would give about −44 dBc. The table comes from the ring bench of the clean-clone run of commit 364ea25, on the extracted ring with the tail's schematic. The least headroom is at ss, −40 °C, N = 28, where both tail devices stay saturated (MT 178 mV against 121 mV of Vdsat, MC 136 mV against 124 mV) and the pushing is highest.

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
     - 4, 0.826 V
     - 537 mV
     - −11.0 MHz/V
     - 7, 1.010 V
     - 483 mV
     - 182 / 117 mV
     - −25.1 MHz/V
   * - tt, 125 °C
     - 1, 0.846 V
     - 647 mV
     - −10.0 MHz/V
     - 7, 0.869 V
     - 630 mV
     - 259 / 148 mV
     - −19.7 MHz/V
   * - ss, −40 °C
     - 5, 0.808 V
     - 384 mV
     - −7.9 MHz/V
     - 7, 1.071 V
     - 317 mV
     - 178 / 121 mV
     - +41.7 MHz/V
   * - ss, 125 °C
     - 3, 0.776 V
     - 508 mV
     - −9.8 MHz/V
     - 7, 0.921 V
     - 458 mV
     - 259 / 153 mV
     - −5.4 MHz/V
   * - ff, −40 °C
     - 2, 0.886 V
     - 677 mV
     - −18.0 MHz/V
     - 7, 0.966 V
     - 647 mV
     - 180 / 113 mV
     - −29.2 MHz/V
   * - ff, 125 °C
     - 0, 0.817 V
     - 812 mV
     - −15.3 MHz/V
     - 7, 0.840 V
     - 797 mV
     - 256 / 143 mV
     - −22.4 MHz/V

Random jitter
-------------

The jitter bench (``bench/jitter.py``) estimates the random jitter of the locked output at tt, integrated from 10 kHz to 12.5 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is built from simulated sensitivities and device noise in the manner of the linear time-variant theory of "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee). It is an estimate, and the jitter of a noiseless run is never read as random jitter. The ring is the extracted netlist with its fingers merged, and the tail, phase buffers, lane loads, pumps, PFD, OTA, filter and bias are schematics.

The bench first finds the lock point at N = 25 as the holdover and spur benches do. At tt, in the clean-clone run of commit b457020 (extracted ring, schematics of the other blocks), that is band 6, pump code 1, vctrl 0.850 V and 472.2 MHz/V. It then makes one transient of the oscillator from the ``kick`` preset (trap, 200 steps a cycle) and measures the following:

* The impulse sensitivity function (ISF) of p0, from 32 charge kicks of 1 fC into p0 (a current pulse of 20 ps, 0.25 % of the node's charge swing of 410 fC), four cycles apart and spread over the cycle. A kick's shift is the step that it leaves in the rising and falling edge times of all eight phase nodes. Each edge train is fitted with a quadratic drift through the edges before the kick and those from 1.5 cycles after it, and the median over the sixteen trains is used. Γ(x) = 2π Δt/T · q_max/Δq, where Δt is the advance of the edges and x is the kick's place after p0's rising mid-swing crossing.
* The phase offsets of p1 to p7 against p0. By the ring's symmetry every phase node is given p0's ISF delayed by its own offset. The offsets come out at multiples of T/8 within about 0.001 of a cycle, and four more kicks into p2 in the same run match p0's ISF so delayed within 3.6 % of its peak. The bench stops if they differ by more than 30 %.
* The ring's gain per tail current, 0.327 MHz/µA, from a 20 µA step into vtail at the end of the run.

Every ring transistor is then copied with its terminals held at the transient's voltages at 15 instants of the cycle before the first kick, and one ``.noise`` (on the default solver, because KLU breaks ``.noise``) gives each copy's drain-current noise, thermal and flicker, from 1 kHz to 100 MHz. Devices that differ only by the phase node that they sit on share one noise waveform, so together they sample it 120 times a cycle. A device's noise enters the phase node on its drain or source with the effective ISF Γ·α, where α follows its noise over the cycle. A band switch's noise is taken into the phase node behind its bank capacitor in full, which overstates it. For a device whose one-sided noise density is S(x) over the cycle, the single-sideband phase noise is

* L(f) = ⟨Γ² S⟩ / (2 q_max² (2πf)²) for thermal noise, and
* L(f) = ⟨Γ √S(f)⟩² / (2 q_max² (2πf)²) for flicker noise, which gives the 1/f³ region from the ISF's mean,

where ⟨⟩ is the mean over one cycle. The tail is taken as a stationary source: its output noise current with vtail held at its mean (a ``.noise`` of the tail and bias block at the lock point) becomes frequency noise through the gain per tail current, L(f) = K² S(f) / (2 f²).

The loop's noise transfers come from ``model/loop.py`` (``noise_transfers``), on the open loop that the model uses for its crossover: Icp, Kvco, R1, C1, C2, the compensation zero, N and half a reference period of delay. The bench measures what they need in block runs: Icp 59.9 µA, the OTA's 10.26 µS at vcl, R1, C1, C2 and Ccl from the filter's impedance, and the pumps' on-time of 216.8 ps through the real PFD at the lock's code. The main pump's output noise with both sources on is scaled by its duty, the on-time over the reference period. The OTA's output noise current enters vctrl, and R1 contributes 4kT·R1 in series with C1. The reference is not simulated. The bench assumes a 25 MHz crystal oscillator of −130, −145, −155 and −160 dBc/Hz at 1 kHz, 10 kHz, 100 kHz and 1 MHz and beyond, which is an assumption and not a measured part. The phase-noise sum is integrated as σφ² = 2∫L(f) df, and σt = σφ / (2π · 625 MHz).

The following figures come from the jitter bench of the clean-clone run of commit b457020, on the quieter tail and the 11-finger ring, with the pump code table chosen over every temperature (tt at N = 25 on code 1). The bench took 256 s of CPU there. On the earlier table (code 3, crossover 1.53 MHz) the same ring and tail gave 11.4 ps (clean-clone run of commit 364ea25). On the first cascoded tail the same bench gave 60.4 ps (clean-clone run of commit 9645ba1), 99.2 % of it from the tail, and before the tail was cascoded 79.2 ps (commit e906223).

.. list-table::
   :header-rows: 1

   * - Source
     - Free-running L at 1 MHz
     - Locked L at 1 MHz
     - Share of the integrated phase variance
   * - Ring NMOS
     - −115.9 dBc/Hz
     - −116.5 dBc/Hz
     - 0.40 %
   * - Ring PMOS
     - −107.9 dBc/Hz
     - −108.5 dBc/Hz
     - 2.57 %
   * - Latches
     - −111.8 dBc/Hz
     - −112.4 dBc/Hz
     - 1.04 %
   * - Band switches (upper bound)
     - −119.5 dBc/Hz
     - −120.2 dBc/Hz
     - 0.17 %
   * - Tail and its bias
     - −92.9 dBc/Hz
     - −93.5 dBc/Hz
     - 80.92 %
   * - Main pump
     - 
     - −110.2 dBc/Hz
     - 2.37 %
   * - OTA
     - 
     - −102.4 dBc/Hz
     - 10.92 %
   * - R1
     - 
     - −110.2 dBc/Hz
     - 1.58 %
   * - Reference (assumed)
     - 
     - −131.2 dBc/Hz
     - 0.02 %

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Limit
   * - Random jitter, 10 kHz to 12.5 MHz
     - 12.8 ps (0.050 rad)
     - 15 ps
   * - Locked phase noise at 100 kHz
     - −95.5 dBc/Hz
     - 
   * - Crossover of the loop at N = 25
     - 1.17 MHz
     - 
   * - ISF, rms and mean
     - 0.616, 0.383
     -

The kick devices, which are off in lock, add nothing measurable. The tail still makes 80.9 % of the phase variance, the OTA 10.9 % and the main pump 2.4 %. At 100 kHz the largest shares of the tail's output noise are MK (41 %), MD (16 %), MS2 (10 %), MPB (5 %), MPA (4 %) and MT (3 %). The fixed part runs at 340 µA in long devices, so the noise of each of its devices weighs less against the output mirror's current, and its gate is filtered at about 2 kHz, so the reference mirror, the bias block and the filter's own resistors, which made most of the earlier tail's noise, are now small (design failures, Oscillator). Without the tail's noise the jitter would be 5.6 ps. With the pump current at 107 µA, which raises the crossover to 2 MHz, the bandwidth row's limit, the estimate would be 10.2 ps. The table centres the crossover on 1 MHz rather than on the 1.5 MHz that tt once ran at, which costs 1.4 ps of this estimate and moves the worst crossover at ff from 1.89 to 1.55 MHz and the worst margin from 52.4° to 54.9° (model bench).

The estimate leaves out the noise of the phase buffers, divider, PFD and compensation pump, the tail's noise near the harmonics of the oscillation, the ring's own noise current drawn through vtail, and the noise of the 20 µA reference into ``iref``, which the bench drives from an ideal source. Each block's noise run has a bias block of its own, so the bias block's noise is counted once in each, as if uncorrelated. It takes the ISF at 625.6 MHz, the ring's frequency at the lock point's vctrl once its tail has settled.

.. image:: plots/phase_noise.png

Phase noise by source at tt, free-running and locked, written by ``bench/plot_phase_noise.py`` from the ``phase_noise.csv`` that the jitter bench of the clean-clone run of commit b457020 wrote in its run folder.

Blocks
------

The figures below come from the clean-clone run of commit 364ea25, whose blocks and ring are those of the performance table's run (the later commits changed the pump code table and the benches only), unless a row names another run. Every block but the ring is simulated from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Block
     - Design
     - Measured
   * - ``pfd``
     - Two kit flip-flops. A weak NAND through R1 into a MIM load times the overlap and gates the outputs. The pulse limit is a NOR into a res_high_po and MIM RC, sharpened by an inverter, all standard-threshold, and its cut clears both flip-flops.
     - PFD bench: overlap 209 ps (ss 289 ps, ff 152 ps). Cut 2.99 to 3.09 ns (ss 3.78 to 4.24 ns, ff 2.32 to 2.35 ns) over both temperature ends. Edges matched within 5 ps. No model-check error at any corner.
   * - ``cp_main``, ``cp_comp``, ``cp_amp``
     - One source-switched, cascoded 2.5 µA cell, four a unit in cp_main and one in cp_comp, on the same drivers, so the compensation pump follows the code at a quarter and carries a quarter of the main pump's switching error. The cascode bias keeps both cascode source nodes outside vctrl and vcl over the lock range, the cascodes of a code unit that is off are switched off with it, and cp_main's bias decoupling is four times cp_comp's. cp_amp holds cp_comp's idle output at vcl.
     - Model bench: Icp (5 + code) × 10 µA at tt (49.9 to 119.7 µA), ss 40.6 to 97.4 µA, ff 61.1 to 146.6 µA. α = 4.00 at every code and corner. Net current with cp_comp nulled as in the table above, and at most 1.1 nA over every code and vctrl 0.72 to 1.0 V at ss in block runs outside CI. Up and down match within 0.8 % over vctrl 0.5 to 1.2 V. In a probe of the spur bench's deck at tt, outside CI and before the cascode bias changed, cp_main drew about 13 fC from vctrl within 1.5 ns after each pulse and returned it over about 35 ns, which sets the reference spur.
   * - ``bias``
     - vcm as 9/19 of the supply. The pump unit current is vcm across a res_high_po resistor through a V-I loop.
     - Model bench: vcm 0.853 V at tt (ss 0.810 V, ff 0.895 V). Unit current 10.0 µA at tt.
   * - ``ota``
     - Complementary lvt input pairs in weak inversion, each degenerated by six res_high_po units (352 kΩ), folded-cascode output.
     - Model bench, OTA swept up and back down: Gcl 10.3 µS at tt (ss 8.8 µS, ff 11.9 µS). Compensation zero 23.8 kHz (ss 18.2 kHz, ff 31.1 kHz), within the plan's 17.5 to 34 kHz at every corner, and the crossover over the zero is 39.3 or more. The output range at ss is −3.0 to +5.1 µA, and with ``ota_en`` low the output stays within 27 pA (block runs outside CI).
   * - ``lpf``, ``comp_int``
     - R1 6.8 kΩ (res_high_po), C1 100 pF, C2 4.2 pF, Ccl 17 pF (cap_mim_m3_1, ten plates), lvt transmission-gate preset and reset switches.
     - Model bench impedance fit at tt, with the wire loads (clean-clone run of commit 364ea25): R1 6.80 kΩ, C1 100 pF, C2 4.23 pF, Ccl 17.2 pF.
   * - ``vco_tail``
     - A native NMOS pair, degenerated by a res_high_po_1p41 of about 2.5 kΩ, converts vctrl against vref, a 9/19 divider of the supply as vcm is, filtered to about 1 µs. A fixed 340 µA sink of long devices (2.5/4 µm units), cascoded by a low-Vt device on an 11/19 tap of the same divider, less the vref side's current folds into a cascoded PMOS mirror of 25:4 into vtail (MT and MC, 60/0.5 µm units), so at vctrl = vcm the ring gets about the same current at every corner and temperature. The sinks' gate is filtered through 5.2 MΩ and 10 pF (a corner near 2 kHz), which keeps the noise of the reference mirror, the bias block and the filter's own resistors out of the ring, and the filter is shorted while ``en`` is low so that the ring starts at once. The cascode gate comes from a replica diode that follows vdd, the cascodes' tap has 1.7 pF of its own, and the vctrl side's drain sits on a diode like the vref side's, so a supply step reaches the output current only through the devices' second-order conductances.
     - Ring bench, in the next row.
   * - ``vco_ring`` (drawn)
     - Four pseudo-differential stages with cross-coupled latches and a 3-bit MIM bank on every phase node, started by ``kick``. The main inverters are 19.8 µm wide (11 fingers of 1.8 µm), PMOS at minimum length and NMOS at 0.3 µm, and the latches 5.4 µm. Drawn by ``layout/vco_ring.tcl`` as eight identical phase cells in two rows about a shielded bus, so every phase node has the same wire and neighbours. 2500 µm². Each phase node carries 37 fF of coupling and wiring capacitance in the extraction.
     - Ring bench at −40 and 125 °C (clean-clone run of commit 364ea25): band 0 at 0.5 V runs at 270 to 384 MHz and band 7 at 1.2 V at 752 to 858 MHz over the corners and temperature ends, adjacent bands overlap by 84 % or more, steps are 1.06 to 1.08× at vcm, and every band tunes 1.45× or more (least at ss 125 °C). At the lock points of N = 20 and 28, vdd − vtail is 317 mV or more (ss −40 °C, N = 28), where the tail's output and cascode devices have 178 and 136 mV against 121 and 124 mV of Vdsat, and a 30 mV supply step moves the ring by at most 41.7 MHz/V there and 29.2 MHz/V or less at every other point (see Tail headroom and supply pushing). The band that the search picks reaches N × 25 MHz at the other temperature end for every N. The whole PLL draws 12.0 mW at tt at 625 MHz with its 32 sampler loads (loop bench), 0.8 mW more than on the first cascoded tail, whose fixed part drew a quarter of today's 340 µA. The drawn ring alone on a kit PMOS tail at 625 MHz, without mismatch, spaces its phases within 0.25 to 0.36 ps (``signoff run signoff/vco_ring.toml`` of the same clean-clone run, SIGNOFF PASS).
   * - ``phase_buf``, ``sampler_load``
     - Inverter pair from the vtail swing to full swing. The first inverter is ratioed while the ring's rising node turns its hvt PMOS off, so the threshold mismatch of both devices sets the spacing of the rising edges. Its NMOS is 16 µm wide and its hvt PMOS 4 µm. The sampler load is the clocked tail and precharge devices of a StrongARM sampler.
     - Phases bench: worst adjacent spacing error of the eight buffered phases at 625 MHz 7.40 ps over 30 mismatch samples at tt (clean-clone run of commit 364ea25). Loop bench: part of the 12.0 mW at tt.
   * - ``divider``, ``divider_dummy``
     - TSPC ÷2/3 prescaler and a seven-stage twisted ring, fb taken from the ring. ``rst`` sets every flip-flop without a clock. The seven other phases carry a kit-device gate load of its clocked input stage, one PMOS and one NMOS of the stage's summed widths.
     - Divider bench, clocked by the ring: counts right at N = 20, 25 and 28, in the top band with vctrl at the supply and from five forced bad states at every corner. fb high 45.6 to 52.1 %. Delay from ck0 to fb 394 ps at tt (ss 511 ps, ff 305 ps), from the model bench.

Extracted ring netlist
----------------------

Magic extracts each finger of the drawn ring as its own device, 184 transistors against the schematic's 64. ``make extract`` extracts ``build/layout/vco_ring.gds`` again with coupling capacitance (``layout/vco_ring_extract.tcl``) and merges the equal parallel fingers of each device (``layout/merge_fingers.py``) into ``build/layout/vco_ring_merged.spice``. Both sign-off configurations name that file as the ring's ``extracted`` netlist, and every make target that simulates the ring builds it first. A merged device is one finger of the drawn width with ``m`` and ``mult`` set to the finger count, and its junction areas and perimeters are the fingers' mean at each of its two diffusion nodes. The kit's models are binned on the finger's width and draw mismatch as 1/sqrt(l·w·mult), so the merged device keeps both the fingers' speed and their combined mismatch. The 24 MIM capacitors and all 422 wiring capacitors (44 of them zero) keep Magic's values, the wiring capacitors sorted by their nodes, and the ports follow the schematic's order. signoff's LVS and pex checks pass on it, and the bank fault is caught by LVS.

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

These figures come from the extracted layout, outside CI: ``signoff run signoff/vco_ring.toml -j 2`` on the tree of commit e7b5f69 for the merged netlist (SIGNOFF PASS, with the bank fault caught by LVS), and the same bench with the ``extracted`` key taken out, on the tree of commit 48ef5d5, for Magic's netlist. CPU times move by a few seconds with the machine's load.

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

.. csv-table:: Phases bench at tt, per sample
   :header: "Sample", "vctrl, Magic's (V)", "MHz, Magic's", "Error, Magic's (ps)", "vctrl, merged (V)", "MHz, merged", "Error, merged (ps)"

   1, 0.8718, 625.09, 4.43, 0.8657, 624.65, 3.87
   2, 0.9774, 627.51, 5.99, 0.9787, 627.50, 5.74
   3, 0.8850, 626.51, 3.00, 0.8850, 626.88, 2.98
   4, 0.8976, 624.96, 5.02, 0.8850, 622.40, 4.89
   5, 0.9149, 625.37, 4.52, 0.9173, 625.37, 3.77
   6, 0.8850, 626.23, 3.87, 0.8850, 625.33, 5.36
   7, 0.8850, 627.34, 3.28, 0.8708, 625.04, 6.18
   8, 0.8850, 628.07, 4.02, 0.8716, 624.93, 4.72
   9, 0.9075, 625.72, 3.45, 0.9139, 625.85, 6.50
   10, 0.9225, 625.29, 4.35, 0.9221, 625.29, 3.33
   11, 0.8671, 624.78, 5.30, 0.8665, 624.79, 5.29
   12, 0.9388, 626.03, 3.80, 0.9384, 626.02, 2.76
   13, 0.9277, 626.34, 3.15, 0.9300, 626.36, 3.30
   14, 0.8850, 626.32, 3.32, 0.8850, 627.17, 2.39
   15, 0.8737, 624.91, 5.14, 0.8742, 624.91, 4.53
   16, 0.8850, 627.63, 2.10, 0.8850, 627.72, 6.12
   17, 0.8850, 623.92, 1.96, 0.8850, 625.33, 3.22
   18, 0.8352, 625.17, 3.45, 0.8321, 625.20, 2.71
   19, 0.8604, 624.75, 2.77, 0.8605, 624.74, 2.95
   20, 0.8850, 626.41, 3.61, 0.8850, 626.62, 4.44
   21, 0.8544, 624.47, 2.55, 0.8571, 624.45, 7.03
   22, 0.8724, 625.14, 4.11, 0.8733, 625.12, 3.47
   23, 0.8850, 622.40, 4.65, 0.8850, 623.52, 4.07
   24, 0.8763, 624.94, 3.36, 0.8757, 624.91, 6.98
   25, 0.8850, 624.39, 6.29, 0.8850, 622.74, 3.72
   26, 0.8729, 625.00, 5.54, 0.8727, 624.99, 1.63
   27, 0.8044, 626.00, 4.99, 0.8036, 626.01, 2.87
   28, 0.8538, 624.82, 5.65, 0.8530, 624.79, 6.08
   29, 0.8667, 624.61, 2.66, 0.8718, 625.09, 3.41
   30, 0.9150, 625.32, 2.37, 0.9149, 625.35, 3.72

The phases runs used ``STOHOLD_JOBS=1``:

.. code-block:: sh

   make extract
   signoff sim signoff/stohold.toml phases --corner tt --samples 30 -j 3
   signoff run signoff/vco_ring.toml -j 2

Plots
-----

.. image:: plots/tuning.png

Tuning curves of every band from the ring bench at ss, 125 °C: the schematic without wiring (``signoff sim ... --schematic`` on the tree of commit 364ea25) and the drawn ring (clean-clone run of commit 364ea25). The drawn ring runs at about 0.85 of the bare schematic. The bench reads each band at three points (0.5 V, vcm and 1.2 V).

.. image:: plots/lock_tt.png

Settling run and ten transistor cycles at tt with the drawn ring (merged extraction) and the quieter tail, from the loop bench of the clean-clone run of commit b457020. ``make lock`` makes it again.

.. image:: plots/vco_ring_layout.png

The drawn ring, from ``make layout-plot``.
