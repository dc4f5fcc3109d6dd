Reference buffer bench: thresholds, delay, edges and power from a bonded pad
* ==============================================================================
* refbuf_tb.spice          Reference buffer bench from a bonded pad
* ==============================================================================

.include header.spice
.include ../../cells/refbuf.spice
.include ../../cells/pfd.spice

.param fref = 25e6

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vsup   vdd    vbuf  0
Ven    en     0  {vdd}

* ------------------------------------------------------------------------------
* Reference from the pad
* ------------------------------------------------------------------------------
* 50 ohm source with 1 ns edges through a 2 nH bond wire into 1 pF of pad and
* ESD
Vref   ref_src 0     PULSE(0 {vdd} 10n 1n 1n {0.5/fref - 1n} {1/fref})
Rref   ref_src ref_w 50
Lbond  ref_w   pad   2n
Cpad   pad     0     1p

* ------------------------------------------------------------------------------
* Buffer and loads
* ------------------------------------------------------------------------------
XREF   pad  ref  vbuf  0  refbuf
XPFD   en ref 0 up upb dn dnb wide vdd 0  pfd
* Estimated ref_clk pin of the logic and the route to it
Cclk   ref  0  20f

* Second buffer on a slow triangle, for its thresholds
Vramp  ramp  0  PWL(0 0 100n 0 200n {vdd} 300n 0)
XRAMP  ramp  ramp_out  vdd  0  refbuf
Cramp  ramp_out  0  30f

.option method=trap

.control
set num_threads=1
set failed = 0
tran 5p 300n 0 5p

let half = v(vdd)[0]/2
let lo = 0.2*v(vdd)[0]
let hi = 0.8*v(vdd)[0]

* Exactly one output edge for every input edge
* The source rises at 10 ns and every 40 ns after, eight times in the run
let cycles = 8
let n_out = 0
let k = 1
while k <= 12
  let t_edge = -1
  meas tran t_edge when v(ref)=$&half rise=$&k
  if t_edge > 0
    let n_out = n_out + 1
  end
  let k = k + 1
end
echo "ref_edges = $&n_out"
if n_out <> cycles
  echo "FAIL: $&n_out rising edges at the buffer output for $&cycles input edges"
  set failed = 1
end

* Delay from the pad to the detector input, and the output edge
let delay_rise = -1
let delay_fall = -1
let out_rise = -1
meas tran delay_rise trig v(pad) val=$&half rise=2 targ v(ref) val=$&half rise=2
meas tran delay_fall trig v(pad) val=$&half fall=2 targ v(ref) val=$&half fall=2
meas tran out_rise trig v(ref) val=$&lo rise=2 targ v(ref) val=$&hi rise=2
if delay_rise <= 0 | delay_fall <= 0 | out_rise <= 0
  echo "ERROR: a delay or edge measure found nothing"
  set failed = 1
end

* Supply power over four reference cycles
let i_avg = 0
meas tran i_avg avg i(Vsup) from=130n to=290n
let power_uw = 1e6*i_avg*v(vdd)[0]

* Thresholds on the triangle
let v_up = -1
let v_down = -1
let t_up = -1
let t_down = -1
meas tran t_up when v(ramp_out)=$&half rise=1 td=100n
meas tran t_down when v(ramp_out)=$&half fall=1 td=200n
if t_up <= 0 | t_down <= 0
  echo "ERROR: the triangle did not switch the buffer both ways"
  set failed = 1
else
  meas tran v_up find v(ramp) at=$&t_up
  meas tran v_down find v(ramp) at=$&t_down
end
let hysteresis = v_up - v_down
let pad_peak = 0
meas tran pad_peak max v(pad) from=10n to=30n

let delay_rise_ps = 1e12*delay_rise
let delay_fall_ps = 1e12*delay_fall
let out_rise_ps = 1e12*out_rise
echo "threshold_up_v = $&v_up"
echo "threshold_down_v = $&v_down"
echo "hysteresis_v = $&hysteresis"
echo "pad_peak_v = $&pad_peak"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "out_rise_ps = $&out_rise_ps"
echo "power_uw = $&power_uw"

* The plan gives the buffer 0.2 mW
if power_uw > 200
  echo "FAIL: buffer power above 0.2 mW"
  set failed = 1
end
if $failed = 1
  quit 1
end
quit 0
.endc

.end
