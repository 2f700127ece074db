# Design failures

Each failure met in design, with its cause and the fix. Figures are from schematic runs at the
corner named unless the entry says otherwise.

## VREF 7-20 mV high at READY (wake, tt)
READY rose at 6.7 us with VREF 1.206 V against a final 1.199 V (ready_error_mv 7.3).
- Cause: VBG was not settled when FC fell, and VREF then held the error behind Rf with a time
  constant of about 8 us. The loop had only 50 kHz of unity gain (14 pF on VG), and at FC rising
  the empty VREF capacitance was dumped onto VBG, so the OTA wound up and VBG overshot by up to
  96 mV.
- Fix: the compensation capacitor went from 14 pF to 3.5 pF (loop unity gain 190 kHz, phase
  margin 65 degrees with FC high); the fast-charge switch is also closed during KICK
  (fc_hv = FC or PD or KICK), so the preset MP current charges VBG and VREF together before the
  loop takes over; KICK went from 8 to 12 cycles; the replica resistor that sets the preset current
  went from 34 um to 38 um, since it gave 12 % too much current. ready_error_mv was then 0.13 at tt.

## VREF 2.7 mV off at READY at the cold corner (wake, slow_cold)
With 40 fast-charge cycles the tt run met every wake row, but slow_cold gave ready_error_mv 2.73
and the power-up and re-wake runs 3.1 and 3.2 mV.
- Cause: at slow_cold the loop settles VBG more slowly (lower OTA bias, larger wcs resistors and
  capacitors), so VBG was still about 2 mV from its final value when FC fell, and VREF then crept
  to it through Rf after READY.
- Fix: N_FC went from 40 to 52 cycles, sized at the slowest corner. The wake runs
  (`make wake`, schematic) now give ready_error_mv 0.19 at tt, 0.82 at slow_cold and 0.13 at
  fast_hot, with wake_us 7.53 at every corner.

## Timestep too small at PD falling (wake, tt)
ngspice stopped 2.4 ns after PD fell, on the Q1 tile, once the switch was closed during KICK.
- Cause: numerical; the collector current of the Q1 devices is near zero there and the default
  abstol of 1 pA is coarse against it.
- Fix: abstol=1e-13 in the sign-off options. No device changed.

## Dead bias cell under a running core (tc and loop, slow_cold)
The temperature sweep at slow_cold fell to VREF 0.75 V at -35 C, and the loop bench's operating
point did not converge.
- Cause: the start-up released on the core current alone. A state with the core partly running
  and the bias cell at zero current passed that test, and the OTA, with no tail current, then held
  nothing.
- Fix: the dead detector's NMOS is in series with one driven by SU, the bias cell's NMOS gate
  line, so either dead block keeps the injection on.

## Floating pull-up stack in power-down (float, tt)
float_mv read 1655 mV: the three nodes inside the start-up's series pull-up moved with the shunt.
- Cause: all four series PMOS were gated by PD_HV, so in PD the inner nodes had no DC path.
- Fix: only the device at DEAD is switched; the other three have their gates at VSS, so the inner
  nodes sit at VDD in PD. float_mv is 7.3 mV at tt.

## KICK_HV and fc_hv overlapped by 1.1 ns (ls_tran, every corner)
- Cause: KICK falling and FC rising on one clock edge, with the KICK level shifter slower to fall.
- Fix: the sequencer holds one clock cycle with both low between KICK and FC.
- Fix reversed later (design review D6): in that open cycle VBG jumped 269 mV at slow_cold. FC now rises on KICK's last cycle, and fc_hv is FC or PD or KICK, so the switch across Rf stays closed through the overlap.

## OTA dead for 4 us after the kick (whole-circuit wake, tt)
- Cause: the OTA's tail started before its folding sinks, so the folding nodes sat at a rail.
- Fix: the bias cell derives VBP from VBN, so the tail cannot run before the sinks.

## I_NL of 1.4 uA for 1.3 us out of power-down (nl, tt)
- Cause: the k*I_PTAT sink came up before the VBE replica loop.
- Fix: a cascode on that sink, biased from the replica's follower node, so no difference current
  flows until the replica is up.

