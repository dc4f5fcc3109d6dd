* ==============================================================================
* div23.spice              TSPC divide-by-2/3 cell for the modulus chain
* ==============================================================================

.subckt div23 fin p modinb rst rstb fo modout modoutb vdd vss

* ------------------------------------------------------------------------------
* Count flop: fo+ = NOR(fo, modout & p)
* ------------------------------------------------------------------------------
* The clocked device sits next to x1 so that charge left in the stack
* cannot reach x1 while fin is high. It is an HVT device because the
* standard one leaked x1 up by 0.5 V in a 17 ns high phase at ff, 125 C,
* 1.89 V, and y1 then fell.
XP1A    s1a      fo       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XP1B    s1b      modout   s1a      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XP1C    s1b      p        s1a      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XP1D    x1       fin      s1b      vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XN1A    x1       fo       vss      vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88
XN1B    x1       modout   s1c      vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88
XN1C    s1c      p        vss      vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88

* Two-high NMOS at 1 um pulls y1 down well inside the high phase at ss
XP2     y1       fin      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XN2A    y1       x1       s2       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XN2B    s2       fin      vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* Output stage drives the next cell's clock and this cell's own gates,
* about 8 fF
XP3     fo       y1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XN3A    fo       y1       s3       vss  sky130_fd_pr__nfet_01v8      w=1.2   l=0.15  ad=0.348  as=0.348  pd=2.98   ps=2.98
XN3B    s3       fin      vss      vss  sky130_fd_pr__nfet_01v8      w=1.2   l=0.15  ad=0.348  as=0.348  pd=2.98   ps=2.98

* ------------------------------------------------------------------------------
* Modulus flop: modout+ = fo & modin
* ------------------------------------------------------------------------------
* Output taken uninverted because a TSPC output that must stay high dips
* at every clock edge, and modout is never high two cycles running
* HVT clocked device for the same reason as XP1D
XP4A    s4a      fob      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XP4B    s4b      modinb   s4a      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XP4C    xe       fin      s4b      vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XN4A    xe       fob      vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XN4B    xe       modinb   vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

XP5     ye       fin      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XN5A    ye       xe       s5       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XN5B    s5       fin      vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

XP6     modout   ye       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XN6A    modout   ye       s6       vss  sky130_fd_pr__nfet_01v8      w=1.2   l=0.15  ad=0.348  as=0.348  pd=2.98   ps=2.98
XN6B    s6       fin      vss      vss  sky130_fd_pr__nfet_01v8      w=1.2   l=0.15  ad=0.348  as=0.348  pd=2.98   ps=2.98

* ------------------------------------------------------------------------------
* Complements
* ------------------------------------------------------------------------------
* Small fob inverter delays the fall of xe until ye has evaluated (hold)
XP7     fob      fo       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XN7     fob      fo       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XP8     modoutb  modout   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XN8     modoutb  modout   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Keepers
* ------------------------------------------------------------------------------
* The last cells hold a clock phase for up to 20 ns at a 400 MHz input.
* Weak keepers hold fo and modout through the low phase of fin.
XPK1    fo       fob      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.122  as=0.122  pd=1.42   ps=1.42
XNK1    fo       fob      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.122  as=0.122  pd=1.42   ps=1.42
XPK2    modout   modoutb  vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.122  as=0.122  pd=1.42   ps=1.42
XNK2    modout   modoutb  vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.122  as=0.122  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Restart to fo = 0, modout = 1
* ------------------------------------------------------------------------------
* Clearing x1 first turns stage two off, so y1 and fo follow without a fight.
* XNR5 overrides the precharge of ye and must stay at least its width.
XNR1    x1       rst      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPR2    y1       rstb     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNR3    fo       rst      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNR5    ye       rst      vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPR6    modout   rstb     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* Estimated wire load
Cwf  fo      vss  1f
Cwm  modout  vss  1f

.ends div23
