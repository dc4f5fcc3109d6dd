# calring datasheet

## 1 Design

calring is an integer-N clock synthesiser IP for SKY130 at 1.8 V ±5 % and -40 to
125 °C. It multiplies a 25 MHz reference by N = 16 to 32 to give a PHY clock of
400 to 800 MHz, and an auxiliary clock divided from it by 1, 2 or 4. The loop is
a dual-path charge-pump PLL around a five-stage ring used as a
current-controlled oscillator. A 6-bit binary-weighted PMOS DAC sets the ring's
centre current I_c, and a successive-approximation band search picks its code.
Both pump currents are mirrored from the same DAC code, so the loop gain follows
the band.

The reference passes through refbuf to the detector (pfd). Each detector pulse
drives two pumps. pump_p charges R_P in parallel with C_r between vprop and
vrefp, and pump_i integrates onto C_I at vint. The converters v2i_p and v2i_i
turn vprop - vrefp and vint - vrefi into currents that are added to the DAC's
current at vring, the ring's supply node. The ring clock clk_ring feeds the
feedback divider (divider, built from five div23 cells), the post-divider
(postdiv) and the gated output drivers (outbuf). The bias cell supplies the
DAC reference current, both converter currents and the two references vrefp
and vrefi.

### 1.1 Core netlist

cells/calring_core.spice joins the blocks as subcircuit calring_core and is
included by the loop decks. It adds estimated wire loads of 6 to 15 fF on the
nets between blocks (a 60 to 150 um route on metal 2 to 3). core_en enables
the bias, both pumps, both converters and the oscillator. pump_en enables only
the detector, so with pump_en low the pumps stay biased but receive no pulses.

The core has the following ports.

| Port | Direction | Description |
|---|---|---|
| ref_in | in | 25 MHz reference from the pad |
| core_en | in | enables bias, pumps, converters and oscillator |
| d0 to d5 | in | centre code, d5 is the MSB |
| n0 to n5 | in | feedback ratio N = 16 to 63, binary |
| div_rst | in | each rising edge restarts the divider once |
| s0, s1 | in | post-divider select, s1 s0 = 00, 01, 10 for ÷1, ÷2, ÷4 |
| int_preset | in | high ties vint to vrefi |
| pump_en | in | low holds the detector and wide clear |
| out_en | in | glitch-free enable of clk_phy and clk_aux |
| ref_clk | out | buffered reference for the logic |
| div_clk | out | divider output |
| wide | out | high when the last detector pulse was longer than about 1 ns |
| clk_phy | out | N × 25 MHz, 200 fF load |
| clk_aux | out | clk_phy divided by 1, 2 or 4, 100 fF load |
| vdd, vss | supply | 1.71 to 1.89 V |

### 1.2 Loop values

The loop values are listed below. The crossover, zero and ripple pole are the
design values at mid slope of log f against log I.

| Parameter | Value |
|---|---|
| R_P (res_high_po) | 20 kohm |
| C_r (MIM) | 1.2 pF |
| C_I (MIM) | 20 pF |
| G_p (v2i_p) | 0.30 mS |
| G_i (v2i_i) | 0.70 mS |
| I_P | I_c/32 |
| I_I | I_c/192 |
| Crossover | 0.6 MHz |
| Zero | 0.15 MHz |
| Ripple pole | 6.6 MHz |

R_P and both degeneration resistors are the same kit resistor, so R_P·G_p
stays near 6 over process. The model bench measures these values at each
corner (section 14.9). At tt it gives C_r = 1.59 pF, the MIM with the
parasitics of both converters and pumps at vprop, so the ripple pole lies
near 5 MHz, and crossovers of 0.64 to 0.69 MHz over N = 16 to 32.

### 1.3 Figures

Every figure in this datasheet is from simulation, and each table names the
run that made it. The blocks are simulated from their schematics with junction
areas and estimated wire loads, except the ico, which the benches of
signoff/calring.toml run as its extracted layout (section 7.5) from the CI
run of commit 1ff9658 on. Tables from earlier runs are from the schematic ico
(sections 5.4, 11.1 and 14.9, and the drift table of section 7.3). The
figures of section 14 and the model rows of section 11 are from the loop
model fitted to block simulations at the same corner.
A combination is written as process, temperature and supply (for example ss,
125 °C, 1.71 V).

Block figures come from the testbenches in benches/blocks. Each run sits in
its own folder with the bench copied as deck.spice and the header written by
`python3 benches/header.py CORNER --temp T --vdd V`, and is run by
`ngspice -b deck.spice`. At the three corners of the specification (tt, 27 °C,
1.8 V, ss, 125 °C, 1.71 V and ff, -40 °C, 1.89 V) this is the run made by
`make blocks CORNER=tt|ss|ff`, which places it in build/blocks-CORNER-NAME/.
The oscillator figures come from
`signoff sim signoff/calring.toml osc --corner tt|ss|ff`, which runs bias,
ico, v2i_p and v2i_i at both temperature ends and both supply ends of the
corner.

## 2 Bias (bias)

The bias cell is a beta multiplier (K = 4) on a res_high_po resistor Rb, at
10 uA a branch at tt, 27 °C. Its current is PTAT. A weak PMOS pull-up and a 4/1
NMOS injector start it and draw about 1 uA once it runs.

ib_ico sets the oscillator's frequency at a fixed code, so it is held to about
±10 % over process, temperature and supply. It is the sum of two currents. The
larger comes from a self-biased loop that holds the Vgs of a short
low-threshold PMOS (Mr1) across a second res_high_po resistor Rr. A
low-threshold PMOS follower (Mr2) on the resistor node and an NMOS mirror make
Mr1 and Rr carry the same current (3.8 uA at tt). The Vgs of Mr1 rises by
about 8 % at ss and falls as much at ff, which offsets most of the process
spread of Rr. Vgs/Rr falls by 45 % from -40 to 125 °C, so a PTAT share mirrored
from the core is added at the output. The share leaves ib_ico about 9 % lower
at 125 °C than at -40 °C, on purpose, because the ring runs 7 to 20 % faster
hot at a fixed current. The Vgs loop has its own start-up of the same form as
the core's.

vrefp and vrefi are 0.6 vdd from one 400 kohm res_high_po divider, each
through its own two-stage Miller buffer, so the proportional pump's return
current on vrefp does not reach vrefi. vrefp carries 10 pF of MIM decoupling
and crosses over at 2.3 MHz with 75° of phase margin at tt. vrefi carries 4 pF.

ib_vp and ib_vi are half tap/Rx, set by a third Miller loop on a 108 kohm
res_high_po resistor, and half mirrored from the core. The tap/Rx half keeps
the converters' I0·Rdeg nearly constant over temperature and process, which
holds v2i_i linear at -40 °C. The PTAT half raises gm·Rdeg at 125 °C, where
weak-inversion gm/I is lowest.

With en low every gate is held at its rail, the reference divider is opened
at its foot and both references are pulled to vss.

### 2.1 Ports

The bias cell has the following ports.

| Port | Direction | Description |
|---|---|---|
| en | in | high runs the cell |
| ib_ico | out | sinks 20 uA from the oscillator's PMOS diode, pin at vdd - 0.6 to vdd - 1.1 V |
| ib_vp, ib_vi | out | source 10 uA each into the converters' NMOS diodes |
| vrefp | out | 0.6 vdd, return of R_P and C_r |
| vrefi | out | 0.6 vdd, reference of pump_i and v2i_i |
| vdd, vss | supply | 1.71 to 1.89 V |

### 2.2 Sizes

The sizes that set the cell's figures are listed below (W/L in um). Every
other device is a minimum switch or a mirror copy at the L of its diode.

| Devices | Size | Reason |
|---|---|---|
| Core NMOS | 8/4, m = 1 and 4 | long, for the PTAT share of ib_ico and the buffer tails |
| Core PMOS | lvt 16/2 | both branches fit under 1.71 V at -40 °C |
| Rb | res_high_po 1 x 27 | 10 uA a core branch at tt |
| Mr1 | lvt 0.42/0.35 | short lvt device whose Vgs follows Rr over process |
| Rr | res_high_po 1 x 500 (about 160 kohm) | 3.8 uA at tt, three times this into ib_ico |
| Mr2 (follower) | lvt 32/0.5, own well | weak inversion, so rd keeps 0.23 V at ss, -40 °C, 1.71 V |
| ib_ico outputs | nfet_01v8_lvt 8/4, m = 3, and nfet_01v8 6.7/4 | L = 4 um holds ib_ico within 3.1 % over its pin range |
| Reference divider | 10 x res_high_po 1 x 122.3 (400 kohm) | 4.5 uA, tap at 0.6 vdd |
| Rx | res_high_po 1 x 331 (108 kohm) | 10 uA of tap/Rx, same resistor as Rdeg |
| Buffer input pairs | 4/1 with 20 kohm source resistors | gm cut to a third, so the slew rate rises without moving the crossover |
| vrefp compensation | 1.6 pF, 26 kohm | 75° with the 10 pF load |
| vrefp, vrefi decoupling | MIM 70 x 70 (10 pF), 45 x 45 (4 pF) | pump pulses of ±80 uA, 2 ns move vrefp by 8.4 mV at most |

### 2.3 Measured figures

The ib_ico reference, start-up and power are given below from
benches/blocks/bias_tb.spice, run as in section 1.3. ib_ico is the settled
value into a PMOS diode (lvt 10/2) that stands in for the oscillator. The
cold and hot values come from a temperature sweep at the same process and
supply with the pin at vdd - 0.85 V.
Settling counts from the end of the supply ramp or the rising edge of en.
Power includes ib_vp and ib_vi, and the off current is the supply current with
en low.

| Combination | ib_ico (uA) | -40 to 125 °C (%) | Over pin range (%) | Settle, 1 us ramp (us) | Settle after en (us) | Power (uW) | Off (nA) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt, 27 °C, 1.8 V | 19.86 | -9.5 | 2.44 | 0.24 | 0.63 | 281 | 2.05 |
| tt, -40 °C, 1.71 V | 19.99 | -9.4 | 3.05 | 0.27 | 0.69 | 231 | 0.085 |
| ss, -40 °C, 1.71 V | 19.58 | -9.4 | 3.08 | 0.33 | 0.87 | 203 | 0.082 |
| ss, 125 °C, 1.71 V | 17.95 | -9.4 | 2.10 | 0.39 | 0.80 | 254 | 75.2 |
| ff, -40 °C, 1.89 V | 21.84 | -6.9 | 2.84 | 0.15 | 0.47 | 321 | 0.171 |
| ff, 125 °C, 1.89 V | 20.48 | -6.9 | 1.79 | 0.17 | 0.47 | 422 | 2230 |

The outputs were inside their bands by the end of the 10 us supply ramp at
every combination. Over the oscillator's twelve combinations (tt, ss and ff at
-40 and 125 °C and 1.71 and 1.89 V) ib_ico lies between 17.9 and 21.9 uA
(-10.4 % and +9.4 % of 20 uA).

The converter currents and the references are given below at the corners of
the specification, from the same bench. The load figures are the change of
vrefp for 5 uA sunk or sourced, and its largest excursion under ±80 uA, 2 ns
pulses at 25 MHz. The last row is the range over all 27 combinations of
tt, ss and ff at -40, 27 and 125 °C and 1.71, 1.8 and 1.89 V.

| Combination | ib_vp (uA) | ib_vi (uA) | vrefp (V) | vrefi (V) | vrefp, 5 uA (mV) | vrefp, pulses (mV) |
|---|---:|---:|---:|---:|---:|---:|
| tt, 27 °C, 1.8 V | 9.91 | 10.00 | 1.080 | 1.080 | 0.83 | 7.1 |
| ss, 125 °C, 1.71 V | 8.97 | 9.06 | 1.025 | 1.026 | 1.15 | 6.6 |
| ff, -40 °C, 1.89 V | 11.39 | 11.48 | 1.134 | 1.134 | 0.65 | 7.8 |
| Range over 27 | 7.56 to 13.88 | 7.62 to 14.01 | 1.023 to 1.134 | 1.025 to 1.134 | 0.65 to 1.56 | 6.5 to 8.4 |

## 3 Reference buffer (refbuf)

refbuf is a Schmitt trigger followed by three inverters. Its hysteresis keeps
a slow or ringing 1 ns edge from a 50 ohm source from clocking the detector
twice. The output drives the detector's ref input and the logic's ref_clk,
about 30 fF in all.

### 3.1 Ports

The reference buffer has the following ports.

| Port | Direction | Description |
|---|---|---|
| in | in | 25 MHz reference from the pad |
| out | out | full-swing reference to pfd ref and ref_clk |
| vdd, vss | supply | 1.71 to 1.89 V |

### 3.2 Sizes

The sizes are listed below (W/L in um).

| Devices | Size | Reason |
|---|---|---|
| Schmitt stack | P 1.0/0.15, N 0.5/0.15 | two in series on each side |
| Schmitt feedback | 0.42/0.15 | 0.44 to 0.61 V of hysteresis |
| Output inverters | N 0.42, 1.0, 2.0 with P twice N | 50 to 70 ps output edges into the detector and ref_clk |

### 3.3 Measured figures

The buffer figures are given below from benches/blocks/refbuf_tb.spice (`make
blocks` on the cells of commit fe34859, schematic). The pad is driven from 50 ohm with 1 ns edges through a
2 nH bond wire into 1 pF, and the buffer drives the detector's ref input and
20 fF for the logic's ref_clk. The thresholds are taken on a second buffer
from a 100 ns ramp. Every one of the eight input edges gave exactly one
output edge at each corner.

| Corner | Threshold up (V) | Threshold down (V) | Hysteresis (V) | Delay rise, fall (ps) | Output rise 20 to 80 % (ps) | Power (uW) |
|---|---:|---:|---:|---|---:|---:|
| tt, 27 °C, 1.8 V | 1.21 | 0.68 | 0.53 | 486, 479 | 58 | 5.1 |
| ss, 125 °C, 1.71 V | 1.16 | 0.71 | 0.44 | 566, 526 | 69 | 4.5 |
| ff, -40 °C, 1.89 V | 1.28 | 0.67 | 0.61 | 428, 448 | 49 | 6.0 |

## 4 Detector (pfd)

The detector is a tri-state phase-frequency detector built from two NAND edge
flip-flops with D tied high. One AOI21 gate clears both flip-flops once qup
and qdn are both high, and holds them clear while en is low. The reset loop is
three gates long, because gate delay spreads by a factor of 1.6 from ff to ss
and a longer loop could not stay inside 150 to 300 ps at both ends. Each
flip-flop drives a complementary driver whose bar side has two inverters and
whose true side has a pass gate and an inverter, so up and upb (and dn and
dnb) cross together.

The lock-window flag wide comes from a fourth flip-flop. busy is high while
either pulse is active. Four inverters with L = 0.7 um delay it by about 1 ns
to late, and the flag flip-flop samples late as busy falls. wide is therefore
registered once a reference cycle, at the end of the pulse, and is 1 when that
pulse outlasted the chain. It is cleared while en is low.

### 4.1 Ports

The detector has the following ports.

| Port | Direction | Description |
|---|---|---|
| en | in | low holds both flip-flops and wide clear (up = dn = 0) |
| ref, div | in | rising-edge inputs |
| up, upb, dn, dnb | out | complementary switch drives for both pumps |
| wide | out | 1 when the last pulse was longer than the window |
| vdd, vss | supply | 1.71 to 1.89 V |

### 4.2 Sizes

The sizes are listed below (W/L in um, L = 0.15 unless stated).

| Devices | Size | Reason |
|---|---|---|
| Reset AOI21 | N 3.36, P 4.2 | drives the eight clear inputs of both flip-flops |
| Flip-flop output NAND2, NAND3 | 1.68/1.68 and 1.26/1.68 (N/P) | shortest clear, which sets the reset width |
| Window chain | four inverters 0.42/0.84 (N/P), L = 0.7 | about 1 ns at tt |
| Driver output inverters | 1.26/2.52 (N/P) | 30 to 40 ps edges into both pumps' switch gates |

