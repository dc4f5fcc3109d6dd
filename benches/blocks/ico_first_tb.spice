ico_first_tb: first search window after enable and after loss of lock against the settled band of code 32
* ==============================================================================
* ico_first_tb.spice       First search windows after enable and loss of lock
* ==============================================================================

.include header.spice
.include ../../cells/bias.spice
.include ../../cells/pump_p.spice
.include ../../cells/pump_i.spice
.include ../../cells/v2i_p.spice
.include ../../cells/v2i_i.spice
.include ../../cells/ico.spice

.option method=trap klu

* ------------------------------------------------------------------------------
* Sequencer outputs
* ------------------------------------------------------------------------------
* en is high from the operating point when held is 1, and rises at t_en
* otherwise. The code is first_code in the operating point and second_code
* from t_update. int_preset is low in the operating point when tracking is 1,
* as in LOCKED, and rises on the falling reference edge after the code update.
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.param held        = 1
.param t_en        = 20n
.param first_code  = 32
.param second_code = 32
.param t_update    = 0.3u
.param tracking    = 0
.param vint_high   = 1
.param held_bypass = 1

Ven    en_s   0      PULSE({held*vdd} {vdd} {t_en} 150p 150p 1 2)
Ren    en_s   en     1k
Vpre   pre_s  0      PWL(0 {(1-tracking)*vdd} {t_update+20n} {(1-tracking)*vdd} {t_update+20.1n} {vdd})
Rpre   pre_s  int_preset 1k

.subckt code_bit d_s first=0 second=0
V1  d_s 0 PWL(0 {first*vdd} {t_update} {first*vdd} {t_update+100p} {second*vdd})
.ends code_bit

Xb0    d0_s  code_bit  first={bit(first_code,0)} second={bit(second_code,0)}
Xb1    d1_s  code_bit  first={bit(first_code,1)} second={bit(second_code,1)}
Xb2    d2_s  code_bit  first={bit(first_code,2)} second={bit(second_code,2)}
Xb3    d3_s  code_bit  first={bit(first_code,3)} second={bit(second_code,3)}
Xb4    d4_s  code_bit  first={bit(first_code,4)} second={bit(second_code,4)}
Xb5    d5_s  code_bit  first={bit(first_code,5)} second={bit(second_code,5)}
Rd0    d0_s   d0     1k
Rd1    d1_s   d1     1k
Rd2    d2_s   d2     1k
Rd3    d3_s   d3     1k
Rd4    d4_s   d4     1k
Rd5    d5_s   d5     1k

* ------------------------------------------------------------------------------
* Bias, idle pumps, converters and the ico
* ------------------------------------------------------------------------------
Vdd    vdd     0     {vdd}
Vico   vdd_ico 0     {vdd}
Xbias  en ib_ico ib_vp ib_vi vrefp vrefi vdd 0                    bias
Xpp    en 0 vdd 0 vdd irp vprop vrefp vdd 0                       pump_p
Xpi    en 0 vdd 0 vdd iri int_preset vrefi vint vdd 0             pump_i
Xvp    en vprop vrefp ib_vp vring vdd 0                           v2i_p
Xvi    en vint vrefi ib_vi vring vdd 0                            v2i_i
Xico   en d0 d1 d2 d3 d4 d5 ib_ico irp iri vring clk vdd_ico 0    ico

* Estimated load of the divider's first cell, postdiv and output gate
Cclk   clk 0 40f

* vint is left where the loop held it, at either end of the integral pump's
* compliance (0.06 to 0.08 V inside the rails at tt, ss and ff). The switch
* sets it in the operating point and opens at 1 ns, so that only the preset
* switch moves it after.
Vstart vstart  0     {vint_high*(vdd-0.07) + (1-vint_high)*0.07}
Vhold  hold_s  0     PWL(0 {tracking} 1n {tracking} 1.1n 0)
Shold  vint    vstart hold_s 0  hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e13

* Starts the ring from the operating point, with the bypass on or off
.ic v(xico.n0)=0 v(xico.tm)={(1-held_bypass)*vdd}

.control
set num_threads=1
setplot const

* ------------------------------------------------------------------------------
* Windows
* ------------------------------------------------------------------------------
* After enable the write is seen two reference edges later, BIAS lasts 25
* cycles and SEARCH waits 6 before its restart, so the first window opens 33
* cycles after en at the earliest. On loss of lock the code returns to 32 on
* the edge that leaves LOCKED, int_preset rises half a cycle later and the
* window opens 6 cycles after the edge. Every window counts 32 cycles. A
* settled band is read over 0.45 us with the bypass on and vint at its
* preset, 0.8 us after the ring starts.
* Slot 0: code 31 settled, 1: code 32 settled, 2: enable, 3: code 0 and vint
* high to 32, 4: code 63 and vint low to 32
let cycle     = 40e-9
let t_en      = 20e-9
let t_update  = 0.3e-6
let opens     = vector(5)
let closes    = vector(5)
let opens[0]  = 0.8e-6
let closes[0] = 1.25e-6
let opens[1]  = 0.8e-6
let closes[1] = 1.25e-6
let opens[2]  = t_en + 33 * cycle
let closes[2] = opens[2] + 32 * cycle
let opens[3]  = t_update + 6 * cycle
let closes[3] = opens[3] + 32 * cycle
let opens[4]  = opens[3]
let closes[4] = closes[3]
let freq      = vector(5) + 1e30
let vint_mv   = vector(5) + 1e30
let slot      = 0

