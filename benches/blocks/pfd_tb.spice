PFD block bench: reset width, pulse widths, gain near zero and lock window
* ==============================================================================
* pfd_tb.spice             Detector bench loaded by both pumps
* ==============================================================================

.include header.spice
.include ../../cells/pfd.spice
.include ../../cells/pump_p.spice
.include ../../cells/pump_i.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
* The detector is held clear for the first nanosecond so both flip-flops
* start empty. The pumps are enabled from the start so their gate lines
* begin settled.
Ven    en     0  PWL(0 0 1n 0 1.15n {vdd})
Vpen   pen    0  {vdd}
Vpre   preset 0  0
Vrefp  vrefp  0  0.9
Vrefi  vrefi  0  0.9
Iirp   vdd    irp  40u
Iiri   vdd    iri  20u

* ------------------------------------------------------------------------------
* Clock inputs
* ------------------------------------------------------------------------------
* The reference keeps a fixed phase and the divider input is moved by the
* offset of each cycle (positive offsets make the reference lead).
Vref   ref_src  0  PULSE(0 {vdd} 5n 150p 150p 19.85n 40n)
Rref   ref_src  ref  200
Vdiv   div_src  0  PWL(
+ 0 0  5.000n 0  5.150n {vdd}  25.000n {vdd}
+ 25.150n 0  45.000n 0  45.150n {vdd}  65.000n {vdd}
+ 65.150n 0  85.020n 0  85.170n {vdd}  105.020n {vdd}
+ 105.170n 0  124.980n 0  125.130n {vdd}  144.980n {vdd}
+ 145.130n 0  165.050n 0  165.200n {vdd}  185.050n {vdd}
+ 185.200n 0  204.950n 0  205.100n {vdd}  224.950n {vdd}
+ 225.100n 0  245.500n 0  245.650n {vdd}  265.500n {vdd}
+ 265.650n 0  284.500n 0  284.650n {vdd}  304.500n {vdd}
+ 304.650n 0  327.000n 0  327.150n {vdd}  347.000n {vdd}
+ 347.150n 0  363.000n 0  363.150n {vdd}  383.000n {vdd}
+ 383.150n 0  405.400n 0  405.550n {vdd}  425.400n {vdd}
+ 425.550n 0  445.600n 0  445.750n {vdd}  465.600n {vdd}
+ 465.750n 0  485.800n 0  485.950n {vdd}  505.800n {vdd}
+ 505.950n 0  526.000n 0  526.150n {vdd}  546.000n {vdd}
+ 546.150n 0  566.200n 0  566.350n {vdd}  586.200n {vdd}
+ 586.350n 0  606.400n 0  606.550n {vdd}  626.400n {vdd}
+ 626.550n 0  646.600n 0  646.750n {vdd}  666.600n {vdd}
+ 666.750n 0  686.800n 0  686.950n {vdd}  706.800n {vdd}
+ 706.950n 0  725.000n 0  725.150n {vdd}  745.000n {vdd}
+ 745.150n 0
+ )
Rdiv   div_src  div  200

* ------------------------------------------------------------------------------
* Detector and pump loads
* ------------------------------------------------------------------------------
XPFD   en ref div up upb dn dnb wide vdd 0  pfd
XPP    pen up upb dn dnb irp  vprop vrefp vdd 0  pump_p
XPI    pen up upb dn dnb iri  preset vrefi vint vdd 0  pump_i

* Estimated wire load on each detector output
Cup    up    0  5f
Cupb   upb   0  5f
Cdn    dn    0  5f
Cdnb   dnb   0  5f
* Estimated load of the logic on wide
Cwide  wide  0  10f
* Estimated converter input gates
Cvp    vprop 0  50f
Cvi    vint  0  50f

.option method=trap
.ic v(vint)=0.9 v(vprop)=0.9

.control
set num_threads=1
set failed = 0
tran 2p 765n 0 5p

let half = v(vdd)[0]/2

* Pulse widths for every cycle
let upw_zero = -1e30
meas tran upw_zero trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
if upw_zero < -1e29
  echo "ERROR: measure upw_zero found nothing"
  set failed = 1
end
let dnw_zero = -1e30
meas tran dnw_zero trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
if dnw_zero < -1e29
  echo "ERROR: measure dnw_zero found nothing"
  set failed = 1
end
let wide_zero = -1e30
meas tran wide_zero find v(wide) at=75.0n
if wide_zero < -1e29
  echo "ERROR: measure wide_zero found nothing"
  set failed = 1