### 4.3 Measured figures

The detector figures are given below from benches/blocks/pfd_tb.spice, run as
in section 1.3, with the inputs driven through 200 ohm with 150 ps edges and
both pumps as load. The offset is the delay of div after ref and the width
difference is up minus dn. The wide threshold is bracketed by the 200 ps steps
of the sweep. wide was 0 for offsets of 0, ±20, ±50 and ±500 ps and 1 for
±2 ns at every combination.

| Combination | Reset width (ps) | Up minus dn at -50, 0, +50 ps (ps) | Pulse width that sets wide (ps) | Chain delay (ps) | Crossing skew (ps) |
|---|---:|---|---|---:|---|
| tt, 27 °C, 1.8 V | 222 | -62.6, -3.2, 60.2 | 822 to 1022 | 970 | 9 to 21 |
| tt, -40 °C, 1.8 V | 218 | -61.6, -2.4, 61.0 | 818 to 1018 | 889 | 6 to 21 |
| tt, 125 °C, 1.8 V | 231 | -65.3, -5.0, 58.9 | 1031 to 1231 | 1077 | 11 to 22 |
| ss, -40 °C, 1.71 V | 281 | -62.5, -3.1, 61.3 | 1081 to 1281 | 1150 | 6 to 25 |
| ss, 125 °C, 1.71 V | 284 | -66.4, -5.8, 58.6 | 1284 to 1484 | 1330 | 17 to 21 |
| ff, -40 °C, 1.89 V | 179 | -60.9, -2.1, 59.6 | 579 to 779 | 709 | 7 to 19 |

The detector takes 21 uW at tt with aligned 25 MHz inputs (19 uW at ss and
22 uW at ff), from the power.sh deck described in section 5.3.

## 5 Charge pumps (pump_p, pump_i)

Both pumps steer cascoded source and sink currents. The idle current of each
side goes to a dump node that an NMOS-input follower holds at the pump output,
so the switched nodes start every pulse at the output voltage and share no
charge with the filter. The cascodes keep the mirror drains still, so the gate
lines of the large mirror devices take no kick from the pulses. The NMOS
cascode gates sit at vref and the PMOS cascode gates at the NMOS diode
voltage. The follower tail gate is fed through 100 kohm from the diode gate
line, because the tail falls into triode at the bottom of the output range
and would otherwise disturb the mirror.

pump_p mirrors I(irp) 1:1 into the sink and, through a quarter-current PMOS
diode, into the source. R_P and C_r sit between vprop and vref. pump_i mirrors
I(iri) 3:1 and drives C_I from vint to vss. Its PMOS switches are of minimum
size, because their channel charge sets the static phase error at the lowest
code. Its NMOS switches are 1.0/0.3, because that pair works as a cascode over
most of the fine range, and at minimum size the threshold offset between its
halves moved nsw at every pulse, up to 0.4 fC a cycle in the mismatch samples
(DR29). A
transmission gate ties vint to vref while preset is high. When it is open both
of its devices are held at least 0.5 V beyond cut-off, so only junction
leakage remains (about 10 pA at ss, 125 °C, equal to 0.2 ps of phase error at
the lowest code).

With en low the NMOS gate line is cut from the input diode and pulled to vss,
and the PMOS gate line is pulled to vdd. The input diode stays connected, so
the oscillator's replica current always has a path.

### 5.1 Ports

The pumps have the following ports.

| Cell | Port | Direction | Description |
|---|---|---|---|
| both | en | in | high runs the pump |
| both | up, upb, dn, dnb | in | switch drives from pfd |
| pump_p | irp | in | I_c/32 sourced by the ico into an NMOS diode (0.74 V at 80 uA, tt) |
| pump_p | vprop | inout | filter output |
| pump_p | vref | inout | vrefp |
| pump_i | iri | in | I_c/64 sourced by the ico into an NMOS diode |
| pump_i | preset | in | high ties vint to vref |
| pump_i | vint | inout | integrator output |
| pump_i | vref | inout | vrefi |
| both | vdd, vss | supply | 1.71 to 1.89 V |

### 5.2 Sizes

The sizes are listed below (W/L in um, m is the number of parallel units).

| Cell | Devices | Size | Reason |
|---|---|---|---|
| pump_p | NMOS mirror | 16/4, m = 4 (diode, sink), m = 1 (replica) | low output conductance, 0.2 V overdrive at 80 uA |
| pump_p | PMOS mirror | 8/1, m = 16 (source), m = 4 (diode at I_P/4) | 0.15 V overdrive at 80 uA for headroom at 1.71 V |
| pump_p | Cascodes | NMOS lvt 20/0.15, PMOS lvt 40/0.35 | hold the mirror drains in saturation |
| pump_p | Switches | P 4/0.15, N 2/0.15 | under 50 mV drop at 80 uA |
| pump_p | Follower | lvt pair 20/0.5 m = 4, PMOS mirror 8/0.5 m = 8, tail 2 I_P | supplies a whole sink current with vprop at 0.6 V |
| pump_p | R_P | res_high_po 1 x 60.4 | 20 kohm, same resistor as Rdeg |
| pump_p | C_r | MIM 24.35 x 24.35 | 1.2 pF |
| pump_i | NMOS mirror | 4/2, m = 3 (diode), m = 1 (sink, replica) | I_I = I(iri)/3 |
| pump_i | PMOS mirror | 10/2, m = 2 | 0.25 V overdrive at 13 uA |
| pump_i | Switches | P 0.42/0.15, N 1.0/0.3 | least channel charge (P), threshold spread of the cascoding NMOS pair (N) |
| pump_i | Follower | lvt pair 10/0.5 m = 2, PMOS mirror 4/0.5 m = 2, tail 4 I_I | holds the dump node during one-sided pulses, with 1/1.4 of the random offset of one unit |
| pump_i | Preset gate | N 1/0.5, P 2/0.5 | settles 20 pF in about 0.1 us with small leakage |
| pump_i | C_I | MIM 24.85 x 24.85, m = 16 | 20 pF |

The kit resistor and capacitor corners move R_P to 16.8, 20.0 and 23.9 kohm,
C_r to 1.06, 1.20 and 1.35 pF and C_I to 17.7, 20.0 and 22.5 pF at ff, tt and
ss.

### 5.3 Measured figures

The tables of this section come from the block testbenches of the cell before
the change of pump_i's NMOS switches and follower (DR29), and have not been
run again. The follower now draws 4 I_I instead of 2 I_I, which adds about
28 uW to pump_i at I(iri) = 23 uA and 1.8 V (computed, not simulated).

The pump currents are given below from benches/blocks/pump_tb.spice, run as in
section 1.3. Each current comes from a 10 ns up or down pulse made by the
detector, with vref = 0.9 V and the output held at vref and at
vref ± 0.3 V (pump_p) or vref ± 0.35 V (pump_i). The lowest code is
I(irp) = 11 uA and I(iri) = 5.5 uA, and the highest 80 uA and 40 uA. The
mismatch is the worst over both codes and the three output levels.

| Combination | pump_p up/dn mismatch (%) | pump_i up/dn mismatch (%) | I_P, lowest and highest code (uA) | I_I, lowest and highest code (uA) |
|---|---:|---:|---|---|
| tt, 27 °C, 1.8 V | 1.0 | 2.0 | 10.7, 77.1 | 1.77, 12.6 |
| tt, -40 °C, 1.8 V | 2.0 | 2.4 | 10.6, 76.6 | 1.74, 12.4 |
| tt, 125 °C, 1.8 V | 1.2 | 1.3 | 10.9, 77.4 | 1.80, 12.7 |
| ss, 125 °C, 1.71 V | 1.1 | 4.4 | 10.8, 75.8 | 1.78, 12.2 |
| ff, -40 °C, 1.89 V | 1.6 | 2.3 | 10.7, 77.6 | 1.75, 12.7 |
| ff, 125 °C, 1.89 V | 1.4 | 1.4 | 10.9, 78.3 | 1.81, 12.9 |

The net charge of pump_i per aligned cycle at the lowest code is given below
from the same runs, with the phase offset that would cancel it.

| Combination | Net charge at vint low, mid, high (fC) | Phase error at vint low, mid, high (ps) |
|---|---|---|
| tt, 27 °C, 1.8 V | -0.060, -0.001, -0.090 | 34, 0, 52 |
| tt, -40 °C, 1.8 V | -0.083, -0.002, -0.099 | 48, 1, 58 |
| tt, 125 °C, 1.8 V | -0.055, -0.010, -0.056 | 31, 6, 31 |
| ss, 125 °C, 1.71 V | +0.004, +0.019, -0.081 | -2, -11, 46 |
| ff, -40 °C, 1.89 V | -0.134, -0.049, -0.080 | 77, 28, 46 |
| ff, 125 °C, 1.89 V | -0.104, -0.039, -0.034 | 58, 22, 19 |

The supply power is given below with aligned 25 MHz inputs at I(irp) = 47 uA
and I(iri) = 23 uA, without the input currents that the ico supplies. It comes
from a short deck (power.sh) run outside the block testbenches, which is not
in the repository.

| Combination | pump_p (uW) | pump_i (uW) |
|---|---:|---:|
| tt, 27 °C, 1.8 V | 269 | 53 |
| ss, 125 °C, 1.71 V | 256 | 51 |
| ff, -40 °C, 1.89 V | 282 | 56 |

### 5.4 Detector and pump bench

benches/pump.py gives the static phase error of the detector and both pumps
before any trim (pump.phase_error_ps) and the reference spur at 800 MHz
(pump.spur_dbc), on the schematic of bias, refbuf, pfd, pump_p, pump_i,
v2i_p, v2i_i and ico with the core's estimated wire loads.

#### Band codes and operating point

The pump currents are mirrored from the DAC, so the bench first finds the
codes that the band search picks for N = 16 and N = 32 at its corner. The
ring (ico with bias, both converters and both pumps at rest, 40 fF clock
load) is run first at the corner's nominal codes (3 and 28 at tt, 4 and 33 at
ss, 2 and 23 at ff), each with the code above it, within 15 % either side of
N x 25 MHz. Further brackets are placed from a power law through the centres
measured so far (log f linear in log(15 + code), 15 being the minimum current
in LSBs), and a code is taken as the highest whose centre lies below
N x 25 MHz, as the search does, only when it and the code above it have been
run. Codes 0 and 40 are run as probes only when the corner has no nominal
codes or the first bracket fails. A mismatch sample therefore finds its own
codes, confirmed by its own runs. The lowest and highest fine settings
(vrefi -/+ 0.35 V) of the N = 32 code run with the first bracket at a nominal
corner, and the fine setting that puts that band on 800 MHz is interpolated
from the three settings.

K_ico is the slope of the ring's frequency against its supply current at
that setting: two short ring runs with a bench current source of -40 uA and
+40 uA into vring. Ring runs use trap with 40 steps a cycle of their upper
bound and count four cycles after two start-up cycles. Four counted cycles
in place of six moved the frequencies of the 412 ring runs of an earlier CI
run by up to 0.1 %, far inside the 3 % count step of the search's own
32-cycle window. The change from 50 to 40 steps a cycle was checked on tt and
on ss sample 3 only, which kept their codes and static phase errors (within
0.01 ps) and moved the tt spur by 0.17 dB.

#### Static phase error

The detector is driven as in the core: ref_clk and div_clk each come from a
50 ohm source with 200 ps edges through a refbuf cell, so both inputs have
real edges, and the offset is measured between the vdd/2 crossings at the
detector's inputs. pump_p and pump_i are fed by the ico's replica outputs
(irp, iri) at the chosen code, with the ring held stopped (its vring at 0 V,
which leaves the replica mirrors unchanged). vprop is left free on R_P and
C_r with the v2i_p input as its load. vint is held at vrefi - 0.35 V,
vrefi or vrefi + 0.35 V by a source through 100 ohm, so with C_I the node
settles within 2 ns, and the charge that flows through that source over one
reference period is the net charge of the integral pump plus the leakage of
every device on vint.

Each run holds the divider edge aligned for two reference cycles, then 150 ps
to one side for two more, the side picked by the sign of the aligned charge
(early for a positive charge, late for a negative one). The second cycle of
each pair is used, because the first still carries charge from the previous
offset. Breakpoints every 40 ps for 1.4 ns after the reference edge are
placed in the measured cycles, and the settling cycles run on a 2 ns maximum
step. Note that ngspice keeps a PWL source's next breakpoint across an alter,
so both divider waveforms are written on one list of times. Each window runs
from a quarter period before the reference edge to three quarters after it.
The static phase error is the offset at which the net charge is zero,
interpolated between the two offsets that bracket it. A zero that lies more
than four spans (600 ps) outside the offsets is run again with a side of
1.25 times the estimate, at most twice and never beyond 4 ns. The figure
pump.phase_error_ps is the largest magnitude over both codes and the three
vint levels, and at a nominal corner also the 800 MHz setting of the N = 32
code. A positive value means the divider edge lags the reference edge.

The proportional pump's net charge does not set the phase error: it returns
through R_P, which shifts the mean of vprop by Q_P x f_ref x R_P, and the
integral path absorbs the resulting current offset with a small shift of
vint. The bench keeps vprop free, so this shift appears in the converters'
current of the spur run, and the vint range run covers it.

The static error rests on net charges of 0.1 to 1 fC a cycle, so 0.01 fC
moves it by about 4 ps at the N = 16 code. Fewer breakpoints moved it by 4 to
16 ps and a finer pattern by 2 to 4 ps, which is the accuracy of the measure.

#### Reference spur

At the N = 32 code and the 800 MHz fine setting, the detector is run with the
divider edge at the zero of the charge run at that same setting, taken in the
sources' own offsets so that the skew of the two refbuf cells is included.
vint floats on C_I (the hold resistor raised to 10 Mohm) and vprop is free.
Both converters drive a source held at the running vring of that setting.
Every cycle has the breakpoints of a measured cycle. I_1 is the peak
amplitude of the 25 MHz component of that source's current over the last
reference period, after the line between the window's two ends is removed as
drift. It must agree with the period before within 15 % (1.2 dB). A run that
does not is repeated with 8 and then 16 cycles, and the bench fails after the
third. The spur is

    spur = 20 log10(K_ico |I_1| / (2 f_ref))

the sideband of a narrow-band FM whose peak deviation is K_ico |I_1|. The
figure depends on the step pattern by about 1.5 dB (a 20 ps pattern gave
0.5 to 1.2 dB less), which the margin to the stretch row covers.

#### Results

