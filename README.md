# calring

calring is a wide-range clock synthesiser IP for the SKY130 process at 1.8 V
(±5 %) and -40 to 125 °C. It multiplies a 25 MHz reference by an integer N of
16 to 32 to give a PHY clock of 400 to 800 MHz, and a second output divided by
1, 2 or 4. The loop is a dual-path charge-pump PLL around a five-stage ring used
as a current-controlled oscillator (ICO). A counter-driven successive-approximation
search sets the ring's centre current from a binary-weighted PMOS DAC, and both
pump currents are mirrored from that DAC, so the loop gain follows the band.

Every analog block is a hand-written SPICE subcircuit on the kit's devices.
The control logic (calring_ctrl) is synthesisable SystemVerilog with an APB
register block, the bring-up code is C, and the loop model is Python. The
ring with its DAC is not drawn yet, so every transistor figure is from the
schematic.

## 1 Block diagram

```
 ref_in ─► refbuf ─► pfd ─ up/dn ─┬─► pump_p ─ vprop (R_P ∥ C_r) ─► v2i_p ─┐ i_prop
            │         ▲  └ wide   └─► pump_i ─ vint  (C_I)       ─► v2i_i ─┤ i_int
            │         │                 ▲ irp, iri (I_c/32, I_c/64)         ▼
            │         │           ico:  d[5:0] ── I_c ──► vring ─► 5-stage ring ─► restorer ─► clk_ring
            │         └─ div_clk ◄─ divider (5 × TSPC 2/3, N = 16 to 63, div_rst) ◄──────────────┤
            │                      clk_ring ─► outbuf (gate, buffer) ─► clk_phy                  │
            │                      clk_ring ─► postdiv (1, 2, 4) ─► outbuf ─► clk_aux ◄──────────┘
 ref_clk ◄──┘   calring_ctrl (ref_clk, div_clk, pclk): sequencer, search and verify,
                lock and loss of lock, loss of reference, APB registers
 bias: beta multiplier with start-up, reference buffers vrefp and vrefi
```

## 2 Results

The following table holds every row of the specification's locked limits.
Each figure names the bench that made it and whether it is from the
schematic (transistors with junction areas and estimated wire loads) or the
model (fitted to schematic block simulations at the same corner). Nothing is
from an extracted layout yet. Every figure comes from the fresh-clone CI run
of section 5 (commit 259f5ee, `make test` with an empty HOME), and the
oscillator figures are the worst of the four temperature and supply ends of
each corner.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| osc_fmin | ≤ 400 MHz | 165.5 | 166.9 | 183.7 | osc, schematic | met |
| osc_fmax | ≥ 800 MHz | 1335 | 1220 | 1510 | osc, schematic | met |
| osc_overlap | ≥ 25 % | 94.3 | 93.4 | 94.7 | osc, schematic | met |
| static_phase_error | ≤ 150 ps | 26.2 | 41.3 | 25.5 | pump, schematic | met |
| static_phase_error_mismatch | ≤ 150 ps, 20 samples a corner | 79.9 worst | 101.2 worst | 75.0 worst | pump, schematic, fixed seeds | met |
| reference_spur | ≤ -30 dBc | -67.5 | -66.1 | -64.9 | pump, schematic | met |
| reference_spur_stretch | ≤ -35 dBc | -67.5 | -66.1 | -64.9 | pump, schematic | met |
| bandwidth_min | ≥ 0.4 MHz | 0.973 | 0.894 | 1.072 | model | met |
| bandwidth_max | ≤ 1.6 MHz | 1.060 | 0.972 | 1.168 | model | met |
| phase_margin | ≥ 50° | 64.7 | 65.7 | 62.8 | model | met |
| jitter | ≤ 15 ps rms | 10.34 | 10.36 | 10.70 | model, estimate from simulated noise | met |
| jitter_stretch | ≤ 12 ps rms | 10.34 | 10.36 | 10.70 | model | met |
| lock_time | ≤ 30 µs | 17.68 | 17.88 | 17.08 | model | met |
| lock_typical | 1 | 1 | | | lock, two-run substitute (behavioural settling run, ten cycles on the schematic) | met |
| lock_corners | 1 | 1 | 1 | 1 | lock, as above | met |
| model_agreement | ≤ 20 % | 2.75 | 2.60 | 6.11 | lock, schematic against the model over the ten cycles after the N step | met |
| power | ≤ 28 mW | 5.67 | | | lock, schematic, both outputs loaded | met |
| logic_bench | 0 failures | 0 | | | logic, model around calring_ctrl in Icarus | met |
| logic_cases | ≥ 6 cases | 26 | | | logic | met |
| logic_reset | 0 unknown outputs | 0 | | | logic, Icarus | met |
| route_violations, slack rows | 0, ≥ 0 ns | | | | flow, not built | pending |

