Pump block bench: up and down currents against output level, net charge per cycle
* ==============================================================================
* pump_tb.spice            Both pumps driven by the detector
* ==============================================================================

.include header.spice
.include ../../cells/pfd.spice
.include ../../cells/pump_p.spice
.include ../../cells/pump_i.spice

* ------------------------------------------------------------------------------
* Supplies, references and pump currents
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
Iirp   vdd    irp  11u
Iiri   vdd    iri  5.5u

* ------------------------------------------------------------------------------
* Clock inputs
* ------------------------------------------------------------------------------
* Cycles 2 and 3 are aligned, cycle 4 gives a 10 ns up pulse and cycle 5 a
* 10 ns down pulse.
Vref   ref_src  0  PWL(
+ 0 0  5.000n 0  5.150n {vdd}  15.000n {vdd}
+ 15.150n 0  45.000n 0  45.150n {vdd}  55.000n {vdd}
+ 55.150n 0  85.000n 0  85.150n {vdd}  95.000n {vdd}
+ 95.150n 0  125.000n 0  125.150n {vdd}  135.000n {vdd}
+ 135.150n 0  165.000n 0  165.150n {vdd}  175.000n {vdd}
+ 175.150n 0  205.000n 0  205.150n {vdd}  215.000n {vdd}
+ 215.150n 0
+ )
Rref   ref_src  ref  200
Vdiv   div_src  0  PWL(
+ 0 0  5.000n 0  5.150n {vdd}  15.000n {vdd}
+ 15.150n 0  45.000n 0  45.150n {vdd}  55.000n {vdd}
+ 55.150n 0  85.000n 0  85.150n {vdd}  95.000n {vdd}
+ 95.150n 0  135.000n 0  135.150n {vdd}  145.000n {vdd}
+ 145.150n 0  155.000n 0  155.150n {vdd}  165.000n {vdd}
+ 165.150n 0  205.000n 0  205.150n {vdd}  215.000n {vdd}
+ 215.150n 0
+ )
Rdiv   div_src  div  200

* ------------------------------------------------------------------------------
* Detector and pumps
* ------------------------------------------------------------------------------
XPFD   en ref div up upb dn dnb wide vdd 0  pfd
XPP    pen up upb dn dnb irp  vprop vrefp vdd 0  pump_p
XPI    pen up upb dn dnb iri  preset vrefi vint vdd 0  pump_i

* Estimated load of the logic on wide
Cwide  wide  0  10f
* Estimated converter input gates
Cvp    vprop 0  50f
Cvi    vint  0  50f

* Outputs are held at each level so the charge into the source is the pump's
Vhp    vprop 0  0.9
Vhi    vint  0  0.9

.option method=trap

.control
set num_threads=1
set failed = 0
set p_mismatch_pct_worst = 0
set i_mismatch_pct_worst = 0
set i_phase_ps_worst = 0

* ------------------------------------------------------------------------------
* Code min, output level lo
* ------------------------------------------------------------------------------
alter Iirp dc = 11u
alter Iiri dc = 5.5u
alter Vhp dc = 0.60
alter Vhi dc = 0.55
tran 2p 245n 0 5p
let half = v(vdd)[0]/2
let p_quiet = -1e30
meas tran p_quiet avg i(Vhp) from=60n to=80n
if p_quiet < -1e29
  echo "ERROR: measure p_quiet found nothing"
  set failed = 1
end
let p_q2 = -1e30
meas tran p_q2 integ i(Vhp) from=43n to=83n
if p_q2 < -1e29
  echo "ERROR: measure p_q2 found nothing"
  set failed = 1
end
let p_q3 = -1e30
meas tran p_q3 integ i(Vhp) from=83n to=123n
if p_q3 < -1e29
  echo "ERROR: measure p_q3 found nothing"
  set failed = 1
end
let p_qup = -1e30
meas tran p_qup integ i(Vhp) from=123n to=150n
if p_qup < -1e29
  echo "ERROR: measure p_qup found nothing"
  set failed = 1
end
let p_qdn = -1e30
meas tran p_qdn integ i(Vhp) from=150n to=190n
if p_qdn < -1e29
  echo "ERROR: measure p_qdn found nothing"
  set failed = 1
end
let i_quiet = -1e30
meas tran i_quiet avg i(Vhi) from=60n to=80n
if i_quiet < -1e29
  echo "ERROR: measure i_quiet found nothing"
  set failed = 1
end
let i_q2 = -1e30
meas tran i_q2 integ i(Vhi) from=43n to=83n
if i_q2 < -1e29
  echo "ERROR: measure i_q2 found nothing"
  set failed = 1
end
let i_q3 = -1e30
meas tran i_q3 integ i(Vhi) from=83n to=123n
if i_q3 < -1e29
  echo "ERROR: measure i_q3 found nothing"
  set failed = 1
end
let i_qup = -1e30
meas tran i_qup integ i(Vhi) from=123n to=150n
if i_qup < -1e29
  echo "ERROR: measure i_qup found nothing"
  set failed = 1
