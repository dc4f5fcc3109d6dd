divider block testbench: ratio, restart, top band and power
* ==============================================================================
* divider_tb.spice         Feedback divider block testbench
* ==============================================================================

.include header.spice
.include ../../cells/div23.spice
.include ../../cells/divider.spice

* ------------------------------------------------------------------------------
* Case parameters
* ------------------------------------------------------------------------------
* nval is the ratio after the first restart and nnew the ratio applied at
* tchange, so a run with nnew = nval keeps one ratio throughout. With
* again = 0 the second restart moves out of the run.
.param fclk    = 800e6
.param nval    = 32
.param nnew    = 32
.param again   = 1
.param per     = {1/fclk}
.param trst1   = {10.3*per}
.param trstoff = {trst1 + 3.5*nval*per + (1 - again)}
.param trst2   = {trst1 + 4*nval*per + 0.37*per + (1 - again)}
.param tchange = {trst1 + 2.4*nval*per}
.param tedge   = 150p

.param b0 = {floor(nval/1)  - 2*floor(nval/2)}
.param b1 = {floor(nval/2)  - 2*floor(nval/4)}
.param b2 = {floor(nval/4)  - 2*floor(nval/8)}
.param b3 = {floor(nval/8)  - 2*floor(nval/16)}
.param b4 = {floor(nval/16) - 2*floor(nval/32)}
.param b5 = {floor(nval/32) - 2*floor(nval/64)}
.param c0 = {floor(nnew/1)  - 2*floor(nnew/2)}
.param c1 = {floor(nnew/2)  - 2*floor(nnew/4)}
.param c2 = {floor(nnew/4)  - 2*floor(nnew/8)}
.param c3 = {floor(nnew/8)  - 2*floor(nnew/16)}
.param c4 = {floor(nnew/16) - 2*floor(nnew/32)}
.param c5 = {floor(nnew/32) - 2*floor(nnew/64)}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The clock driver has its own supply so that the divider's power is read alone
Vdd   vdd   0  {vdd}
Vdrv  vdrv  0  {vdd}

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

* Estimate of the post-divider and output gate on the same clock net
Cclk  clk   0  25f

* ------------------------------------------------------------------------------
* Ratio and restart
* ------------------------------------------------------------------------------
Vn0  n0  0  pwl(0 {b0*vdd} {tchange} {b0*vdd} {tchange + tedge} {c0*vdd})
Vn1  n1  0  pwl(0 {b1*vdd} {tchange} {b1*vdd} {tchange + tedge} {c1*vdd})
Vn2  n2  0  pwl(0 {b2*vdd} {tchange} {b2*vdd} {tchange + tedge} {c2*vdd})
Vn3  n3  0  pwl(0 {b3*vdd} {tchange} {b3*vdd} {tchange + tedge} {c3*vdd})
Vn4  n4  0  pwl(0 {b4*vdd} {tchange} {b4*vdd} {tchange + tedge} {c4*vdd})
Vn5  n5  0  pwl(0 {b5*vdd} {tchange} {b5*vdd} {tchange + tedge} {c5*vdd})

* rst rises, stays high for three output periods, falls and rises again
Vrst  rsrc  0  pwl(0 0 {trst1} 0 {trst1 + tedge} {vdd} {trstoff} {vdd} {trstoff + tedge} 0
+                  {trst2} 0 {trst2 + tedge} {vdd})
Rrst  rsrc  rst  1k

* ------------------------------------------------------------------------------
* Divider and its load
* ------------------------------------------------------------------------------
XDUT  clk  n0 n1 n2 n3 n4 n5  rst  out  vdd 0  divider

* PFD and logic inputs, estimated
Cout  out  0  30f

.option method=trap
.save v(out) v(rst) v(clk) v(vdd) v(xdut.rstp) i(vdd)

.control
set num_threads=1
set failures = 0

* Supply and top band of this corner. The header names no corner, so the
* top band is taken from the supply: 1.1 GHz at 1.71 V, 1.6 GHz at 1.89 V.
op
let vtmp = v(vdd)
set vsup = "$&vtmp"
set ftop = 1.35e9
if vtmp < 1.75
  set ftop = 1.1e9
end
if vtmp > 1.85
  set ftop = 1.6e9
end
let ftop_mhz = $ftop/1e6
echo "ftop_mhz = $&ftop_mhz"

