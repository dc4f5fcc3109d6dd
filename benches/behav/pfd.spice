* ==============================================================================
* pfd.spice                Behavioural detector for loop bring-up
* ==============================================================================
* Same ports as cells/pfd.spice; wide is held low.

.subckt pfd en ref div up upb dn dnb wide vdd vss treset=200e-12
Ain_adc   [ref div en] [ref_d div_d en_d] pfd_adc
Aup       one ref_d one_n rst_d up_d upb_d pfd_dff
Adn       one div_d one_n rst_d dn_d dnb_d pfd_dff
Aand      [up_d dn_d] both pfd_and
Adelay    both both_late pfd_delay
Aor       [both_late en_n] rst_d pfd_or
Aen_inv   en_d en_n pfd_inv
Aone      [vdd] [one] pfd_adc
Azero     [vss] [one_n] pfd_adc
Aout_dac  [up_d upb_d dn_d dnb_d zero_d] [up upb dn dnb wide] pfd_dac
Azero_d   [vss] [zero_d] pfd_adc
.model pfd_adc   adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model pfd_dac   dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model pfd_dff   d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model pfd_and   d_and(rise_delay=10p fall_delay=10p)
.model pfd_or    d_or(rise_delay=1p fall_delay=1p)
.model pfd_inv   d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_delay d_buffer(rise_delay={treset} fall_delay=10p)
.ends pfd