## VREF 1.2025 V and 16.6 ppm/°C with the first unit ratio (tc, tt)
The resistors went to one rppd unit (w=1u, straight) so that layout bends cancel in every ratio. With
R1/R3 = 59/7 and R1/R4 = 59/404, chosen to match the old R1/R3 and R1/R4, VREF rose 3.6 mV and the
TC went from 5.8 to 16.6 ppm/°C.
- Cause: Rinj carries both branch currents, so the core's PTAT gain is (R1 + 2 Rinj)/R3 and its
  level 1 + (R1 + 2 Rinj)/R4, not R1/R3 and R1/R4; 61/7 was 0.45 % above the old 8.675.
- Fix: 50/6 units with Rinj one unit (52/6 = 8.667), R4 = R5 = 337 units from a sweep of the count,
  and the curvature mirror from 3:9 to 2:5, since Rinj rose from 2.0 to 2.36 kohm. tc_ppm 5.46 at tt.

## VREF peak 1.44 V before READY (wake, fast_hot)
- Cause: the VG preset copies MP at a current of (VDD - VSG)/R with R in rhigh. At fast_hot rhigh's
  bcs value and its negative TC, with VDD at 3.6 V, gave 1.5 times the tt current against 1.2 times
  for the core, and the Kuijk core's R1 term turns the excess into VBG.
- Fix: the replica resistor is rppd like the core's, so the preset follows the core's current.
  vref_peak_v 1.197 V at fast_hot, 1.216 V at tt, 1.211 V at slow_cold (schematic).

## N+ 23 um from a substrate tie (layout/rules.py, LU.b)
- Cause: the curvature generator's 20 um long NMOS had their only tie rail on the left, so the far
  end of each source and drain lay 23 um from it. The kit's deck passes this, since it asks only
  that part of each area lies within 20 um.
- Fix: a second ptap1 rail right of the routing bundle, about 9 um from the far ends.

## Extracted runs three to eight times slower than the schematic (every bench)
The start-up bench took 4 min 11 s on the extracted core against 30 s on the first cut's schematic,
and 6 us of the wake took 337 s.
- Cause: Magic's netlist carries no instance parameters, so the 200 npn13G2 (52 of them dummies at
  zero current) ran with self-heating on; Sparse factored the matrix four times slower than KLU; and
  Magic writes each of the 805 resistor bodies as a node that only capacitors touch, which doubled
  the matrix and held 4480 of its 7909 capacitors.
- Fix: layout/sim_netlist.py puts the schematic's selft=0 on every npn13G2, leaves out the 80
  dummies (every terminal on one net), and removes the body nodes by the star-mesh transform, which
  keeps every other net's behaviour exactly (4569 capacitors, 2727 of 4315 fF, remain between real
  nets). signoff reads the result as the project's own extraction, and the options select KLU. The
  start-up took 87 s and the 6 us of wake 213 s; the wake's VREF peak was the same to 0.1 mV.
- The body nodes also made float_mv read 3300 mV on the extracted core, since nothing but capacitors
  and signoff's 1e15 ohm shunt holds them; with them removed it reads 7.3 mV at tt.

## VREF peak 1.262 V before READY on the extracted core (wake, tt)
The schematic peaked at 1.203 V, the extracted core at 1.262 V, 3.6 us after PD fell.
- Cause: KICK let go of VG after 1.2 us, while VBP was still settling from above VDD and the OTA's
  tail carried almost nothing; the OTA then took over from a wound-up state and pulled VG down. The
  extracted core's parasitics delay the tail by a little, enough to double the step.
- Fix: N_KICK from 12 to 16 cycles, so the bias lines are settled when the preset is released.
  The peak is 1.227 V (extracted, tt) and READY rises 0.4 us later.

## Load nodes of the OTA 999 mV off in power-down (float, slow_cold, extracted)
- Cause: in PD the load mirror's gates, the cascodes' VCP and OUT all sit at VDD, so the nodes
  between the load mirror and the cascodes (load_plus, load_minus) were held only by off PMOS. At
  ss and -40 °C that leakage is below the bench's 3 fA, and the extracted devices' smaller junctions
  left nothing else.
- Fix: PMOS pull-ups XM16 and XM17 on both nodes, gated by PDB_HV like XM12 and XM13. float_mv is
  275 mV at slow_cold (cascode_head, held by its diode) and 7.3 mV at tt, extracted.

## Start-up with FC high lost to a timestep too small (startup, fast_cold crossing)
- Cause: the start-up bench's maximum step had gone from 20 ns to 1 us to save time on the slow
  ramp, and at ff, bcs, 3.6 V and -40 °C with FC high the step collapsed at 13.5 us on the OTA's
  fold_minus node.
- Fix: a maximum step of 200 ns, which runs that case (VREF 1.198 V) and every corner.

