# calring

calring is a wide-range clock synthesiser IP for the SKY130 process at 1.8 V
(±5 %) and -40 to 125 °C. It multiplies a 25 MHz reference by an integer N of
16 to 32 to give a PHY clock of 400 to 800 MHz, and a second output divided by
1, 2 or 4. The loop is a dual-path charge-pump PLL around a five-stage ring used
as a current-controlled oscillator (ICO). A counter-driven successive-approximation
search sets the ring's centre current from a binary-weighted PMOS DAC, and both
pump currents are mirrored from that DAC, so the loop gain follows the band.

Every analog block is a hand-written SPICE subcircuit on the kit's devices. The
band search is SystemVerilog. The C bring-up code, the edge-by-edge Python model
and the full control logic are not built yet (section 5).

## 1 Block diagram

```
 ref_in ─► refbuf ─► pfd ─ up/dn ─┬─► pump_p ─ vprop (R_P ∥ C_r) ─► v2i_p ─┐ i_prop
            │         ▲  └ wide   └─► pump_i ─ vint  (C_I)       ─► v2i_i ─┤ i_int
            │         │                 ▲ irp, iri (I_c/32, I_c/64)         ▼
            │         │           ico:  d[5:0] ── I_c ──► vring ─► 5-stage ring ─► restorer ─► clk_ring
            │         └─ div_clk ◄─ divider (5 × TSPC 2/3, N = 16 to 63, div_rst) ◄──────────────┤
            │                      clk_ring ─► outbuf (gate, buffer) ─► clk_phy                  │
            │                      clk_ring ─► postdiv (1, 2, 4) ─► outbuf ─► clk_aux ◄──────────┘
 ref_clk ◄──┘   band_search.sv (ref_clk): six-bit search with divider restart, 32-cycle windows
 bias: beta multiplier with start-up, reference buffers vrefp and vrefi
```

## 2 Results

The following table holds the figures of the specification's rows that this
release measures. Every figure is from the schematic (transistors with junction
areas and estimated wire loads), not from an extracted layout or the model, and
names the run that made it.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| osc_fmin | at most 400 MHz | 178.7 MHz worst | ff, 125 °C, 1.89 V | `signoff sim signoff/calring.toml osc --corner ff` |
| osc_fmax | at least 800 MHz | 1217 MHz worst | ss, -40 °C, 1.71 V | `signoff sim signoff/calring.toml osc --corner ss` |
| osc_overlap | at least 25 % | 93.95 % worst | ss, 125 °C, 1.89 V | `signoff sim signoff/calring.toml osc --corner ss` |
| lock_typical | 1 | 1 (settled under 300 ps at 1.72 µs) | tt | `signoff run signoff/calring.toml` in CI |
| lock_corners | 1 at every corner | tt 1, ff 1, ss 0 (not met, last ten cycles at up to -323 ps and -313 ppm after 2.8 µs) | tt, ss, ff | tt as above; ss and ff by benches/lock.py with the header of each corner, as signoff runs it, and again in CI |
| power | at most 28 mW | 5.07 mW | tt, 800 MHz, both outputs at ÷1 with their loads | `signoff run signoff/calring.toml` in CI |

The oscillator rows are judged at both temperature ends and both supply ends
of each corner (12 runs). The oscillator bench also gives a DAC span of 4.74 to
4.96, an integral converter gain of 0.58 to 0.87 mS that stays within 6.2 % of
its centre value over vrefi ± 0.35 V, and a fine range of at least 8.67 %
below and above every band centre (DR10 asks ±8 %). The project's own rows
hold_cold_to_hot and hold_hot_to_cold (drift bench) give the fine range left
when a code chosen at one temperature end is held at the other: 9.1 % and
8.3 % at ss (`signoff sim signoff/calring.toml drift --corner ss`).

The loop bench measures the band table at its corner, runs the band search
(rtl/band_search.sv in Icarus) against it for N = 32, and presets that code
with vint set where the band meets 800 MHz. It places the first compared
reference edge 2 ns ahead of the divider's edge and then runs the whole
transistor loop. At tt the search chose code 28 (788.8 MHz at the band
centre). The last ten reference cycles had errors under 185 ps and a mean
divided frequency 260 ppm from the reference. At ff (code 24) the loop settled
under 300 ps at 1.20 µs and ended within 44 ps, with 5.52 mW. At ss (code 33)
the preset started the ring 0.35 % fast, against 0.07 % at tt. The band
table that sets the preset comes from the oscillator bench, whose clock load
and converter inputs are not the loop's, which is the likely cause. The phase
error undershot to -1.26 ns and was still -323 ps at the end of the 2.8 µs
run, so lock_corners is not met at ss and stands in signoff/pending.
doc/plots/lock_transient.png shows the tt run, and doc/plots/tuning_curves.png
the tt, -40 °C, 1.71 V band table. Both are drawn by `make` (benches/results.py) from the runs above.

