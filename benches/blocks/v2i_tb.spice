v2i_tb: v2i_p and v2i_i gain, linearity and offset over the input range with out at 0.9, 1.1 and 1.4 V, gm*Rdeg, R_P*G_p, bandwidth, noise, power
* ==============================================================================
* v2i_tb.spice             Converter transfer, noise and power
* ==============================================================================

.include header.spice
.include ../../cells/bias.spice
.include ../../cells/v2i_p.spice
.include ../../cells/v2i_i.spice

.option method=trap

* ------------------------------------------------------------------------------
* Bias with the oscillator's PMOS diode at ib_ico
* ------------------------------------------------------------------------------
Vddb    vddb   0      {vdd}
Vddp    vddp   0      {vdd}
Vddi    vddi   0      {vdd}
Ven     ens    0      {vdd}
Ren     ens    en     1k
Xbias   en     ico    ibp    ibi    vrefp  vrefi  vddb   0      bias
XMico   ico    ico    vddb   vddb   sky130_fd_pr__pfet_01v8_lvt  w=10  l=2  ad=2.9  as=2.9  pd=20.6  ps=20.6

* ------------------------------------------------------------------------------
* Converters, input offset from the reference and output held by a source
* ------------------------------------------------------------------------------
Vxp     vinp   vrefp  DC 0 AC 1
* vint sits on C_I in the loop and does not carry the noise of vrefi, so the
* integral input is offset from a quiet copy of vrefi
Rqi     vrefi  vqi    1g
Cqi     vqi    0      1n
Vxi     vini   vqi    DC 0
Xp      en     vinp   vrefp  ibp    outp   vddp   0      v2i_p
Xi      en     vini   vrefi  ibi    outi   vddi   0      v2i_i
Voutp   outp   0      1.1
Vouti   outi   0      1.1
* Output current as a voltage for the noise analysis
Hp      np     0      Voutp  1
Hi      ni     0      Vouti  1

* ------------------------------------------------------------------------------
* Replica resistors: R_P of the pump and both degeneration resistors
* ------------------------------------------------------------------------------
* The Rdeg replicas must keep the sizes of XRdeg in v2i_p.spice and v2i_i.spice
Vrp     nrp    0      1
XRp     nrp    0      0      sky130_fd_pr__res_high_po  w=1  l=60.4
Vrdp    nrdp   0      1
XRdp    nrdp   0      0      sky130_fd_pr__res_high_po  w=4  l=153
Vrdi    nrdi   0      1
XRdi    nrdi   0      0      sky130_fd_pr__res_high_po  w=4  l=52

.control
set num_threads=1
setplot const
let failed = 0
* Every result starts at 1e30 so that a step which did not run shows up
let supply     = 1e30
let rp_ohm     = 1e30
let rdp_ohm    = 1e30
let rdi_ohm    = 1e30
let gmr_p      = 1e30
let gmr_i      = 1e30
let power_p_uw = 1e30
let power_i_uw = 1e30
let vrefp_v    = 1e30
let vrefi_v    = 1e30
let k          = 1e30
let bw_p_mhz   = 1e30
let noise_p_pa = 1e30
let noise_i_pa = 1e30
let fnp        = 1e30
let fni        = 1e30
let off_p_na   = 1e30
let off_i_na   = 1e30
let gp_all     = vector(3) + 1e30
let gi_all     = vector(3) + 1e30
let linp       = vector(3) + 1e30
let lini       = vector(3) + 1e30
let offp       = vector(3) + 1e30
let offi       = vector(3) + 1e30
let outs       = vector(3)

* ------------------------------------------------------------------------------
* Operating point at balance
* ------------------------------------------------------------------------------
op
let const.supply     = v(vddp)
let const.rp_ohm     = -1 / i(Vrp)
let const.rdp_ohm    = -1 / i(Vrdp)
let const.rdi_ohm    = -1 / i(Vrdi)
let const.gmr_p      = @m.xp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * rdp_ohm / 2
let const.gmr_i      = @m.xi.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * rdi_ohm / 2
let const.power_p_uw = -1e6 * supply * i(Vddp)
let const.power_i_uw = -1e6 * supply * i(Vddi)
let const.vrefp_v    = v(vrefp)
let const.vrefi_v    = v(vrefi)
if vrefp_v < 0.5 or vrefi_v < 0.5
  echo "ERROR: the bias did not start in the operating point"
  let const.failed = 1
end

