# calring analog core datasheet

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
stays near 6 over process.

### 1.3 Figures

Every figure in this datasheet is from the schematic, with junction areas and
estimated wire loads. None is from an extracted layout or from the model.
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
| Output inverters | N 0.42, 1.0, 2.0 with P twice N | 85 to 120 ps output edges into 30 fF |

### 3.3 Measured figures

The buffer was driven from 50 ohm with 1 ns edges into 30 fF, and its
thresholds were taken from a 100 ns ramp. These figures come from short decks
(quick_ref.sh and hyst.sh) run outside the block testbenches. The decks are
not in the repository, so the figures cannot be rerun with `make blocks`.

| Combination | Threshold up (V) | Threshold down (V) | Delay rise, fall (ps) | Output rise (ps) | Power (uW) |
|---|---:|---:|---|---:|---:|
| tt, 27 °C, 1.8 V | 1.21 | 0.68 | 493, 485 | 101 | 5.5 |
| ss, 125 °C, 1.71 V | 1.16 | 0.71 | 574, 533 | 119 | 4.8 |
| ff, -40 °C, 1.89 V | 1.28 | 0.67 | 433, 452 | 85 | 6.4 |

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
I(iri) 3:1 and drives C_I from vint to vss. Its switches are of minimum size,
because their channel charge sets the static phase error at the lowest code. A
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
| pump_i | Switches | 0.42/0.15 (N and P) | least channel charge |
| pump_i | Follower | lvt pair 10/0.5, PMOS mirror 4/0.5, tail 2 I_I | holds the dump node during one-sided pulses |
| pump_i | Preset gate | N 1/0.5, P 2/0.5 | settles 20 pF in about 0.1 us with small leakage |
| pump_i | C_I | MIM 24.85 x 24.85, m = 16 | 20 pF |

The kit resistor and capacitor corners move R_P to 16.8, 20.0 and 23.9 kohm,
C_r to 1.06, 1.20 and 1.35 pF and C_I to 17.7, 20.0 and 22.5 pF at ff, tt and
ss.

### 5.3 Measured figures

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
| Tail current I0 (tt) | 10.5 uA | 32 uA |
| Output mirror ratio B | 10 | 8 |
| Rdeg | 50 kohm | 17 kohm |
| Class-A output current B·I0 | 105 uA | 256 uA |
| Full-scale output | ±45 uA at 0.15 V | ±245 uA at 0.35 V |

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
| Ring node wire load | 10 fF per node | estimate |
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

The oscillator figures are given below from
`signoff sim signoff/calring.toml osc --corner tt|ss|ff`. fmin is code 0 at its
lowest fine setting and fmax code 63 at its highest. The fine range is the
smallest over all codes, which falls at or near code 63. I_c(63)/I_c(0) is
measured at irp, and the power is that of the ring and DAC at code 63.

| Corner | Temp (°C) | vdd (V) | fmin (MHz) | fmax (MHz) | Overlap (%) | I_c(63)/I_c(0) | G_i (mS) | G_i deviation (%) | Fine below (%) | Fine above (%) | Ring and DAC (mW) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | -40 | 1.71 | 90 | 1328 | 95.0 | 4.92 | 0.723 | 5.6 | 11.7 | 11.5 | 3.35 |
| tt | -40 | 1.89 | 103 | 1383 | 94.8 | 4.93 | 0.743 | 5.3 | 11.4 | 11.2 | 3.93 |
| tt | 125 | 1.71 | 149 | 1332 | 94.4 | 4.92 | 0.665 | 3.6 | 10.1 | 9.8 | 3.28 |
| tt | 125 | 1.89 | 163 | 1375 | 94.3 | 4.91 | 0.680 | 3.3 | 9.9 | 9.5 | 3.84 |
| ss | -40 | 1.71 | 100 | 1217 | 94.0 | 4.92 | 0.631 | 6.1 | 10.5 | 8.9 | 3.26 |
| ss | -40 | 1.89 | 112 | 1273 | 94.3 | 4.94 | 0.650 | 5.9 | 10.2 | 10.0 | 3.83 |
| ss | 125 | 1.71 | 154 | 1235 | 94.0 | 4.95 | 0.583 | 3.7 | 9.1 | 8.9 | 3.18 |
| ss | 125 | 1.89 | 166 | 1273 | 94.0 | 4.96 | 0.596 | 3.5 | 8.9 | 8.7 | 3.70 |
| ff | -40 | 1.71 | 84 | 1508 | 95.4 | 4.92 | 0.852 | 4.9 | 13.0 | 12.5 | 3.58 |
| ff | -40 | 1.89 | 99 | 1571 | 95.2 | 4.93 | 0.874 | 4.6 | 12.5 | 12.1 | 4.22 |
| ff | 125 | 1.71 | 161 | 1488 | 94.5 | 4.78 | 0.782 | 4.0 | 10.7 | 10.3 | 3.59 |
| ff | 125 | 1.89 | 179 | 1540 | 94.3 | 4.74 | 0.798 | 3.1 | 10.4 | 10.0 | 4.24 |

