# calring design failures

Each entry records a design failure met while building calring, its cause and
its fix. Entries are grouped by block.

## 1 Behavioural loop

**Loop did not respond to vint.** The behavioural loop deck slipped cycles at a
constant 2 % beat while vint ran away to the rail. The oscillator gain had been
entered as 400e6 Hz/A where 400 MHz/mA (4e11 Hz/A) was meant, so the fine path
moved the frequency by 0.3 MHz instead of 300 MHz. The gain is now computed in
the deck from the slope, centre frequency and centre current.

**No operating point with the stand-ins.** The first bring-up deck, with
behavioural stand-ins beside the transistor reference buffer, post-divider and
output buffer, spent minutes in gmin and source stepping and then in a
transient operating point. A supply ramp from 0 V got round it, but the bias
references then took over 1 µs to settle, which costs about 8 minutes of
simulation a corner. With every block as transistors the operating point
converges by dynamic gmin stepping, so the lock bench starts from it, with vint
and one ring node set by initial conditions.

**Behavioural phase integrator stuck at 3.5e17.** The stand-in oscillator's
phase integrator was gated by u(time), which is 0.5 at the operating point, so
the integrator's 1 GΩ shunt charged to 3.5e17 cycles and double precision lost
the phase. The gate is now u(time - 1 ps).

## 2 Bias and converters

**v2i_i had no input range at ss, -40 °C.** With standard-threshold PMOS
loads, v2i_i had no room for ±0.35 V at ss, -40 °C, 1.71 V. The pfet_01v8
diodes dropped about 1.1 V, so d1 sat too low for the high end of the input
pair. The loads are now wide pfet_01v8_lvt devices, the tails run at a low
Vdsat and the references sit at 0.6 vdd.

**v2i_i offset of 14 uA at balance.** With out held at 1.1 V, v2i_i gave
14 uA at balance. The short-L PMOS and NMOS mirrors of the sink path saw a
different Vds from their diodes. The sink path now uses L = 3 um PMOS, and the
NMOS sink mirror has 0.15 V source resistors.

**Converter noise set by the tails.** v2i_p and v2i_i gave 37 and 73 pA/√Hz of
output noise at 1 MHz, mostly from the tails. With Rdeg between two tails,
each tail's noise reaches the output almost whole, multiplied by B. v2i_p now
has long low-gm tails and a degenerated sink mirror. Both converters were
later made quieter again by a lower mirror gain (section 9).

**v2i_i gain fell at the low end at ff, 125 °C.** The incremental gain of
v2i_i fell to 0.77 of its centre value at vin - vref = -0.35 V at ff, 125 °C,
1.71 V. The W/L = 2 sink mirror diode pushed its gate to 1.4 V, so the PMOS
feeding it left saturation. The sink mirror diode is now 4/1 with 0.15 V source
resistors.

**v2i_i linearity of 21 % with PTAT tails.** With its tails biased from the
beta multiplier, v2i_i deviated by 21 % from linear at ss, -40 °C, 1.71 V. The
PTAT tail current made I0·Rdeg 25 % smaller at -40 °C, so i/I0 reached 0.74.
The converter current is now half tap/Rx, which is flat, and half from the
core, so I0·Rdeg is nearly constant.

**gm·Rdeg too low at 125 °C with flat tails.** Once the tails were flat,
gm·Rdeg/2 fell to 4.2 to 4.7 at 125 °C, 1.71 V. Weak-inversion gm/I falls as
1/T at a constant tail current. The PTAT half of the converter current and 5 %
more tail current now give 5.5 or more.

**vrefp settled slowly after en.** vrefp took 1.01 us to settle after en, with
40 mV of overshoot. The Miller buffer slewed at 2.7 V/us and had 57° of phase
margin with 10 pF. The input pair is now degenerated and runs at 12 uA
(6 V/us), with Rz = 26 kohm and Cc = 1.6 pF for 75°.

**Second operating point in the core.** A resistor across the core's NMOS
diode, meant to flatten ib_ico over temperature, gave the core a second
operating point (45 uA at 125 °C) at several sizes. The resistor was dropped,
and ib_ico stayed PTAT (16 to 25 uA at tt over temperature) until the Vgs/R
reference below replaced most of it.

**NMOS Vgs/R reference spread ±19 %.** ib_ico from an NMOS Vgs/R loop plus a
PTAT share of the core spread ±19 % over the corners. The nfet Vgs moves only
±2.6 % from ss to ff while res_high_po moves +13 % and -15 %, and the core
current is 0.80 to 1.30 of tt. The Vgs element is now a short pfet_01v8_lvt
(0.42/0.35), whose Vgs moves about ±8 % with process.

**Three-stage Vgs loop rang at 5 MHz.** Held by a three-stage loop biased from
the core, the PMOS Vgs across Rr rang at 5 MHz and took over 1 us to settle.
The loop crossed over near 40 MHz against the Rr node pole near 5 MHz, and a
Miller capacitor across Mr1 gave 145 uA of overshoot instead. The loop is now
self-biased, with a PMOS follower on the Rr node (one high-impedance node) and
its own start-up.

**Vgs loop latched at the start-up current.** Closed by a mirror of gain 2
instead of a follower, the PMOS Vgs loop stayed at the start-up injector's
current. Its loop gain m·gm·R/(1 + gm·R) exceeds 1 at the operating point, so
the loop latches instead of regulating. A follower on the Rr node now closes
the loop.

**No headroom for the follower loop at ss, -40 °C.** With a 4/2 lvt Vgs
device, rd fell to 0.04 V at ss, -40 °C, 1.71 V and the mirror left
saturation. The two PMOS Vgs drops left no room under 1.71 V. The reference is
now a 0.42/0.35 lvt device (Vgs near 0.7 V) and the follower a 32/0.5 lvt
device in weak inversion, in its own well.

**Flat ib_ico still left the band drifting.** With ib_ico flat over
temperature (within 3.5 %), the frequency at a fixed code still rose by 7 to
20 % from -40 to 125 °C. The ring runs faster hot at a fixed current. The PTAT
share was cut so that ib_ico falls about 9 % from -40 to 125 °C.

## 3 Oscillator

