* ==============================================================================
* osc_divider.spice        Phase-domain oscillator and feedback divider
* ==============================================================================
* The ring is a load line at vring, i = i0 + (v - v0)/rinc, and runs at
* f = f0 + kico*(i - i0). All parameters are fitted to the joined loop's
* pre-runs and the converters' operating points at the corner. The phase is
* kept in divider cycles less the nominal ramp, so the node stays near zero
* and the time step never resolves the ring.

.subckt osc_divider en ib irp iri vring div vdd vss
+ f0=800e6 i0=1.5e-3 v0=1.0 rinc=500 kico=4e11 idac=1.2e-3 irep=37e-6 n=32 phase0=0

* Reference diode of the centre DAC
Rib       vdd ib  40k

* Centre current and pump replicas (I_c/32 and I_c/64)
Bdac      vdd vring I = u(v(en)-0.9)*{idac}
Birp      vdd irp   I = u(v(en)-0.9)*{irep}
Biri      vdd iri   I = u(v(en)-0.9)*{irep/2}

* Ring load line
Bring     vring vss I = max({i0} + (v(vring) - {v0})/{rinc}, 0)

* Phase in divider cycles against the nominal ramp at f0/n
Bphase    0 phase  I = {kico}*(v(vring) - {v0})/{rinc}/{n}
Cphase    phase 0  1
Rphase    phase 0  1e12

* Divider output, rising as the phase passes a whole cycle
Bdiv      div_o vss V = 0.5*v(vdd, vss)*(1 + tanh(40*sin(6.283185307*(v(phase) + {f0/n}*time + {phase0}))))
Rdiv      div_o div 100

.ends osc_divider