## VREF 1.42 V before READY at 3.6 V and -40 °C (wake, fast_cold and slow_cold_high crossings)
- Cause: the VG preset's current is (VDD - VSG)/R, a third higher at 3.6 V than at 3.0 V, while the
  core's own current is PTAT and lowest when cold, so MP carries about 40 % more than the core
  needs during KICK.
- Fix: the replica's current comes from a delta-VBE cell of npn13G2 in the start-up cell (2 against
  32 devices over 2.56 kohm, a fifth of it rsil). The replica feeds 3/8 of the current back into
  the cell, so once MP runs the loop alone sets it, PTAT over the core's resistor type and free of
  VDD. With KICK held high it is 0.93-0.96 of twice MP's current at eight corners, against
  0.73-1.49 for the resistor (operating points of the schematic analog part from a deck outside
  the benches; tt did not converge there).
- A feed from VDD starts the cell while the dead detector reads dead. An NMOS cascode holds the
  array's collectors at one VBE, since at 2-3 V of VCE npn13G2's avalanche current made the preset
  follow VDD again. The rsil fifth matches the preset's slope to the core's over temperature.
- A mirror of the bias cell's SU line was tried first and missed at fast_cold (1.320 V), because
  the bias cell is still being started while the preset needs it (doc/attempts/vref_peak_v.md).
- vref_peak_v is now 1.201 V at fast_cold and 1.220 V at slow_cold_high (extracted core, the wake
  bench alone, doc/crossings.md).

## VREF 12 mV low on the extracted core with 32-device tiles (tc, tt)
The schematic gave 1.2002 V at 27 °C and the extracted core 1.1884 V, with a different tilt.
- Cause: the solver, not the layout. Q1 and Q2 carried the same current, yet the Q2 devices reported
  a negative base current and ΔVBE came out 1.27 mV short of what 32 against 256 devices give at that
  current. KLU's factorisation of the larger netlist converged to that point with no warning; the
  same deck with Sparse gives 1.2002 V, and a tighter reltol did not move KLU's answer.
- Fix: Sparse in the sign-off options. It was also faster on this netlist: the start-up bench at tt
  took 7.5 minutes against 9.75 with KLU, both runs side by side.

## Supply rejection 50 dB on the schematic, 83 dB extracted (psrr, every corner)
psrr at 10 kHz was 49.0-50.7 dB on the schematic at the nine corners of long/crossings.toml, 83.4 dB
on the extracted core at tt and 66.5 dB there with Magic's VDD-VA (59 fF) and VDD-VB (57 fF)
capacitors taken out. We split the error by superposition, driving each device's VDD terminal alone
in an AC run of the psrr deck (the parts sum to the whole), and put Magic's capacitors onto the
schematic one at a time. Figures are at tt and 10 kHz.

| term | schematic | extracted |
|---|---|---|
| OTA input pair, bulk on VDD | -47.2 dB, -90° | -47.9 dB, -112° (-47.1 with VDD-VA and VDD-VB) |
| VG: MP, its copies, the compensation capacitor, start-up | -57.0 dB, +86° | -45.3 dB, +69° |
| OTA load mirror | -65.6 dB, -114° | -59.9 dB, -112° |
| sum, VREF | -49.8 dB | -83.4 dB |

