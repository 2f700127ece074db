* model_rinj: Rinj's chain against temperature at the corner, for the model's r_inj and its TC
.include ip/resistor_units.spice

* BIAS
* near the core's own: VBG at 1.2 V over the substrate, about 20 mV across Rinj
Vtop  top 0 1.2
Vbot  bot 0 1.18
Xrinj top bot 0 descurve_rinj

.control
  save top bot i(Vbot)

  * from T0 up: I_NL flows only above its crossover
  dc temp 27 125 7
  let rinj = (v(top) - v(bot)) / i(Vbot)
  set wr_singlescale
  set wr_vecnames
  wrdata model_rinj.txt rinj
.endc
.end
