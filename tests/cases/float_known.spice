* float_known: ten-step divider with one capacitor-only node, by the two runs of bench/float.spice
.param vdd=3.3
Vground VSS 0 dc 0
Vdd  vdd_src VSS {vdd}
Rdd  vdd_src top 1
* every tap has a DC path
R1   top tap1 1k
R2   tap1 tap2 1k
R3   tap2 tap3 1k
R4   tap3 tap4 1k
R5   tap4 tap5 1k
R6   tap5 tap6 1k
R7   tap6 tap7 1k
R8   tap7 tap8 1k
R9   tap8 tap9 1k
R10  tap9 VSS 1k
* reached only through a capacitor
Cisland tap5 island 1p

.option rshunt=1e15 gmin=1e-18

.control
  set filetype=ascii
  foreach pull_to_vdd 0 1
    set file = float_vss
    if $pull_to_vdd eq 1
      let rail = v(VSS) - v(vdd_src)
      set rail_volts = $&rail
      alter Vground dc = $rail_volts
      set file = float_vdd
    end
    op
    write $file
  end
.endc
.end