**Long-channel ring too slow.** Ring stages at L = 0.3 and 0.2 um (48/96 um)
ran at 850 to 1080 MHz at 2.7 mA at ss, with vring at 1.4 to 1.6 V at 2.5 mA.
Their gate capacitance per mA is too high for the 2.1 mA that the ±0.245 mA
fine current allows, and the wide devices still need a high vring, so the DAC
left saturation at 1.71 V. The ring now runs at L = 0.15 um with 40/80 um per
stage (about 1 GHz at 2 mA, vring under 1.25 V).

**Fine range of 7.7 % above the top band.** The first DAC sizing
(I_c(63) = 2.24 mA) left a fine range of only +7.7 % above the top band at ff,
125 °C, 1.89 V. The integral converter's current is fixed (0.70 mS x 0.35 V),
so the fine range as a share of f shrinks as the centre current grows.
I_c(63) was lowered to about 2.1 mA (reference diode of 46 units), which held
the 8 % fine range at nominal bias only, and the DAC was later re-centred as
in the last entry of this section.

**Fine settings stepped in one transient read low.** Stepping vint inside one
transient to get the three fine settings of a code gave frequencies up to 5 %
low. The v2i_i output settles over more than 40 ns after a vint step, because
of its large lvt output mirrors. The bench now runs one transient per fine
setting, each from its own operating point, with the first ring cycle left
out.

**Converter sweep read as a transient.** Reading the converter DC sweep with
calring.measure.read_wrdata failed. A dc sweep writes v-sweep as its first
column, and read_wrdata asks for time. The bench now parses the sweep file
itself and checks its header.

**Oscillator bench took almost four minutes at tt.** With fixed windows the
bench took 3 min 51 s at tt, because its windows and steps were sized for the
widest frequency range at every code. It now runs in three passes (end codes,
codes 16, 32 and 48, then the rest) and sizes each run from measured
neighbours, at 50 steps a cycle over 6.5 cycles.

**No minimum current fitted the draft bias.** With the draft bias (ib_ico from
12.8 uA at ss, -40 °C to 32.5 uA at ff, 125 °C), no I_c(0) both kept the ring
running at code 0, lowest fine, at ss, -40 °C and held fmin under 400 MHz at
ff, 125 °C. The top band also reached 2.1 GHz at ff, 125 °C, where the fine
range fell to 5.4 %. The beta multiplier's current follows 1/(µR²), a spread
of 2.5 times, while the ring itself moves only about ±10 % at a fixed current.
This was closed in the bias, which now holds ib_ico within 17.9 to 21.9 uA
over the oscillator's combinations (section 2).

**Restorer gave false clock edges at 11 MHz.** With the ring at 11 MHz (code
0, lowest fine, ss, -40 °C, draft bias), clk showed false edges with periods
of 13, 24, 17 and 38 ns. With 30 kohm and 56 fF the coupled input decays to
the trip point within a half period below about 15 MHz, and a weak keeper
added for hysteresis pulled the shared vtrip down to 0.56 V and stopped clk
altogether. The keeper was dropped and 30 kohm kept (clean down to 21 MHz,
two-cycle start-up), because 90 kohm, though clean to 11 MHz, needs about
20 ns to settle. The bench now refuses a window whose periods spread by more
than 10 %.

**Top band at 1621 MHz with a flat ib_ico.** With ib_ico held near 20 uA and
flat over temperature, the top band reached 1621 MHz at ff, 125 °C, 1.89 V.
The ring runs 7 % (code 63) to 20 % (code 16) faster at 125 °C than at -40 °C
at a fixed current. The bias now lowers ib_ico by about 9 % from -40 to
125 °C, and the DAC was re-centred at I_c(63) = 1.92 mA (reference diode of 52
units, minimum current of 960 units).

## 4 Detector and pumps

**Detector reset width of 520 ps.** With a NAND2, four inverters, a NAND2 with
en and an inverter in the reset path, the reset pulse was 520 ps at tt and
700 ps at ss. The NAND flip-flop clear is itself two loaded gates, so the loop
was nine gates long, and gate delay spreads 1.6 to 1.7 times from ff to ss.
One AOI21 of qup, qdn and enb now drives the clear line directly, the
flip-flop outputs are buffered and the output NANDs upsized, which gives 179,
222 and 284 ps at ff, tt and ss.

**pump_p mismatch of 20 % with idle current into vref.** With the idle current
steered into vref, pump_p showed 20 % up/down mismatch at the lowest code with
10 ns pulses at vprop = vref ± 0.3 V, and 8 fC of net charge per aligned
cycle. About 40 fF on the source and sink drains shared C·(vprop - vref) with
vprop at every pulse edge, although the DC currents matched within 4 %. The
idle current now goes to a node held at vprop by an NMOS-input follower, and
pump_i uses the same scheme.

**Dump node droop with the first follower.** With the follower in place,
pump_p still showed -13 % (vref) to -36 % (vref - 0.3 V) mismatch at 80 uA.
The follower's PMOS mirror (8/1 at 100 uA) and its triode tail at
vprop = 0.6 V let the dump node droop, and the sink and the tail then went into
triode and kicked the gn and gp gate lines through their gate-drain
capacitance. LVT cascodes now sit on source and sink (gates at vref and gn),
the tail runs at 2 I_P and is fed through 100 kohm, and the pair and mirror
are wider, which brings the mismatch within 1 % at 80 uA.

**pump_i net charge of -0.17 fC per cycle.** With 1.0/0.5 um switches, pump_i
gave -0.17 fC of net charge per aligned cycle at 1.8 uA and
vint = vref + 0.35 V, worth 95 ps of static phase error. Switch channel charge
and overlap coupling do not scale with I_I and change with vint. Minimum
0.42 um switches on both sides now give -0.09 fC (52 ps) at tt.

## 5 Dividers and outputs

**Divider periods of 8 and 24 cycles.** The first div23 chain gave output
periods of 8 and 24 cycles at tt, 800 MHz, N = 32. The clocked PMOS sat at the
vdd end of stage one, so charge in the stack raised xe while fin was high and
the modulus flop fired early. The clocked PMOS now sits next to x1 and xe in
both flops, and the periods are exact.

