* ==============================================================================
* pfd.spice                Tri-state phase-frequency detector with lock flag
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt pfd_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
XMP  y a vdd vdd  sky130_fd_pr__pfet_01v8  w={wp} l={l}  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN  y a vss vss  sky130_fd_pr__nfet_01v8  w={wn} l={l}  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss wn=0.84 wp=0.84
XMPA  y  a vdd vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB  y  b vdd vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA  y  a s1  vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB  s1 b vss vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends pfd_nand2

.subckt pfd_nand3 a b c y vdd vss wn=1.26 wp=0.84
XMPA  y  a vdd vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB  y  b vdd vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPC  y  c vdd vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA  y  a s1  vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB  s1 b s2  vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNC  s2 c vss vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends pfd_nand3

.subckt pfd_nor2 a b y vdd vss wn=0.42 wp=1.68
XMPA  s1 a vdd vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB  y  b s1  vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA  y  a vss vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB  y  b vss vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends pfd_nor2

.subckt pfd_aoi21 a b c y vdd vss wn=0.84 wp=1.68
XMPA  s1 a vdd vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB  s1 b vdd vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPC  y  c s1  vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA  y  a s2  vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB  s2 b vss vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNC  y  c vss vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends pfd_aoi21

* Always-on transmission gate, used as the matched delay of one inverter
.subckt pfd_pass a y vdd vss
XMP  y vss a vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN  y vdd a vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pfd_pass

* ------------------------------------------------------------------------------
* Edge flip-flop with clear, D tied high
* ------------------------------------------------------------------------------

.subckt pfd_edge clk clrb q vdd vss
X1  n4 n2          n1 vdd vss  pfd_nand2
X2  n1 clk clrb    n2 vdd vss  pfd_nand3  wn=1.26 wp=1.68
X3  n2 clk n4      n3 vdd vss  pfd_nand3
X4  n3 clrb        n4 vdd vss  pfd_nand2  wn=0.42 wp=0.42
* Output gates upsized to shorten the clear, which sets the reset width
X5  n2 qb          q  vdd vss  pfd_nand2  wn=1.68 wp=1.68
X6  q  n3 clrb     qb vdd vss  pfd_nand3  wn=1.26 wp=1.68
.ends pfd_edge

* ------------------------------------------------------------------------------
* D flip-flop with clear
* ------------------------------------------------------------------------------

.subckt pfd_dff d clk clrb q vdd vss
X1  n4 n2          n1 vdd vss  pfd_nand2
X2  n1 clk clrb    n2 vdd vss  pfd_nand3
X3  n2 clk n4      n3 vdd vss  pfd_nand3
X4  n3 d clrb      n4 vdd vss  pfd_nand3
X5  n2 qb          q  vdd vss  pfd_nand2
X6  q  n3 clrb     qb vdd vss  pfd_nand3
.ends pfd_dff

* ------------------------------------------------------------------------------
* Complementary output driver
* ------------------------------------------------------------------------------

* The bar side has two inverters and the true side a pass gate and an inverter,
* so both outputs switch at the same time for the pump switches.
.subckt pfd_drive qb out outb vdd vss
XI1  qb   mid  vdd vss  pfd_inv  wn=0.42 wp=0.84
XI2  mid  outb vdd vss  pfd_inv  wn=1.26 wp=2.52
XT1  qb   pass vdd vss  pfd_pass
XI3  pass out  vdd vss  pfd_inv  wn=1.26 wp=2.52
.ends pfd_drive

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------

.subckt pfd en ref div up upb dn dnb wide vdd vss

* Input flip-flops
XFU  ref  clrb  qup  vdd vss  pfd_edge
XFD  div  clrb  qdn  vdd vss  pfd_edge

* Reset path
* The loop is three gates long (AOI, clear, flip-flop output), which gives
* 170 to 290 ps of up/dn overlap from ff to ss and removes the dead zone of
* the pumps. A longer chain cannot fit, because the delay spreads 1.6 times
* over the corners. The AOI also holds both flip-flops clear while en is low.
XR0  en           enb   vdd vss  pfd_inv
* Drives the eight clear inputs of both flip-flops
XR1  qup qdn enb  clrb  vdd vss  pfd_aoi21  wn=3.36 wp=4.2

* Pump drivers
* The flip-flop outputs see only the AOI and one inverter each
XBU  qup  xup  vdd vss  pfd_inv  wn=0.84 wp=1.68
XBD  qdn  xdn  vdd vss  pfd_inv  wn=0.84 wp=1.68
XDU  xup  up  upb  vdd vss  pfd_drive
XDD  xdn  dn  dnb  vdd vss  pfd_drive

* Lock window
* The chain of L = 0.7 inverters delays the start of each pulse by about 1 ns.
* The flag flip-flop samples it as the pulse ends, so it is set only when the
* pulse outlasted the chain.
XW0  xup xdn    busy   vdd vss  pfd_nand2
XW1  busy       idle   vdd vss  pfd_inv
XW2  busy       win1   vdd vss  pfd_inv  wn=0.42 wp=0.84 l=0.7
XW3  win1       win2   vdd vss  pfd_inv  wn=0.42 wp=0.84 l=0.7
XW4  win2       win3   vdd vss  pfd_inv  wn=0.42 wp=0.84 l=0.7
XW5  win3       late   vdd vss  pfd_inv  wn=0.42 wp=0.84 l=0.7
XWF  late idle en  wide  vdd vss  pfd_dff

.ends pfd