- Cause, schematic: the pair's bulk on VDD. The body effect moved the tail by a quarter of VDD's
  ripple, and the pair's gate capacitance coupled the tail into VA and VB, whose impedances differ
  (Q1's diode against R3 and Q2), so equal currents became an input error. It is an input error
  and a current through a capacitance, so it rises 20 dB a decade and does not depend on the loop
  gain. Halving the compensation capacitor left it unchanged.
- Cause, extraction: VG must follow VDD, so VDD's ripple drives a current into every capacitance
  from VG (or VG_OTA) to a node that does not follow VDD, and only the OTA's gm supplies it. That
  too is an input error, opposite in sign to the pair's. The schematic's VG term came from about
  25 fF of such capacitance and the extracted one from about 90 fF. The largest parts were VG to
  VSS (32 fF), VG_OTA to VSS (15.6 fF) and VG_OTA to INL (15.5 fF), mostly on the two 430 um tracks
  from the OTA to the core's left edge. Put onto the schematic one at a time they raised psrr by
  6.6, 2.6 and 2.6 dB, VDD-VB and VDD-VA by -1.6 and +0.7 dB, and all of Magic's capacitors on
  these nets together to 76.4 dB. On the extracted core the VG term grew to the size of the pair's
  and cancelled it, and VDD-VA and VDD-VB (the pair's gate wiring over its VDD well) tipped the
  balance by 16.9 dB.
- Fix: the pair's bulk on its tail, in a well of its own (layout/core.py lifts the pair 3.6 um for
  the 1.8 um of PWell and a second tail ntap rail). Magic's VDD-VA and VDD-VB went to 1-2 fF.
- Fix: VG's other capacitance referenced to VDD. The compensation capacitor is two PMOS gates with
  source, drain and bulk on VDD (5.5-5.9 pF) instead of the MIM, whose top plate carries 7 fF to the
  substrate in Magic's extraction. VG and VG_OTA run last in the channel, between the VDD track and a
  VDD shield track over a Metal2 VDD plane that reaches under their stubs, so no other net's stub
  crosses them. In the OTA part Metal2 and Metal1 VDD lie under the output's trunk and track, and
  a Metal3 VDD trunk runs between the VG and IMP trunks. The start-up's estimated VG wire load is
  to VDD, for a route between VDD shields. VG to VSS is now 1.2 fF and VG_OTA to VSS 4.0 fF.
- Fix: the OTA's tail and sinks at 1.5 times the current (six core units into VBN's four-unit
  diode in the bias cell), so the pair's gm went from 11.5 to 16.1 uS and every VG term fell by
  2.9 dB. idd_active_ua is 21.0 uA at tt (wake bench, limit 30). With 1000 um2 of compensation
  gates the loop's unity gain rose 1.4 times, the phase margin with FC high fell to 59° at
  slow_cold and VREF overshot to 1.226 V during FC at slow_cold_high (1.220 V before). The gates
  are 1400 um2, which gives back the old unity gain (151 kHz at tt) for 0.6-0.9 dB of supply
  rejection.
- Result (`make psrr_variants` at commit 58b87b9, table in doc/crossings.md): 65.7-71.9 dB on the
  schematic, 62.9-67.7 dB extracted and the same within 0.1 dB without VDD-VA and VDD-VB, worst at
  ff_wcs, the extracted core 2.5-5.2 dB below the schematic. Phase margin 65.9° at slow_cold with
  FC high (extracted core, `signoff sim signoff/descurve.toml loop --corner tt,slow_cold,fast_hot`).

## OTA wound up at wake-up with a larger input pair (wake, tt and the slow crossings)
With a 1500 um² pair and 1.8u/18u loads the offset fell to 0.257 mV, but ready_error_mv read 3.09 at tt
on the extracted core, and VBG dipped 180 mV after KICK.
- Cause: the pair's gate and well capacitance sit on the tail, which then lags the folding sinks at
  wake-up. The cascode legs carry the whole sink current meanwhile, the long loads cannot, and the
  mirror node fell to 0.97 V. The OTA left KICK wound up. Shorter loads, a wider preset gate and a
  longer KICK each moved the miss to another corner (doc/attempts/ota_offset_sigma_mv.md).
- Fix: none yet. The 100u/5u pair and 1.8u/9u loads stay (0.392 mV), and ota_offset_sigma_mv stands
  in signoff/pending.

