ico_step_tb: search windows of the ico after code steps 31 to 32, 32 to 31 and 0 to 32 against the settled bands
* ==============================================================================
* ico_step_tb.spice        Settled-band error of a window after a code step
* ==============================================================================

.include header.spice
.include ../../cells/bias.spice
.include ../../cells/v2i_p.spice
.include ../../cells/v2i_i.spice
.include ../../cells/ico.spice

.option method=trap klu

* ------------------------------------------------------------------------------
* Code sequence
* ------------------------------------------------------------------------------
* The code is first_code in the operating point, second_code from the update
* at t_update and third_code from the update 40 reference cycles later, as the
* search updates the code at the end of each window. held_bypass starts the
* bypass timer empty, as in the middle of a search.
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.param first_code  = 31
.param second_code = 32
.param third_code  = 31
.param t_update    = 1.3u
.param t_next      = {t_update + 40*40n}
.param held_bypass = 1

.subckt code_bit d_s first=0 second=0 third=0
V1  d_s 0 PWL(0 {first*vdd} {t_update} {first*vdd} {t_update+100p} {second*vdd}
+             {t_next} {second*vdd} {t_next+100p} {third*vdd})
.ends code_bit

Xb0    d0_s  code_bit  first={bit(first_code,0)} second={bit(second_code,0)} third={bit(third_code,0)}
Xb1    d1_s  code_bit  first={bit(first_code,1)} second={bit(second_code,1)} third={bit(third_code,1)}
Xb2    d2_s  code_bit  first={bit(first_code,2)} second={bit(second_code,2)} third={bit(third_code,2)}
Xb3    d3_s  code_bit  first={bit(first_code,3)} second={bit(second_code,3)} third={bit(third_code,3)}
Xb4    d4_s  code_bit  first={bit(first_code,4)} second={bit(second_code,4)} third={bit(third_code,4)}
Xb5    d5_s  code_bit  first={bit(first_code,5)} second={bit(second_code,5)} third={bit(third_code,5)}
Rd0    d0_s   d0     1k
Rd1    d1_s   d1     1k
Rd2    d2_s   d2     1k
Rd3    d3_s   d3     1k
Rd4    d4_s   d4     1k
Rd5    d5_s   d5     1k

* ------------------------------------------------------------------------------
* Bias, converters at their references and the ico, enabled throughout
* ------------------------------------------------------------------------------
Vdd    vdd     0     {vdd}
Vico   vdd_ico 0     {vdd}
Ven    en_s    0     {vdd}
Ren    en_s    en    1k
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

* Starts the ring from the operating point, with the bypass on or off
.ic v(xico.n0)=0 v(xico.tm)={(1-held_bypass)*vdd}

.control
set num_threads=1
setplot const

* ------------------------------------------------------------------------------
* Windows
* ------------------------------------------------------------------------------
* A window opens six reference cycles after its update and counts 32. The
* first run holds code 31 with the bypass on until the ring's start has left
* the gate line, then steps to 32 and back. The second starts at code 0 with
* the bypass released, as after a long lock, and steps to 32. A settled band
* is read over 0.45 us with the bypass on, at least 0.8 us after the last
* disturbance of the line.
* Slot 0: code 31 settled, 1: 31 to 32, 2: 32 to 31, 3: 0 to 32, 4: code 32 settled
let cycle     = 40e-9
let opens     = vector(5)
let closes    = vector(5)
let opens[0]  = 0.8e-6
let closes[0] = 1.25e-6
let opens[1]  = 1.3e-6 + 6 * cycle
let closes[1] = opens[1] + 32 * cycle
let opens[2]  = 1.3e-6 + 46 * cycle
let closes[2] = opens[2] + 32 * cycle
let opens[3]  = 0.3e-6 + 6 * cycle
let closes[3] = opens[3] + 32 * cycle
let opens[4]  = closes[3] + 0.1e-6
let closes[4] = opens[4] + 0.45e-6
let updates   = vector(3)
let updates[0] = 1.3e-6
let updates[1] = 1.3e-6 + 40 * cycle
let updates[2] = 0.3e-6
let freq      = vector(5) + 1e30
let kick_mv   = vector(3) + 1e30
let slot      = 0
let last_slot = 0
let k         = 0
let last_kick = 0

foreach run 1 2

  if $run = 1
    alterparam first_code  = 31
    alterparam second_code = 32
    alterparam third_code  = 31
    alterparam t_update    = 1.3u
    alterparam held_bypass = 1
    reset
    tran 15p 4.44u 0 15p
    let const.last_slot = 2
    let const.last_kick = 1
  end
  if $run = 2
    alterparam first_code  = 0
    alterparam second_code = 32
    alterparam third_code  = 32
    alterparam t_update    = 0.3u
    alterparam held_bypass = 0
    reset
    tran 15p 2.44u 0 15p
    let const.last_slot = 4
    let const.last_kick = 2
  end
  let th = 0.5 * v(vdd_ico)[0]

  * ----------------------------------------------------------------------------
  * Gate-line kick of each update, the larger excursion over the next 40 ns
  * ----------------------------------------------------------------------------
  while const.k <= const.last_kick
    let tu = const.updates[const.k]
    let ahead = tu - 1e-9
    let behind = tu + 40e-9
    let before = 0
    let high = 0
    let low = 0
    meas tran before find v(xico.gl) at=$&ahead > /dev/null
    meas tran high max v(xico.gl) from=$&tu to=$&behind > /dev/null
    meas tran low min v(xico.gl) from=$&tu to=$&behind > /dev/null
    let kick = high - before
    if abs(low - before) > abs(kick)
      let kick = low - before
    end
    let const.kick_mv[const.k] = 1e3 * kick
    let const.k = const.k + 1
  end

  * ----------------------------------------------------------------------------
  * Mean frequency over each window of the run, from its first to its last edge
  * ----------------------------------------------------------------------------
  while const.slot <= const.last_slot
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
    let const.slot = const.slot + 1
  end
  setplot const
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
setplot const
if vecmax(freq) > 1e29 or vecmax(abs(kick_mv)) > 1e29
  echo "ERROR: a result was not computed"
  quit 1
end
let f31_mhz          = freq[0]
let f32_mhz          = freq[4]
let band_step_pct    = 100 * (f32_mhz / f31_mhz - 1)
let err_31_32_pct    = 100 * (freq[1] / f32_mhz - 1)
let err_32_31_pct    = 100 * (freq[2] / f31_mhz - 1)
let err_0_32_pct     = 100 * (freq[3] / f32_mhz - 1)
let err_31_32_steps  = err_31_32_pct / band_step_pct
let err_32_31_steps  = err_32_31_pct / band_step_pct
let err_0_32_steps   = err_0_32_pct / band_step_pct
let kick_31_32_mv    = kick_mv[0]
let kick_32_31_mv    = kick_mv[1]
let kick_0_32_mv     = kick_mv[2]
print f31_mhz f32_mhz band_step_pct
print err_31_32_pct err_32_31_pct err_0_32_pct
print err_31_32_steps err_32_31_steps err_0_32_steps
print kick_31_32_mv kick_32_31_mv kick_0_32_mv

* A search decision flips only past half a band step, so a quarter is allowed
let errors = vector(3)
let errors[0] = err_31_32_steps
let errors[1] = err_32_31_steps
let errors[2] = err_0_32_steps
let worst_steps = vecmax(abs(errors))
print worst_steps
if worst_steps >= 0.25
  echo "FAIL: a window after a code step is off its settled band by a quarter band step or more"
  quit 1
end
.endc
.end
