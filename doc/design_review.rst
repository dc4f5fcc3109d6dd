.. ==============================================================================
.. design_review.rst        Faults found in the plan and their cover
.. ==============================================================================

=====================
calring design review
=====================

1 Method
========

The plan was read against the specification and its locked limits by reviewers
who had no part in it. Each fault below was shown with a concrete failing case
and its numbers recomputed, and the plan was then fixed. No limit was eased. The
last column names the test or run that covers the fault. Where that test is not
built yet, the column says so, and the part stands in signoff/pending.

2 Faults
========

The following table holds every fault found, in the order it was found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - DR1
     - A DAC sized by its step (2 to 4.5 %) spans only 2.25 in current, which
       reaches 1.8 to 2.5 in frequency. At a slope of 0.6 one corner already
       misses 400 to 800 MHz, and the resistor corners alone move the bias by
       about 30 %.
     - high
     - The DAC is sized by its current span, I(63)/I(0) of at least 4, from
       the spread of frequency at a fixed code over corners, temperatures and
       supplies.
     - osc bench, every corner with both temperature and both supply ends;
       it prints dac_span.
   * - DR2
     - A 0.8 MHz crossover was set against a 0.4 to 1.6 MHz bandwidth row,
       but the closed-loop bandwidth is about 1.6 times the crossover, so the
       row fails at a slope of 1.
     - high
     - The loop is sized on closed-loop bandwidth. Crossover 0.6 MHz at mid
       slope, zero at 0.15 MHz, ripple pole at 6 MHz or more, gm·R_deg of at
       least 5 at the lowest code.
     - model bench rows bandwidth_min, bandwidth_max and phase_margin at
       every corner; tests/test_linear.py checks the bandwidth routine
       against 2.48·ω_n for an ideal loop with ζ = 1.
   * - DR3
     - The ring's share of jitter needs better than -93 dBc/Hz at 1 MHz. At
       the lowest crossover the total passes 15 ps.
     - high
     - Jitter budgeted at the lowest crossover through the closed-loop
       transfers, with the ring at -98 dBc/Hz or better at 1 MHz.
     - model bench jitter row at every corner, with L(1 MHz) of the ring and
       the crossover printed; tests/test_jitter.py checks the estimator
       against a flat phase noise and a white current through a known loop.
   * - DR4
     - With the ring free-running during the search, a 32-cycle count reads
       the floor or the ceiling of 32·r at random, so a target midway between
       codes gives about 30 % false calibration failures.
     - high
     - The divider restarts on the reference edge that opens each window, so
       a count of 32 or more is an exact test. Verify over 64 cycles,
       cal_fail only with the code pinned at 0 or 63, and a time-out from
       tracking into failure.
     - tests/test_search.py repeats the search with seeded start phases and
       the target midway between codes; logic bench case midway_repeated;
       held_off ends in the TRACK time-out.
   * - DR5
     - Exact counts over 16 cycles cannot see errors under 6.25 %, so a loop
       slipping at 3 % keeps lock and ungated outputs.
     - high
     - Lock needs exact counts and 64 consecutive cycles without a wide PFD
       pulse (over about 1 ns). Loss of lock is any inexact window or four
       wide cycles in a row.
     - logic bench cases held_off (lock never rises at 1.2 % off) and
       reference_step (lock falls within three windows after a 3 % step);
       the pfd block bench measures the wide window.
   * - DR6
     - With no reference from power-up the sequencer never leaves OFF, so
       the ring never runs and loss of reference is never seen. After a stop
       the frozen reference domain keeps lock set.
     - medium
     - core_en comes from the register domain. Loss of reference resets the
       reference domain, and a returning reference must earn lock again.
     - logic bench cases no_reference_from_enable and reference_gap.
   * - DR7
     - After a DIVN write only lock was cleared, so the first reads return a
       stale cal_done. DIVN of 8 divides by 24, and post_sel of 3 has no
       ratio.
     - medium
     - An accepted write sets busy and clears lock, cal_done and cal_fail at
       once. DIVN under 16 and post_sel of 3 are refused with pslverr.
     - logic bench cases first_read_after_write and refused_writes; the
       planted fault logic_stale_status.
   * - DR8
     - The transistor loop was estimated at 10 to 20 minutes a corner from
       400 k steps, but truncation control at every edge gives 0.8 to 1.2 M
       steps, so 25 to 70 minutes.
     - medium
     - CPU seconds per simulated microsecond are measured on the first loop
       and recorded. A corner over 30 minutes uses the two-run substitute.
     - lock bench prints cpu_s_per_us at every corner; README records it.
   * - DR9
     - A fixed 2 us before the N step leaves the lock check at 0 for
       crossovers of 0.5 MHz or less, although the loop is healthy.
     - medium
     - The lock bench judges lock over the last ten reference cycles of a run
       long enough for the slowest corner, and prints the settling time.
     - lock bench prints settle_us; the N step (`make step`) runs until the
       model of its corner last leaves 775 ± 2.5 MHz.
   * - DR10
     - Near mid-supply at ss, 1.71 V and 125 °C a converter pair has no room
       for ±0.3 V, so the fine range below the band centre shrinks to -3 %.
     - medium
     - The references and the vint preset are placed where the input pair has
       room over the whole range at ss, 1.71 V. The converter gain across the
       range is a bench figure.
     - osc bench prints gi_dev_pct, fine_lo_pct and fine_hi_pct at every
       corner and extreme, including ss, 1.71 V, 125 °C.

