.include ip/kuijk.spice
.include ip/ota.spice
.include ip/nl.spice

.subckt descurve_core VDD VSS VG VG_OTA INL INL_SINK VBG VREF ISNS PD_HV PDB_HV VBP VBN VCP VCN
* VB moves more than VA with INL, and MP inverts: INP = VB
Xkuijk VDD VSS VG VA VB INL VBG VREF IMP ISNS descurve_kuijk
Xota   VDD VSS VB VA VG_OTA VBP VBN VCP VCN PD_HV PDB_HV descurve_ota
Xnl    VDD VSS IMP INL_SINK PD_HV PDB_HV descurve_nl
.ends descurve_core
