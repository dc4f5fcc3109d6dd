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
     - Model bench bandwidth and phase margin rows (not built yet). The
       behavioural loop deck settles with these values at the typical corner.
   * - DR3
     - The ring's share of jitter needs better than -93 dBc/Hz at 1 MHz. At
       the lowest crossover the total passes 15 ps.
     - high
     - Jitter budgeted at the lowest crossover through the closed-loop
       transfers, with the ring at -98 dBc/Hz or better at 1 MHz.
     - Model bench jitter row and the phase-noise print of the osc bench
       (not built yet).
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
       the target midway between codes. The time-out and the full sequencer
       are not built yet.
   * - DR5
     - Exact counts over 16 cycles cannot see errors under 6.25 %, so a loop
       slipping at 3 % keeps lock and ungated outputs.
     - high
     - Lock needs exact counts and 64 consecutive cycles without a wide PFD
       pulse (over about 1 ns). Loss of lock is any inexact window or four
       wide cycles in a row.
     - Logic bench cases (not built yet). The pfd cell gives wide, and its
       block bench measures the window.
   * - DR6
     - With no reference from power-up the sequencer never leaves OFF, so
       the ring never runs and loss of reference is never seen. After a stop
       the frozen reference domain keeps lock set.
     - medium
     - core_en comes from the register domain. Loss of reference resets the
       reference domain, and a returning reference must earn lock again.
     - Logic bench cases (not built yet).
   * - DR7
     - After a DIVN write only lock was cleared, so the first reads return a
       stale cal_done. DIVN of 8 divides by 24, and post_sel of 3 has no
       ratio.
     - medium
     - An accepted write sets busy and clears lock, cal_done and cal_fail at
       once. DIVN under 16 and post_sel of 3 are refused with pslverr.
     - Logic bench cases (not built yet).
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
     - lock bench prints settle_us. The N step is not built yet.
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
     - Lock detector not built yet (logic in signoff/pending, with a case of
       divider edges jittering either side of the reference).
       tests/test_search.py keeps every code 0.5 % from the target.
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
     - lock bench prints error_first_ps. Sequencer not built yet.
   * - CR4
     - The lock bench ends before the step to N = 31, so model agreement has
       no transistor run, and with the step the ss run would take about
       10 µs at 235 s/µs (39 minutes).
     - medium
     - The N step comes with the model. Corners over 30 minutes use the
       two-run substitute. The CPU rate is measured and recorded.
     - lock bench prints cpu_s_per_us. model_agreement and two-run stand in
       signoff/pending.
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
     - Lock detector not built yet. The rule and a logic case with div_clk
       jittering either side of ref_clk stand in signoff/pending (logic).
   * - DR13
     - The pump bench named no code, so static phase error was judged only at
       the 800 MHz code. At the N = 16 code the integral pump current is 3.2
       times lower while switch charge and leakage are not, which gives about
       164 ps against the 150 ps row.
     - high
     - The pump bench must run at the codes for both N = 16 and N = 32, with
       its mismatch samples, and print the larger magnitude. pump_i uses
       minimum switches, since channel charge sets the error at low codes.
     - Pump bench not built yet (pump-bench in signoff/pending). The pump
       block testbench gives 0.13 fC of net charge per cycle at 1.8 µA, worth
       77 ps, at ff and the lowest fine setting.
   * - DR14
     - If div_rst is a level restart, a reference that stops while div_rst is
       high holds the divider, div_clk stops, the loss-of-reference detector
       loses its clock and the search hangs with no failure bit.
     - medium
     - div_rst is edge-triggered. Each rising edge restarts the divider once,
       a flop releases the restart on an input edge, and the divider keeps
       running while div_rst stays high.
     - benches/blocks/divider_tb.spice restarts twice with rst held high in
       between and checks the ratio. The logic case that stops the reference
       during a restart waits for the logic (signoff/pending).
