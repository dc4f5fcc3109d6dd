* ==============================================================================
* v2i_p.spice              Proportional-path voltage-to-current converter
* ==============================================================================

* ------------------------------------------------------------------------------
* Proportional path converter (G = 0.30 mS)
* ------------------------------------------------------------------------------
.subckt v2i_p en vin vref ib out vdd vss

* Enable, every mirror gate to its rail when en is low
XMie   enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMin   enb   en    vss   vss   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XMoffb ib    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMoff1 d1    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMoff2 d2    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMoff3 nm    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Tail currents
* Diode takes 10 uA from the bias, and each tail runs at 42 uA (I0). The
* mirrors behind the pair have a gain of 2.5 rather than 10, which halves
* the output noise of every device behind the pair at the same output current.
XMb    ib    ib    tb    vss   sky130_fd_pr__nfet_01v8      w=5    l=4     ad=1.45  as=1.45  pd=10.6  ps=10.6
XMt1   s1    ib    t1    vss   sky130_fd_pr__nfet_01v8      w=5.25 l=4     ad=1.52  as=1.52  pd=11.1  ps=11.1  m=4 mult=4
XMt2   s2    ib    t2    vss   sky130_fd_pr__nfet_01v8      w=5.25 l=4     ad=1.52  as=1.52  pd=11.1  ps=11.1  m=4 mult=4
* 0.05 V source resistors cut each tail's noise current by a third
XRtb   tb    vss   vss         sky130_fd_pr__res_high_po    w=1    l=15
XRt1   t1    vss   vss         sky130_fd_pr__res_high_po    w=4.2  l=15
XRt2   t2    vss   vss         sky130_fd_pr__res_high_po    w=4.2  l=15

* Input pair and degeneration
* Wide low-threshold pair in weak inversion for gm*Rs above 5 at 42 uA
XM1    d1    vin   s1    vss   sky130_fd_pr__nfet_01v8_lvt  w=80   l=0.5   ad=23.2  as=23.2  pd=160.6 ps=160.6  m=4 mult=4
XM2    d2    vref  s2    vss   sky130_fd_pr__nfet_01v8_lvt  w=80   l=0.5   ad=23.2  as=23.2  pd=160.6 ps=160.6  m=4 mult=4
* 12.5 kohm between sources, the same kit resistor as R_P so that G*R_P tracks
XRdeg  s1    s2    vss         sky130_fd_pr__res_high_po    w=4    l=153

* Loads and output mirrors
* Low-threshold loads keep d1 high enough for the pair at ss, -40 C, mirrors 1:2.5
XMp1   d1    d1    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=10   l=1     ad=2.9   as=2.9   pd=20.6  ps=20.6  m=4 mult=4
XMp2   d2    d2    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=10   l=1     ad=2.9   as=2.9   pd=20.6  ps=20.6  m=4 mult=4
XMp3   out   d1    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=10   l=1     ad=2.9   as=2.9   pd=20.6  ps=20.6  m=10 mult=10
XMp4   nm    d2    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=10   l=1     ad=2.9   as=2.9   pd=20.6  ps=20.6  m=4 mult=4
* Source resistors drop 0.15 V, set the sink mirror's ratio and cut its noise
XMn3   nm    nm    ns3   vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4 mult=4
XRn3   ns3   vss   vss         sky130_fd_pr__res_high_po    w=4    l=45
XMn4   out   nm    ns4   vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58  m=10 mult=10
XRn4   ns4   vss   vss         sky130_fd_pr__res_high_po    w=10   l=45

* Estimated wire load on the internal mirror gates
Cw_d1  d1    vss   5f
Cw_nm  nm    vss   5f

.ends v2i_p