foreach run 0 1 2 3 4

  if $run = 0
    alterparam held = 1
    alterparam first_code = 31
    alterparam second_code = 31
    alterparam tracking = 0
    alterparam held_bypass = 1
    reset
    tran 15p 1.27u 0 15p
  end
  if $run = 1
    alterparam held = 1
    alterparam first_code = 32
    alterparam second_code = 32
    alterparam tracking = 0
    alterparam held_bypass = 1
    reset
    tran 15p 1.27u 0 15p
  end
  if $run = 2
    alterparam held = 0
    alterparam first_code = 32
    alterparam second_code = 32
    alterparam tracking = 0
    alterparam held_bypass = 1
    reset
    tran 15p 2.64u 0 15p
  end
  if $run = 3
    alterparam held = 1
    alterparam first_code = 0
    alterparam second_code = 32
    alterparam tracking = 1
    alterparam vint_high = 1
    alterparam held_bypass = 0
    reset
    tran 15p 1.84u 0 15p
  end
  if $run = 4
    alterparam held = 1
    alterparam first_code = 63
    alterparam second_code = 32
    alterparam tracking = 1
    alterparam vint_high = 0
    alterparam held_bypass = 0
    reset
    tran 15p 1.84u 0 15p
  end
  let th = 0.5 * v(vdd_ico)[0]

  * ----------------------------------------------------------------------------
  * Mean frequency over the window, from its first to its last edge
  * ----------------------------------------------------------------------------
  let open = const.opens[const.slot]
  let close = const.closes[const.slot]
  let first = 1e30
  meas tran first when v(clk)=$&th rise=1 td=$&open > /dev/null
  if first > 1e29
    echo "ERROR: window $&const.slot holds no edge"
    quit 1
  end
  let tk = first
  let last = first
  let edges = 0
  while tk < close
    let last = tk
    let edges = edges + 1
    let after = tk + 0.1e-9
    let previous = tk
    meas tran tk when v(clk)=$&th rise=1 td=$&after > /dev/null
    if tk = previous
      echo "ERROR: window $&const.slot ends before its closing time"
      quit 1
    end
  end
  if edges < 20
    echo "ERROR: window $&const.slot holds too few edges"
    quit 1
  end
  let const.freq[const.slot] = 1e-6 * (edges - 1) / (last - first)

  * vint off its preset as the window opens
  let vint_open = 1e30
  let vref_open = 1e30
  meas tran vint_open find v(vint) at=$&open > /dev/null
  meas tran vref_open find v(vrefi) at=$&open > /dev/null
  if vint_open > 1e29 or vref_open > 1e29
    echo "ERROR: vint not found at window $&const.slot"
    quit 1
  end
  let const.vint_mv[const.slot] = 1e3 * (vint_open - vref_open)
  let const.slot = const.slot + 1
  setplot const
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
setplot const
if vecmax(freq) > 1e29 or vecmax(abs(vint_mv)) > 1e29
  echo "ERROR: a result was not computed"
  quit 1
end
let f31_mhz            = freq[0]
let f32_mhz            = freq[1]
let band_step_pct      = 100 * (f32_mhz / f31_mhz - 1)
let err_enable_pct     = 100 * (freq[2] / f32_mhz - 1)
let err_track_0_pct    = 100 * (freq[3] / f32_mhz - 1)
let err_track_63_pct   = 100 * (freq[4] / f32_mhz - 1)
let err_enable_steps   = err_enable_pct / band_step_pct
let err_track_0_steps  = err_track_0_pct / band_step_pct
let err_track_63_steps = err_track_63_pct / band_step_pct
let vint_enable_mv     = vint_mv[2]
let vint_track_0_mv    = vint_mv[3]
let vint_track_63_mv   = vint_mv[4]
print f31_mhz f32_mhz band_step_pct
print err_enable_pct err_track_0_pct err_track_63_pct
print err_enable_steps err_track_0_steps err_track_63_steps
print vint_enable_mv vint_track_0_mv vint_track_63_mv

* A search decision flips only past half a band step, so a quarter is allowed
let errors = vector(3)
let errors[0] = err_enable_steps
let errors[1] = err_track_0_steps
let errors[2] = err_track_63_steps
let worst_steps = vecmax(abs(errors))
print worst_steps
if worst_steps >= 0.25
  echo "FAIL: a first search window is off its settled band by a quarter band step or more"
  quit 1
end
.endc
.end
