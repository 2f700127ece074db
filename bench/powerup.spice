* powerup: VDD ramp under PD, then PD falling to READY, whole circuit with the sequencer in the loop (rows powerup_wake_us, powerup_ready_error_mv)
.include ip/descurve.spice
.include bench/clock.spice

* VDD from 0 to its final value in 10 us
Vdd    vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
Rdd    vdd_src VDD 1
Vddd   vddd_src 0 {vddd}
Rddd   vddd_src VDDD 1
* the .op takes PD's dc value (low); PD falls 1 us after VDD is final, as the chip must do
Vpd    pd_src 0 dc 0 pwl(0 {vddd} 11u {vddd} 11.001u 0)
Rpd    pd_src PD 1k
Vrst   rst_src 0 {vddd}
Rrst   rst_src RST_N 1k
* 10 MHz; the sequencer is held in reset under PD through the ramp, so the solver's breakpoints
* around the clock edge start 1 us before PD falls
Xclock CLOCK bench_clock first=100
Xdut   VDD VDDD 0 PD CLOCK RST_N VREF READY descurve_digital_clock
Cload  VREF 0 2p
Cready READY 0 10f

.nodeset v(VREF)=1.2 v(xdut.xanalog.xopen.VBG)=1.2

.control
  save VREF READY PD VDD VDDD

  * final value: this deck's own operating point with PD low and VDD final
  op
  let vref_op = v(VREF)
  * the op plot keeps the final value at full precision through the transient
  set op_plot = $curplot

  tran 20n 24u
  let vref_final = {$op_plot}.vref_op
  meas tran vddd_level find v(VDDD) at=1u
  let half = vddd_level/2
  meas tran t_pd when v(PD)=$&half fall=1
  meas tran t_ready when v(READY)=$&half rise=1 from=$&t_pd
  meas tran vref_ready find v(VREF) when v(READY)=$&half rise=1 from=$&t_pd
  meas tran vref_end find v(VREF) at=24u
  * VREF while VDD ramps under PD: the PD shifter needs about 0.6 V of VDD
  let vref_magnitude = abs(v(VREF))
  meas tran vref_ramp max vref_magnitude from=0 to=$&t_pd
  let vref_error = abs(v(VREF) - vref_final)
  meas tran ready_error max vref_error from=$&t_ready to=24u

  * guard: the final value and VREF at READY must both lie in the window
  if vref_final > 1.176 and vref_final < 1.224 and vref_ready > 1.176 and vref_ready < 1.224
    let wake_us = 1e6*(t_ready - t_pd)
    let ready_error_mv = 1000*ready_error
    let vref_v = vref_end
    let ramp_vref_mv = 1000*vref_ramp
    let vref_final_v = vref_final
    print wake_us ready_error_mv vref_v ramp_vref_mv vref_final_v
  end
.endc
.end
