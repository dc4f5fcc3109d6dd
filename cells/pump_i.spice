* ==============================================================================
* pump_i.spice             Integral charge pump with C_I and preset
* ==============================================================================

.subckt pump_i en up upb dn dnb iri preset vref vint vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMEP  enb   en     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEN  enb   en     vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42

* Gate lines are cut from the input diode and parked off while disabled
XMG1  gn    en     iri   vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2  gn    enb    iri   vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3  gn    enb    vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG4  gp    en     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Current mirrors
* ------------------------------------------------------------------------------
* Three input units against one output unit give I_I = I(iri)/3. Units of
* 4/2 hold 0.2 V of overdrive or less up to 13 uA.
XMND  iri   iri    vss   vss  sky130_fd_pr__nfet_01v8  w=4.0   l=2.0   ad=1.16 as=1.16 pd=8.58 ps=8.58  m=3 mult=3
XMNS  nsink gn     vss   vss  sky130_fd_pr__nfet_01v8  w=4.0   l=2.0   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR  nrep  gn     vss   vss  sky130_fd_pr__nfet_01v8  w=4.0   l=2.0   ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS 20/2 keeps 0.25 V overdrive or less at 13 uA. The source drives the up
* switch directly, because a cascode biased from gn held psw under about
* 1.05 V and stopped the up current at the top of the fine range (vrefi +
* 0.35 V). The 2 um channel stands in for the cascode's output resistance.
XMPD  gp    gp     vdd   vdd  sky130_fd_pr__pfet_01v8  w=10.0  l=2.0   ad=2.9 as=2.9 pd=20.6 ps=20.6  m=2 mult=2
XMPS  psw   gp     vdd   vdd  sky130_fd_pr__pfet_01v8  w=10.0  l=2.0   ad=2.9 as=2.9 pd=20.6 ps=20.6  m=2 mult=2

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------
* NMOS gates at vref
XMNC  nsw   vref   nsink vss  sky130_fd_pr__nfet_01v8_lvt  w=4.0   l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNQ  gp    vref   nrep  vss  sky130_fd_pr__nfet_01v8_lvt  w=4.0   l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* Minimum PMOS switches, because their injected charge sets the static phase
* error at the lowest code
XMSU  vint  upb    psw   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSV  dump  up     psw   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
* The NMOS pair runs as a cascode over most of the fine range, so a threshold
* offset between its halves moves nsw at every switch event and the node's
* charge lands on vint. At 0.42/0.15 the kit spreads that offset by about
* 78 mV (one sigma), worth up to 0.4 fC a cycle or 170 ps at the lowest code.
* 1.0/0.3 cuts the spread five times and costs about 20 ps of nominal error
* at the bottom of the fine range at ff through its larger channel charge.
XMSD  vint  dn     nsw   vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.3   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSE  dump  dnb    nsw   vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.3   ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Dump follower
* ------------------------------------------------------------------------------
* The idle current goes to a node that follows vint, so the switched nodes
* share no charge with C_I and the open switches see no drain-source voltage.
* The tail carries 4 I_I. 2 I_I lets the follower hold the node while only
* one side is switched out, and two units a device at that bias cut the
* random offset by 1.4, because the offset reaches vint as charge on psw and
* nsw at every switch event.
* The tail gate is fed through 100 kohm because the tail drops into triode
* at the bottom of the range and would otherwise kick the mirror gate line.
XRT   gn    gt     vss   sky130_fd_pr__res_high_po_0p35  l=110.0
XMOT  tail  gt     vss   vss  sky130_fd_pr__nfet_01v8  w=4.0   l=2.0   ad=1.16 as=1.16 pd=8.58 ps=8.58  m=4 mult=4
XMO1  omir  vint   tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10.0  l=0.5  ad=2.9 as=2.9 pd=20.6 ps=20.6  m=2 mult=2
XMO2  dump  dump   tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10.0  l=0.5  ad=2.9 as=2.9 pd=20.6 ps=20.6  m=2 mult=2
* LVT loads hold omir near 1.3 V at tt, so the input pair stays saturated and
* dump follows vint to the top of the fine range. Standard-threshold loads
* left dump 85 mV below vint there.
XMO3  omir  omir   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4.0   l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58  m=2 mult=2
XMO4  dump  omir   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4.0   l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58  m=2 mult=2
* 0.25 pF holds the node through the switching edges
XCD   dump  vss          sky130_fd_pr__cap_mim_m3_1  w=11.0  l=11.0

* ------------------------------------------------------------------------------
* Preset switch
* ------------------------------------------------------------------------------
XMPB  presetb preset vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNB  presetb preset vss vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
* Both halves are held 0.5 V or more beyond cut-off when open, so only
* junction leakage is left, about 10 pA at 125 C (0.2 ps at the lowest code).
XMTN  vint  preset  vref  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP  vint  presetb vref  vdd  sky130_fd_pr__pfet_01v8  w=2.0   l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------------------------
* C_I of 20 pF as sixteen 1.25 pF plates
XCI   vint  vss          sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  m=16 mult=16

.ends pump_i
