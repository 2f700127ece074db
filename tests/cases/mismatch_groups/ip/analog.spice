.include ip/bias.spice
.include ip/core.spice
.include ip/startup.spice
.include ip/ctrl.spice

* The OTA output (VG_OTA) and the curvature sink (INL_SINK) are pins of their own, so a bench can
* put Tian's probe at VG, read I_NL with an ammeter, or leave the curvature generator out.
.subckt descurve_analog_open VDD VDDD VSS PD KICK FC VREF VG VG_OTA INL INL_SINK
Xbias    VDD VSS PD_HV PDB_HV SU VBP VBN VCP VCN descurve_bias
Xcore    VDD VSS VG VG_OTA INL INL_SINK VBG VREF ISNS PD_HV PDB_HV VBP VBN VCP VCN descurve_core
Xstartup VDD VSS PD_HV PDB_HV KICK_HV ISNS SU VG descurve_startup
Xctrl    VDD VDDD VSS PD KICK FC VBG VREF PD_HV PDB_HV KICK_HV descurve_ctrl
.ends descurve_analog_open

* STRAPS
.subckt descurve_analog VDD VDDD VSS PD KICK FC VREF
Xopen VDD VDDD VSS PD KICK FC VREF VG VG INL INL descurve_analog_open
.ends descurve_analog
