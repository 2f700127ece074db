* descurve_analog: bias, core, start-up and control on VDD
.include ip/bias.spice
.include ip/core.spice
.include ip/startup.spice
.include ip/ctrl.spice

.subckt descurve_analog VDD VDDD VSS PD KICK FC VREF
Xbias    VDD VSS PD_HV PDB_HV SU VBP VBN VCP VCN descurve_bias
Xcore    VDD VSS VG VBG VREF ISNS PD_HV PDB_HV VBP VBN VCP VCN descurve_core
Xstartup VDD VSS PD_HV PDB_HV KICK_HV ISNS SU VG descurve_startup
Xctrl    VDD VDDD VSS PD KICK FC VBG VREF PD_HV PDB_HV KICK_HV descurve_ctrl
.ends descurve_analog
