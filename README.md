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
```

## Results

Every figure below names the run that made it and whether it comes from the schematic, the model or an extracted layout. The loop locks at tt and ss. At ff it does not, because the divider leaves its reset in a wrong state there (see `doc/failures.rst`). Everything not met or not built stands in `signoff/pending`, which `make test` prints.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Lock, whole loop on transistors, tt | locked (1) | 1 | `loop` bench at tt in `signoff run`, commits 83e324c and 871d85a (same result) | schematic |
| Static phase error, tt, 1 µA leakage | 9.1 ps | ≤ 100 ps | same | schematic |
| Power at tt, with the 32 sampler loads | 10.5 mW | ≤ 40 mW | same | schematic |
| CPU time of the tt `loop` bench, one thread | 1650 s in the run of 83e324c, 2010 s in the run of 871d85a, 1842 s in the run of the next commit | 30 min | same | schematic |
| Lock and static phase error, ss (1.71 V, 125 °C) | locked, 16.1 ps | locked, ≤ 100 ps | `loop` bench at ss, 2.5 µs, commit 871d85a (1893 s CPU) | schematic |
| Lock, ff (1.89 V, −40 °C) | **not locked**: the divider leaves reset in a wrong state, gives an fb edge every 8 to 12 ns, and the output ends at 474 MHz | locked, ≤ 100 ps | `loop` bench at ff, 2 µs, commit 871d85a (3173 s CPU) | schematic |

The tt run chose band 4, pump code 0 (74.5 µA) and a locked vctrl of 0.902 V, where the measured oscillator gain is 332 MHz/V. vcl was preset to 1.001 V, where the OTA returns 1.186 µA. That is the bench leakage of 1.006 µA plus the net charge that the main pump loses each cycle through the real PFD (8.3 fC with the edges together) at the phase error where the compensation pump's charge nets to zero (13.7 ps, predicted). The loop started 0.546 ns from lock (fb early), settled within about 1 µs, and held the output at 624.997 MHz with a phase-error spread of 1.0 ps over the last ten reference cycles.

![Lock transient at tt](doc/plots/lock_tt.png)

The plot is `doc/plots/lock_tt.png`, written by `bench/plot_lock.py` from that run. `make lock` makes it again.

The tt bench fits in 30 minutes of CPU in one run and misses it in two. The runs differ only in what else the machine was running, so the tt bench sits at the limit. The whole-loop run at tt lasts 2.5 µs, at ss 2.5 µs and at ff 2 µs, because the ff simulation runs about twice as slowly per microsecond as tt, and the ff bench (53 minutes of CPU) is over the 30 minutes that a corner may take.

## Using it

You need the tools of this machine's image: `signoff` (the project's sign-off command, at `/usr/local/bin/signoff`), ngspice 45, xschem and the sky130A kit under `$PDK_ROOT`. Python packages (numpy, scipy, control, matplotlib, pytest) are installed by `.ci/run`.

| Command | What it does |
|---|---|
| `make lock` | The main job. Netlists every block from xschem, runs the whole-loop bench at the typical corner with `signoff sim`, prints its figures and writes `doc/plots/lock_tt.png`. |
| `make test` | The unit tests, then `signoff run signoff/stohold.toml` whole, then the pending list. |

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## The whole-loop bench

`bench/loop.py` is the `loop` bench of `signoff/stohold.toml`. At each corner it works through these ngspice runs, each in one thread:

1. The top level with vctrl held by a source gives the output frequency of bands 3 and 4 at 0.85 V. Their ratio predicts the band nearest 625 MHz, which is simulated too if it is another. The nearest band is kept, and two more points at 0.75 and 0.95 V give the locked vctrl and the oscillator gain there.
2. A DC run at the locked vctrl gives the main pump's current at each code, the OTA's current against vcl, and the bench leakage. The pump code nearest 100 µA × 260 MHz/V divided by the measured gain is kept.
3. Two copies of the PFD and both pumps, one with ref and fb edges together and one with fb 200 ps late, give each pump's charge per cycle and its gain. From them comes the phase error at which the compensation pump delivers no net charge, the current that the OTA must then return, and so the vcl preset.
4. A short run of the whole deck, with the reference held off, finds the first fb edge after the ring is released from `kick`.
5. The whole deck then runs with the reference's first edge 0.5 ns after that fb edge, with 1 µA drawn from vctrl by an nfet_01v8 mirrored from a 1 µA reference.

The reference and every controller output enter through kit inverters. `kick` is released at 5 ns and `pfd_en` rises at 12 ns, as the sequencer does at the end of calibration. All other controller outputs are static. The integration is trapezoidal with at least 50 time steps per output cycle.

The loop counts as locked when, over the last ten reference cycles, every reference edge has an fb edge within half a period, the output's mean frequency is N × 25 MHz within 0.1 %, and the phase error (fb edge minus reference edge) spans less than 20 ps. The static phase error is the magnitude of its mean over those cycles, and power is the mean power of the IP's supply (with the lane samplers) over the same cycles.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | One schematic for each leaf block |
| `spice/stohold.spice` | The top level, joining the blocks |
| `bench/` | The whole-loop bench, its measurements, and the behavioural loop deck |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests of the measurements |
| `doc/` | Design review, design failures, datasheet and plots |

The behavioural loop deck `bench/loop_behavioural.spice` closes the loop with behavioural PFD, pumps, VCO and divider. It was the first step towards the transistor loop and is not part of the IP.
