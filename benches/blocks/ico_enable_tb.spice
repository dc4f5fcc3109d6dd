ico_enable_tb: ring from en low to high at codes 0, 32 and 63, peak frequency and settling before the first divider restart
* ==============================================================================
* ico_enable_tb.spice      Ring start-up at enable, peak and settling
* ==============================================================================

.include header.spice
.include ../../cells/bias.spice
.include ../../cells/v2i_p.spice
.include ../../cells/v2i_i.spice
.include ../../cells/ico.spice

.option method=trap klu

* ------------------------------------------------------------------------------
* Code and enable
* ------------------------------------------------------------------------------
* held is 1 for the settled reference (en high from the operating point) and 0
* for the enable run (en low in the operating point, rising at 20 ns)
.param code  = 32
.param held  = 0
.param bit0  = {floor(code/1)  - 2*floor(code/2)}
.param bit1  = {floor(code/2)  - 2*floor(code/4)}
.param bit2  = {floor(code/4)  - 2*floor(code/8)}
.param bit3  = {floor(code/8)  - 2*floor(code/16)}
.param bit4  = {floor(code/16) - 2*floor(code/32)}
.param bit5  = {floor(code/32) - 2*floor(code/64)}

Ven    en_s   0      PULSE({held*vdd} {vdd} 20n 150p 150p 1 2)
Ren    en_s   en     1k
Vd0    d0_s   0      {bit0*vdd}
Vd1    d1_s   0      {bit1*vdd}
Vd2    d2_s   0      {bit2*vdd}
Vd3    d3_s   0      {bit3*vdd}
Vd4    d4_s   0      {bit4*vdd}
Vd5    d5_s   0      {bit5*vdd}
Rd0    d0_s   d0     1k
Rd1    d1_s   d1     1k
Rd2    d2_s   d2     1k
Rd3    d3_s   d3     1k
Rd4    d4_s   d4     1k
Rd5    d5_s   d5     1k

* ------------------------------------------------------------------------------
* Bias, converters at their references and the ico
* ------------------------------------------------------------------------------
Vdd    vdd     0     {vdd}
Vico   vdd_ico 0     {vdd}
Xbias  en ib_ico ib_vp ib_vi vrefp vrefi vdd 0                    bias
Xvp    en vprop vrefp ib_vp vring vdd 0                           v2i_p
Xvi    en vint vrefi ib_vi vring vdd 0                            v2i_i
Xico   en d0 d1 d2 d3 d4 d5 ib_ico irp iri vring clk vdd_ico 0    ico

* Proportional input at vrefp through R_P, integral input at vrefi as in SEARCH
XRp    vprop vrefp 0  sky130_fd_pr__res_high_po  w=1 l=60
Eint   vint  0     vrefi 0  1

* Pump input diodes on the replica outputs
XMirp  irp irp 0 0  sky130_fd_pr__nfet_01v8  w=8 l=2 m=4  ad=2.32 as=2.32 pd=16.6 ps=16.6
XMiri  iri iri 0 0  sky130_fd_pr__nfet_01v8  w=4 l=2 m=3  ad=1.16 as=1.16 pd=8.58 ps=8.58

* Estimated load of the divider's first cell, postdiv and output gate
Cclk   clk 0 40f

* Starts the held ring, and matches the stopped ring of the enable run
.ic v(xico.n0)=0

.control
set num_threads=1
setplot const
let failed = 0

* ------------------------------------------------------------------------------
* Limits
* ------------------------------------------------------------------------------
* Peak: 5 % over the top target of 63 x 25 MHz, the divider's verified range.
* Settling: 29 reference cycles from the enable write to the first divider
* restart of the search.
let t_en       = 20e-9
let peak_limit = 63 * 25 * 1.05
let deadline   = 29 * 40e-9
let band       = 0.01
let t_end      = 1.42e-6

let codes      = vector(3)
let codes[1]   = 32
let codes[2]   = 63
let final_mhz  = vector(3) + 1e30
let peak_mhz   = vector(3) + 1e30
let peak_us    = vector(3) + 1e30
let settle_us  = vector(3) + 1e30
let edges      = vector(5000)
let count      = 0
let case       = 0

