* loop_behav.spice: behavioural loop, settling of phase and frequency
* ==============================================================================
* loop_behav.spice         Behavioural oscillator, dividers and detector loop
* ==============================================================================
* Phase-domain oscillator and divider with an event-driven detector. The loop
* filter holds the same R_P, C_r and C_I as the transistor pumps. Parameters
* are fitted to the block benches of a corner by the script that includes it.

.param nfb      = 32
.param fref     = 25e6
.param fcentre  = 784e6
.param gamma    = 0.8
.param kico     = {gamma*fcentre/icentre}
.param icentre  = 1.6e-3
.param ip       = {icentre/32}
.param ii       = {icentre/192}
.param rp       = 20e3
.param cr       = 1.2e-12
.param ci       = 20e-12
.param gp       = 0.30e-3
.param gi       = 0.70e-3
.param vref     = 0.9
.param tskew    = 2e-9
.param treset   = 200e-12
.param tstop    = 6e-6

* ------------------------------------------------------------------------------
* Reference through its source impedance
* ------------------------------------------------------------------------------
Vref_src  ref_src 0  pulse(0 1.8 {tskew} 100p 100p {0.5/fref-100p} {1/fref})
Rref_src  ref_src ref 50
Cref_in   ref     0   20f

* ------------------------------------------------------------------------------
* Oscillator and feedback divider in the phase domain
* ------------------------------------------------------------------------------
* Phase is kept in cycles on a 1 F integrator, so v(cycles) counts edges.
Bfreq     0 cycles  I = {fcentre} + {kico}*({gp}*(v(vprop)-{vref}) + {gi}*(v(vint)-{vref}))
Ccycles   cycles 0  1
Rcycles   cycles 0  1e12
Bdiv      div 0     V = 0.9 + 0.9*tanh(8*sin(6.283185307*v(cycles)/{nfb}))

* ------------------------------------------------------------------------------
* Phase-frequency detector
* ------------------------------------------------------------------------------
Aref_adc  [ref div] [ref_d div_d] adc_th
Aup       one ref_d reset_nc reset_d up_d upb_nc dff
Adn       one div_d reset_nc reset_d dn_d dnb_nc dff
Aand      [up_d dn_d] reset_raw and_gate
Adly      reset_raw reset_d dly_gate
Aone      one_src one buf_gate
Vone      one_hi 0 1.8
Aone_adc  [one_hi] [one_src] adc_th
Aout_dac  [up_d dn_d] [up dn] dac_1v8

.model adc_th   adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dac_1v8  dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model dff      d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model and_gate d_and(rise_delay=10p fall_delay=10p)
.model dly_gate d_buffer(rise_delay={treset} fall_delay=10p)
.model buf_gate d_buffer(rise_delay=1p fall_delay=1p)
Areset_nc reset_nc_src reset_nc buf_gate
Vzero     zero_lo 0 0
Azero_adc [zero_lo] [reset_nc_src] adc_th

* ------------------------------------------------------------------------------
* Pumps and loop filter
* ------------------------------------------------------------------------------
Bpump_p   0 vprop   I = {ip}*(v(up)-v(dn))/1.8
Rprop     vprop vref_node  {rp}
Cripple   vprop vref_node  {cr}
Bpump_i   0 vint    I = {ii}*(v(up)-v(dn))/1.8
Cint      vint 0    {ci}
Vvref     vref_node 0  {vref}

.ic v(vint)={vref} v(vprop)={vref} v(cycles)=0

.option method=trap
.control
set num_threads=1
tran 20p $&tstop 0 20p uic
set wr_singlescale
set wr_vecnames
wrdata loop_behav.dat v(ref) v(div) v(vprop) v(vint)
.endc
.end
