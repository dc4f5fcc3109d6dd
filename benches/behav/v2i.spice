* ==============================================================================
* v2i.spice                Behavioural converters for loop bring-up
* ==============================================================================
* Same ports as cells/v2i.spice; the output saturates at imax.

.subckt v2i_p en vin vref ib out vdd vss g=0.30e-3 imax=80e-6
Rib       ib vss 100k
Bout      vss out I = {imax}*tanh({g}*(v(vin)-v(vref))/{imax})
.ends v2i_p

.subckt v2i_i en vin vref ib out vdd vss g=0.70e-3 imax=300e-6
Rib       ib vss 100k
Bout      vss out I = {imax}*tanh({g}*(v(vin)-v(vref))/{imax})
.ends v2i_i
