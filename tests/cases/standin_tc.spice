* standin_tc: descurve_analog for bench/tc.spice, VBG a known function of temperature and the kit's
* rppd where the deck reads its branch currents (Rinj, R1, R2), with a known current sunk from INL.
* Params: vref_room (V at 27 C), tilt (V/K), curve (V at 100 K from 27 C), sink_room (A at 27 C),
* sink_slope (A/K). Needs the kit's cornerRES.lib.
.subckt descurve_analog VDD VDDD VSS PD KICK FC VREF
Xcore VSS VBG VREF standin_core
.ends descurve_analog

.subckt standin_core VSS VBG VREF
Xkuijk VSS VBG VREF standin_kuijk
.ends standin_core

.subckt standin_kuijk VSS VBG VREF
Bvbg  VBG  VSS V = {vref_room} + {tilt}*(temper - 27) + {curve}*((temper - 27)/100)^2
Evref VREF VSS VBG VSS 1
* the deck's I_NL is Rinj's current less R1's and R2's, so it reads Bsink
XRINJ VBG INL VSS rppd w=1u l=7.5u
XR1   INL VA  VSS rppd w=1u l=460u
XR2   INL VB  VSS rppd w=1u l=460u
* unequal R1 and R2 currents
Va    VA VSS 0.6
Vb    VB VSS 0.8
Bsink INL VSS I = {sink_room} + {sink_slope}*(temper - 27)
.ends standin_kuijk