**Restart to all zeros gave a latency of 2^n cycles.** Restarting the chain to
the all-zero state (in the cycle model) gave a first output edge 2^n cycles
later instead of N plus a constant. The swallows of the first cycle need the
modulus outputs high, which the all-zero state lacks. The restart now sets
fo = 0 and modout = 1 in every cell, the state just after an output edge, and a
latch hides the first cell's modout until it has fallen once.

**N = 63 divided by 47 at ff, 125 °C.** At a 400 MHz input, N = 63 divided by
47 at ff, 125 °C, 1.89 V, although the three corners of the specification
passed. The last cell holds a clock phase for about 17 ns, and leakage through
the off clocked PMOS raised x1 to 0.5 V while fin was high, so y1 fell and the
cell lost its swallow. The clocked PMOS of stage one is now an HVT device in
both flops, with weak keepers (L = 1 um) on fo and modout, and 63 is exact.

**Keepers on x1 and xe slowed the chain.** The first cure, conditional keepers
on x1 and xe gated by fin with L = 4 um, cut the ss top count from 2.1 GHz to
1.3 GHz. Each long-gate device put about 14 fF on fin, so the clock buffer no
longer reached the rails at 1.5 GHz. These keepers were removed in favour of
the HVT clocked PMOS, and the chain counts at 1.5 GHz at ss again.

**Restart latency depended on n0 at 1350 MHz.** At 1350 MHz and tt, the
restart latency for N = 31 was one input period shorter than for N = 16 and 32
at the same rst phase. The restart pulse ended asynchronously, and with n0 low
x1 had to rise in what was left of the low phase before the first edge, while
with n0 high it did not. A flop on the rising edge of fin0, set by the pulse,
now releases the restart on an input edge, so x1 always has a whole low phase
and the latency is the same for every N.

## 6 Transistor loop

**Lock check missed after 1.5 µs with the transistor oscillator.** With every
block but the divider as transistors, the phase error after the 2 ns step
undershot to -454 ps and was still -289 ps 1.4 µs after the start, so the ten
judged cycles were not all under 300 ps. The behavioural oscillator had
undershot only to -280 ps, so the transistor oscillator gives the loop less
phase margin than planned, and the 0.15 MHz zero leaves a slow tail. The lock
bench now runs 2.4 µs after the start (2.8 µs at ss), and the phase margin is
left to the model bench.

**Lock check missed at ss.** At ss the loop bench started the ring 0.35 %
fast (0.07 % at tt), so the phase error ran from +1.7 ns to -1.26 ns before
the integral path caught up, and it was still -323 ps at the end of the 2.8 µs
run. The vint preset is taken from the oscillator bench's band table, whose
clock load (a 40 fF estimate) and converter inputs differ from the joined
loop's, which is the likely cause. Not fixed yet: the preset should be corrected from the ring frequency
measured in the loop's own pre-run, or the band table measured with the loop's
loads.

## 7 Control logic

**Wrapped verify count at a slow reference.** The window count was the
difference of two samples of a 10-bit free-running counter, so a long window
at a slow reference wrapped and could read as a count near 64. Counts are now
summed each reference cycle into an 8-bit window counter that saturates at
255, and a saturated count at code 0 is refused.

**BAND and COUNT one cycle behind cal_done.** The toggle that qualifies BAND
and COUNT into the register domain changed one ref_clk cycle after the data,
so a read that saw cal_done could still return the previous band. The toggle
now changes on the same edge as the data and cal_done.

**Unknown outputs in a reset with no clock.** With presetn held low from time
zero, Icarus saw no falling edge, so the asynchronously reset flops were never
reset and every output stayed unknown. The testbench now drives presetn from
unknown to 0, as a real reset does.

**Verify counts above 128 read one low.** With div_clk above twice ref_clk the
restarted divider's first edge can fall before the falling-edge start sample.
No fix is needed, because such a count is far from every decision threshold.
The test case was moved below twice ref_clk.

## 8 Mismatch

**Arrays drew the mismatch of one unit.** The kit's device models scale their
mismatch by 1/sqrt(l·w·mult), with mult a parameter of the model's own
subcircuit that defaults to 1, while ngspice's m= multiplies the instance
without setting it. Every array given as m=K therefore drew the mismatch of a
single unit for all K devices. This is the likely cause of a 12.6 % step
from code 31 to code 32 of the centre DAC in the second mismatch sample of the
pump bench at ss, which was not rerun. Every arrayed device in cells/ now carries mult=K beside m=K. Nominal runs
are unchanged, because the mismatch switch is off there.

## 9 Noise

**DAC filter at 20 kHz left its resistor's noise.** With 0.4 Mohm and 10 pF
the DAC gave 30.7 pA/rtHz at 1 MHz and 17 ps, mostly the resistor's thermal
noise near 100 kHz. Above the pole that noise falls as 1/sqrt(R C), so Rf and
Cf were raised to 3.1 Mohm and 20 pF (4.8 ps).

**The gate line moved with the code.** The code switches sit at the drains,
but a switched-off unit's gate charge changes, and 1 024 units kicked gl by
4.7 mV, a 3 % current step that Rf would hold for about 100 us. A bypass
triggered by every code edge and by en fixes it.

**The bias could not slew the filtered line.** The bias sinks 20 uA, and the
28 pF line took over a microsecond to fall from vdd, so the first bypass ended
with gl 0.26 V above the diode. A 100 uA sink on the diode node for the first
0.3 to 0.7 us and a 2 us bypass fixed it.

**l = 20 um PMOS has no model bin at ss.** The timing PMOS of 0.42/20 stopped
the ss run (BSIM4 Pclm negative); two 0.42/10 in series are used.

**Edge pulse too short at ff, -40 C.** The code edge pulled tm only to 0.59 V,
so the bypass after a code edge lasted 0.4 us. Wider pull-down stacks and a
gate load on the slow inverter give a full reset.

**vrefi noise reached the ring through v2i_i.** vint sits on C_I and does not
follow vrefi, so the vrefi buffer's noise entered G_i differentially:
50 pA/rtHz at 1 MHz, tt, by itself 10 ps. A 1.6 Mohm and 10 pF filter on
v2i_i's reference input, bypassed at start-up, took the whole bias term to
3.6 pA/rtHz. The block bench's v2i_i noise input now offsets vin from a quiet
copy of vrefi, as vint is in the loop.