end
let upw_p20 = -1e30
meas tran upw_p20 trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
if upw_p20 < -1e29
  echo "ERROR: measure upw_p20 found nothing"
  set failed = 1
end
let dnw_p20 = -1e30
meas tran dnw_p20 trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
if dnw_p20 < -1e29
  echo "ERROR: measure dnw_p20 found nothing"
  set failed = 1
end
let wide_p20 = -1e30
meas tran wide_p20 find v(wide) at=115.0n
if wide_p20 < -1e29
  echo "ERROR: measure wide_p20 found nothing"
  set failed = 1
end
let upw_m20 = -1e30
meas tran upw_m20 trig v(up) val=$&half rise=4 targ v(up) val=$&half fall=4
if upw_m20 < -1e29
  echo "ERROR: measure upw_m20 found nothing"
  set failed = 1
end
let dnw_m20 = -1e30
meas tran dnw_m20 trig v(dn) val=$&half rise=4 targ v(dn) val=$&half fall=4
if dnw_m20 < -1e29
  echo "ERROR: measure dnw_m20 found nothing"
  set failed = 1
end
let wide_m20 = -1e30
meas tran wide_m20 find v(wide) at=155.0n
if wide_m20 < -1e29
  echo "ERROR: measure wide_m20 found nothing"
  set failed = 1
end
let upw_p50 = -1e30
meas tran upw_p50 trig v(up) val=$&half rise=5 targ v(up) val=$&half fall=5
if upw_p50 < -1e29
  echo "ERROR: measure upw_p50 found nothing"
  set failed = 1
end
let dnw_p50 = -1e30
meas tran dnw_p50 trig v(dn) val=$&half rise=5 targ v(dn) val=$&half fall=5
if dnw_p50 < -1e29
  echo "ERROR: measure dnw_p50 found nothing"
  set failed = 1
end
let wide_p50 = -1e30
meas tran wide_p50 find v(wide) at=195.0n
if wide_p50 < -1e29
  echo "ERROR: measure wide_p50 found nothing"
  set failed = 1
end
let upw_m50 = -1e30
meas tran upw_m50 trig v(up) val=$&half rise=6 targ v(up) val=$&half fall=6
if upw_m50 < -1e29
  echo "ERROR: measure upw_m50 found nothing"
  set failed = 1
end
let dnw_m50 = -1e30
meas tran dnw_m50 trig v(dn) val=$&half rise=6 targ v(dn) val=$&half fall=6
if dnw_m50 < -1e29
  echo "ERROR: measure dnw_m50 found nothing"
  set failed = 1
end
let wide_m50 = -1e30
meas tran wide_m50 find v(wide) at=235.0n
if wide_m50 < -1e29
  echo "ERROR: measure wide_m50 found nothing"
  set failed = 1
end
let upw_p500 = -1e30
meas tran upw_p500 trig v(up) val=$&half rise=7 targ v(up) val=$&half fall=7
if upw_p500 < -1e29
  echo "ERROR: measure upw_p500 found nothing"
  set failed = 1
end
let dnw_p500 = -1e30
meas tran dnw_p500 trig v(dn) val=$&half rise=7 targ v(dn) val=$&half fall=7
if dnw_p500 < -1e29
  echo "ERROR: measure dnw_p500 found nothing"
  set failed = 1
end
let wide_p500 = -1e30
meas tran wide_p500 find v(wide) at=275.0n
if wide_p500 < -1e29
  echo "ERROR: measure wide_p500 found nothing"
  set failed = 1
end
let upw_m500 = -1e30
meas tran upw_m500 trig v(up) val=$&half rise=8 targ v(up) val=$&half fall=8
if upw_m500 < -1e29
  echo "ERROR: measure upw_m500 found nothing"
  set failed = 1
end
let dnw_m500 = -1e30
meas tran dnw_m500 trig v(dn) val=$&half rise=8 targ v(dn) val=$&half fall=8
if dnw_m500 < -1e29
  echo "ERROR: measure dnw_m500 found nothing"
  set failed = 1
end
let wide_m500 = -1e30
meas tran wide_m500 find v(wide) at=315.0n
if wide_m500 < -1e29
  echo "ERROR: measure wide_m500 found nothing"
  set failed = 1
end
let upw_p2000 = -1e30
meas tran upw_p2000 trig v(up) val=$&half rise=9 targ v(up) val=$&half fall=9
if upw_p2000 < -1e29
  echo "ERROR: measure upw_p2000 found nothing"
  set failed = 1
