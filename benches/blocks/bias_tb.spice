bias_tb: bias start-up from 1 us and 10 us supply ramps, settling after enable, ib_ico and its temperature spread, vrefp under DC and pulsed load, power
* ==============================================================================
* bias_tb.spice            Start-up, outputs and load regulation of bias
* ==============================================================================

.include header.spice
.include ../../cells/bias.spice

.option method=trap

* ------------------------------------------------------------------------------
* Next-stage loads
* ------------------------------------------------------------------------------
* Oscillator PMOS diode at ib_ico, the converters' input diodes at ib_vp and ib_vi
.subckt loads supply ib_ico ib_vp ib_vi vrefi vrefp
XMico   ib_ico ib_ico supply supply sky130_fd_pr__pfet_01v8_lvt  w=10  l=2  ad=2.9  as=2.9  pd=20.6  ps=20.6
XMvp    ib_vp  ib_vp  0      0      sky130_fd_pr__nfet_01v8      w=5   l=4  ad=1.45 as=1.45 pd=10.6  ps=10.6
XMvi    ib_vi  ib_vi  0      0      sky130_fd_pr__nfet_01v8      w=4   l=2  ad=1.16 as=1.16 pd=8.58  ps=8.58  m=10
* Estimated converter gate and pump switch loads
Cvrefi  vrefi  0      0.3p
Cvrefp  vrefp  0      0.3p
.ends loads

* ------------------------------------------------------------------------------
* A: 1 us supply ramp, en tied to the supply
* ------------------------------------------------------------------------------
Vdda    vdda   0      PWL(0 0 1u {vdd})
Vsa     vdda   sa     0
Rena    vdda   ena    1k
Xba     ena    ica    vpa    via    vrpa   vria   vdda   0      bias
* Pump C_r at vrefp, with vprop at rest
Cvrpa   vrpa   0      1.2p
Xla     sa     ica    vpa    via    vria   vrpa   loads

* ------------------------------------------------------------------------------
* B: 10 us supply ramp, en tied to the supply
* ------------------------------------------------------------------------------
Vddb    vddb   0      PWL(0 0 10u {vdd})
Vsb     vddb   sb     0
Renb    vddb   enb    1k
Xbb     enb    icb    vpb    vib    vrpb   vrib   vddb   0      bias
Cvrpb   vrpb   0      1.2p
Xlb     sb     icb    vpb    vib    vrib   vrpb   loads

* ------------------------------------------------------------------------------
* C: steady supply, en rising at 2 us
* ------------------------------------------------------------------------------
Vddc    vddc   0      {vdd}
Vsc     vddc   sc     0
Venc    encs   0      PULSE(0 {vdd} 2u 150p 150p 1 2)
Renc    encs   enc    1k
Xbc     enc    icc    vpc    vic    vrpc   vric   vddc   0      bias
Vspc    vpc    vpcs   0
Vsic    vic    vics   0
Cvrpc   vrpc   0      1.2p
Xlc     sc     icc    vpcs   vics   vric   vrpc   loads

* ------------------------------------------------------------------------------
* D: steady supply with the proportional pump's load on vrefp
* ------------------------------------------------------------------------------
Vddd    vddd   0      {vdd}
Vend    ends   0      PULSE(0 {vdd} 100n 150p 150p 1 2)
Rend    ends   end    1k
Xbd     end    icd    vpd    vid    vrpd   vrid   vddd   0      bias
Xld     vddd   icd    vpd    vid    vrid   vrpd   loads
* R_P (20 kohm) and C_r (1.2 pF) of the pump, and an estimated v2i_p gate load at vprop
XRp     vprop  vrpd   0      sky130_fd_pr__res_high_po   w=1     l=60.4
XCr     vprop  vrpd          sky130_fd_pr__cap_mim_m3_1  w=24.5  l=24.5
Cgate   vprop  0      0.3p
* 5 uA sunk from 5 to 8 us and sourced from 8 to 11 us
Iload   vrpd   0      PWL(0 0 5u 0 5.01u 5u 8u 5u 8.01u -5u 11u -5u 11.01u 0)
* 80 uA pump pulses of 2 ns at 25 MHz, sourced from 11 us, sunk from 13.6 us
Iup     0      vprop  PULSE(0 80u 11u 150p 150p 1.85n 40n 60)
Idn     vprop  0      PULSE(0 80u 13.6u 150p 150p 1.85n 40n 60)

* ------------------------------------------------------------------------------
* F: ib_ico into a pin held at vdd-0.6 V and vdd-1.1 V
* ------------------------------------------------------------------------------
Vddf    vddf   0      {vdd}
Xbf     vddf   icf    vpf    vif    vrpf   vrif   vddf   0      bias
Vpinf   icf    0      {vdd-0.6}
Vvpf    vpf    0      0.65
Vvif    vif    0      0.65