## Model 189 mV off at -40 °C and 3.0 V on the extracted core (model, fast_hot)
CI's model row read 189.2 mV at fast_hot: the circuit's point at -40 °C and 3.0 V gave VREF 1.008 V,
with VBG at 1.1998 V.
- Cause: the point's operating point. Newton, gmin stepping and source stepping failed there, and
  ngspice's transient fallback stopped before the output filter (Rf of 0.71-1.74 Mohm and Cf,
  2.9-8.3 us) had settled. Between wakes PRESET (the start-up's replica) and the nl sink below its
  crossover carry only leakage; a temperature continuation from 27 °C at 3.0 V lost its solution
  at -38 °C too. The schematic converges at the same point (0.52 mV).
- Fix: 1 Tohm from every node to ground in the model's static decks (`.option rshunt=1e12` over the
  sign-off's 1e13, 1.2 pA at VREF against uA in the core), and bench/model.py fails on a static
  deck that still needs the fallback. fast_hot then reads 0.52 mV (125 °C, 3.6 V) and 0.10 mV at
  -40 °C and 3.0 V (`signoff sim
  signoff/descurve.toml model --corner fast_hot`).

## Clocked transients at 15 to 29 minutes a run (wake, powerup, rewake, every corner)
CI's run at 757f669 spent 198 of its 400 CPU-minutes in the nine clocked transients, 25 to 29
minutes a wake with eight runs sharing the cores.
- Cause: the 10 MHz clock reached the sequencer through the CLK pin's sg13g2 cell and an adc_bridge,
  so each of a run's 400 clock edges was an analog event of the whole circuit, solved step by step
  through the cell's switching. The analog part itself changes only where KICK, FC and READY do. The
  extraction is not most of it: the wake on the schematic took 17 CPU-minutes, and 5 ns clock edges
  or a 100 ns step changed nothing.
- Fix: the clocked benches drive descurve_digital_clock, whose sequencer takes the clock as a
  digital node, from d_osc (bench/clock.spice). descurve keeps the CLK pin's cell and bridge, and
  bench clk_in counts the pin's clock at the sequencer (rows clk_kick_cycles, clk_wake_cycles).
  Side by side at tt, six runs at once, the wake took 117 CPU-seconds against 1029, powerup 123
  against 724 and rewake 169 against 1054 (doc/simulation_cost.md).

## Timestep too small at KICK with the clock's events alone (wake, powerup, rewake, fast_hot)
With d_osc straight into the sequencer and nothing else, wake, powerup and rewake stopped at
fast_hot 0.3 ns after the clock edge that raises KICK (timestep 2.5e-20 s, Newton failing at every
step that ngspice tried), and rewake at tt where its second wake's KICK falls. A step limit of 5 or
10 ns did not help at fast_hot.
- Cause: with no analog event at the clock edges, the solver meets the 0.1 ns KICK edge of the
  output bridge after steps of up to 20 ns. With the pin's clock, the clock's own edges had already
  cut the steps to a fraction of a nanosecond there. One breakpoint a cycle, 0.06 ns before the
  output, still failed at tt.
- Fix: a source in bench/clock.spice that drives nothing puts two breakpoints a cycle, at 25 and
  26 ns, around the clock edge at 25.76 ns. Every run at the three corners and the six crossings
  finishes. A clock from an analog source through a bridge finishes too, but a square wave costs
  45 % more CPU time (wake at tt, side by side), and the bridge takes the edge at the solver's next
  point after the crossing, up to 1.3 ns late (a sawtooth with two corners a cycle, rewake at tt).

## Extracted capacitors in every matrix (every bench on the extracted core)
- Cause: after the star-mesh transform Magic's netlist of the core held 4,559 capacitors, 3,116 of
  them couplings below 0.1 fF between signal nets (62 fF of 3,765). Each puts four entries into the
  matrix, which the DC benches factor too.
- Fix: layout/sim_netlist.py moves a coupling below 0.1 fF between two signal nets to VSS at both
  ends, which keeps each net's total. Capacitors to VDD stay, for the supply rejection. 1,444
  capacitors remain. The matrix's entries fall from 68,290 to 56,523 with fill-in, the wake's factor
  time at tt from 36 to 21 s, and tc at tt from 27.5 to 21.0 s side by side, with the same figures.
  The transients' figures move by up to 0.39 mV (vbg_peak_v at fast_hot, table in
  doc/simulation_cost.md).

## Temperature sweeps at 0.8 s a point (tc, every corner)
CI's tc runs cost 108 CPU-minutes over 93 runs.
- Cause: at tt on the extracted core, 9 s of the 27.5 s run is the first operating point, about 860
  Newton iterations of ngspice's gmin stepping. Each later temperature takes about 14 iterations
  and 0.5 s of model set-up: every rppd unit and MOS carries a model card of its own for mismatch,
  and the OSDI models set each one up again at each temperature (in perf, setup_model and
  setup_instance of r3_cmc and psp103, with pow, take about a third of the run).
- Tried: a nodeset on 37 of the circuit's main nodes from the solved point (gmin stepping still ran,
  866 iterations), Newton alone (no convergence in 1000 iterations, and NaN without gmin and source
  stepping), noopiter (7 % off one point) and gminfactor=100 (4 % more), and the sweep from 125 °C
  down (913 iterations against 1274, the same time).
- Fix: none in the sweep. The smaller matrix above takes tc at tt from 27.5 to 21.0 s. The gmin
  stepping and the bench's guard stay, since a trial point without gmin stepping fell to a wrong
  state (VREF 1.098 V at tt, review row S1). startup (20.5 s at tt, 839 points at the 200 ns step
  limit that the FC start-up at fast_cold needs) is left as it is.
