* ==============================================================================
* pump_p.spice             Proportional charge pump with R_P and C_r
* ==============================================================================

.subckt pump_p en up upb dn dnb irp vprop vref vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMEP  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEN  enb   en    vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42

* Gate lines are cut from the input diode and parked off while disabled
XMG1  gn    en    irp   vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2  gn    enb   irp   vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3  gn    enb   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG4  gp    en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Current mirrors
* ------------------------------------------------------------------------------
* NMOS units of 16/4 keep the output conductance low enough for 2 % up/down
* match over vprop = vref +- 0.3 V, with 0.2 V overdrive at 80 uA
XMND  irp   irp   vss   vss  sky130_fd_pr__nfet_01v8  w=16.0  l=4.0   ad=4.64 as=4.64 pd=33.2 ps=33.2  m=4 mult=4
XMNS  nsink gn    vss   vss  sky130_fd_pr__nfet_01v8  w=16.0  l=4.0   ad=4.64 as=4.64 pd=33.2 ps=33.2  m=4 mult=4
XMNR  nrep  gn    vss   vss  sky130_fd_pr__nfet_01v8  w=16.0  l=4.0   ad=4.64 as=4.64 pd=33.2 ps=33.2
* The PMOS diode runs at a quarter of I_P to save power. Sixteen 8/1 units
* hold the source overdrive near 0.15 V at 80 uA for headroom at 1.71 V.
XMPD  pdio  gp    vdd   vdd  sky130_fd_pr__pfet_01v8  w=8.0   l=1.0   ad=2.32 as=2.32 pd=16.6 ps=16.6  m=4 mult=4
XMPS  psrc  gp    vdd   vdd  sky130_fd_pr__pfet_01v8  w=8.0   l=1.0   ad=2.32 as=2.32 pd=16.6 ps=16.6  m=16 mult=16

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------
* The cascodes keep the large mirror drains still while the switched nodes
* move, so the gate lines take no kick from the pulses. The NMOS gates sit at
* vref and the PMOS gates at the NMOS diode voltage, which leaves the PMOS
* source 0.3 V or more of headroom at 1.71 V.
XMNC  nsw   vref  nsink vss  sky130_fd_pr__nfet_01v8_lvt  w=20.0  l=0.15  ad=5.8 as=5.8 pd=40.6 ps=40.6
XMNQ  gp    vref  nrep  vss  sky130_fd_pr__nfet_01v8_lvt  w=5.0   l=0.15  ad=1.45 as=1.45 pd=10.6 ps=10.6
XMPC  psw   gn    psrc  vdd  sky130_fd_pr__pfet_01v8_lvt  w=40.0  l=0.35  ad=11.6 as=11.6 pd=80.6 ps=80.6
XMPQ  gp    gn    pdio  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10.0  l=0.35  ad=2.9 as=2.9 pd=20.6 ps=20.6

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* Sized for under 50 mV drop at 80 uA
XMSU  vprop upb   psw   vdd  sky130_fd_pr__pfet_01v8  w=4.0   l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSV  dump  up    psw   vdd  sky130_fd_pr__pfet_01v8  w=4.0   l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSD  vprop dn    nsw   vss  sky130_fd_pr__nfet_01v8  w=2.0   l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSE  dump  dnb   nsw   vss  sky130_fd_pr__nfet_01v8  w=2.0   l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Dump follower
* ------------------------------------------------------------------------------
* The idle current goes to a node that follows vprop, so the switched nodes do
* not share charge with vprop when a pulse starts away from vref.
* The tail carries 2 I_P so the follower can still supply a whole sink
* current with vprop at 0.6 V, where the tail is close to triode.
* The tail gate is fed through 100 kohm because the tail drops into triode
* at the bottom of the range and would otherwise kick the mirror gate line.
XRT   gn    gt    vss   sky130_fd_pr__res_high_po_0p35  l=110.0
XMOT  tail  gt    vss   vss  sky130_fd_pr__nfet_01v8  w=16.0  l=4.0   ad=4.64 as=4.64 pd=33.2 ps=33.2  m=8 mult=8
XMO1  omir  vprop tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=20.0  l=0.5  ad=5.8 as=5.8 pd=40.6 ps=40.6  m=4 mult=4
XMO2  dump  dump  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=20.0  l=0.5  ad=5.8 as=5.8 pd=40.6 ps=40.6  m=4 mult=4
XMO3  omir  omir  vdd   vdd  sky130_fd_pr__pfet_01v8  w=8.0   l=0.5   ad=2.32 as=2.32 pd=16.6 ps=16.6  m=8 mult=8
XMO4  dump  omir  vdd   vdd  sky130_fd_pr__pfet_01v8  w=8.0   l=0.5   ad=2.32 as=2.32 pd=16.6 ps=16.6  m=8 mult=8
* 0.5 pF holds the node through the switching edges
XCD   dump  vss         sky130_fd_pr__cap_mim_m3_1  w=15.7  l=15.7

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------
* R_P of 20 kohm, same resistor type as the converter degeneration
XRP   vprop vref  vss   sky130_fd_pr__res_high_po  w=1.0  l=60.4
* C_r of 1.2 pF
XCR   vprop vref        sky130_fd_pr__cap_mim_m3_1  w=24.35  l=24.35

.ends pump_p
