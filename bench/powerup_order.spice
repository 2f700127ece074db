* powerup_order: the forbidden order, PD low while VDD still ramps; VDD when READY rises (record only, no row)
.include ip/descurve.spice
.include bench/clock.spice

* VDD from 0 to its final value in 20 us, as in powerup
Vdd    vdd_src 0 pwl(0 0 20u {vdd})
Rdd    vdd_src VDD 1
Vddd   vddd_src 0 {vddd}
Rddd   vddd_src VDDD 1
* PD resets the sequencer, then falls with VDD still at 0.17 V
Vpd    pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
Rpd    pd_src PD 1k
Vrst   rst_src 0 {vddd}
Rrst   rst_src RST_N 1k
* 10 MHz
Xclock CLOCK bench_clock
Xdut   VDD VDDD 0 PD CLOCK RST_N VREF READY descurve_digital_clock
Cload  VREF 0 2p
Cready READY 0 10f

.control
  save VREF READY PD VDD VDDD xdut.xanalog.xopen.VBG

  tran 20n 25u
  meas tran vddd_level find v(VDDD) at=1u
  let half = vddd_level/2
  meas tran t_pd when v(PD)=$&half fall=1
  meas tran t_ready when v(READY)=$&half rise=1
  meas tran vdd_ready find v(VDD) when v(READY)=$&half rise=1
  meas tran vref_ready find v(VREF) when v(READY)=$&half rise=1
  * after the ramp: VBG tells a core that recovered from a filter still charging through Rf
  meas tran vref_end find v(VREF) at=25u
  meas tran vbg_end find v(xdut.xanalog.xopen.VBG) at=25u

  let ready_low_vdd_v = vdd_ready
  let ready_low_vref_v = vref_ready
  let wake_us = 1e6*(t_ready - t_pd)
  let vref_v = vref_end
  let vbg_v = vbg_end
  print ready_low_vdd_v ready_low_vref_v wake_us vref_v vbg_v
.endc
.end
