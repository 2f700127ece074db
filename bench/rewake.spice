* rewake: PD raised during fast charge, held 3 us, then a second wake to READY, whole circuit with the sequencer in the loop (rows rewake_wake_us, rewake_ready_error_mv)
.include ip/descurve.spice
.include bench/clock.spice

Vdd    vdd_src 0 {vdd}
Rdd    vdd_src VDD 1
Vddd   vddd_src 0 {vddd}
Rddd   vddd_src VDDD 1
* the .op takes PD's dc value (low); PD falls at 2 us, rises at 5 us inside FC (3.73-9.03 us), falls again at 8 us
Vpd    pd_src 0 dc 0 pwl(0 {vddd} 2u {vddd} 2.001u 0 5u 0 5.001u {vddd} 8u {vddd} 8.001u 0)
Rpd    pd_src PD 1k
Vrst   rst_src 0 {vddd}
Rrst   rst_src RST_N 1k
* 10 MHz
Xclock CLOCK bench_clock
Xdut   VDD VDDD 0 PD CLOCK RST_N VREF READY descurve_digital_clock
Cload  VREF 0 2p
Cready READY 0 10f

.nodeset v(VREF)=1.2 v(xdut.xanalog.xopen.VBG)=1.2

.control
  save VREF READY PD VDDD xdut.fc

  * final value: this deck's own operating point with PD low
  op
  let vref_op = v(VREF)
  * the op plot keeps the final value at full precision through the transient
  set op_plot = $curplot

  tran 20n 20u
  let vref_final = {$op_plot}.vref_op
  meas tran vddd_level find v(VDDD) at=1u
  let half = vddd_level/2
  meas tran t_pd_rise when v(PD)=$&half rise=1
  meas tran fc_at_pd find v(xdut.fc) when v(PD)=$&half rise=1
  meas tran t_pd when v(PD)=$&half fall=2
  meas tran vref_pd find v(VREF) at=$&t_pd
  meas tran t_ready when v(READY)=$&half rise=1 from=$&t_pd
  meas tran vref_ready find v(VREF) when v(READY)=$&half rise=1 from=$&t_pd
  meas tran vref_end find v(VREF) at=20u
  let vref_error = abs(v(VREF) - vref_final)
  meas tran ready_error max vref_error from=$&t_ready to=20u
  * READY must not rise in the first, interrupted wake
  meas tran ready_early max v(READY) from=0 to=$&t_pd

  * guard: PD rose with FC high and READY low, and the final value and VREF at READY lie in the window
  if fc_at_pd > half and ready_early < half and vref_final > 1.176 and vref_final < 1.224 and vref_ready > 1.176 and vref_ready < 1.224
    let wake_us = 1e6*(t_ready - t_pd)
    let ready_error_mv = 1000*ready_error
    let vref_v = vref_end
    let pd_vref_mv = 1000*abs(vref_pd)
    let vref_final_v = vref_final
    print wake_us ready_error_mv vref_v pd_vref_mv vref_final_v
  end
.endc
.end
