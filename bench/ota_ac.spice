* ota_ac — bias + OTA open loop: A0, unity-gain frequency and phase, Gm, supply current, output level, offset
.include ip/bias.spice
.include ip/ota.spice

.param vcm=0.65
.param vout_target={vdd-1.2}

* separate supplies: bias, OTA under test, Gm copy
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 10
Vddo vddo_src 0 {vdd}
Rddo vddo_src vddo 10
Vddg vddg_src 0 {vdd}
Rddg vddg_src vddg 10
Vpd pd_src 0 0
Rpd pd_src pd 1k
Vpdb pdb_src 0 {vdd}
Rpdb pdb_src pdb 1k

Xbias vdd 0 pd pdb su vbp vbn vcp vcn descurve_bias

* input: INP at vcm with the AC drive; INN held by a DC-only loop (huge L, huge C to ground)
Vinp inp 0 dc {vcm} ac 1
Efb feedback 0 vol='vcm + v(out) - vout_target'
Lfb feedback inn 1T
Cfb inn 0 1k
Xota vddo 0 inp inn out vbp vbn vcp vcn pd pdb descurve_ota
* MP's gate
Cload out vddo 100f

* Gm copy: same inputs, output held at the target level; its AC current is Gm
Xgm vddg 0 inp inn gm_out vbp vbn vcp vcn pd pdb descurve_ota
Vhold gm_out 0 {vout_target}

.nodeset v(su)=0.6 v(vbp)={vdd-1.1} v(vbn)=0.9
.csparam vdd_v={vdd}
.csparam target_v={vout_target}
.control
save v(out) v(inp) v(inn) v(xbias.degeneration) v(xota.tail) v(xota.fold_plus) v(xota.fold_minus) v(xota.mirror) v(xota.load_minus) i(Vdd) i(Vddo) i(Vhold)
op
let out_op = v(out)
let vos_op = v(inp) - v(inn)
let iota = -i(Vddo)
let ibias = -i(Vdd)
* guard: bias running, output at its target inside its range, folding nodes and output cascode in saturation
let started = v(xbias.degeneration) gt 0.02
let out_ok = (abs(out_op - target_v) lt 0.01) and (out_op gt 1.4) and (out_op lt vdd_v - 0.3)
let fold_ok = (v(xota.fold_minus) gt 0.3) and (v(xota.fold_minus) lt v(xota.tail) - 0.2)
let cascode_ok = (v(xota.load_minus) - out_op) gt 0.1
let sane = started and out_ok and fold_ok and cascode_ok and (abs(vos_op) lt 5m)
ac dec 100 1m 100meg
let gain_db = vdb(out)
let phase = 180 / pi * cph(out)
let gm_ac = mag(i(Vhold))
* last points above 0 dB and above -135 degrees, then log-linear interpolation
let k = mean(gain_db gt 0) * length(gain_db) - 1
let m = mean(phase gt -135) * length(phase) - 1
let last = length(gain_db) - 2
if op1.sane and (k ge 0) and (k le last) and (m ge 0) and (m le last)
  let x = gain_db[k] / (gain_db[k] - gain_db[k+1])
  let f_unity = real(frequency[k]) * 10^(x * log10(real(frequency[k+1]) / real(frequency[k])))
  let phase_unity = phase[k] + (phase[k+1] - phase[k]) * x
  let y = (phase[m] + 135) / (phase[m] - phase[m+1])
  let f_135 = real(frequency[m]) * 10^(y * log10(real(frequency[m+1]) / real(frequency[m])))
  let a0_db = gain_db[0]
  let ugf_khz = f_unity / 1e3
  let phase_deg = phase_unity
  let pm_deg = 180 + phase_unity
  let gm_us = 1e6 * gm_ac[0]
  let f135_mhz = f_135 / 1e6
  let idd_ua = 1e6 * op1.iota
  let ibias_ua = 1e6 * op1.ibias
  let out_v = op1.out_op
  let vos_mv = 1e3 * op1.vos_op
  print a0_db ugf_khz phase_deg pm_deg gm_us f135_mhz
  print idd_ua ibias_ua out_v vos_mv
end
.endc
.end
