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
ring with its centre DAC, gate-line filter and bypass (ico) is drawn in Magic
by layout/ico.tcl (doc/plots/layout.png, 223.1 x 181.5 um, 40,475 um2), and
every bench simulates its capacitance-only extraction with the parallel DAC
units merged. The other blocks are simulated from their schematics with
junction areas and estimated wire loads.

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
Each figure names the bench that made it and whether it is from transistors
or the model. Every transistor figure is from the extracted ico (Magic's
capacitance-only extraction of the drawn ring and DAC, parallel units
merged) with the other blocks from their schematics (junction areas and
estimated wire loads). The model is fitted to those block simulations at the
same corner. Every figure comes from the fresh-clone CI run of section 5
(commit 292e00f, `make test` with an empty HOME), and the oscillator figures
are the worst of the four temperature and supply ends of each corner.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| osc_fmin | ≤ 400 MHz | 155.9 | 157.9 | 171.9 | osc, extracted ico | met |
| osc_fmax | ≥ 800 MHz | 1223 | 1118 | 1377 | osc, extracted ico | met |
| osc_overlap | ≥ 25 % | 93.58 | 92.27 | 94.48 | osc, extracted ico | met |
| static_phase_error | ≤ 150 ps | 23.4 | 37.4 | 24.1 | pump, extracted ico | met |
| static_phase_error_mismatch | ≤ 150 ps, 20 samples a corner | 75.0 worst | 96.0 worst | 69.1 worst | pump, extracted ico, fixed seeds | met |
| reference_spur | ≤ -30 dBc | -69.9 | -66.7 | -70.4 | pump, extracted ico | met |
| reference_spur_stretch | ≤ -35 dBc | -69.9 | -66.7 | -70.4 | pump, extracted ico | met |
| bandwidth_min | ≥ 0.4 MHz | 0.980 | 0.890 | 1.071 | model | met |
| bandwidth_max | ≤ 1.6 MHz | 1.055 | 0.951 | 1.157 | model | met |
| phase_margin | ≥ 50° | 64.7 | 65.8 | 62.8 | model | met |
| jitter | ≤ 15 ps rms | 9.32 | 9.54 | 9.42 | model, estimate from simulated noise | met |
| jitter_stretch | ≤ 12 ps rms | 9.32 | 9.54 | 9.42 | model | met |
| lock_time | ≤ 30 µs | 18.68 | 19.12 | 18.20 | model, search and verify with six settling cycles a window | met |
| lock_typical | 1 | 1 | | | lock, two-run substitute (behavioural settling run, ten cycles on transistors with the extracted ico) | met |
| lock_corners | 1 | 1 | 1 | 1 | lock, as above | met |
| model_agreement | ≤ 20 % | 4.06 | 3.20 | 5.44 | lock, transistors with the extracted ico against the model over the ten cycles after the N step | met |
| power | ≤ 28 mW | 5.98 | | | lock, transistors with the extracted ico, both outputs loaded | met |
| logic_bench | 0 failures | 0 | | | logic, model around calring_ctrl in Icarus | met |
| logic_cases | ≥ 6 cases | 31 | | | logic | met |
| logic_reset | 0 unknown outputs | 0 | | | logic, Icarus | met |
| ring_top_centre | ≥ 800 MHz | 1100.1 | 1042.2 | 1173.1 | ring, extracted ico alone (signoff/ico.toml) | met |
| route_violations | 0 | 0 | | | flow, stock OpenROAD flow on sky130hd, routed layout (datasheet section 12.4) | met |
| slack_slow_setup, slack_slow_hold | ≥ 0 ns | | 0.744, 0.191 | | flow, slow library corner (ss, 100 °C, 1.60 V), 5 % derate | met |
| slack_fast_setup, slack_fast_hold | ≥ 0 ns | | | 2.755, 0.077 | flow, fast library corner (ff, −40 °C, 1.95 V), 5 % derate | met |

The project's own rows are given below, from the same run.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| hold_cold_to_hot | ≥ 0 % of f | 8.48 | 5.36 | 11.94 | drift, fast band tables of the extracted ico |
| hold_hot_to_cold | ≥ 0 % of f | 7.80 | 4.78 | 11.80 | drift, fast band tables of the extracted ico |
| temperature_hold | 1 | 1 | 1 | 1 | drift, model on the drift bench's band tables of the extracted ico, every N of 16 to 32 through a 100 µs ramp in both directions |
| cal_misses | 0 ratios | 0 | 0 | 0 | osc, band table of the extracted ico, calring_ctrl in Icarus, at all four ends |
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

