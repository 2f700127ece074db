* standin_clock: the CLK pin's cell and the sequencer of known timing for bench/clk_in.spice, their
* digital CLOCK unused. The cell's output is CLK less a quarter of VDDD, so it crosses VDDD/2 where CLK
* crosses 3/4 of VDDD, late on a rising edge and early on a falling one. PD falling starts one 10 us
* RC timer; KICK, FC and READY switch where the timer passes the level of their time after PD falls.
* Params: kick_start, kick_end, fc_start, fc_end, wake (s after PD falls); ready_never (1: READY stays low).
.subckt descurve_clock_input VDDD VSS CLK CLOCK
Bcell clk_cell VSS V = v(CLK) - 0.25*v(VDDD)
.ends descurve_clock_input

.subckt descurve_sequencer VDDD VSS PD CLOCK RST_N KICK FC READY
.func passed(t) {0.5*(1 + tanh((v(timer) - (1 - exp(-t/10u)))/1e-4))}
Bstart start VSS V = 1 - v(PD)/v(VDDD)
Rtimer start timer 10k
Ctimer timer VSS 1n
Bkick  KICK  VSS V = v(VDDD)*passed({kick_start})*(1 - passed({kick_end}))
Bfc    FC    VSS V = v(VDDD)*passed({fc_start})*(1 - passed({fc_end}))
Bready READY VSS V = v(VDDD)*(1 - {ready_never})*passed({wake})
.ends descurve_sequencer
