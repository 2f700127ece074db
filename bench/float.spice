* float: power-down node float check, PD-high operating points pulled to VSS and to VDD (row float_mv)
.include ip/analog.spice

* every source is referenced to VSS; Vground sets where node 0, and so every rshunt, sits
Vground VSS 0 dc 0
Vdd    vdd_src VSS {vdd}
Rdd    vdd_src VDD 1
Vddd   vddd_src VSS {vddd}
Rddd   vddd_src VDDD 1
Vpd    pd_src VSS {vddd}
Rpd    pd_src PD 1k
Vkick  kick_src VSS 0
Rkick  kick_src KICK 1k
Vfc    fc_src VSS 0
Rfc    fc_src FC 1k
Xdut   VDD VDDD VSS PD KICK FC VREF descurve_analog
Cload  VREF VSS 2p

* 1e15 ohm from every node to node 0 (3 fA at VDD): only a node with no stronger DC path follows
* node 0; gmin is set a hundredfold below it so that gmin gives no path either (1e-18 does not
* converge at slow_cold); the default abstol, as the sign-off's finer one stops the fast_hot point
.option rshunt=1e15 gmin=1e-17 abstol=1e-12

.control
  save all
  set filetype=ascii
  foreach pull_to_vdd 0 1
    set file = float_vss
    set figure = idd_float_vss_na
    if $pull_to_vdd eq 1
      * node 0 to VDD: Vground = -(VDD - VSS)
      let rail = v(VSS) - v(vdd_src)
      set rail_volts = $&rail
      alter Vground dc = $rail_volts
      set file = float_vdd
      set figure = idd_float_vdd_na
    end
    op
    let supply = v(vdd_src) - v(VSS)
    let pd_hv = v(xdut.xopen.PD_HV) - v(VSS)
    let pdb_hv = v(xdut.xopen.PDB_HV) - v(VSS)
    * guard: no file and no current unless the part is powered down
    if pd_hv > 0.9*supply and pdb_hv < 0.1*supply
      write $file
      let $figure = abs(1e9*i(Vdd))
      print $figure
    end
  end
.endc
.end
