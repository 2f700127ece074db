* mismatch: VREF of one fixed-seed mismatch sample at 27 C (row vref_sigma_mv)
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
Xdut  VDD VDDD 0 PD KICK FC VREF descurve_analog
Cload VREF 0 2p

.nodeset v(VREF)=1.2 v(xdut.xopen.VBG)=1.2

.control
  save VREF
  op
  * Every sample that started is printed, so the sigma is not that of a truncated set.
  * A core that did not start (outside 1.0-1.4 V) prints nothing, and the missing sample fails the row.
  if v(VREF) > 1.0 and v(VREF) < 1.4
    let vref_mv = 1000*v(VREF)
    print vref_mv
  end
.endc
.end