end
let i_qdn = -1e30
meas tran i_qdn integ i(Vhi) from=150n to=190n
if i_qdn < -1e29
  echo "ERROR: measure i_qdn found nothing"
  set failed = 1
end
let upw = -1e30
meas tran upw trig v(up) val=$&half td=123n rise=1 targ v(up) val=$&half td=123n fall=1
if upw < -1e29
  echo "ERROR: measure upw found nothing"
  set failed = 1
end
let dnw_up = -1e30
meas tran dnw_up trig v(dn) val=$&half td=123n rise=1 targ v(dn) val=$&half td=123n fall=1
if dnw_up < -1e29
  echo "ERROR: measure dnw_up found nothing"
  set failed = 1
end
let dnw = -1e30
meas tran dnw trig v(dn) val=$&half td=150n rise=1 targ v(dn) val=$&half td=150n fall=1
if dnw < -1e29
  echo "ERROR: measure dnw found nothing"
  set failed = 1
end
let upw_dn = -1e30
meas tran upw_dn trig v(up) val=$&half td=150n rise=1 targ v(up) val=$&half td=150n fall=1
if upw_dn < -1e29
  echo "ERROR: measure upw_dn found nothing"
  set failed = 1
end
if $failed = 1
  echo "ERROR: pump_tb failed"
  quit 1
end
let p_up_ua_min_lo = (p_qup - p_quiet*27n)/(upw - dnw_up)*1e6
echo "pump.p_up_ua_min_lo = $&p_up_ua_min_lo"
let p_dn_ua_min_lo = -(p_qdn - p_quiet*40n)/(dnw - upw_dn)*1e6
echo "pump.p_dn_ua_min_lo = $&p_dn_ua_min_lo"
let p_mismatch_pct_min_lo = (p_up_ua_min_lo - p_dn_ua_min_lo)/(p_up_ua_min_lo + p_dn_ua_min_lo)*200
echo "pump.p_mismatch_pct_min_lo = $&p_mismatch_pct_min_lo"
let p_net_fc_min_lo = (p_q2 + p_q3 - p_quiet*80n)/2*1e15
echo "pump.p_net_fc_min_lo = $&p_net_fc_min_lo"
let i_up_ua_min_lo = (i_qup - i_quiet*27n)/(upw - dnw_up)*1e6
echo "pump.i_up_ua_min_lo = $&i_up_ua_min_lo"
let i_dn_ua_min_lo = -(i_qdn - i_quiet*40n)/(dnw - upw_dn)*1e6
echo "pump.i_dn_ua_min_lo = $&i_dn_ua_min_lo"
let i_mismatch_pct_min_lo = (i_up_ua_min_lo - i_dn_ua_min_lo)/(i_up_ua_min_lo + i_dn_ua_min_lo)*200
echo "pump.i_mismatch_pct_min_lo = $&i_mismatch_pct_min_lo"
let i_quiet_pa_min_lo = i_quiet*1e12
echo "pump.i_quiet_pa_min_lo = $&i_quiet_pa_min_lo"
let i_net_fc_min_lo = (i_q2 + i_q3)/2*1e15
echo "pump.i_net_fc_min_lo = $&i_net_fc_min_lo"
* Static phase error that would cancel this net charge in lock
let i_phase_ps_min_lo = -i_net_fc_min_lo/((i_up_ua_min_lo + i_dn_ua_min_lo)/2)*1e3
echo "pump.i_phase_ps_min_lo = $&i_phase_ps_min_lo"
let magnitude = abs(p_mismatch_pct_min_lo)
if magnitude gt $p_mismatch_pct_worst
  set p_mismatch_pct_worst = "$&magnitude"
end
let magnitude = abs(i_mismatch_pct_min_lo)
if magnitude gt $i_mismatch_pct_worst
  set i_mismatch_pct_worst = "$&magnitude"
end
let magnitude = abs(i_phase_ps_min_lo)
if magnitude gt $i_phase_ps_worst
  set i_phase_ps_worst = "$&magnitude"
end

* ------------------------------------------------------------------------------
* Code min, output level mid
* ------------------------------------------------------------------------------
alter Iirp dc = 11u
alter Iiri dc = 5.5u
alter Vhp dc = 0.90
alter Vhi dc = 0.90
tran 2p 245n 0 5p
let half = v(vdd)[0]/2
let p_quiet = -1e30
meas tran p_quiet avg i(Vhp) from=60n to=80n
if p_quiet < -1e29
  echo "ERROR: measure p_quiet found nothing"
  set failed = 1
end
let p_q2 = -1e30
meas tran p_q2 integ i(Vhp) from=43n to=83n
if p_q2 < -1e29
  echo "ERROR: measure p_q2 found nothing"
  set failed = 1
end
let p_q3 = -1e30
meas tran p_q3 integ i(Vhp) from=83n to=123n
if p_q3 < -1e29
  echo "ERROR: measure p_q3 found nothing"
  set failed = 1