* ------------------------------------------------------------------------------
* Transfer sweeps, out at 0.9, 1.1 and 1.4 V
* ------------------------------------------------------------------------------
* 181 points from -0.45 to 0.45 V, index 90 at balance, 60 to 120 is +-0.15 V, 20 to 160 is +-0.35 V
let const.outs[0] = 0.9
let const.outs[1] = 1.1
let const.outs[2] = 1.4
let const.k = 0
while const.k < 3
  let vo = const.outs[const.k]
  alter Voutp dc = vo
  alter Vouti dc = vo
  dc Vxp -0.45 0.45 0.005
  let ip = i(Voutp)
  if length(ip) < 181
    echo "ERROR: v2i_p sweep incomplete"
    let const.failed = 1
  end
  let gp = deriv(ip)
  let g0 = gp[90]
  let gwin = gp[60,120] / g0 - 1
  let const.linp[const.k] = 100 * vecmax(abs(gwin))
  let const.gp_all[const.k] = 1e3 * g0
  let const.offp[const.k] = 1e6 * ip[90]
  dc Vxi -0.45 0.45 0.005
  let ii = i(Vouti)
  if length(ii) < 181
    echo "ERROR: v2i_i sweep incomplete"
    let const.failed = 1
  end
  let gi = deriv(ii)
  let g0 = gi[90]
  let gwin = gi[20,160] / g0 - 1
  let const.lini[const.k] = 100 * vecmax(abs(gwin))
  let const.gi_all[const.k] = 1e3 * g0
  let const.offi[const.k] = 1e6 * ii[90]
  let const.k = const.k + 1
end
alter Voutp dc = 1.1
alter Vouti dc = 1.1

* ------------------------------------------------------------------------------
* Bandwidth of v2i_p
* ------------------------------------------------------------------------------
ac dec 20 10k 1g
let mag = abs(i(Voutp))
let m3  = mag[0] / sqrt(2)
let fbw = 1e30
meas ac fbw when mag=m3 fall=1
let const.bw_p_mhz = fbw / 1e6
if fbw > 1e29
  echo "ERROR: v2i_p bandwidth measure found nothing"
  let const.failed = 1
end

* ------------------------------------------------------------------------------
* Output noise at 1 MHz, point 20 of 10 a decade from 10 kHz
* ------------------------------------------------------------------------------
noise v(np) Vxp dec 10 10k 100meg
setplot previous
let const.noise_p_pa = 1e12 * onoise_spectrum[20]
let const.fnp = frequency[20]
alter Vxp ac = 0
alter Vxi ac = 1
noise v(ni) Vxi dec 10 10k 100meg
setplot previous
let const.noise_i_pa = 1e12 * onoise_spectrum[20]
let const.fni = frequency[20]
if abs(fnp - 1e6) > 1 or abs(fni - 1e6) > 1
  echo "ERROR: noise spectrum not at 1 MHz"
  let const.failed = 1
end

* ------------------------------------------------------------------------------
* Enable low
* ------------------------------------------------------------------------------
alter Ven dc = 0
op
let const.off_p_na = 1e9 * abs(i(Voutp))
let const.off_i_na = 1e9 * abs(i(Vouti))

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
setplot const
let gp_ms        = gp_all[1]
let gp_min_ms    = vecmin(gp_all)
let gp_max_ms    = vecmax(gp_all)
let gp_lin_pct   = vecmax(linp)
let gp_off_ua    = vecmax(abs(offp))
let gi_ms        = gi_all[1]
let gi_min_ms    = vecmin(gi_all)
let gi_max_ms    = vecmax(gi_all)
let gi_lin_pct   = vecmax(lini)
let gi_off_ua    = vecmax(abs(offi))
let rp_gp        = rp_ohm * gp_ms / 1000
let rp_kohm      = rp_ohm / 1000
print gp_ms gp_min_ms gp_max_ms gp_lin_pct gp_off_ua gmr_p rp_gp
print gi_ms gi_min_ms gi_max_ms gi_lin_pct gi_off_ua gmr_i
print rp_kohm bw_p_mhz noise_p_pa noise_i_pa power_p_uw power_i_uw off_p_na off_i_na
print linp lini offp offi
let results = vector(16)
let results[0] = gp_ms
let results[1] = gp_lin_pct
let results[2] = gp_off_ua
let results[3] = gmr_p
let results[4] = gi_ms
let results[5] = gi_lin_pct
let results[6] = gi_off_ua
let results[7] = gmr_i
let results[8] = rp_ohm
let results[9] = bw_p_mhz
let results[10] = noise_p_pa
let results[11] = noise_i_pa
let results[12] = power_p_uw
let results[13] = power_i_uw
let results[14] = off_p_na
let results[15] = off_i_na
if vecmax(abs(results)) > 1e29
  echo "ERROR: a result was not computed"
  let failed = 1
end
if failed > 0
  quit 1
end
.endc
.end
