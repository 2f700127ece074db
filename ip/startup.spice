.subckt descurve_startup VDD VSS PD_HV PDB_HV KICK_HV ISNS SU VG
* DEAD DETECTOR
* ISNS is 1/32 of MP. Release at about 5 uA of MP current: above twice the shunt-only current
* of the dead band, below the nominal current at every corner. rhigh falls with temperature
* while the NMOS threshold falls too, so the threshold current moves less than either.
XRS    ISNS VSS VSS rhigh w=0.5u l=920u
XMDET  DEAD ISNS BIASOK VSS sg13_hv_nmos w=2u l=1u ng=1
* in series: SU is the bias cell's NMOS gate line, low while the bias is dead, so a running core
* with a dead bias still reads as dead (four times the bias diode's W/L sinks the 0.2 uA pull-up)
XMBOK  BIASOK SU VSS VSS sg13_hv_nmos w=10u l=1u ng=1
* weak pull-up: four long devices in series keep it near 0.2 uA
* Only the one at DEAD is switched by PD, so in power-down the stack nodes sit at VDD, not afloat.
XMPU1  DEAD PD_HV PU1 VDD sg13_hv_pmos w=0.3u l=40u ng=1
XMPU2  PU1  VSS   PU2 VDD sg13_hv_pmos w=0.3u l=40u ng=1
XMPU3  PU2  VSS   PU3 VDD sg13_hv_pmos w=0.3u l=40u ng=1
XMPU4  PU3  VSS   VDD VDD sg13_hv_pmos w=0.3u l=40u ng=1
XMPDD  DEAD PD_HV VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
* in PD both detector devices are off: hold the node between them
XMPDB  BIASOK PD_HV VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1

* INJECTION WHILE DEAD
XMDI1  ALIVE DEAD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMDI2  ALIVE DEAD VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1
* SU is the bias cell's NMOS gate line: a few uA pushed in starts it
* long devices bound the pull, so the running loop overrides them
XMSU   SU ALIVE VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1
XMVG   VG DEAD VSS VSS sg13_hv_nmos w=0.3u l=40u ng=1

* KICK: BIAS INJECTION AND VG PRESET
XMSUK  SU KICKB VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1
XMKI1  KICKB KICK_HV VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMKI2  KICKB KICK_HV VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1
* replica of MP at twice its size and current: VG is preset to its own operating point
XMR1   PRESET PRESET VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMR2   PRESET PRESET VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMR3   PRESET PRESET VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMR4   PRESET PRESET VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMR5   PRESET PRESET VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMR6   PRESET PRESET VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMR7   PRESET PRESET VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMR8   PRESET PRESET VDD VDD sg13_hv_pmos w=4u l=2u ng=1
* about 20 uA at tt, (VDD - VSG)/R; only during KICK
* rppd like the core's resistors, so the preset current follows the core's across corners
XRREP  PRESET RSW VSS rppd w=0.5u l=21.75u b=9
XMRSW  RSW KICK_HV VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
* transmission gate from the replica to VG
XMTN   VG KICK_HV PRESET VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMTP   VG KICKB   PRESET VDD sg13_hv_pmos w=2u l=0.5u ng=1

* WIRE LOADS
Cw_vg     VG VSS 10f               $ 80 um to the core's edge
Cw_isns   ISNS VSS 10f
Cw_dead   DEAD VSS 3f              $ 20 um inside the cell
Cw_biasok BIASOK VSS 3f
Cw_alive  ALIVE VSS 3f
Cw_kickb  KICKB VSS 3f
Cw_preset PRESET VSS 5f            $ 40 um over the replica row
Cw_rsw    RSW VSS 3f
Cw_pu1    PU1 VSS 1f               $ 8 um in the series stack
Cw_pu2    PU2 VSS 1f
Cw_pu3    PU3 VSS 1f
.ends descurve_startup