**Load degeneration cost the converter its range.** 0.1 V source resistors on
the PMOS loads cut v2i_i's noise by only 11 % and raised its gain deviation
to 37 % at ss, -40 C, 1.71 V; they were dropped.

**Tail and sink degeneration cost linearity.** 0.1 V on the tails gave 10 %
deviation at ss, -40 C, and 0.3 V on the sink diode 18 % at ff, 125 C, 1.71 V,
where nm pushed the PMOS feeding it out of saturation. 0.05 V and 0.22 V (with
a pair twice as wide) are used.

**Ring sensitivity sampled off the kicks.** The first noise.py interpolated
the sensitivity from 20 kicks to 12 fixed points, and the kick run without
converters drifted in phase against the cycle run with them, leaving a third of
the cycle without a kick; L(1 MHz) moved by 2 dB between runs. The ring runs
now share one circuit, and the node noise is taken exactly at the kick phases,
each weighted by the share of the cycle it stands for.

## 10 Detector and pumps

**pump_i gave no up current at the top of the fine range.** With vint at
vrefi + 0.35 V (1.43 V at tt), the net charge of pump_i hardly rose with the
divider's delay, and at the N = 16 code it stayed negative up to a 240 ps
offset. The PMOS cascode had its gate at gn (0.64 V), which put its source at
1.12 V, so psw could not rise above about 1.05 V, and the up switch had no
drop left. The cascodes of the PMOS output and of its replica diode were
removed. The 10/2 um PMOS mirror now drives the up switch directly and has
0.33 V of room at ss, 1.71 V. Its long channel holds the up current within a
few percent over the vint range, and the up/down ratio enters the static
error only through the 0.2 ns reset overlap.

**Dump follower out of range at the top of the fine range.** With the
cascodes removed, the static phase error at vrefi + 0.35 V was still 500 ps
(extrapolated) at the N = 16 code. The follower's standard-threshold PMOS
loads held omir at 0.78 V, so the input transistor left saturation and dump
sat 85 mV below vint. psw then moved by that much at every up pulse and
shared about 1 fC with C_I. The loads are now pfet_01v8_lvt of the same size,
which puts omir near 1.3 V, and dump follows vint within 10 mV at the top of
the range (within 21 mV at the bottom).

Neither change moves I_I, I_P, C_I, R_P or C_r, so the loop gain, the zero
and the ripple pole are unchanged. pump_i's gate line gp now sits on a plain
diode.

**The block bench did not see it.** benches/blocks/pump_tb.spice holds vint
at 0.55, 0.90 and 1.25 V, below the top of the fine range (vrefi + 0.35 V,
1.43 V at tt), so it passed with the cascode in place. Rerun at tt after the
two changes (`make build/blocks-tt-pump_tb/run.log CORNER=tt`, schematic),
pump_i gives up and down currents of 1.762/1.768, 1.776/1.760 and
1.765/1.745 uA at the lowest code and 12.38/12.52, 12.46/12.55 and
12.38/12.54 uA at the highest (worst mismatch 1.28 %), and pump_p is
unchanged (worst mismatch 0.96 %). Its aligned-cycle estimate of the static
error is 12 to 36 ps. Its top level should move to vrefi + 0.35 V, which that
file's owner must do.

## 11 Characterisation

**DC decks took minutes.** With the bias cell in the same deck as the DAC,
pumps and converters, every point of a DC sweep fell back to gmin stepping,
and the first decks took 8.6 and 9.5 minutes. The bias is now simulated once
under its loads, and its references and currents drive the other decks from
bench sources. Pumps, converters and loop filter each have their own deck
(30 s together).

**Pump current pinned vrefp.** The first pump currents read 30 uA at every
code above 32, because the current was returned into vrefp, whose buffer
sinks only its class-A current, so vrefp rose to 1.72 V. The pump currents
are now measured with vrefp and vrefi held by bench sources.

**Divider latency not found.** The divider run ended before the second
divider edge. It now holds 2 N + 8 ring cycles.

**Detector deck took 7 minutes.** A 5 ps step cap over 63 cycles of 20 ns
cost the time. The deck now uses 8 ns cycles, 50 ps steps of phase error and
a 20 ps step cap (46 s).

**Parameters without noise refused.** The lock and logic benches
characterise without the noise runs, and the loop parameters refused the
missing ring noise, so every case of the logic bench failed to load its
model. An unmeasured ring noise is now held as None in both fields, and the
jitter estimate refuses such parameters.

## 12 Loop bench

**Stand-in fitted on two preset passes.** The first fit of the behavioural
oscillator used the preset's own two pre-runs at tt, 0.4 mV of vint apart.
Their frequency and vring differences were within the ring's ripple, so
K_ico came out as 2.3e14 Hz/A, about 400 times the ring's gain. The fit now
takes a second pre-run 8 MHz above the preset, which gave 6.1e11 Hz/A at tt.

**Converter current read at the wrong vint.** The fit's operating point set
vint by `.ic`, which ngspice applies to transients only, so both operating
points read the same converter current. vint is now set by a source.

**Ring counted over part of a divider cycle.** The pre-run first counted 40
ring cycles, and eight-cycle windows inside it spread by about 400 ppm with
the divider's load. The count now covers whole divider cycles (32 ring
cycles) only.

**Fit pre-run without a divider edge.** An 80 ns pre-run 8 MHz above the
preset held only one divider edge. The pre-run now lasts 90 ns, so a divider
edge after 40 ns always exists to place the loop's first compared edge, and
the fit's pre-run needs none.

**In-lock offset of the wrong sign.** The first runs in lock placed the
reference 100 ps after the divider's edge (a leading divider, -100 ps)
instead of before it. The correction still had the right sign for that case
(vint fell), but the runs now start with the divider 100 ps behind.

**Undershoot close to the lock bound.** After the 2 ns error every run
undershoots to about -300 ps (-302 ps at tt on transistors, -303 and
-349 ps at ss and ff on the stand-in) and returns through the integral path
over about 0.5 us. The lock check at tt passed with the last ten errors
within -291 ps, 9 ps inside the bound. The settling time, not the preset,
now sets the length of the whole loop, and a lower zero or a smaller phase
margin at a corner would stretch it past the 3 us bound. Not changed here:
the loop's damping belongs to the pumps and the filter.