* ------------------------------------------------------------------------------
* G: ib_ico into a pin held at vdd-0.85 V, swept over temperature
* ------------------------------------------------------------------------------
Vddg    vddg   0      {vdd}
Xbg     vddg   icg    vpg    vig    vrpg   vrig   vddg   0      bias
Vping   icg    0      {vdd-0.85}
Vvpg    vpg    0      0.65
Vvig    vig    0      0.65

* ------------------------------------------------------------------------------
* E: en held low
* ------------------------------------------------------------------------------
Vdde    vdde   0      {vdd}
Xbe     0      ice    vpe    vie    vrpe   vrie   vdde   0      bias
Xle     vdde   ice    vpe    vie    vrie   vrpe   loads

.control
set num_threads=1
setplot const
let failed   = 0
let pin_hi   = 1e30
let pin_lo   = 1e30
let iico_hi  = 1e30
let iico_lo  = 1e30
let ib_ico_pin_pct = 1e30

* ------------------------------------------------------------------------------
* ib_ico over the oscillator's pin range
* ------------------------------------------------------------------------------
op
let const.pin_hi  = v(vddf) - 0.6
let const.pin_lo  = v(vddf) - 1.1
let const.iico_hi = -i(Vpinf)
alter Vpinf dc = $&pin_lo
op
let const.iico_lo = -i(Vpinf)
if iico_hi > 1e29 or iico_lo > 1e29 or iico_hi < 1e-6
  echo "ERROR: ib_ico pin measure found nothing"
  let const.failed = 1
end
let const.ib_ico_pin_pct = 200 * abs(iico_hi - iico_lo) / (iico_hi + iico_lo)

tran 0.5n 16u 0 0.5n

* ------------------------------------------------------------------------------
* Final values
* ------------------------------------------------------------------------------
let supply = v(vddc)
let vdd_v = supply[length(supply)-1]
let nan = 1e30
let ia_fin = nan
let ib_fin = nan
let ic_fin = nan
let ivp_fin = nan
let ivi_fin = nan
let vrp_fin = nan
let vri_fin = nan
let idd_c = nan
meas tran ia_fin  avg i(Vsa)  from=15u to=16u
meas tran ib_fin  avg i(Vsb)  from=15u to=16u
meas tran ic_fin  avg i(Vsc)  from=15u to=16u
meas tran ivp_fin avg i(Vspc) from=15u to=16u
meas tran ivi_fin avg i(Vsic) from=15u to=16u
meas tran vrp_fin avg v(vrpc) from=15u to=16u
meas tran vri_fin avg v(vric) from=15u to=16u
meas tran idd_c   avg i(Vddc) from=15u to=16u
if ia_fin >= nan or ib_fin >= nan or ic_fin >= nan or ivp_fin >= nan or ivi_fin >= nan
  echo "ERROR: final current measures found nothing"
  let const.failed = 1
end
if vrp_fin >= nan or vri_fin >= nan or idd_c >= nan
  echo "ERROR: final voltage or supply measures found nothing"
  let const.failed = 1
end

* ------------------------------------------------------------------------------
* Settling, the latest of ib_ico within 1 % and both references within 5 mV
* ------------------------------------------------------------------------------
let ea  = abs(i(Vsa)/ia_fin - 1)
let eb  = abs(i(Vsb)/ib_fin - 1)
let ec  = abs(i(Vsc)/ic_fin - 1)
let epa = abs(v(vrpa) - vrp_fin)
let eia = abs(v(vria) - vri_fin)
let epb = abs(v(vrpb) - vrp_fin)
let eib = abs(v(vrib) - vri_fin)
let epc = abs(v(vrpc) - vrp_fin)
let eic = abs(v(vric) - vri_fin)
let t_ea = nan
let t_eb = nan
let t_ec = nan
let t_pa = nan
let t_ia = nan
let t_pb = nan
let t_ib = nan
let t_pc = nan
let t_ic = nan
meas tran t_ea when ea=0.01  cross=last
meas tran t_eb when eb=0.01  cross=last
meas tran t_ec when ec=0.01  cross=last
meas tran t_pa when epa=0.005 cross=last
meas tran t_ia when eia=0.005 cross=last
meas tran t_pb when epb=0.005 cross=last
meas tran t_ib when eib=0.005 cross=last
meas tran t_pc when epc=0.005 cross=last
meas tran t_ic when eic=0.005 cross=last
if t_ea >= nan or t_eb >= nan or t_ec >= nan or t_pa >= nan or t_ia >= nan
  echo "ERROR: a start-up measure found nothing (the bias did not start)"
  let const.failed = 1
