* pd: power-down entered from the active state, held 20 us (rows idd_pd_na, pd_vref_mv)
.include ip/analog.spice

Vdd   vdd_src 0 {vdd}
Rdd   vdd_src VDD 1
Vddd  VDDD 0 {vddd}
* active at the start, PD rises at 10 us
Vpd   pd_src 0 pwl(0 0 10u 0 10.001u {vddd})
Rpd   pd_src PD 1k
Vkick kick_src 0 0
Rkick kick_src KICK 1k
Vfc   fc_src 0 0
Rfc   fc_src FC 1k
Xdut  VDD VDDD 0 PD KICK FC VREF descurve_analog
Cload VREF 0 2p

.nodeset v(VREF)=1.2 v(xdut.xopen.VBG)=1.2

.control
  save VREF VDD i(Vdd) xdut.xopen.VBP xdut.xopen.VBN xdut.xopen.VCP xdut.xopen.VCN xdut.VG xdut.xopen.VBG
  * steps up to 200 ns once settled; the truncation-error control sets them
  tran 5n 30u 0 200n
  meas tran vref_active find v(VREF) at=9u
  meas tran idd avg i(Vdd) from=25u to=30u
  meas tran vref_end find v(VREF) at=30u
  meas tran vdd_end find v(VDD) at=30u
  meas tran vbp_end find v(xdut.xopen.VBP) at=30u
  meas tran vbn_end find v(xdut.xopen.VBN) at=30u
  meas tran vcp_end find v(xdut.xopen.VCP) at=30u
  meas tran vcn_end find v(xdut.xopen.VCN) at=30u
  meas tran vg_end find v(xdut.VG) at=30u

  * guard: the part must have been active before PD
  if vref_active > 1.0 and vref_active < 1.4
    let idd_pd_na = abs(1e9*idd)
    let vref_mv = abs(1000*vref_end)
    let rails = vector(4)
    let rails[0] = abs(vdd_end - vbp_end)
    let rails[1] = abs(vbn_end)
    let rails[2] = abs(vdd_end - vcp_end)
    let rails[3] = abs(vcn_end)
    let bias_rail_mv = 1000*vecmax(rails)
    let vg_rail_mv = 1000*abs(vdd_end - vg_end)
    print idd_pd_na vref_mv bias_rail_mv vg_rail_mv
  end
.endc
.end
