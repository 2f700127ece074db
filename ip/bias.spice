.subckt descurve_bias VDD VSS PD_HV PDB_HV SU VBP VBN VCP VCN

* core: PMOS 1:1, NMOS 1:4 in weak inversion, I = dVgs/R, so the OTA's gm holds over temperature
XMP1 SU core_pmos_gate VDD VDD sg13_hv_pmos w=2u l=10u ng=2
XMP2 core_pmos_gate core_pmos_gate VDD VDD sg13_hv_pmos w=2u l=10u ng=2
* SU: core NMOS gate line, 0 V when dead; the start-up sources 1-30 uA into it for 1 us
XMN1 SU SU VSS VSS sg13_hv_nmos w=10u l=4u
XMN2 core_pmos_gate SU degeneration VSS sg13_hv_nmos w=10u l=4u
XMN3 core_pmos_gate SU degeneration VSS sg13_hv_nmos w=10u l=4u
XMN4 core_pmos_gate SU degeneration VSS sg13_hv_nmos w=10u l=4u
XMN5 core_pmos_gate SU degeneration VSS sg13_hv_nmos w=10u l=4u
* degeneration, 96 kohm in ten 18u legs
XR1 degeneration VSS VSS rppd w=0.5u l=18u b=9

* VBN: unit W/L = 2.4u/48u carries 0.40 uA at tt (0.30 slow_cold, 0.59 fast_hot); long for sink matching
* six core units into the four-unit diode: the OTA's tail and sinks at 1.5 times the core's unit, since
* the OTA's gm alone holds VG to VDD's ripple at 10 kHz; 1.6 uA charges the sink gates in a few us
XMP3 VBN core_pmos_gate VDD VDD sg13_hv_pmos w=6u l=10u ng=6
XMN6 VBN VBN VSS VSS sg13_hv_nmos w=9.6u l=48u ng=4

* VBP: unit W/L = 1u/10u carries 0.40 uA at tt (0.30 slow_cold, 0.59 fast_hot)
* taken from VBN so that the OTA's tail never runs ahead of its folding sinks at wake-up
XMN13 VBP VBN VSS VSS sg13_hv_nmos w=2.4u l=48u
XMP9 VBP VBP VDD VDD sg13_hv_pmos w=1u l=10u

* VCN: replica of the OTA's NMOS cascode (10u/2u, at two thirds of its current) over a diode that puts
* its source, and so the folding nodes, at 0.65-0.80 V
XMP4 VCN core_pmos_gate VDD VDD sg13_hv_pmos w=1u l=10u
XMN7 VCN VCN cascode_foot VSS sg13_hv_nmos w=10u l=2u
XMN8 cascode_foot cascode_foot VSS VSS sg13_hv_nmos w=2u l=10u

* VCP: replica of the OTA's PMOS cascode (4u/2u, one unit current) under a diode that puts its source
* 0.65-0.86 V below VDD
XMN9 VCP VBN VSS VSS sg13_hv_nmos w=2.4u l=48u
XMP5 VCP VCP cascode_head VDD sg13_hv_pmos w=4u l=2u
XMP6 cascode_head cascode_head VDD VDD sg13_hv_pmos w=4u l=4u

* power-down: every line to its off rail
XMP7 VBP PDB_HV VDD VDD sg13_hv_pmos w=1u l=0.5u
XMP10 core_pmos_gate PDB_HV VDD VDD sg13_hv_pmos w=1u l=0.5u
XMP8 VCP PDB_HV VDD VDD sg13_hv_pmos w=1u l=0.5u
XMN10 SU PD_HV VSS VSS sg13_hv_nmos w=1u l=0.5u
XMN11 VBN PD_HV VSS VSS sg13_hv_nmos w=1u l=0.5u
XMN12 VCN PD_HV VSS VSS sg13_hv_nmos w=1u l=0.5u

* WIRE LOADS
Cw_su     SU VSS 10f               $ 80 um to the start-up
Cw_vbp    VBP VSS 10f              $ 80 um to the core's edge
Cw_vbn    VBN VSS 10f
Cw_vcp    VCP VSS 10f
Cw_vcn    VCN VSS 10f
Cw_gate   core_pmos_gate VSS 3f    $ 20 um inside the cell
Cw_degen  degeneration VSS 3f
Cw_foot   cascode_foot VSS 3f
Cw_head   cascode_head VSS 3f
.ends descurve_bias
