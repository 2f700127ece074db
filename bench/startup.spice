* startup: slow VDD ramp with PD low and the kick held off (rows startup_vref_v, startup_mc_v)
.include ip/analog.spice

.param fc=0

* 0 to VDD in 50 us, then 50 us to settle
Vdd   vdd_src 0 pwl(0 0 50u {vdd})
Rdd   vdd_src VDD 1
Vddd  VDDD 0 {vddd}
Vpd   pd_src 0 0
Rpd   pd_src PD 1k
Vkick kick_src 0 0
Rkick kick_src KICK 1k
Vfc   fc_src 0 {fc*vddd}
Rfc   fc_src FC 1k
Xdut  VDD VDDD 0 PD KICK FC VREF descurve_analog
Cload VREF 0 2p

.control
  save VREF
  * steps up to 200 ns on the slow ramp; the truncation-error control sets them (1 us loses the
  * fast_cold start-up with FC high to a timestep too small)
  tran 20n 100u 0 200n
  meas tran vref_end find v(VREF) at=100u
  let vref_v = vref_end
  print vref_v
.endc
.end
