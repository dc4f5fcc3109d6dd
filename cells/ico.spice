* ==============================================================================
* ico.spice                Banded ring oscillator with centre-current DAC
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt ico_inv a y vdd vss wn=0.5 wp=1.0
XMP  y a vdd vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN  y a vss vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends ico_inv

.subckt ico_nand2 a b y vdd vss wn=1.0 wp=1.0
XMPA  y  a vdd vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB  y  b vdd vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA  y  a s1  vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB  s1 b vss vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends ico_nand2

.subckt ico_nor3 a b c y vdd vss wn=0.5 wp=2.0
XMPA  s1 a vdd vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB  s2 b s1  vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPC  y  c s2  vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA  y  a vss vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB  y  b vss vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNC  y  c vss vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends ico_nor3

* ------------------------------------------------------------------------------
* Code edge detector
* ------------------------------------------------------------------------------
* Pulls tm low for a few nanoseconds while d and its delayed copy differ

.subckt ico_edge d db tm vdd vss
* Slow inverter, its gate load and the long devices set the pulse. In
* ico_timer_tb on the schematic it lasts 6.9 ns after a rising bit and 19 ns
* after a falling one at ss, -40 C, 1.71 V, and 4.4 and 11 ns at ff, -40 C.
XMsp  dlb d   vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=4     ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsn  dlb d   vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=8     ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcd  vss dlb vss vss  sky130_fd_pr__nfet_01v8  w=2    l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdl   dlb dl  vdd vss  ico_inv  wn=0.42 wp=0.84
* One pair alone takes the 3 pC of Ct to 10 % of vdd in 4.2 ns at ss, -40 C,
* 1.71 V and in 2.3 ns at ff, -40 C, so a change of d0 alone restarts the hold
XMa   tm  d   x1  vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb   x1  dlb vss vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58
XMc   tm  db  x2  vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58
XMd   x2  dl  vss vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends ico_edge

* ------------------------------------------------------------------------------
* Ring stage
* ------------------------------------------------------------------------------
* L is held at 0.15 um. At 0.2 um the top band loses about 20 % at ss, -40 C,
* 1.71 V and vring rises to 1.4 V, where the DAC leaves saturation. Widths of
* 40 and 80 um per stage set about 1 GHz at 2 mA with vring under 1.25 V. The
* PMOS sits in its own well on vring to avoid body effect.

.subckt ico_stage a y vring vss
XMP  y a vring vring  sky130_fd_pr__pfet_01v8  w=10  l=0.15  m=8 mult=8  ad=2.90 as=2.90 pd=20.58 ps=20.58
XMN  y a vss   vss    sky130_fd_pr__nfet_01v8  w=5   l=0.15  m=8 mult=8  ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ico_stage

* ------------------------------------------------------------------------------
* Restorer front end
* ------------------------------------------------------------------------------
* The ring swing (0 to vring) is coupled onto an inverter biased at its own
* trip point, so the restored edge does not depend on vring. Every ring node
* carries one front end, so the stage loads are equal.

.subckt ico_front ring y vtrip vhead vdd vss
XC   ring a  sky130_fd_pr__cap_mim_m3_1  w=5 l=5
* 30 kohm with 56 fF puts the coupling corner near 95 MHz, below the lowest band
XR   a vtrip vss  sky130_fd_pr__res_high_po_0p35  l=30
* Small inverter keeps the load on each ring node near 5 fF
XMP  y a vhead vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN  y a vss   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends ico_front

* ------------------------------------------------------------------------------
* Gate-line resistor
* ------------------------------------------------------------------------------
* Straight bars of the kit's fixed-width high-resistance poly, joined end to
* end in metal 1. The 32 bars of 100 um give 3.21 Mohm at tt, within 1 % of
* one res_high_po of w=0.35 and l=3200 (3.18 Mohm).