end
let p_qup = -1e30
meas tran p_qup integ i(Vhp) from=123n to=150n
if p_qup < -1e29
  echo "ERROR: measure p_qup found nothing"
  set failed = 1
end
let p_qdn = -1e30
meas tran p_qdn integ i(Vhp) from=150n to=190n
if p_qdn < -1e29
  echo "ERROR: measure p_qdn found nothing"
  set failed = 1
end
let i_quiet = -1e30
meas tran i_quiet avg i(Vhi) from=60n to=80n
if i_quiet < -1e29
  echo "ERROR: measure i_quiet found nothing"
  set failed = 1
end
let i_q2 = -1e30
meas tran i_q2 integ i(Vhi) from=43n to=83n
if i_q2 < -1e29
  echo "ERROR: measure i_q2 found nothing"
  set failed = 1
end
let i_q3 = -1e30
meas tran i_q3 integ i(Vhi) from=83n to=123n
if i_q3 < -1e29
  echo "ERROR: measure i_q3 found nothing"
  set failed = 1
end
let i_qup = -1e30
meas tran i_qup integ i(Vhi) from=123n to=150n
if i_qup < -1e29
  echo "ERROR: measure i_qup found nothing"
  set failed = 1
end
let i_qdn = -1e30
meas tran i_qdn integ i(Vhi) from=150n to=190n
if i_qdn < -1e29
  echo "ERROR: measure i_qdn found nothing"
  set failed = 1
end
let upw = -1e30
meas tran upw trig v(up) val=$&half td=123n rise=1 targ v(up) val=$&half td=123n fall=1
if upw < -1e29
  echo "ERROR: measure upw found nothing"
  set failed = 1
end
let dnw_up = -1e30
meas tran dnw_up trig v(dn) val=$&half td=123n rise=1 targ v(dn) val=$&half td=123n fall=1
if dnw_up < -1e29
  echo "ERROR: measure dnw_up found nothing"
  set failed = 1
end
let dnw = -1e30
meas tran dnw trig v(dn) val=$&half td=150n rise=1 targ v(dn) val=$&half td=150n fall=1
if dnw < -1e29
  echo "ERROR: measure dnw found nothing"
  set failed = 1
end
let upw_dn = -1e30
meas tran upw_dn trig v(up) val=$&half td=150n rise=1 targ v(up) val=$&half td=150n fall=1
if upw_dn < -1e29
  echo "ERROR: measure upw_dn found nothing"
  set failed = 1
end
if $failed = 1
  echo "ERROR: pump_tb failed"
  quit 1
end
let p_up_ua_min_mid = (p_qup - p_quiet*27n)/(upw - dnw_up)*1e6
echo "pump.p_up_ua_min_mid = $&p_up_ua_min_mid"
let p_dn_ua_min_mid = -(p_qdn - p_quiet*40n)/(dnw - upw_dn)*1e6
echo "pump.p_dn_ua_min_mid = $&p_dn_ua_min_mid"
let p_mismatch_pct_min_mid = (p_up_ua_min_mid - p_dn_ua_min_mid)/(p_up_ua_min_mid + p_dn_ua_min_mid)*200
echo "pump.p_mismatch_pct_min_mid = $&p_mismatch_pct_min_mid"
let p_net_fc_min_mid = (p_q2 + p_q3 - p_quiet*80n)/2*1e15
echo "pump.p_net_fc_min_mid = $&p_net_fc_min_mid"
let i_up_ua_min_mid = (i_qup - i_quiet*27n)/(upw - dnw_up)*1e6
echo "pump.i_up_ua_min_mid = $&i_up_ua_min_mid"
let i_dn_ua_min_mid = -(i_qdn - i_quiet*40n)/(dnw - upw_dn)*1e6
echo "pump.i_dn_ua_min_mid = $&i_dn_ua_min_mid"
let i_mismatch_pct_min_mid = (i_up_ua_min_mid - i_dn_ua_min_mid)/(i_up_ua_min_mid + i_dn_ua_min_mid)*200
echo "pump.i_mismatch_pct_min_mid = $&i_mismatch_pct_min_mid"
let i_quiet_pa_min_mid = i_quiet*1e12
echo "pump.i_quiet_pa_min_mid = $&i_quiet_pa_min_mid"
let i_net_fc_min_mid = (i_q2 + i_q3)/2*1e15
echo "pump.i_net_fc_min_mid = $&i_net_fc_min_mid"
* Static phase error that would cancel this net charge in lock
let i_phase_ps_min_mid = -i_net_fc_min_mid/((i_up_ua_min_mid + i_dn_ua_min_mid)/2)*1e3
echo "pump.i_phase_ps_min_mid = $&i_phase_ps_min_mid"
let magnitude = abs(p_mismatch_pct_min_mid)
if magnitude gt $p_mismatch_pct_worst
  set p_mismatch_pct_worst = "$&magnitude"
end
let magnitude = abs(i_mismatch_pct_min_mid)
if magnitude gt $i_mismatch_pct_worst
  set i_mismatch_pct_worst = "$&magnitude"
