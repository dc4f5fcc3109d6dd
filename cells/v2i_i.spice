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
* Each tail runs at 12.8x the 10 uA input (I0 = 128 uA), so the 0.25 mA
* full-scale output through the 1:2 mirrors needs only half of the pair's
* current. The output noise of every device behind the pair scales with the
* mirror gain B, so B = 2 at four times the tail current gives half the noise
* of B = 8 for the same output current.
XMb    ib    ib    tb    vss   sky130_fd_pr__nfet_01v8      w=4    l=2     ad=1.16  as=1.16  pd=8.58  ps=8.58  m=10 mult=10
XMt1   s1    ib    t1    vss   sky130_fd_pr__nfet_01v8      w=4    l=2     ad=1.16  as=1.16  pd=8.58  ps=8.58  m=128 mult=128
XMt2   s2    ib    t2    vss   sky130_fd_pr__nfet_01v8      w=4    l=2     ad=1.16  as=1.16  pd=8.58  ps=8.58  m=128 mult=128
* 0.05 V source resistors cut each tail's noise current by a third. At 0.1 V
* the gain deviation reached 10 % at ss, -40 C, 1.71 V.
XRtb   tb    vss   vss         sky130_fd_pr__res_high_po    w=1    l=15
XRt1   t1    vss   vss         sky130_fd_pr__res_high_po    w=12.8 l=15
XRt2   t2    vss   vss         sky130_fd_pr__res_high_po    w=12.8 l=15

* Input pair and degeneration
* Four times the width at four times the current keeps the pair in weak
* inversion, so gm*Rdeg holds while Rdeg falls fourfold
XM1    d1    vin   s1    vss   sky130_fd_pr__nfet_01v8_lvt  w=80   l=0.5   ad=23.2  as=23.2  pd=160.6 ps=160.6  m=4 mult=4
XM2    d2    vrf   s2    vss   sky130_fd_pr__nfet_01v8_lvt  w=80   l=0.5   ad=23.2  as=23.2  pd=160.6 ps=160.6  m=4 mult=4
* 4.3 kohm between sources
XRdeg  s1    s2    vss         sky130_fd_pr__res_high_po    w=4    l=52

* Reference filter
* vint sits on C_I and does not follow the noise of the vrefi buffer, so that
* noise reaches the ring current through G_i (50 pA/rtHz at 1 MHz, tt). The
* pair's reference input is therefore fed through 1.6 Mohm and 10 pF (pole
* near 10 kHz). The gate takes no DC current, so the filter adds no offset.
XRf    vref  vrf   vss         sky130_fd_pr__res_high_po    w=0.35 l=1600
XCf    vrf   vss               sky130_fd_pr__cap_mim_m3_1   w=70   l=70

* Rf is bypassed for 1.3 to 3.1 us after en rises, so vrf follows vrefi while
* the bias starts and is settled before the band search counts. The PMOS
* switch sits in its own well on vref, because with its body at vdd it barely
* conducts at ss, -40 C, 1.71 V, where vref is 1.03 V.
XSbp   vref  byp   vrf   vref  sky130_fd_pr__pfet_01v8      w=8    l=0.15  ad=2.32  as=2.32  pd=16.6  ps=16.6
XSbn   vref  bypb  vrf   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMtr   tm    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMtc   tm    enb   tc    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=10    ad=0.12  as=0.12  pd=1.42  ps=1.42
XMtc2  tc    enb   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=10    ad=0.12  as=0.12  pd=1.42  ps=1.42
XCt    tm    vss               sky130_fd_pr__cap_mim_m3_1   w=28   l=28
* Long-L first inverter limits the crossbar current while tm ramps
XMt1p  bypb  tm    vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=2     ad=0.12  as=0.12  pd=1.42  ps=1.42
XMt1n  bypb  tm    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=2     ad=0.12  as=0.12  pd=1.42  ps=1.42
XMt2p  byp   bypb  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMt2n  byp   bypb  vss   vss   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58

* Loads and output mirrors
* Source mirror 1:2. The sink path is long and runs at half current, 1:0.5 then 1:4.
XMp1   d1    d1    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20   l=1     ad=5.8   as=5.8   pd=40.6  ps=40.6  m=8 mult=8
XMp2   d2    d2    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20   l=3     ad=5.8   as=5.8   pd=40.6  ps=40.6  m=8 mult=8
XMp3   out   d1    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20   l=1     ad=5.8   as=5.8   pd=40.6  ps=40.6  m=16 mult=16
XMp4   nm    d2    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20   l=3     ad=5.8   as=5.8   pd=40.6  ps=40.6  m=4 mult=4
XMn3   nm    nm    ns3   vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58  m=8 mult=8
* 0.22 V source resistors on a twice-wide pair, because the sink diode's noise
* reaches the output fourfold. At 0.3 V nm rose far enough at ff, 125 C to
* push the PMOS feeding it out of saturation.
XRn3   ns3   vss   vss         sky130_fd_pr__res_high_po    w=4    l=45
XMn4   out   nm    ns4   vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58  m=32 mult=32
XRn4   ns4   vss   vss         sky130_fd_pr__res_high_po    w=16   l=45

* Estimated wire load on the internal mirror gates
Cw_d1  d1    vss   10f
Cw_nm  nm    vss   5f

.ends v2i_i