3 Faults in the refined plan
============================

The first loop refined the plan: an edge-triggered divider restart, two
separate references with push-pull converters, the loop values R_P = 20 kΩ,
C_r = 1.2 pF, G_p = 0.30 mS, I_I = I_c/192, G_i = 0.70 mS and C_I = 20 pF, the
search rule that ends below the target, and the transistor lock bench. These
changes were reviewed in the same way, with short ngspice runs where a number
needed one. The following table holds what that review showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - CR1
     - In lock the divider edge sits within the static error of the
       reference edge, so a window end read on the rising reference edge
       samples the Gray counter as it changes. A healthy loop then reads 31
       or 33 and loses lock. During the search, a restart latency of c ring
       cycles moves the decision threshold by c/(32·N).
     - high
     - The lock detector's windows are read on the falling reference edge,
       20 ns from any locked divider edge. The divider's restart latency is a
       fixed two ring cycles, so the search threshold is biased by at most
       0.4 % (N = 16), which the symmetric fine range absorbs.
     - logic bench case jitter_in_lock (±600 ps of reference jitter for 1000
       cycles in lock); tests/rtl/calring_ctrl_tb.sv with divider edges
       ±0.1 ns either side of the reference.
   * - CR2
     - With the references at 0.9 V, a degenerated NMOS pair driven to
       vref - 0.35 V has its tail in triode (source node at 10 to 30 mV), and
       the gain falls to 1.5 % of its centre value at ss, -40 °C.
     - high
     - References and converter input stage placed so the pair keeps its
       tail in saturation over the whole fine range at every corner and both
       temperature ends.
     - osc bench prints gi_dev_pct, fine_lo_pct and fine_hi_pct at every
       corner and extreme; benches/blocks/v2i_tb.spice sweeps the input.
   * - CR3
     - Released from a reference-domain flop, pump_en arrives one
       clock-to-q after the reference edge that should be compared, so the
       PFD sees only the divider edge and pumps down for 38 ns.
     - medium
     - The lock bench releases the preset and the PFD 10 ns before the first
       compared edge. The sequencer must release them on the falling
       reference edge.
     - lock bench prints error_first_ps; every logic bench case checks that
       pump_en rises only on a falling reference edge.
   * - CR4
     - The lock bench ends before the step to N = 31, so model agreement has
       no transistor run, and with the step the ss run would take about
       10 µs at 235 s/µs (39 minutes).
     - medium
     - The N step comes with the model. Corners over 30 minutes use the
       two-run substitute. The CPU rate is measured and recorded.
     - lock bench prints the CPU time of each run. The substitute is built.
       The N step runs as `make step`, outside CI, and model_agreement stands
       in signoff/pending with its recorded figures.
   * - CR5
     - 0.70 mS × 0.35 V is 9.8 % of a 2.5 mA top-band current, which moves
       the frequency by only 5.9 to 7.8 % for slopes of 0.6 to 0.8, short of
       ±8 %.
     - low
     - Converter gain and C_I scaled together from the measured slope, so
       the zero stays at 0.15 MHz.
     - osc bench prints fine_lo_pct and fine_hi_pct at every corner.
   * - CR6
     - A converter that swings ±0.245 mA with a push-pull output draws about
       1.3 mW, over the 1 mW share of pumps and converters.
     - low
     - Share raised to 2 mW; the total stays under 28 mW.
     - lock bench power row at tt.

4 Further cases worked through the plan
=======================================

