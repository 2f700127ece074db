* model_point: VREF at one temperature and supply, its own operating point (the model's comparison)
.include ip/analog.spice

* SUPPLIES
* bench/model.py sets the point's supply
.param vdd_point = 3.3
Vdd   vdd_src 0 {vdd_point}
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

* reltol 1e-6 over the project's 1e-4, whose solutions may sit tens of uV off: at 1e-4 the tt
* sweep without I_NL stayed 48 uV low from 70 C up
.option reltol=1e-6
* 1 Tohm from each node to ground in place of the sign-off's 10 Tohm, 1.2 pA at VREF against uA in
* the core: PRESET between wakes and the nl sink below its crossover carry only leakage, and on the
* extracted core at fast_hot, -40 C, 3.0 V the operating point found no solution with 10 Tohm
* (bench/model.py fails on the transient fallback)
.option rshunt=1e12

.nodeset v(VREF)=1.2 v(xdut.xopen.VBG)=1.2

.control
  save VREF
  op
  let vref = v(VREF)
  set wr_vecnames
  wrdata model_point.txt vref
.endc
.end