end
let magnitude = abs(i_phase_ps_min_mid)
if magnitude gt $i_phase_ps_worst
  set i_phase_ps_worst = "$&magnitude"
end

* ------------------------------------------------------------------------------
* Code min, output level hi
* ------------------------------------------------------------------------------
alter Iirp dc = 11u
alter Iiri dc = 5.5u
alter Vhp dc = 1.20
alter Vhi dc = 1.25
tran 2p 245n 0 5p
let half = v(vdd)[0]/2
let p_quiet = -1e30
meas tran p_quiet avg i(Vhp) from=60n to=80n
if p_quiet < -1e29
  echo "ERROR: measure p_quiet found nothing"
  set failed = 1
end
let p_q2 = -1e30
meas tran p_q2 integ i(Vhp) from=43n to=83n
if p_q2 < -1e29
  echo "ERROR: measure p_q2 found nothing"
  set failed = 1
end
let p_q3 = -1e30
meas tran p_q3 integ i(Vhp) from=83n to=123n
if p_q3 < -1e29
  echo "ERROR: measure p_q3 found nothing"
  set failed = 1
end
let p_qup = -1e30
meas tran p_qup integ i(Vhp) from=123n to=150n
if p_qup < -1e29
  echo "ERROR: measure p_qup found nothing"
  set failed = 1
end
let p_qdn = -1e30
meas tran p_qdn integ i(Vhp) from=150n to=190n
if p_qdn < -1e29
  echo "ERROR: measure p_qdn found nothing"
  set failed = 1
end
let i_quiet = -1e30
meas tran i_quiet avg i(Vhi) from=60n to=80n
if i_quiet < -1e29
  echo "ERROR: measure i_quiet found nothing"
  set failed = 1
end
let i_q2 = -1e30
meas tran i_q2 integ i(Vhi) from=43n to=83n
if i_q2 < -1e29
  echo "ERROR: measure i_q2 found nothing"
  set failed = 1
end
let i_q3 = -1e30
meas tran i_q3 integ i(Vhi) from=83n to=123n
if i_q3 < -1e29
  echo "ERROR: measure i_q3 found nothing"
  set failed = 1
end
let i_qup = -1e30
meas tran i_qup integ i(Vhi) from=123n to=150n
if i_qup < -1e29
  echo "ERROR: measure i_qup found nothing"
  set failed = 1
end
let i_qdn = -1e30
meas tran i_qdn integ i(Vhi) from=150n to=190n
if i_qdn < -1e29
  echo "ERROR: measure i_qdn found nothing"
  set failed = 1
end
let upw = -1e30
meas tran upw trig v(up) val=$&half td=123n rise=1 targ v(up) val=$&half td=123n fall=1
if upw < -1e29
  echo "ERROR: measure upw found nothing"
  set failed = 1
end
let dnw_up = -1e30
meas tran dnw_up trig v(dn) val=$&half td=123n rise=1 targ v(dn) val=$&half td=123n fall=1
if dnw_up < -1e29
  echo "ERROR: measure dnw_up found nothing"
  set failed = 1
end
let dnw = -1e30
meas tran dnw trig v(dn) val=$&half td=150n rise=1 targ v(dn) val=$&half td=150n fall=1
if dnw < -1e29
  echo "ERROR: measure dnw found nothing"
  set failed = 1
end
let upw_dn = -1e30
meas tran upw_dn trig v(up) val=$&half td=150n rise=1 targ v(up) val=$&half td=150n fall=1
if upw_dn < -1e29
  echo "ERROR: measure upw_dn found nothing"
  set failed = 1
end
if $failed = 1
  echo "ERROR: pump_tb failed"
  quit 1
end
let p_up_ua_min_hi = (p_qup - p_quiet*27n)/(upw - dnw_up)*1e6
echo "pump.p_up_ua_min_hi = $&p_up_ua_min_hi"
let p_dn_ua_min_hi = -(p_qdn - p_quiet*40n)/(dnw - upw_dn)*1e6
echo "pump.p_dn_ua_min_hi = $&p_dn_ua_min_hi"
let p_mismatch_pct_min_hi = (p_up_ua_min_hi - p_dn_ua_min_hi)/(p_up_ua_min_hi + p_dn_ua_min_hi)*200
echo "pump.p_mismatch_pct_min_hi = $&p_mismatch_pct_min_hi"
let p_net_fc_min_hi = (p_q2 + p_q3 - p_quiet*80n)/2*1e15
echo "pump.p_net_fc_min_hi = $&p_net_fc_min_hi"
let i_up_ua_min_hi = (i_qup - i_quiet*27n)/(upw - dnw_up)*1e6
echo "pump.i_up_ua_min_hi = $&i_up_ua_min_hi"
let i_dn_ua_min_hi = -(i_qdn - i_quiet*40n)/(dnw - upw_dn)*1e6
echo "pump.i_dn_ua_min_hi = $&i_dn_ua_min_hi"
let i_mismatch_pct_min_hi = (i_up_ua_min_hi - i_dn_ua_min_hi)/(i_up_ua_min_hi + i_dn_ua_min_hi)*200
echo "pump.i_mismatch_pct_min_hi = $&i_mismatch_pct_min_hi"
let i_quiet_pa_min_hi = i_quiet*1e12
echo "pump.i_quiet_pa_min_hi = $&i_quiet_pa_min_hi"
let i_net_fc_min_hi = (i_q2 + i_q3)/2*1e15
echo "pump.i_net_fc_min_hi = $&i_net_fc_min_hi"
* Static phase error that would cancel this net charge in lock
let i_phase_ps_min_hi = -i_net_fc_min_hi/((i_up_ua_min_hi + i_dn_ua_min_hi)/2)*1e3
echo "pump.i_phase_ps_min_hi = $&i_phase_ps_min_hi"
let magnitude = abs(p_mismatch_pct_min_hi)
if magnitude gt $p_mismatch_pct_worst
  set p_mismatch_pct_worst = "$&magnitude"