end
let dnw_p2000 = -1e30
meas tran dnw_p2000 trig v(dn) val=$&half rise=9 targ v(dn) val=$&half fall=9
if dnw_p2000 < -1e29
  echo "ERROR: measure dnw_p2000 found nothing"
  set failed = 1
end
let wide_p2000 = -1e30
meas tran wide_p2000 find v(wide) at=355.0n
if wide_p2000 < -1e29
  echo "ERROR: measure wide_p2000 found nothing"
  set failed = 1
end
let upw_m2000 = -1e30
meas tran upw_m2000 trig v(up) val=$&half rise=10 targ v(up) val=$&half fall=10
if upw_m2000 < -1e29
  echo "ERROR: measure upw_m2000 found nothing"
  set failed = 1
end
let dnw_m2000 = -1e30
meas tran dnw_m2000 trig v(dn) val=$&half rise=10 targ v(dn) val=$&half fall=10
if dnw_m2000 < -1e29
  echo "ERROR: measure dnw_m2000 found nothing"
  set failed = 1
end
let wide_m2000 = -1e30
meas tran wide_m2000 find v(wide) at=395.0n
if wide_m2000 < -1e29
  echo "ERROR: measure wide_m2000 found nothing"
  set failed = 1
end
let upw_w400 = -1e30
meas tran upw_w400 trig v(up) val=$&half rise=11 targ v(up) val=$&half fall=11
if upw_w400 < -1e29
  echo "ERROR: measure upw_w400 found nothing"
  set failed = 1
end
let dnw_w400 = -1e30
meas tran dnw_w400 trig v(dn) val=$&half rise=11 targ v(dn) val=$&half fall=11
if dnw_w400 < -1e29
  echo "ERROR: measure dnw_w400 found nothing"
  set failed = 1
end
let wide_w400 = -1e30
meas tran wide_w400 find v(wide) at=435.0n
if wide_w400 < -1e29
  echo "ERROR: measure wide_w400 found nothing"
  set failed = 1
end
let upw_w600 = -1e30
meas tran upw_w600 trig v(up) val=$&half rise=12 targ v(up) val=$&half fall=12
if upw_w600 < -1e29
  echo "ERROR: measure upw_w600 found nothing"
  set failed = 1
end
let dnw_w600 = -1e30
meas tran dnw_w600 trig v(dn) val=$&half rise=12 targ v(dn) val=$&half fall=12
if dnw_w600 < -1e29
  echo "ERROR: measure dnw_w600 found nothing"
  set failed = 1
end
let wide_w600 = -1e30
meas tran wide_w600 find v(wide) at=475.0n
if wide_w600 < -1e29
  echo "ERROR: measure wide_w600 found nothing"
  set failed = 1
end
let upw_w800 = -1e30
meas tran upw_w800 trig v(up) val=$&half rise=13 targ v(up) val=$&half fall=13
if upw_w800 < -1e29
  echo "ERROR: measure upw_w800 found nothing"
  set failed = 1
end
let dnw_w800 = -1e30
meas tran dnw_w800 trig v(dn) val=$&half rise=13 targ v(dn) val=$&half fall=13
if dnw_w800 < -1e29
  echo "ERROR: measure dnw_w800 found nothing"
  set failed = 1
end
let wide_w800 = -1e30
meas tran wide_w800 find v(wide) at=515.0n
if wide_w800 < -1e29
  echo "ERROR: measure wide_w800 found nothing"
  set failed = 1
end
let upw_w1000 = -1e30
meas tran upw_w1000 trig v(up) val=$&half rise=14 targ v(up) val=$&half fall=14
if upw_w1000 < -1e29
  echo "ERROR: measure upw_w1000 found nothing"
  set failed = 1
end
let dnw_w1000 = -1e30
meas tran dnw_w1000 trig v(dn) val=$&half rise=14 targ v(dn) val=$&half fall=14
if dnw_w1000 < -1e29
  echo "ERROR: measure dnw_w1000 found nothing"
  set failed = 1
end
let wide_w1000 = -1e30
meas tran wide_w1000 find v(wide) at=555.0n
if wide_w1000 < -1e29
  echo "ERROR: measure wide_w1000 found nothing"
  set failed = 1
end
let upw_w1200 = -1e30
meas tran upw_w1200 trig v(up) val=$&half rise=15 targ v(up) val=$&half fall=15
if upw_w1200 < -1e29
  echo "ERROR: measure upw_w1200 found nothing"
  set failed = 1
end
let dnw_w1200 = -1e30
meas tran dnw_w1200 trig v(dn) val=$&half rise=15 targ v(dn) val=$&half fall=15
if dnw_w1200 < -1e29
  echo "ERROR: measure dnw_w1200 found nothing"
  set failed = 1
