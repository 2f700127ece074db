.include ip/resistor_units.spice

* One 32-device unit tile of the emitter array, 8 x 4 in the layout. Every npn13G2 draws its own 10 %
* emitter area, so 32 a tile leave 1.9 % sigma in the Q2/Q1 ratio (2.7 % with 16). Self-heating is off
* (selft=0) because the thermal node stalls the solver at zero current and when cold, and at 0.12 uA a
* device the rise is under 1 mK.
.subckt descurve_npn_tile C E SUB
XQ1  C C E SUB npn13G2 Nx=1 selft=0
XQ2  C C E SUB npn13G2 Nx=1 selft=0
XQ3  C C E SUB npn13G2 Nx=1 selft=0
XQ4  C C E SUB npn13G2 Nx=1 selft=0
XQ5  C C E SUB npn13G2 Nx=1 selft=0
XQ6  C C E SUB npn13G2 Nx=1 selft=0
XQ7  C C E SUB npn13G2 Nx=1 selft=0
XQ8  C C E SUB npn13G2 Nx=1 selft=0
XQ9  C C E SUB npn13G2 Nx=1 selft=0
XQ10 C C E SUB npn13G2 Nx=1 selft=0
XQ11 C C E SUB npn13G2 Nx=1 selft=0
XQ12 C C E SUB npn13G2 Nx=1 selft=0
XQ13 C C E SUB npn13G2 Nx=1 selft=0
XQ14 C C E SUB npn13G2 Nx=1 selft=0
XQ15 C C E SUB npn13G2 Nx=1 selft=0
XQ16 C C E SUB npn13G2 Nx=1 selft=0
XQ17 C C E SUB npn13G2 Nx=1 selft=0
XQ18 C C E SUB npn13G2 Nx=1 selft=0
XQ19 C C E SUB npn13G2 Nx=1 selft=0
XQ20 C C E SUB npn13G2 Nx=1 selft=0
XQ21 C C E SUB npn13G2 Nx=1 selft=0
XQ22 C C E SUB npn13G2 Nx=1 selft=0
XQ23 C C E SUB npn13G2 Nx=1 selft=0
XQ24 C C E SUB npn13G2 Nx=1 selft=0
XQ25 C C E SUB npn13G2 Nx=1 selft=0
XQ26 C C E SUB npn13G2 Nx=1 selft=0
XQ27 C C E SUB npn13G2 Nx=1 selft=0
XQ28 C C E SUB npn13G2 Nx=1 selft=0
XQ29 C C E SUB npn13G2 Nx=1 selft=0
XQ30 C C E SUB npn13G2 Nx=1 selft=0
XQ31 C C E SUB npn13G2 Nx=1 selft=0
XQ32 C C E SUB npn13G2 Nx=1 selft=0
.ends descurve_npn_tile

.subckt descurve_kuijk VDD VSS VG VA VB INL VBG VREF IMP ISNS
* pass device and current copies
* long L for output resistance (supply rejection) and mirror accuracy
XMP1  VBG  VG VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMP2  VBG  VG VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMP3  VBG  VG VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMP4  VBG  VG VDD VDD sg13_hv_pmos w=4u l=2u ng=1
* one unit of four: I_PTAT to the curvature generator
XMPT  IMP  VG VDD VDD sg13_hv_pmos w=4u l=2u ng=1
* about 1/32 of MP, only a start-up sense
XMSN  ISNS VG VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1

* curvature injection: I_NL is sunk from INL, so VBG rises by I_NL*Rinj
XRINJ VBG INL VSS descurve_rinj

* core resistors from one 2.36 kohm unit (ip/resistor_units.py)
* units R1 = R2 = 52, R3 = 6, R4 = R5 = 346, Rinj = 1: (R1 + 2 Rinj)/R3 sets the PTAT gain, R4 the level
* 54/6 rather than 52/6: at half the current density of 16-device tiles VBE1 is 18 mV lower and falls
* faster with temperature; 346 units put the flat VREF at 1.200 V
XR1   INL VA VSS descurve_r12
XR2   INL VB VSS descurve_r12
XR3   VB  C2 VSS descurve_r3
XR4   VA  VSS VSS descurve_r45
XR5   VB  VSS VSS descurve_r45

* Q1 one tile, Q2 eight tiles: 8:1 in emitter area
XQ1   VA VSS VSS descurve_npn_tile
XQ2A  C2 VSS VSS descurve_npn_tile
XQ2B  C2 VSS VSS descurve_npn_tile
XQ2C  C2 VSS VSS descurve_npn_tile
XQ2D  C2 VSS VSS descurve_npn_tile
XQ2E  C2 VSS VSS descurve_npn_tile
XQ2F  C2 VSS VSS descurve_npn_tile
XQ2G  C2 VSS VSS descurve_npn_tile
XQ2H  C2 VSS VSS descurve_npn_tile

* output filter; the fast-charge switch across Rf is in descurve_ctrl
* rhigh carries no DC current here, so its TC does not reach VREF
* folded in ten 36.4u segments: 1.20 Mohm at tt and 27 C, 0.71-1.74 Mohm over the corners
XRF   VBG VREF VSS rhigh w=0.5u l=36.4u b=9
XCF   VREF VSS cap_cmim w=40u l=40u
.ends descurve_kuijk