end
let magnitude = abs(i_mismatch_pct_min_hi)
if magnitude gt $i_mismatch_pct_worst
  set i_mismatch_pct_worst = "$&magnitude"
end
let magnitude = abs(i_phase_ps_min_hi)
if magnitude gt $i_phase_ps_worst
  set i_phase_ps_worst = "$&magnitude"
end

* ------------------------------------------------------------------------------
* Code max, output level lo
* ------------------------------------------------------------------------------
alter Iirp dc = 80u
alter Iiri dc = 40u
alter Vhp dc = 0.60
alter Vhi dc = 0.55
tran 2p 245n 0 5p
let half = v(vdd)[0]/2
let p_quiet = -1e30
meas tran p_quiet avg i(Vhp) from=60n to=80n
if p_quiet < -1e29
  echo "ERROR: measure p_quiet found nothing"
  set failed = 1
end
let p_q2 = -1e30
meas tran p_q2 integ i(Vhp) from=43n to=83n
if p_q2 < -1e29
  echo "ERROR: measure p_q2 found nothing"
  set failed = 1
end
let p_q3 = -1e30
meas tran p_q3 integ i(Vhp) from=83n to=123n
if p_q3 < -1e29
  echo "ERROR: measure p_q3 found nothing"
  set failed = 1
end
let p_qup = -1e30
meas tran p_qup integ i(Vhp) from=123n to=150n
if p_qup < -1e29
  echo "ERROR: measure p_qup found nothing"
  set failed = 1
end
let p_qdn = -1e30
meas tran p_qdn integ i(Vhp) from=150n to=190n
if p_qdn < -1e29
  echo "ERROR: measure p_qdn found nothing"
  set failed = 1
end
let i_quiet = -1e30
meas tran i_quiet avg i(Vhi) from=60n to=80n
if i_quiet < -1e29
  echo "ERROR: measure i_quiet found nothing"
  set failed = 1
end
let i_q2 = -1e30
meas tran i_q2 integ i(Vhi) from=43n to=83n
if i_q2 < -1e29
  echo "ERROR: measure i_q2 found nothing"
  set failed = 1
end
let i_q3 = -1e30
meas tran i_q3 integ i(Vhi) from=83n to=123n
if i_q3 < -1e29
  echo "ERROR: measure i_q3 found nothing"
  set failed = 1
end
let i_qup = -1e30
meas tran i_qup integ i(Vhi) from=123n to=150n
if i_qup < -1e29
  echo "ERROR: measure i_qup found nothing"
  set failed = 1
end
let i_qdn = -1e30
meas tran i_qdn integ i(Vhi) from=150n to=190n
if i_qdn < -1e29
  echo "ERROR: measure i_qdn found nothing"
  set failed = 1
end
let upw = -1e30
meas tran upw trig v(up) val=$&half td=123n rise=1 targ v(up) val=$&half td=123n fall=1
if upw < -1e29
  echo "ERROR: measure upw found nothing"
  set failed = 1
end
let dnw_up = -1e30
meas tran dnw_up trig v(dn) val=$&half td=123n rise=1 targ v(dn) val=$&half td=123n fall=1
if dnw_up < -1e29
  echo "ERROR: measure dnw_up found nothing"
  set failed = 1
end
let dnw = -1e30
meas tran dnw trig v(dn) val=$&half td=150n rise=1 targ v(dn) val=$&half td=150n fall=1
if dnw < -1e29
  echo "ERROR: measure dnw found nothing"
  set failed = 1
end
let upw_dn = -1e30
meas tran upw_dn trig v(up) val=$&half td=150n rise=1 targ v(up) val=$&half td=150n fall=1
if upw_dn < -1e29
  echo "ERROR: measure upw_dn found nothing"
  set failed = 1
end
if $failed = 1
  echo "ERROR: pump_tb failed"
  quit 1