.subckt ico_rf a b vss
XR1   a    r1   vss  sky130_fd_pr__res_high_po_0p35  l=100
XR2   r1   r2   vss  sky130_fd_pr__res_high_po_0p35  l=100
XR3   r2   r3   vss  sky130_fd_pr__res_high_po_0p35  l=100
XR4   r3   r4   vss  sky130_fd_pr__res_high_po_0p35  l=100
XR5   r4   r5   vss  sky130_fd_pr__res_high_po_0p35  l=100
XR6   r5   r6   vss  sky130_fd_pr__res_high_po_0p35  l=100
XR7   r6   r7   vss  sky130_fd_pr__res_high_po_0p35  l=100
XR8   r7   r8   vss  sky130_fd_pr__res_high_po_0p35  l=100
XR9   r8   r9   vss  sky130_fd_pr__res_high_po_0p35  l=100
XR10  r9   r10  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR11  r10  r11  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR12  r11  r12  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR13  r12  r13  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR14  r13  r14  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR15  r14  r15  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR16  r15  r16  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR17  r16  r17  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR18  r17  r18  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR19  r18  r19  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR20  r19  r20  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR21  r20  r21  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR22  r21  r22  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR23  r22  r23  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR24  r23  r24  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR25  r24  r25  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR26  r25  r26  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR27  r26  r27  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR28  r27  r28  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR29  r28  r29  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR30  r29  r30  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR31  r30  r31  vss  sky130_fd_pr__res_high_po_0p35  l=100
XR32  r31  b    vss  sky130_fd_pr__res_high_po_0p35  l=100
.ends ico_rf

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

.subckt ico en d0 d1 d2 d3 d4 d5 ib irp iri vring clk vdd vss

* Enable and code inverters
Xen   en enb vdd vss  ico_inv
Xb0   d0 db0 vdd vss  ico_inv
Xb1   d1 db1 vdd vss  ico_inv
Xb2   d2 db2 vdd vss  ico_inv
Xb3   d3 db3 vdd vss  ico_inv  wn=1.0 wp=2.0
Xb4   d4 db4 vdd vss  ico_inv  wn=1.0 wp=2.0
Xb5   d5 db5 vdd vss  ico_inv  wn=2.0 wp=4.0

* ------------------------------------------------------------------------------
* Centre-current DAC
* ------------------------------------------------------------------------------
* One unit is w=0.5 l=0.5 at 0.385 uA (20 uA over 52 units). The main DAC has
* 64 units for each unit of the iri replica, so I_lsb = 24.6 uA and the minimum
* current of 960 units is 0.37 mA, giving I_c(63)/I_c(0) = 5.2. I_c(63) is held
* near 1.9 mA, which keeps the top band under 1.6 GHz at ff, -40 C, 1.89 V and
* lets the integral converter move it by 8 % or more at ss, 125 C.

* Reference diode, pulled to vdd while disabled
XMD    ib   ib   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=52 mult=52    ad=0.15 as=0.15 pd=1.58 ps=1.58
XMoff  ib   en   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Gate-line filter
* ------------------------------------------------------------------------------
* The units' gate line gl is fed from the diode through Rf (3.1 Mohm), which
* with Cf (20 pF) and the line's own 8 pF of gate capacitance puts a pole near
* 1.8 kHz at tt. The noise of the diode and of the bias output then stays off
* the ring current across the loop bandwidth. Rf carries no DC current, so it
* adds neither offset nor flicker noise, and its own thermal noise falls with
* the total capacitance, which sets Cf.
XRf    ib   gl   vss  ico_rf
* Drawn over the DAC array and Rf as 16 plates, because the generator stops
* at 30 um a side. 20.22 pF at tt, 0.8 % over one plate of 100 x 100.
XCf    gl   vdd  sky130_fd_pr__cap_mim_m3_1  w=24.2  l=25.8  m=16

* Rf is bypassed for 1.4 to 3.3 us after en rises and after every code edge,
* because each code change kicks gl by up to 5 mV through the gate charge of
* the switched units, and the filter alone would take about 100 us to recover.
* The bypass covers bias start-up and every search and verify window, so the
* sequencer needs no extra signal. The switches are wide, so the line settles
* as fast through them as through the diode alone.
XSbp   ib   byp  gl   vdd  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64 as=4.64 pd=32.6 ps=32.6
XSbn   ib   bypb gl   vss  sky130_fd_pr__nfet_01v8  w=8    l=0.15  ad=2.32 as=2.32 pd=16.6 ps=16.6

