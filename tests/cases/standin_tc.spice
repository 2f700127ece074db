* standin_tc: descurve_analog_open for bench/tc.spice and bench/tc_nonl.spice, VBG a known function of
* temperature and a known current sunk into INL_SINK, fed from VBG through a 2 kohm Rinj.
* Params: vref_room (V at 27 C), tilt (V/K), curve (V at 100 K from 27 C), sink_room (A at 27 C),
* sink_slope (A/K).
.subckt descurve_analog_open VDD VDDD VSS PD KICK FC VREF VG VG_OTA INL INL_SINK
Bvbg  VBG  VSS V = {vref_room} + {tilt}*(temper - 27) + {curve}*((temper - 27)/100)^2
Evref VREF VSS VBG VSS 1
Rinj  VBG INL 2k
Bsink INL_SINK VSS I = {sink_room} + {sink_slope}*(temper - 27)
Rvg   VG VSS 1meg
.ends descurve_analog_open
