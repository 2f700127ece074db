* standin_descurve: descurve_digital_clock of known timing for bench/wake.spice, its digital CLOCK
* unused. PD falling starts one 10 us RC timer; READY, kick and fc switch where the timer passes the
* level of their time after PD falls.
* Params: wake, kick_start, kick_end, fc_start, fc_end (s after PD falls); ready_falls (0: READY
* rises at wake; 1: READY starts high and falls there); vref_final (V); settle (s, time constant of
* VREF and VBG from PD falling); vref_bump, bump_early, bump_late (V on VREF at 5, 10 and 15 us); vbg_bump,
* vbg_late (V on VBG at 6 us and 15 us); load (ohm on VDD with PD low).
.subckt descurve_digital_clock VDD VDDD VSS PD CLOCK RST_N VREF READY
XANALOG VDD VDDD VSS PD kick fc VREF descurve_analog

* timer: 0 under PD, to 1 from PD falling
.func passed(t) {0.5*(1 + tanh((v(timer) - (1 - exp(-t/10u)))/1e-3))}
Bstart start VSS V = 1 - v(PD)/v(VDDD)
Rtimer start timer 10k
Ctimer timer VSS 1n

Bready READY VSS V = v(VDDD)*({ready_falls} + (1 - 2*{ready_falls})*passed({wake}))
Bkick  kick  VSS V = v(VDDD)*passed({kick_start})*(1 - passed({kick_end}))
Bfc    fc    VSS V = v(VDDD)*passed({fc_start})*(1 - passed({fc_end}))

* a resistor switched by PD
Bload VDD VSS I = v(VDD)/{load}*(1 - v(PD)/v(VDDD))
.ends descurve_digital_clock

.subckt descurve_analog VDD VDDD VSS PD KICK FC VREF
Xopen VDD VDDD VSS PD KICK FC VREF standin_open
.ends descurve_analog

* the bench reads VBG inside Xopen, as in ip/analog.spice
.subckt standin_open VDD VDDD VSS PD KICK FC VREF
* settling: 0 under PD, to 1 from PD falling
Bstart start VSS V = 1 - v(PD)/v(VDDD)
Rsettle start settled 10k
Csettle settled VSS {settle/10k}
Bvref VREF VSS V = {vref_final}*v(settled) + {vref_bump}*exp(-((time - 5u)/0.2u)^2) + {bump_early}*exp(-((time - 10u)/1u)^2) + {bump_late}*exp(-((time - 15u)/1u)^2)
Bvbg  VBG  VSS V = {vref_final}*v(settled) + {vbg_bump}*exp(-((time - 6u)/0.2u)^2) + {vbg_late}*exp(-((time - 15u)/0.2u)^2)
.ends standin_open
