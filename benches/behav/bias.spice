* ==============================================================================
* bias.spice               Behavioural bias for loop bring-up
* ==============================================================================
* Same ports as cells/bias.spice.

.subckt bias en ib_ico ib_vp ib_vi vrefp vrefi vdd vss vref=1.08
Iico      ib_ico vss 20u
Ivp       vdd ib_vp 10u
Ivi       vdd ib_vi 10u
Vrefp     vrefp_src vss {vref}
Rrefp     vrefp_src vrefp 100
Vrefi     vrefi_src vss {vref}
Rrefi     vrefi_src vrefi 100
.ends bias
