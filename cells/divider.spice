* ==============================================================================
* divider.spice            Programmable feedback divider, N = 16 to 63
* ==============================================================================

.subckt divider clk n0 n1 n2 n3 n4 n5 rst out vdd vss

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------
* Small first inverter keeps the load on the ring's restorer near 3 fF
XPI1    clkb     clk      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNI1    clkb     clk      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPI2    fin0     clkb     vdd      vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNI2    fin0     clkb     vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Restart pulse
* ------------------------------------------------------------------------------
* Each rising edge of rst gives one pulse as long as three slow inverters,
* so the chain restarts once and keeps counting while rst stays high.
* Long gates set a pulse near 0.36 ns at tt, wide enough to clear every
* cell at ss.
XPR0    rstn     rst      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNR0    rstn     rst      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPR1    rd1      rstn     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.4   ad=0.122  as=0.122  pd=1.42   ps=1.42
XNR1    rd1      rstn     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.4   ad=0.122  as=0.122  pd=1.42   ps=1.42
XPR2    rd2      rd1      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.4   ad=0.122  as=0.122  pd=1.42   ps=1.42
XNR2    rd2      rd1      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.4   ad=0.122  as=0.122  pd=1.42   ps=1.42
XPR3    rd3      rd2      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.4   ad=0.122  as=0.122  pd=1.42   ps=1.42
XNR3    rd3      rd2      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.4   ad=0.122  as=0.122  pd=1.42   ps=1.42
XPR4A   r4s      rstn     vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPR4B   pulse    rd3      r4s      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNR4A   pulse    rstn     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNR4B   pulse    rd3      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPR5    pulseb   pulse    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNR5    pulseb   pulse    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Restart release
* ------------------------------------------------------------------------------
* A flop on the rising edge of fin0, set at once by the pulse, holds the
* restart until the first rising edge after the pulse. The first cell then
* always has a whole low phase to settle x1 before its first edge, so the
* latency does not depend on n0. Long keepers let the set win.
XNF1    fma      clkb     pulse    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPF1    fma      fin0     pulse    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPF2    fmab     fma      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNF2    fmab     fma      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPF3    fmk      fmab     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.122  as=0.122  pd=1.42   ps=1.42
XNF3    fmk      fmab     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.122  as=0.122  pd=1.42   ps=1.42
XNF4    fma      fin0     fmk      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPF4    fma      clkb     fmk      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPF5    fma      pulseb   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

XNF6    fsb      fin0     fmab     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPF6    fsb      clkb     fmab     vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPF7    fq       fsb      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNF7    fq       fsb      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPF8    fsk      fq       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.122  as=0.122  pd=1.42   ps=1.42
XNF8    fsk      fq       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.122  as=0.122  pd=1.42   ps=1.42
XNF9    fsb      clkb     fsk      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPF9    fsb      fin0     fsk      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNF10   fsb      pulse    vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

XPF11A  f11s     pulse    vdd      vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPF11B  rstpb    fq       f11s     vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNF11A  rstpb    pulse    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNF11B  rstpb    fq       vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPF12   rstp     rstpb    vdd      vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNF12   rstp     rstpb    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Division ratio latches
* ------------------------------------------------------------------------------
* Transparent only while the output pulse or the restart is high, so a new
* N is taken at a cycle boundary and a restart starts with the new N.
* p0 is used one input period after the output rises and must settle
* within that period.
XPL0A   nb0      n0       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL0A   nb0      n0       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL0B   lat0     lclk     nb0      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL0B   lat0     lclkb    nb0      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL0C   p0       lat0     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNL0C   p0       lat0     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL0D   keep0    p0       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL0D   keep0    p0       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL0E   lat0     lclkb    keep0    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL0E   lat0     lclk     keep0    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

XPL1A   nb1      n1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL1A   nb1      n1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL1B   lat1     lclk     nb1      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL1B   lat1     lclkb    nb1      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL1C   p1       lat1     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNL1C   p1       lat1     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL1D   keep1    p1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL1D   keep1    p1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL1E   lat1     lclkb    keep1    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL1E   lat1     lclk     keep1    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

