outbuf block testbench: post-divider ratios, glitch-free gating, edges and power
* ==============================================================================
* outbuf_tb.spice          Post-divider and output driver testbench
* ==============================================================================

.include header.spice
.include ../../cells/postdiv.spice
.include ../../cells/outbuf.spice

* ------------------------------------------------------------------------------
* Case parameters
* ------------------------------------------------------------------------------
* sel is s1 s0 as a number (0, 1 or 2). The enable edges fall at several
* phases of the clock, two of them close to a rising edge at phy_in.
.param fclk  = 800e6
.param sel   = 0
.param per   = {1/fclk}
.param s0v   = {sel - 2*floor(sel/2)}
.param s1v   = {floor(sel/2)}
.param ten1  = {6.43*per}
.param ten2  = {17.93*per}
.param ten3  = {23.07*per}
.param ten4  = {37.55*per}
.param ten5  = {41.96*per}
.param tedge = 150p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Each block has its own supply so that its power is read alone
Vpost  vpost  0  {vdd}
Vout   vout   0  {vdd}
Vdrv   vdrv   0  {vdd}

* ------------------------------------------------------------------------------
* Clock from the ring's restorer
* ------------------------------------------------------------------------------
* Two kit inverters stand in for the restorer, driven through 200 ohm
Vclk  csrc  0  pulse(0 {vdd} 0 100p 100p {per/2 - 100p} {per})
Rclk  csrc  c0in  200
XPD1  c1in  c0in  vdrv  vdrv  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XND1  c1in  c0in  0     0     sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPD2  clk   c1in  vdrv  vdrv  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XND2  clk   c1in  0     0     sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* Estimate of the feedback divider's input on the same clock net
Cclk  clk  0  5f

* ------------------------------------------------------------------------------
* Selects and enable
* ------------------------------------------------------------------------------
Vs0  s0  0  {s0v*vdd}
Vs1  s1  0  {s1v*vdd}
Ven  esrc  0  pwl(0 0 {ten1} 0 {ten1 + tedge} {vdd} {ten2} {vdd} {ten2 + tedge} 0
+                 {ten3} 0 {ten3 + tedge} {vdd} {ten4} {vdd} {ten4 + tedge} 0
+                 {ten5} 0 {ten5 + tedge} {vdd})
Ren  esrc  en  1k

* ------------------------------------------------------------------------------
* Blocks and loads
* ------------------------------------------------------------------------------
XPOST  clk  s0 s1  auxclk  vpost 0  postdiv
XOUT   clk  auxclk  en  phy  aux  vout 0  outbuf

* Pad and package loads
Cphy  phy  0  200f
Caux  aux  0  100f

.option method=trap
.save v(phy) v(aux) v(clk) v(en) v(auxclk) v(vout) i(vpost) i(vout)

.control
set num_threads=1
set failures = 0

op
let vtmp = v(vout)
set vsup = "$&vtmp"