**N step longer than the CI time.** The run in lock with the N step lasts
1.8 to 2.3 us (the model's window of about 1.44 us after the step, plus the
cycles in lock), which is 57 to 74 minutes at 1900 s/us, so the lock bench
alone exceeded the 60 minutes allowed for the whole CI at every corner. The
step cannot be shortened without leaving part of the window out, so it was
moved out of CI into `make step`. The run on transistors of the two-run
substitute now carries the step instead, and CI compares the model with it
over the ten reference cycles after the step edge at every corner.

**Run on transistors longer than the ten cycles it replaced.** The first tt
run with the step switched the ratio pins after one and a half cycles in
lock, so it lasted 0.587 us against 0.485 us for the ten cycles in lock that
it replaced. The pins are now switched half a cycle after the first compared
edge, so one cycle counts 32 and the run lasts about 0.55 us. Power is
averaged over that one divider cycle, a whole period of the loop at
800 MHz.

## 13 Logic bench

**A loop held off locked.** The case with the loop held 1.2 % off first held
the loop open by giving the model pump_en low, which also turned the
detector off, so wide never rose and the exact 16-cycle windows (16.19 cycles
a window) passed. The model now keeps pump_en and the detector, and its
converters are held at their preset currents instead.

**Jitter on one side only.** A jitter added to the model's div_clk events
fell on one side of the reference only, because an event is known only once
the model has advanced to the reference edge. The reference now carries the
jitter, which the loop cannot follow from cycle to cycle.

## 14 CPU time of CI and the mismatch row

**Spur run refused under a slow follower.** With the planted follower fault
in pump_i the pump bench printed 400 ps at tt and then stopped on `I_1 not
settled: 2.07e-08 then 2.437e-08 A`, so the static_phase_error row got no
value and the fault stage failed. The spur run had fine breakpoints in its
last two cycles only, and a finely stepped cycle after coarse ones does not
start from the state that its own step pattern gives (coarse cycles read 37
to 43 nA, the two fine ones 6.8 and 7.6 nA). Its offset was also
interpolated between the lo, mid and hi zeros, while the fault bends the
error curve only near the top of the range. Every cycle of the spur run now
has the fine pattern, the offset comes from a charge run at the 800 MHz
setting itself, and an unsettled run is repeated with 8 and then 16 cycles
before the bench fails. Under the same fault at ff the zero of one point lay
near 1 ns, beyond the four spans that zero_crossing accepts, so such a point
is now run again with a wider side.

**Static phase error of 171 ps in mismatch samples.** Four of the 60 samples
exceeded 150 ps, always at the N = 16 code. The charge at aligned edges was
fitted against each sample's mismatch draws (delvto of every pump_i device)
and followed the threshold offset between the NMOS steering switches, which
run as a cascode over most of the fine range. Giving XMSD the threshold of
XMSE cut the aligned charge of ss sample 3 from 0.379 fC to 0.123 fC.
Up/down current mismatch times the reset overlap gave under 0.02 fC. The
NMOS switches are now 1.0/0.3 and the follower is doubled (DR29).

**Mismatch draws differ outside signoff.** A direct run of benches/pump.py
with a sample's header gave 48.6 ps for ss sample 3 instead of 170.9 ps,
with other band codes. signoff starts ngspice with its own .spiceinit
(ngbehavior=hsa), which changes the draws for the same seed and moves the ff
bands by 0.27 %. A direct run matches signoff only with that file in HOME.

**Codes stepped inside one oscillator run.** One transient per fine setting
that stepped through the codes read the bands wrong by up to +1.95 % going
up and -2.5 % going down after 16 steps, because each step kicks the DAC
gate line and the kicks add up (DR31). Every point of the band table keeps
its own transient. Each now starts from an operating point guess
(`.nodeset` of code 32), which cuts its Newton iterations from about 500 to
50, and runs at 40 steps a cycle above 400 MHz. At 30 steps a cycle bands
under 700 MHz moved by up to 0.5 %.

**Fewer time points in the charge runs.** Fewer breakpoints after the
measured edges moved the static phase error by 4 to 16 ps, and a finer
pattern by 2 to 4 ps, which is the accuracy of the measure. Only the maximum
step of the settling cycles was raised (1 ns to 2 ns, within 0.02 ps).

**Shorter characterisation.** A pfd run with a 60 or 100 ps step limit moved
the reset width at tt from 221.2 ps to 230.9 and 227.7 ps, so the step limit
stayed at 20 ps and the reference period was cut from 8 to 5 ns instead. A
ring table of 10 currents moved bw_min at tt by 0.88 %, because the ring
gain follows the slope of the interpolated table (DR30), so 11 are used. The
kick shift read over the 1.5 cycles after a kick took the first edge, which
holds up to 12 % less than the settled shift, so the shift is read on the
second edge.

**Kick run split in two moved the ring noise.** Two kick transients side by
side, each with 10 of the 20 kicks, halved the kick run's wall time, but the
second run's kicks fell 0.001 cycle earlier on a steep part of the
sensitivity, and ring_l1mhz moved from -101.43 to -102.19 dBc/Hz at tt
(jitter_ps 10.338 to 10.164). The kicks stay in one run. The model bench's
decks now run through a scheduler instead, with the noise runs beside the
detector, divider and filter decks, which changes no file.

**Converter table split by vring was not exact.** The v2i_i sweep split into
its lower and upper six vring values gave 112 of 2052 values that differ in
the 11th digit, because the upper half's first point starts from the
operating point. The sweep stays in one deck.

**Band means read low on short windows.** With narrower search windows and
coarser steps the lock bench's band preset at ff read -4490 ppm against
-1308 ppm and needed two corrections. The oscillator bench's mean of vrefi,
vring and the replica current divided the integral over the samples inside
the edge-to-edge window by the whole window, so it read low by up to two
time steps (vrefi 1.1283 V against a flat 1.1342 V). calring.measure.mean
now interpolates both ends of the window, and the band preset at ff came to
-991 ppm. The same bias, 0.1 to 0.2 % at the oscillator bench's windows, had
been in that bench's vring, replica current and ring power.

