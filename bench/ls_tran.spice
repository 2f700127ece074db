* ls_tran — descurve_ctrl alone: level-shift delays, static supply currents, FC switch injection (design bench, no rows)
.include sg13g2_stdcell.spice
.include ip/ctrl.spice

* supplies: the drivers have their own VDDD so only ctrl's current is in Vddd
Vdd   VDD   0 {vdd}
Vddd  VDDD  0 {vddd}
Vdrv  drive 0 {vddd}

* timeline (us): PD high to 2, idle to 4, KICK 4-6, FC 6.1-16 (the sequencer's one-clock gap), idle, PD high from 20
Vpd   pd_source   0 pwl(0 {vddd} 2u {vddd} 2.001u 0 20u 0 20.001u {vddd})
Vkick kick_source 0 pwl(0 0 4u 0 4.001u {vddd} 6u {vddd} 6.001u 0)
Vfc   fc_source   0 pwl(0 0 6.1u 0 6.101u {vddd} 16u {vddd} 16.001u 0)
Rpd   pd_source   pd_drive   1k
Rkick kick_source kick_drive 1k
Rfc   fc_source   fc_drive   1k
* real gate drive as the sequencer's output cells give it
XBPD  PD   pd_drive   drive 0 sg13g2_buf_1
XBKI  KICK kick_drive drive 0 sg13g2_buf_1
XBFC  FC   fc_drive   drive 0 sg13g2_buf_1

XDUT VDD VDDD 0 PD KICK FC VBG VREF PD_HV PDB_HV KICK_HV descurve_ctrl

* loads: gates of the power-down and start-up devices elsewhere
CPD   PD_HV   0 0.2p
CPDB  PDB_HV  0 0.2p
CKICK KICK_HV 0 0.2p
* VBG as a 1.2 V source of 100 kohm; VREF with Rf and Cf plus the next stage
Vbg   vbg_source 0 1.2
Rbg   vbg_source VBG 100k
Rf    VBG VREF 1Meg
Cref  VREF 0 7p

.control
save VDD VDDD PD KICK FC PD_HV PDB_HV KICK_HV VBG VREF xdut.fc_hv i(Vdd) i(Vddd)
tran 0.1n 22u 0 2n
let vh = v(VDD)[0]/2
let vl = v(VDDD)[0]/2

* outputs in each state, 0.5 us before the next edge
meas tran pd_hv_on   find v(PD_HV)   at=1.5u
meas tran pd_hv_off  find v(PD_HV)   at=3.5u
meas tran pdb_hv_on  find v(PDB_HV)  at=3.5u
meas tran pdb_hv_off find v(PDB_HV)  at=1.5u
meas tran kick_on    find v(KICK_HV) at=5.5u
meas tran kick_off   find v(KICK_HV) at=3.5u
meas tran fc_pd      find v(xdut.fc_hv) at=1.5u
meas tran fc_on      find v(xdut.fc_hv) at=15.5u
meas tran fc_off     find v(xdut.fc_hv) at=3.5u
let pd_ok = pd_hv_on gt vh and pd_hv_off lt vh and pdb_hv_on gt vh and pdb_hv_off lt vh
let kick_ok = kick_on gt vh and kick_off lt vh
let fc_ok = fc_pd gt vh and fc_on gt vh and fc_off lt vh

* level-shift delays, input pin at VDDD/2 to output at VDD/2
if pd_ok
  meas tran pd_in_fall  when v(PD)=$&vl     fall=1 td=1u
  meas tran pd_out_fall when v(PD_HV)=$&vh  fall=1 td=1u
  meas tran pdb_out_rise when v(PDB_HV)=$&vh rise=1 td=1u
  meas tran pd_in_rise  when v(PD)=$&vl     rise=1 td=19u
  meas tran pd_out_rise when v(PD_HV)=$&vh  rise=1 td=19u
  meas tran pdb_out_fall when v(PDB_HV)=$&vh fall=1 td=19u
  let ls_pd_rise_ns = (pd_out_rise - pd_in_rise)*1e9
  let ls_pd_fall_ns = (pd_out_fall - pd_in_fall)*1e9
  let ls_pdb_rise_ns = (pdb_out_rise - pd_in_fall)*1e9
  let ls_pdb_fall_ns = (pdb_out_fall - pd_in_rise)*1e9
  print ls_pd_rise_ns ls_pd_fall_ns ls_pdb_rise_ns ls_pdb_fall_ns
end
if kick_ok
  meas tran kick_in_rise  when v(KICK)=$&vl    rise=1 td=3u
  meas tran kick_out_rise when v(KICK_HV)=$&vh rise=1 td=3u
  meas tran kick_in_fall  when v(KICK)=$&vl    fall=1 td=5u
  meas tran kick_out_fall when v(KICK_HV)=$&vh fall=1 td=5u
  let ls_kick_rise_ns = (kick_out_rise - kick_in_rise)*1e9
  let ls_kick_fall_ns = (kick_out_fall - kick_in_fall)*1e9
  print ls_kick_rise_ns ls_kick_fall_ns
end
if fc_ok
  meas tran fc_in_rise  when v(FC)=$&vl        rise=1 td=5u
  meas tran fc_out_rise when v(xdut.fc_hv)=$&vh rise=1 td=5u
  meas tran fc_in_fall  when v(FC)=$&vl        fall=1 td=15u
  meas tran fc_out_fall when v(xdut.fc_hv)=$&vh fall=1 td=15u
  let ls_fc_rise_ns = (fc_out_rise - fc_in_rise)*1e9
  let ls_fc_fall_ns = (fc_out_fall - fc_in_fall)*1e9
  print ls_fc_rise_ns ls_fc_fall_ns
end
* KICK_HV falls before fc_hv rises when this is positive (the gap less the shifters' skew)
if kick_ok and fc_ok
  let kick_fc_gap_ns = (fc_out_rise - kick_out_fall)*1e9
  print kick_fc_gap_ns
end

* static currents, averaged over 0.4 us of each settled state
if pd_ok and kick_ok and fc_ok
  meas tran idd_pd    avg i(Vdd)  from=1.5u  to=1.9u
  meas tran iddd_pd   avg i(Vddd) from=1.5u  to=1.9u
  meas tran idd_idle  avg i(Vdd)  from=3.5u  to=3.9u
  meas tran iddd_idle avg i(Vddd) from=3.5u  to=3.9u
  meas tran idd_kick  avg i(Vdd)  from=5.5u  to=5.9u
  meas tran iddd_kick avg i(Vddd) from=5.5u  to=5.9u
  meas tran idd_fc    avg i(Vdd)  from=15.5u to=15.9u
  meas tran iddd_fc   avg i(Vddd) from=15.5u to=15.9u
  let idd_pd_na    = abs(idd_pd)*1e9
  let iddd_pd_na   = abs(iddd_pd)*1e9
  let idd_idle_na  = abs(idd_idle)*1e9
  let iddd_idle_na = abs(iddd_idle)*1e9
  let idd_kick_na  = abs(idd_kick)*1e9
  let iddd_kick_na = abs(iddd_kick)*1e9
  let idd_fc_na    = abs(idd_fc)*1e9
  let iddd_fc_na   = abs(iddd_fc)*1e9
  print idd_pd_na iddd_pd_na idd_idle_na iddd_idle_na idd_kick_na iddd_kick_na idd_fc_na iddd_fc_na
end

* VREF step at FC falling: VREF before the edge against 200 ns after the switch opened
if fc_ok
  meas tran vref_before find v(VREF) at=15.9u
  let t_after = fc_out_fall + 200n
  meas tran vref_after find v(VREF) at=$&t_after
  let fc_step_mv = abs(vref_after - vref_before)*1e3
  print fc_step_mv
end
.endc
.end
