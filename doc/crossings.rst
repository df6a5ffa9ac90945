Crossings
=========

The sign-off runs every bench at tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). The specification's ranges allow corners that these three do not reach, where the slow or fast transistors meet the other temperature, the low supply, or passives that spread the other way. Each block's shortest bench runs once at four such crossings, outside CI, with ``make crossings``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold``
     - ss
     - 1.71 V
     - −40 °C
     - high
   * - ``ff_hot``
     - ff
     - 1.71 V
     - 125 °C
     - low
   * - ``ff_rc_high``
     - ff
     - 1.89 V
     - −40 °C
     - high
   * - ``ss_rc_low``
     - ss
     - 1.71 V
     - 125 °C
     - low

The corners are written in ``bench/crossings.toml``, which includes ``signoff/stohold.toml`` whole, so every bench and row is the sign-off's own. The benches, one for each block or group of blocks:

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
   * - ``pfd``
     - PFD with its pump loads, at both temperature ends of the crossing's process and supply
   * - ``ring``
     - tail, drawn ring, phase buffers, lane loads and divider dummies, at −40 and 125 °C
   * - ``divider``
     - divider clocked by the ring
   * - ``holdover``, ``spur``
     - pumps, filter, integrator, OTA and bias in lock
   * - ``model``
     - the loop's rows through the model, on block runs at the crossing
   * - ``loop``
     - the whole loop in the two-run form

The phases and search benches (mismatch at tt and at the three corners), the jitter bench (tt), the margin bench (rows at ff) and the controller's logic and flow benches (no transistor corner) are not run at the crossings.

``make crossings`` starts one ``signoff sim bench/crossings.toml BENCH --corner CROSSING`` for each bench and crossing, so that every log holds signoff's verdict at that crossing, and ``bench/crossings_table.py`` writes every result into the table below, misses and failed runs too. The target fails when any row is missed or any run fails. Its run on commit 5c79a33 took 3,607 s of CPU in the benches.

First run
---------

The first run was made on the tree of commit 448f62c with the four corners added and each bench run once over all four. Three things broke there:

.. list-table::
   :header-rows: 1

   * - What broke
     - Where
     - Cause
     - Mend
   * - ``pfd_reset`` and ``pfd_reset_ends`` missed: both outputs on for 321.1 ps against 300 ps
     - ``ss_cold``
     - The reset-delay MIM, 1.2 µm a side, is set mostly by its edges, which the kit's corners widen and narrow, so it follows the gates (design failures, PFD and divider).
     - The delay load is a MOS gate, which keeps within 2 % over the corners. The overlap is now 164 to 278 ps over the corners' temperature ends, and ``pfd_reset_ends``, a stretch row before, now binds, so ss at −40 °C stays a row of the sign-off.
   * - ``model_agreement`` missed: 125.6 % against 20 %
     - ``ff_rc_high``
     - One 1.6 ns step of the settling run crossed both clocks' falling edges, and the dn flip-flop set without a clock (design failures, Whole loop). The loop recovered, and lock, static phase error and the return run held.
     - The settling, return and compensation-off runs place solver points about the falling edges too. The same crossing then agreed within 9.3 % (``signoff sim bench/crossings.toml loop --corner ff_rc_high`` on the tree of commit 5c79a33).
   * - The divider bench failed: ck0 at 485.3, 639.0, 506.6 and 587.1 MHz in its nominal run, outside the ranges that set its length and time step
     - every crossing
     - The bench's ck0 ranges are the three corners' own.
     - The bench has ranges for the four crossings. Run again with them, it counted right at every N, from every forced bad state and in the top band at all four, with fb high 45.59 to 52.15 % of its period.

Every other row held at every crossing in that run. The least margins were: static phase error 25.0 ps (``ss_cold``), reference spur −46.1 dBc (``ff_hot``), holdover drift 0.498 % (``ss_rc_low``), crossover 0.81 to 1.27 MHz, phase margin 56.0° (``ss_rc_low``), compensation settling 32.9 µs (``ff_rc_high``), lowest band's top 409.2 MHz (``ff_hot``, 125 °C), highest band's top 751.5 MHz (``ss_cold``, −40 °C), overlap 84.1 %, tuning ratio 1.45 and supply pushing 44.6 MHz/V (``ss_rc_low``, −40 °C). The loop locked at all four.

Results
-------

.. include:: crossings_table.rst