Rows not yet met and parts not yet built are listed in signoff/pending, which
`make test` prints.

## 3 Use

Two commands do all set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | Runs the oscillator and loop benches at the typical corner, prints the results table and writes doc/plots/tuning_curves.png and doc/plots/lock_transient.png. |
| `make test` | Builds the Python environment and the RTL, runs every test, runs `signoff run` on each configuration in signoff/, and prints signoff/pending. |
| `make blocks CORNER=ss` | Runs the block testbenches in benches/blocks at one corner. |

The project needs these tools on the path: ngspice, Icarus Verilog (iverilog,
vvp), Python 3 with venv, make, and the SKY130 kit under `$PDK_ROOT`. It also
needs `signoff`, the sign-off command, which judges every row of
signoff/calring.limits.toml at every corner. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending. `.ci/run` installs the system and Python packages
and calls `make test`.

## 4 Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and calring_core.spice, which joins them |
| benches/osc.py | Oscillator bench: band table, fmin, fmax, overlap, DAC span, converter gain and fine range |
| benches/lock.py | Loop bench: band table, band search in Icarus, then the whole transistor loop at N = 32 |
| benches/loop_behav.spice | Behavioural loop in the phase domain, for the later settling run |
| benches/behav/, benches/swap.py | Behavioural stand-ins with the cells' ports, for bringing the loop up one block at a time |
| benches/blocks/ | Block testbenches (`make blocks`) |
| rtl/band_search.sv | Band search |
| calring/measure.py | Frequency counter: edges, frequencies and phase errors from ngspice waveforms |
| tests/ | Unit tests of the counter and the search, with their cases in tests/cases/ |
| signoff/ | Sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | Datasheet, design review, design failures and plots |

## 5 Status

The loop was first closed on behavioural blocks, and the blocks were then
swapped for transistors a few at a time with benches/swap.py at tt, code 40
for the stand-in oscillator and the searched code for the transistor one. The
table below gives each step. Step 1 ramped the supply from 0 V and ran 4 µs;
the later steps start from the operating point and run 1.5 µs. These steps
were run before the DAC reference was made flat over temperature.

| Step | Blocks as transistors | Locked | Last ten errors within | CPU s/µs |
|---|---|---|---|---|
| 1 | refbuf, postdiv, outbuf | 1 | 13 ps | 161 |
| 2 | and pfd, pump_p, pump_i | 1 | 269 ps | 502 |
| 3 | and bias, v2i_p, v2i_i | 1 | 271 ps | 694 |
| 4 | and ico (divider behavioural) | 0 | 386 ps | 824 |
| 5 | all (lock bench, 2.4 µs) | 1 | 151 ps | 1037 |

Step 4 failed because the transistor oscillator gave a deeper undershoot than
the stand-in, and the lock bench now runs longer (doc/failures.md, section 6).

The whole transistor loop holds about 750 devices and runs with a time step
of at most 25 ps (50 steps a cycle at 800 MHz). A 120 ns run of the tt loop
deck on an otherwise idle core took 500 CPU seconds per simulated
microsecond. The runs above were made beside other simulations and took
1017 s/µs (tt, in CI beside two other lock runs), 815 s/µs (ss) and 1081 s/µs (ff, each
beside two to six others). Their rate on an idle core was not measured, and
is estimated at 500 to 650 s/µs, since the loop has the same devices and time
step at every corner. A corner needs 2.5 to 2.9 µs of loop after its band
table, so each lock run takes 25 to 50 minutes, and it can pass the 30 minutes
over which the specification asks for the two-run substitute (not built
yet). A whole `.ci/run` on a fresh clone with 8 cores took 61 minutes, of which the three lock runs took about 50 (CPU 1017 s/µs at tt, 947 at ss and 1211 at ff in that run).

The following parts of the specification are not built yet: the full control
logic and registers, the loop model and its bench, the detector and pump bench,
the C bring-up code, the cocotb bench, the layout of the ring with its DAC, the
OpenROAD flow, the four planted faults and spread-spectrum modulation. Each
stands in signoff/pending with its reason.