A second reading of the plan, without simulation, gave the cases below. Each
was then checked with the shortest run that shows it, or kept open where the
part that would show it is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - DR11
     - The code is frozen after the search, so vint must absorb every
       temperature drift. Calibrated at 85 °C and cooled to 25 °C, a
       PTAT-biased band falls by about 15 %, past the ±8 % fine range, and the
       outputs are gated for a new search. Every row calibrates at one fixed
       temperature, so all of them pass.
     - high
     - The DAC reference is a PMOS Vgs over a kit resistor plus a smaller
       PTAT share, sized so that it falls about 9 % from -40 to 125 °C and
       offsets the ring's own rise at a fixed current. The drift at a fixed
       code is now 0 to 11 % and lies inside the fine range at every code.
     - Project rows hold_cold_to_hot and hold_hot_to_cold (drift bench): a
       code chosen at one temperature end, held at the other, must still
       reach its targets. The loop itself is not yet run across a
       temperature sweep.
   * - DR12
     - In TRACK and LOCKED the divider cannot be restarted, the divider edge
       sits within the static error of the reference edge, and a window count
       read on the reference edge is read as it changes. A good window reads
       31 or 33 and a healthy loop loses lock.
     - high
     - Same cause as CR1. The lock detector reads its windows on the falling
       reference edge, half a period from any locked divider edge.
     - logic bench case jitter_in_lock; tests/rtl/calring_ctrl_tb.sv.
   * - DR13
     - The pump bench named no code, so static phase error was judged only at
       the 800 MHz code. At the N = 16 code the integral pump current is 3.2
       times lower while switch charge and leakage are not, which gives about
       164 ps against the 150 ps row.
     - high
     - The pump bench must run at the codes for both N = 16 and N = 32, with
       its mismatch samples, and print the larger magnitude. pump_i uses
       minimum switches, since channel charge sets the error at low codes.
     - pump bench at the codes of N = 16 and N = 32 and three vint levels,
       every corner and 20 mismatch samples at each of tt, ss and ff.
   * - DR14
     - If div_rst is a level restart, a reference that stops while div_rst is
       high holds the divider, div_clk stops, the loss-of-reference detector
       loses its clock and the search hangs with no failure bit.
     - medium
     - div_rst is edge-triggered. Each rising edge restarts the divider once,
       a flop releases the restart on an input edge, and the divider keeps
       running while div_rst stays high.
     - benches/blocks/divider_tb.spice restarts twice with rst held high in
       between and checks the ratio; logic bench case stop_during_restart.

5 Review of the first loop
==========================

