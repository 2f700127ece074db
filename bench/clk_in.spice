* clk_in: the CLK pin's cell passes a 10 MHz clock to the sequencer, wake counted in clock cycles (rows clk_kick_cycles, clk_wake_cycles)
.include ip/descurve.spice

Vddd   vddd_src 0 {vddd}
Rddd   vddd_src VDDD 1
Vpd    pd_src 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
Rpd    pd_src PD 1k
Vrst   rst_src 0 {vddd}
Rrst   rst_src RST_N 1k
* 10 MHz, 1 ns edges, through 1 kohm
Vclk   clk_src 0 pulse(0 {vddd} 25n 1n 1n 49n 100n)
Rclk   clk_src CLK 1k

* the macro's clock path and sequencer, as descurve joins them
XCLOCK     VDDD 0 CLK clock descurve_clock_input
XSEQUENCER VDDD 0 PD clock RST_N KICK FC READY descurve_sequencer
* ctrl's inputs: an sg13g2 gate and a 3u/0.45u shifter gate on each
Ckick  KICK 0 10f
Cfc    FC 0 10f
Cready READY 0 10f

.control
  save CLK xclock.clk_cell PD KICK FC READY VDDD
  tran 1n 12u
  meas tran vddd_level find v(VDDD) at=1u
  let half = vddd_level/2

  * the cell: delay and duty cycle at its output, after PD falls
  meas tran t_pin_rise when v(CLK)=$&half rise=30
  meas tran t_cell_rise when v(xclock.clk_cell)=$&half rise=30
  meas tran t_pin_fall when v(CLK)=$&half fall=30
  meas tran t_cell_fall when v(xclock.clk_cell)=$&half fall=30
  meas tran t_cell_next when v(xclock.clk_cell)=$&half rise=31

  * the sequencer's phases, in cycles of the pin's clock
  meas tran t_pd when v(PD)=$&half fall=1
  meas tran t_kick_rise when v(KICK)=$&half rise=1
  meas tran t_kick_fall when v(KICK)=$&half fall=1
  meas tran t_fc_rise when v(FC)=$&half rise=1
  meas tran t_fc_fall when v(FC)=$&half fall=1
  meas tran t_ready when v(READY)=$&half rise=1

  let clk_rise_delay_ns = 1e9*(t_cell_rise - t_pin_rise)
  let clk_fall_delay_ns = 1e9*(t_cell_fall - t_pin_fall)
  let clk_duty_pct = 100*(t_cell_fall - t_cell_rise)/(t_cell_next - t_cell_rise)
  let clk_kick_cycles = (t_kick_fall - t_kick_rise)/100n
  let clk_fc_cycles = (t_fc_fall - t_fc_rise)/100n
  let clk_wake_cycles = (t_ready - t_pd)/100n
  print clk_rise_delay_ns clk_fall_delay_ns clk_duty_pct clk_kick_cycles clk_fc_cycles clk_wake_cycles
.endc
.end
