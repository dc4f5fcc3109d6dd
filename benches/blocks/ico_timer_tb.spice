ico_timer_tb: bypass timer of the ico retriggered by d0 alone, edge pulse width, discharge of tm and hold of the bypass
* ==============================================================================
* ico_timer_tb.spice       Bypass retrigger on a single code bit
* ==============================================================================

.include header.spice
.include ../../cells/bias.spice
.include ../../cells/ico.spice

.option method=trap klu

* ------------------------------------------------------------------------------
* Bias and ico, ring stopped
* ------------------------------------------------------------------------------
* vring is held at its running level, so the DAC and the timers work as in the
* loop while the ring itself costs no time steps
Vdd    vdd     0     {vdd}
Ven    en      0     {vdd}
Xbias  en ib_ico ib_vp ib_vi vrefp vrefi vdd 0                    bias
Xico   en d0 d1 d2 d3 d4 d5 ib_ico irp iri vring clk vdd 0        ico
Vring  vring   0     1.0
Cclk   clk     0     40f

* Converter and pump input diodes
XMvp   ib_vp ib_vp 0 0  sky130_fd_pr__nfet_01v8  w=5 l=4        ad=1.45 as=1.45 pd=10.6 ps=10.6
XMvi   ib_vi ib_vi 0 0  sky130_fd_pr__nfet_01v8  w=4 l=2 m=10   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMirp  irp   irp   0 0  sky130_fd_pr__nfet_01v8  w=8 l=2 m=4    ad=2.32 as=2.32 pd=16.6 ps=16.6
XMiri  iri   iri   0 0  sky130_fd_pr__nfet_01v8  w=4 l=2 m=3    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Code 32, then d0 alone rises at 0.2 us and falls at 4.2 us
* ------------------------------------------------------------------------------
Vd0    d0_s    0     PWL(0 0 0.2u 0 0.2001u {vdd} 4.2u {vdd} 4.2001u 0)
Vd1    d1_s    0     0
Vd2    d2_s    0     0
Vd3    d3_s    0     0
Vd4    d4_s    0     0
Vd5    d5_s    0     {vdd}
Rd0    d0_s    d0    1k
Rd1    d1_s    d1    1k
Rd2    d2_s    d2    1k
Rd3    d3_s    d3    1k
Rd4    d4_s    d4    1k
Rd5    d5_s    d5    1k

.control
set num_threads=1
tran 0.1n 8u 0 0.5n

let nan = 1e30
let th  = 0.5 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]

* ------------------------------------------------------------------------------
* Bypass released before each edge
* ------------------------------------------------------------------------------
let byp_before_rise = nan
let byp_before_fall = nan
meas tran byp_before_rise find v(xico.byp) at=0.19u > /dev/null
meas tran byp_before_fall find v(xico.byp) at=4.19u > /dev/null
if byp_before_rise < th or byp_before_fall < th
  echo "ERROR: the bypass was not released before a code edge"
  quit 1
end

* ------------------------------------------------------------------------------
* Rising d0: pulse until the slow copy dlb falls
* ------------------------------------------------------------------------------
let t_edge = nan
let t_pulse = nan
let t_empty = nan
let t_on = nan
let t_off = nan
let tm_min = nan
meas tran t_edge  when v(d0)=$&th rise=1 > /dev/null
meas tran t_pulse when v(xico.xe0.dlb)=$&th fall=1 td=0.2u > /dev/null
meas tran t_empty when v(xico.tm)=$&low fall=1 td=0.2u > /dev/null
meas tran t_on    when v(xico.byp)=$&th fall=1 td=0.2u > /dev/null
meas tran t_off   when v(xico.byp)=$&th rise=1 td=0.3u > /dev/null
meas tran tm_min  min v(xico.tm) from=0.2u to=0.3u > /dev/null
let pulse_rise_ns = 1e9 * (t_pulse - t_edge)
let empty_rise_ns = 1e9 * (t_empty - t_edge)
let on_rise_ns    = 1e9 * (t_on - t_edge)
let hold_rise_us  = 1e6 * (t_off - t_edge)
let tm_min_rise_v = tm_min

* ------------------------------------------------------------------------------
* Falling d0: pulse until the delayed copy dl falls
* ------------------------------------------------------------------------------
let t_edge = nan
let t_pulse = nan
let t_empty = nan
let t_on = nan
let t_off = nan
let tm_min = nan
meas tran t_edge  when v(d0)=$&th fall=1 td=4.1u > /dev/null
meas tran t_pulse when v(xico.xe0.dl)=$&th fall=1 td=4.2u > /dev/null
meas tran t_empty when v(xico.tm)=$&low fall=1 td=4.2u > /dev/null
meas tran t_on    when v(xico.byp)=$&th fall=1 td=4.2u > /dev/null
meas tran t_off   when v(xico.byp)=$&th rise=1 td=4.3u > /dev/null
meas tran tm_min  min v(xico.tm) from=4.2u to=4.3u > /dev/null
let pulse_fall_ns = 1e9 * (t_pulse - t_edge)
let empty_fall_ns = 1e9 * (t_empty - t_edge)
let on_fall_ns    = 1e9 * (t_on - t_edge)
let hold_fall_us  = 1e6 * (t_off - t_edge)
let tm_min_fall_v = tm_min

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
print pulse_rise_ns empty_rise_ns on_rise_ns hold_rise_us tm_min_rise_v
print pulse_fall_ns empty_fall_ns on_fall_ns hold_fall_us tm_min_fall_v
let results = vector(10)
let results[0] = pulse_rise_ns
let results[1] = empty_rise_ns
let results[2] = on_rise_ns
let results[3] = hold_rise_us
let results[4] = tm_min_rise_v
let results[5] = pulse_fall_ns
let results[6] = empty_fall_ns
let results[7] = on_fall_ns
let results[8] = hold_fall_us
let results[9] = tm_min_fall_v
if vecmax(abs(results)) > 1e20
  echo "ERROR: a timer measure found nothing"
  quit 1
end

* tm must be emptied within the pulse, so that a lone bit restarts the full hold
if empty_rise_ns >= pulse_rise_ns or empty_fall_ns >= pulse_fall_ns
  echo "FAIL: an edge pulse ends before tm is emptied"
  quit 1
end
.endc
.end
