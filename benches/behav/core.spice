* ==============================================================================
* core.spice               Core with behavioural oscillator and dividers
* ==============================================================================
* Ports of cells/calring_core.spice. Bias, reference buffer, detector, pumps
* and converters are the transistor cells; the ring and its feedback divider
* are one phase-domain stand-in, and the post divider and output buffers are
* left out because they sit outside the loop.

.subckt calring_core ref_in core_en d0 d1 d2 d3 d4 d5 n0 n1 n2 n3 n4 n5
+ div_rst s0 s1 int_preset pump_en out_en ref_clk div_clk wide clk_phy clk_aux
+ vdd vss

* ------------------------------------------------------------------------------
* Transistor blocks
* ------------------------------------------------------------------------------
Xbias    core_en ib_ico ib_vp ib_vi vrefp vrefi vdd vss               bias
Xrefbuf  ref_in ref_clk vdd vss                                        refbuf
Xpfd     pump_en ref_clk div_clk up upb dn dnb wide vdd vss            pfd
Xpump_p  core_en up upb dn dnb irp vprop vrefp vdd vss                 pump_p
Xpump_i  core_en up upb dn dnb iri int_preset vrefi vint vdd vss       pump_i
Xv2i_p   core_en vprop vrefp ib_vp vring vdd vss                       v2i_p
Xv2i_i   core_en vint vrefi ib_vi vring vdd vss                        v2i_i

* ------------------------------------------------------------------------------
* Oscillator and feedback divider
* ------------------------------------------------------------------------------
Xosc     core_en ib_ico irp iri vring div_clk vdd vss                  osc_divider
+ f0={f0} i0={i0} v0={v0} rinc={rinc} kico={kico} idac={idac} irep={irep} phase0={phase0}

* Outputs outside the loop held low
Rphy     clk_phy vss 1k
Raux     clk_aux vss 1k

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------
Cw_div     div_clk   vss  10f
Cw_ref     ref_clk   vss  10f
Cw_up      up        vss  8f
Cw_upb     upb       vss  8f
Cw_dn      dn        vss  8f
Cw_dnb     dnb       vss  8f
Cw_vring   vring     vss  10f
Cw_vprop   vprop     vss  6f
Cw_vint    vint      vss  6f
Cw_irp     irp       vss  6f
Cw_iri     iri       vss  6f

.ends calring_core
