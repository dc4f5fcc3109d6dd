* ==============================================================================
* bias.spice               Bias currents and buffered loop references
* ==============================================================================

.subckt bias en ib_ico ib_vp ib_vi vrefp vrefi vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMie    enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMin    enb   en    vss   vss   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58

* Off state holds every gate at its rail and the references at vss
XMoffn  vn    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMoffp  vp    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMoffa  ap    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMoffb  ai    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMoffx  ax    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMoffc  vrefp enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMoffd  vrefi enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Beta-multiplier core (10 uA a branch)
* ------------------------------------------------------------------------------
* L = 4 um mirrors hold ib_ico within about 3 % over its pin range, K = 4
XMn1    vn    vn    vss   vss   sky130_fd_pr__nfet_01v8      w=8    l=4     ad=2.32  as=2.32  pd=16.6  ps=16.6
XMn2    vp    vn    vr    vss   sky130_fd_pr__nfet_01v8      w=8    l=4     ad=2.32  as=2.32  pd=16.6  ps=16.6  m=4 mult=4
* Low-threshold PMOS so that both branches fit under 1.71 V at -40 C
XMp1    vp    vp    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16   l=2     ad=4.64  as=4.64  pd=32.6  ps=32.6
XMp2    vn    vp    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16   l=2     ad=4.64  as=4.64  pd=32.6  ps=32.6
* About 9.2 kohm sets 10 uA a branch at tt, and the core's gm follows 1/Rb
XRb     vr    vss   vss         sky130_fd_pr__res_high_po    w=1    l=27

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* Weak pull-up draws about 1 uA while the core runs and nothing with en low.
* The 4/1 injector starts the core from a 1 us supply ramp at ss, -40 C.
XMsp    st    enb   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=10    ad=0.12  as=0.12  pd=1.42  ps=1.42
XMsn    st    vn    vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMsd    st    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMsi    vp    st    vn    vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Oscillator reference (PMOS Vgs over Rr, 3.8 uA)
* ------------------------------------------------------------------------------
* Mr2 holds the Vgs of Mr1 across Rr. Mr1 is a short low-threshold PMOS
* because its Vgs rises by about 8 % at ss and falls as much at ff, which
* offsets the process spread of Rr.
XRr     vdd   rg    vss         sky130_fd_pr__res_high_po    w=1    l=500
XMr1    rd    rg    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35  ad=0.12  as=0.12  pd=1.42  ps=1.42
* Own well on rg, and weak inversion, so rd keeps 0.23 V at ss, -40 C, 1.71 V
XMr2    rn    rd    rg    rg    sky130_fd_pr__pfet_01v8_lvt  w=32   l=0.5   ad=9.28  as=9.28  pd=64.6  ps=64.6
XMr3    rn    rn    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=4     ad=2.32  as=2.32  pd=16.6  ps=16.6
XMr4    rd    rn    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=4     ad=2.32  as=2.32  pd=16.6  ps=16.6
* Loop compensation (0.2 pF)
XCr     rd    vss               sky130_fd_pr__cap_mim_m3_1   w=10   l=10

* Off state
XMroffg rg    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMroffd rd    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMroffn rn    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Start-up, as for the core
XMrsp   rs    enb   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=10    ad=0.12  as=0.12  pd=1.42  ps=1.42
XMrsn   rs    rn    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=4     ad=2.32  as=2.32  pd=16.6  ps=16.6
XMrsd   rs    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMrsi   rg    rs    rn    vss   sky130_fd_pr__nfet_01v8      w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Current outputs
* ------------------------------------------------------------------------------
* ib_ico is 3 x Vgs/Rr plus a PTAT share of the core current. Vgs/Rr falls by
* 45 % from -40 to 125 C. The PTAT share cancels most of that and leaves
* ib_ico about 9 % lower at 125 C, on purpose, because the ring runs 8 to 20 %
* faster hot at a fixed current.
XMicc   ib_ico rn   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=4     ad=2.32  as=2.32  pd=16.6  ps=16.6  m=3 mult=3
XMico   ib_ico vn   vss   vss   sky130_fd_pr__nfet_01v8      w=6.7  l=4     ad=1.94  as=1.94  pd=13.98  ps=13.98

* Estimated wire loads to the oscillator and both converters
Cw_ico  ib_ico vss  10f
Cw_vp   ib_vp  vss  8f
Cw_vi   ib_vi  vss  8f
Cw_rp   vrefp  vss  8f
Cw_ri   vrefi  vss  8f