The following table gives the figures of the three corners from the
fresh-clone CI run of commit ef1788e (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Code for N = 16 / N = 32 | 3 / 28 | 4 / 33 | 2 / 23 |
| pump.phase_error_ps (limit 150) | 26.2 | 41.3 | 25.5 |
| pump.spur_dbc (limit -30, stretch -35) | -67.5 | -66.1 | -64.9 |
| Spur cycles used | 4 | 4 | 8 |
| CPU time (s) | 169 | 182 | 241 |

The worst static phase error of each corner is at the N = 16 code, where the
integral pump current is lowest (2.6 to 2.9 uA of effective current against
5.6 to 6.7 uA at the N = 32 code). A mismatch sample skips the fine ends of
the N = 32 code, K_ico and the spur run, because only the static phase error
is judged on samples, and prints a line that says so.

Before the change of pump_i's NMOS switches (DR29), 4 of the 60 samples of
an earlier CI run exceeded 150 ps (170.9 ps worst, ss sample 3). In the CI
run of commit ef1788e the worst of the 20 samples was 79.9 ps at tt, 101.2 ps
at ss (sample 6, set by a 2.4-sigma offset of the PMOS switches) and 75.0 ps
at ff, and a sample took 73 to 143 CPU s. The nominal error rose by 1.9 to
3.1 ps through the larger channel charge of the NMOS switches.

## 6 Converters (v2i_p, v2i_i)

Both converters have the same topology. A low-threshold NMOS pair in weak
inversion has one tail per source and Rdeg between the sources, so no DC
current flows in Rdeg and the whole supply headroom goes to the input range.
The drain current of the vin device is mirrored by low-threshold PMOS into
out, and that of the vref device through PMOS and then an NMOS mirror that
sinks from out. The output current is G·(vin - vref), zero at balance, with
G = 2B/(Rdeg + 2/gm) where B is the output mirror ratio. gm·Rdeg/2 is 5.5 or
more at every combination, so G follows 1/Rdeg and tracks R_P. The NMOS sink
mirror has 0.15 V source resistors that set its ratio, lower its noise and
keep it linear when the sink current doubles. With en low the output current
is zero.

The design values are listed below.

| Parameter | v2i_p | v2i_i |
|---|---:|---:|
| Tail current I0 (tt) | 42 uA | 128 uA |
| Output mirror ratio B | 2.5 | 2 |
| Rdeg | 12.5 kohm | 4.3 kohm |
| Class-A output current B·I0 | 105 uA | 256 uA |
| Full-scale output | ±45 uA at 0.15 V | ±245 uA at 0.35 V |

The mirror ratio sets the output noise, because every device behind the
input pair reaches the output multiplied by B while B·I0 sets the full-scale
current. B was lowered from 10 and 8 to 2.5 and 2, with four times the tail
current, pairs four times as wide and a quarter of the degeneration, so G_p
and G_i hold within 2 %. v2i_i takes its reference through 1.6 MΩ and 10 pF
(a pole near 10 kHz), bypassed for 1.3 to 3.1 us after en rises, because
vint sits on C_I and does not follow the noise of the vrefi buffer. v2i_p
needs no such filter, because vprop follows vrefp through R_P. Sections 6.2
and 6.3 give the sizes and figures measured before this change. Section 6.4
gives the change.

### 6.1 Ports

Both converters have the following ports.

| Port | Direction | Description |
|---|---|---|
| en | in | low gives zero output current |
| vin | in | vprop (v2i_p) or vint (v2i_i) |
| vref | in | vrefp (v2i_p) or vrefi (v2i_i) |
| ib | in | 10 uA from the bias, into an NMOS diode |
| out | out | vring (0.7 to 1.5 V), sources or sinks G·(vin - vref) |
| vdd, vss | supply | 1.71 to 1.89 V |

### 6.2 Sizes

The sizes are listed below (W/L in um).

| Cell | Devices | Size | Reason |
|---|---|---|---|
| both | Input pair | lvt 80/0.5 | weak inversion, highest gm/I for gm·Rdeg/2 ≥ 5 |
| v2i_p | Rdeg | res_high_po 1 x 153 | 50 kohm, same resistor as R_P |
| v2i_i | Rdeg | res_high_po 1 x 52 | 17 kohm |
| v2i_p | Tails | 5.25/4 | low gm, so less of their noise reaches the output |
| v2i_i | Tails | 4/2, m = 32 | Vdsat of about 0.1 V for the ±0.35 V range |
| v2i_p | PMOS loads | lvt 10/1 | d1 stays high enough at ss, -40 °C |
| v2i_i | PMOS loads | lvt 20/1, m = 2 | as for v2i_p |
| v2i_i | Sink path PMOS | lvt 20/3 | long, so the sink ratio does not move with out |
| both | NMOS sink mirror | 4/1 with 0.15 V source resistors | ratio set by resistors, low noise, saturated at 2 I0 |

### 6.3 Measured figures

The converter figures are given below from benches/blocks/v2i_tb.spice, run as
in section 1.3, with the converters fed by the bias cell. G is the incremental
gain at balance with out at 1.1 V, and its range covers out at 0.9, 1.1 and
1.4 V. Linearity is the largest deviation of the incremental gain over
vin - vref = ±0.15 V (v2i_p) or ±0.35 V (v2i_i). Noise is the output current
noise at 1 MHz. The last row is the worst case over the 27 combinations of
section 2.3.

| Combination | G_p (mS) | G_p range (mS) | Linearity p (%) | gm·Rdeg/2 p | R_P·G_p | Noise p (pA/√Hz) | Power p (uW) |
|---|---:|---|---:|---:|---:|---:|---:|
| tt, 27 °C, 1.8 V | 0.300 | 0.294 to 0.303 | 1.2 | 6.47 | 6.01 | 37 | 245 |
| ss, 125 °C, 1.71 V | 0.244 | 0.235 to 0.246 | 0.7 | 5.54 | 5.82 | 37 | 210 |
| ff, -40 °C, 1.89 V | 0.368 | 0.362 to 0.371 | 1.4 | 7.28 | 6.17 | 39 | 298 |
| Worst of 27 | | 0.235 to 0.371 | 1.7 | 5.54 | 5.82 to 6.17 | 44 | 370 |

| Combination | G_i (mS) | G_i range (mS) | Linearity i (%) | gm·Rdeg/2 i | Noise i (pA/√Hz) | Power i (uW) |
|---|---:|---|---:|---:|---:|---:|
| tt, 27 °C, 1.8 V | 0.713 | 0.699 to 0.719 | 4.7 | 6.25 | 65 | 605 |
| ss, 125 °C, 1.71 V | 0.579 | 0.561 to 0.584 | 3.8 | 5.52 | 63 | 523 |
| ff, -40 °C, 1.89 V | 0.872 | 0.858 to 0.880 | 5.1 | 6.83 | 69 | 733 |
| Worst of 27 | | 0.561 to 0.880 | 6.9 | 5.52 | 80 | 932 |

The v2i_p bandwidth is 30 to 45 MHz. The output current at balance is within
4 uA at out = 1.1 V at tt and reaches 15 uA (v2i_p) and 24 uA (v2i_i) at the
ends of the out range, which the integral path absorbs as a shift of vint of
under 45 mV. With en low the output current is under 1 nA at tt and ss,
27 °C, and reaches 0.41 uA (v2i_p) and 1.33 uA (v2i_i) at ff, 125 °C.

### 6.4 Noise change

The integral converter was changed as follows.

| Item | Before | After |
|---|---|---|
| Mirror gain B (source, and sink 0.5 x 4) | 8 | 2 |
| Tail current I0 | 32 uA | 128 uA |
| Input pair | 80/0.5 lvt | 4 x 80/0.5 lvt |
| Rdeg | 17 kohm (w=1 l=52) | 4.3 kohm (w=4 l=52) |
| Tail source resistors | none | 0.05 V (res_high_po l=15) |
| Sink diode source resistors | 0.15 V | 0.22 V, pair twice as wide |
| Reference input | vrefi | vrefi through 1.6 Mohm and 10 pF (pole near 10 kHz), bypassed for 1.3 to 3.1 us after en |

v2i_p went from B = 10 to 2.5 with I0 from 10.5 to 42 uA, a pair four times
as wide, Rdeg from 50 to 12.5 kΩ (w = 4, l = 153, still the kit resistor of
R_P, so G_p·R_P tracks) and 0.05 V tail source resistors. The converter
figures before and after are listed below (benches/blocks/v2i_tb.spice at tt
unless named, schematic).

| Figure | Before | After |
|---|---|---|
| G_p | 0.3003 mS | 0.2996 mS (-0.2 %) |
| G_i | 0.7127 mS | 0.7002 mS (-1.8 %, zero 1.8 % lower) |
| v2i_p output pole (-3 dB) | 36.7 MHz | 93.9 MHz |
| v2i_i output pole (-3 dB) | 25.6 MHz | 27.7 MHz |
| v2i_p input capacitance (10 MHz) | 76 fF | 301 fF |
| v2i_p linearity over +-0.15 V | 1.16 % | 1.03 % (ss 0.29 %, ff 1.36 %) |
| v2i_i linearity over +-0.35 V | 4.68 % | 4.41 % (ss 3.53 %, ff 4.79 %, ss -40 C 4.26 %, ff 125 C 1.71 V 5.65 %) |
| v2i_p power | 245 uW | 412 uW |
| v2i_i power | 605 uW | 1 028 uW |

No pole was added to the integral converter's output. A pole near 2 MHz would
need about 280 pF on the 1:2 mirror gates, and a series resistor in the gate
line adds more noise than it removes. The wider v2i_p pair adds 0.23 pF on
vprop, which moves the ripple pole from 6.2 to 5.3 MHz and costs about 1° at a
0.6 MHz crossover.

## 7 Oscillator (ico)

The oscillator is a five-stage inverter ring whose common supply node vring is
fed by current alone. A 6-bit binary-weighted PMOS DAC, mirrored from the
20 uA that the bias sinks at ib, sets I_c(code) = I_min + code · I_lsb, and
both converters add or remove current at the same node. The frequency follows
the current roughly as I^0.8. Each ring node is AC-coupled into a small
inverter held at its own trip point, so the restored clock is full swing at
any vring, and every ring node carries the same front end. Replicas of the
DAC, switched by the same code, source I_c/32 at irp and I_c/64 at iri. With
en low the DAC gate line is pulled to vdd, vring is held at vss, the restorer
is off and clk is low.

### 7.1 Ports

The oscillator has the following ports.

| Port | Direction | Description |
|---|---|---|
| en | in | high runs the ring |
| d0 to d5 | in | centre code, d5 is the MSB |
| ib | in | 20 uA sunk by the bias from the DAC reference diode, pin at vdd - 0.8 to vdd - 1.1 V |
| irp | out | I_c/32 into the proportional pump's NMOS diode |
| iri | out | I_c/64 into the integral pump's NMOS diode |
| vring | inout | ring supply node, fed by the DAC and both converters |
| clk | out | full-swing clock, about 40 fF load |
| vdd, vss | supply | 1.71 to 1.89 V |

### 7.2 Sizes

The sizes are listed below (W/L in um). One DAC unit is a pfet_01v8 of
0.5/0.5.

| Part | Size | Reason |
|---|---|---|
| Ring NMOS | 5/0.15, m = 8 per stage | with the PMOS, about 1 GHz at 2 mA and vring under 1.25 V at ss, -40 °C |
| Ring PMOS | 10/0.15, m = 8 per stage, well on vring | similar rise and fall, no body effect |
| Ring node wiring | 44.9 to 45.1 fF per node | extracted from the drawn ico, mostly coupling inside the eight-finger devices |
| Reference diode | 52 units | 0.385 uA a unit at 20 uA |
| Minimum current | 960 units (0.37 mA) | keeps code 0 running at its lowest fine setting against the largest sink of v2i_i (0.31 mA at ff, -40 °C) |
| Binary bits | 64 · 2^k units (I_lsb = 24.6 uA) | I_c(63) = 1.92 mA, I_c(63)/I_c(0) = 5.2 by units |
| Bit switches | PMOS 2 to 32 um wide, L = 0.15, at the drain | the 11 pF gate line never moves on a code change, drop near 40 mV |
| Pump replicas | 30 + 2 · code and 15 + code units | I_c/32 and I_c/64 from the same code |
| Restorer coupling | MIM 5 x 5, res_high_po 0.35 x 30 (30 kohm) | coupling corner near 95 MHz |
| Restorer front end | 0.5/0.15 (N), 1.0/0.15 (P), one per node | about 5 fF on each ring node |
| Trip-point replica | front-end inverter with input tied to output, MIM 10 x 10 | bias of all five front ends |
| Output | NAND2 with en, inverter 2/0.15 (N), 4/0.15 (P) | 120 to 180 ps edges into 40 fF, duty 50 to 52 % |

The top current is held near 1.9 mA. A larger one would lift the top band
above the 1.6 GHz that the divider is sized for, and a smaller one costs top
band margin at ss, -40 °C. Because the integral converter's current does not
grow with I_c, a larger I_c(63) would also narrow the fine range at the top
band.

### 7.3 Measured figures

The oscillator figures are given below from the fresh-clone CI run of
commit 1ff9658 (osc bench, extracted ico). fmin is code 0 at its lowest fine
setting and fmax code 63 at its highest. The fine range is the smallest over
all codes, which falls at or near code 63. I_c(63)/I_c(0) is measured at irp,
and the power is that of the ring and DAC at code 63. Every N of 16 to 32
calibrated in Icarus at all twelve conditions (cal_misses 0).

| Corner | Temp (°C) | vdd (V) | fmin (MHz) | fmax (MHz) | Overlap (%) | I_c(63)/I_c(0) | G_i (mS) | G_i deviation (%) | Fine below (%) | Fine above (%) | Ring and DAC (mW) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | -40 | 1.71 | 86 | 1223 | 94.0 | 4.94 | 0.710 | 3.9 | 11.3 | 11.0 | 3.43 |
| tt | -40 | 1.89 | 98 | 1270 | 93.6 | 4.96 | 0.728 | 4.8 | 10.7 | 10.5 | 4.04 |
| tt | 125 | 1.71 | 143 | 1253 | 93.7 | 4.97 | 0.654 | 4.0 | 9.9 | 9.4 | 3.39 |
| tt | 125 | 1.89 | 156 | 1293 | 94.0 | 4.97 | 0.668 | 3.5 | 9.5 | 8.9 | 3.98 |
| ss | -40 | 1.71 | 95 | 1118 | 93.1 | 4.95 | 0.617 | 3.9 | 9.6 | 9.7 | 3.33 |
| ss | -40 | 1.89 | 107 | 1176 | 92.7 | 4.95 | 0.634 | 5.3 | 9.6 | 9.4 | 3.93 |
| ss | 125 | 1.71 | 147 | 1165 | 92.9 | 5.00 | 0.571 | 3.4 | 8.8 | 8.6 | 3.28 |
| ss | 125 | 1.89 | 158 | 1203 | 92.3 | 5.01 | 0.583 | 3.6 | 8.8 | 8.1 | 3.84 |
| ff | -40 | 1.71 | 81 | 1377 | 94.5 | 4.94 | 0.840 | 3.7 | 12.9 | 12.1 | 3.67 |
| ff | -40 | 1.89 | 95 | 1435 | 94.9 | 4.96 | 0.861 | 4.3 | 12.6 | 11.4 | 4.33 |
| ff | 125 | 1.71 | 157 | 1392 | 94.8 | 4.85 | 0.772 | 5.5 | 10.5 | 9.9 | 3.71 |
| ff | 125 | 1.89 | 172 | 1437 | 94.8 | 4.81 | 0.788 | 3.7 | 10.3 | 9.6 | 4.40 |

The drift of the band centre at a fixed code from -40 to 125 °C is given below,
computed from the bands.csv files of the schematic runs of commit 259f5ee at
equal process and supply. It was not recomputed on the extracted ico, whose
hold rows are in section 11. The drift column is the largest over tt, ss and ff at 1.71 and 1.89 V,
and the fine range columns are the smallest at either temperature end.

| Code | Largest drift (%) | Fine below (%) | Fine above (%) |
|---:|---:|---:|---:|
| 16 | +11.6 | 23.6 | 22.2 |
| 32 | +7.4 | 15.2 | 14.5 |
| 48 | +4.6 | 11.1 | 10.7 |
| 63 | +2.9 | 8.7 | 8.5 |

A band searched at one temperature end therefore stays inside the fine range
at the other, with about 6 to 11 points left.

Each band-table frequency is the mean over a fixed number of periods after
the first rising edge and one start-up cycle: three on codes 1 to 23, four
on codes 24 to 62 and six on codes 16, 32 and 48. Codes 0 and 63 count every
period of their wide first windows (7 to 17 periods on code 0 and 9 to 14 on
code 63). Each run ends just after its last counted edge, placed from the
first-edge times of the codes already measured. The top codes still settle
over those periods, so the top-band frequencies can read about 1 % high
(0.7 % at code 63 hi and 1.5 % at code 60 hi against long runs at tt,
-40 °C, DR32), and the fixed counts add at most 0.23 % to that on codes 24
to 62.

Every one of the 192 points is a transient of its own. Each starts from the
operating point of code 32 given as `.nodeset`, and runs at 32 steps a cycle
of its upper bound above 900 MHz, 40 from 400 to 900 MHz and 50 below. Codes
between measured ones are bounded to 3 % of their interpolated guess, and
codes 16, 32 and 48 to 5 % of a fixed bow over the line between the end
codes. Against the CI tables of commit 317f6f9 no band moved by more than
0.32 % at tt, -40 °C, 1.71 V, ss, 125 °C, 1.71 V and ff, -40 °C, 1.89 V,
every printed figure stayed within 0.5 % and every calibration result was
the same, for 25 % fewer Newton iterations (19 to 22 % less CPU time in runs
side by side). Stepping the codes inside one transient was tried and
dropped, because each code step kicks the DAC gate line and the kicks add up
(DR31).

### 7.4 Gate-line filter

The units' gate line gl is fed from the reference diode through a resistor
Rf, and a MIM capacitor Cf to vdd adds to the line's own gate capacitance. The
code switches sit at the drains, so the line carries no signal, and Rf carries
no DC current, so it adds neither offset nor flicker noise. The filter is
listed in the following table.

| Item | Device | Value | Area |
|---|---|---|---|
| Rf | 32 bars of res_high_po_0p35 l=100 in series | 3.2 Mohm at tt | under the DAC array |
| Cf | 16 plates of cap_mim_m3_1 24.2 x 25.8 | 20.2 pF at tt | drawn over the DAC array and Rf |
| Gate line | 5 226 units of 0.5/0.5 | about 8 pF | (in the DAC) |
| Pole | | 1.8 kHz at tt | |

The pole was measured by .ac from the diode node to gl (tt,
build/noise/pole.sp). A pole at 20 kHz, as first planned, left Rf's own thermal
noise as the largest DAC term near 100 kHz (17 ps with 0.4 Mohm and 10 pF);
Rf's noise above the pole falls as 1/sqrt(tau C), so the larger capacitor and
resistor were chosen.

A code change kicks gl by about 5 mV through the gate charge of the switched
units (1 024 units switched off moved gl by 4.7 mV in a transient at tt),
which is a 3 % current error in these weakly inverted units. Through Rf alone
it would take about 100 us to decay. Rf is therefore bypassed by a
transmission gate (PMOS 16/0.15, NMOS 8/0.15) whenever the line may move:

- A timing node tm is held low while en is low and is pulled low by any edge
  of d0 to d5. Each bit has an edge detector (a slow inverter gives a delayed
  copy, and two NMOS stacks pull tm low while the bit and its copy differ).
- Two 0.42/10 PMOS in series charge a 1.6 pF MIM (28 x 28) on tm. The bypass
  is on while tm is below the threshold of a long-L inverter.
- After en rises, a sink (2/3 NMOS) pulls gl itself down from vdd with the
  bypass held open, so the reference diode stays alone on ib at its nominal
  density. A level detector (eight DAC units on gl against a mirror of four
  units on ib) ends the sink when the units on gl reach half the diode's
  density, and the bias closes the last 10 to 40 mV through the bypass from
  above. The old timer of 0.3 to 0.7 us stays only as a backstop. The bypass
  drive is a NOR of tm and the sink, so the bypass is open while the sink
  runs.

The bypass lasts as follows (transient of bias and DAC with vring held at
1.1 V, en at 0.1 us, code 32 to 16 at 4 us, build/noise/kick_*.sp, final
cells).

| Condition | After en rises | After a code edge | gl - ib after release |
|---|---|---|---|
| tt, 27 C, 1.80 V | 2.1 us | 2.1 us | -0.05 mV |
| ss, 125 C, 1.71 V | 3.3 us | 3.2 us | 0.03 mV |
| ss, -40 C, 1.71 V | 3.2 us | 3.1 us | -0.08 mV |
| ff, -40 C, 1.89 V | 1.4 us | 1.4 us | -0.11 mV |

With the bypass on, the line settles through the switches about as fast as
through the diode alone: 0.5 us after the code change the current is within
0.25 % of its final value at every corner above. The kick itself decays in
the 6 settling cycles before each window (section 12.2), so the sequencer needs
no extra signal or port. The filter takes over within 3.3 us of the last code edge, that is
before or early in TRACK, where its release step is at most 0.11 mV on gl
(about 0.2 % of the DAC current), which the loop removes.

### 7.5 Layout

The ico is drawn in Magic by layout/ico.tcl from the kit's generated devices
(pfet, nfet, res_high_po_0p35 and cap_mim_m3_1), placed in rows and wired with
explicit paint (doc/plots/layout.png). The block measures 223.1 x 181.5 um
(40,475 um2), of which the DAC takes 129.9 x 131.6 um.

The 5,278 DAC units are fingers of 42 generated pfet rows of 130 fingers,
with a dummy row at each end of the array and every dummy's gate, source and
drain on vdd. The bits, vring's minimum current and the pump replicas fill
rows mirrored about the array's centre, so every bit, vring, rp1 to rp5 and
ri1 to ri5 has its centroid at the centre. Only the nets with an odd count
are off it (irp by 3.4 um, iri by 0.3 um, rp0 and ri0 by about half a row).
The reference diode shares the end slots with the spares, because it sets no
ratio. Cf's 16 plates sit over the array and Rf, and the bypass switches sit
beside the end of gl.

The five ring stages (eight-finger devices, PMOS well on vring) abut on a 6 um
pitch under seven metal3 tracks, with vss shields at both edges and the order
n0 n2 n4 n1 n3, so that every node sees the same neighbours' load. Each node
carries one front end, on a 6.6 um pitch, and the trip replica closes the row.
The level detector's units are drawn in the control row, over 100 um from the
reference diode, so their match to it is weaker than inside the array; they
only end the start-up sink.

The drawn block passes Magic's full rules and the kit's KLayout deck with no
error, and LVS matches the schematic (212 devices, 14 ports) in signoff's
checks (`signoff run signoff/ico.toml`). Capacitance-only extraction gives
6,377 fF of wiring, of which 44.9 to 45.1 fF sits on each ring node and
2.26 pF on gl. The ring row alone, extracted and fed the schematic's current,
ran at 0.895 to 0.898 of the schematic at codes 32 and 63 at tt, 27 °C and ss,
-40 °C, 1.71 V. The following table gives the centre of code 63 with 20 uA at
ib and no converter current (ring bench, `signoff sim signoff/ico.toml ring`
on the final drawing, extracted layout against the schematic without its
estimated wire loads).

| Corner | -40 °C, 1.71 V | -40 °C, 1.89 V | 125 °C, 1.71 V | 125 °C, 1.89 V |
|---|---:|---:|---:|---:|
| tt (MHz, ratio) | 1100.1, 0.872 | 1122.8, 0.871 | 1207.9, 0.889 | 1225.7, 0.889 |
| ss (MHz, ratio) | 1042.2, 0.879 | 1064.2, 0.878 | 1148.2, 0.895 | 1165.4, 0.895 |
| ff (MHz, ratio) | 1173.1, 0.864 | 1197.7, 0.864 | 1257.9, 0.881 | 1276.7, 0.881 |

Every ratio stays above the 0.75 that the verify rule needs at ss (section 12),
and ring_top_centre (at least 800 MHz) is met with 1042.2 MHz at its worst.
Magic writes each unit as its own device, which ngspice runs about 67 times
slower than m=N instances, so the benches simulate signoff's extraction with
parallel devices merged and their junction areas averaged
(benches/merge_units.py, 6,025 devices written as 218).

## 8 Feedback divider (divider, div23)

The feedback divider is a modulus chain of five divide-by-2/3 cells of the kind
described by Vaucher et al. ("A family of low-power truly modular programmable
dividers in standard 0.35-µm CMOS technology", IEEE JSSC 35(7), 2000). Each
div23 cell holds two TSPC flops clocked on the rising edge of fin. The count
flop gives fo+ = NOR(fo, modout · p) and clocks the next cell. The modulus
flop gives modout+ = fo · modin and is the modulus input of the cell before.
With n5 high all five cells are in the chain and N = 32 + n[4:0]. With n5 low
the fourth cell sees a constant modulus input, N = 16 + n[3:0], and the fifth
cell is held in its restart state with its clock high, so it joins the chain
in step when n5 is set. The output is the first cell's modulus output,
buffered for about 30 fF. It is high for one input period a cycle, and its
rising edge follows an input rising edge by a fixed delay.

The ratio bits pass through latches that are transparent only while the output
or the restart is high, so a new N is taken at a cycle boundary and a restart
starts with the N present at the rst edge. p0 is used one input period after
the output rises and must settle within that period.

Each rising edge of rst makes one pulse, about 0.36 ns at tt, from three
inverters with L = 0.4 um. The pulse sets a flop that holds the restart until
the first rising input edge after the pulse has ended. The restart forces every
cell to fo = 0 and modout = 1, the state just after an output edge, and a latch
masks the first cell's modulus output until it has fallen once, so the restart
makes no output edge of its own. The divider keeps running while rst stays
high, and a falling rst does nothing. The first output edge after a rising rst
comes N + c input periods later, where c does not depend on N.

### 8.1 Ports

The divider and its cell have the following ports.

| Cell | Port | Direction | Description |
|---|---|---|---|
| divider | clk | in | ring clock, about 3 fF of load |
| divider | n0 to n5 | in | ratio N = 16 to 63 |
| divider | rst | in | each rising edge restarts the chain once |
| divider | out | out | div_clk, one input period high a cycle |
| div23 | fin | in | cell clock |
| div23 | p | in | ratio bit |
| div23 | modinb | in | modulus input, inverted |
| div23 | rst, rstb | in | restart to fo = 0, modout = 1 |
| div23 | fo | out | count output, clock of the next cell |
| div23 | modout, modoutb | out | modulus output to the cell before |
| both | vdd, vss | supply | 1.71 to 1.89 V |

### 8.2 Sizes

The sizes are listed below (W/L in um, L = 0.15 unless stated).

| Devices | Size | Reason |
|---|---|---|
| Stage one, count flop | P 1.0 (three high), N 0.65 | whole low phase of fin to settle x1 |
| Stage one, modulus flop | P 1.0 (three high), N 0.5 | as above |
| Stage one clocked PMOS | pfet_01v8_hvt 1.0, next to x1 and xe | keeps stack charge and leakage off x1 and xe |
| Stage two, both flops | P 0.84, N 1.0 (two high) | pulls y down well inside the high phase at ss, 1.1 GHz |
| Stage three, both flops | P 1.5, N 1.2 (two high) | about 8 fF of next-cell clock and own gates |
| fo inverter | P 0.42, N 0.42 | xe falls only after ye has evaluated |
| Keepers on fo and modout | P 0.42, N 0.42, L = 1 | hold the outputs through a long low phase of fin |
| Restart devices | N 0.42, P 0.42, ye clear N 1.0 | the ye clear must override the 0.84 um precharge |
| Input buffer | P 0.84/N 0.42, then P 2/N 1 | load on the ring's restorer near 3 fF |
| Pulse delay inverters | P 0.42/N 0.42, L = 0.4 | pulse long enough to clear every cell at ss |
| Output inverter | P 3/N 1.5 | about 30 fF of detector and logic input |

Both flop outputs are taken uninverted because a TSPC output that must stay
high dips at every clock edge, and neither fo nor modout is ever high for two
input edges running.

### 8.3 Measured figures

The divider figures are given below from benches/blocks/divider_tb.spice, run
as in section 1.3. The input clock comes from a pulse source through 200 ohm
and two kit inverters, the output drives 30 fF and the clock net carries 25 fF
for the other loads.

| Figure | tt, 27 °C, 1.8 V | ss, 125 °C, 1.71 V | ff, -40 °C, 1.89 V |
|---|---|---|---|
| Ratio at 400 and 800 MHz, N = 16, 31, 32, 63 | exact | exact | exact |
| Ratio at the top band, same N | exact at 1350 MHz | exact at 1100 MHz | exact at 1600 MHz |
| Highest input with N = 16 and 63 exact | not tried | 1.5 GHz (1.9 GHz fails) | 1.9 GHz |
| Ratio after a second restart, rst high between | exact | exact | exact |
| Periods through a change from 31 to 32 at 800 MHz | 31, 31, 32, 32, 32 | 31, 31, 32, 32, 32 | 31, 31, 32, 32, 32 |
| Power at 800 MHz, N = 32 | 0.174 mW | 0.160 mW | 0.191 mW |

At ff, 125 °C, 1.89 V, where leakage is highest, the same bench gives exact
ratios at 400, 800 and 1600 MHz, a clean change from 31 to 32 and 0.250 mW.
The highest-input figures come from the same bench at 1.5, 1.9 and 2.3 GHz.

The restart latency c is given below for rst arriving 0.30 and 0.67 of an input
period after a source clock edge. Each value is the same to 0.002 periods at
N = 16, 31, 32 and 63.

| Combination | Input (MHz) | c at phase 0.30 | c at phase 0.67 | Restart held for (ns) |
|---|---:|---:|---:|---:|
| tt, 27 °C, 1.8 V | 400 | 0.89 | 0.52 | 1.92 |
| tt, 27 °C, 1.8 V | 800 | 1.06 | 1.69 | 1.05 |
| tt, 27 °C, 1.8 V | 1350 | 1.31 | 1.94 | 0.77 |
| ss, 125 °C, 1.71 V | 400 | 0.94 | 0.57 | 2.02 |
| ss, 125 °C, 1.71 V | 800 | 1.18 | 1.81 | 1.15 |
| ss, 125 °C, 1.71 V | 1100 | 2.35 | 1.98 | 1.81 |
| ff, -40 °C, 1.89 V | 400 | 0.85 | 0.48 | 1.86 |
| ff, -40 °C, 1.89 V | 800 | 0.99 | 0.62 | 0.98 |
| ff, -40 °C, 1.89 V | 1600 | 1.28 | 1.91 | 0.55 |

## 9 Post-divider (postdiv)

The post-divider holds two TSPC toggle flops in a ripple chain and a NAND
select. s1 s0 = 00 passes the input, 01 selects ÷2 and 10 selects ÷4. The
selects must be static while the clock runs, and 11 must not be applied. The
toggle outputs change at every edge of their own clock and never have to hold
high across an edge.

### 9.1 Ports

The post-divider has the following ports.

| Port | Direction | Description |
|---|---|---|
| clk | in | ring clock |
| s0, s1 | in | select, 00 ÷1, 01 ÷2, 10 ÷4 |
| out | out | divided clock to the AUX gate, about 5 fF |
| vdd, vss | supply | 1.71 to 1.89 V |

### 9.2 Sizes

The sizes are listed below (W/L in um, L = 0.15).

| Devices | Size | Reason |
|---|---|---|
| First toggle flop | as the div23 count flop, N 0.5 in stage one | runs at the full ring rate |
| Second toggle flop | P 0.6 to 1.0, N 0.42 to 0.84 | half the clock rate |
| Output NAND3 | P 1.26, N 1.26 | drives the AUX gate input |

### 9.3 Measured figures

The post-divider figures are given in section 10.3, from the same bench as the
output drivers.

## 10 Output drivers (outbuf)

Each output of outbuf has its own gate. The gate's NAND sees the clock four
inverters late, and the enable latch is closed from the input's rising edge
until two inverters after the NAND's clock has fallen. The enable can
therefore change only while the NAND is blocked by a low clock, and no
shortened pulse is made on either edge of en. Both outputs are low while en is
low. The drivers taper by about four.

### 10.1 Ports

The output drivers have the following ports.

| Port | Direction | Description |
|---|---|---|
| phy_in | in | ring clock |
| aux_in | in | post-divider output |
| en | in | glitch-free output enable |
| phy | out | clk_phy, 200 fF load |
| aux | out | clk_aux, 100 fF load |
| vdd, vss | supply | 1.71 to 1.89 V |

### 10.2 Sizes

The sizes are listed below (W/L in um, L = 0.15).

| Devices | Size | Reason |
|---|---|---|
| PHY last stage | P 4, N 1.35, m = 6 (P 24, N 8.1) | about 100 ps edges into 200 fF |
| AUX last stage | P 4, N 1.35, m = 3 (P 12, N 4.05) | half the PHY driver for half the load |
| Gate delay chain | six inverters P 0.84/N 0.42 per output | NAND clock after four, latch release after six |

### 10.3 Measured figures

The post-divider and output figures are given below from
benches/blocks/outbuf_tb.spice, run as in section 1.3, at 800 MHz with 200 fF
on phy and 100 fF on aux. The pulse figure is the narrowest output pulse
through five enable edges, as a share of a nominal pulse.

| Figure | tt, 27 °C, 1.8 V | ss, 125 °C, 1.71 V | ff, -40 °C, 1.89 V |
|---|---|---|---|
| Post-divider ratios for 00, 01, 10 | 1, 2, 4 | 1, 2, 4 | 1, 2, 4 |
| Post-divider power (÷1) | 0.108 mW | 0.100 mW | 0.116 mW |
| Output power with loads (÷1) | 1.31 mW | 1.20 mW | 1.43 mW |
| phy rise, fall (10 to 90 %) | 115, 110 ps | 137, 155 ps | 97, 85 ps |
| aux rise, fall (10 to 90 %) | 117, 113 ps | 139, 159 ps | 99, 87 ps |
| Narrowest phy, aux pulse | 121, 104 % | 130, 106 % | 117, 102 % |
| Highest output while en is low | 7 uV | 14 uV | 8 uV |

## 11 Specification rows

The rows of the specification's locked limits are listed below with their
source and status. A row holds at every corner of the specification unless the
corners column says otherwise.

| Row | Limit | Corners | Source (bench, figure) | Status |
|---|---|---|---|---|
| osc_fmin | ≤ 400 MHz | every corner at -40 and 125 °C and 1.71 and 1.89 V | osc, osc.fmin_mhz | met, 171.9 MHz worst (ff, 125 °C, 1.89 V) |
| osc_fmax | ≥ 800 MHz | every corner at -40 and 125 °C and 1.71 and 1.89 V | osc, osc.fmax_mhz | met, 1118 MHz worst (ss, -40 °C, 1.71 V) |
| osc_overlap | ≥ 25 % of band | every corner at -40 and 125 °C and 1.71 and 1.89 V | osc, osc.overlap_pct | met, 92.27 % worst (ss, 125 °C, 1.89 V) |
| static_phase_error | ≤ 150 ps | every corner | pump, pump.phase_error_ps | met, 37.4 ps worst (ss) |
| static_phase_error_mismatch | ≤ 150 ps, 20 mismatch samples | tt, ss, ff | pump, pump.phase_error_ps | met, 96.0 ps worst (ss sample 6) |
| reference_spur | ≤ -30 dBc at 800 MHz | every corner | pump, pump.spur_dbc | met, -66.7 dBc worst (ss) |
| reference_spur_stretch | ≤ -35 dBc at 800 MHz (stretch) | every corner | pump, pump.spur_dbc | met |
| bandwidth_min | ≥ 0.4 MHz over N = 16 to 32 | every corner | model, model.bw_min_mhz | met, 0.890 MHz (ss) |
| bandwidth_max | ≤ 1.6 MHz over N = 16 to 32 | every corner | model, model.bw_max_mhz | met, 1.157 MHz (ff) |
| phase_margin | ≥ 50° over N = 16 to 32 | every corner | model, model.pm_min_deg | met, 62.8° (ff) |
| jitter | ≤ 15 ps rms, 10 kHz to 12.5 MHz at 800 MHz | every corner | model, model.jitter_ps | met, 9.54 ps (ss), an estimate |
| jitter_stretch | ≤ 12 ps rms (stretch) | every corner | model, model.jitter_ps | met |
| lock_time | ≤ 30 us, worst N from 16 to 32 | every corner | model, model.lock_time_us | met, 19.12 us (ss) |
| lock_typical | lock.locked ≥ 1 | tt | lock, lock.locked | met by the two-run substitute |
| lock_corners | lock.locked ≥ 1 | every corner | lock, lock.locked | met by the two-run substitute at tt, ss and ff |
| model_agreement | ≤ 20 % on a one-step change of N | every corner | lock, lock.step_error_pct | met, 5.44 % worst (ff), over the ten reference cycles after the step |
| power | ≤ 28 mW locked at 800 MHz | tt | lock, lock.power_mw | met, 5.98 mW |
| logic_bench | 0 failures | tt | logic, logic.failures | met, 0 of 31 cases |
| logic_cases | ≥ 6 cases | tt | logic, logic.cases | met, 31 |
| logic_reset | 0 unknown outputs after reset | tt | logic, logic.unknown_outputs | met, 0 |
| route_violations | 0 after detailed routing | tt | flow, flow.route_violations | met, 0 |
| slack_slow_setup | ≥ 0 ns, 5 % derate | tt | flow, flow.slow_setup_slack_ns | met, 0.744 ns |
| slack_slow_hold | ≥ 0 ns, 5 % derate | tt | flow, flow.slow_hold_slack_ns | met, 0.191 ns |
| slack_fast_setup | ≥ 0 ns, 5 % derate | tt | flow, flow.fast_setup_slack_ns | met, 2.755 ns |
| slack_fast_hold | ≥ 0 ns, 5 % derate | tt | flow, flow.fast_hold_slack_ns | met, 0.077 ns |

Each figure comes from the fresh-clone CI run of commit 2b0a554. The
transistor figures are from the extracted ico (section 7.5) with the other
blocks from their schematics, and the model's from the loop model fitted to
those block simulations at the same corner. The drawn ico's own row,
ring_top_centre (at least 800 MHz at code 63 with 20 uA at ib), is judged
in its own sign-off configuration (section 7.5). The
sign-off configuration adds project rows on the drift bench
(hold_cold_to_hot and hold_hot_to_cold, 5.36 % and 4.78 % at ss, and
temperature_hold) and on the osc bench (cal_misses, 0 at every condition, and
n48_refused, 1 at ss, 125 °C, 1.71 V). They are not rows of the specification
and are not listed above.

temperature_hold runs the loop model on the drift bench's two band tables of
the extracted ico. For every N of 16 to 32 the code is the one the search
picks at one temperature end, the model starts in lock there, and the
temperature ramps to the other end over 100 us (2500 reference cycles), far
faster than a die can heat. Each fine setting of a code is taken as linear in
temperature between the ends. The loop must keep exact counts in every
16-cycle window, never see wide for four cycles in a row, and hold vint inside
its fine range. The pump, filter and detector values come from the drift
bench's own block runs at the end nearest the corner's temperature. The
following table gives the drift bench's figures in the fresh-clone CI run of
commit 2b0a554 (model).

| Corner | temperature_hold | Worst phase error (ps) | Least vint margin (mV) |
|---|---|---|---|
| tt | 1 | 480.8 | 158.5 |
| ss | 1 | 583.2 | 133.8 |
| ff | 1 | 423.6 | 181.9 |

The phase error scales with the ramp's rate (at ff, N = 16 from 125 °C, 424,
212 and 106 ps for ramps of 100, 200 and 400 us). The widest detector pulse,
602 ps at ff, stays under the wide threshold of 703 ps.

### 11.1 Transistor loop

The loop bench (benches/lock.py, run by `benches/model.py --loop`) first
searches the code for N = 32 with calring_ctrl in Icarus against the codes
that the search visits, measured on the oscillator bench's deck, and presets
vint where that band meets 800 MHz. Pre-runs of the joined transistor loop
with pump_en held low then correct vint by the band's slope, at most twice,
so the preset carries the loop's own clock load and converter inputs (DR17).

The whole loop's recorded length to its lock check is 1.44 to 1.51 us at
every corner, 45 to 48 minutes at the 1900 CPU s/us of CI, so the two-run
substitute stands in at every corner in CI. Its settling run keeps bias,
reference buffer, detector, pumps and converters as transistors
(benches/behav/core.spice) and replaces the ring and divider by a
phase-domain stand-in (benches/behav/osc_divider.spice) fitted at the corner
to two pre-runs, 8 MHz apart. The second run is on transistors alone. It
starts in lock at N = 32 with the divider 100 ps behind the reference, the
ratio pins are set to 31 half a divider cycle after the first compared edge,
and it ends ten reference cycles after the step edge (the divider edge that
ends the first cycle counted with 31). After that edge the divider leads by
1.25 ns a cycle at first, far beyond any static phase error, so the loop
must pull vint down. lock.locked is 1 when the settling run passes the lock
check, the transistor run counts 32 ring cycles before the step and 31 in
every cycle after it, and vint falls by at least 1 mV over the ten cycles.
A static error of 150 ps held for ten cycles moves vint by about 0.7 mV.
lock.power_mw is averaged over the divider cycle in lock before the step, at
800 MHz with both outputs at /1 into 200 fF and 100 fF. locked_run and
power_run print 1 for the whole loop and 2 for the substitute.

The same run gives lock.step_error_pct. The model of the same corner,
fitted to the block simulations of that bench run, steps from 32 to 31 on
the searched code. Its step is placed on the transistors' step edge, and the
ring frequency of each of the ten reference cycles after the edge is
compared. The figure is the RMS difference as a percentage of the RMS of the
transistors' deviation from 775 MHz over the same cycles.

Every run of the joined loop restarts the divider 4 ns after the ring's
kick (div_rst rising, as the sequencer restarts it before each window). The
state in which the operating point leaves the divider's flops otherwise
moved its first edge by 5 to 10 ns from one pre-run to the next at tt and
ss, and node guesses from an earlier operating point did not hold it.

The run on transistors needs no model, so it starts as soon as a corrected
vint is known, and the pre-run at that vint confirms the preset beside it.
Its timing (first compared divider edge, reference delay and detector
release) is predicted from the last pre-run, whose divider edges are scaled
by its ring frequency over 800 MHz about the ring's first edge. The run is
kept when the confirming pre-run is within 150 ppm (or is the third, which
is accepted as before) and places the first compared divider edge and the
starting lag within 20 ps of the prediction. A preset that still misses
stops the run and corrects again, and a prediction off by more than 20 ps
starts the run again on the confirming pre-run's own timing. The bench
prints which pre-run the timing came from and the edge and lag differences
(step_timing_prerun, step_timing_edge_ps, step_timing_lag_ps,
step_timing_kept, step_starts). The fit pre-run, the characterisation and the
settling run finish beside it at a lower scheduling priority (nice 10).

The search measures each code it visits with a window of 650 to 1150 MHz for
code 32, a ratio of 1.15 to 1.55 over 16 codes for the second code, and
then the codes measured so far, log-linear in the code, with 8 % margin
(16 % outside them). A miss is run again wider by the oscillator bench's own
rule. The means of vrefi, vring and the replica current over a run's window
interpolate both ends of the window. A sum over the samples inside read up
to two time steps low, 6 mV of vrefi or about 3600 ppm of preset on the
search's shorter windows.

The pre-runs last 60 ns and count the ring over the whole divider cycle that
ends there. Read on the 90 ns pre-runs of an earlier run, that cycle gives
the frequency within 68 ppm of the cycle ending at 90 ns at every corner,
inside the 150 ppm at which the preset stops correcting.

The following table gives the lock runs of the fresh-clone CI run of commit
259f5ee, which repeated those of 317f6f9 to the printed digits. The settling run is behavioural, the rest is schematic. At tt and ff
the run on transistors was kept on its predicted timing (first compared
divider edge -6.2 and +1.8 ps from the confirming pre-run). At ss the
prediction was off by one ring period (-1251.5 ps), because the restart fell
on another ring edge, and the run was started again on the confirming
pre-run's timing.

| Corner | Preset code, error | Settling run: settled, last ten errors, frequency error | Counts before, after the step | vint moved in ten cycles | Power | Locked |
|---|---|---|---|---|---|---|
| tt | 28, -148.0 ppm | 1.123 us, -63.8 ps, -27.7 ppm | 32, 31 | -11.57 mV | 5.67 mW | 1 |
| ss | 33, -43.9 ppm | 0.363 us, -126.9 ps, -9.1 ppm | 32, 31 | -11.23 mV | 5.23 mW | 1 |
| ff | 23, +33.8 ppm | 1.043 us, -45.3 ps, -11.6 ppm | 32, 31 | -12.15 mV | 6.22 mW | 1 |

The following table gives the N step on transistors against the model over
the ten reference cycles after the step edge, from the same runs (schematic
against the model).

| Corner | Step edge | Window | Lowest frequency, transistors | Lowest frequency, model | step_error_pct |
|---|---|---|---|---|---|
| tt | 0.1238 us | 0.401 us | 776.15 MHz | 776.10 MHz | 2.75 % |
| ss | 0.1253 us | 0.401 us | 777.42 MHz | 777.54 MHz | 2.60 % |
| ff | 0.1236 us | 0.401 us | 774.60 MHz | 774.65 MHz | 6.11 % |

At every corner the model's frequency falls 0.5 to 1.4 MHz ahead of the
transistors' in the first cycles after the step and meets it within about
0.3 MHz from the seventh cycle on (single runs before CI, on the cells
before DR29). The bench took 1546 to 1813 CPU s a corner in the CI run of
commit 259f5ee (pre-runs 328 to 425 s, characterisation 156 to 224 s,
settling run 196 to 209 s, run on transistors 712 to 903 s for 0.53 us, 1340
to 1705 CPU s/us), and 16 to 19 minutes of wall time.

The N step over the model's whole settling window (`make step`) runs until
the model last leaves 775 ± 2.5 MHz, about 1.4 to 1.5 us after the step, and
prints the figure over the whole window beside the figure over its first ten
cycles. On the present cells it gave 3.30 % at tt over a window of
1.441 us (36 reference cycles, commit 7edc384), against 3.48 % over the
first ten cycles, and 2.87 % at ss over 1.521 us (38 cycles, commit a6cbf65,
2281 CPU s for the 1.727 us run on transistors), against 2.60 % over the
first ten, and 5.68 % at ff over 1.281 us (32 cycles, commit 496f115, 2160
CPU s for 1.485 us), against 6.10 % over the first ten, schematic against
the model. On cells before the last changes to ico, v2i_i and pump_i it gave
1.57 % (tt), 2.07 % (ss) and 4.03 % (ff), with 1.44, 1.95 and 4.28 % over
the first ten cycles.

The whole loop was run once at tt outside CI on the extracted ico (`make
whole-loop` at commit 107bf1f, doc/runs/whole_loop_tt.txt). From code 33 and
a 2 ns phase error it settled under 300 ps at 0.323 us, and its last ten
errors, ten cycles past the settling edge, stayed within -296 ps at +12 ppm
and 5.98 mW (1649 CPU s for 1.175 us).

### 11.2 Crossings of the ranges

Each block testbench, and the osc, pump and model benches with the extracted
ico, was run once outside CI (`make crossings`, record doc/runs/crossings.txt,
on the cells of commit 67d7d49) at four crossings of the specification's
ranges: slow and cold (ss, -40 °C, 1.71 V), fast and hot at low supply (ff,
125 °C, 1.71 V), and each sign-off corner with the kit's resistors and
capacitors at the other corner (ss, 125 °C, 1.71 V with the low corner, and
ff, -40 °C, 1.89 V with the high corner). The first two keep the passives of
their transistor corner. The runs took 4.6 CPU hours.

Every block testbench (bias, refbuf, divider, outbuf, pfd, pump, v2i and the
ico's timer deck) ran to the end at all four with no FAIL line. The rows of
the three benches are given in the following table. The model figures at ss
with low passives are from a copy of the model bench whose ring sweep ends at
the highest current (below).

| Crossing | fmin (MHz) | fmax (MHz) | Overlap (%) | cal_misses | Static phase error (ps) | Spur (dBc) | Bandwidth (MHz) | Phase margin (°) | Lock time (us) | Jitter (ps) |
|---|---:|---:|---:|---:|---:|---:|---|---:|---:|---:|
| ss, -40 °C, 1.71 V | 95.0 | 1118 | 93.1 | 0 | 23.5 | -67.0 | 0.967 to 1.055 | 65.5 | 18.76 | 8.50 |
| ff, 125 °C, 1.71 V | 156.7 | 1392 | 94.8 | 0 | 78.1 | -55.9 | 0.948 to 1.006 | 62.9 | 18.20 | 11.20 |
| ss, 125 °C, 1.71 V, low passives | 246.1 | 1555 | 92.3 | 0 | 34.8 | -62.0 | 0.916 to 1.084 | 62.7 | 18.52 | 10.28 |
| ff, -40 °C, 1.89 V, high passives | 47.9 | 1068 | 95.5 | 0 | 24.2 | -74.2 | 1.065 to 1.143 | 65.2 | 18.96 | 8.83 |

Every row of section 11 that these benches give is met at all four. The
passives crossings move ib_ico far outside its ±10 % target, to 28.1 uA
(+44 %) at ss with low passives and 14.7 uA (-36 %) at ff with high passives,
because the bias offsets Rr's process spread with the Vgs of a PMOS of the
same corner (section 2). The ring's range absorbs it, and the search finds
every N of 16 to 32 at both. Two figures differ from the sign-off corners:

- At ss with low passives, code 63 reaches 1555 MHz, so N = 48 calibrates and
  the osc bench's n48_refused reads 0. At ff with high passives it reads 1.
- At ss with low passives, the model bench stops in its ring sweep, which runs
  to 1.15 times the highest current of the DAC and both converters (3.8 mA).
  There the ring runs at 1.93 GHz and clk swings only to 0.75 V. A copy of the
  bench with the sweep ending at the highest current gave the figures in the
  table (272 CPU s). The bench itself is unchanged, and the case stands in
  signoff/pending (crossings).

The pump testbench gives up to 190.5 ps of phase error for pump_i's net
charge at its lowest code at ff with high passives (128.5 ps at ff, 125 °C,
1.71 V), against up to 77 ps at the three sign-off corners (section 16). The pump bench's
static phase error in the loop stays at 24.2 and 78.1 ps there.

## 12 Control logic (calring_ctrl)

calring_ctrl holds the start-up sequencer, the band search and verify, the
lock and loss-of-lock detector, the loss-of-reference detector and the APB
register block. It runs in three clock domains. The sequencer, search and lock
detector run on ref_clk. A Gray-coded edge counter and the loss-of-reference
reads run on div_clk. The registers run on pclk (up to 100 MHz). core_en,
div_n and post_sel come straight from the registers, so the bias and the ring
start at the default code 32 as soon as CTRL.enable is set, with or without a
reference.

Every signal that crosses a domain goes through a two-flop synchroniser. The
edge count crosses in Gray code. The request number (pclk to ref_clk) and its
acknowledge (ref_clk to pclk) are two-bit Gray counters. BAND and COUNT cross
as a bundle qualified by a toggle that changes on the same ref_clk edge as the
data. The verify count crosses with a toggle of its own (section 12.1).
Generic synthesis in Yosys (rtl/synth.ys, `make synth`) gives 1014 cells and
215 flip-flops, with no latch and no multi-driven net.

### 12.1 Registers

The registers are 32 bits wide at byte offsets. Every register answers
pready = 1 at once. An access to any other offset answers pslverr = 1, reads
0 and changes nothing. A write to BAND, COUNT, ID or VCOUNT is ignored without
an error.

| Offset | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CTRL | R/W | 0x0 | bit 0 enable, bit 1 restart (reads 0), bits 3:2 post_sel (0 for /1, 1 for /2, 2 for /4) |
| 0x04 | DIVN | R/W | 32 | bits 5:0 n, 16 to 63 |
| 0x08 | STATUS | R, W1C | 0x0 | bit 0 lock, bit 1 cal_done, bit 2 cal_fail, bit 3 lor (sticky, write 1 to clear), bit 4 busy |
| 0x0C | BAND | R | 32 | bits 5:0 code at the end of the last window |
| 0x10 | COUNT | R | 0 | bits 7:0 count of the last window, saturating at 255 |
| 0x14 | ID | R | 0x43414C31 | constant |
| 0x18 | VCOUNT | R | 0 | bits 7:0 count of the last verify window, cleared by a calibration request |

A write of DIVN below 16 or with any bit above bit 5 set (64, 80 or
0xFFFFFFFF, for example), or of CTRL with post_sel = 3, is refused. It answers
pslverr = 1 and leaves every register unchanged. Every accepted write
of DIVN or CTRL is a calibration request. It sets busy and clears lock,
cal_done and cal_fail in STATUS, and it drops the lock and out_en outputs, on
the same pclk edge. They stay cleared until the ref_clk domain acknowledges
that request number, one ref_clk cycle after it has restarted the sequencer
and cleared its own status. The first read after a write therefore never
returns the status of the previous calibration. Up to three requests can be in
flight, and a fourth is merged into the third. With no reference, busy stays
set until the reference returns.

STATUS.lor is set while loss of reference is flagged and stays set until a 1
is written to bit 3 while the reference is present. BAND is captured on the
same ref_clk edge as cal_done, so a read of BAND that follows a read showing
cal_done returns the calibrated code.

COUNT is replaced by the first lock window 18 reference cycles (720 ns) after
cal_done, so the verify count must be read from VCOUNT. VCOUNT is loaded at
the end of every verify window, accepted or refused, including the verify of a
search that follows loss of lock. It is cleared by every accepted write of
DIVN or CTRL, so it reads 0 from that write until the next verify ends. Its ref_clk source is reset by presetn alone and cleared by the
request, not by loss of reference, and it crosses into pclk with a toggle of
its own. A reference stop therefore leaves VCOUNT unchanged until a new verify
ends. A verify count that reaches pclk while busy is set belongs to a
calibration that the request has replaced, and it is dropped.

### 12.2 Sequencer

The sequencer has the states below. It goes to OFF whenever CTRL.enable is
clear, and to BIAS on every calibration request while enabled.

| State | dac_code | int_preset | pump_en | out_en, lock | Leaves | To |
|---|---|---|---|---|---|---|
| OFF | 32 | 1 | 0 | 0 | enable set | BIAS |
| BIAS | 32 | 1 | 0 | 0 | after 25 cycles | SEARCH |
| SEARCH | trial code | 1 | 0 | 0 | after 6 steps | VERIFY |
| VERIFY | end code | 1 | 0 | 0 | verify count accepted, or refused | TRACK, FAIL |
| TRACK | end code | 0 | 1 | 0 | lock qualified, or 1024 cycles | LOCKED, FAIL |
| LOCKED | end code | 0 | 1 | 1 | loss of lock | SEARCH |
| FAIL | last code | 1 | 0 | 0 | request or loss of reference | BIAS, OFF |

cal_done is set on entry to TRACK and cleared by a request, by loss of lock,
by the TRACK time-out and by loss of reference. cal_fail is set on entry to
FAIL and cleared by a request or by loss of reference. int_preset and pump_en
change on the falling ref_clk edge after the state changes.

#### Search and verify

The search tries code 32 first and decides one bit a step, MSB first. Each
step sets the code, waits 6 settling cycles, restarts the divider (div_rst is
high for one cycle from the rising edge that opens the window) and counts
div_clk over 32 reference cycles. The count is the number of divider edges
between the falling edge after the restart and the rising edge that closes
the window, so it is floor(32·f_div/f_ref) less the restart latency of two
ring cycles, for any div_clk below twice ref_clk. A count of 32 or more means
too fast and clears the bit. The decision is taken 2 cycles after the window
closes, so each step takes 40 cycles. Verify counts the end code in the same
way over 64 cycles (72 cycles with settling and the read latency). From BIAS
to the verify decision takes 25 + 6 × 40 + 72 = 337 reference cycles
(13.5 µs), and 2 to 3 cycles more from the CTRL or DIVN write.

The 6 settling cycles are set by the gate-line kick of a code step. A step
from code 0 to 32, the entry to a new search from a low code, kicks gl by 6
to 10 mV, and with the bypass on the kick decays with a time constant of 3 to
5 reference cycles, longest at ss, 125 °C. The window's mean frequency must
stay within a quarter of a band step of the settled band, so that the end
code lies within 1.25 band steps below and 0.25 above the target, inside the
fine range that the verify keeps for drift. The following table gives the
largest error of the steps 0 to 32, 31 to 32 and 32 to 31 on the extracted
ico (`make ico-step-extracted`, benches/blocks/ico_step_tb.spice) against the
number of settling cycles. The runs at 2 and 4 cycles were made with the
bench's windows moved, before the change.

| Condition | 2 cycles | 4 cycles | 6 cycles |
|---|---|---|---|
| tt, 27 °C, 1.80 V | 0.310 | 0.167 | 0.089 |
| ss, -40 °C, 1.71 V | 0.253 | 0.130 | 0.066 |
| ss, 125 °C, 1.71 V | | 0.292 | 0.196 |
| ss, 125 °C, 1.89 V | | | 0.166 |
| ff, 125 °C, 1.89 V | | 0.173 | 0.113 |
| ff, -40 °C, 1.89 V | | 0.090 | 0.090 |

The first window after enable and the first window after loss of lock also
wait for vint to return to its preset. Enable opens the first window 33
reference cycles after core_en at the earliest (two for the synchroniser, 25
in BIAS and 6 in SEARCH), with int_preset high throughout. Loss of lock sets
code 32 on the edge that leaves LOCKED, closes the preset half a cycle later
and opens the window 6 cycles after the edge. The following table gives the
error of that window in band steps against the settled band of code 32 on
the extracted ico (`make ico-first-extracted`, benches/blocks/ico_first_tb.spice,
cells of commit fe34859), with vint at the integral pump's compliance ends
when lock is lost.

| Condition | After enable | From code 0, vint high | From code 63, vint low |
|---|---:|---:|---:|
| tt, 27 °C, 1.80 V | -3.20 | +5.06 | -5.36 |
| ss, -40 °C, 1.71 V | -5.74 | +7.72 | -7.07 |
| ss, 125 °C, 1.71 V | -2.89 | +4.17 | -5.68 |
| ff, 125 °C, 1.89 V | -0.17 | +2.04 | -2.07 |

Every figure but the enable window at ff, 125 °C is over the quarter band
step allowed, so the search can end several codes from the target. vint was
still 142 to 240 mV below vrefi when the first window opened after enable at
tt and ss. pump_i's preset switch nearly stops conducting as vint nears
vrefi, and closing it puts C_I on vrefi, whose excursion v2i_i's reference
filter holds for tens of microseconds (doc/design_review.rst, S5). This is
not fixed and stands in signoff/pending (first-window).

Window counts are summed from one reference cycle to the next and saturate at
255. A window counter that wraps would read a long window at a slow reference
as a small count, which reads as too slow and drives the search the wrong way.

Only the pinned end codes can miss the target, so only they are refused:

| End code | Verify count (of 64) | Result |
|---|---|---|
| 63 | under 62 | refused, cal_fail |
| 63 | 62 or more | accepted |
| 1 to 62 | any | accepted |
| 0 | under 255 | accepted |
| 0 | 255 (saturated) | refused, cal_fail |

The threshold at code 63 keeps the fine range for drift. The fine range of
code 63 is about ±9 % of f, and a code held across temperature and supply
drifts by about 4 % at code 63 (drift bench). A count of 62 of 64 accepts a
target at most 3.1 % above the centre of code 63, so calibration spends at
most 3.1 % and leaves at least 5.3 % of the 8.47 % least fine range measured
by the oscillator bench (ss, after the converter change), more than the 4 %
drift. At ss, 125 °C, 1.71 V the
centre of code 63 is 1147.0 MHz, so N = 48 (1200 MHz) counts 61 and is
refused, although the fine range would reach it. Code 0 has about ±60 % of
fine range, so a target below its centre (N = 16 at ff, 125 °C) is accepted.

#### Lock detector

On entry to TRACK the divider is restarted on the rising edge, and the pumps
and the vint preset are released on the following falling edge, so the next
reference edge is the first compared edge. The lock detector counts div_clk in
back-to-back 16-cycle windows read on the falling ref_clk edge, half a period
away from the divider edges of a locked loop, so a locked count never reads as
it changes. The first window runs from the falling edge of release to the
sixteenth falling edge after it. wide is synchronised by two ref_clk flops.

| Rule | Condition |
|---|---|
| Lock (TRACK to LOCKED) | 4 consecutive exact windows (count 16) and 64 consecutive reference cycles without wide |
| Loss of lock (LOCKED to SEARCH) | any window count other than 16, or 4 consecutive cycles with wide |
| Time-out (TRACK to FAIL) | 1024 reference cycles in TRACK without lock |

Lock can be set 67 reference cycles (2.7 µs) after cal_done at the earliest,
which the testbench checks for a clean start.
out_en and lock are set together and cleared together.

#### Loss of reference

A flag is set by every rising ref_clk edge. It is read from div_clk through a
two-flop synchroniser, and each read that finds it set clears it for one
div_clk cycle. Loss of reference is declared after eight empty reads in a row
and cleared by the first read that finds the flag. The flag, the reads and the
div_clk edge counter are reset by presetn alone, so they keep running through
the reset of the ref_clk domain and a returning reference is always seen. At
the fastest div_clk (100 MHz) at most 2 reads in a row were empty with a
25 MHz reference in the Icarus testbench, and at the slowest (3 MHz) none.
Loss is declared about 11 div_clk cycles after the last reference edge, the
eight empty reads and the synchroniser and flag latency (115 ns at 100 MHz and
3.59 µs at 3 MHz in the testbench).

Loss of reference resets the ref_clk domain asynchronously. lock, out_en,
pump_en, cal_done and cal_fail clear at once, int_preset is set and dac_code
returns to 32. The reset is released two ref_clk edges after the reference
returns, and the sequencer starts again at BIAS, so a returning reference
earns lock through a new search. div_rst is edge-triggered in the divider, and
a reference that stops while div_rst is high leaves the divider and the
detector running.

### 12.3 Verification

The control logic is checked by its own Icarus testbench (tests/rtl/calring_ctrl_tb.sv, `make rtl`, 14 cases with 0 failures), by generic synthesis in Yosys (`make synth`, no latch and no multi-driven net) and by the oscillator bench, which runs the search and verify of calring_ctrl against the schematic band table of each of its twelve conditions. At the four ss conditions every N of 16 to 32 calibrated, and N = 48 was refused at ss, 125 °C, 1.71 V with a verify count of 61 (`signoff sim -j 1 signoff/calring.toml osc --corner ss`, one condition a run, schematic).

### 12.4 Placement and routing

calring_ctrl is placed and routed on sky130hd by the stock OpenROAD flow
scripts (flow/config.mk), started by flow/flow.py through `make flow` or as
the flow bench of signoff/calring.toml. Yosys reads the SystemVerilog with
its built-in read_slang front end. The flow repairs timing at a slow corner
(ss, 100 °C, 1.60 V) and a fast corner (ff, −40 °C, 1.95 V) together, with
setup and hold margins of 0.2 ns and 0.15 ns. Repair after the clock tree
waits until the SDC has been read again with propagated clocks
(flow/post_cts.tcl).

The constraints (flow/calring_ctrl.sdc) give the clocks below. They form
three asynchronous groups, and a 0.2 ns setup and 0.05 ns hold uncertainty is
applied to each.

| Clock | Period | Source |
|---|---|---|
| ref_clk | 40 ns | 25 MHz reference |
| div_clk | 10 ns | top band divided by 16 at ff |
| pclk | 10 ns | APB at 100 MHz |

Every port is driven by a buf_4 and every output carries 20 fF. The port
budgets are listed in the following table, with a minimum of 0 ns on each.

| Ports | Clock | Delay outside the block |
|---|---|---|
| presetn, psel, penable, pwrite, paddr, pwdata | pclk | 3.0 ns (30 %) |
| prdata, pready, pslverr | pclk | 3.0 ns (30 %) |
| core_en, div_n, post_sel | pclk | 3.0 ns (30 %) |
| dac_code, div_rst, int_preset, pump_en, lock, out_en | ref_clk | 8.0 ns (20 %) |
| wide | ref_clk | 0 ns |

Every crossing ends on the first flop of a synchroniser or on BAND, COUNT or
VCOUNT, whose data is held while its toggle crosses. Each one is bounded to
5 ns, half the fastest period, without clock latency and without a hold
check, so that no Gray-coded bus has two bits in flight. The same bound
applies from busy to the lock and out_en ports. The ref_clk reset chains are
not timed, because they release through their own two stages. Nor is the
release of presetn into div_clk, because presetn also clears CTRL.enable, so
the ring and div_clk are stopped when it is released.

Each corner is timed alone in OpenROAD on the routed database
(6_final.odb), with parasitics extracted by OpenRCX from the kit's rules
(maximum at slow, minimum at fast) and derates of 0.95 early and 1.05 late.
The results below are from the extracted layout, in the flow bench of the
fresh-clone CI run of commit 2b0a554 (742 CPU s with 2 threads).

| Figure | Value | Limit |
|---|---|---|
| Violations after detailed routing | 0 | 0 |
| Worst setup slack, slow | 0.744 ns | ≥ 0 ns |
| Worst hold slack, slow | 0.191 ns | ≥ 0 ns |
| Worst setup slack, fast | 2.755 ns | ≥ 0 ns |
| Worst hold slack, fast | 0.077 ns | ≥ 0 ns |
| Logic cells (fill and tap cells excluded) | 1126 | |
| Cell area | 12,622 µm² | |
| Die | 163.84 × 163.84 µm (26,842 µm²) | |
| Logic power at 25 MHz, tt | 0.454 mW | |

The logic power is an estimate from the typical library (25 °C, 1.80 V) and
the nominal extraction, with all three clocks at 25 MHz (div_clk in lock at
N = 32, pclk at the reference rate) and an activity of 0.1 on every input.
The clock tree takes 45 % of it. It is not part of the analog power of
section 11 (lock.power_mw).

## 13 Bring-up code


The bring-up code (sw/calring.h, sw/calring.c) is plain C99 with no library
calls. It reaches the registers only through two functions that the caller
gives, so the same code runs on a processor and under the logic bench. Each
access returns 0 when the slave answers without error and nonzero when it
answers pslverr, so a refused write is seen at once. Every wait polls STATUS a
bounded number of times (CALRING_POLL_LIMIT, 8192 reads by default, set per
device in poll_limit) and never measures time. One STATUS read takes at least
two bus clocks, so the default bound spans at least 164 us at a 100 MHz pclk,
past the 30 us lock time and the 41 us track time-out. A slower bus or a
faster processor needs no change, because the bound counts bus reads.

The library is built by `make sw` into build/sw/libcalring.so with
`gcc -O2 -Wall -Wextra -Werror -std=c99 -fPIC -shared`.

### 13.1 Functions

The functions below make up the interface. Each returns one of the codes of
section 13.3.

| Function | Action |
|---|---|
| calring_init(device, read32, write32, context) | Binds the bus functions and sets the default poll limit |
| calring_check_id(device) | Reads ID and compares it with 0x43414C31 |
| calring_power_up(device, n, post) | Checks ID and arguments, writes DIVN, clears a left-over lor, sets CTRL.enable and post_sel, then waits for lock |
| calring_wait_lock(device) | Polls STATUS until lock, cal_fail or lor, or the poll limit |
| calring_set_ratio(device, n, post) | Writes CTRL if post_sel changes, then DIVN, then waits for lock |
| calring_restart(device) | Sets CTRL.restart and waits for lock |
| calring_check_reference(device) | Reports lor |
| calring_clear_reference(device) | Writes 1 to STATUS.lor and reports whether it stays clear |
| calring_read_status, calring_read_band, calring_read_count | Read STATUS, BAND (code 0 to 63) and COUNT |
| calring_read_verify_count(device, count) | Reads VCOUNT, the verify count of the last calibration (0 to 255) |
| calring_power_down(device) | Clears CTRL.enable |
| calring_error_name(result) | Text of a result code |

After each call device.polls holds the number of STATUS reads of the last wait
and device.status the last STATUS word read.

### 13.2 Sequences

Power-up writes DIVN first, so that the enable starts the search on the
requested ratio, then clears lor, then writes CTRL with enable and post_sel.
The wait reads STATUS in this order of precedence:

1. lor set ends the wait with CALRING_ERR_NO_REFERENCE. It is checked first
   because a missing reference never acknowledges a request, and busy would
   then stay set for good.
2. busy set means that the request is not yet acknowledged, and the other bits
   are not read.
3. cal_fail set ends the wait with CALRING_ERR_CAL_FAILED.
4. lock set ends the wait with CALRING_OK.

After the wait, calring_read_verify_count returns the verify count of the
calibration, whether it was accepted or refused. It reads VCOUNT, which holds
the count at any pclk until the next request, because COUNT holds a lock
window by the time lock is reported.

A new ratio is programmed with calring_set_ratio while enabled. Every accepted
CTRL or DIVN write sets busy and clears lock, cal_done and cal_fail at once,
so the first STATUS read after the write never returns the old result. After
a loss of reference the caller restores the reference, calls
calring_clear_reference and then calring_wait_lock, and lock returns only
after a fresh calibration.

### 13.3 Result codes

The following codes are returned. Arguments are checked before any access,
so CALRING_ERR_ARGUMENT leaves the registers untouched.

| Code | Value | Meaning |
|---|---|---|
| CALRING_OK | 0 | Done, or locked |
| CALRING_ERR_ARGUMENT | -1 | N outside 16 to 63, post_sel of 3, a null device, or a ratio change while disabled |
| CALRING_ERR_ID | -2 | ID is not 0x43414C31 |
| CALRING_ERR_BUS | -3 | The slave answered pslverr (a refused write) |
| CALRING_ERR_LOCK_TIMEOUT | -4 | No lock, failure or loss of reference within the poll limit |
| CALRING_ERR_CAL_FAILED | -5 | STATUS.cal_fail with lock and cal_done clear |
| CALRING_ERR_NO_REFERENCE | -6 | STATUS.lor |

tests/test_sw.py checks each code against a scripted register file, the exact
poll count of a timeout, and that a wrong ID or a bad argument writes nothing.

## 14 Loop model

The model is an event-driven description of the calring loop at one corner.
Its state moves from one edge to the next: reference rising edges, divider
edges, detector resets, vint reaching a compliance limit and control
changes. Between two edges the pump currents are constant, so every
analog quantity has a closed form and one step of the model is one edge.

| Quantity | Between edges |
|---|---|
| vprop - vrefp | x_p(t) = R_P·i_p + (x_p(0) - R_P·i_p)·exp(-t/(R_P·C_r)) |
| vint - vrefi | x_i(t) = x_i(0) + i_i·t/C_I, held at vint_min or vint_max, or at vint_preset while int_preset is set |
| v2i_p output | first-order lag (pole_p) of the large-signal table at x_p, with the secant slope between x_p(0) and its asymptote |
| v2i_i output | first-order lag (pole_i) of the large-signal table at x_i |
| ring frequency | f(I_c(code) + I_prop + I_int) from the ring table, log-log, linearised in the converter currents over the step |
| ring phase | the integral of the frequency, closed form; divider edges are found on it by a bracketed Newton search |

The detector is a tri-state PFD. A reference rising edge sets up and a
divider rising edge sets dn; once both are set they are cleared
pfd_reset_width later, and edges that arrive during the reset are lost. Up
alone drives +I_P into vprop and +I_I into C_I, dn alone the negative
currents, and both together nothing. The phase error of each comparison is
the divider edge minus the reference edge, positive when the divider lags.
The wide level is that of the lock-window flop in the pfd cell. At the end of
every pulse it is set when the pulse (first edge to the end of the reset)
lasted longer than wide_threshold and cleared when it did not, and it is
cleared while the detector is off. The detector and both pumps run
only while core_en and pump_en are set.

The divider counts ring rising edges. After a restart (a rising edge of
div_rst) div_clk is pulled low at once, and its first rising edge is ring
edge N + divider_latency, then one every N edges; it is high for N // 2 ring
cycles. A new N is taken at the next divider cycle boundary, or at once by a
restart. With the divider restarted on the window's opening reference edge,
a window of W reference cycles therefore counts floor((E - divider_latency)/N)
edges, where E is the number of ring edges in the window. That equals
floor(W·f_div/f_ref) unless the fractional part of W·f_div/f_ref is under
about (divider_latency + 1)/N, when it may read one lower. calring_ctrl.sv,
as read, counts the same window (from the restart to the reference edge W
cycles later), and the tests check the model's count against the formula,
not against the RTL.

When core_en rises, the ring starts at a seeded random phase and the divider
at a seeded random count, both drawn from the `seed` given to `Loop`. A
restart made while the ring is off is kept for the start. With core_en low
the ring and div_clk stop and vint holds.

### 14.1 Parameters

The parameters of one corner are listed below. benches/characterise.py
fills them from block simulations of the same corner. The JSON form is for
run folders, not for committed parameter files; loading refuses a missing,
unknown or non-finite field.

| Field | Unit | Meaning |
|---|---|---|
| label | | corner and run |
| f_ref | Hz | reference frequency |
| ring_current, ring_frequency | A, Hz | ring frequency against its supply current (K_ico and γ follow from it) |
| centre_current | A | DAC current for each code 0 to 63 (`centre_currents(minimum, bits)` builds it from the unit and bit currents) |
| pump_p_current, pump_i_current | A | pump currents for each code |
| prop_offset, prop_current | V, A | v2i_p output current against vprop - vrefp |
| int_offset, int_current | V, A | v2i_i output current against vint - vrefi, spanning the vint limits |
| g_p, g_i | S | converter small-signal gains |
| pole_p, pole_i | Hz | converter output poles |
| r_p, c_r, c_i | Ω, F, F | R_P, ripple capacitor, C_I |
| vrefp, vrefi, vint_preset, vint_min, vint_max | V | references, preset and the integral pump's compliance |
| pfd_reset_width, wide_threshold | s | detector reset width and the wide threshold |
| divider_latency | ring cycles | added before the first divider edge after a restart |
| ring_noise_1mhz, ring_flicker_corner | dBc/Hz, Hz | the ring's own L(1 MHz) at 800 MHz and its 1/f³ corner |
| noise | | simulated sources: name, injection point, unit, frequencies, one-sided PSD |

The band table (`band_table(vint_offset)`) gives the ring frequency of every
code with vprop at vrefp. `vint_offset_for(code, f)` gives the vint offset at
which a code runs at f, and `place_in_lock` uses it.

### 14.2 Driving the model from a testbench

A bench that runs the RTL gives the model its reference rising edges and its
control changes with their times, and receives div_clk edges and wide
changes.

| Call | Effect |
|---|---|
| `Loop(parameters, seed, time)` | loop at rest: core_en 0, code 32, n 32, int_preset 1, pump_en 0 |
| `set_controls(time, core_en=, code=, n=, int_preset=, pump_en=)` | queues a change; None leaves a control as it is |
| `restart_divider(time)` | queues a div_rst rising edge |
| `advance(until, reference_edges)` | runs to until and returns the `Event` list (div_clk, wide) in (time, until] |
| `place_in_lock(time, code, n)` | sets a locked state with a divider edge at time |
| `state()`, `frequency()`, `comparisons()`, `copy()` | present state, ring frequency, phase errors, an independent copy |

Changes must be given in time order and never before the model's time.
At equal times the model's own edges come first, then the reference edge,
then queued changes. Events returned are final, so a bench advances no
further than the next edge at which the RTL may change a control.

### 14.3 Linear loop

The linear loop is

L(s) = (K_ico/N)·[I_P·R_P·G_p/((1 + s/ω_r)(1 + s/ω_p)) + I_I·G_i/(s·C_I·(1 + s/ω_i))]/s · exp(-s·T_ref/2)

with ω_r = 1/(R_P·C_r), K_ico the slope of the ring table at the lock point,
and I_P, I_I the pump currents of the code. For each N of 16 to 32 the code
is the one that the model's own search chooses (`locktime.calibrate`), and
the lock point is where that band meets N·f_ref. The closed-loop -3 dB
bandwidth is taken on |L/(1+L)| above its peak, the crossover where |L|
falls through 1, and the phase margin there with the phase unwrapped from
10 kHz.

The known answers of the routine are listed below.

| Case | Expected | Routine |
|---|---|---|
| ideal type II, ζ = 1 | 2.482·ω_n | 2.4824·ω_n |
| ideal type II, ζ = 0.707 | 2.058·ω_n | within 1e-4 |
| crossover 0.45 MHz, zero 0.15 MHz, ripple pole 6 MHz, T_ref/2 delay | 0.68 MHz, 64° | 0.648 MHz, 64.0°, 1.83 dB |
| crossover 0.6 MHz, same loop | 0.90 MHz, 66° | 0.877 MHz, 65.9°, 1.48 dB |
| crossover 0.9 MHz, same loop | 1.42 MHz, 65° | 1.412 MHz, 65.5°, 1.10 dB |

The architecture's bandwidths are 1 to 5 % above what this routine gives for
the stated zero, ripple pole and delay. The phase margins and peaking agree.

### 14.4 Lock time

`locktime` runs a Python copy of the sequencer on the event model, with
reference edges at k/f_ref from reset. Each step of the search takes 6
settling cycles, a window of 32 cycles from the divider restart on the
opening edge and 2 cycles for the synchronised count, as in calring_ctrl.sv,
so one step is 40 cycles and the verify 72. TRACK restarts the divider on the
verify's decision edge and releases int_preset and pump_en on the falling
edge that follows. Lock windows of 16 cycles run between falling edges; the
lock bit is set after 4 exact windows and 64 cycles without wide (read
through a two-stage synchroniser). An inexact window or 4 wide cycles in a
row after lock restarts the search, and 1024 cycles in TRACK without lock end
in FAIL. The verify refuses code 63 with a count under 62 of 64 and code 0
with a saturated count (255).

The lock time is the later of the lock bit and the first compared reference
edge from which every phase error stays under 300 ps, and it must then hold
for 128 more cycles. `lock_times` returns each N's result, the worst N and
its time, and the N that failed to calibrate or lock, which count as the
worst.

### 14.5 Jitter estimate

ngspice devices are silent in transient, so the model's edges carry no
random jitter. The jitter is an estimate: each simulated noise source (.noise
at the cycle's bias points, the ring from its impulse sensitivity) is taken
through its own linear transfer to the output phase, and the output L(f) of
every source is integrated from 10 kHz to 12.5 MHz at N·f_ref. Sources are
taken as uncorrelated.

The transfers by injection point are listed below, with E = 1/(1+L),
H = L/(1+L) and the oscillator 2π·K_ico/s.

| Point | Unit | Transfer to the output phase |
|---|---|---|
| ring | dBc/Hz | E |
| ring_node (DAC, its reference, bias output, converters) | A²/Hz | 2π·K_ico/s · E |
| vprop | V²/Hz | G_p/(1 + s/ω_p) · 2π·K_ico/s · E |
| vint | V²/Hz | G_i/(1 + s/ω_i) · 2π·K_ico/s · E |
| pump_p | A²/Hz | R_P/(1 + s·R_P·C_r) · G_p/(1 + s/ω_p) · 2π·K_ico/s · E |
| pump_i | A²/Hz | 1/(s·C_I) · G_i/(1 + s/ω_i) · 2π·K_ico/s · E |
| reference (reference buffer and detector) | dBc/Hz at f_ref | N·H |

The ring's own noise is L(1 MHz) with a 1/f² slope and a 1/f³ slope below
ring_flicker_corner, scaled by 20·log10(f0/800 MHz), unless a source at
point ring replaces it. Every source must cover the integration band. L(f)
is integrated exactly as a power law between grid points, and
σ_t = sqrt(2∫L df)/(2π·f0). A flat -100 dBc/Hz gives 9.94 ps at 800 MHz. `plot_phase_noise` draws the output L(f) of every source with the
total (doc/plots/phase_noise.png is drawn by the model bench).

### 14.6 What the model leaves out

The model has no pump up/down mismatch, charge injection, C_I leakage or
detector asymmetry, so it gives no static phase error. It has no noise in the
time domain, no DAC settling after a code change, no bias start-up (the ring
runs at its code as soon as core_en rises), no return of vint to its preset
through pump_i's switch (vint is set to the preset at once), no dependence of the DAC current
on the ring's supply node, and no supply or temperature drift within a run.
The converter tables are read at one ring-node voltage. The lock-window flop
is reduced to its threshold, and a pulse that never ends leaves wide as it was.

### 14.7 Characterisation

benches/characterise.py fills every field of LoopParameters (calring/model.py)
at one corner from a short set of block simulations through the corner's
header and the cells of $SIGNOFF_NETLIST, with cells/divider.spice included
for the divider. benches/model.py runs it as the model bench (model) and
prints the model's figures. Every figure below is from the model, fitted to
schematic block simulations (transistors with junction areas and estimated
wire loads), not to an extracted layout.

The decks run through a scheduler that writes each deck once the decks it
needs have ended, one ngspice thread a process. The model bench runs three
processes side by side and the lock and logic benches two. In the model
bench the noise runs start as soon as the band table gives their code, and
the detector, divider and filter decks run beside them. The model bench runs
at a lower scheduling priority (nice 10) than the lock bench, whose run on
transistors is the longest chain in CI. The bias
cell is simulated once under its loads, and its references and bias currents
then feed the other DC decks from bench sources. With the bias, the pumps
and the converters in one deck, every point of a DC sweep fell back to gmin
stepping (4770 times in one deck, 9.5 minutes), while each alone sweeps in
seconds.

The blocks are characterised as follows.

| Quantity | Deck | Method |
|---|---|---|
| vrefp, vrefi, bias currents | bias | operating point of the bias cell loaded by the ico and both converters |
| Ring f and running vring against its supply current | ring | 11 transients of the ico with its DAC off (diode node at vdd), fed by a bench current source at vring, 40 fF clock load, logarithmic currents from 0.85 times the lowest to 1.15 times the highest current of codes 0 to 63 with the converters' swing; each run lasts 20 periods of a guessed frequency at 62.5 steps a guessed period (16 cycles at 50 steps a cycle or more for a ring within 0.85 to 1.19 of the guess); frequency over the last 8 cycles after at least 6, period spread under 10 %, else rerun twice as long (3 passes at most); each pass runs its points in one deck a process |
| Ring DC current at a held vring | ring_dc | DC sweep of vring, ico with its DAC off |
| DAC minimum and bit currents | dac | DC sweep of the held vring from 0.5 to 1.6 V at code 0 and at each one-bit code, the ring's own DC current taken off |
| Pump replica currents | dac | DC sweep of the held replica outputs, code 0 and each bit |
| Pump up and down currents for each code | pump | pumps fed by a bench current into their inputs, vprop and vint held at their references; each code's replica current is solved against the pump input voltage |
| vint limits | comply | integral pump against vint (up, then down) at 15 uA input; the limit is where the current falls to half its value at vrefi |
| Converter tables | converter_i, converter_p | DC sweeps of the input offset (v2i_i over the whole vint range in converter_i, v2i_p over +-0.45 V in converter_p) at held outputs of 0.5 to 1.6 V |
| Converter gain and output pole | converter_p | .ac of the output current at held outputs of 0.8 to 1.4 V, read at the vring where the ring runs at 800 MHz |
| R_P, C_r, C_I | filter | .ac admittance of vprop and vint with both pumps idle and both converter inputs attached; R_P from the real part at 1 kHz, C_r from the imaginary part at 1 MHz, C_I at 100 kHz |
| Detector reset width and wide threshold | pfd | transient of the pfd loaded by both pumps, clocks through 200 ohm with 100 ps edges at a 5 ns period: 3 cycles with coincident edges, then the divider lagging by 0.40 to 1.60 ns in 50 ps steps; wide read 1 ns before each next reference edge |
| Divider restart latency | divider_30, divider_70 | N = 16 at 800 MHz, restart at 0.3 and 0.7 of a ring period, 3 ring periods after the start; the 0.3 run also checks the ratio on the second output edge |
| Noise sources, ring L(1 MHz) | noise | benches/noise.py at the code the search picks for N = 32 |

The noise runs of benches/noise.py are described by the following table.

| Quantity | Deck | Method |
|---|---|---|
| Free-running cycle, period and mean vring | noise_cycle | ico with its bias cell at the code the search picks for N = 32, read after 6 cycles of the band table's frequency, 200 steps a cycle at 1.25 times that frequency |
| Ring impulse sensitivity | noise_kicks | two equal rings, 20 triangular kicks of 2 fC into one node of the second, 2.05 cycles apart after 5 warm cycles, so that each kick falls 1/20 of a cycle later than the one before; the shift is read on the second rising edge after each kick, because the first carries up to 12 % less |
| Ring node noise | noise_node_0, noise_node_1 | .noise of the current into the held ring nodes at the 20 kick phases (even and odd kicks in two decks), read at 10 kHz (flicker) and 100 MHz (white) |
| DAC, bias, converters and R_P | noise_sources | .noise from 10 kHz to 100 MHz, 10 points a decade, with vring held at its mean and both pumps idle |
| Pumps | noise_pumps | .noise of both pumps switched on with their outputs held at the references, times the duty of the detector's reset width |

Against the earlier, longer characterisation (16 ring currents, 8 ns pfd
period, 41 node frequencies, one joined noise deck, kicks 3 cycles apart),
the model bench's figures moved by at most 1.06 % at tt and ss (bw_min at
ss, 0.904 to 0.894 MHz), and the CPU time of characterise(noise=False) fell
by 42 % and that of the noise runs by 34 % (tt, runs of both forms one after
the other on a shared machine). The bandwidth figures move with the ring
table's grid alone by up to 1.6 % (DR30).

The band of each code is the point where the DAC's current at vring, plus
both converters' output at vring, meets the running ring's current and
vring. The centre current of a code is the DAC current at that point with
vprop and vint at their references. The converter tables of the parameters
are read at the vring of 800 MHz. The vint preset is vrefi, because the
preset switch of pump_i joins vint to vrefi.

### 14.8 Fast band table against the oscillator bench

The fast band table (the same operating points at vint - vrefi = -0.35, 0
and +0.35 V) was compared at tt, 27 C, 1.80 V with the oscillator bench's
192-transient band table (benches/osc.py run with the tt header at 27 C and
1.80 V). Both tables are from the present cells.

The fast band table of this comparison came from a copy of the project with
the planted C_I fault. The band table is a DC result, in which vint is held
by a source, so C_I does not enter it.
The following table gives the difference of the fast table from the
oscillator bench's, in % of the oscillator bench's frequency, over codes 0
to 63.

| Fine setting | Largest difference | At code | Mean | RMS |
|---|---|---|---|---|
| vrefi - 0.35 V | 0.39 % | 0 | +0.09 % | 0.16 % |
| vrefi | 0.30 % | 62 | -0.05 % | 0.15 % |
| vrefi + 0.35 V | 0.61 % | 62 | -0.20 % | 0.28 % |

The band search in Icarus (benches/search.py)
ends on the same code with either table for N = 16, 20, 24, 28 and 32
(code 28 for N = 32). The vint preset that the fast table gives for code 28
(vrefi + 17.2 mV) puts the oscillator bench's band at 800.25 MHz, 310 ppm
from the target, against 0.35 % of preset error that led to the slow
settling at ss (DR17).

The fast table cost about 250 CPU seconds a corner with every other
quantity of the parameters before the characterisation was shortened, against about 270 s for the 192 transients of
the oscillator bench at one temperature and supply on this machine (7 minutes
a corner in CI).

At ss, -40 °C the fast table reads lower than the oscillator bench's, by up
to 0.94 % (rms 1.06 %) over the codes that the drift rows judge and 2.3 % at
codes 58 to 62, while at 125 °C it agrees within 0.36 %. The drift bench
takes both of its tables from the fast characterisation, and at ss its hold
margins came out 0.52 and 0.40 points below those of the oscillator bench's
tables, which is the smaller and safer figure. The cause of the cold offset
has not been found.

### 14.9 Figures at the corners


The model bench figures below are from the fresh-clone CI run of commit
ef1788e. Every figure is from the model.

The following table gives the model's figures. Bandwidth and phase margin
are the worst over N = 16 to 32, each N on the code that the model's search
gives it. Jitter is at N = 32 (800 MHz), integrated from 10 kHz to 12.5 MHz.
It is an estimate: ngspice devices are silent in transient, so each source
is its simulated noise (benches/noise.py) taken through its linear transfer
to the output. The jitter shares are each source alone. The pumps' share
holds both pumps and R_P.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bw_min_mhz | at least 0.4 | 0.973 (N = 28) | 0.894 (N = 32) | 1.072 (N = 32) |
| bw_max_mhz | at most 1.6 | 1.060 (N = 21) | 0.972 (N = 16) | 1.168 (N = 16) |
| pm_min_deg | at least 50 | 64.7 (N = 21) | 65.7 (N = 16) | 62.8 (N = 32) |
| Crossover, MHz | | 0.641 to 0.689 | 0.588 to 0.630 | 0.701 to 0.756 |
| jitter_ps | at most 15 (12 stretch) | 10.34 | 10.36 | 10.70 |
| lock_time_us | at most 30 | 17.68 (N = 16) | 17.88 (N = 19) | 17.08 (N = 18) |
| Ring L(1 MHz) at 800 MHz, dBc/Hz | | -101.4 | -101.3 | -101.0 |
| Jitter share, ring, ps | | 4.36 | 4.55 | 4.59 |
| Jitter share, centre DAC, ps | | 5.17 | 5.16 | 5.17 |
| Jitter share, bias, ps | | 1.18 | 1.28 | 1.22 |
| Jitter share, v2i_p, ps | | 4.24 | 4.14 | 4.51 |
| Jitter share, v2i_i, ps | | 5.98 | 5.91 | 6.23 |
| Jitter share, pumps and R_P, ps | | 2.44 | 2.48 | 2.46 |
| CPU time of the bench, s | | 344 | 302 | 379 |

The CPU time includes the noise runs of benches/noise.py (148 to 164 s) and
the characterisation (152 to 212 s), on 8 cores loaded by the other runs of
CI.

Every row is met at every corner, including the jitter stretch row of 12 ps.
The largest jitter shares are the integral converter and the centre DAC.

A tt run before the characterisation was shortened measured R_P = 20.0 kohm,
C_r = 1.59 pF (the 1.2 pF MIM with both
converter and pump parasitics at vprop), C_I = 20.3 pF, G_p = 0.301 mS,
G_i = 0.703 mS, output poles of 93 MHz (v2i_p) and 32 MHz (v2i_i), a detector
reset width of 221 ps, a wide threshold of 0.95 ns, a divider restart latency
of 2 ring cycles, vrefp = vrefi = 1.080 V, and vint limits of 0.06 and 1.73 V
(the integral pump keeps half its current to within 70 mV of either rail).

## 15 Area

The drawn ico and the placed and routed logic are the only parts with a
layout. Their areas are listed in the following table, with the ico from
its drawing (section 7.5, `make layout`) and the logic from the
flow bench of the fresh-clone CI run of commit 2b0a554 (section 12.4).

| Block | Outline (um) | Area (um2) |
|---|---|---:|
| ico (ring, DAC, gate-line filter, front ends) | 223.1 x 181.5 | 40,475 |
| calring_ctrl, die at 40 % utilisation | 163.84 x 163.84 | 26,842 |
| calring_ctrl, standard cells alone | | 12,622 |

The other blocks are schematics and have no drawn area. Their MIM
capacitors, read from the cells' netlists, take 25,471 um2 of plate: bias
8,946, pump_i 10,001 (the integral capacitor alone 9,880), v2i_i 5,684 and
pump_p 839. These plates sit on metal 3 and 4 and can cover the blocks'
devices.

## 16 Open limits of the first cut

The following figures of the first cut are missed or marginal.

- The bias draws 2.2 uA with en low at ff, 125 °C, 1.89 V, and the v2i_i
  output leaks 1.3 uA there. The rise comes with the low-threshold devices
  of the ib_ico loop, and the device that carries it has not been found.
- ib_ico spans -10.4 % to +9.4 % of 20 uA over the oscillator's twelve
  combinations, at the edge of its ±10 % target. The residual is mostly
  process, carried in by the core's PTAT share. With the resistors at the
  corner opposite to the transistors it moves by +44 % and -36 %
  (section 11.2).
- G_p (0.235 to 0.371 mS) and G_i (0.561 to 0.880 mS) miss their ±20 %
  windows by 2 to 6 points at the resistor corners. Both follow 1/Rdeg on
  purpose, because that is what holds R_P·G_p within ±3 %.
- The DAC span I_c(63)/I_c(0) is 4.74 to 4.96, under the 5 to 7 aimed for and
  lowest at ff, 125 °C. It still meets the architecture's minimum of 4, and
  the 94 % band overlap shows the span is ample for the search.
- The highest top band is 1581 MHz (ff, -40 °C, 1.89 V), within 2 % of the
  1.6 GHz that the divider is sized for, so fmax margin cannot be raised by
  the DAC alone.
- The ring runs at L = 0.15 um rather than the 2 x Lmin of the architecture.
  At 0.2 and 0.3 um the top band at ss, -40 °C fell by 20 % or more and vring
  reached 1.4 V, where the DAC leaves saturation at 1.71 V.
- The net charge of pump_i at the lowest code is worth up to 77 ps of static
  phase error (ff, -40 °C, vint at vref - 0.35 V), more than the 50 ps that
  the architecture gives to pump mismatch and charge injection together.
  With device mismatch the pump bench's 60 fixed-seed samples give up to
  101.2 ps (ss), after the change of pump_i's NMOS switches (DR29).
- The up/down mismatch of pump_i reaches 4.4 % at ss, 125 °C, 1.71 V with vint
  at vref + 0.35 V at the highest code, against a 5 % target, because the PMOS
  source and its cascode have only 0.46 V there.
- I_P is 3 to 5 % and I_I 5 to 9 % under their nominal ratios at the highest
  code, so the loop model must take both from the pump bench.
- The converters take 0.85 mW at tt, above the 0.8 mW aimed for. With the
  pumps (0.2 to 0.55 mW at 800 MHz, and 0.46 mW for pump_p alone at the
  highest code) the share is 1.05 to 1.4 mW, over the 1 mW of the power budget
  in the architecture and within the 2 mW of the calring design review,
  section 3 (CR6). Most of the converter power is the class-A output of
  v2i_i, which must carry ±0.25 mA.
- The converters' noise was cut 2.6 times (v2i_i) and 2.1 times (v2i_p), short
  of the threefold cut aimed for. With the DAC's gate-line filter the model
  bench gives 10.3 to 10.7 ps of jitter, within the 15 ps limit and the 12 ps
  stretch row, and v2i_i (6.0 ps) and the DAC (5.2 ps) are its largest shares.
- The pump and detector power come from a short deck that is not in the
  repository.
- An enable edge that arrives exactly at a rising clock edge can leave an
  outbuf latch metastable, and an N change during the divider's output pulse
  can give one output period of a mixed ratio. The divider state is lost when
  core_en stops the ring, and the next rst restarts it cleanly.