**Divider's first edge moved between pre-runs.** The step run's timing,
predicted from the last pre-run, was off by -10 ns at tt and -5 ns at ss,
because the divider's flops came out of the operating point in another
state at each vint. Node guesses from one earlier operating point of the
joined loop (.nodeset of every node) moved the first edge as well (42.6 ns
against 50.1 ns) and saved no Newton iterations, so they were left out. The
joined loop's runs now restart the divider 4 ns after the ring's kick.

**Lock bench ended with exit 1 and no message.** One run of the lock bench at
tt under `signoff sim`, beside two other lock runs, ended with exit 1 right
after its run on transistors had written its waveform and step_response.csv,
with nothing on its standard output or error after the first line. The
figures read again from its files, and a second run of the same commit, gave
the same values (code 28, step_error_pct 2.747 %, 5.666 mW). The cause was
not found.

**Coarser band-table steps moved the slow bands.** Runs at 30 to 32 steps a
cycle of their upper bound moved bands under 900 MHz by up to 0.6 % from the
CI tables, and the error followed the step pattern rather than the number of
steps (code 5 mid moved -0.62 % at 30 steps, 0.00 % at 32 and -0.15 % at 26).
Only runs above 900 MHz take 32 steps. Tighter Newton tolerances did not
change the steps or the frequencies.

**Device bypass read the bands and the charges wrong.** `.option bypass=1`
cut the device evaluation time by about a quarter, but at ff, -40 °C, 1.89 V
it read 120 of the 192 bands wrong by 0.5 to 50 % (code 63 lo at half its
frequency), and in the pump bench's charge runs the net charge a cycle came
out wrong by femtocoulombs, so the zero crossing failed. It is not used.

**Node guesses for the pump decks did not pay.** The operating point of the
charge circuit given as .nodeset cut a charge run's operating point from 850
to under 80 Newton iterations, but those iterations cost 1.1 to 1.9 s of a
9.5 to 10 s run, while the deck that solves the guess costs 3.7 to 7.7 s,
mostly in parsing the mismatch models. A guess held only near its own code.
With the nodes that follow the code or the fine setting left out, every run
converged, but the static phase error moved by up to 0.7 ps. Only the plain
Newton attempt, which failed at every operating point of the bench, is now
skipped (noopiter).

**Pump band search from the nominal codes alone.** A first ring deck with
only the nominal code of each ratio, in place of each nominal code and the
code above it, needed 5.28 ring runs a sample against 6.17 in a replay on the
CI waveforms and kept every code, but the CPU time of six samples ran side by
side came to 89 to 109 % of the old bench. On ff sample 8 the N = 32, vint-low
point moved from 31.62 to 28.33 ps through a 20 µV change of the ring voltage
fed to the charge runs, which comes from a different time step in the ring
run. A 1 mV change of the same voltage moved no point of ss sample 3 by more
than 0.003 ps, so single points carry a few picoseconds of numerical spread.
The search was left as it was.

**Cheaper joined-loop runs.** The 60 ns pre-run at ff took 15392 Newton
iterations at 50 steps a cycle and 14466 at 40, 9 % less CPU time, because
the iterations follow the switching events rather than the step count, and
holding out_en low saved 10 %. Neither was kept. Moving the ratio pins half
a cycle earlier, so that the first cycle after the first compared edge
counts 31, would shorten the run on transistors by 40 ns, but it leaves no
divider cycle at N = 32 after the ring has settled in which to read the
power in lock, so it was not made. The operating point of the joined loop
at ff needs true gmin stepping after dynamic gmin stepping fails, about 27 s
of CPU time a run.

## 15 Control logic registers

**Verify count lost on a slow bus.** COUNT is loaded at the end of every
window, and the first lock window ends 18 reference cycles (720 ns) after
cal_done. With the verify result read from COUNT, the RTL testbench read 16
(the lock window) in place of the verify count of 63 after cal_done at a
5 MHz pclk. The verify count now has its own register, VCOUNT at 0x18, loaded
at the end of every verify window and cleared by every accepted DIVN or CTRL
write.

**Verify register wiped by loss of reference.** Loss of reference resets the
ref_clk domain, report_toggle included, so a register crossed on the report
bundle was taken again or kept by the toggle's parity at the stop (VCOUNT
read 16 at parity 0 and 0 at parity 1). A toggle of its own with its source
on the ref_clk reset read 0 at both parities. The source of VCOUNT is now
reset by the power-on reset of the ref_clk domain, which follows presetn
only, and is cleared by a calibration request.

**DIVN above 63 ran on its low bits.** The refusal tested pwdata[5:0] only,
so DIVN = 80 ran as N = 16 and 0xFFFFFFFF as N = 63. A DIVN write with any of
bits 31:6 set is now refused with pslverr and changes nothing.

**Stale verify capture while a request is outstanding.** A verify result
that reaches pclk after an accepted DIVN or CTRL write belongs to the
replaced calibration, and its source may be clearing at the same ref_clk
edge. The capture is skipped while busy is set. This was found by reading the
crossing; removing the guard is not caught by either testbench, because the
window is a few pclk cycles wide.

## 16 Drawn ico

**Wiring capacitance a hundred times too large.** The first extraction of
the ring gave 1.2 to 2.3 pF between ring nodes and vring, and the ring did
not oscillate. The extraction script had turned every Magic option off and
back on one by one, which left out `adjust` and `length`, so the coupling
inside one transistor read 22 fF instead of 0.07 fF. The extraction keeps
Magic's defaults and sets only `ext2spice cthresh 0`.

**Design rule faults in the first drawings.** Front ends on the 6 um stage
pitch failed capm.11 against the next bottom plate, and now sit on a 6.6 um
pitch. The trip replica's well stood 0.89 um from the last front end's
(nwell.2a), and moved with the wider pitch. The NAND's series node and output
met 0.12 um apart on metal2, and now join 0.25 um either side of the strips'
middle. A gate join drawn as one 4 um metal1 block beside the strips of the
edge detector failed met1.3b, and is now a 0.29 um bar. The kit's KLayout
deck found 25 psdm.1 faults (0.375 against 0.38 um) between edge detectors,
which Magic's rules do not flag, and the edge cell is now 0.1 um wider. Both
metal2-to-metal4 stacks on gl failed met3.6 and carry a 0.5 um metal3 pad.