The first loop, with every block as transistors and lock at tt, was read as
netlists and waveforms, and its band tables, lock transient and CI run were
checked. Each case below was confirmed by a run or recomputed from the
measured band tables. The changes of the plan that followed were read once
more, against the specification and the plan alone, and gave DR20 to DR24.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - DR15
     - N = 48 on the slow corner must end in calibration failed, but at ss,
       125 °C, 1.71 V the centre of code 63 was 1134.6 MHz and its highest
       fine setting 1235.4 MHz, so 1200 MHz was reachable 5.8 % above the
       centre and the loop would lock there, with too little fine range left
       for drift.
     - high
     - With the code pinned at 63, a verify count under 62 of 64 raises
       cal_fail and leaves lock and cal_done clear. The count accepts a target
       at most 3.1 % above the centre of code 63, which leaves more than the
       4 % drift of that code inside its fine range. At code 0 only a
       saturated count is refused, so N = 16 at ff, 125 °C still calibrates.
     - osc bench rows cal_misses (every N of 16 to 32 at every condition)
       and n48_refused (ss, 125 °C, 1.71 V); logic bench cases
       bringup_n48_slow and lock_tt_n16 to lock_ff_n32 (tt at 27 °C, ss and
       ff at 125 °C); tests/test_search.py.
   * - DR16
     - Each whole-loop run took 41 to 76 minutes in CI, and CI took 61 and
       96 minutes with only the osc, drift and lock benches. The model,
       pump, logic, N step and fault runs would pass the CI time limit.
     - high
     - The whole loop's recorded length of 1.44 to 1.51 µs costs 45 to 48
       minutes at 1900 s/µs at every corner, tt included, so the two-run
       substitute stands in at every corner in CI. The whole loop at tt was
       run once outside CI on earlier cells and locked. The substitute's run
       on transistors carries the N step, so CI compares the model over ten
       cycles, and the full-window step runs as `make step`. The osc, pump,
       model and logic benches were shortened. Every bench prints its CPU
       time. The lock bench starts its run on transistors from the first
       corrected preset, and the model bench schedules its decks by their
       needs. The osc bench's band-table runs count a fixed number of
       periods. The last fresh-clone run took 53.1 minutes, but the machine
       ran the same work in about 20 % less CPU time than in the run before
       (70.7 minutes), at whose speed it would take about 65 minutes, so the
       fault is not closed (ci-time in signoff/pending).
     - .ci/run time and each bench's CPU time in the README.
   * - DR17
     - The lock run at ss missed because the vint preset from the oscillator
       bench started the ring 0.35 % fast, and the frequency error decays
       only through the integral path.
     - high
     - The preset is corrected by pre-runs of the joined loop with the
       detector held off, so it carries the loop's own loads.
     - lock bench at every corner; it prints the preset's frequency error.
   * - DR18
     - The centre DAC mirrored its reference diode and the bias output's
       noise into the ring current whole across the jitter band, 428 pA/√Hz
       at 1 MHz at code 28, about 90 ps rms through the loop.
     - high
     - The DAC's gate line is filtered (3.1 MΩ res_high_po and a 20 pF MIM,
       a pole near 1.8 kHz at tt), and its resistor is bypassed for 1.4 to
       3.3 µs after core_en rises and after every code edge, self-timed in
       the ico. The DAC with its filter gives 15.9 pA/√Hz and the bias
       3.6 pA/√Hz at 1 MHz (tt, schematic).
     - benches/noise.py through the model bench (jitter share of each
       source); the bypass timing was checked by transients at tt, ss at
       both temperature ends and ff that are not kept as a bench.
   * - DR19
     - The response to a step of N overshoots by 12 to 16 % and decays with
       the 0.155 MHz zero, so a comparison window fixed in advance holds
       different shares of the response at different corners.
     - medium
     - The N step's run of `make step` lasts until the model of the same
       corner last leaves 775 ± 2.5 MHz, and the window is printed. CI
       compares over the ten reference cycles after the step only (R2), a
       window fixed in advance, which this fault warns of. On earlier cells
       the first ten cycles gave 1.44, 1.95 and 4.28 % against 1.57, 2.07 and
       4.03 % over the whole window.
     - lock bench prints the step edge and the window beside
       lock.step_error_pct. On the present cells the whole-window run
       (`make step`) gave 3.30 % at tt, 2.87 % at ss and 5.68 % at ff,
       against 3.48, 2.60 and 6.10 % over the first ten cycles.
   * - DR20
     - Loss of reference on one empty div_clk read reports false losses when
       div_clk runs faster than the reference (one read in 18 at 26.5 MHz),
       and a flag reset with the ref_clk domain is never set again.
     - high
     - Loss after eight empty reads in a row, with the flag and its counter
       outside the ref_clk reset and the divider running through it.
     - logic bench cases divider_fastest and divider_slowest;
       tests/rtl/calring_ctrl_tb.sv at 100 MHz and 3 MHz.
   * - DR21
     - An extracted ring runs at 0.45 to 0.8 of its schematic, so osc_fmax
       fails at ss below a ratio of 0.65 and N = 32 fails to calibrate at ss
       below about 0.70.
     - high
     - The drawn ring must hold 0.75 or more of its schematic frequency,
       measured on one drawn stage before the whole block.
     - Not built: the ico is not drawn yet (layout in signoff/pending).
   * - DR22
     - With a preset that carries the loop's loads, the whole loop settles in
       0.8 to 1.7 µs, so at a fast corner it fits in 30 minutes, where the
       substitute would not be allowed. The pre-run, loop and N step in
       series took 50 to 95 minutes at tt.
     - medium
     - Whole loop wherever its recorded CI cost stays under 30 minutes, the
       substitute elsewhere. The recorded lengths (1.44 to 1.51 µs at every
       corner) all pass 30 minutes at 1900 s/µs, so the substitute stands in
       at every corner.
     - lock bench prints settle time, run length and CPU time of each run;
       the README records them.
   * - DR23
     - A window ending when the model first enters ±10 % of the step closes
       before the overshoot, and a model step one reference cycle late gives
       15 to 21 % error by itself.
     - medium
     - The window ends when the model last leaves 775 ± 2.5 MHz, and the
       model's step is applied at the transistors' first divider edge counted
       with 31.
     - lock bench prints the step edge and the window.
   * - DR24
     - Every N of 16 to 32 must calibrate at every corner and temperature
       end, but no CI run checked N = 16 at ff, 125 °C, 1.89 V, where it must
       lock 5.7 % below the centre of code 0.
     - medium
     - The osc bench runs calring_ctrl's search and verify in Icarus against
       its own band table for every N at its twelve conditions.
     - osc bench row cal_misses at every condition.
   * - DR25
     - The converters added 73 and 37 pA/√Hz at 1 MHz straight into the ring
       current, about 15 and 8 ps, against a planned 6 ps for DAC and
       converters together.
     - high
     - Mirror gain from the input stage cut from 8 to 2 (v2i_i) and from 10
       to 2.5 (v2i_p) with four times the tail current, wider pairs and
       lower degeneration, so G_p and G_i hold within 2 %. The converters now
       give 25.2 and 17.5 pA/√Hz (tt, schematic). The cut is 2.6 and 2.1
       times, short of three, and no output pole was added to v2i_i, because
       it would need about 280 pF or a series resistor noisier than what it
       removes.
     - benches/blocks/v2i_tb.spice prints both converters' noise; the model
       bench gives each converter's jitter share.
   * - DR26
     - vint sits on C_I and does not follow vrefi, so the noise of the vrefi
       buffer entered v2i_i differentially, 50 pA/√Hz at 1 MHz at tt (about
       10 ps). The block bench tied vin to vrefi, where it cancels.
     - high
     - v2i_i takes its reference through 1.6 MΩ and 10 pF, bypassed at start
       up, and the block bench drives vin from a quiet copy of vrefi.
     - benches/noise.py (bias source); v2i_tb noise_i_pa.
   * - DR27
     - At vint = vrefi + 0.35 V the PMOS cascode of pump_i held its output
       switch under about 1.05 V, so the integral pump gave no up current at
       the top of the fine range, and its dump follower sat 85 mV below vint
       there (about 500 ps of static error at the N = 16 code). The block
       bench stopped at 1.25 V and did not see it.
     - high
     - Cascodes removed from pump_i's PMOS output and replica, follower loads
       made low-threshold.
     - pump bench at the codes of N = 16 and 32 and at three vint levels, at
       every corner and mismatch sample; the fault pump_i_follower_svt.
   * - DR28
     - The kit scales mismatch by 1/sqrt(l·w·mult), and ngspice's m= does not
       set mult, so every array drew the mismatch of one unit.
     - medium
     - Every arrayed device carries mult equal to its m.
     - pump bench mismatch samples (static_phase_error_mismatch).

