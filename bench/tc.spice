* tc: VREF against temperature, whole analog part, FC and KICK low (rows tc_ppm, tc_typ_ppm, inl_*)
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
Xdut  VDD VDDD 0 PD KICK FC VREF VG VG INL INL_SINK descurve_analog_open
Cload VREF 0 2p

* I_NL: the curvature generator's sink current, from INL into INL_SINK
Vinl  INL INL_SINK 0

.nodeset v(VREF)=1.2 v(xdut.VBG)=1.2

.control
  save VREF i(Vinl)
  dc temp -40 125 5
  let inl = i(Vinl)
  meas dc inl_hot find inl at=125
  meas dc inl_room find inl at=25
  meas dc inl_cold find inl at=-40
  meas dc vmax max v(VREF)
  meas dc vmin min v(VREF)
  meas dc vnom find v(VREF) at=27
  meas dc vcold find v(VREF) at=-40
  meas dc vhot find v(VREF) at=125

  * guard: a core that has not started prints nothing
  if vmin > 1.0 and vmax < 1.4
    let tc_ppm = 1e6*(vmax - vmin)/(vnom*165)
    let bow_mv = 1000*(vmax - vmin)
    let vref_cold_v = vcold
    let vref_hot_v = vhot
    let inl_na = 1e9*inl_hot
    let inl_room_na = 1e9*inl_room
    let inl_cold_na = 1e9*inl_cold
    print tc_ppm bow_mv vref_cold_v vref_hot_v inl_na inl_room_na inl_cold_na
    set wr_singlescale
    set wr_vecnames
    wrdata tc_curve v(VREF)
  end
.endc
.end
