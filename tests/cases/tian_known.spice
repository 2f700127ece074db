* tian_known: two-pole loop of known gain, cut by the same probe as bench/loop.spice
.param gain=2000 pole1=100 pole2=20k

* driver: two poles and an inverting gain behind 1 kohm, fed from the load side b
Ein   f1_in 0 b 0 1
Rp1   f1_in f1 1k
Cp1   f1 0 {1/(6.2831853*1k*pole1)}
Ebuf  f2_in 0 f1 0 1
Rp2   f2_in f2 1k
Cp2   f2 0 {1/(6.2831853*1k*pole2)}
Eamp  drive 0 f2 0 {-gain}
Rout  drive a 1k
* load: 3 kohm, so the true loop gain is gain*3/4 over the two poles
Rin   b 0 3k

Vprobe b a dc 0 ac 0
Iprobe 0 b dc 0 ac 0

.control
  set wr_singlescale
  alter Vprobe ac = 1
  alter Iprobe ac = 0
  ac dec 40 1 10meg
  let va = v(a)
  set voltage_run = $curplot
  alter Vprobe ac = 0
  alter Iprobe ac = 1
  ac dec 40 1 10meg
  let va = {$voltage_run}.va
  let ia = i(Vprobe)
  wrdata $tian_output va ia
.endc
.end