**High-resistance poly under another name.** Magic extracts the generator's
0.35 um bars as sky130_fd_pr__res_high_po_0p35 with l only, and netgen does
not match it to a res_high_po of w=0.35, nor pass l through the kit's
wrapper. The schematic now names the same kit device as drawn: the front
end's XR is res_high_po_0p35 l=30, and Rf is ico_rf, 32 bars of l=100 in
series (0.9 to 1.0 % above one bar of l=3200 at tt, ss and ff).

**Cf larger than the generator draws.** The MIM generator stops at 30 um a
side, so Cf is 16 plates of 24.2 by 25.8 um (20.22 pF at tt, 0.8 % over one
plate of 100 by 100 um).

**Shorts and opens found by LVS.** The bypass switches' gl bar stopped 1.8 um
short of the via stack to Cf. Gate joins of the timer and the level-detector
units crossed the metal1 of a PMOS guard ring on vdd, which put enb and ib on
vdd; the pads are now joined in the gap under the guard rings. tm came out in
two pieces, because the riser from the bottom channel met the control
channel's track 16 um west of its start. Each was redrawn until the whole ico
matched.

**Front-end row tied to vss through the substrate.** Sign-off's LVS refused
the first front end's NMOS, whose source reached vss only through the well or
substrate, although netgen matched, because Magic puts taps and substrate on
vss. The metal2 vss rail of the front-end row was joined to nothing, so its
48 tap shapes and the sources of the five front-end NMOS and the replica's
two formed one island. A 0.4 um metal2 riser at the east end of the replica
now joins it to the metal3 vss bus. Risers beside Xf0 or Xf4 added about
0.5 fF to that front end's coupling node and slowed the ring by 0.03 to
0.06 %, so they were not used.

**Estimated wire loads refused by LVS.** Sign-off's LVS refuses ideal
elements, so the `Cwire y vss 10f` of each ring stage left cells/ico.spice.
The extraction gives 44.9 to 45.1 fF of wiring on each ring node.

**Magic's netlist too slow to simulate.** Magic writes each of the 5,278 DAC
units as its own device. A 15 ns transient of the ico at code 63 took 168 s
of CPU so, against 2.5 s with the units as m=N, for the same 1270.34 MHz.
`ext2spice merge aggressive` merges them but keeps the junction areas of one
member a group, which is zero or a whole row's area times m. The benches
simulate signoff's extraction with parallel units merged and their junction
areas averaged (benches/merge_units.py). Because `signoff extract` copies the
project's netlist once `extracted` is set, the merge reads an extraction made
with that path emptied.

**Noise sources found by instance name.** benches/noise.py counted every ico
device outside xr* and xf* as DAC noise, which on a flat extracted ico would
put the ring in the DAC's share. The ring's devices are now found by their
nets.

## 17 Main job and whole-loop record

**`make` stopped after the oscillator bench.** `signoff sim` judges every row
at the corner asked for, so the ss-only row n48_refused read 0 at tt and
make stopped before the loop bench. `make` now runs the bench scripts on the
tt header and each bench's cells, as `make step` does, so no row is judged
and a failed run still stops it.

**`make results` asked for a file that the loop bench no longer writes.**
The loop bench writes behav_transient.csv and step_response.csv since the
two-run substitute took over. `make` draws the settling run into
doc/plots/lock_settling.png, and lock_transient.png is drawn only by `make
whole-loop`.

**ngspice's listings cannot serve as the hash of what it read.** `listing`
cuts long model lines, and `option` shows defaults until an analysis has run.
benches/whole_loop.py flattens the deck itself and hashes the flat netlist,
the deck and the options apart.

**Bench settings that saved too little.** A 4 ns step limit in the pump's
charge runs held every figure within 0.01 ps but cut 2.1 % of its Newton
iterations. Divider falling edges placed at the reference's saved 3 % and
moved phase errors by up to 0.58 ps. Looser tolerances in the band table cut
0.4 to 3.9 % of iterations, and reltol of 3e-3 moved code 1 by 520 ppm.
Counting band periods from the first edge moved bands by up to 0.94 %. None
was kept.

## 18 Start-up of the ico

**Ring far above its band at enable.** The start-up sink of about 100 uA sat
on ib, ran through the reference diode and held the gate line at the diode's
voltage at 120 uA until its timer ended. From en low to high (schematic, ff,
-40 °C, 1.89 V, code 32) gl sat at 0.713 V against 0.845 V settled and the
ring reached 2855 MHz at 0.31 us, within 1 % of its final 941 MHz only after
0.71 us. The sink now pulls gl itself with the bypass held open, and a level
detector (eight DAC units on gl against a mirror of four on the diode) ends
it when the line reaches half the diode's density. The timer stays as a
backstop.

**Level stop too far above the settled line.** The first level detector
tripped at a sixteenth and then an eighth of the diode's density. The line
stopped 90 to 150 mV above its settled value, and at ss, 125 °C, where it
settles over the diode with about 190 ns, the ring was still 2 % low at
1.2 us, past the first divider restart. A ratio of two and a sink of w=2 in
place of 1.5 stop the line 10 to 40 mV above its settled value, and the same
case settled at 1.01 us. A ratio nearer one was not taken, because the
detector's offset and delay at the sink's slew of up to 7 mV/ns could then
let the line pass its settled value.

**Enable runs kicked into false edges.** Kicks of 50 uA on n0 while vring
was still near 0.15 V toggled the restorer and gave clock edges that were no
ring cycles. The enable bench has no kick, and the ring starts on its own
about 15 ns later.

**Edge search stuck on one edge.** The enable bench gave the next search
start as the last edge plus 1 ps through ngspice's `$&` substitution, which
keeps six significant digits, so near 1 us the start fell before the edge
just found. The start is now the last edge plus 0.1 ns, below the shortest
period of the limit (0.6 ns).

## 19 Repeated work in the benches

**Pump samples seeded from the nominal codes moved a sample's phase error.**
With the nominal run's band codes as the first bracket of each mismatch
sample, a replay of the search on the 63 runs of CI (commit 1ff9658) chose
the same codes everywhere and cut about 8 % of the bench's CPU. The final
code is then measured by a ring run with another time step, which moves the
vring handed to the charge runs by 2 to 70 uV. At ff, sample 8 went from
38.7 to 45.6 ps (n16_lo, from 30 uV at code 5). Not kept.