end
let wide_w1200 = -1e30
meas tran wide_w1200 find v(wide) at=595.0n
if wide_w1200 < -1e29
  echo "ERROR: measure wide_w1200 found nothing"
  set failed = 1
end
let upw_w1400 = -1e30
meas tran upw_w1400 trig v(up) val=$&half rise=16 targ v(up) val=$&half fall=16
if upw_w1400 < -1e29
  echo "ERROR: measure upw_w1400 found nothing"
  set failed = 1
end
let dnw_w1400 = -1e30
meas tran dnw_w1400 trig v(dn) val=$&half rise=16 targ v(dn) val=$&half fall=16
if dnw_w1400 < -1e29
  echo "ERROR: measure dnw_w1400 found nothing"
  set failed = 1
end
let wide_w1400 = -1e30
meas tran wide_w1400 find v(wide) at=635.0n
if wide_w1400 < -1e29
  echo "ERROR: measure wide_w1400 found nothing"
  set failed = 1
end
let upw_w1600 = -1e30
meas tran upw_w1600 trig v(up) val=$&half rise=17 targ v(up) val=$&half fall=17
if upw_w1600 < -1e29
  echo "ERROR: measure upw_w1600 found nothing"
  set failed = 1
end
let dnw_w1600 = -1e30
meas tran dnw_w1600 trig v(dn) val=$&half rise=17 targ v(dn) val=$&half fall=17
if dnw_w1600 < -1e29
  echo "ERROR: measure dnw_w1600 found nothing"
  set failed = 1
end
let wide_w1600 = -1e30
meas tran wide_w1600 find v(wide) at=675.0n
if wide_w1600 < -1e29
  echo "ERROR: measure wide_w1600 found nothing"
  set failed = 1
end
let upw_w1800 = -1e30
meas tran upw_w1800 trig v(up) val=$&half rise=18 targ v(up) val=$&half fall=18
if upw_w1800 < -1e29
  echo "ERROR: measure upw_w1800 found nothing"
  set failed = 1
end
let dnw_w1800 = -1e30
meas tran dnw_w1800 trig v(dn) val=$&half rise=18 targ v(dn) val=$&half fall=18
if dnw_w1800 < -1e29
  echo "ERROR: measure dnw_w1800 found nothing"
  set failed = 1
end
let wide_w1800 = -1e30
meas tran wide_w1800 find v(wide) at=715.0n
if wide_w1800 < -1e29
  echo "ERROR: measure wide_w1800 found nothing"
  set failed = 1
end

* Complementary output alignment
let chain = -1e30
meas tran chain trig v(xpfd.busy) val=$&half td=324.0n rise=1 targ v(xpfd.late) val=$&half td=324.0n rise=1
if chain < -1e29
  echo "ERROR: measure chain found nothing"
  set failed = 1
end
let skew_up_on = -1e30
meas tran skew_up_on trig v(up) val=$&half rise=2 targ v(upb) val=$&half fall=2
if skew_up_on < -1e29
  echo "ERROR: measure skew_up_on found nothing"
  set failed = 1
end
let skew_up_off = -1e30
meas tran skew_up_off trig v(up) val=$&half fall=2 targ v(upb) val=$&half rise=2
if skew_up_off < -1e29
  echo "ERROR: measure skew_up_off found nothing"
  set failed = 1
end
let skew_dn_on = -1e30
meas tran skew_dn_on trig v(dn) val=$&half rise=2 targ v(dnb) val=$&half fall=2
if skew_dn_on < -1e29
  echo "ERROR: measure skew_dn_on found nothing"
  set failed = 1
end
let skew_dn_off = -1e30
meas tran skew_dn_off trig v(dn) val=$&half fall=2 targ v(dnb) val=$&half rise=2
if skew_dn_off < -1e29
  echo "ERROR: measure skew_dn_off found nothing"
  set failed = 1
end

if $failed = 1
  echo "ERROR: pfd_tb failed"
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let reset_ps = (upw_zero + dnw_zero)/2*1e12
echo "pfd.reset_ps = $&reset_ps"