The project's own rows are given below, from the same run.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| hold_cold_to_hot | ≥ 0 % of f | 11.52 | 7.95 | 15.84 | drift, schematic fast band tables |
| hold_hot_to_cold | ≥ 0 % of f | 10.77 | 7.12 | 15.63 | drift, schematic fast band tables |
| cal_misses | 0 ratios | 0 | 0 | 0 | osc, schematic band table, calring_ctrl in Icarus, at all four ends |
| n48_refused (ss, 125 °C, 1.71 V) | 1 | | 1 | | osc, as above |

The two-run substitute stands in for the whole transistor loop at every
corner in CI, because the whole loop's recorded length (1.44 to 1.51 µs)
costs 45 to 48 minutes a corner at 1900 CPU s/µs, over the 30 minutes at which
the specification allows it. Its first run is the settling run with the
behavioural ring and divider of benches/behav/osc_divider.spice, fitted at the
corner to two pre-runs of the joined transistor loop. Its second run is on
transistors alone. It starts in lock at N = 32 with the divider 100 ps behind
the reference, steps N to 31 half a divider cycle later, and runs ten
reference cycles past the step edge. The divider must count 32 before the
step and 31 after it, and vint must fall by at least 1 mV, because the
divider then leads by 1.25 ns a cycle. lock.locked is 1 only when both runs
pass, and lock.power_mw comes from the divider cycle in lock before the step,
at 800 MHz with both outputs at /1 into 200 fF and 100 fF. The same run gives
lock.step_error_pct, the model's step of the same corner against the
transistors' cycle frequencies over the ten cycles.

The whole transistor loop was run once at tt outside CI on earlier cells
(benches/lock.py before the substitute took over at tt). From the preset
(code 28, -49 ppm after one correction) and a 2 ns phase error, it settled
under 300 ps at 1.043 µs and ended its lock check at 1.513 µs, with the last
ten errors within -288 ps and the divided frequency 176 ppm from the
reference, 5.65 mW, in 2024 CPU s (1338 s/µs). doc/plots/lock_transient.png
shows it. The loop undershoots to about -300 ps after the 2 ns step at every
corner, so the lock check passes with little margin (doc/failures.md,
section 12).

The N step over the model's whole settling window (`make step`, about an
hour a corner) gave 3.30 % of step error at tt on the present cells (commit
7edc384, schematic against the model, a window of 1.441 µs or 36 reference
cycles after the step edge, 3.48 % over its first ten cycles, 2802 CPU s for
the 1.645 µs run on transistors), 2.87 % at ss (commit a6cbf65, 1.521 µs
or 38 cycles, 2.60 % over the first ten, 2281 CPU s for 1.727 µs) and
5.68 % at ff (commit 496f115, 1.281 µs or 32 cycles, 6.10 % over the first
ten, 2160 CPU s for 1.485 µs). doc/plots/step_response.png shows tt on
earlier cells.

The model's jitter estimate is 10.3 to 10.7 ps at 800 MHz, with the shares
of doc/plots/phase_noise.png (`make phase-noise`, tt). ngspice devices are
silent in transient, so it is an estimate from the simulated noise of each
source (.noise at the cycle's bias points, and the ring's impulse sensitivity
from 20 charge kicks) taken through its own transfer.

## 3 Use

Two commands do all set-up on a fresh machine, and three more run the longer
sweeps that CI leaves out.