6 Review of the later changes
=============================

Three changes followed the review of the first loop: the gate-line filter of
the centre DAC with its self-timed bypass, the two-run substitute at every
corner with tt included, and the N step outside CI. They were read once more,
against the specification and the plan alone, by a reader who had no part in
them, and each case below was recomputed by hand. R1 and R2 are fixed by the
lock bench's run with the N step. R3 to R8 are not fixed and stand open in
signoff/pending (review-open).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - The ten cycles on transistors start 100 ps behind and judge the
       correction's sign against zero. A corner whose static phase error sits
       110 ps behind (within the 150 ps row) starts past its equilibrium, so
       vint moves the wrong way on a sound loop, while a small pump fault can
       pass.
     - high
     - The run on transistors carries the N step from 32 to 31 and judges
       vint over the ten reference cycles after it. The divider then leads by
       1.25 ns a cycle at first and by about 6.3 ns after ten cycles, and vint
       must fall by at least 1 mV (11.6 mV at tt), while a 150 ps error held
       for ten cycles moves vint by about 0.7 mV.
     - tests/test_lock.py (counts 32 then 31, vint falling, rising and
       falling too little, a static error of 140 ps either way). Lock bench at
       tt, ss and ff (vint moved -11.58, -11.21 and -12.09 mV). The run on
       transistors at tt with the integral pump's up and down swapped on a
       copy of the core (vint +12.82 mV, step_right_sign 0). The run with a
       120 ps up/down mismatch, which must pass, was not made.
   * - R2
     - With the N step outside CI and the settling run on a fitted ring, CI
       never compares the model with the transistors on a step, which the
       specification asks of CI, and model_agreement cannot leave the pending
       list although its recorded figures are far inside 20 %.
     - high
     - The run on transistors carries the N step at every corner in CI, and
       lock.step_error_pct compares the model's step with it over the ten
       reference cycles after the step edge. `make step` keeps the comparison
       over the model's whole settling window.
     - Lock bench at tt, ss and ff (step_error_pct, step_edge_us,
       step_window_us). tests/test_lock.py (model off by 0, 10 and 50 % of
       the transistors' deviation, a model one cycle late, a short or missing
       wave).
   * - R3
     - A code change of bit 5 switches about 2000 units, not 1024, and kicks
       the gate line by about 9 mV, a 19 to 42 % current error in these
       weakly inverted units. Through a 5 kΩ bypass gate the line settles with
       about 176 ns, which leaves 3.7 % of error over the next window, more
       than the 2.4 % step at mid code, so a search decision can flip.
     - medium
     - Size the bypass so that (R_TG + 1/gm)·28 pF stays under 70 ns at ss,
       -40 °C, 1.71 V, and base the kick on bit 5.
     - Not built. One search step on transistors at ss, -40 °C, whose count
       must match the settled band table within one.
   * - R4
     - The gate line settles with 87 us, so a loop run that starts with the
       line 1 mV off its DC value drifts the ring by about 0.2 MHz/us and
       holds 58 to 99 ps of standing error; 3 mV fails the lock check.
     - medium
     - Start every transistor loop run from the operating point with en high
       throughout, and release vint and vprop from sources.
     - Not built. The decks print the gate line at start and end.
   * - R5
     - At enable the 100 uA sink outlasts the 0.12 to 0.21 us needed to pull
       the line down, so the DAC runs at several times its current for up to
       0.5 us, and the ring above the top band that the divider is verified
       to, which can raise a false loss of reference.
     - medium
     - End the sink on a level, and hold the divider restart and the
       loss-of-reference count until it ends.
     - Not built. Enable on transistors at ff, -40 °C and ss, -40 °C with
       DIVN = 16.
   * - R6
     - The edge detector must remove 3 pC from the timing node within its
       pulse, and no pulse width or pull-down size is stated. A pulse of a
       few gate delays would need about 10 mA, and without it the bypass is
       not retriggered.
     - low
     - A one-cycle pulse from calring_ctrl on each code update, or a
       pull-down sized for 3 pC at ss, -40 °C.
     - Not built. Timer run at ss, -40 °C.
   * - R7
     - The tt whole loop passed with its last ten errors within -288 ps,
       12 ps inside the bound, because the judged window starts where the
       settling ends.
     - low
     - Run the cheap settling run ten cycles past its settling.
     - Not built.
   * - R8
     - The whole loop at tt was run once outside CI with no make target and
       no record tied to the cells, so it goes stale after any change.
     - low
     - A make target that records its result with a hash of cells/.
     - Not built.

