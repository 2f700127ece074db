* kuijk_dc: core balance point against temperature, VBG forced and MP off
.include ip/kuijk.spice

Vdd   VDD 0 {vdd}
Vbg   VBG 0 1.2
Xcore VDD 0 VDD va vb inl VBG vref 0 0 descurve_kuijk

.control
  let vbal = vector(12)
  let icore = vector(12)
  let index = 0
  foreach celsius -40 -25 -10 5 20 35 50 65 80 95 110 125
    option temp = $celsius
    dc Vbg 1.05 1.35 0.5m
    meas dc balance when v(va)=v(vb)
    meas dc current find i(Vbg) when v(va)=v(vb)
    let vbal[index] = balance
    let icore[index] = -current
    let index = index + 1
  end
  let icore_ua = icore*1e6
  print vbal icore_ua
  let flat_tc_ppm = 1e6*(vecmax(vbal) - vecmin(vbal))/mean(vbal)/165
  let flat_bow_mv = 1000*(vecmax(vbal) - vecmin(vbal))
  print flat_tc_ppm flat_bow_mv
.endc
.end
