.subckt descurve_ctrl VDD VDDD VSS PD KICK FC VBG VREF PD_HV PDB_HV KICK_HV

* VDDD side: complements for the shifters, fc_or_pd = FC or PD or KICK
XIPD  pd_inverted PD VDDD VSS sg13g2_inv_1
XIKI  kick_inverted KICK VDDD VSS sg13g2_inv_1
* KICK closes the switch too, so the preset MP current charges VBG and VREF together and the
* loop starts FC near its point instead of winding up on an empty VREF
XOFC  fc_or_pd FC PD KICK VDDD VSS sg13g2_or3_1
XIFC  fc_or_pd_inverted fc_or_pd VDDD VSS sg13g2_inv_1

* PD shifter: pd_latch follows PD at VDD
* pull-downs wide: only 1.08 V of gate drive on a thick oxide at ss, -40 C (still flips at 0.8 V)
XM1  pd_latch_inverted PD VSS VSS sg13_hv_nmos w=3u l=0.45u
XM2  pd_latch pd_inverted VSS VSS sg13_hv_nmos w=3u l=0.45u
* cross-coupled PMOS long and narrow, about a tenth of the pull-down's current at slow_cold
XM3  pd_latch_inverted pd_latch VDD VDD sg13_hv_pmos w=0.3u l=2u
XM4  pd_latch pd_latch_inverted VDD VDD sg13_hv_pmos w=0.3u l=2u
* output inverters: PD_HV and PDB_HV gate every block's power-down devices
XM5  PD_HV pd_latch_inverted VSS VSS sg13_hv_nmos w=1u l=0.45u
XM6  PD_HV pd_latch_inverted VDD VDD sg13_hv_pmos w=2u l=0.4u
XM7  PDB_HV pd_latch VSS VSS sg13_hv_nmos w=1u l=0.45u
XM8  PDB_HV pd_latch VDD VDD sg13_hv_pmos w=2u l=0.4u

* KICK shifter: as the PD shifter
XM9  kick_latch_inverted KICK VSS VSS sg13_hv_nmos w=3u l=0.45u
XM10 kick_latch kick_inverted VSS VSS sg13_hv_nmos w=3u l=0.45u
XM11 kick_latch_inverted kick_latch VDD VDD sg13_hv_pmos w=0.3u l=2u
XM12 kick_latch kick_latch_inverted VDD VDD sg13_hv_pmos w=0.3u l=2u
XM13 KICK_HV kick_latch_inverted VSS VSS sg13_hv_nmos w=1u l=0.45u
XM14 KICK_HV kick_latch_inverted VDD VDD sg13_hv_pmos w=2u l=0.4u

* FC shifter: fc_hv high with FC or PD, so the switch is closed in power-down
XM15 fc_latch_inverted fc_or_pd VSS VSS sg13_hv_nmos w=3u l=0.45u
XM16 fc_latch fc_or_pd_inverted VSS VSS sg13_hv_nmos w=3u l=0.45u
XM17 fc_latch_inverted fc_latch VDD VDD sg13_hv_pmos w=0.3u l=2u
XM18 fc_latch fc_latch_inverted VDD VDD sg13_hv_pmos w=0.3u l=2u
* small inverter: drives one minimum switch gate
XM19 fc_hv fc_latch_inverted VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM20 fc_hv fc_latch_inverted VDD VDD sg13_hv_pmos w=0.5u l=0.4u

* fast-charge switch across Rf: minimum size for least channel charge, still about 7 kohm on
XM21 VREF fc_hv VBG VSS sg13_hv_nmos w=0.35u l=0.45u

* VBG pull-down: long so its off-state leakage at 125 C stays in the pA
XM22 VBG PD_HV VSS VSS sg13_hv_nmos w=0.5u l=2u

* WIRE LOADS
Cw_pd_hv  PD_HV VSS 20f            $ 160 um to the bias, start-up and core
Cw_pdb_hv PDB_HV VSS 20f
Cw_kick   KICK_HV VSS 10f          $ 80 um to the start-up
Cw_fc_hv  fc_hv VSS 3f             $ 20 um to the switch beside the core
Cw_pd_l   pd_latch VSS 2f          $ 15 um inside each shifter
Cw_pd_lb  pd_latch_inverted VSS 2f
Cw_ki_l   kick_latch VSS 2f
Cw_ki_lb  kick_latch_inverted VSS 2f
Cw_fc_l   fc_latch VSS 2f
Cw_fc_lb  fc_latch_inverted VSS 2f
Cw_pd_in  pd_inverted VSS 2f       $ VDDD side
Cw_ki_in  kick_inverted VSS 2f
Cw_or     fc_or_pd VSS 2f
Cw_or_in  fc_or_pd_inverted VSS 2f
.ends descurve_ctrl