The drift of the band centre at a fixed code from -40 to 125 °C is given below,
computed from the bands.csv files of the same runs at equal process and
supply. The drift column is the largest over tt, ss and ff at 1.71 and 1.89 V,
and the fine range columns are the smallest at either temperature end.

| Code | Largest drift (%) | Fine below (%) | Fine above (%) |
|---:|---:|---:|---:|
| 16 | +11.3 | 24.0 | 22.6 |
| 32 | +7.2 | 15.4 | 14.8 |
| 48 | +4.3 | 11.3 | 10.9 |
| 63 | +2.3 | 8.9 | 8.7 |

A band searched at one temperature end therefore stays inside the fine range
at the other, with 2 to 11 points left. Each frequency is the mean over four
periods after one start-up cycle. At the top codes those periods still spread
by up to 3.4 %, so the top-band frequencies can read about 1 % high.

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
| osc_fmin | ≤ 400 MHz | every corner at -40 and 125 °C and 1.71 and 1.89 V | osc, osc.fmin_mhz | met, 178.7 MHz worst (ff, 125 °C, 1.89 V) |
| osc_fmax | ≥ 800 MHz | every corner at -40 and 125 °C and 1.71 and 1.89 V | osc, osc.fmax_mhz | met, 1217 MHz worst (ss, -40 °C, 1.71 V) |
| osc_overlap | ≥ 25 % of band | every corner at -40 and 125 °C and 1.71 and 1.89 V | osc, osc.overlap_pct | met, 93.95 % worst (ss, 125 °C, 1.89 V) |
| static_phase_error | ≤ 150 ps | every corner | pump, pump.phase_error_ps | not built, pending |
| static_phase_error_mismatch | ≤ 150 ps, 20 mismatch samples | tt, ss, ff | pump, pump.phase_error_ps | not built, pending |
| reference_spur | ≤ -30 dBc at 800 MHz | every corner | pump, pump.spur_dbc | not built, pending |
| reference_spur_stretch | ≤ -35 dBc at 800 MHz (stretch) | every corner | pump, pump.spur_dbc | not built, pending |
| bandwidth_min | ≥ 0.4 MHz over N = 16 to 32 | every corner | model, model.bw_min_mhz | not built, pending |
| bandwidth_max | ≤ 1.6 MHz over N = 16 to 32 | every corner | model, model.bw_max_mhz | not built, pending |
| phase_margin | ≥ 50° over N = 16 to 32 | every corner | model, model.pm_min_deg | not built, pending |
| jitter | ≤ 15 ps rms, 10 kHz to 12.5 MHz at 800 MHz | every corner | model, model.jitter_ps | not built, pending |
| jitter_stretch | ≤ 12 ps rms (stretch) | every corner | model, model.jitter_ps | not built, pending |
| lock_time | ≤ 30 us, worst N from 16 to 32 | every corner | model, model.lock_time_us | not built, pending |
| lock_typical | lock.locked ≥ 1 | tt | lock, lock.locked | met, 1 at tt |
| lock_corners | lock.locked ≥ 1 | every corner | lock, lock.locked | met at tt and ff, not met at ss (pending) |
| model_agreement | ≤ 20 % on a one-step change of N | every corner | lock, lock.step_error_pct | not built (no N step, no model), pending |
| power | ≤ 28 mW locked at 800 MHz | tt | lock, lock.power_mw | met, 5.07 mW |
| logic_bench | 0 failures | tt | logic, logic.failures | not built, pending |
| logic_cases | ≥ 6 cases | tt | logic, logic.cases | not built, pending |
| logic_reset | 0 unknown outputs after reset | tt | logic, logic.unknown_outputs | not built, pending |
| route_violations | 0 after detailed routing | tt | flow, flow.route_violations | not built, pending |
| slack_slow_setup | ≥ 0 ns, 5 % derate | tt | flow, flow.slow_setup_slack_ns | not built, pending |
| slack_slow_hold | ≥ 0 ns, 5 % derate | tt | flow, flow.slow_hold_slack_ns | not built, pending |
| slack_fast_setup | ≥ 0 ns, 5 % derate | tt | flow, flow.fast_setup_slack_ns | not built, pending |
| slack_fast_hold | ≥ 0 ns, 5 % derate | tt | flow, flow.fast_hold_slack_ns | not built, pending |

