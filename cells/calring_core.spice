* ==============================================================================
* calring_core.spice       Analog core of calring, all blocks joined
* ==============================================================================

.subckt calring_core ref_in core_en d0 d1 d2 d3 d4 d5 n0 n1 n2 n3 n4 n5
+ div_rst s0 s1 int_preset pump_en out_en ref_clk div_clk wide clk_phy clk_aux
+ vdd vss

* ------------------------------------------------------------------------------
* Bias and reference input
* ------------------------------------------------------------------------------
Xbias    core_en ib_ico ib_vp ib_vi vrefp vrefi vdd vss               bias
Xrefbuf  ref_in ref_clk vdd vss                                        refbuf

* ------------------------------------------------------------------------------
* Detector, pumps and loop filter
* ------------------------------------------------------------------------------
Xpfd     pump_en ref_clk div_clk up upb dn dnb wide vdd vss            pfd
Xpump_p  core_en up upb dn dnb irp vprop vrefp vdd vss                 pump_p
Xpump_i  core_en up upb dn dnb iri int_preset vrefi vint vdd vss       pump_i

* ------------------------------------------------------------------------------
* Converters and oscillator
* ------------------------------------------------------------------------------
Xv2i_p   core_en vprop vrefp ib_vp vring vdd vss                       v2i_p
Xv2i_i   core_en vint vrefi ib_vi vring vdd vss                        v2i_i
Xico     core_en d0 d1 d2 d3 d4 d5 ib_ico irp iri vring clk_ring vdd vss  ico

* ------------------------------------------------------------------------------
* Dividers and outputs
* ------------------------------------------------------------------------------
Xdivider clk_ring n0 n1 n2 n3 n4 n5 div_rst div_clk vdd vss            divider
Xpostdiv clk_ring s0 s1 clk_post vdd vss                               postdiv
Xoutbuf  clk_ring clk_post out_en clk_phy clk_aux vdd vss              outbuf

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------
* Estimated from a 60 to 150 um route at about 0.1 fF/um on metal 2 to 3
Cw_clk     clk_ring  vss  15f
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
Cw_post    clk_post  vss  10f

.ends calring_core
