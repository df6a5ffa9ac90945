# Stohold

Stohold is an integer-N charge-pump PLL on SKY130 (1.8 V ±5 %, −40 to 125 °C) that makes the eight-phase 625 MHz sampling clock of a quad 2.5 Gb/s serial receiver. It multiplies a 25 MHz reference by N = 20 to 28, so the output runs from 500 to 700 MHz. Its loop filter leaks at hot corners, so a second, slow loop measures the charge that the filter loses and returns it: a compensation pump on the main pump's drivers charges a MIM integrator, and an OTA driven by the integrator feeds the lost current back into the filter. The main pump then no longer restores the leakage once per reference cycle, which keeps static phase error, reference spur and holdover drift small.

```
 ref ─►┌─────┐ up,dn ┌─────────┐  vctrl   ┌──────────┐ vtail ┌──────────┐ p0..p7 ┌───────────┐
       │ pfd ├───┬──►│ cp_main ├────┬────►│ vco_tail ├──────►│ vco_ring ├───────►│ phase_buf │─► ck0..ck7
 fb ──►└─────┘   │   └─────────┘   lpf    └──────────┘       └──────────┘        └─────┬─────┘   (4 sampler_load each)
  ▲              │   ┌─────────┐    ▲ out                                              │ ck0
  │              └──►│ cp_comp ├─┐  │                                                  │
  │                  └─────────┘ │ ┌┴────┐                                             │
  │                    comp_int ═╧═┤ ota │◄─ vcm (bias)                                │
  │                        vcl     └─────┘                                             │
  └────────────────────── fb ◄──── divider (TSPC, ÷N) ◄────────────────────────────────┘
                                  └─► prescaler (TSPC, ÷4) ─► pre[1:0]
              stohold_ctrl (SystemVerilog, on the reference): band search, gain calibration, icp, psel, enables,
              kick, lim, lock, holdover, cal_fail
```

## Status

The first release was cut on commit 94c1572, where `signoff run signoff/stohold.toml --release` and `signoff run signoff/vco_ring.toml --release` ended `SIGNOFF PASS` with all 49 rows met at every corner and the 3 planted faults caught. A review of that release found four faults that its rows did not see (design review, Review of the first release). Since then the controller's missed-edge detector is armed whenever the PFD is enabled, so a reference lost during relock or acquisition returns the loop to holdover, and a relock that never matches raises `cal_fail`. The PFD keeps the cut pulses at a missing reference edge out of the compensation pump, which cut the holdover drift by about four times. Every bench takes its band from one search, the pump code table is chosen over the search's count rounding and the ring's mismatch, and the phases are judged at the band that the search picks, at every corner, with a budget on their spread. The ring's tail and the compensation OTA were then made quieter for the receiver's timing budget: random jitter at tt fell from 13.96 ps to 5.51 ps, and it is now judged at every corner and at N = 20, 25 and 28. The loop now tunes its own gain. After the band search the controller counts the ring through a divide-by-4 prescaler at vcm and at vB, two taps of one ladder that a buffered preset holds on vctrl, and sets the main pump's 5-bit code (16 to 47 quarter units of vcm over a resistor of R1's width) from the gain at the lock point, so the crossover stays within 1.09 to 1.32 MHz with 55.6° of margin or more over every corner, both temperature ends, N = 20 to 28 and two sigma of ring mismatch (model), where the open-loop pump code table that it replaces spread from 0.65 to 1.50 MHz.

In the clean-clone run of `.ci/run` on commit b44ab18, `signoff run signoff/vco_ring.toml` ended `SIGNOFF PASS`, and `signoff run signoff/stohold.toml` ended `SIGNOFF OPEN`, with 67 of its 71 rows met at every corner and the 4 planted faults caught. The four open rows stand in `signoff/pending` (datasheet, and design failures). Three are budgets of the receiver's timing at tt, each missed after three recorded attempts: random jitter at 5.04 ps against 5 ps, the tail's share of it at 3.34 ps against 2.5 ps, and the spread of the phase spacing at 9.19 ps against 6.4 ps. The fourth is the calibration's own chord row: the gain that the calibration uses against the ring's gain at every lock point from 0.6 to 1.1 V misses its 5 % by up to 50 % at 0.6 V, after two recorded attempts, while at the lock points that the search reaches it is within −3.0 to +6.9 %. The specification's phase spacing is also judged outside CI on 90 samples of a second draw of parts (`make phases-wide`, row `phase_spacing_90` of `bench/phases_wide.toml`), and misses there: 8.49 ps in the worst sample against 8 ps (mean 4.17 ps, sigma 1.40 ps, on the circuits of commit ad833e6), after three recorded attempts on the phase buffer (design failures, Phase spacing on a second draw of parts). It stands open in `signoff/pending` with them. The pending list also holds three budgets of the design plan that no row judges (the loop-gain product, the main pump's net current at ss above 1.0 V and the cold start with a restart at vB) and the four blocks of the compensation that are not drawn yet. The datasheet, `doc/datasheet.rst`, is the user's document, with every figure and the run that made it.

