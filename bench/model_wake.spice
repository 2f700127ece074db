* model_wake: VREF through the wake phases and power-down, the sequencer's timing as sources (the model's time constants)
.include ip/analog.spice

* the RTL's counts (bench/model.py writes them from rtl/descurve_seq.sv)
.param n_kick = 16
.param n_fc = 52
.param t_pd = 1u
.param t_kick = {t_pd + 250n}
.param t_kick_end = {t_kick + n_kick*100n}
.param t_fc = {t_kick_end - 100n}
.param t_fc_end = {t_fc + n_fc*100n}
.param t_off = {t_fc_end + 4u}

* SUPPLIES
Vdd   vdd_src 0 {vdd}
Rdd   vdd_src VDD 1
Vddd  VDDD 0 {vddd}

* STIMULUS
* the sequencer's outputs as 1 ns edges at its counts; the .op takes PD's dc value (low)
Vpd   pd_src 0 dc 0 pwl(0 {vddd} {t_pd} {vddd} {t_pd + 1n} 0 {t_off} 0 {t_off + 1n} {vddd})
Rpd   pd_src PD 1k
Vkick kick_src 0 pwl(0 0 {t_kick} 0 {t_kick + 1n} {vddd} {t_kick_end} {vddd} {t_kick_end + 1n} 0)
Rkick kick_src KICK 1k
Vfc   fc_src 0 pwl(0 0 {t_fc} 0 {t_fc + 1n} {vddd} {t_fc_end} {vddd} {t_fc_end + 1n} 0)
Rfc   fc_src FC 1k

Xdut  VDD VDDD 0 PD KICK FC VREF descurve_analog
Cload VREF 0 2p

.nodeset v(VREF)=1.2 v(xdut.xopen.VBG)=1.2

.control
  save VREF PD KICK FC
  * final value: the PD-low operating point
  op
  let vref_final = v(VREF)
  set wr_singlescale
  set wr_vecnames
  wrdata model_wake_op.txt vref_final

  tran 20n 14u
  wrdata model_wake.txt v(VREF) v(PD) v(KICK) v(FC)
.endc
.end
