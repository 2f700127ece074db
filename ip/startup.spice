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
* transmission gate from the replica to VG
XMTN   VG KICK_HV PRESET VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMTP   VG KICKB   PRESET VDD sg13_hv_pmos w=2u l=0.5u ng=1

* PRESET CURRENT
* A delta-VBE cell sinks the replica's current, 18 uA at tt and 0.93-0.96 of twice MP's current
* from -40 to 125 C and 3.0 to 3.6 V: PTAT over rppd like the core's and free of VDD, so VBG ends
* KICK just below its final value. The replica feeds 3/8 of the current back into the cell, so
* the loop sets it.
XMF1   CASCODE PRESET VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMF2   CASCODE PRESET VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMF3   CASCODE PRESET VDD VDD sg13_hv_pmos w=4u l=2u ng=1
* cascode: the array's collectors sit one VBE up; at 2-3 V of VCE the avalanche current of
* npn13G2 made the preset follow VDD again
XMCD   CASCODE CASCODE FEED VSS sg13_hv_nmos w=4u l=1u ng=1
XMCS   PRESET CASCODE COLLECTOR VSS sg13_hv_nmos w=8u l=1u ng=1    $ twice XMCD: collectors just under one VBE
* 2 against 32 devices: 6 times the current density with the 3/8 feed, 46 mV at tt; selft=0 as
* in the core's tiles
XQA1   FEED FEED VSS VSS npn13G2 Nx=1 selft=0
XQA2   FEED FEED VSS VSS npn13G2 Nx=1 selft=0
XQB1   COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB2   COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB3   COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB4   COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB5   COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB6   COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB7   COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB8   COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB9   COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB10  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB11  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB12  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB13  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB14  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB15  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB16  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB17  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB18  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB19  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB20  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB21  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB22  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB23  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB24  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB25  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB26  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB27  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB28  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB29  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB30  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB31  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
XQB32  COLLECTOR FEED EMITTER VSS npn13G2 Nx=1 selft=0
* 2.56 kohm, a fifth of it rsil: the core's shunts carry a CTAT share, and the rsil's TC
* matches the preset's slope to the core's over temperature
XRE    EMITTER DEGENERATION VSS rppd w=1u l=7.85u b=0
XRT    DEGENERATION VSS VSS rsil w=0.5u l=33.8u b=0
* start feed while dead: before the replica conducts the loop carries nothing; once MP runs the
* loop alone sets the current, so the feed's VDD does not reach it
XMST   START ALIVE VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XRST   START CASCODE VSS rppd w=0.5u l=30u b=9                    $ 156 kohm, 11 uA at tt
* outside KICK the cell is held off; FEED too, since with junctions alone on it the float bench's
* operating point at slow_cold does not converge
XMOF   CASCODE KICKB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMOC   COLLECTOR KICKB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMOB   FEED KICKB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* WIRE LOADS
Cw_vg     VG VDD 10f               $ 80 um to the core's edge, between VDD shields as in the core
Cw_isns   ISNS VSS 10f
Cw_dead   DEAD VSS 3f              $ 20 um inside the cell
Cw_biasok BIASOK VSS 3f
Cw_alive  ALIVE VSS 3f
Cw_kickb  KICKB VSS 3f
Cw_preset PRESET VSS 5f            $ 40 um over the replica row
Cw_start  START VSS 3f
Cw_casc   CASCODE VSS 3f
Cw_feed   FEED VSS 5f              $ 40 um over the array
Cw_coll   COLLECTOR VSS 5f
Cw_emit   EMITTER VSS 5f
Cw_degen  DEGENERATION VSS 1f
Cw_pu1    PU1 VSS 1f               $ 8 um in the series stack
Cw_pu2    PU2 VSS 1f
Cw_pu3    PU3 VSS 1f
.ends descurve_startup