7 Faults found while closing the corners
========================================

The following faults were found by runs made while the mismatch row and the
CPU time of CI were worked on. Each was shown by a run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - DR29
     - The NMOS steering switches of pump_i were of minimum size (0.42/0.15).
       They work as a cascode from the middle to the top of the fine range,
       and the kit spreads their threshold by about 55 mV (one sigma) at that
       size, so an offset between the two halves moved nsw at every pulse.
       Over the 20 ss samples the aligned charge followed 2.3 to 2.8 fF times
       that offset, which gave 170.9 ps in ss sample 3 at the N = 16 code.
     - high
     - NMOS switches 1.0/0.3 and the dump follower doubled at the same bias.
       The worst of the 20 ss samples fell to 101.2 ps, and the nominal error
       rose by 1.9 to 3.1 ps through the larger channel charge.
     - Pump bench mismatch samples (static_phase_error_mismatch).
   * - DR30
     - The linear model takes the ring gain from the slope of the
       interpolated ring table, so resampling the same table onto 9 to 14
       currents moves bw_min and bw_max by up to 1.6 %.
     - low
     - 11 currents, whose grid moves no bandwidth figure by more than 1.06 %
       at tt, ss and ff. The bandwidth rows keep a margin of more than 100 %
       to both limits, so no check of the spread is built.
     - Not built. A resampling of the ring table at each corner would bound
       the spread.
   * - DR31
     - Each code step kicks the DAC gate line through the gate charge of the
       switched units (+1.3 mV on ib_ico for code 31 to 32, about 1.2 % of f
       per mV). In one transient that steps codes 24 to 40 with 10 to 20 ns a
       code, the kicks added up to +1.95 % going up and -2.5 % going down at
       tt, -40 °C, 1.71 V. How much is left in a search window 80 ns after a
       step was not measured.
     - medium
     - None yet. It joins R3, which sizes the bypass for the settling of a
       bit-5 step.
     - Not built. One search step on transistors at ss and tt, -40 °C, whose
       count must match the settled band table within one.
   * - DR32
     - Each osc bench window starts one rising edge after a stalled start,
       so the top codes still read the ring settling. Long runs at tt,
       -40 °C settle 1.5 % below the table at code 60 hi and 0.7 % below at
       code 63 hi.
     - low
     - None. The bias reads the top band high, which makes the N = 48
       refusal harder to meet, never easier, and the fmax margin is over
       50 %. Removing it costs about 8 more cycles a top-code point. Codes
       24 to 62 now count a fixed four periods where the windows often held
       five, which adds at most 0.23 % to the bias, and code 63 keeps its
       wide window.
     - osc bench (osc_fmax, n48_refused).

8 Review of the corners
=======================