end
let p_up_ua_max_lo = (p_qup - p_quiet*27n)/(upw - dnw_up)*1e6
echo "pump.p_up_ua_max_lo = $&p_up_ua_max_lo"
let p_dn_ua_max_lo = -(p_qdn - p_quiet*40n)/(dnw - upw_dn)*1e6
echo "pump.p_dn_ua_max_lo = $&p_dn_ua_max_lo"
let p_mismatch_pct_max_lo = (p_up_ua_max_lo - p_dn_ua_max_lo)/(p_up_ua_max_lo + p_dn_ua_max_lo)*200
echo "pump.p_mismatch_pct_max_lo = $&p_mismatch_pct_max_lo"
let p_net_fc_max_lo = (p_q2 + p_q3 - p_quiet*80n)/2*1e15
echo "pump.p_net_fc_max_lo = $&p_net_fc_max_lo"
let i_up_ua_max_lo = (i_qup - i_quiet*27n)/(upw - dnw_up)*1e6
echo "pump.i_up_ua_max_lo = $&i_up_ua_max_lo"
let i_dn_ua_max_lo = -(i_qdn - i_quiet*40n)/(dnw - upw_dn)*1e6
echo "pump.i_dn_ua_max_lo = $&i_dn_ua_max_lo"
let i_mismatch_pct_max_lo = (i_up_ua_max_lo - i_dn_ua_max_lo)/(i_up_ua_max_lo + i_dn_ua_max_lo)*200
echo "pump.i_mismatch_pct_max_lo = $&i_mismatch_pct_max_lo"
let i_quiet_pa_max_lo = i_quiet*1e12
echo "pump.i_quiet_pa_max_lo = $&i_quiet_pa_max_lo"
let i_net_fc_max_lo = (i_q2 + i_q3)/2*1e15
echo "pump.i_net_fc_max_lo = $&i_net_fc_max_lo"
* Static phase error that would cancel this net charge in lock
let i_phase_ps_max_lo = -i_net_fc_max_lo/((i_up_ua_max_lo + i_dn_ua_max_lo)/2)*1e3
echo "pump.i_phase_ps_max_lo = $&i_phase_ps_max_lo"
let magnitude = abs(p_mismatch_pct_max_lo)
if magnitude gt $p_mismatch_pct_worst
  set p_mismatch_pct_worst = "$&magnitude"
end
let magnitude = abs(i_mismatch_pct_max_lo)
if magnitude gt $i_mismatch_pct_worst
  set i_mismatch_pct_worst = "$&magnitude"
end
let magnitude = abs(i_phase_ps_max_lo)
if magnitude gt $i_phase_ps_worst
  set i_phase_ps_worst = "$&magnitude"
end

* ------------------------------------------------------------------------------
* Code max, output level mid
* ------------------------------------------------------------------------------
alter Iirp dc = 80u
alter Iiri dc = 40u
alter Vhp dc = 0.90
alter Vhi dc = 0.90
tran 2p 245n 0 5p
let half = v(vdd)[0]/2
let p_quiet = -1e30
meas tran p_quiet avg i(Vhp) from=60n to=80n
if p_quiet < -1e29
  echo "ERROR: measure p_quiet found nothing"
  set failed = 1
end
let p_q2 = -1e30
meas tran p_q2 integ i(Vhp) from=43n to=83n
if p_q2 < -1e29
  echo "ERROR: measure p_q2 found nothing"
  set failed = 1
end
let p_q3 = -1e30
meas tran p_q3 integ i(Vhp) from=83n to=123n
if p_q3 < -1e29
  echo "ERROR: measure p_q3 found nothing"
  set failed = 1
end
let p_qup = -1e30
meas tran p_qup integ i(Vhp) from=123n to=150n
if p_qup < -1e29
  echo "ERROR: measure p_qup found nothing"
  set failed = 1
end
let p_qdn = -1e30
meas tran p_qdn integ i(Vhp) from=150n to=190n
if p_qdn < -1e29
  echo "ERROR: measure p_qdn found nothing"
  set failed = 1
end
let i_quiet = -1e30
meas tran i_quiet avg i(Vhi) from=60n to=80n
if i_quiet < -1e29
  echo "ERROR: measure i_quiet found nothing"
  set failed = 1
end
let i_q2 = -1e30
meas tran i_q2 integ i(Vhi) from=43n to=83n
if i_q2 < -1e29
  echo "ERROR: measure i_q2 found nothing"
  set failed = 1
end
let i_q3 = -1e30
meas tran i_q3 integ i(Vhi) from=83n to=123n
if i_q3 < -1e29
  echo "ERROR: measure i_q3 found nothing"
  set failed = 1
end
let i_qup = -1e30
meas tran i_qup integ i(Vhi) from=123n to=150n
if i_qup < -1e29
  echo "ERROR: measure i_qup found nothing"
  set failed = 1
end
let i_qdn = -1e30
meas tran i_qdn integ i(Vhi) from=150n to=190n
if i_qdn < -1e29
  echo "ERROR: measure i_qdn found nothing"
  set failed = 1
end
let upw = -1e30
meas tran upw trig v(up) val=$&half td=123n rise=1 targ v(up) val=$&half td=123n fall=1
if upw < -1e29
  echo "ERROR: measure upw found nothing"
  set failed = 1
