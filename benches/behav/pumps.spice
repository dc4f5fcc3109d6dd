* ==============================================================================
* pumps.spice              Behavioural pumps and filters for loop bring-up
* ==============================================================================
* Same ports as cells/pump_p.spice and cells/pump_i.spice. The reference
* currents are read as the voltage on a resistor at the pin.

.subckt pump_p en up upb dn dnb irp vprop vref vdd vss rp=20e3 cr=1.2e-12
Rirp      irp vss 10k
Bpump     vss vprop I = v(irp, vss)/10e3*(u(v(up)-0.9) - u(v(dn)-0.9))
Rprop     vprop vref {rp}
Cripple   vprop vref {cr}
.ends pump_p

.subckt pump_i en up upb dn dnb iri preset vref vint vdd vss ci=20e-12
Riri      iri vss 10k
Bpump     vss vint I = v(iri, vss)/30e3*(u(v(up)-0.9) - u(v(dn)-0.9))
+                  + u(v(preset)-0.9)*(v(vref)-v(vint))/1e3
Cint      vint vss {ci}
Rleak     vint vss 1e12
.ends pump_i
