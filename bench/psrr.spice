* psrr: supply rejection at the VREF pin, 10 kHz (row psrr_db)
.include ip/analog.spice

Vdd   vdd_src 0 dc {vdd} ac 1
Rdd   vdd_src VDD 1
Vddd  VDDD 0 {vddd}
Vpd   pd_src 0 0
Rpd   pd_src PD 1k
Vkick kick_src 0 0
Rkick kick_src KICK 1k
Vfc   fc_src 0 0
Rfc   fc_src FC 1k
Xdut  VDD VDDD 0 PD KICK FC VREF descurve_analog
Cload VREF 0 2p

.nodeset v(VREF)=1.2 v(xdut.xopen.VBG)=1.2

.control
  save VREF
  op
  set valid = 0
  if v(VREF) > 1.176 and v(VREF) < 1.224
    set valid = 1
  end
  ac dec 20 10 10meg
  meas ac gain10k find vdb(VREF) at=10k
  meas ac gain1k find vdb(VREF) at=1k

  * guard: only a core at its operating point is judged
  if $valid eq 1
    let psrr_db = -gain10k
    let psrr_1k_db = -gain1k
    print psrr_db psrr_1k_db
    set wr_singlescale
    set wr_vecnames
    wrdata psrr_curve vdb(VREF)
  end
.endc
.end