end
let dnw_up = -1e30
meas tran dnw_up trig v(dn) val=$&half td=123n rise=1 targ v(dn) val=$&half td=123n fall=1
if dnw_up < -1e29
  echo "ERROR: measure dnw_up found nothing"
  set failed = 1
end
let dnw = -1e30
meas tran dnw trig v(dn) val=$&half td=150n rise=1 targ v(dn) val=$&half td=150n fall=1
if dnw < -1e29
  echo "ERROR: measure dnw found nothing"
  set failed = 1
end
let upw_dn = -1e30
meas tran upw_dn trig v(up) val=$&half td=150n rise=1 targ v(up) val=$&half td=150n fall=1
if upw_dn < -1e29
  echo "ERROR: measure upw_dn found nothing"
  set failed = 1
end
if $failed = 1
  echo "ERROR: pump_tb failed"
  quit 1
end
let p_up_ua_max_mid = (p_qup - p_quiet*27n)/(upw - dnw_up)*1e6
echo "pump.p_up_ua_max_mid = $&p_up_ua_max_mid"
let p_dn_ua_max_mid = -(p_qdn - p_quiet*40n)/(dnw - upw_dn)*1e6
echo "pump.p_dn_ua_max_mid = $&p_dn_ua_max_mid"
let p_mismatch_pct_max_mid = (p_up_ua_max_mid - p_dn_ua_max_mid)/(p_up_ua_max_mid + p_dn_ua_max_mid)*200
echo "pump.p_mismatch_pct_max_mid = $&p_mismatch_pct_max_mid"
let p_net_fc_max_mid = (p_q2 + p_q3 - p_quiet*80n)/2*1e15
echo "pump.p_net_fc_max_mid = $&p_net_fc_max_mid"
let i_up_ua_max_mid = (i_qup - i_quiet*27n)/(upw - dnw_up)*1e6
echo "pump.i_up_ua_max_mid = $&i_up_ua_max_mid"
let i_dn_ua_max_mid = -(i_qdn - i_quiet*40n)/(dnw - upw_dn)*1e6
echo "pump.i_dn_ua_max_mid = $&i_dn_ua_max_mid"
let i_mismatch_pct_max_mid = (i_up_ua_max_mid - i_dn_ua_max_mid)/(i_up_ua_max_mid + i_dn_ua_max_mid)*200
echo "pump.i_mismatch_pct_max_mid = $&i_mismatch_pct_max_mid"
let i_quiet_pa_max_mid = i_quiet*1e12
echo "pump.i_quiet_pa_max_mid = $&i_quiet_pa_max_mid"
let i_net_fc_max_mid = (i_q2 + i_q3)/2*1e15
echo "pump.i_net_fc_max_mid = $&i_net_fc_max_mid"
* Static phase error that would cancel this net charge in lock
let i_phase_ps_max_mid = -i_net_fc_max_mid/((i_up_ua_max_mid + i_dn_ua_max_mid)/2)*1e3
echo "pump.i_phase_ps_max_mid = $&i_phase_ps_max_mid"
let magnitude = abs(p_mismatch_pct_max_mid)
if magnitude gt $p_mismatch_pct_worst
  set p_mismatch_pct_worst = "$&magnitude"
end
let magnitude = abs(i_mismatch_pct_max_mid)
if magnitude gt $i_mismatch_pct_worst
  set i_mismatch_pct_worst = "$&magnitude"
end
let magnitude = abs(i_phase_ps_max_mid)
if magnitude gt $i_phase_ps_worst
  set i_phase_ps_worst = "$&magnitude"
end

* ------------------------------------------------------------------------------
* Code max, output level hi
* ------------------------------------------------------------------------------
alter Iirp dc = 80u
alter Iiri dc = 40u
alter Vhp dc = 1.20
alter Vhi dc = 1.25
tran 2p 245n 0 5p
let half = v(vdd)[0]/2
let p_quiet = -1e30
meas tran p_quiet avg i(Vhp) from=60n to=80n
if p_quiet < -1e29
  echo "ERROR: measure p_quiet found nothing"
  set failed = 1
end
let p_q2 = -1e30
meas tran p_q2 integ i(Vhp) from=43n to=83n
if p_q2 < -1e29
  echo "ERROR: measure p_q2 found nothing"
  set failed = 1
end
let p_q3 = -1e30
meas tran p_q3 integ i(Vhp) from=83n to=123n
if p_q3 < -1e29
  echo "ERROR: measure p_q3 found nothing"
  set failed = 1
end
let p_qup = -1e30
meas tran p_qup integ i(Vhp) from=123n to=150n
if p_qup < -1e29
  echo "ERROR: measure p_qup found nothing"
  set failed = 1
end
let p_qdn = -1e30
meas tran p_qdn integ i(Vhp) from=150n to=190n
if p_qdn < -1e29
  echo "ERROR: measure p_qdn found nothing"
  set failed = 1
end
let i_quiet = -1e30
meas tran i_quiet avg i(Vhi) from=60n to=80n
if i_quiet < -1e29
  echo "ERROR: measure i_quiet found nothing"
  set failed = 1
