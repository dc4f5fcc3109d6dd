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
from an extracted layout yet. The figures come from the runs named in the source column, made one bench at
one corner with `signoff sim signoff/calring.toml BENCH --corner C` on the
present cells, except where marked. The fresh-clone CI run of section 5 did
not finish, so no figure here is from it except the drift figures at tt and
ff, which are from its drift runs.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| osc_fmin | ≤ 400 MHz | 165.5 | 166.8 | 178.7, before the noise change | osc, schematic, `signoff sim` by corner | met |
| osc_fmax | ≥ 800 MHz | 1335 | 1222 | above 1217, before the noise change | osc, schematic | met |
| osc_overlap | ≥ 25 % | 94.34 | 93.46 | above 93.95, before the noise change | osc, schematic | met |
| static_phase_error | ≤ 150 ps | 24.3 | 38.3 | 22.9 | pump, schematic, `signoff sim -j 1 ... pump --samples 0` | met |
| static_phase_error_mismatch | ≤ 150 ps, 20 samples a corner | 153.6 worst | 170.9 worst | 154.1 worst (16 of 20 samples run) | pump, schematic, `signoff sim -j 5 ... pump --samples 20`, 56 of the 60 samples | not met, 4 samples over |
| reference_spur | ≤ -30 dBc | -68.0 | -65.4 | -68.9 | pump, schematic | met |
| reference_spur_stretch | ≤ -35 dBc | -68.0 | -65.4 | -68.9 | pump, schematic | met |
| bandwidth_min | ≥ 0.4 MHz | 0.978 | 0.904 | 1.078 | model, `signoff sim ... model` | met |
| bandwidth_max | ≤ 1.6 MHz | 1.057 | 0.978 | 1.162 | model | met |
| phase_margin | ≥ 50° | 64.7 | 65.7 | 62.8 | model | met |
| jitter | ≤ 15 ps rms | 10.34 | 10.41 | 10.67 | model, estimate from simulated noise | met |
| jitter_stretch | ≤ 12 ps rms | 10.34 | 10.41 | 10.67 | model | met |
| lock_time | ≤ 30 µs | 17.64 | 17.84 | 17.12 | model | met |
| lock_typical | 1 | 1, whole loop (run 1) outside CI | | | lock, schematic; CI runs the two-run substitute at tt, which has not run in that form yet | met outside CI |
| lock_corners | 1 | 1, whole loop | 1, substitute | 1, substitute, judged again from its saved waveforms after a fix of the lock check | lock, schematic and behavioural settling run | met outside CI |
| model_agreement | ≤ 20 % | 1.57 | 2.07 | 4.03 | lock with `--step` (`make step`), schematic against the model, earlier cells | not in CI, pending |
| power | ≤ 28 mW | 5.65, whole loop | | | lock, schematic, both outputs loaded | met outside CI |
| logic_bench | 0 failures | 0 | | | logic, model around calring_ctrl in Icarus | met |
| logic_cases | ≥ 6 cases | 26 | | | logic | met |
| logic_reset | 0 unknown outputs | 0 | | | logic, Icarus | met |
| route_violations, slack rows | 0, ≥ 0 ns | | | | flow, not built | pending |

The oscillator rows are judged at both temperature ends and both supply ends
of each corner. The project's own rows are given below, from the same run.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| hold_cold_to_hot | ≥ 0 % of f | 11.53 | 7.92 | 15.82 | drift, schematic fast band tables |
| hold_hot_to_cold | ≥ 0 % of f | 10.77 | 7.10 | 15.58 | drift, schematic fast band tables |
| cal_misses | 0 ratios | 0 | 0 | 0 at 125 °C, 1.89 V, before the noise change | osc, schematic band table, calring_ctrl in Icarus |
| n48_refused (ss, 125 °C, 1.71 V) | 1 | | 1 | | osc, as above |

