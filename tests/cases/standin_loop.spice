* standin_loop: descurve_analog_open for bench/loop.spice, VREF at vref_room and a known loop at VG.
* VG_OTA is -loop_gain*(1 + FC/VDDD) times VG through poles at pole1 and pole2, behind source_r;
* VG carries load_r. Params: vref_room, loop_gain, pole1, pole2, source_r, load_r.
.subckt descurve_analog_open VDD VDDD VSS PD KICK FC VREF VG VG_OTA INL INL_SINK
Bvbg  VBG  VSS V = {vref_room}
Evref VREF VSS VBG VSS 1

* the gain doubles with FC high; VG is 0 V at the operating point, so FC adds no AC term
Bamp  amp VSS V = -{loop_gain}*(1 + v(FC)/v(VDDD))*v(VG)
Rp1   amp p1 1k
Cp1   p1 VSS {1/(6.2831853*1k*pole1)}
Ep1   b1 VSS p1 VSS 1
Rp2   b1 p2 1k
Cp2   p2 VSS {1/(6.2831853*1k*pole2)}
Eout  out VSS p2 VSS 1
Rsrc  out VG_OTA {source_r}
Rload VG VSS {load_r}

* the control pins' loads
Rpd   PD VSS 1g
Rkick KICK VSS 1g
Rfc   FC VSS 1g
Rinl  INL VSS 1g
.ends descurve_analog_open
