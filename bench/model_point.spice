* model_point: VREF at one temperature and 3.3 V, its own operating point (the model's comparison)
.include ip/analog.spice

* SUPPLIES
Vdd   vdd_src 0 3.3
Rdd   vdd_src VDD 1
Vddd  VDDD 0 {vddd}

* CONTROLS LOW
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
  let vref = v(VREF)
  set wr_vecnames
  wrdata model_point.txt vref
.endc
.end
