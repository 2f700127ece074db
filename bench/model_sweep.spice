* model_sweep: I_NL and VREF against temperature at 3.3 V, VREF at the supply ends at 27 C, the filter's pole, for the model's fit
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

Xdut  VDD VDDD 0 PD KICK FC VREF VG VG INL INL_SINK descurve_analog_open
Cload VREF 0 2p
* test current for VREF's impedance: Rf plus VBG's, against Cf, the load and the wiring
Iac   0 VREF dc 0 ac 1

* I_NL from INL into INL_SINK
Vinl  INL INL_SINK 0

* reltol 1e-6 over the project's 1e-4, whose solutions may sit tens of uV off: at 1e-4 the tt
* sweep without I_NL stayed 48 uV low from 70 C up
.option reltol=1e-6
* the same 1 Tohm to ground on each node as bench/model_point.spice (the sign-off's is 10 Tohm), so
* the fit and the comparison see one circuit
.option rshunt=1e12

.nodeset v(VREF)=1.2 v(xdut.VBG)=1.2

.control
  save VREF xdut.VBG i(Vinl)

  * TEMPERATURE SWEEP AT 3.3 V
  * same grid as model_nonl
  dc temp -40 125 5
  set wr_singlescale
  set wr_vecnames
  wrdata model_sweep.txt v(VREF) i(Vinl)

  * SUPPLY ENDS AT T0
  * a one-point temperature sweep at 27 C, so the comparison's supply points at -40 and 125 C are
  * off the supply term's own temperature at every corner
  alter Vdd dc = 3.0
  dc temp 27 27 1
  let vref_low = v(VREF)
  set low_plot = $curplot
  alter Vdd dc = 3.6
  dc temp 27 27 1
  let vref_high = v(VREF)
  set high_plot = $curplot
  alter Vdd dc = 3.3
  op
  let vref_low = {$low_plot}.vref_low
  let vref_high = {$high_plot}.vref_high
  wrdata model_supply.txt vref_low vref_high

  * FILTER: VREF's impedance with FC low, one pole
  ac dec 40 100 10meg
  let filter = mag(v(VREF))
  wrdata model_filter.txt filter
.endc
.end
