* nl_dc: piecewise curvature generator alone; I_NL against temperature, crossover, slope, self-loop gain, supply current and power-down state
.include ip/nl.spice

Vdd    VDD 0 {vdd}
* INL held at the core's top
Vinl   INL 0 1.2
* power-down at 2 us with 10 ns edges (transient only)
Vpd    PD_HV 0 dc 0 pwl(0 0 2u 0 2.01u {vdd})
Vpdb   PDB_HV 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.01u 0)

* I_PTAT as the core's copy gives it, a quarter of MP's uncorrected current
* The core's current is set by rppd resistors, so it scales with rppd's sheet resistance at the resistor corners.
Bimp   0 impsrc I=0.25*(9.52u + 22.0n*(temper - 27))*(260/rsh_rppd)*v(scale)*v(awake)
Vimp   impsrc IMP 0
* 1 for the sweep, 1.01 for the self-loop run
Vscale scale 0 1
* the core's copy turns off with PD
Vawake awake 0 dc 1 pwl(0 1 2u 1 2.01u 0)

Xnl    VDD 0 IMP INL PD_HV PDB_HV descurve_nl

.control
  * active, against temperature
  dc temp -40 125 5
  let inl_na_vec = -i(Vinl)*1e9
  let idd_ua_vec = -i(Vdd)*1e6
  let imp_v_vec = v(IMP)
  meas dc inl_na find inl_na_vec at=125
  meas dc inl_27_na find inl_na_vec at=27
  meas dc inl_cold_na find inl_na_vec at=-40
  meas dc inl_90 find inl_na_vec at=90
  meas dc tc_c when inl_na_vec=20 rise=1
  meas dc idd_ua find idd_ua_vec at=27
  meas dc imp_125 find i(Vimp) at=125
  let slope_na_k = (inl_na - inl_90)/35
  let imp_max_v = vecmax(imp_v_vec)
  * how closely the follower pair forces VBE3 across Rctat
  let replica_mv = 1000*vecmax(abs(v(xnl.force) - v(xnl.vbe)))
  print inl_na inl_27_na inl_cold_na tc_c slope_na_k idd_ua imp_max_v replica_mv

  * self-loop: I(IMP) 1 % higher
  alter Vscale dc=1.01
  dc temp -40 125 5
  let inl_up_vec = -i(Vinl)*1e9
  meas dc inl_up find inl_up_vec at=125
  let loop_gain = ((inl_up - dc1.inl_na)*1e-9/(0.01*dc1.imp_125))/4
  print loop_gain

  * power-down at the corner's temperature, averaged over the last 5 of 20 us in PD
  * Run last: a dc sweep started from this transient's end state lands on a false bipolar operating point.
  alter Vscale dc=1
  tran 20n 22u
  meas tran idd_pd avg i(Vdd) from=17u to=22u
  meas tran inl_pd avg i(Vinl) from=17u to=22u
  let idd_pd_na = abs(idd_pd)*1e9
  let inl_pd_na = abs(inl_pd)*1e9
  print idd_pd_na inl_pd_na
.endc
.end