let diff_zero = (upw_zero - dnw_zero)*1e12
echo "pfd.diff_zero_ps = $&diff_zero"
let diff_p20 = (upw_p20 - dnw_p20)*1e12
echo "pfd.diff_p20_ps = $&diff_p20"
let diff_m20 = (upw_m20 - dnw_m20)*1e12
echo "pfd.diff_m20_ps = $&diff_m20"
let diff_p50 = (upw_p50 - dnw_p50)*1e12
echo "pfd.diff_p50_ps = $&diff_p50"
let diff_m50 = (upw_m50 - dnw_m50)*1e12
echo "pfd.diff_m50_ps = $&diff_m50"
let up_p500 = upw_p500*1e12
let dn_p500 = dnw_p500*1e12
echo "pfd.up_p500_ps = $&up_p500"
echo "pfd.dn_p500_ps = $&dn_p500"
let up_m500 = upw_m500*1e12
let dn_m500 = dnw_m500*1e12
echo "pfd.up_m500_ps = $&up_m500"
echo "pfd.dn_m500_ps = $&dn_m500"
let up_p2000 = upw_p2000*1e12
let dn_p2000 = dnw_p2000*1e12
echo "pfd.up_p2000_ps = $&up_p2000"
echo "pfd.dn_p2000_ps = $&dn_p2000"
let up_m2000 = upw_m2000*1e12
let dn_m2000 = dnw_m2000*1e12
echo "pfd.up_m2000_ps = $&up_m2000"
echo "pfd.dn_m2000_ps = $&dn_m2000"

* Flag as a logic level, 1 above half supply
let flag_zero = wide_zero gt half
echo "pfd.wide_zero = $&flag_zero"
let flag_p20 = wide_p20 gt half
echo "pfd.wide_p20 = $&flag_p20"
let flag_m20 = wide_m20 gt half
echo "pfd.wide_m20 = $&flag_m20"
let flag_p50 = wide_p50 gt half
echo "pfd.wide_p50 = $&flag_p50"
let flag_m50 = wide_m50 gt half
echo "pfd.wide_m50 = $&flag_m50"
let flag_p500 = wide_p500 gt half
echo "pfd.wide_p500 = $&flag_p500"
let flag_m500 = wide_m500 gt half
echo "pfd.wide_m500 = $&flag_m500"
let flag_p2000 = wide_p2000 gt half
echo "pfd.wide_p2000 = $&flag_p2000"
let flag_m2000 = wide_m2000 gt half
echo "pfd.wide_m2000 = $&flag_m2000"
let flag_w400 = wide_w400 gt half
echo "pfd.wide_w400 = $&flag_w400"
let flag_w600 = wide_w600 gt half
echo "pfd.wide_w600 = $&flag_w600"
let flag_w800 = wide_w800 gt half
echo "pfd.wide_w800 = $&flag_w800"
let flag_w1000 = wide_w1000 gt half
echo "pfd.wide_w1000 = $&flag_w1000"
let flag_w1200 = wide_w1200 gt half
echo "pfd.wide_w1200 = $&flag_w1200"
let flag_w1400 = wide_w1400 gt half
echo "pfd.wide_w1400 = $&flag_w1400"
let flag_w1600 = wide_w1600 gt half
echo "pfd.wide_w1600 = $&flag_w1600"
let flag_w1800 = wide_w1800 gt half
echo "pfd.wide_w1800 = $&flag_w1800"

* Lock window as the first swept offset that sets the flag
let window_ps = -1
if flag_w1800 = 1
  let window_ps = 1800
end
if flag_w1600 = 1
  let window_ps = 1600
end
if flag_w1400 = 1
  let window_ps = 1400
end
if flag_w1200 = 1
  let window_ps = 1200
end
if flag_w1000 = 1
  let window_ps = 1000
end
if flag_w800 = 1
  let window_ps = 800
end
if flag_w600 = 1
  let window_ps = 600
end
if flag_w400 = 1
  let window_ps = 400
end
if window_ps < 0
  echo "ERROR: no swept offset up to 1800 ps set wide"
  quit 1
end
let window_width_ps = window_ps + reset_ps
echo "pfd.window_offset_ps = $&window_ps"
echo "pfd.window_width_ps = $&window_width_ps"
let chain_ps = chain*1e12
echo "pfd.window_chain_ps = $&chain_ps"

let skew_up_on_ps = skew_up_on*1e12
echo "pfd.skew_up_on_ps = $&skew_up_on_ps"
let skew_up_off_ps = skew_up_off*1e12
echo "pfd.skew_up_off_ps = $&skew_up_off_ps"
let skew_dn_on_ps = skew_dn_on*1e12
echo "pfd.skew_dn_on_ps = $&skew_dn_on_ps"
let skew_dn_off_ps = skew_dn_off*1e12
echo "pfd.skew_dn_off_ps = $&skew_dn_off_ps"
quit 0
.endc

.end