foreach code 0 32 63

  * ----------------------------------------------------------------------------
  * Settled frequency, en high from the operating point
  * ----------------------------------------------------------------------------
  alterparam code = $code
  alterparam held = 1
  reset
  tran 15p 0.25u 0 15p
  let th = 0.5 * v(vdd_ico)[0]
  let first = 1e30
  let last = 0
  meas tran first when v(clk)=$&th rise=1 td=0.1u > /dev/null
  meas tran last when v(clk)=$&th rise=last > /dev/null
  let periods = 0
  let tk = first
  while tk < last
    let after = tk + 0.1e-9
    meas tran tk when v(clk)=$&th rise=1 td=$&after > /dev/null
    let periods = periods + 1
    if periods > 4990
      echo "ERROR: code $code: edge search of the held ring did not end"
      quit 1
    end
  end
  if first > 1e29 or periods < 10
    echo "ERROR: code $code: the held ring did not run"
    quit 1
  end
  let const.final_mhz[const.case] = 1e-6 * periods / (last - first)

  * ----------------------------------------------------------------------------
  * Enable run, every rising edge of clk
  * ----------------------------------------------------------------------------
  alterparam held = 0
  reset
  tran 15p 1.42u 0 15p
  let th = 0.5 * v(vdd_ico)[0]
  let last = 0
  meas tran last when v(clk)=$&th rise=last > /dev/null
  let const.count = 0
  let tk = const.t_en
  while tk < last
    let after = tk + 0.1e-9
    meas tran tk when v(clk)=$&th rise=1 td=$&after > /dev/null
    let const.edges[const.count] = tk
    let const.count = const.count + 1
    if const.count > 4990
      echo "ERROR: code $code: more edges than the bench holds"
      quit 1
    end
  end
  if const.count < 20 or last < const.t_end - 0.1e-6
    echo "ERROR: code $code: the ring is not running at the end of the enable run"
    quit 1
  end

  * Peak over single periods, settling as the end of the last period off by
  * more than the band
  setplot const
  let starts = edges[0, count - 2]
  let ends   = edges[1, count - 1]
  let f = 1e-6 / (ends - starts)
  let top = vecmax(f)
  let peak_mhz[case] = top
  let k = 0
  let late = 0
  let t_peak = 0
  while k < count - 1
    if f[k] = top
      let t_peak = ends[k]
    end
    if abs(f[k] / final_mhz[case] - 1) > band
      let late = ends[k]
    end
    let k = k + 1
  end
  let peak_us[case]   = 1e6 * (t_peak - t_en)
  let settle_us[case] = 1e6 * (late - t_en)
  let case = case + 1
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
setplot const
let final_mhz_0   = final_mhz[0]
let final_mhz_32  = final_mhz[1]
let final_mhz_63  = final_mhz[2]
let peak_mhz_0    = peak_mhz[0]
let peak_mhz_32   = peak_mhz[1]
let peak_mhz_63   = peak_mhz[2]
let peak_us_0     = peak_us[0]
let peak_us_32    = peak_us[1]
let peak_us_63    = peak_us[2]
let settle_us_0   = settle_us[0]
let settle_us_32  = settle_us[1]
let settle_us_63  = settle_us[2]
let peak_worst_mhz  = vecmax(peak_mhz)
let settle_worst_us = vecmax(settle_us)
let deadline_us     = 1e6 * deadline
print final_mhz_0 peak_mhz_0 peak_us_0 settle_us_0
print final_mhz_32 peak_mhz_32 peak_us_32 settle_us_32
print final_mhz_63 peak_mhz_63 peak_us_63 settle_us_63
print peak_worst_mhz peak_limit settle_worst_us deadline_us
if vecmax(final_mhz) > 1e29 or vecmax(settle_us) > 1e29
  echo "ERROR: a result was not computed"
  quit 1
end
if peak_worst_mhz >= peak_limit
  echo "FAIL: the ring passes the peak limit at enable"
  let failed = 1
end
if settle_worst_us >= deadline_us
  echo "FAIL: the ring is not within 1 % of its settled frequency at the first divider restart"
  let failed = 1
end
if failed > 0
  quit 1
end
.endc
.end