* Timing node, held low while disabled and pulled low by any code edge
XMtr   tm   enb  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
* Two long PMOS in series charge Ct, so the bypass ends about 2 us after en
* rises or after the last code edge (l = 20 um has no model bin at ss)
XMtc   tm   enb  tc   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=10    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtc2  tc   enb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=10    ad=0.12 as=0.12 pd=1.42 ps=1.42
XCt    tm   vss  sky130_fd_pr__cap_mim_m3_1  w=28  l=28
* The first gate is a NOR of tm and pre, so the bypass stays open while the
* start-up sink runs. Long L on the tm input limits the crossbar current while
* tm ramps.
XMt1q  tn   pre  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMt1p  bypb tm   tn   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=2     ad=0.12 as=0.12 pd=1.42 ps=1.42
XMt1n  bypb tm   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=2     ad=0.12 as=0.12 pd=1.42 ps=1.42
XMt1m  bypb pre  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbyp   bypb byp vdd vss  ico_inv

* The bias sinks only 20 uA from ib, which would take over a microsecond to
* pull the 28 pF line down from vdd. After en rises, a sink of 60 to 210 uA
* pulls gl itself down while the bypass is held open, and the diode, alone on
* ib, sits at its nominal density. The sink ends on a level, when the units on
* gl reach half the diode's density, 10 to 40 mV above the settled line. The
* bias then finishes the line through the bypass from above, so the DAC never
* runs above its settled current. An earlier sink on ib held gl at the diode's
* voltage at 120 uA and put the ring at up to 2.9 GHz at enable.

* Backstop timer, ends the sink 0.3 to 0.7 us after en rises
XMpr   tp   enb  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpc   tp   enb  tq   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=10    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpc2  tq   enb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=10    ad=0.12 as=0.12 pd=1.42 ps=1.42
XCp    tp   vss  sky130_fd_pr__cap_mim_m3_1  w=12  l=12
Xpre   enb tp lvl pre vdd vss  ico_nor3
XMpre  gl   pre  vss  vss  sky130_fd_pr__nfet_01v8  w=2    l=3     ad=0.58 as=0.58 pd=4.58 ps=4.58

* Level detector. Eight units on gl are set against a mirror of four on the
* diode, so the trip follows the diode over process and temperature. The ratio
* of two covers the comparator's delay and offset at the sink's slew.
XMla   lvl  gl   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=8 mult=8     ad=0.15 as=0.15 pd=1.58 ps=1.58
XMlb   lref ib   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=4 mult=4     ad=0.15 as=0.15 pd=1.58 ps=1.58
XMld   lref lref vss  vss  sky130_fd_pr__nfet_01v8  w=2    l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlm   lvl  lref vss  vss  sky130_fd_pr__nfet_01v8  w=2    l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58
* No current defines lvl while disabled, so it is held low for the next enable
XMlr   lvl  enb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42

* Code edge detector, each bit compared with a copy delayed by a slow inverter
Xe0    d0 db0 tm vdd vss  ico_edge
Xe1    d1 db1 tm vdd vss  ico_edge
Xe2    d2 db2 tm vdd vss  ico_edge
Xe3    d3 db3 tm vdd vss  ico_edge
Xe4    d4 db4 tm vdd vss  ico_edge
Xe5    d5 db5 tm vdd vss  ico_edge

* Minimum current
XMM    vring  gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=960 mult=960   ad=0.15 as=0.15 pd=1.58 ps=1.58

* Binary-weighted units, switched at the drain so the large gate line moves
* only by the gate charge of the switched units when the code changes. Switch
* widths follow the bit weight to hold each drop near 40 mV.
XM0    s0  gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=64 mult=64    ad=0.15 as=0.15 pd=1.58 ps=1.58
XM1    s1  gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=128 mult=128   ad=0.15 as=0.15 pd=1.58 ps=1.58
XM2    s2  gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=256 mult=256   ad=0.15 as=0.15 pd=1.58 ps=1.58
XM3    s3  gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=512 mult=512   ad=0.15 as=0.15 pd=1.58 ps=1.58
XM4    s4  gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=1024 mult=1024  ad=0.15 as=0.15 pd=1.58 ps=1.58
XM5    s5  gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=2048 mult=2048  ad=0.15 as=0.15 pd=1.58 ps=1.58
XS0    vring  db0  s0  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58 as=0.58 pd=4.58  ps=4.58
XS1    vring  db1  s1  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58 as=0.58 pd=4.58  ps=4.58
XS2    vring  db2  s2  vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16 as=1.16 pd=8.58  ps=8.58
XS3    vring  db3  s3  vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
XS4    vring  db4  s4  vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15  m=2 mult=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
XS5    vring  db5  s5  vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15  m=4 mult=4  ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Pump replicas
* ------------------------------------------------------------------------------
* irp carries I_c/32 and iri I_c/64 from the same units and code. The pump
* diodes sit at 0.5 to 1.0 V, so these switches have room for a larger drop.

