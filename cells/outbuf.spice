* ==============================================================================
* outbuf.spice             Glitch-free output gates and clock drivers
* ==============================================================================

.subckt outbuf phy_in aux_in en phy aux vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XPE1    enb      en       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNE1    enb      en       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* PHY output, 200 fF
* ------------------------------------------------------------------------------
* The gate sees the clock four inverters late, and the latch is closed from
* the input's rising edge until two inverters after the gate's clock falls.
* The enable can then only move while the gate is blocked by a low clock.
XPP1    pc1      phy_in   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNP1    pc1      phy_in   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPP2    pc2      pc1      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNP2    pc2      pc1      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPP3    pc3      pc2      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNP3    pc3      pc2      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPP4    pc4      pc3      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNP4    pc4      pc3      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPP5    pc5      pc4      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNP5    pc5      pc4      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPP6    pc6      pc5      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNP6    pc6      pc5      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPP7A   pos      phy_in   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPP7B   popen    pc6      pos      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNP7A   popen    phy_in   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNP7B   popen    pc6      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPP8    pshut    popen    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNP8    pshut    popen    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

XNP9    plat     popen    enb      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPP9    plat     pshut    enb      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPP10   penl     plat     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNP10   penl     plat     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPP11   pkeep    penl     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNP11   pkeep    penl     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNP12   plat     pshut    pkeep    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPP12   plat     popen    pkeep    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

XPP13A  pg       pc4      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPP13B  pg       penl     vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNP13A  pg       pc4      pgs      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNP13B  pgs      penl     vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
* Taper near four, last stage 24/8 um for edges near 100 ps into 200 fF
XPP14   pb1      pg       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XNP14   pb1      pg       vss      vss  sky130_fd_pr__nfet_01v8      w=0.75  l=0.15  ad=0.217  as=0.217  pd=2.08   ps=2.08
XPP15   pb2      pb1      vdd      vdd  sky130_fd_pr__pfet_01v8      w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58
XNP15   pb2      pb1      vss      vss  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XPP16   phy      pb2      vdd      vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58  m=6 mult=6
XNP16   phy      pb2      vss      vss  sky130_fd_pr__nfet_01v8      w=1.35  l=0.15  ad=0.392  as=0.392  pd=3.28   ps=3.28  m=6 mult=6

* ------------------------------------------------------------------------------
* AUX output, 100 fF
* ------------------------------------------------------------------------------
* The gate sees the clock four inverters late, and the latch is closed from
* the input's rising edge until two inverters after the gate's clock falls.
* The enable can then only move while the gate is blocked by a low clock.
XPA1    ac1      aux_in   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNA1    ac1      aux_in   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPA2    ac2      ac1      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNA2    ac2      ac1      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPA3    ac3      ac2      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNA3    ac3      ac2      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPA4    ac4      ac3      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNA4    ac4      ac3      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPA5    ac5      ac4      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNA5    ac5      ac4      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPA6    ac6      ac5      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNA6    ac6      ac5      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPA7A   aos      aux_in   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPA7B   aopen    ac6      aos      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNA7A   aopen    aux_in   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNA7B   aopen    ac6      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPA8    ashut    aopen    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNA8    ashut    aopen    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

XNA9    alat     aopen    enb      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPA9    alat     ashut    enb      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPA10   aenl     alat     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNA10   aenl     alat     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPA11   akeep    aenl     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNA11   akeep    aenl     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNA12   alat     ashut    akeep    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPA12   alat     aopen    akeep    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

XPA13A  ag       ac4      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPA13B  ag       aenl     vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNA13A  ag       ac4      ags      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNA13B  ags      aenl     vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
* Half the PHY driver for half the load, 12/4 um
XPA14   ab1      ag       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNA14   ab1      ag       vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XPA15   ab2      ab1      vdd      vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XNA15   ab2      ab1      vss      vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XPA16   aux      ab2      vdd      vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58  m=3 mult=3
XNA16   aux      ab2      vss      vss  sky130_fd_pr__nfet_01v8      w=1.35  l=0.15  ad=0.392  as=0.392  pd=3.28   ps=3.28  m=3 mult=3

* Estimated wire load
Cwp  phy  vss  5f
Cwa  aux  vss  5f

.ends outbuf
