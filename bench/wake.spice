* wake: PD falling to READY, whole circuit with the sequencer in the loop (rows wake_us, ready_error_mv, vref_v, vref_typ_v, idd_active_ua, vref_peak_v)
.include ip/descurve.spice
.include bench/clock.spice

Vdd    vdd_src 0 {vdd}
Rdd    vdd_src VDD 1
Vddd   vddd_src 0 {vddd}
Rddd   vddd_src VDDD 1
* the .op takes PD's dc value (low); the transient starts powered down and PD falls at 2 us
Vpd    pd_src 0 dc 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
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
  save VREF READY PD VDDD xdut.xanalog.xopen.VBG xdut.kick xdut.fc i(Vdd)

  * final value: this deck's own operating point with PD low
  op
  let vref_op = v(VREF)
  * the op plot keeps the final value at full precision through the transient
  set op_plot = $curplot

  * 10 us after READY: two of the filter's time constants
  tran 20n 20u
  let vref_final = {$op_plot}.vref_op
  set wr_singlescale
  wrdata wake_waveforms v(VREF) v(xdut.xanalog.xopen.VBG) v(PD) v(xdut.kick) v(xdut.fc) v(READY)
  meas tran vddd_level find v(VDDD) at=1u
  let half = vddd_level/2
  meas tran t_pd when v(PD)=$&half fall=1
  meas tran t_kick_rise when v(xdut.kick)=$&half rise=1
  meas tran t_kick_fall when v(xdut.kick)=$&half fall=1
  meas tran t_fc_rise when v(xdut.fc)=$&half rise=1
  meas tran t_fc_fall when v(xdut.fc)=$&half fall=1
  meas tran t_ready when v(READY)=$&half rise=1
  meas tran vref_ready find v(VREF) when v(READY)=$&half rise=1
  meas tran vref_fc find v(VREF) when v(xdut.fc)=$&half fall=1
  meas tran vref_end find v(VREF) at=20u
  meas tran vbg_peak max v(xdut.xanalog.xopen.VBG) from=$&t_pd to=$&t_ready
  meas tran vref_peak max v(VREF) from=$&t_pd to=$&t_ready
  let vref_error = abs(v(VREF) - vref_final)
  meas tran ready_error max vref_error from=$&t_ready to=20u
  meas tran idd avg i(Vdd) from=15u to=20u

  * guard: the final value and VREF at READY must both lie in the window
  if vref_final > 1.176 and vref_final < 1.224 and vref_ready > 1.176 and vref_ready < 1.224
    let wake_us = 1e6*(t_ready - t_pd)
    let ready_error_mv = 1000*ready_error
    let vref_v = vref_end
    let idd_active_ua = -1e6*idd
    let kick_start_us = 1e6*(t_kick_rise - t_pd)
    let kick_end_us = 1e6*(t_kick_fall - t_pd)
    let fc_start_us = 1e6*(t_fc_rise - t_pd)
    let fc_end_us = 1e6*(t_fc_fall - t_pd)
    let fc_error_mv = 1000*abs(vref_fc - vref_final)
    let vbg_peak_v = vbg_peak
    let vref_peak_v = vref_peak
    let vref_final_v = vref_final
    print wake_us ready_error_mv vref_v idd_active_ua vref_final_v
    print kick_start_us kick_end_us fc_start_us fc_end_us fc_error_mv vbg_peak_v vref_peak_v
  end
.endc
.end
