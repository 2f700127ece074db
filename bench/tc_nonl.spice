* tc_nonl: VREF against temperature with the curvature sink tied to VSS (uncorrected TC and bow)
.include ip/analog.spice

Vdd   vdd_src 0 {vdd}
Rdd   vdd_src VDD 1
Vddd  VDDD 0 {vddd}
Vpd   pd_src 0 0
Rpd   pd_src PD 1k
Vkick kick_src 0 0
Rkick kick_src KICK 1k
Vfc   fc_src 0 0
Rfc   fc_src FC 1k
* INL_SINK on VSS: the generator runs but sinks nothing from the core
Xdut  VDD VDDD 0 PD KICK FC VREF VG VG INL 0 descurve_analog_open
Cload VREF 0 2p

.nodeset v(VREF)=1.2 v(xdut.VBG)=1.2

.control
  save VREF
  dc temp -40 125 5
  meas dc vmax max v(VREF)
  meas dc vmin min v(VREF)
  meas dc vnom find v(VREF) at=27

  * guard: a core that has not started prints nothing
  if vmin > 1.0 and vmax < 1.4
    let tc_ppm = 1e6*(vmax - vmin)/(vnom*165)
    let bow_mv = 1000*(vmax - vmin)
    print tc_ppm bow_mv
    set wr_singlescale
    set wr_vecnames
    wrdata tc_nonl_curve v(VREF)
  end
.endc
.end