* ------------------------------------------------------------------------------
* Ratio, restart and latency at 400 MHz, 800 MHz and the top band
* ------------------------------------------------------------------------------
foreach fin 400e6 800e6 $ftop
  foreach nn 16 31 32 63
    alterparam fclk = $fin
    alterparam nval = $nn
    alterparam nnew = $nn
    reset
    let period = 1/$fin
    let tstep  = period/50
    let tstop  = (10.3 + 6*$nn + 4)*period
    tran $&tstep $&tstop 0 $&tstep
    let period = 1/$fin
    let vh = $vsup/2
    let fmhz = $fin/1e6
    echo "case n = $nn, f_mhz = $&fmhz"

    let tr1 = -1e30
    let tr2 = -1e30
    let o1  = -1e30
    let o2  = -1e30
    let o3  = -1e30
    let o5  = -1e30
    let o6  = -1e30
    let pw1 = -1e30
    let pw2 = -1e30
    meas tran tr1 when v(rst)=$&vh rise=1
    meas tran tr2 when v(rst)=$&vh rise=2
    meas tran o1  when v(out)=$&vh rise=1 from=$&tr1
    meas tran o2  when v(out)=$&vh rise=2 from=$&tr1
    meas tran o3  when v(out)=$&vh rise=3 from=$&tr1
    meas tran o5  when v(out)=$&vh rise=1 from=$&tr2
    meas tran o6  when v(out)=$&vh rise=2 from=$&tr2
    meas tran pw1 when v(xdut.rstp)=$&vh rise=1 from=$&tr1
    meas tran pw2 when v(xdut.rstp)=$&vh fall=1 from=$&tr1
    let missing = (tr1 < -1e29) + (tr2 < -1e29) + (o1 < -1e29) + (o2 < -1e29) + (o3 < -1e29)
    let missing = missing + (o5 < -1e29) + (o6 < -1e29) + (pw1 < -1e29) + (pw2 < -1e29)
    let bad = 0
    if missing > 0
      echo "FAIL: a measure found no edge"
      let bad = bad + 1
    else
      let ratio_a  = -1e30
      let ratio_b  = -1e30
      let ratio_c  = -1e30
      let extra_a  = -1e30
      let extra_b  = -1e30
      let ratio_a  = (o2 - o1)/period
      let ratio_b  = (o3 - o2)/period
      let ratio_c  = (o6 - o5)/period
      let extra_a  = (o1 - tr1)/period - $nn
      let extra_b  = (o5 - tr2)/period - $nn
      let hold_ps  = (pw2 - pw1)*1e12
      echo "ratio_first = $&ratio_a"
      echo "ratio_held_high = $&ratio_b"
      echo "ratio_second_restart = $&ratio_c"
      echo "restart_extra_cycles_first = $&extra_a"
      echo "restart_extra_cycles_second = $&extra_b"
      echo "restart_hold_ps = $&hold_ps"
      if abs(ratio_a - $nn) > 0.05 or abs(ratio_b - $nn) > 0.05 or abs(ratio_c - $nn) > 0.05
        echo "FAIL: wrong ratio"
        let bad = bad + 1
      end
      if extra_a < 0 or extra_a > 4 or extra_b < 0 or extra_b > 4
        echo "FAIL: restart latency outside N to N + 4 cycles"
        let bad = bad + 1
      end
      if abs(extra_a - extra_b) > 1
        echo "FAIL: restart latency moves by more than one clock period"
        let bad = bad + 1
      end

      * Power in steady state at 800 MHz over one output period with rst high
      if $nn = 32 and fmhz > 799 and fmhz < 801
        let iavg = -1e30
        meas tran iavg avg i(vdd) from=$&o2 to=$&o3
        if iavg < -1e29
          echo "FAIL: no supply current measure"
          let bad = bad + 1
        else
          let power_mw = 1e30
          let power_mw = -iavg*$vsup*1e3
          echo "power_mw = $&power_mw"
          if power_mw > 2
            echo "FAIL: power above 2 mW"
            let bad = bad + 1
          end
        end
      end
    end
    let total = $failures + bad
    set failures = "$&total"
    destroy all
  end
end

* ------------------------------------------------------------------------------
* New ratio taken at a cycle boundary, 31 to 32 at 800 MHz
* ------------------------------------------------------------------------------
alterparam fclk = 800e6
alterparam nval = 31
alterparam nnew = 32
alterparam again = 0
reset
let period = 1/800e6
let tstep  = period/50
let tstop  = (10.3 + 31*6.8)*period
tran $&tstep $&tstop 0 $&tstep
let period = 1/800e6
let vh = $vsup/2
echo "case ratio change 31 to 32, f_mhz = 800"
let bad = 0
let tr1 = -1e30
meas tran tr1 when v(rst)=$&vh rise=1
let seen = 0
let k = 1
let last = -1e30
while k < 7
  let edge = -1e30
  meas tran edge when v(out)=$&vh rise=$&k from=$&tr1
  if edge < -1e29
    echo "FAIL: missing output edge after the ratio change"
    let bad = bad + 1
    break
  end
  if k > 1
    let cycles = -1e30
    let cycles = (edge - last)/period
    echo "change_period = $&cycles"
    if abs(cycles - 31) > 0.05 and abs(cycles - 32) > 0.05
      echo "FAIL: a period of neither ratio during the change"
      let bad = bad + 1
    end
    if abs(cycles - 32) < 0.05
      let seen = 1
    end
    if seen = 1 and abs(cycles - 31) < 0.05
      echo "FAIL: old ratio came back after the change"
      let bad = bad + 1
    end
  end
  let last = edge
  let k = k + 1
end
if seen = 0
  echo "FAIL: new ratio never taken"
  let bad = bad + 1
end
let total = $failures + bad
set failures = "$&total"

echo "failures = $failures"
if $failures > 0
  quit 1
end
quit 0
.endc

.end