end
let i_q2 = -1e30
meas tran i_q2 integ i(Vhi) from=43n to=83n
if i_q2 < -1e29
  echo "ERROR: measure i_q2 found nothing"
  set failed = 1
end
let i_q3 = -1e30
meas tran i_q3 integ i(Vhi) from=83n to=123n
if i_q3 < -1e29
  echo "ERROR: measure i_q3 found nothing"
  set failed = 1
end
let i_qup = -1e30
meas tran i_qup integ i(Vhi) from=123n to=150n
if i_qup < -1e29
  echo "ERROR: measure i_qup found nothing"
  set failed = 1
end
let i_qdn = -1e30
meas tran i_qdn integ i(Vhi) from=150n to=190n
if i_qdn < -1e29
  echo "ERROR: measure i_qdn found nothing"
  set failed = 1
end
let upw = -1e30
meas tran upw trig v(up) val=$&half td=123n rise=1 targ v(up) val=$&half td=123n fall=1
if upw < -1e29
  echo "ERROR: measure upw found nothing"
  set failed = 1
end
let dnw_up = -1e30
meas tran dnw_up trig v(dn) val=$&half td=123n rise=1 targ v(dn) val=$&half td=123n fall=1
if dnw_up < -1e29
  echo "ERROR: measure dnw_up found nothing"
  set failed = 1
end
let dnw = -1e30
meas tran dnw trig v(dn) val=$&half td=150n rise=1 targ v(dn) val=$&half td=150n fall=1
if dnw < -1e29
  echo "ERROR: measure dnw found nothing"
  set failed = 1
end
let upw_dn = -1e30
meas tran upw_dn trig v(up) val=$&half td=150n rise=1 targ v(up) val=$&half td=150n fall=1
if upw_dn < -1e29
  echo "ERROR: measure upw_dn found nothing"
  set failed = 1
end
if $failed = 1
  echo "ERROR: pump_tb failed"
  quit 1
end
let p_up_ua_max_hi = (p_qup - p_quiet*27n)/(upw - dnw_up)*1e6
echo "pump.p_up_ua_max_hi = $&p_up_ua_max_hi"
let p_dn_ua_max_hi = -(p_qdn - p_quiet*40n)/(dnw - upw_dn)*1e6
echo "pump.p_dn_ua_max_hi = $&p_dn_ua_max_hi"
let p_mismatch_pct_max_hi = (p_up_ua_max_hi - p_dn_ua_max_hi)/(p_up_ua_max_hi + p_dn_ua_max_hi)*200
echo "pump.p_mismatch_pct_max_hi = $&p_mismatch_pct_max_hi"
let p_net_fc_max_hi = (p_q2 + p_q3 - p_quiet*80n)/2*1e15
echo "pump.p_net_fc_max_hi = $&p_net_fc_max_hi"
let i_up_ua_max_hi = (i_qup - i_quiet*27n)/(upw - dnw_up)*1e6
echo "pump.i_up_ua_max_hi = $&i_up_ua_max_hi"
let i_dn_ua_max_hi = -(i_qdn - i_quiet*40n)/(dnw - upw_dn)*1e6
echo "pump.i_dn_ua_max_hi = $&i_dn_ua_max_hi"
let i_mismatch_pct_max_hi = (i_up_ua_max_hi - i_dn_ua_max_hi)/(i_up_ua_max_hi + i_dn_ua_max_hi)*200
echo "pump.i_mismatch_pct_max_hi = $&i_mismatch_pct_max_hi"
let i_quiet_pa_max_hi = i_quiet*1e12
echo "pump.i_quiet_pa_max_hi = $&i_quiet_pa_max_hi"
let i_net_fc_max_hi = (i_q2 + i_q3)/2*1e15
echo "pump.i_net_fc_max_hi = $&i_net_fc_max_hi"
* Static phase error that would cancel this net charge in lock
let i_phase_ps_max_hi = -i_net_fc_max_hi/((i_up_ua_max_hi + i_dn_ua_max_hi)/2)*1e3
echo "pump.i_phase_ps_max_hi = $&i_phase_ps_max_hi"
let magnitude = abs(p_mismatch_pct_max_hi)
if magnitude gt $p_mismatch_pct_worst
  set p_mismatch_pct_worst = "$&magnitude"
end
let magnitude = abs(i_mismatch_pct_max_hi)
if magnitude gt $i_mismatch_pct_worst
  set i_mismatch_pct_worst = "$&magnitude"
end
let magnitude = abs(i_phase_ps_max_hi)
if magnitude gt $i_phase_ps_worst
  set i_phase_ps_worst = "$&magnitude"
end

* ------------------------------------------------------------------------------
* Worst cases
* ------------------------------------------------------------------------------
echo "pump.p_mismatch_pct_worst = $p_mismatch_pct_worst"
echo "pump.i_mismatch_pct_worst = $i_mismatch_pct_worst"
echo "pump.i_phase_ps_worst = $i_phase_ps_worst"

quit 0
.endc

.end