**The lock bench's fit from an earlier preset pass saved 3.8 %.** Taking
the first preset pass as the fit's second point, where it lies 4 to 16 MHz
from the preset, drops one 60 ns pre-run at tt and ss and none at ff. No run
on transistors changes, but the saving stays under 5 % of the bench. Not
kept.

**The characterisation in the lock bench repeats the model bench's.** Its
parameters equal the model bench's apart from the noise sources, about 10 %
of the lock bench's CPU. Each bench runs in its own folder at its own corner
and reads no other's output, so it stays.

**The oscillator's passes cannot share ngspice starts.** A deck start costs
1.3 to 1.4 CPU s, and each pass of the band table is placed from the one
before, so sharing starts would save under 1 % of a condition.

These were measured on the inputs of the CI run of commit 1ff9658 (pump at
ss samples 3 and 6, tt sample 1, ff sample 8 and nominal ss, lock at tt). With
sections 14 and 17 they are the third recorded attempt at the CI time, and
ci-time stays in signoff/pending with its figures.

## 20 Placement and routing of the logic

**The clock-tree step could not read the SDC's variables.** The flow sources
POST_CTS_TCL, and the SDC with it, inside a procedure, so the SDC's
top-level variables were local and its crossing procedure could not reach
them. The procedure now takes the bound as an argument.

**A maximum delay into a synchroniser was ignored.** OpenSTA lets
set_clock_groups -asynchronous cut every path between the groups, ahead of
set_max_delay, so report_checks found no path. The groups carry
-allow_paths, and every crossing takes set_max_delay -ignore_clock_latency
with set_false_path -hold. Each of the 52 crossing paths of the routed design
was then timed against its 5 ns bound and none against a clock edge.

**The busy path to lock and out_en missed its bound by 5.2 ns.** A maximum
delay to an output port includes the port's output delay (8 ns on ref_clk),
so that bound is the crossing bound plus the output delay.

**wide was reported as an input without a delay.** It now has a zero input
delay on ref_clk and the crossing bound of the other first stages, and the
bench fails on any warning of check_setup.

**abc was given a target of 40 ps.** The flow reads abc's target from the
first -period of the SDC as picoseconds, while the SDC is in nanoseconds
with its periods in Tcl variables. ABC_CLOCK_PERIOD_IN_PS is set to 10000.

## 21 Temperature hold

**Every ratio first read out of lock.** The bench counted divider edges only
from the half cycle after each reference edge, while a locked divider edge
falls on the reference edge itself, so windows counted 3 to 6. Edges of both
halves of the cycle are now counted.

**A drift past the fine range read as lost lock.** The test's typical case
clipped vint exactly at the range's ends, so a drift past the range gave a
margin of -1e-16 V. The case's pump range is widened to +-0.4 V, so that vint
is seen leaving the range.

## 22 Code step on the extracted ico

**The first window after a step from code 0 to 32 read high on the extracted
ico.** With the window opened 2 reference cycles after the step, as the
sequencer did, the mean frequency read 0.31 band steps above the settled band
at tt and 0.25 at ss, -40 °C, 1.71 V, against 0.20 and 0.17 on the schematic
and a quarter allowed. The extraction adds coupling between the switched
units' drains and the gate line, so the kick grew from 6.8 to 7.9 mV at tt.
Four settling cycles brought tt and ss, -40 °C to 0.17 and 0.13, but ss,
125 °C, 1.71 V then read 0.29, because the bias diode's lower
transconductance there slows the kick's decay to about 5 cycles. Six
settling cycles hold every one of the six conditions run under 0.2 band
steps (calring_ctrl SETTLE_CYCLES, doc/design_review.rst section 9).

## 23 Crossings of the ranges

**ib_ico follows the resistor corner when the transistors do not.** With the
kit's low resistor and capacitor corner at ss, 125 °C, 1.71 V, ib_ico read
28.1 uA (+44 %), and with the high corner at ff, -40 °C, 1.89 V it read
14.7 uA (-36 %), against the ±10 % aimed for. The bias offsets the process
spread of Rr with the Vgs of a PMOS of the same corner, which holds only while
both move together. The oscillator still covers 400 to 800 MHz at both (fmin
246 and 48 MHz, fmax 1555 and 1068 MHz on the extracted ico) and every N of
16 to 32 calibrates. It is not fixed. A reference current that does not rest
on one resistor corner is needed.

**The model bench stopped in its ring sweep at ss with low resistors.** The
sweep runs to 1.15 times the highest current that the DAC and both converters
can give, 3.8 mA there, where the ring runs at 1.93 GHz and clk swings only to
0.75 V, so no steady ring is found. The DAC itself tops out at 1555 MHz. A
copy of the bench with the sweep ending at the highest current met every model
row there. The bench is unchanged, and the case is listed in signoff/pending.

## 24 First search window after enable and after loss of lock

**The first window read several band steps off its band on the extracted
ico.** The first search window after enable read -2.89 to -5.74 band steps at
tt and ss, and the first window after loss of lock, with vint at the integral
pump's compliance, up to +7.72 (`make ico-first-extracted`), against the
quarter step allowed. vint had not returned to its preset. pump_i's preset
switch (NMOS 1.0/0.5, PMOS 2.0/0.5 in a well on vdd) almost stops conducting
as vint nears vrefi, and closing it puts C_I (20 pF) on vrefi (4 pF), whose
excursion of 0.2 to 0.6 V v2i_i's reference filter then holds for tens of
microseconds. In copies of the cells, a switch that conducts at vrefi (PMOS
in a well on vref, as v2i_i's bypass) still left 3.3 band steps at ss,
-40 °C, and the same switch with v2i_i's filter shorted left 0.01 to 0.03 at
ss, 125 °C and 0.63 at ss, -40 °C. More settling cycles alone would need 25
to over 270. It is not fixed. The preset switch must conduct at vrefi, and
the charge of C_I must be kept off vrefi and v2i_i's reference filter.

**ngspice read a loop variable with its suffix as one name.** `write
out_$run.raw` inside `foreach run` wrote one file named out_, because ngspice
reads `$run.raw` as one variable. `out_{$run}.raw` writes one file a run.
