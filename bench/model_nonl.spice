* model_nonl: VREF against temperature at 3.3 V with the curvature sink tied to VSS, for the model's core terms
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

* INL_SINK on VSS: the generator runs but sinks nothing from the core, as in tc_nonl
Xdut  VDD VDDD 0 PD KICK FC VREF VG VG INL 0 descurve_analog_open
Cload VREF 0 2p

* reltol 1e-6 over the project's 1e-4, whose solutions may sit tens of uV off: at 1e-4 the tt
* sweep without I_NL stayed 48 uV low from 70 C up
.option reltol=1e-6
* the same 1 Tohm to ground on each node as bench/model_point.spice (the sign-off's is 10 Tohm), so
* the fit and the comparison see one circuit
.option rshunt=1e12

.nodeset v(VREF)=1.2 v(xdut.VBG)=1.2

.control
  save VREF

  * same grid as model_sweep
  dc temp -40 125 5
  set wr_singlescale
  set wr_vecnames
  wrdata model_nonl.txt v(VREF)
.endc
.end
