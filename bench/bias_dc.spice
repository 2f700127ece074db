* bias_dc — bias cell alone: operating point, start-up from zero with an SU pulse, power-down leakage
.include ip/bias.spice

* .op with PD low (dc values); transient: PD high, released at 3 us (zero-current state),
* start-up stand-in sources 3 uA into SU from 8 us to 9 us, PD high again at 40 us
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 10
Vpd pd_src 0 dc 0 pwl(0 {vdd} 3u {vdd} 3.1u 0 40u 0 40.1u {vdd})
Rpd pd_src pd 1k
Vpdb pdb_src 0 dc {vdd} pwl(0 0 3u 0 3.1u {vdd} 40u {vdd} 40.1u 0)
Rpdb pdb_src pdb 1k
Isu 0 su dc 0 pwl(0 0 8u 0 8.05u 3u 9u 3u 9.05u 0)

Xdut vdd 0 pd pdb su vbp vbn vcp vcn descurve_bias

* test units on the two current lines, drains at typical OTA levels
XMPU unit_p vbp vdd vdd sg13_hv_pmos w=1u l=10u
Vpu unit_p 0 1.8
XMNU unit_n vbn 0 0 sg13_hv_nmos w=2.4u l=48u
Vnu unit_n_src 0 0.7
Rnu unit_n_src unit_n 1

.nodeset v(su)=0.6 v(vbp)={vdd-1.1} v(vbn)=0.9
.csparam vdd_v={vdd}
.control
save @n.xdut.xmn1.nsg13_hv_nmos[ids] v(su) v(vbp) v(vbn) v(vcp) v(vcn) v(xdut.cascode_foot) v(xdut.cascode_head) i(Vdd) i(Vpu) i(Vnu)
op
let ibranch = @n.xdut.xmn1.nsg13_hv_nmos[ids]
let iref = -i(Vdd) - i(Vpu)
let iunit_p = abs(i(Vpu))
let iunit_n = abs(i(Vnu))
let su_op = v(su)
let vbp_op = v(vbp)
let vbn_op = v(vbn)
let vcp_op = v(vcp)
let vcn_op = v(vcn)
let foot_op = v(xdut.cascode_foot)
let head_op = v(xdut.cascode_head)
tran 20n 60u
linearize
let idd = -i(Vdd) - i(Vpu)
let zero_window = (time ge 6u) and (time le 8u)
let run_window = (time ge 30u) and (time le 39u)
let pd_window = (time ge 55u) and (time le 60u)
let settle_window = (time ge 9u) and (time le 39u)
let i_zero = mean(idd * zero_window) / mean(zero_window)
let i_run = mean(idd * run_window) / mean(run_window)
let i_pd = mean(idd * pd_window) / mean(pd_window)
let settle_error = abs(idd - op1.iref) / op1.iref
let t_settle = vecmax(time * settle_window * (settle_error gt 0.02))
let float_p = vecmax(abs(op1.vdd_v - v(vbp)) * pd_window)
let float_n = vecmax(abs(v(vbn)) * pd_window)
let float_cp = vecmax(abs(op1.vdd_v - v(vcp)) * pd_window)
let float_cn = vecmax(abs(v(vcn)) * pd_window)
* guard: the op found the running state and the transient settled to it
let started = (op1.ibranch gt 0.1u) and (abs(i_run - op1.iref) lt 0.02 * op1.iref)
if started
  let ibranch_ua = 1e6 * op1.ibranch
  let iunit_vbp_ua = 1e6 * op1.iunit_p
  let iunit_vbn_ua = 1e6 * op1.iunit_n
  let idd_ua = 1e6 * op1.iref
  let su_v = op1.su_op
  let vbp_v = op1.vbp_op
  let vbn_v = op1.vbn_op
  let vcp_v = op1.vcp_op
  let vcn_v = op1.vcn_op
  let vcn_source_v = op1.foot_op
  let vcp_source_v = op1.head_op
  let zero_state_na = 1e9 * abs(i_zero)
  let settle_us = 1e6 * (t_settle - 9u)
  let idd_pd_na = 1e9 * abs(i_pd)
  let float_a = (float_p + float_n + abs(float_p - float_n)) / 2
  let float_b = (float_cp + float_cn + abs(float_cp - float_cn)) / 2
  let pd_float_mv = 1e3 * (float_a + float_b + abs(float_a - float_b)) / 2
  print ibranch_ua iunit_vbp_ua iunit_vbn_ua idd_ua
  print su_v vbp_v vbn_v vcp_v vcn_v vcn_source_v vcp_source_v
  print zero_state_na settle_us idd_pd_na pd_float_mv
end
.endc
.end
