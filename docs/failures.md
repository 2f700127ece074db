# Design failures

Each failure met while bringing the first cut up, with its cause and the fix. Figures are from
schematic runs at the corner named.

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

## OTA dead for 4 us after the kick (whole-circuit wake, tt)
- Cause: the OTA's tail started before its folding sinks, so the folding nodes sat at a rail.
- Fix: the bias cell derives VBP from VBN, so the tail cannot run before the sinks.

## I_NL of 1.4 uA for 1.3 us out of power-down (nl, tt)
- Cause: the k*I_PTAT sink came up before the VBE replica loop.
- Fix: a cascode on that sink, biased from the replica's follower node, so no difference current
  flows until the replica is up.
