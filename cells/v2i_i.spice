* ==============================================================================
* v2i_i.spice              Integral-path voltage-to-current converter
* ==============================================================================

* ------------------------------------------------------------------------------
* Integral path converter (G = 0.70 mS)
* ------------------------------------------------------------------------------
.subckt v2i_i en vin vref ib out vdd vss

* Enable, every mirror gate to its rail when en is low
XMie   enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMin   enb   en    vss   vss   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XMoffb ib    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMoff1 d1    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMoff2 d2    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMoff3 nm    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Tail currents
* Each tail runs at 3.2x the 10 uA input (I0 = 32 uA), so the 0.25 mA
* full-scale output needs only half of the pair's current
XMb    ib    ib    vss   vss   sky130_fd_pr__nfet_01v8      w=4    l=2     ad=1.16  as=1.16  pd=8.58  ps=8.58  m=10
XMt1   s1    ib    vss   vss   sky130_fd_pr__nfet_01v8      w=4    l=2     ad=1.16  as=1.16  pd=8.58  ps=8.58  m=32
XMt2   s2    ib    vss   vss   sky130_fd_pr__nfet_01v8      w=4    l=2     ad=1.16  as=1.16  pd=8.58  ps=8.58  m=32

* Input pair and degeneration
XM1    d1    vin   s1    vss   sky130_fd_pr__nfet_01v8_lvt  w=80   l=0.5   ad=23.2  as=23.2  pd=160.6 ps=160.6
XM2    d2    vref  s2    vss   sky130_fd_pr__nfet_01v8_lvt  w=80   l=0.5   ad=23.2  as=23.2  pd=160.6 ps=160.6
* 17 kohm between sources
XRdeg  s1    s2    vss         sky130_fd_pr__res_high_po    w=1    l=52

* Loads and output mirrors
* Source mirror 1:8. The sink path is long and runs at half current, 1:0.5 then 1:16.
XMp1   d1    d1    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20   l=1     ad=5.8   as=5.8   pd=40.6  ps=40.6  m=2
XMp2   d2    d2    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20   l=3     ad=5.8   as=5.8   pd=40.6  ps=40.6  m=2
XMp3   out   d1    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20   l=1     ad=5.8   as=5.8   pd=40.6  ps=40.6  m=16
XMp4   nm    d2    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20   l=3     ad=5.8   as=5.8   pd=40.6  ps=40.6
XMn3   nm    nm    ns3   vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58
XRn3   ns3   vss   vss         sky130_fd_pr__res_high_po    w=1    l=30
XMn4   out   nm    ns4   vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58  m=16
XRn4   ns4   vss   vss         sky130_fd_pr__res_high_po    w=16   l=30

* Estimated wire load on the internal mirror gates
Cw_d1  d1    vss   10f
Cw_nm  nm    vss   5f

.ends v2i_i