foreach sv 0 1 2
  alterparam sel = $sv
  reset
  let period = 1/800e6
  let tstep  = period/100
  let tstop  = 60*period
  tran $&tstep $&tstop 0 $&tstep
  let period = 1/800e6
  let vlo = 0.1*$vsup
  let vh  = 0.5*$vsup
  let vhi = 0.9*$vsup
  let ratio = 2^$sv
  if $sv = 0
    let ratio = 1
  end
  echo "case s1s0 = $sv, expected ratio = $&ratio"
  let bad = 0

  * Post-divider ratio and power, en high, steady state
  let a1 = -1e30
  let a2 = -1e30
  let ipost = -1e30
  let iout = -1e30
  meas tran a1 when v(aux)=$&vh rise=1 from=30e-9
  meas tran a2 when v(aux)=$&vh rise=2 from=30e-9
  meas tran ipost avg i(vpost) from=15e-9 to=20e-9
  meas tran iout avg i(vout) from=30e-9 to=45e-9
  if a2 < -1e29 or ipost < -1e29 or iout < -1e29
    echo "FAIL: a measure of ratio or power found nothing"
    let bad = bad + 1
  else
    let measured = -1e30
    let postdiv_mw = 1e30
    let outbuf_mw = 1e30
    let measured = (a2 - a1)/period
    let postdiv_mw = -ipost*$vsup*1e3
    let outbuf_mw = -iout*$vsup*1e3
    echo "postdiv_ratio = $&measured"
    echo "postdiv_power_mw = $&postdiv_mw"
    echo "outbuf_power_mw = $&outbuf_mw"
    if abs(measured - ratio) > 0.05
      echo "FAIL: post-divider ratio"
      let bad = bad + 1
    end
    if postdiv_mw > 1
      echo "FAIL: post-divider power above 1 mW"
      let bad = bad + 1
    end
    if outbuf_mw > 5
      echo "FAIL: output power above 5 mW"
      let bad = bad + 1
    end
  end

  * Edges into the loads, first whole pulses after the enable settles
  let pr = -1e30
  let pf = -1e30
  let ar = -1e30
  let af = -1e30
  meas tran pr trig v(phy) val=$&vlo rise=1 td=30e-9 targ v(phy) val=$&vhi rise=1 td=30e-9
  meas tran pf trig v(phy) val=$&vhi fall=1 td=30e-9 targ v(phy) val=$&vlo fall=1 td=30e-9
  meas tran ar trig v(aux) val=$&vlo rise=1 td=30e-9 targ v(aux) val=$&vhi rise=1 td=30e-9
  meas tran af trig v(aux) val=$&vhi fall=1 td=30e-9 targ v(aux) val=$&vlo fall=1 td=30e-9
  if pr < -1e29 or pf < -1e29 or ar < -1e29 or af < -1e29
    echo "FAIL: an edge measure found nothing"
    let bad = bad + 1
  else
    let pr_ps = pr*1e12
    let pf_ps = pf*1e12
    let ar_ps = ar*1e12
    let af_ps = af*1e12
    echo "phy_rise_ps = $&pr_ps"
    echo "phy_fall_ps = $&pf_ps"
    echo "aux_rise_ps = $&ar_ps"
    echo "aux_fall_ps = $&af_ps"
  end

  * Outputs low while en is low, from the end of the last whole pulse
  let pmax1 = -1e30
  let pmax2 = -1e30
  let amax1 = -1e30
  let amax2 = -1e30
  let w1 = (17.93 + 0.5*ratio + 0.8)*period
  let w2 = 23.0*period
  let w3 = (37.55 + 0.5*ratio + 0.8)*period
  let w4 = 41.9*period
  meas tran pmax1 max v(phy) from=$&w1 to=$&w2
  meas tran pmax2 max v(phy) from=$&w3 to=$&w4
  meas tran amax1 max v(aux) from=$&w1 to=$&w2
  meas tran amax2 max v(aux) from=$&w3 to=$&w4
  if pmax2 < -1e29 or amax2 < -1e29
    echo "FAIL: a disabled-window measure found nothing"
    let bad = bad + 1
  else
    let offmax = 1e30
    let offmax = pmax1
    if pmax2 > offmax
      let offmax = pmax2
    end
    if amax1 > offmax
      let offmax = amax1
    end
    if amax2 > offmax
      let offmax = amax2
    end
    echo "disabled_max_v = $&offmax"
    if offmax > vlo
      echo "FAIL: an output moved while en was low"
      let bad = bad + 1
    end
  end

  * Runts: every pulse crossing 10 % must reach 90 % and last at least
  * 70 % of its nominal width, on both outputs through all enable edges.
  * A pulse cut by the end of the run is not counted.
  foreach which 0 1
    set node = phy
    let nominal = 0.5*period
    if $which = 1
      set node = aux
      let nominal = 0.5*period*ratio
    end
    let tlast = (60 - 1.2*ratio)*period
    let k = 1
    let narrow = 1e9
    let pulses = 0
    while k < 80
      let tlo = -1e30
      meas tran tlo when v($node)=$&vlo rise=$&k
      if tlo < -1e29 or tlo > tlast
        break
      end
      let thi = -1e30
      let tdn = -1e30
      meas tran thi when v($node)=$&vhi rise=1 from=$&tlo
      meas tran tdn when v($node)=$&vlo fall=1 from=$&tlo
      if thi < -1e29 or tdn < -1e29
        echo "FAIL: $node pulse $&k never completed"
        let bad = bad + 1
        break
      end
      if thi > tdn
        echo "FAIL: $node pulse $&k is a runt"
        let bad = bad + 1
      end
      let width = -1e30
      let width = (tdn - tlo)/nominal
      if width < narrow
        let narrow = width
      end
      let pulses = pulses + 1
      let k = k + 1
    end
    let narrow_pct = 100*narrow
    echo "pulses_$node = $&pulses"
    echo "narrowest_pct_$node = $&narrow_pct"
    if pulses < 3
      echo "FAIL: $node made too few pulses"
      let bad = bad + 1
    end
    if narrow < 0.7
      echo "FAIL: $node pulse narrower than 70 % of nominal"
      let bad = bad + 1
    end
  end

  let total = $failures + bad
  set failures = "$&total"
  destroy all
end

echo "failures = $failures"
if $failures > 0
  quit 1
end
quit 0
.endc

.end
