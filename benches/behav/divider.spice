* ==============================================================================
* divider.spice            Behavioural feedback divider for loop bring-up
* ==============================================================================
* Same ports as cells/divider.spice. The ratio is the parameter n, not the pins,
* and rst is ignored.

.subckt divider clk n0 n1 n2 n3 n4 n5 rst out vdd vss n=32
Aclk_adc  [clk] [clk_d] div_adc
Adiv      clk_d out_d div_count
Aout_dac  [out_d] [out] div_dac
.model div_adc   adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model div_count d_fdiv(div_factor={n} high_cycles={n/2} i_count=0 rise_delay=20p fall_delay=20p)
.model div_dac   dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends divider