XRPM   irp   gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=30 mult=30    ad=0.15 as=0.15 pd=1.58 ps=1.58
XRP0   rp0   gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=2 mult=2     ad=0.15 as=0.15 pd=1.58 ps=1.58
XRP1   rp1   gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=4 mult=4     ad=0.15 as=0.15 pd=1.58 ps=1.58
XRP2   rp2   gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=8 mult=8     ad=0.15 as=0.15 pd=1.58 ps=1.58
XRP3   rp3   gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=16 mult=16    ad=0.15 as=0.15 pd=1.58 ps=1.58
XRP4   rp4   gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=32 mult=32    ad=0.15 as=0.15 pd=1.58 ps=1.58
XRP5   rp5   gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=64 mult=64    ad=0.15 as=0.15 pd=1.58 ps=1.58
XSP0   irp  db0  rp0  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1   irp  db1  rp1  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2   irp  db2  rp2  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3   irp  db3  rp3  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP4   irp  db4  rp4  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP5   irp  db5  rp5  vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58

XRIM   iri   gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=15 mult=15    ad=0.15 as=0.15 pd=1.58 ps=1.58
XRI0   ri0   gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=1 mult=1     ad=0.15 as=0.15 pd=1.58 ps=1.58
XRI1   ri1   gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=2 mult=2     ad=0.15 as=0.15 pd=1.58 ps=1.58
XRI2   ri2   gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=4 mult=4     ad=0.15 as=0.15 pd=1.58 ps=1.58
XRI3   ri3   gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=8 mult=8     ad=0.15 as=0.15 pd=1.58 ps=1.58
XRI4   ri4   gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=16 mult=16    ad=0.15 as=0.15 pd=1.58 ps=1.58
XRI5   ri5   gl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  m=32 mult=32    ad=0.15 as=0.15 pd=1.58 ps=1.58
XSI0   iri  db0  ri0  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XSI1   iri  db1  ri1  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XSI2   iri  db2  ri2  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XSI3   iri  db3  ri3  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XSI4   iri  db4  ri4  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XSI5   iri  db5  ri5  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

Xr0   n0 n1 vring vss  ico_stage
Xr1   n1 n2 vring vss  ico_stage
Xr2   n2 n3 vring vss  ico_stage
Xr3   n3 n4 vring vss  ico_stage
Xr4   n4 n0 vring vss  ico_stage

* Holds vring low while disabled, so the ring stops
XMstop  vring  enb  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Level restorer
* ------------------------------------------------------------------------------

* Shared header and trip-point replica, both off while disabled
XMhead  vhead  enb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtp    vtrip  vtrip  vhead  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMtn    vtrip  vtrip  vss    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.15 as=0.15 pd=1.58  ps=1.58
XMtoff  vtrip  enb    vss    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.15 as=0.15 pd=1.58  ps=1.58
XCtrip  vtrip  vss    sky130_fd_pr__cap_mim_m3_1  w=10 l=10

Xf0   n0 b0 vtrip vhead vdd vss  ico_front
Xf1   n1 b1 vtrip vhead vdd vss  ico_front
Xf2   n2 b2 vtrip vhead vdd vss  ico_front
Xf3   n3 b3 vtrip vhead vdd vss  ico_front
Xf4   n4 b4 vtrip vhead vdd vss  ico_front

* Output gate and buffer, clk low while disabled. Only b0 drives a gate, which
* adds well under 1 fF to its ring node through the front-end inverter. The
* 2/4 um buffer gives 120 to 180 ps edges into the 40 fF clock load.
Xgate  b0 en c0 vdd vss  ico_nand2
Xout   c0 clk vdd vss    ico_inv  wn=2.0 wp=4.0

.ends ico
