* tc_nonl: VREF against temperature with the curvature generator left out (uncorrected TC and bow)
.include ip/bias.spice
.include ip/kuijk.spice
.include ip/ota.spice
.include ip/startup.spice
.include ip/ctrl.spice

Vdd   vdd_src 0 {vdd}
Rdd   vdd_src VDD 1
Vddd  VDDD 0 {vddd}
Vpd   pd_src 0 0
Rpd   pd_src PD 1k
Vkick kick_src 0 0
Rkick kick_src KICK 1k
Vfc   fc_src 0 0
Rfc   fc_src FC 1k

* descurve_analog as assembled in ip/, without descurve_nl: the I_PTAT copy runs to ground
Xbias    VDD 0 PD_HV PDB_HV SU VBP VBN VCP VCN descurve_bias
Xkuijk   VDD 0 VG VA VB INL VBG VREF 0 ISNS descurve_kuijk
Xota     VDD 0 VB VA VG VBP VBN VCP VCN PD_HV PDB_HV descurve_ota
Xstartup VDD 0 PD_HV PDB_HV KICK_HV ISNS SU VG descurve_startup
Xctrl    VDD VDDD 0 PD KICK FC VBG VREF PD_HV PDB_HV KICK_HV descurve_ctrl
Cload    VREF 0 2p

.nodeset v(VREF)=1.2 v(VBG)=1.2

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
  end
.endc
.end