The whole transistor loop was run end to end at tt outside CI on the
extracted ico (`make whole-loop` at commit 107bf1f, record in
doc/runs/whole_loop_tt.txt with the hashes of what ngspice read). From the
preset (code 33, +29 ppm after two corrections, vint 1.1006 V) and a 2 ns
phase error, the first compared error was 1786 ps, the loop settled under
300 ps at 0.323 µs, and the lock check on the ten cycles that open ten cycles
past the settling edge passed with every error within -296 ps and the
divided frequency 12 ppm from the reference, 5.98 mW, in 1649 CPU s for the
1.175 µs loop (1403 s/µs, 2003 s with the band search and pre-runs).
doc/plots/lock_transient.png shows it. The loop undershoots to about -300 ps
after the 2 ns step, as it does at every corner in the settling runs, so the
lock check passes with little margin (doc/failures.md, section 12).

The N step over the model's whole settling window (`make step`, about an
hour a corner) gave 3.30 % of step error at tt on the present cells (commit
7edc384, schematic against the model, a window of 1.441 µs or 36 reference
cycles after the step edge, 3.48 % over its first ten cycles, 2802 CPU s for
the 1.645 µs run on transistors), 2.87 % at ss (commit a6cbf65, 1.521 µs
or 38 cycles, 2.60 % over the first ten, 2281 CPU s for 1.727 µs) and
5.68 % at ff (commit 496f115, 1.281 µs or 32 cycles, 6.10 % over the first
ten, 2160 CPU s for 1.485 µs). These runs were on the schematic ico with its
estimated wire loads and were not repeated on the extracted ico.
doc/plots/step_response.png shows tt on earlier cells.

The model's jitter estimate is 9.32 to 9.54 ps at 800 MHz on the extracted
ico (10.3 to 10.7 ps on the schematic before it), and doc/plots/phase_noise.png
gives the shares by source on the schematic (`make phase-noise`, tt, not
redrawn). ngspice devices are
silent in transient, so it is an estimate from the simulated noise of each
source (.noise at the cycle's bias points, and the ring's impulse sensitivity
from 20 charge kicks) taken through its own transfer.

## 3 Use

Two commands do all set-up on a fresh machine, and three more run the longer
sweeps that CI leaves out.