XPL2A   nb2      n2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL2A   nb2      n2       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL2B   lat2     lclk     nb2      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL2B   lat2     lclkb    nb2      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL2C   p2       lat2     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNL2C   p2       lat2     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL2D   keep2    p2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL2D   keep2    p2       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL2E   lat2     lclkb    keep2    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL2E   lat2     lclk     keep2    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

XPL3A   nb3      n3       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL3A   nb3      n3       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL3B   lat3     lclk     nb3      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL3B   lat3     lclkb    nb3      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL3C   p3       lat3     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNL3C   p3       lat3     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL3D   keep3    p3       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL3D   keep3    p3       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL3E   lat3     lclkb    keep3    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL3E   lat3     lclk     keep3    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

XPL4A   nb4      n4       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL4A   nb4      n4       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL4B   lat4     lclk     nb4      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL4B   lat4     lclkb    nb4      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL4C   p4       lat4     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNL4C   p4       lat4     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL4D   keep4    p4       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL4D   keep4    p4       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL4E   lat4     lclkb    keep4    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL4E   lat4     lclk     keep4    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

XPL5A   nb5      n5       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL5A   nb5      n5       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL5B   lat5     lclk     nb5      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL5B   lat5     lclkb    nb5      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL5C   p5       lat5     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNL5C   p5       lat5     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL5D   keep5    p5       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL5D   keep5    p5       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNL5E   lat5     lclkb    keep5    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPL5E   lat5     lclk     keep5    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

XPK1A   lclk     outb     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPK1B   lclk     rstpb    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNK1A   lclk     outb     k1s      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNK1B   k1s      rstpb    vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPK2    lclkb    lclk     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNK2    lclkb    lclk     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Modulus chain
* ------------------------------------------------------------------------------
* With n5 low the fourth cell sees a constant modulus input, which drops
* the last cell from the chain and gives N = 16 + n[3:0].
X0  fin0  p0  eb1    rstp  rstpb  fo0  e0  eb0  vdd  vss  div23
X1  fo0   p1  eb2    rstp  rstpb  fo1  e1  eb1  vdd  vss  div23
X2  fo1   p2  eb3    rstp  rstpb  fo2  e2  eb2  vdd  vss  div23
X3  fo2   p3  mb3    rstp  rstpb  fo3  e3  eb3  vdd  vss  div23
X4  fin4  p4  vss    rst4  rstb4  fo4  e4  eb4  vdd  vss  div23

* keep5 holds the complement of p5
XPM3A   m3s      e4       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPM3B   mb3      keep5    m3s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNM3A   mb3      e4       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNM3B   mb3      keep5    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* While n5 is low the last cell is held in its restart state with its
* clock high, which turns off every stage of the cell and leaves no
* fight with the restart devices. p5 changes only just after an output
* edge, when the other cells are in that same state, so the cell joins
* or leaves the chain at a cycle boundary.
XPM4    fo3b     fo3      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNM4    fo3b     fo3      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPM5A   fin4     fo3b     vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPM5B   fin4     p5       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNM5A   fin4     fo3b     m5s      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNM5B   m5s      p5       vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPM6A   rst4     rstpb    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPM6B   rst4     p5       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNM6A   rst4     rstpb    m6s      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNM6B   m6s      p5       vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPM7    rstb4    rst4     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNM7    rstb4    rst4     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* The restart leaves modout of the first cell high. Latch m stays clear
* until that pulse has ended, so the restart makes no output edge of its own.
XPG1A   g1s      rstp     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPG1B   m        mb       g1s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNG1A   m        rstp     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNG1B   m        mb       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPG2A   g2s      eb0      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPG2B   g2s      rstpb    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPG2C   mb       m        g2s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNG2A   mb       eb0      g2t      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNG2B   g2t      rstpb    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNG2C   mb       m        vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

XPG3A   outb     e0       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPG3B   outb     m        vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNG3A   outb     e0       g3s      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNG3B   g3s      m        vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
* Drives about 30 fF of PFD and logic input
XPG4    out      outb     vdd      vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG4    out      outb     vss      vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58

* Estimated wire load
Cwo  out  vss  3f

.ends divider
