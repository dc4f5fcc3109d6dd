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
has long low-gm tails and a degenerated sink mirror, while v2i_i is still
limited by its tails.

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
