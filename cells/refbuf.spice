* ==============================================================================
* refbuf.spice             Schmitt reference buffer for the detector
* ==============================================================================

.subckt refbuf in out vdd vss

* ------------------------------------------------------------------------------
* Schmitt trigger
* ------------------------------------------------------------------------------
* Hysteresis of about 0.5 V keeps ringing on the 1 ns reference edges from
* double-clocking the detector.
XMP1  up1  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2  trig in   up1  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2  trig in   dn1  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.15 as=0.15 pd=1.58 ps=1.58
XMN1  dn1  in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP3  up1  trig vss  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3  dn1  trig vdd  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* Taper of about two into the detector input and the logic clock, about 30 fF
XMP4  sharp trig  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN4  sharp trig  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP5  outb  sharp vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0   l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5  outb  sharp vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6  out   outb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0   l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN6  out   outb  vss  vss  sky130_fd_pr__nfet_01v8  w=2.0   l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends refbuf
