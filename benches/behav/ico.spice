* ==============================================================================
* ico.spice                Behavioural oscillator for loop bring-up
* ==============================================================================
* Same ports as cells/ico.spice. The ring is a resistor at vring whose
* current sets the frequency through f = fcentre*(i/icentre)^gamma.

.subckt ico en d0 d1 d2 d3 d4 d5 ib irp iri vring clk vdd vss
+ fcentre=800e6 icentre=1.6e-3 gamma=0.8 imin=0.4e-3 ilsb=0.03e-3 rring=700

* Reference pin load
Rib       vdd ib  40k

* Centre current and replicas
Bcode     code vss  V = u(v(d0)-0.9) + 2*u(v(d1)-0.9) + 4*u(v(d2)-0.9) + 8*u(v(d3)-0.9)
+                   + 16*u(v(d4)-0.9) + 32*u(v(d5)-0.9)
Bdac      vdd vring I = u(v(en)-0.9)*({imin} + {ilsb}*v(code))
Birp      vdd irp   I = u(v(en)-0.9)*({imin} + {ilsb}*v(code))/32
Biri      vdd iri   I = u(v(en)-0.9)*({imin} + {ilsb}*v(code))/64

* Ring load and phase
Rring     vring vss {rring}
* Phase starts at the first time step, so the operating point sees no source
Bfreq     0 cycles I = u(time - 1e-12)*{fcentre}*pow(max(v(vring, vss)/{rring}, 1e-6)/{icentre}, {gamma})
Ccycles   cycles 0 1
Rcycles   cycles 0 1e9
Bclk      clk vss V = 0.9 + 0.9*tanh(8*sin(6.283185307*v(cycles)))

.ends ico