## Results

The figures below come from that clean-clone run of commit b44ab18 on 8 cores. The ring is drawn: every loop, holdover, spur, ring, phases, search, divider, jitter and margin figure is simulated with the ring's extracted netlist, its parallel fingers merged, and with the schematics of the other blocks (junction areas and estimated wire loads). The PFD rows come from schematics alone, and the flow rows from the controller's layout by the stock flow. The model rows come from the real-number model and `model/loop.py`, whose parameters the model bench measured in the same way at the same corner, each as the worst over the N that it covers. The logic rows come from the controller's RTL around the model. signoff's own table labels every row of the PLL "schematic", because all blocks but the ring are schematics. Rows with two temperature ends or mismatch samples give the worst at each corner.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low | ≤ 500 MHz | 376.1 | 357.8 | 388.4 | ring |
| range_high | ≥ 700 MHz | 792.9 | 749.5 | 835.4 | ring |
| band_overlap | ≥ 10 % | 87.64 | 83.72 | 90.59 | ring |
| phase_spacing | ≤ 8 ps | 7.987 |  |  | phases (worst of 30) |
| lock_typical | ≥ 1 | 1 |  |  | loop |
| lock_corners | ≥ 1 | 1 | 1 | 1 | loop |
| static_phase_error | ≤ 100 ps | 2.458 | 13.09 | 9.708 | loop |
| model_agreement | ≤ 20 % | 6.781 | 9.387 | 8.58 | loop |
| power | ≤ 40 mW | 17.1 |  |  | loop |
| holdover_drift | ≤ 1 % | 0.1507 | 0.1081 | 0.202 | holdover |
| holdover_step | reported (stretch) | 0.1528 | 0.1475 | 0.174 | holdover |
| ref_spur | ≤ -35 dBc | -46.18 | -50.36 | -45.54 | spur |
| comp_settling | ≤ 40 µs | 20.84 | 28.28 | 15.88 | model |
| bandwidth | ≥ 0.5 and ≤ 2 MHz | 1.285 | 1.235 | 1.307 | model |
| phase_margin | ≥ 50 ° | 56.52 | 55.97 | 55.73 | model |
| comp_ratio | ≥ 20 | 40.3 | 52.22 | 31.11 | model |
| cold_start | ≤ 15 µs (stretch) | 12.58 | 12.58 | 12.58 | model |
| random_jitter | ≤ 15 ps | 5.039 |  |  | jitter |
| logic_bench | ≤ 0 | 0 |  |  | logic |
| reset_unknowns | ≤ 0 | 0 |  |  | logic |
| cal_failure_flagged | ≥ 1 | 1 |  |  | logic |
| holdover_entry | ≤ 2 reference periods | 0.519 |  |  | logic |
| relock | ≥ 1 | 1 |  |  | logic |
| flow_setup | ≥ 0 ns | 0.1614 |  |  | flow |
| flow_hold | ≥ 0 ns | 0.1091 |  |  | flow |
| flow_route | ≤ 0 | 0 |  |  | flow |
| pfd_reset | ≥ 150 and ≤ 300 ps | 201.9 | 252.7 | 160.1 | pfd |
| pfd_cut_short | ≥ 2 ns | 2.988 | 3.785 | 2.318 | pfd |
| pfd_cut_long | ≤ 5 ns | 3.087 | 4.252 | 2.344 | pfd |
| pfd_edge_match | ≤ 20 ps | 5.1 | 5.2 | 3.7 | pfd |
| pfd_cut_clears | ≥ 1 | 1 | 1 | 1 | pfd |
| pfd_enable_clears | ≥ 1 | 1 | 1 | 1 | pfd |
| pfd_uncut_in_acquisition | ≥ 1 | 1 | 1 | 1 | pfd |
| pfd_model_check | ≤ 0 | 0 | 0 | 0 | pfd |
| pfd_reset_ends | ≤ 300 ps | 205.2 | 272.3 | 164.9 | pfd |
| pfd_hold_short | ≥ 0.8 ns | 1.329 | 1.727 | 1.009 | pfd |
| pfd_hold_share | ≤ 60 % | 45.3 | 46.9 | 44.7 | pfd |
| pfd_hold_clean | ≥ 1 | 1 | 1 | 1 | pfd |
| pump_code_error | ≤ 1 % | 0.0202 | 0.1433 | 0.0014 | pfd |
| pump_ratio_spread | ≤ 1 % | 0.3417 | 0.1924 | 0.5085 | pfd |
| comp_polarity | ≥ 0.7 and ≤ 1.3 | 0.9898 | 1.008 | 1.002 | loop |
| bandwidth_ff_warm | ≥ 0.5 and ≤ 2 MHz |  |  | 1.242 | margin (27 °C, N = 26) |
| phase_margin_ff_warm | ≥ 50 ° |  |  | 56.12 | margin (27 °C, N = 26) |
| bandwidth_least_margin | ≥ 0.5 and ≤ 2 MHz |  | 1.109 |  | margin (−40 °C, N = 28, band 7, ring 5 % slow) |
| bandwidth_highest_crossover | ≥ 0.5 and ≤ 2 MHz |  |  | 1.22 | margin (−40 °C, N = 20, band 2, ring 5 % fast) |
| phase_margin_least_margin | ≥ 50 ° |  |  | 55.92 | margin (−40 °C, N = 20, band 2, ring 5 % fast) |
| random_jitter_corners | ≤ 15 ps |  | 4.942 | 5.287 | jitter (N = 25) |
| random_jitter_ratios | ≤ 15 ps | 5.141 |  |  | jitter (worst of N = 20 and 28) |
| random_jitter_receiver | ≤ 5 ps | 5.039 |  |  | jitter (N = 25; open) |
| jitter_tail | ≤ 2.5 ps | 3.339 |  |  | jitter (the tail's share, N = 25; open) |
| jitter_ota | ≤ 1.5 ps | 1.116 |  |  | jitter (the OTA's share, N = 25) |
| power_receiver | ≤ 20 mW | 17.1 |  |  | loop |
| comp_settling_margin | ≤ 32 µs | 20.84 | 28.28 | 15.88 | model |
| ring_tuning_ratio | ≥ 1.35 | 1.514 | 1.442 | 1.599 | ring |
| ring_band_step | ≤ 1.2 | 1.07 | 1.081 | 1.062 | ring |
| ring_search | ≤ 0 | 0 | 0 | 0 | ring |
| ring_band_reach | ≤ 0 | 0 | 0 | 0 | ring |
| ring_supply_pushing | ≤ 60 MHz/V | 20.36 | 51.52 | 25.56 | ring |
| preset_gap_error | ≤ 1 % | 0.2425 | 0.2401 | 0.2882 | ring (worst of 2 runs, three temperatures) |
| cal_chord_error | ≤ 5 % | 31.87 | 26.33 | 50.46 | ring (worst of 2; open) |
| ring_search_mismatch | ≤ 0 | 0 | 0 | 0 | search (worst of 4) |
| phase_spacing_3sigma | ≤ 6.4 ps | 9.189 |  |  | phases (mean + 3σ of 30; open) |
| phase_spacing_corners | ≤ 8 ps |  | 7.12 | 7.776 | phases (worst of 30) |
| divider_count | ≤ 0 | 0 | 0 | 0 | divider |
| divider_duty_low | ≥ 40 % | 45.63 | 45.7 | 45.59 | divider |
| divider_duty_high | ≤ 60 % | 52.1 | 52.12 | 52.08 | divider |
| divider_bad_start | ≤ 0 | 0 | 0 | 0 | divider |
| divider_top_band | ≤ 0 | 0 | 0 | 0 | divider |
| prescaler_top_band | ≤ 0 | 0 | 0 | 0 | divider |
| cal_window_error | ≤ 1 ring periods | 0.7031 |  |  | logic |
| cal_crossover | ≥ 0.96 and ≤ 1.44 MHz | 1.322 | 1.286 | 1.307 | model (the worst over three temperatures, N, rounding and ring ±5 %) |
| cal_phase_margin | ≥ 54 ° | 56.22 | 55.65 | 55.73 | model (as cal_crossover) |
| comp_settling_codes | ≤ 40 µs | 22.92 | 26.08 | 18.92 | model (the lowest and highest code) |

With the compensation off (`comp_en` and `ota_en` held low, `make comp-off` on commit f8e6d02, extracted ring with schematics), tt gives a static phase error of 677 ps, a reference spur of −32.8 dBc and a holdover drift of 7.2 %, against 5.3 ps, −45.8 dBc and 0.41 % with it on in the same run (datasheet, What the compensation buys).

Each block's shortest bench also ran once at four crossings of the specification's ranges (ss at −40 °C, ff at 125 °C and 1.71 V, and the passives against the transistors), outside CI with `make crossings` on commit e5c363c, whose circuits are those of the clean-clone run, and every row held there but the calibration's chord row, which misses there as at the corners (`doc/crossings_table.rst`).

![Lock transient at tt](doc/plots/lock_tt.png)

The lock plot comes from the loop bench at tt of the clean-clone run of commit b44ab18; `make lock` makes it again. The tuning curves of every band at every corner and temperature (`make tuning`), the phase noise by source and the layout are in the datasheet's Plots.

### CPU time

CPU time of each bench in the last clean-clone run of `.ci/run`, of commit 5bdc7ed (8 cores, empty HOME), summed over the bench's runs as each bench prints it, one thread per ngspice run (the flow on one thread):

| Bench | tt | ss | ff | All |
|---|---|---|---|---|
| `loop` | 1470 s | 1383 s | 2311 s | 5164 s |
| `model` (three temperatures) | 1288 s | 937 s | 1097 s | 3322 s |
| `ring` (−40 / 125 °C) | 582 / 546 s | 502 / 450 s | 856 / 672 s | 3608 s |
| `phases` (30 samples) | 1438 s | 1198 s | 2993 s | 5629 s |
| `search` (4 samples) | 165 s | 150 s | 211 s | 526 s |
| `jitter` (N = 20, 25, 28 at tt) | 993 s | 354 s | 420 s | 1767 s |
| `holdover` | 151 s | 164 s | 227 s | 542 s |
| `spur` | 251 s | 219 s | 295 s | 765 s |
| `divider` | 306 s | 203 s | 338 s | 847 s |
| `margin` |  | 106 s (−40 °C, N = 28) | 104 s (27 °C, N = 26), 203 s (−40 °C, N = 20) | 413 s |
| `pfd` | 187 s | 138 s | 149 s | 474 s |
| `flow` | 915 s |  |  | 915 s |
| `logic` | 57 s |  |  | 57 s |

The benches took 24,029 s of CPU and the planted faults 949 s more (divider_even_flops_not_set 725 s at three corners, lpf_short_resistor 98 s, holdover_two_misses 68 s, gain_window_short 58 s), and the drawn ring's own spacing bench 27 s: about 25,000 s in all, in 3,572 s (60 minutes) of wall time on 8 cores. That is twice the CI budget of 12,000 s and 30 minutes, and the pending list carries it as `budget_ci_cpu`. The machine of that run is slower than the one of the clean-clone run of commit b44ab18, whose circuits and benches were the same: there the benches took 10,481 s, about 10,990 s with the faults and the ring, in 1,622 s of wall time, and the pfd bench alone at tt took 68 s, where `signoff sim` of it alone at tt on the tree of commit 4188ca2 took 145 s on the later machine. The loop, phases, ring and model benches hold three quarters of the time. Spread over 2 cores of the later machine, the sign-off would take about 210 minutes, over the 120 minutes in which CI must land (an estimate from that run's CPU time, not a measured run).

The Makefile's `signoff` target gives the sign-off two slots a core, and every simulation of it waits for one of the core tokens in `build/tokens` (`STOHOLD_TOKENS`, one a core), so no more ngspice runs go at once than there are cores. Waiting runs take the tokens in the order in which they asked, and the loop benches' runs as though they had asked 300 s earlier, because the ff loop bench is the longest path; no run waits for one that asked more than 300 s after it. In the run of commit 5bdc7ed the jitter bench at tt took 20.4 minutes and the pfd bench at tt 13.1 minutes of wall time, against the 20 and 10 minutes that `signoff/stohold.toml` gives them, so its `patience = 2` doubles every bench's time-out.

## Using it

You need the tools of this machine's image: `signoff` (the project's sign-off command, at `/usr/local/bin/signoff`), ngspice 45, xschem, Magic, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. Both commands below first build `build/venv` from `requirements.txt` (numpy, scipy, control, matplotlib, pytest), so they work on a fresh machine.