end
if t_pb >= nan or t_ib >= nan or t_pc >= nan or t_ic >= nan
  echo "ERROR: a start-up measure found nothing (the bias did not start)"
  let const.failed = 1
end
* Ramp figures count from the end of the ramp
let ta = 0.5 * (t_ea + t_pa + abs(t_ea - t_pa))
let ramp1_settle_us  = 1e6 * 0.5 * (ta + t_ia + abs(ta - t_ia)) - 1
let tb = 0.5 * (t_eb + t_pb + abs(t_eb - t_pb))
let ramp10_settle_us = 1e6 * 0.5 * (tb + t_ib + abs(tb - t_ib)) - 10
let tc = 0.5 * (t_ec + t_pc + abs(t_ec - t_pc))
let en_settle_us     = 1e6 * 0.5 * (tc + t_ic + abs(tc - t_ic))
let en_settle_us     = en_settle_us - 2

* ------------------------------------------------------------------------------
* vrefp under DC load and pump pulses
* ------------------------------------------------------------------------------
let v0 = nan
let vsink = nan
let vsource = nan
let vup_max = nan
let vup_min = nan
let vdn_max = nan
let vdn_min = nan
let ioff = nan
meas tran v0      avg v(vrpd) from=4u    to=5u
meas tran vsink   avg v(vrpd) from=7u    to=8u
meas tran vsource avg v(vrpd) from=10u   to=11u
meas tran vup_max max v(vrpd) from=12u   to=13.4u
meas tran vup_min min v(vrpd) from=12u   to=13.4u
meas tran vdn_max max v(vrpd) from=14.6u to=16u
meas tran vdn_min min v(vrpd) from=14.6u to=16u
meas tran ioff    avg i(Vdde) from=15u   to=16u
if v0 >= nan or vsink >= nan or vsource >= nan or ioff >= nan
  echo "ERROR: a load measure found nothing"
  let const.failed = 1
end
if vup_max >= nan or vup_min >= nan or vdn_max >= nan or vdn_min >= nan
  echo "ERROR: a pulse measure found nothing"
  let const.failed = 1
end
let d1 = abs(vsink - v0)
let d2 = abs(vsource - v0)
let vrefp_dc_load_mv = 1e3 * 0.5 * (d1 + d2 + abs(d1 - d2))
let d1 = abs(vup_max - v0)
let d2 = abs(vup_min - v0)
let d3 = abs(vdn_max - v0)
let d4 = abs(vdn_min - v0)
let d5 = 0.5 * (d1 + d2 + abs(d1 - d2))
let d6 = 0.5 * (d3 + d4 + abs(d3 - d4))
let vrefp_pulse_mv = 1e3 * 0.5 * (d5 + d6 + abs(d5 - d6))

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
let ib_ico_ua       = 1e6 * ic_fin
let ib_vp_ua        = 1e6 * ivp_fin
let ib_vi_ua        = 1e6 * ivi_fin
let vrefp_v         = vrp_fin
let vrefi_v         = vri_fin
let power_uw        = -1e6 * vdd_v * idd_c
let off_current_na  = -1e9 * ioff
print ib_ico_ua ib_vp_ua ib_vi_ua vrefp_v vrefi_v
print ramp1_settle_us ramp10_settle_us en_settle_us
print vrefp_dc_load_mv vrefp_pulse_mv power_uw off_current_na
print ib_ico_pin_pct
if ib_ico_pin_pct > 1e29
  echo "ERROR: ib_ico pin figure was not computed"
  let const.failed = 1
end

* ------------------------------------------------------------------------------
* ib_ico at both temperature ends of this corner and supply
* ------------------------------------------------------------------------------
* Swept after the transient, so the figures above stay at the header temperature.
dc temp -40 125 165
let ig = -i(Vping)
if length(ig) < 2
  echo "ERROR: ib_ico temperature sweep found nothing"
  quit 1
end
let ib_ico_cold_ua = 1e6 * ig[0]
let ib_ico_hot_ua  = 1e6 * ig[1]
if ib_ico_cold_ua < 1 or ib_ico_hot_ua < 1
  echo "ERROR: ib_ico is off at a temperature end"
  let const.failed = 1
end
let ib_ico_temp_pct = 100 * (ib_ico_hot_ua / ib_ico_cold_ua - 1)
let e1 = abs(ib_ico_cold_ua / 20 - 1)
let e2 = abs(ib_ico_hot_ua / 20 - 1)
let ib_ico_dev_pct = 100 * 0.5 * (e1 + e2 + abs(e1 - e2))
print ib_ico_cold_ua ib_ico_hot_ua ib_ico_temp_pct ib_ico_dev_pct
if const.failed > 0
  quit 1
end
.endc
.end
