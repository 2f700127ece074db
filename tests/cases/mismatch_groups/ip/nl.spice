.subckt descurve_nl VDD VSS IMP INL PD_HV PDB_HV
* I_PTAT input, eight units; long L for mirror accuracy, IMP about 1 V
XMI1 IMP IMP VSS VSS sg13_hv_nmos w=1u l=20u ng=1
XMI2 IMP IMP VSS VSS sg13_hv_nmos w=1u l=20u ng=1
XMI3 IMP IMP VSS VSS sg13_hv_nmos w=1u l=20u ng=1
XMI4 IMP IMP VSS VSS sg13_hv_nmos w=1u l=20u ng=1
XMI5 IMP IMP VSS VSS sg13_hv_nmos w=1u l=20u ng=1
XMI6 IMP IMP VSS VSS sg13_hv_nmos w=1u l=20u ng=1
XMI7 IMP IMP VSS VSS sg13_hv_nmos w=1u l=20u ng=1
XMI8 IMP IMP VSS VSS sg13_hv_nmos w=1u l=20u ng=1

* I_PTAT/8 to the PMOS side
XMA  ptat IMP VSS VSS sg13_hv_nmos w=1u l=20u ng=1
XPA1 ptat ptat VDD VDD sg13_hv_pmos w=1u l=10u ng=1
XPA2 ptat ptat VDD VDD sg13_hv_pmos w=1u l=10u ng=1
* Q3 feed, I_PTAT/8
XPB1 vbe ptat VDD VDD sg13_hv_pmos w=1u l=10u ng=1
XPB2 vbe ptat VDD VDD sg13_hv_pmos w=1u l=10u ng=1
* start-up, I_PTAT/16 each
* XPS2 takes its share off XPC and XPS3 returns it at compare, so the comparator still sees VBE3/Rctat.
XPS1 follow ptat VDD VDD sg13_hv_pmos w=1u l=10u ng=1
XPS2 ctat ptat VDD VDD sg13_hv_pmos w=1u l=10u ng=1
XPS3 compare ptat VDD VDD sg13_hv_pmos w=1u l=10u ng=1

* Q3 replica, four devices to average the area draw
* Self-heating is off (selft=0) because the thermal node stalls the solver at zero current and when
* cold, and at about 0.2 uA a device the rise is under 1 mK.
XQ1  vbe vbe VSS VSS npn13G2 Nx=1 selft=0
XQ2  vbe vbe VSS VSS npn13G2 Nx=1 selft=0
XQ3  vbe vbe VSS VSS npn13G2 Nx=1 selft=0
XQ4  vbe vbe VSS VSS npn13G2 Nx=1 selft=0
* follower pair at equal current and equal source level: V(force) = VBE3
* small gates so the start-up current charges follow in about 1 us
XF1  follow follow vbe VSS sg13_hv_nmos w=4u l=2u ng=1
XF2  ctat follow force VSS sg13_hv_nmos w=4u l=2u ng=1
* Rctat, sets Tc: 1 % longer moves Tc about -2 K
* folded in 80 segments of 48u, 3940u in all with the bends
XRC  force VSS VSS rppd w=1u l=48u b=79

* I_CTAT mirror
XPC  ctat ctat VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XPD  follow ctat VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XPE  compare ctat VDD VDD sg13_hv_pmos w=2u l=10u ng=1

* k*I_PTAT, k = 2/8
XMK1 kdrain IMP VSS VSS sg13_hv_nmos w=1u l=20u ng=1
XMK2 kdrain IMP VSS VSS sg13_hv_nmos w=1u l=20u ng=1
* cascode on follow: no k*I_PTAT, so no output, until the replica loop is up after power-down
XKC  compare follow kdrain VSS sg13_hv_nmos w=4u l=1u ng=1

* difference: conducts only when k*I_PTAT exceeds I_CTAT
XPX  compare compare VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XPY  sink compare VDD VDD sg13_hv_pmos w=2u l=10u ng=1

* output mirror 2:5, G = 2.5; sets the slope, self-loop gain G*k/4
XMY1 sink sink VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMY2 sink sink VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMO1 INL sink VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMO2 INL sink VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMO3 INL sink VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMO4 INL sink VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMO5 INL sink VSS VSS sg13_hv_nmos w=1u l=10u ng=1

* power-down: each node to its off rail
XS1  IMP PD_HV VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XS2  ptat PDB_HV VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XS3  ctat PDB_HV VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XS4  compare PDB_HV VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XS5  follow PD_HV VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XS6  vbe PD_HV VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XS7  kdrain PD_HV VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XS8  sink PD_HV VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends descurve_nl