| Command | What it does |
|---|---|
| `make` | Draws and extracts the ico, runs the oscillator and loop benches at the typical corner from their scripts (no row is judged), prints their figures and redraws doc/plots/tuning_curves.png and doc/plots/lock_settling.png |
| `make test` | Builds the Python environment, the RTL testbench, the Yosys synthesis check and the C library, runs every unit test, draws and extracts the ico, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make layout` | Draws the ico with layout/ico.tcl into build/layout/ico.gds |
| `make extract` | Extracts the drawn ico with `signoff extract` and merges its parallel units into build/extracted/ico_merged.spice |
| `make layout-plot` | Draws doc/plots/layout.png from the GDS |
| `make whole-loop` | Runs the whole transistor loop at tt on the extracted ico from its preset with a 2 ns phase error (about 45 minutes of one core), and writes doc/runs/whole_loop_tt.txt and doc/plots/lock_transient.png |
| `make step CORNER=tt` | Runs the loop bench with the N step from 32 to 31 against the model at one corner (about an hour of CPU), into build/step-CORNER/run.log |
| `make phase-noise` | Runs the model bench at tt and draws doc/plots/phase_noise.png by source |
| `make blocks CORNER=ss` | Runs the block testbenches in benches/blocks at one corner |
| `make ico-enable`, `make ico-step`, `make ico-timer` | Run the ico's enable, code-step and bypass-timer benches at their corners, temperatures and supplies |
| `make ico-step-extracted` | Runs the code-step bench on the extracted ico at six conditions (35 to 45 minutes of one core each) |
| `make ico-first-extracted` | Runs the first search window after enable and after loss of lock on the extracted ico at four conditions (59 to 62 minutes of one core each) |
| `make crossings` | Runs every block testbench, and the osc, pump and model benches on the extracted ico, at the four crossings of the ranges (slow and cold, fast and hot at low supply, each corner with the other corner's passives) and writes doc/runs/crossings.txt (4.6 CPU hours, `make -j6 crossings`) |
| `make flow` | Places and routes calring_ctrl with the stock OpenROAD flow on sky130hd and prints its violations, slacks and logic power (about 8 minutes on 2 cores) |

`make` ran to the end on a fresh clone of commit 8371e8f with an empty HOME
in 1243 s (20.7 minutes, 8 cores, nothing else running), with the loop bench
locked at tt on the extracted ico (step error 4.06 %, 5.98 mW). It drew
doc/plots/tuning_curves.png and doc/plots/lock_settling.png from the
extracted ico.

The project needs these tools on the path: ngspice, Icarus Verilog (iverilog,
vvp), Yosys with read_slang, Magic, Netgen, KLayout, gcc, Python 3 with venv,
make, and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the
sign-off command, which judges every row of signoff/calring.limits.toml and
signoff/ico.limits.toml at every corner, the drawn ico's DRC and LVS, and the
planted faults of signoff/calring.toml and signoff/ico.toml. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending. `.ci/run` installs the system and Python packages
(cocotb, numpy, scipy, matplotlib, pytest) and calls `make test`.

## 4 Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and calring_core.spice, which joins them |
| layout/ | Magic script of the drawn ico (ico.tcl) and the plot script |
| rtl/calring_ctrl.sv | Control logic: sequencer, search and verify, lock and loss-of-reference detectors, APB registers |
| sw/ | C bring-up code (calring.h, calring.c) |
| calring/ | Loop model (model.py, linear.py, locktime.py, jitter.py) and the frequency counter (measure.py) |
| benches/osc.py | Oscillator bench: band table, fmin, fmax, overlap, fine range, converter gain, and calibration of every N in Icarus |
| benches/drift.py | Drift bench: fine range left when a code is held from one temperature end to the other, and the loop model held in lock through a temperature ramp between the two band tables |
| benches/pump.py | Detector and pump bench: static phase error and reference spur |
| benches/characterise.py, benches/noise.py | Block characterisation and noise runs that fill the loop model's parameters |
| benches/model.py | Model bench, and with `--loop` the loop bench (benches/lock.py) |
| benches/logic.py, tests/logic/ | Logic bench: calring_ctrl in Icarus under cocotb around the model, driven by the C code |
| benches/behav/ | Behavioural ring and divider of the two-run substitute, and the stand-ins of the first bring-up |
| benches/blocks/ | Block testbenches (`make blocks`) |
| tests/ | Unit tests, the RTL testbench, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | Sign-off configurations of calring and of the drawn ico, the copies of the locked limits, and the pending list |
| doc/ | Datasheet, design review, design failures and plots |

## 5 Status and CI time

CI runs `.ci/run`, which installs what it needs and calls `make test`. Each
bench prints its CPU time. The last fresh-clone `.ci/run` (commit 292e00f, an
empty HOME and a copy of shared/ beside the clone, 8 cores, nothing else
running) passed with SIGNOFF PASS for calring (28 of 28 rows, 3 of 3 faults)
and SIGNOFF PASS for the drawn ico in 3421 s (57.0 minutes). The rows took
2909 s and the faults 429 s. The drawn ico's configuration (DRC, LVS,
extraction, ring_top_centre and its layout fault) reported 259 s over its
checks. Every row's figure equals that of the run of commit 2b0a554.

The following table gives the CPU time of the benches in that CI run.

| Bench | Runs in CI | CPU a run | CPU in all |
|---|---|---|---|
| osc | 12 (3 corners, 2 temperatures, 2 supplies) | 407 to 596 s | 101.5 min |
| pump | 3 corners and 60 mismatch samples | 79 to 198 s | 116.4 min |
| model | 3 | 380 to 419 s | 20.1 min |
| lock (two-run substitute with the N step) | 3 | 1350 to 1870 s | 80.8 min |
| logic | 1 | 629 s | 10.5 min |
| drift (with the temperature hold) | 3 | 276 to 300 s | 14.6 min |
| flow (2 threads) | 1 | 742 s | 12.4 min |
| all benches of the rows | 86 | | 356.1 min |

The run stays under the 60 minutes that CI may take but not near the 30
minutes it aims at, and on 2 cores its 356 CPU minutes of benches would pass
CI's 120-minute limit. Three attempts at cutting the benches' CPU without
moving a printed figure saved under 5 to 10 % each (doc/failures.md,
sections 14, 17 and 19), so ci-time stays in signoff/pending. The run of
commit 2b0a554, with the same benches, took 51.2 minutes and 327 CPU minutes,
so the machine ran about 9 % slower this time.

The block testbenches and the osc, pump and model benches were run at four
crossings of the ranges (`make crossings`, datasheet section 11.2). Every row
that they give is met there, but at ss with the low resistor corner the model
bench stops in its ring sweep, which stands in signoff/pending. The code-step
bench on the extracted ico (`make ico-step-extracted`) read at most 0.196 of
a band step at six conditions once the sequencer waited six reference cycles
before each window (datasheet section 12.2). The first search window after
enable and after loss of lock (`make ico-first-extracted`) reads up to 7.7
band steps off, because vint returns to its preset slowly through pump_i's
preset switch. This is not fixed (doc/design_review.rst, S5).
Spread-spectrum modulation is not built yet. Each open part stands in
signoff/pending with its reason.

`signoff run --release` passed on both configurations on a fresh clone of
commit fe34859 (doc/runs/release_check.txt), with every row and fault of
signoff/calring.toml and signoff/ico.toml met. The items of signoff/pending
are the project's own list, which no configuration names, so the release
check does not see them, and they stay open.