* ------------------------------------------------------------------------------
* Reference divider (0.6 vdd, 400 kohm)
* ------------------------------------------------------------------------------
XRd1    vdd   t1    vss         sky130_fd_pr__res_high_po    w=1    l=122.3
XRd2    t1    t2    vss         sky130_fd_pr__res_high_po    w=1    l=122.3
XRd3    t2    t3    vss         sky130_fd_pr__res_high_po    w=1    l=122.3
XRd4    t3    tap   vss         sky130_fd_pr__res_high_po    w=1    l=122.3
XRd5    tap   t5    vss         sky130_fd_pr__res_high_po    w=1    l=122.3
XRd6    t5    t6    vss         sky130_fd_pr__res_high_po    w=1    l=122.3
XRd7    t6    t7    vss         sky130_fd_pr__res_high_po    w=1    l=122.3
XRd8    t7    t8    vss         sky130_fd_pr__res_high_po    w=1    l=122.3
XRd9    t8    t9    vss         sky130_fd_pr__res_high_po    w=1    l=122.3
XRd10   t9    t10   vss         sky130_fd_pr__res_high_po    w=1    l=122.3
XMdsw   t10   en    vss   vss   sky130_fd_pr__nfet_01v8      w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
* 0.5 pF with the 96 kohm tap resistance filters above 3.3 MHz and settles in 0.1 us
XCtap   tap   vss               sky130_fd_pr__cap_mim_m3_1   w=16   l=16

* ------------------------------------------------------------------------------
* Converter current reference (tap voltage over Rx, 10 uA)
* ------------------------------------------------------------------------------
* Converter tails run mainly from tap/Rx rather than from the PTAT core. Their
* current times Rdeg is then nearly constant, which holds v2i_i linear at -40 C.
XMxt    xt    vn    vss   vss   sky130_fd_pr__nfet_01v8      w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMxa    xa    xfb   xt    vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMxb    ax    tap   xt    vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMxl1   xa    xa    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMxl2   ax    xa    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMxo    xfb   ax    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58  m=4 mult=4
* 108 kohm, same kit resistor as the degeneration
XRx     xfb   vss   vss         sky130_fd_pr__res_high_po    w=1    l=331
* Miller compensation (0.5 pF, 13 kohm)
XRxz    ax    xz    vss         sky130_fd_pr__res_high_po    w=1    l=40
XCxc    xz    xfb               sky130_fd_pr__cap_mim_m3_1   w=16   l=16

* Converter currents (10 uA each), half tap/Rx and half from the core
* The core's PTAT half lifts the converters' gm*Rdeg at 125 C, where gm/I is lowest
XMvpx   ib_vp ax    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58  m=2 mult=2
XMvpc   ib_vp vp    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=2     ad=2.32  as=2.32  pd=16.6  ps=16.6
XMvix   ib_vi ax    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58  m=2 mult=2
XMvic   ib_vi vp    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=2     ad=2.32  as=2.32  pd=16.6  ps=16.6

* ------------------------------------------------------------------------------
* vrefp buffer (12 uA input stage, 30 uA output)
* ------------------------------------------------------------------------------
XMpt    pt    vn    vss   vss   sky130_fd_pr__nfet_01v8      w=9.6  l=4     ad=2.78  as=2.78  pd=19.8  ps=19.8
* Source resistors cut the pair's gm to about a third. The tail current and
* slew rate can then be raised without moving the 2 MHz crossover.
XRpa    pt    psa   vss         sky130_fd_pr__res_high_po    w=1    l=60
XRpb    pt    psb   vss         sky130_fd_pr__res_high_po    w=1    l=60
XMpa    pa    vrefp psa   vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMpb    ap    tap   psb   vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMpl1   pa    pa    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMpl2   ap    pa    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
* Output device at 5x the load, matched to the sink for zero systematic offset
XMpo    vrefp ap    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58  m=5 mult=5
XMps    vrefp vn    vss   vss   sky130_fd_pr__nfet_01v8      w=8    l=4     ad=2.32  as=2.32  pd=16.6  ps=16.6  m=3 mult=3
* Miller compensation (1.6 pF, 26 kohm) gives 75 degrees with the 10 pF load
XRpz    ap    pz    vss         sky130_fd_pr__res_high_po    w=1    l=80
XCpc    pz    vrefp             sky130_fd_pr__cap_mim_m3_1   w=28   l=28
* Decoupling for the proportional pump's return current pulses (10 pF)
XCpd    vrefp vss               sky130_fd_pr__cap_mim_m3_1   w=70   l=70

* ------------------------------------------------------------------------------
* vrefi buffer (8 uA input stage, 20 uA output)
* ------------------------------------------------------------------------------
XMit    it    vn    vss   vss   sky130_fd_pr__nfet_01v8      w=6.4  l=4     ad=1.86  as=1.86  pd=13.4  ps=13.4
XRia    it    isa   vss         sky130_fd_pr__res_high_po    w=1    l=60
XRib    it    isb   vss         sky130_fd_pr__res_high_po    w=1    l=60
XMia    ia    vrefi isa   vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMib    ai    tap   isb   vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMil1   ia    ia    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMil2   ai    ia    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMio    vrefi ai    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58  m=5 mult=5
XMis    vrefi vn    vss   vss   sky130_fd_pr__nfet_01v8      w=8    l=4     ad=2.32  as=2.32  pd=16.6  ps=16.6  m=2 mult=2
* Miller compensation (1.25 pF, 5 kohm)
XRiz    ai    iz    vss         sky130_fd_pr__res_high_po    w=1    l=15
XCic    iz    vrefi             sky130_fd_pr__cap_mim_m3_1   w=25   l=25
* Decoupling (4 pF)
XCid    vrefi vss               sky130_fd_pr__cap_mim_m3_1   w=45   l=45

.ends bias