The oscillator figures come from `signoff sim signoff/calring.toml osc` at
each corner, the tt lock figures from the CI run of `signoff run
signoff/calring.toml`, and the ss and ff lock figures from benches/lock.py run with the
header of each corner. All are schematic figures. The sign-off configuration
adds two project rows on the drift bench, hold_cold_to_hot and
hold_hot_to_cold (drift.hold_cold_to_hot_pct and drift.hold_hot_to_cold_pct,
each ≥ 0 % of f), which gave 9.1 % and 8.3 % at ss. They are not rows of the
specification and are not listed above.

## 12 Register map, bring-up and area

The register map, the bring-up sequence and the area are not given in this
release. The registers belong to the control logic, of which only the band
search is built, and the area waits for a layout, which is not drawn.

## 13 Open limits of the first cut

The following figures of the first cut are missed or marginal.

- The bias draws 2.2 uA with en low at ff, 125 °C, 1.89 V, and the v2i_i
  output leaks 1.3 uA there. The rise comes with the low-threshold devices
  of the ib_ico loop, and the device that carries it has not been found.
- ib_ico spans -10.4 % to +9.4 % of 20 uA over the oscillator's twelve
  combinations, at the edge of its ±10 % target. The residual is mostly
  process, carried in by the core's PTAT share.
- G_p (0.235 to 0.371 mS) and G_i (0.561 to 0.880 mS) miss their ±20 %
  windows by 2 to 6 points at the resistor corners. Both follow 1/Rdeg on
  purpose, because that is what holds R_P·G_p within ±3 %.
- The DAC span I_c(63)/I_c(0) is 4.74 to 4.96, under the 5 to 7 aimed for and
  lowest at ff, 125 °C. It still meets the architecture's minimum of 4, and
  the 94 % band overlap shows the span is ample for the search.
- The lowest fmax is 1217 MHz (ss, -40 °C, 1.71 V), so osc_fmax holds down to
  an extraction factor of 0.66. An extracted ring runs at 0.45 to 0.8 of the
  schematic, so the layout, which is not drawn, must keep the ring's wiring
  short.
- The highest top band is 1571 MHz (ff, -40 °C, 1.89 V), within 2 % of the
  1.6 GHz that the divider is sized for, so fmax margin cannot be raised by
  the DAC alone.
- The ring runs at L = 0.15 um rather than the 2 x Lmin of the architecture.
  At 0.2 and 0.3 um the top band at ss, -40 °C fell by 20 % or more and vring
  reached 1.4 V, where the DAC leaves saturation at 1.71 V.
- The net charge of pump_i at the lowest code is worth up to 77 ps of static
  phase error (ff, -40 °C, vint at vref - 0.35 V), more than the 50 ps that
  the architecture gives to pump mismatch and charge injection together.
  static_phase_error stays within 150 ps only if the detector asymmetry,
  device mismatch and leakage keep to their shares. Device mismatch has not
  been simulated.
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
- The output noise of v2i_i at 1 MHz is 54 to 80 pA/√Hz, set by its tails. Its
  share of the jitter budget waits for the model bench.
- Phase noise of the ring is not measured, so L(1 MHz) ≤ -98 dBc/Hz is not
  yet shown.
- The enable transient of the oscillator has not been repeated with the
  present bias.
- The refbuf figures and the pump and detector power come from short decks
  that are not in the repository.
- An enable edge that arrives exactly at a rising clock edge can leave an
  outbuf latch metastable, and an N change during the divider's output pulse
  can give one output period of a mixed ratio. The divider state is lost when
  core_en stops the ring, and the next rst restarts it cleanly.
