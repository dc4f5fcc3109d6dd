* ==============================================================================
* postdiv.spice            Output clock post-divider, divide by 1, 2 or 4
* ==============================================================================

.subckt postdiv clk s0 s1 out vdd vss

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------
XPI1    clkb     clk      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNI1    clkb     clk      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPI2    ck       clkb     vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94
XNI2    ck       clkb     vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

* ------------------------------------------------------------------------------
* First divide by two
* ------------------------------------------------------------------------------
* Output node q2 is a dynamic TSPC node, so it toggles on every edge and
* never has to hold high across an edge
* Stage sizes follow the count flop of the feedback divider cell
XP1A    s1a      q2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XP1B    x1       ck       s1a      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XN1A    x1       q2       vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

XP1C    y1       ck       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XN1B    y1       x1       s1b      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XN1C    s1b      ck       vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

XP1D    q2       y1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XN1D    q2       y1       s1c      vss  sky130_fd_pr__nfet_01v8      w=1.2   l=0.15  ad=0.348  as=0.348  pd=2.98   ps=2.98
XN1E    s1c      ck       vss      vss  sky130_fd_pr__nfet_01v8      w=1.2   l=0.15  ad=0.348  as=0.348  pd=2.98   ps=2.98

* ------------------------------------------------------------------------------
* Second divide by two
* ------------------------------------------------------------------------------
* Half the clock rate, so smaller devices
XP2A    s2a      q4       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XP2B    x2       q2       s2a      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XN2A    x2       q4       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

XP2C    y2       q2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.6   l=0.15  ad=0.174  as=0.174  pd=1.78   ps=1.78
XN2B    y2       x2       s2b      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XN2C    s2b      q2       vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

XP2D    q4       y2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XN2D    q4       y2       s2c      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XN2E    s2c      q2       vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

* ------------------------------------------------------------------------------
* Select
* ------------------------------------------------------------------------------
* Selects are static while the clock runs, and 11 is never applied
XPS1A   s1m      s0       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPS1B   sel1     s1       s1m      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNS1A   sel1     s0       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XNS1B   sel1     s1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPS2A   pass1    sel1     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPS2B   pass1    ck       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNS2A   pass1    sel1     s2m      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNS2B   s2m      ck       vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPS3A   pass2    s0       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPS3B   pass2    q2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNS3A   pass2    s0       s3m      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNS3B   s3m      q2       vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPS4A   pass4    s1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XPS4B   pass4    q4       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNS4A   pass4    s1       s4m      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNS4B   s4m      q4       vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
* Drives the AUX gate input, about 5 fF
XPS5A   out      pass1    vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1
XPS5B   out      pass2    vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1
XPS5C   out      pass4    vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1
XNS5A   out      pass1    s5s1     vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1
XNS5B   s5s1     pass2    s5s2     vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1
XNS5C   s5s2     pass4    vss      vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1

* Estimated wire load
Cwo  out  vss  2f

.ends postdiv