The control logic, the model, the pump bench and the lock runs at every
corner were read as netlists, waveforms and code by a reader with no part in
them, and a search step and an enable were run on the schematic of bias,
converters and ico. The faults below were shown by those runs. R3 to R8 of
section 6 and DR31 are closed here with the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - DR33
     - The first TRACK window replaces COUNT 18 reference cycles (720 ns)
       after cal_done. At a 5 MHz pclk a COUNT read that follows the STATUS
       read showing cal_done returned 16 (the lock window) instead of 63
       (the verify count).
     - medium
     - The verify count has its own register, VCOUNT at 0x18, loaded at the
       end of every verify window and cleared by every accepted DIVN or CTRL
       write. It crosses into pclk with its own toggle, and a capture that
       arrives while busy is set is dropped. The bring-up code reads it
       with calring_read_verify_count.
     - Logic bench cases vcount_pclk_5mhz and vcount_pclk_100mhz. RTL
       testbench (`make rtl`): VCOUNT at 5 MHz after cal_done and in lock,
       0 after a DIVN write, equal to the refused count for N = 48.
   * - DR34
     - DIVN was decoded from bits 5:0 only, so DIVN = 80 ran as N = 16 and
       0xFFFFFFFF as N = 63 with no pslverr.
     - medium
     - A DIVN write with any of bits 31:6 set is refused with pslverr and
       leaves every register unchanged.
     - Logic bench cases divn_high_bits_pclk_5mhz and
       divn_high_bits_pclk_100mhz (64, 80 and 0xFFFFFFFF refused in lock,
       seven registers unchanged). RTL testbench, the same values after reset
       and in lock.
   * - DR35, R5
     - At enable the pre-sink on the reference diode held the gate line at
       the diode's voltage at 120 uA, so the ring peaked at 2867 MHz at code
       32 (ff, -40 °C, 1.89 V) and settled within 1 % only after 0.68 to
       0.75 us. A fast div_clk can raise a false loss of reference.
     - high
     - The sink pulls gl itself with the bypass held open, and a level
       detector (eight DAC units on gl against a mirror of four on the
       diode) ends it at half the diode's density. The timer stays as a
       backstop. No output gate is added (DR38), and the loss-of-reference
       count stays independent of the sequencer.
     - `make ico-enable` (schematic, codes 0, 32 and 63): the peak was 1431
       to 1505 MHz at ff, 1192 to 1246 MHz at ss and 1316 MHz at tt against
       the 1653.75 MHz limit, and the ring was within 1 % of its final
       frequency after 0.59 to 0.69 us at ff, 0.94 to 1.06 us at ss and
       0.80 us at tt, before the first divider restart at 1.16 us. The
       latest is ss, 125 °C, 1.71 V, 0.10 us ahead of the restart.
   * - DR36, R6
     - The edge detectors must take about 3 pC from the bypass timing node
       within their pulse, and neither was stated or run at ss, -40 °C.
     - low
     - The pull-down pairs (3/0.15) keep their size. Their pulse is 6.9 ns at
       ss, -40 °C, 1.71 V, 4.4 ns at ff, -40 °C, 1.89 V and 7.2 ns at tt.
     - `make ico-timer` (schematic): a change of d0 alone empties tm and
       retriggers the bypass at all three, which then holds 2.97 us (ss,
       -40 °C), 1.33 us (ff, -40 °C) and 2.09 us (tt) after the edge.
   * - DR37, R7, R8
     - The lock rows rest on the two-run substitute at every corner, and the
       whole loop was last run end to end on the first loop's cells, with no
       record tied to the netlist.
     - medium
     - `make whole-loop` runs the whole loop at tt on the extracted ico from
       its preset with a 2 ns phase error until the lock check passes on ten
       cycles that start ten cycles past the settling (R7), and writes a
       record with the commit, the hashes of what ngspice read and the
       kit's version (R8, DR41).
     - `make whole-loop` at commit 107bf1f (extracted ico, tt): settled
       under 300 ps at 0.323 µs, last ten errors within -296 ps, +12 ppm,
       5.98 mW, 1649 CPU s (doc/runs/whole_loop_tt.txt).
   * - DR38
     - An output gate held by its own timer in the ico would open near
       1.75 us at ss, -40 °C, past the first search window's restart.
     - high
     - No output gate. The sink ends on a level.
     - As DR35.
   * - DR39
     - The first covering runs judged peak and settling at the cold ends
       only, and on the model's oscillator, which has no enable overshoot.
     - medium
     - The enable run judges both at both temperature ends of ff and ss and
       at tt.
     - As DR35.
   * - DR40
     - report_toggle, report_band and report_count are reset with the ref_clk
       domain, which loss of reference drives, so a register crossed on that
       bundle was wiped or kept by the toggle's parity.
     - low
     - VCOUNT's source is reset by the ref_clk power-on reset, which follows
       presetn only, and is cleared by a calibration request. BAND still
       crosses on the report bundle and reads 32 or the old code after a
       reference stop until the next search updates it.
     - Logic bench case vcount_reference_stop (reference stopped in LOCKED
       at both parities). RTL testbench, the same stop.
   * - DR41
     - A record hashed on cells/ and layout/ alone stays current after
       changes to the deck, its options or the extraction.
     - low
     - The record hashes the flattened netlist, the deck and the options
       apart, and gives the kit's version.
     - tests/test_whole_loop.py.
   * - R3, DR31
     - A code step kicks the gate line through the gate charge of the
       switched units, which can leave a current error in the next search
       window.
     - medium
     - None needed on the schematic. The bypass settles the kick before the
       window.
     - `make ico-step` (schematic, window 2 reference cycles after the code
       update with the bypass timer started empty, as in a search): at ss,
       -40 °C, 1.71 V 31 to 32 read +0.008 % and 32 to 31 -0.010 % of f, and
       0 to 32 +0.308 %, 0.169 of the 1.82 % band step. At tt 0 to 32 read
       +0.349 %, 0.204 of the 1.71 % band step, under the quarter step
       allowed. On the extracted ico the same window read 0.31 band steps
       at tt, which section 9 closes with six settling cycles.
   * - R4
     - A loop run that starts with the gate line off its DC value drifts the
       ring through the whole run.
     - medium
     - Every transistor loop run starts from the operating point with en
       high throughout.
     - The lock bench's decks print gl at the start and the end of each run.

