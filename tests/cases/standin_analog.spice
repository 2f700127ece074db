* standin_analog: descurve_analog of known behaviour for bench/mismatch, psrr, pd and startup.
* VREF is vref_room with PD low once VDD is above start_vdd (in proportion below it), pd_vref with PD
* high, plus psrr_gain times VDD's ripple through a pole at psrr_pole (no DC part).
* VDD carries active_load with PD low and sleep_load with PD high; with PD high VBP, VCP and VG sit
* vbp_rail, vcp_rail and vg_rail below VDD, VBN and VCN vbn_rail and vcn_rail above VSS.
.subckt descurve_analog VDD VDDD VSS PD KICK FC VREF
Xopen VDD VDDD VSS PD KICK FC VREF VG standin_open
.ends descurve_analog

* the bench reads the bias lines inside Xopen and VG beside it, as in ip/analog.spice
.subckt standin_open VDD VDDD VSS PD KICK FC VREF VG
* 0 active, 1 powered down
Bsleep sleep VSS V = v(PD)/v(VDDD)

Bvref  VREF VSS V = {vref_room}*min(1, v(VDD)/{start_vdd})*(1 - v(sleep)) + {pd_vref}*v(sleep) + {psrr_gain}*v(ripple)
Bvbg   VBG  VSS V = {vref_room}*(1 - v(sleep)) + {pd_vref}*v(sleep)

* resistor loads switched by PD
Bactive VDD VSS I = v(VDD)/{active_load}*(1 - v(sleep))
Bpd     VDD VSS I = v(VDD)/{sleep_load}*v(sleep)

* ripple: VDD buffered, DC blocked below 1 Hz, one pole at psrr_pole
Ebuffer  buffered VSS VDD VSS 1
Cblock   buffered high 1u
Rblock   high VSS 159.155k
Eripple  ripple_in VSS high VSS 1
Rripple  ripple_in ripple 1k
Cripple  ripple VSS {1/(6.2831853*1k*psrr_pole)}

* bias rails: 0.8 V from their rail when active
Bvbp VBP VSS V = v(VDD) - 0.8*(1 - v(sleep)) - {vbp_rail}*v(sleep)
Bvbn VBN VSS V = 0.8*(1 - v(sleep)) + {vbn_rail}*v(sleep)
Bvcp VCP VSS V = v(VDD) - 0.8*(1 - v(sleep)) - {vcp_rail}*v(sleep)
Bvcn VCN VSS V = 0.8*(1 - v(sleep)) + {vcn_rail}*v(sleep)
Bvg  VG  VSS V = v(VDD) - 1.0*(1 - v(sleep)) - {vg_rail}*v(sleep)
.ends standin_open