| Command | What it does |
|---|---|
| `make lock` | The main job. Netlists every block from xschem, draws and extracts the ring, runs the loop bench at the typical corner with `signoff sim`, shows the bench's progress as it runs, prints its figures and writes `doc/plots/lock_tt.png`. |
| `make test` | The unit tests, then `signoff run signoff/vco_ring.toml` (the drawn ring alone) and `signoff run signoff/stohold.toml` whole, then the pending list. |
| `make layout` | Draws the ring with `layout/vco_ring.tcl` in Magic into `build/layout/vco_ring.gds`. `make layout-plot` also writes `doc/plots/vco_ring_layout.png`. |
| `make extract` | Draws the ring, extracts it again with coupling capacitance (`layout/vco_ring_extract.tcl`) and merges each device's fingers (`layout/merge_fingers.py`) into `build/layout/vco_ring_merged.spice`, the netlist that every bench with the ring simulates. `make lock`, `make lock-full` and `make test` build it first. |
| `make comp-off` | Runs the settling run of the loop bench, the spur and the holdover bench at every corner with the compensation on and off, and at ss at 0, 1 and 2 µA of leakage, about 4,300 s of CPU, and prints the datasheet's tables of what the compensation buys. It runs outside CI. |
| `make crossings` | Runs the PFD, ring, divider, holdover, spur, model and loop benches once at each of the four crossings of `bench/crossings.toml`, about 3,600 s of CPU, and writes every result into `doc/crossings_table.rst`. It fails on any missed row or failed run, and it runs outside CI. |
| `make phases-wide` | Runs the phases bench at tt on 90 mismatch samples of signoff's second draw (seeds 10001 to 10090, none of them the sign-off's), 4,318 s of CPU in its run on the circuits of commit ad833e6, and judges row `phase_spacing_90` of `bench/phases_wide.toml`, the specification's 8 ps. It fails on a missed row or a failed run, and it runs outside CI. |
| `make tuning` | Reads every band at 13 points of vctrl at every corner at −40, 27 and 125 °C, about 2,500 s of CPU, and draws `doc/plots/tuning.png`. It runs outside CI. |
| `make lock-full` | The whole loop on transistors from the 0.5 ns phase step until it settles, at tt. It takes about two hours of CPU, so it stays outside CI. |

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which `make test` prints.

