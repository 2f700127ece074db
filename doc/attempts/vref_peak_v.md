# Attempts on vref_peak_v at the 3.6 V cold crossings

vref_peak_v (VREF from PD falling to READY, at most 1.26 V) read 1.418 V at fast_cold and 1.368 V
at slow_cold_high with the resistor preset of VG, whose current is (VDD - VSG)/R. Each attempt below
was run on the extracted core with the wake bench of long/crossings.toml.

## Attempt 1: preset current mirrored from the bias cell's SU line (missed)

- Change: the replica's sink was an NMOS mirror of the bias cell's SU diode (155u/2u, degenerated
  by 2 kohm of rppd) with the replica at MP's own size. KICK's injection moved from SU to VBN, so
  that it no longer lifted the mirror's reference, and the injection while dead (XMSU) was halved.
- Run: `signoff sim long/crossings.toml wake --corner fast_cold` (extracted core, 632 s).

| corner | vref_peak_v | wake_us | ready_error_mv | vref_v |
|---|---|---|---|---|
| fast_cold | 1.320 V (missed) | 7.83 | 0.133 | 1.1980 |

slow_cold_high and tt were not run for this attempt.

- Why it missed: the start-up pushes current into SU for as long as the dead detector reads dead,
  and that lasts until MP's sense current passes its threshold, about 0.4 us into KICK. Through
  that time the mirror sank several times its final current, VBG passed 1.2 V with MP still above
  the core's current, and VREF peaked at 3.0 us, 0.8 us into KICK. The extracted core's dead
  detector releases later than the schematic's, which made the excess larger. Every reference
  taken from the bias cell shares the fault, since the bias cell is being started while the preset
  needs it. A trial outside the benches that stopped the SU injection once the bias cell ran (a
  second detector on SU) left SU about 20 mV short of its operating point at slow_cold for most of
  KICK, so the preset came too late instead.

## Attempt 2: delta-VBE cell in the start-up (met)

The preset current now comes from a delta-VBE cell of npn13G2 that the replica feeds back, described
in doc/failures.md. vref_peak_v is 1.201 V at fast_cold and 1.220 V at slow_cold_high (doc/crossings.md).