9 Review of the settling before each window
============================================

The code-step bench on the extracted ico read the first window after a step
from code 0 to 32 at 0.31 band steps above its settled band at tt and 0.25 at
ss, -40 °C, 1.71 V, with the window opened 2 reference cycles after the
step. The change gives every search and verify window more settling cycles
before its divider restart. It was read, against the specification and the
plan alone, by a reader who had no part in it, with the readings at 2, 3 and
4 cycles. The cases below were shown by that reading and by the runs named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - Only tt and ss, -40 °C, 1.71 V were measured. The kick's decay fitted
       3.1 to 3.3 reference cycles there, and a longer one at the hot ends
       would leave four cycles short. At ss, 125 °C, 1.71 V four cycles
       read 0.292 band steps, and six 0.196.
     - medium
     - Six settling cycles (calring_ctrl SETTLE_CYCLES). The search and
       verify take 13.5 µs from BIAS, against 12.4 µs before.
     - `make ico-step-extracted` (extracted ico, six settling cycles): the
       0 to 32 step read 0.196 band steps at ss, 125 °C, 1.71 V, 0.166 at
       ss, 125 °C, 1.89 V, 0.113 at ff, 125 °C, 1.89 V, 0.089 at tt, 0.066
       at ss, -40 °C, 1.71 V and -0.058 at ff, -40 °C, 1.89 V. The steps 31
       to 32 and 32 to 31 read 0.025 or less, apart from -0.090 for 31 to 32
       at ff, -40 °C.
   * - S2
     - No CI check sees the kick. The oscillator bench's search reads a
       static band table and the lock bench starts from a preset, so an RTL
       that opened its windows sooner would pass every row.
     - medium
     - The RTL testbench checks that every search and verify window opens
       exactly six reference cycles after its code update. The kick itself is
       judged outside CI, because the code-step bench takes 35 to 45 minutes
       of one core a condition.
     - RTL testbench (settle_windows, 91 windows). `make
       ico-step-extracted`.
   * - S3
     - A window error under a quarter band step can still move the search's
       end code by one, so the kick does not leave every decision unchanged.
     - low
     - The bound is on the end code: within 1.25 band steps below and 0.25
       above the target, which the verify's fine-range margin covers.
     - Datasheet section 12.2 states the bound.
   * - S4
     - At ff, -40 °C, 1.89 V the bypass ends 1.33 µs after a code edge,
       inside a window that now ends 1.52 µs after it, and its release moves
       gl.
     - low
     - None. The step 31 to 32 read -0.090 band steps there with four
       settling cycles and with six, inside the quarter step.
     - `make ico-step-extracted` at ff, -40 °C, 1.89 V.
   * - S5
     - The first window after enable and the first window of a search started
       from LOCKED also carry the bias start-up and the return of vint to its
       preset, which the code-step bench does not hold.
     - high
     - None yet. pump_i's preset switch nearly stops conducting as vint
       nears vrefi, and closing it puts C_I on vrefi, whose excursion
       v2i_i's reference filter holds for tens of microseconds. The switch
       must conduct at vrefi and the charge of C_I must be kept off vrefi
       and the filter. More settling cycles alone would need over 270 at
       ss, -40 °C.
     - `make ico-first-extracted` (extracted ico): the first window after
       enable read -2.89, -5.74 and -3.20 band steps at ss, 125 °C, 1.71 V,
       ss, -40 °C, 1.71 V and tt (-0.17 at ff, 125 °C, 1.89 V), and the
       first window after loss of lock from code 0 or 63 with vint at the
       pump's compliance +2.04 to -7.07, against a quarter step
       (signoff/pending, first-window).