The two-run substitute stands in for the whole transistor loop at every
corner in CI, because the whole loop's recorded length (1.44 to 1.51 µs)
costs 45 to 48 minutes a corner at 1900 CPU s/µs, over the 30 minutes at which
the specification allows it. Its first run is the settling run with the
behavioural ring and divider of benches/behav/osc_divider.spice, fitted at the
corner to two pre-runs of the joined transistor loop, and its second run is
ten reference cycles on transistors alone, started in lock with the divider
100 ps behind the reference, which must count 32 ring cycles a divider cycle
and move vint the right way. lock.locked is 1 only when both pass, and
lock.power_mw comes from the ten cycles on transistors, at 800 MHz with both
outputs at /1 into 200 fF and 100 fF.

The whole transistor loop was run once at tt outside CI on the present cells
(benches/lock.py before the substitute took over at tt). From the preset
(code 28, -49 ppm after one correction) and a 2 ns phase error, it settled
under 300 ps at 1.043 µs and ended its lock check at 1.513 µs, with the last
ten errors within -288 ps and the divided frequency 176 ppm from the
reference, 5.65 mW, in 2024 CPU s (1338 s/µs). doc/plots/lock_transient.png
shows it. The loop undershoots to about -300 ps after the 2 ns step at every
corner, so the lock check passes with little margin (doc/failures.md,
section 12).

The N step from 32 to 31 on transistors against the model gave 1.57 % (tt),
2.07 % (ss) and 4.03 % (ff) of step error, against the 20 % of
model_agreement, on cells before the last changes to ico, v2i_i and pump_i
(doc/plots/step_response.png, tt). It costs 57 to 74 minutes a corner, so it
runs as `make step` outside CI and model_agreement stands in signoff/pending.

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
bench prints its CPU time. The following table gives the CPU time of one run
of each bench, measured one corner at a time on a machine shared with other
simulations (load 7 to 10 on 8 cores).

| Bench | Runs in CI | CPU a run |
|---|---|---|
| osc | 12 (3 corners, 2 temperatures, 2 supplies) | 480 s (tt, 1924 s for 4 conditions) to 580 s (ss) |
| drift | 3 | 293 s (ss) |
| pump | 63 (3 corners and 20 mismatch samples at each) | 160 to 235 s a corner, 141 to 151 s a sample |
| model | 3 | 505 to 581 s |
| lock (substitute) | 3 | 1544 s (ss) |
| logic | 1 | 928 s |
| faults | pump 3, model 3, logic 1 | as their benches |

These add up to about 8 CPU hours, so CI cannot stay under 60 minutes on 8
cores. signoff queues the runs in the order of the rows in the locked limits,
so the 63 pump runs come before the model, lock and logic benches. The last
fresh-clone `.ci/run` that finished was that of the first closed loop, in
3374 s.

Two fresh-clone runs of this release were started and neither finished. The
first (commit 82884c7, whole loop at tt) was stopped after 17 minutes, once
the queue order showed that it would run for about two hours. The second
(commit fb7235b, substitute at every corner, `signoff run -j 12`) stopped all
twelve osc runs at their 20-minute time-out, because twelve workers on eight
cores slowed each run. The rest of that run gave, before the session that made it
ended with the lock bench still running: pump 24.3, 38.3 and 22.9 ps and
-68.0, -65.4 and -68.9 dBc at tt, ss and ff, with 4 mismatch samples over
150 ps; drift 11.53 and 10.77 % (tt), 7.92 and 7.10 % (ss), 15.82 and 15.58 %
(ff); model figures equal to those of section 2 at every corner, with 775
to 850 CPU s a run; logic 0 failures in 26 cases and 0 unknown outputs, in
1223 CPU s. The time-outs were then raised (osc 60 minutes, pump and drift
30, model and logic 40, lock 100) and signoff went back to one worker a core,
and no whole run has been made since. Cutting the CPU time of
the pump bench's mismatch samples and of the osc bench is the next step, and
stands in signoff/pending.

The following parts of the specification are not built yet: the layout of
the ring with its DAC, the OpenROAD flow, the layout fault, the area, the
temperature-hold run, the block benches at every crossing of the ranges, and
spread-spectrum modulation. Each stands in signoff/pending with its reason.
