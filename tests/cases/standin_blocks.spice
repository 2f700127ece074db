* standin_blocks: the five blocks bench/tc_nonl.spice wires up, VBG and VREF a known function of
* temperature in descurve_kuijk, every other port held at VSS through 1 Mohm.
* Params: vref_room (V at 27 C), tilt (V/K), curve (V at 100 K from 27 C).
.subckt descurve_bias VDD VSS PD_HV PDB_HV SU VBP VBN VCP VCN
Rsu  SU  VSS 1meg
Rvbp VBP VSS 1meg
Rvbn VBN VSS 1meg
Rvcp VCP VSS 1meg
Rvcn VCN VSS 1meg
.ends descurve_bias

.subckt descurve_kuijk VDD VSS VG VA VB INL VBG VREF IMP ISNS
Bvbg  VBG  VSS V = {vref_room} + {tilt}*(temper - 27) + {curve}*((temper - 27)/100)^2
Evref VREF VSS VBG VSS 1
Rva   VA   VSS 1meg
Rvb   VB   VSS 1meg
Rinl  INL  VSS 1meg
Risns ISNS VSS 1meg
.ends descurve_kuijk

.subckt descurve_ota VDD VSS INP INN OUT VBP VBN VCP VCN PD_HV PDB_HV
Rout OUT VSS 1meg
.ends descurve_ota

.subckt descurve_startup VDD VSS PD_HV PDB_HV KICK_HV ISNS SU VG
Rvdd VDD VSS 1meg
.ends descurve_startup

.subckt descurve_ctrl VDD VDDD VSS PD KICK FC VBG VREF PD_HV PDB_HV KICK_HV
Rpd   PD_HV   VSS 1meg
Rpdb  PDB_HV  VSS 1meg
Rkick KICK_HV VSS 1meg
.ends descurve_ctrl
