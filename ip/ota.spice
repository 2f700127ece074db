.subckt descurve_ota VDD VSS INP INN OUT VBP VBN VCP VCN PD_HV PDB_HV

* tail: four VBP units, 1.65 uA at tt
XM1 tail VBP VDD VDD sg13_hv_pmos w=4u l=10u ng=4
* input pair: W*L = 500 um2, 0.2 mV a device (Avt 4.5 mV*um), 0.29 mV for the pair; moderate inversion
* bulk on the tail, in a well of its own: with the bulk on VDD the body effect moved the tail by a
* quarter of VDD's ripple, and the pair's gate capacitance put it into VA and VB (psrr 50 dB)
XM2 fold_plus INP tail tail sg13_hv_pmos w=100u l=5u ng=10
XM3 fold_minus INN tail tail sg13_hv_pmos w=100u l=5u ng=10
* folding sinks: three VBN units, 1.23 uA; long and strongly inverted, 0.17 mV at the input
XM4 fold_plus VBN VSS VSS sg13_hv_nmos w=7.2u l=48u ng=3
XM5 fold_minus VBN VSS VSS sg13_hv_nmos w=7.2u l=48u ng=3
* NMOS cascodes, 0.41 uA a leg
XM6 mirror VCN fold_plus VSS sg13_hv_nmos w=10u l=2u
XM7 OUT VCN fold_minus VSS sg13_hv_nmos w=10u l=2u
* cascoded load mirror: 0.19 mV at the input; short loads keep the mirror pole near 2 MHz
XM8 load_plus mirror VDD VDD sg13_hv_pmos w=1.8u l=9u
XM9 load_minus mirror VDD VDD sg13_hv_pmos w=1.8u l=9u
XM10 mirror VCP load_plus VDD sg13_hv_pmos w=4u l=2u
XM11 OUT VCP load_minus VDD sg13_hv_pmos w=4u l=2u

* dominant pole: the gates of two PMOS with source, drain and bulk on VDD, 5.5-5.9 pF over the corners
* since they sit at MP's gate voltage, sized for the loop's old unity gain at the OTA's new gm. A MIM's
* top plate has 7 fF to the substrate in extraction, and VDD's ripple drives that into OUT, which the
* OTA's gm must then supply (doc/failures.md).
XC1A VDD OUT VDD VDD sg13_hv_pmos w=70u l=10u ng=5
XC1B VDD OUT VDD VDD sg13_hv_pmos w=70u l=10u ng=5

* power-down: OUT and mirror to VDD, folding nodes to VSS, the tail held by the pair
* folding nodes at VSS rather than the tail at VDD: live 1 us after the bias, not 5 us, for 3 nA of junction leakage
XM12 OUT PDB_HV VDD VDD sg13_hv_pmos w=1u l=0.5u
XM13 mirror PDB_HV VDD VDD sg13_hv_pmos w=1u l=0.5u
XM14 fold_plus PD_HV VSS VSS sg13_hv_nmos w=1u l=0.5u
XM15 fold_minus PD_HV VSS VSS sg13_hv_nmos w=1u l=0.5u
* the load nodes too: with OUT, the mirror and VCP at VDD they are held by off devices alone
XM16 load_plus PDB_HV VDD VDD sg13_hv_pmos w=1u l=0.5u
XM17 load_minus PDB_HV VDD VDD sg13_hv_pmos w=1u l=0.5u
.ends descurve_ota