| Command | What it does |
|---|---|
| `make` | Runs the oscillator and loop benches at the typical corner, prints their figures and redraws doc/plots/tuning_curves.png and doc/plots/lock_transient.png |
| `make test` | Builds the Python environment, the RTL testbench, the Yosys synthesis check and the C library, runs every unit test, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make step CORNER=tt` | Runs the loop bench with the N step from 32 to 31 against the model at one corner (about an hour of CPU), into build/step-CORNER/run.log |
| `make phase-noise` | Runs the model bench at tt and draws doc/plots/phase_noise.png by source |
| `make blocks CORNER=ss` | Runs the block testbenches in benches/blocks at one corner |

The project needs these tools on the path: ngspice, Icarus Verilog (iverilog,
vvp), Yosys with read_slang, gcc, Python 3 with venv, make, and the SKY130 kit
under `$PDK_ROOT`. It also needs `signoff`, the sign-off command, which judges
every row of signoff/calring.limits.toml at every corner and the planted
faults of signoff/calring.toml. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending. `.ci/run` installs the system and Python packages
(cocotb, numpy, scipy, matplotlib, pytest) and calls `make test`.

## 4 Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and calring_core.spice, which joins them |
| rtl/calring_ctrl.sv | Control logic: sequencer, search and verify, lock and loss-of-reference detectors, APB registers |
| sw/ | C bring-up code (calring.h, calring.c) |
| calring/ | Loop model (model.py, linear.py, locktime.py, jitter.py) and the frequency counter (measure.py) |
| benches/osc.py | Oscillator bench: band table, fmin, fmax, overlap, fine range, converter gain, and calibration of every N in Icarus |
| benches/drift.py | Drift bench: fine range left when a code is held from one temperature end to the other |
| benches/pump.py | Detector and pump bench: static phase error and reference spur |
| benches/characterise.py, benches/noise.py | Block characterisation and noise runs that fill the loop model's parameters |
| benches/model.py | Model bench, and with `--loop` the loop bench (benches/lock.py) |
| benches/logic.py, tests/logic/ | Logic bench: calring_ctrl in Icarus under cocotb around the model, driven by the C code |
| benches/behav/ | Behavioural ring and divider of the two-run substitute, and the stand-ins of the first bring-up |
| benches/blocks/ | Block testbenches (`make blocks`) |
| tests/ | Unit tests, the RTL testbench, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | Sign-off configuration, the copies of the locked limits, and the pending list |
| doc/ | Datasheet, design review, design failures and plots |

## 5 Status and CI time

CI runs `.ci/run`, which installs what it needs and calls `make test`. Each
bench prints its CPU time. The last fresh-clone `.ci/run` (commit 259f5ee,
an empty HOME and a copy of shared/ beside the clone, 8 cores) passed with
SIGNOFF OPEN in 3185 s (53.1 minutes): 79 s of set-up, RTL, synthesis, C
library and unit tests, 2761 s for the specification rows and 345 s for the
three faults, which all passed. Every binding row of the specification was
met except the five flow rows, which are not built. The run stayed under
the 60 minutes that CI may take but not under the 30 it aims at.

The following table gives the CPU time of one run of each bench in that CI
run, on 8 cores loaded by the other runs.

| Bench | Runs in CI | CPU a run |
|---|---|---|
| osc | 12 (3 corners, 2 temperatures, 2 supplies) | 396 to 546 s |
| pump | 3 corners and 60 mismatch samples | 148 to 211 s a corner, 81 to 136 s a sample |
| model | 3 | 355 to 431 s |
| lock (two-run substitute with the N step) | 3 | 1546 to 1813 s |
| logic | 1 | 629 s |
| drift | 3 | 183 to 232 s |
| faults | pump 3, model 3, logic 1 | as their benches |

signoff queues the runs in the order of the rows in the locked limits, so
the osc and pump runs fill the slots for the first 1530 s, and the three lock
runs start after them and take 16 to 19 minutes, most of it the 0.53 µs run
on transistors. The lock bench at ff, at the end of the queue, set the end of
the rows. The run before (commit 317f6f9) took 4240 s (70.7 minutes). Two
things shortened this one. The osc bench's band-table runs now count a fixed
number of periods after the first edge, within tighter bounds, which cut
their Newton iterations by 25 % (19 to 22 % of CPU time in runs side by
side). The machine also ran the same work faster: the pump samples, whose
decks changed only by skipping a failing Newton attempt, took 107 s on
average against 136 s, and the runs on transistors 1340 to 1705 against
1660 to 2122 CPU s/µs. At the speed of the run before, this commit would
take about 65 minutes, so the 60 minutes hold only on the faster machine,
and ci-time stays in signoff/pending.

The rows need about 19600 CPU s on loaded cores in this run, and the lock
bench at ff cannot start before the osc and pump runs have left the slots.
Shorter runs were tried and are recorded in doc/failures.md, section 14
(coarser steps, device bypass, node guesses, a shorter band search in the
pump bench, cheaper joined-loop runs). Each moved a figure by more than its
tolerance, saved less than it cost, or saved under a tenth of its run and
was left out.

The following parts of the specification are not built yet: the layout of
the ring with its DAC, the OpenROAD flow, the layout fault, the area, the
temperature-hold run, the block benches at every crossing of the ranges, and
spread-spectrum modulation. Each stands in signoff/pending with its reason.