## Benches

Every bench is a command bench of `signoff/stohold.toml`, run at tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, res and cap high) and ff (1.89 V, −40 °C, res and cap low), one thread per ngspice run. The ring is drawn, so every bench that holds it simulates `build/layout/vco_ring_merged.spice`, which `make extract` writes from `build/layout/vco_ring.gds`: Magic's extraction with coupling capacitance (no resistance), with each device's parallel fingers merged as the datasheet describes. signoff matches that netlist against the schematic in LVS and checks its capacitance against its own extraction. The other blocks are simulated from their schematics.

| Bench | Script | What it runs |
|---|---|---|
| `model` | `bench/loop.py model` | The block runs of `bench/blocks.py` at the corner's own temperature and at each temperature end other than it (every band of the ring on its own deck at 0.5 V, vcm, vB and 1.2 V, pump and OTA currents at code 0 and each bit alone, filter and integrator impedance, divider delay). The real controller calibrates the model's ring in short runs at N = 20, 25 and 28 with the ring as simulated and 5 % slow and fast, and each run's band, window counts and code are checked against the search and the code arithmetic of `bench/blocks.py` with every window read either way. `model/loop.py` gives the crossover and margin at every band and code that these readings reach, which are the calibration's rows, and at every N from 20 to 28. The real-number model's cold start runs at N = 20, 25 and 28 through the real controller, each with its own code's charge, and again at the lowest and highest code that the calibration picks for the compensation's settling. Each figure is the worst over the points that it covers. |
| `loop` | `bench/loop.py loop` | The lock point at N = 25 alone (band search at vcm on the ring's own deck, the band at vB and the pump code that the calibration gives, the band fitted near the lock, and the pumps, OTA, filter, integrator and divider as in the model bench), then the two runs of the specification (below) and the comparison with the model. |
| `holdover` | `bench/holdover.py` | The lock point at N = 25, or at the N, band and ring scale of the ratio, band and ring parameters (`--at ratio=20 --at band=2 --at ring=1.05`), found as the controller finds it (`bench/blocks.py`: band search at vcm, the band at vB and the calibration's code, local tuning, and the OTA swept up and back down as in the model bench), then the transistor PFD, pumps, filter, integrator, OTA and bias in lock with 1 µA of leakage. The reference stops, the pumps are gated at fb's first falling edge after the missing edge, as the controller gates them, with `ota_en` kept high, and vcl's step until gating is printed. vctrl's drift over 10 µs from 0.5 µs after gating, times the ring's gain, gives the drift. The step at gating is the stretch row. |
| `spur` | `bench/spur.py` | The same lock point, with fb at the compensation pump's null and vcl where the OTA returns the leakage less the main pump's net current. The 25 MHz component of vctrl over the last 12 of 20 reference periods, times the ring's gain, gives the narrow-band FM sideband. |
| `ring` | `bench/ring.py` | Tail, drawn ring, phase buffers with their lane loads and the divider's input dummies, at −40 and 125 °C at every corner: every band at vctrl 0.5 V, vcm and 1.2 V, started from `kick`. It gives the range, the overlap of adjacent bands, each band's tuning ratio and step, the band that the controller's search picks at vcm for N = 20 to 28, and whether that band reaches N × 25 MHz within 0.5 to 1.2 V at the other temperature end. At the lock points of N = 20 and 28 (the chosen band, and the vctrl where its three tuning points give N × 25 MHz) vdd steps down 30 mV with a 0.5 ns edge at 25 ns, 20 ns after the kick, and the frequency over 2 to 32 ns after the step, less that of a run without the step over the same time, gives the supply pushing. The run without the step also gives the tail's headroom there. A dense sweep of the search's lowest and highest band gives the calibration's gain at every lock point from 0.6 to 1.1 V against the band's own gain there (chord row), and a run of the bias block, both preset buffers, the filter, the integrator in reset and the tail gives the gap that the ring sees between the vB window and the two vcm windows with the controller's timing, at −40, 27 and 125 °C (preset row). |
| `jitter` | `bench/jitter.py` | At every corner at N = 25, and at tt also at N = 20 and 28, each at its own lock point (band, vctrl, pump code and crossover), which share the bias, search and filter runs. At each point the oscillator runs from `kick` with 32 charge kicks into p0 (the impulse sensitivity function), four into p2 (the symmetry check) and a step of tail current, `.noise` of every ring device at 15 bias points of the cycle and of the tail, OTA and main pump, and the pumps' on-time and the filter. The phase noise by source goes through the loop's noise transfers in `model/loop.py` and is integrated from 10 kHz to 12.5 MHz. It is an estimate, because ngspice's devices are silent in transient. |
| `phases` | `bench/phases.py` | The same oscillator at every corner with 30 mismatch samples: in each sample, the band search for N = 25 runs at vcm as the part's own search would, vctrl is searched for 625 MHz on that band from the lock point's centre, and the worst error of the eight buffered phases' adjacent spacing against T/8, averaged over the run's last cycles, is the figure. |
| `search` | `bench/search.py` | The same oscillator at every corner with four fixed-seed mismatch samples each: band 7 at −40 °C at vcm and 1.2 V, and band 0 at 125 °C at vcm and 0.5 V. The figure counts the samples whose search ends on that band and is rejected there although the band reaches N × 25 MHz within the control window (N = 28 for band 7, N = 20 for band 0). |
| `divider` | `bench/divider.py` | The divider clocked by the real ring, with the prescaler on its clock buffer: count and fb duty at N = 20, 25 and 28, the top band with vctrl at the supply at the corner's temperature and at both temperature ends (the divider's count and the prescaler's Gray state at every ring edge), and five copies started from forced bad ring states. |
| `margin` | `bench/margin.py` | The lock point as the controller finds it at the row's temperature and N (the ratio parameter), and the linear loop of `model/loop.py` on the block runs there: crossover and phase margin at ff, 27 °C, N = 26 (design review, Y1), and at the calibration's two hardest points, where the lock point is held to the band that the search lands on with the ring scaled by the ring parameter: the lock farthest from the chord at ss, −40 °C, N = 28, band 7, ring 5 % slow, and the code's floor at ff, −40 °C, N = 20, band 2, ring 5 % fast. |
| `pfd` | `bench/pfd.py` | The PFD with its pump loads at both temperature ends: reset overlap, pulse-limit cut, edge match, the hold of the compensation pump (its delay, the share of a cut pulse that passes, and no hold with the edges together, after a 0.5 ns step or with `lim` low), and a run in plain ngspice with the model parameter check on. Both pumps' currents at all 32 codes into 0.85 V give each code's error from its quarter units and the spread of their ratio. |
| `flow` | `bench/flow.py` | The controller through the stock OpenROAD flow in `$FLOW_HOME` on sky130hd (`flow/stohold_ctrl.sh`, also `make flow`), on one thread, with clk_ref and clk_fb at 40 ns and clk_pre on pre[1] at 4.65 ns (215 MHz, the prescaler at the top band with vctrl at the supply) as asynchronous clocks, the prescaler's count timed into the reference domain within two ring periods, clk_fb's low phase at 40 % of its period, and both kit corners. It reads the flow's own reports for the worst setup and hold slack and the routing and antenna violations. |
| `logic` | `bench/logic.py` | The controller's self-checking testbench around the model (cold starts, the search's end bands, references too slow and too fast, the calibration's windows and codes, both clamps, a dead prescaler and a failing kick, a missing edge in lock, a second loss during relock and during acquisition, and a return at the wrong frequency), the reset test in Icarus, lint in Verilator and synthesis in Yosys. |

The loop bench uses the two-run form at every corner, because the whole transistor loop takes far more than 30 minutes of CPU to settle from a 0.5 ns step:

1. The settling run holds the transistor PFD, pumps, filter, integrator, OTA, bias and tail, with 1 µA of leakage drawn from vctrl by an nfet_01v8 mirrored from a 1 µA reference. A behavioural oscillator and divider stand in for the ring: a capacitor integrates the ring's frequency over N, less the reference frequency. The frequency is a quadratic fit to three runs of the ring's own deck within 50 mV of the locked vctrl, made with the whole deck's maximum step and options and read over 40 to 70 ns, because the ring's simulated frequency moves by about 0.1 % with the step and the tail settles after the kick with a time constant of about 6.5 ns. Both clocks reach the PFD through kit inverters. The run starts from the model's settled point with fb 0.5 ns early: vctrl where the fitted ring gives N × 25 MHz, and vcl where the OTA returns the leakage less the main pump's net current at the compensation pump's null. After 3 µs, and then every ten reference cycles, it pauses, pairs the last eleven reference edges with their fb edges in ngspice, and goes on until the phase error has moved less than 1.5 ps over them, or until 8 µs. The bench then judges the whole record itself: the run has settled when the phase error moves less than 2 ps over its last ten reference cycles, and the static phase error is the magnitude of its mean there.
2. The real-number model runs the same step from the same presets, and the agreement is the largest difference between the two phase errors, cycle by cycle over the first 3 µs, as a percentage of the step.
3. Beside these, the return run starts the settling run's circuit in lock with no step and vcl 12 mV above its settled value, and the model does the same. vcl's slope towards its settled value from 1.5 to 3 µs on transistors, over the model's, is `comp_return_ratio`, which catches a compensation loop of the wrong sign.
4. Beside the settling run, the whole loop on transistors runs for ten reference cycles from the model's settled point, the same presets, with the reference placed 150 ps later than the divider's first fb edge after `kick`. That edge is found first by a short run of the deck's bias, oscillator and divider with vctrl at its preset, since the core only holds vctrl until the PFD is enabled. The settling run ends less than a millivolt from the presets, so the ten cycles need not wait for it. Locked means that the settling run has settled, every reference edge of this run has its fb edge, the output runs at N × 25 MHz within 0.1 %, and the phase error moves towards the settling run's settled error by more than a third of its first offset from it. Power is the supply's mean over these cycles, with the 32 sampler loads.

In the transistor run the reference and every controller output enter through kit inverters, `kick` is released at 5 ns and `pfd_en` rises at 12 ns, as the controller does after calibration. Each phase's four sampler loads are merged into one with its kit devices at m = 4, which simulates exactly as four without mismatch.

## Controller

`rtl/stohold_ctrl.sv` runs on the reference clock, with its holdover detector on the divided clock, and the real-number model `model/stohold_model.sv` instantiates it unchanged. Its ports, its cold-start sequence and holdover are in the datasheet's Controller section.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | One schematic for each leaf block |
| `spice/stohold.spice` | The top level, its loop core and its oscillator level |
| `rtl/` | The controller and its gain-code divider |
| `layout/` | The ring's layout and extraction scripts for Magic, the finger merge, and the layout plot |
| `model/` | The real-number model, its parameter include writer and the linear loop model |
| `tb/` | The controller's self-checking testbench and reset test |
| `bench/` | The benches, their shared block runs and measurements |
| `signoff/` | The sign-off configurations of the PLL and of the drawn ring, the locked limits and the pending list |
| `tests/` | Unit tests of the measurements, planted faults, and test inputs |
| `doc/` | Design review, design failures, datasheet and plots |
