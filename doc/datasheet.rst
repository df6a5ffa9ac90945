Stohold datasheet
=================

Stohold multiplies a 25 MHz reference by N = 20 to 28 and delivers eight phases of 500 to 700 MHz (625 MHz at N = 25) to the samplers of four 2.5 Gb/s lanes. A leakage-compensation loop returns the charge that the loop filter loses, so the main pump no longer has to restore it each reference cycle. A controller on the reference clock calibrates the ring's band, sets the pump current for N and the band, closes the loop and watches for a missing reference.

Status
------

The loop is closed on the schematic at every corner in the two-run form, and the model, the controller and the PFD, divider and logic benches run in CI. The ring, holdover, spur and jitter benches, the drawn ring and the controller's OpenROAD flow are not built yet, and every open item stands in ``signoff/pending``. All figures here come from schematics with junction areas and estimated wire loads, or from the model, as each table says.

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

The pump code table holds Icp·Kvco/N at its N = 25 value. It is written by ``rtl/icp_table.py`` from the ring's band frequencies and gains and the pump currents measured by the model bench's block runs at each corner (``rtl/icp_table.csv``). Where ss and tt choose the same band for the same N (N = 26 and 28), the code that is best for both leaves Icp·Kvco/N up to 34 % from its target at one of them, so the plan's ±20 % holds only for the other ratios. The bandwidth and phase margin rows hold at N = 20, 25 and 28.

PERFORMANCE

Blocks
------

The figures below come from the block benches or from development runs of each block's schematic with its real load, as the last column says.

BLOCKS

Rules for parts not built yet
-----------------------------

These rules come from the reviews of the plan, and each stands in ``signoff/pending`` until its bench exists.

* Every band that the band search can choose at one temperature end reaches the same frequency at the other end within vctrl 0.5 to 1.2 V. The ring bench will check it.
* A settling run starts with vcl 12 mV (0.1 µA) from its settled value and requires vcl to move back at about the model's rate.
* Every band tunes at least 1.35× over vctrl 0.5 to 1.2 V at every corner and temperature end.
