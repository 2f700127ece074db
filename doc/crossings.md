# Crossing corners

Each block's shortest bench, and the whole-circuit rows that the first cut's review ran, at the six
crossings that the specification's ranges allow, once, outside CI. The core is the extracted one and
the other blocks are schematics with wire loads, as in CI. The configuration is long/crossings.toml
(signoff/descurve.toml with these corners added), run by `make crossings` (long/crossings.sh):

```
signoff sim long/crossings.toml bias_dc ota_ac kuijk_dc nl_dc ls_tran startup tc wake psrr loop pd \
  --corner slow_hot,fast_cold,fast_hot_low,slow_cold_high,ss_bcs,ff_wcs --samples 0
```

| corner | process | passives and bipolars | VDD | VDDD | temperature |
|---|---|---|---|---|---|
| slow_hot | ss | wcs | 3.0 V | 1.08 V | 125 °C |
| fast_cold | ff | bcs | 3.6 V | 1.32 V | -40 °C |
| fast_hot_low | ff | bcs | 3.0 V | 1.08 V | 125 °C |
| slow_cold_high | ss | wcs | 3.6 V | 1.32 V | -40 °C |
| ss_bcs | ss | bcs | 3.0 V | 1.08 V | -40 °C |
| ff_wcs | ff | wcs | 3.6 V | 1.32 V | 125 °C |

The tc deck sweeps temperature itself and its rows set VDD to 3.3 V (`at`), and the pd rows set
their own temperatures, so those benches ignore a corner's temperature and supply (and pd its
temperature). Only the passive crossings (ss_bcs, ff_wcs) therefore move the TC; the other four
repeat a locked corner's process and passives. The block benches (bias_dc, ota_ac, kuijk_dc, nl_dc,
ls_tran) run on the leaf schematics.

Three wake runs (fast_cold, slow_cold_high, ff_wcs) did not finish within the bench's 30 minutes in
the first run, with the machine shared, and one start-up run (fast_cold with FC high) stopped on a
timestep too small. The wake bench then got an hour, the start-up bench a maximum step of 200 ns
(doc/failures.md), and those cases ran again with the same command narrowed to them; their figures
are the rerun's.

## Whole circuit

| corner | tc_ppm | bow, mV | I_NL at 125 °C, nA | wake_us | ready_error_mv | vref_v | vref_peak_v | psrr_db | pm_deg (FC high, low) |
|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 22.6 | 4.51 | 701 | 7.83 | 0.431 | 1.2105 | 1.2110 | 69.0 | 72.8, 86.9 |
| fast_cold | 9.36 | 1.85 | 872 | 7.83 | 0.179 | 1.1980 | 1.2008 | 74.2 | 61.2, 81.0 |
| fast_hot_low | 9.36 | 1.85 | 872 | 7.83 | 0.046 | 1.1965 | 1.2127 | 71.4 | 71.3, 85.8 |
| slow_cold_high | 22.6 | 4.51 | 701 | 7.83 | 0.339 | 1.2058 | 1.2204 | 89.4 | 63.8, 82.8 |
| ss_bcs | 9.21 | 1.82 | 865 | 7.83 | 0.094 | 1.1980 | 1.2067 | 73.5 | 63.3, 81.7 |
| ff_wcs | 22.4 | 4.46 | 705 | 7.83 | 0.341 | 1.2105 | 1.2121 | 66.4 | 71.3, 86.8 |

| corner | startup vref_v | startup vref_v, FC high | idd_pd_na at -40, 27, 125 °C | pd_vref_mv, worst | pd_bias_rail_mv, worst |
|---|---|---|---|---|---|
| slow_hot | 1.2104 | 1.2104 | 0.21, 0.24, 2.82 | 0.0027 | 0.00007 |
| fast_cold | 1.1980 | 1.1980 | 0.27, 0.36, 7.67 | 0.0058 | 0.00025 |
| fast_hot_low | 1.1965 | 1.1965 | 0.21, 0.27, 6.42 | 0.0052 | 0.00026 |
| slow_cold_high | 1.2057 | 1.2059 | 0.24, 0.26, 3.24 | 0.0027 | 0.00007 |
| ss_bcs | 1.1980 | 1.1980 | 0.21, 0.24, 2.82 | 0.0026 | 0.00007 |
| ff_wcs | 1.2104 | 1.2104 | 0.27, 0.37, 7.67 | 0.0058 | 0.00025 |

The first run missed one row in two cases: vref_peak_v, VREF from PD falling to READY, reached
1.418 V at fast_cold and 1.368 V at slow_cold_high, against 1.26 V, both at 3.6 V and -40 °C. The
VG preset then set its current as (VDD - VSG)/R, so at 3.6 V it ran about a third above its 3.0 V
value, while the core's own current is PTAT and lowest when cold; the Kuijk core turned the excess
into VBG during KICK. The preset current now comes from a delta-VBE cell that is PTAT over rppd
like the core's current and does not follow VDD (doc/failures.md, doc/attempts/vref_peak_v.md).

After that change the wake bench alone was run again at all six crossings, and the table's wake
figures (wake_us, ready_error_mv, vref_v, vref_peak_v) are from those reruns:

```
signoff sim long/crossings.toml wake --corner fast_cold
signoff sim long/crossings.toml wake --corner slow_cold_high
signoff sim long/crossings.toml wake --corner ss_bcs
signoff sim long/crossings.toml wake --corner slow_hot,fast_hot_low,ff_wcs --samples 0
```

vref_peak_v is now 1.201 V at fast_cold, 1.220 V at slow_cold_high, 1.207 V at ss_bcs, 1.211 V at
slow_hot, 1.213 V at fast_hot_low and 1.212 V at ff_wcs. Every other column is from the first run,
with the resistor preset, and was not run again; KICK stays low in the other benches, so the
preset cell is off in them. With these figures every row's limit holds at every crossing.

The stretch and typical-only rows (tc_typ_ppm 15 ppm/°C, bow_typ_mv 2 mV) are set at tt alone, so
the 22.6 ppm/°C and 4.5 mV at the wcs crossings are not misses of theirs. The thinnest margin
left is the phase margin at fast_cold (61.2°). PSRR is 66 dB or more on the extracted core (the
README says why it exceeds the schematic's).

## Blocks

| corner | bias: branch, supply, settle | OTA: A0, unity gain, margin, offset | Kuijk alone: TC, bow | nl: I_NL at 125 °C, crossover, self-loop | level shifters: PD rise, fall |
|---|---|---|---|---|---|
| slow_hot | 0.61 uA, 3.37 uA, 1.58 us | 112.7 dB, 412 kHz, 80.7°, -0.6 uV | 14.1 ppm/°C, 2.82 mV | 606 nA, 40.4 °C, 0.151 | 1.78 ns, 5.41 ns |
| fast_cold | 0.53 uA, 2.91 uA, 1.32 us | 113.5 dB, 707 kHz, 76.8°, -1.2 uV | 18.6 ppm/°C, 3.67 mV | 766 nA, 37.3 °C, 0.149 | 0.70 ns, 2.23 ns |
| fast_hot_low | 0.78 uA, 4.26 uA, 1.42 us | 110.0 dB, 620 kHz, 77.4°, -1.0 uV | 18.6 ppm/°C, 3.67 mV | 769 nA, 36.9 °C, 0.149 | 1.19 ns, 4.41 ns |
| slow_cold_high | 0.41 uA, 2.27 uA, 1.50 us | 117.0 dB, 468 kHz, 80.3°, -0.4 uV | 14.1 ppm/°C, 2.82 mV | 603 nA, 40.9 °C, 0.151 | 1.07 ns, 2.73 ns |
| ss_bcs | 0.53 uA, 2.90 uA, 1.36 us | 120.8 dB, 684 kHz, 77.5°, -0.2 uV | 18.6 ppm/°C, 3.67 mV | 765 nA, 36.8 °C, 0.148 | 1.38 ns, 3.43 ns |
| ff_wcs | 0.61 uA, 3.36 uA, 1.58 us | 103.1 dB, 428 kHz, 80.2°, -5.4 uV | 14.1 ppm/°C, 2.82 mV | 605 nA, 40.9 °C, 0.151 | 0.94 ns, 3.57 ns |

The Kuijk bench forces VBG and balances the core with MP off, so its TC is the uncorrected core's
own; the OTA bench's offset is the systematic one (no mismatch). No block stopped working at a
crossing.

## Supply rejection on three netlists

psrr at 10 kHz at the three corners and the six crossings, on the schematic, on the extracted core
and on the extracted core without Magic's VDD-VA and VDD-VB capacitors (long/drop_caps.py writes
that copy, which lacks 1.11 fF and 0.19 fF). `make psrr_variants` (long/psrr_variants.sh) runs the
psrr bench of long/crossings.toml three times, the third with `-D core_extracted=` pointing at the
copy, and prints the table. This is the run at commit 58b87b9 (1.5 minutes on 2 cores):

```
make psrr_variants
```

| corner | schematic | extracted | extracted, no VDD-VA, VDD-VB | schematic - extracted |
|---|---|---|---|---|
| tt | 70.1 | 65.9 | 66.0 | 4.1 |
| slow_cold | 70.6 | 65.7 | 65.8 | 4.9 |
| fast_hot | 66.9 | 64.3 | 64.4 | 2.5 |
| slow_hot | 66.7 | 63.3 | 63.3 | 3.4 |
| fast_cold | 71.9 | 67.7 | 67.7 | 4.2 |
| fast_hot_low | 66.8 | 64.1 | 64.2 | 2.6 |
| slow_cold_high | 71.3 | 66.1 | 66.2 | 5.2 |
| ss_bcs | 71.5 | 67.2 | 67.3 | 4.3 |
| ff_wcs | 65.7 | 62.9 | 62.9 | 2.8 |
| least | 65.7 | 62.9 | 62.9 | 5.2 largest |

Figures in dB. The extracted core is 2.5-5.2 dB below the schematic. The difference is what remains
of VG's capacitance to nodes that do not follow VDD in the layout (VG_OTA to VSS 4.0 fF, VG to VSS
1.2 fF, VG to VBG 1.1 fF, VG to IMP 0.8 fF). The whole-circuit table above, from the first crossing
run, predates this change. Its psrr column (66.4-89.4 dB) came from a cancellation between two terms
of about 45 dB each (doc/failures.md). After the change we ran at the six crossings, extracted core:

```
signoff sim long/crossings.toml loop startup pd --corner slow_hot,fast_cold,fast_hot_low,slow_cold_high,ss_bcs,ff_wcs --samples 0
```

The phase margin is 65.5° or more (slow_cold_high with FC high), and startup, startup with FC high
and pd are met at all six. The wake bench, run again at the two 3.6 V cold crossings, gives
vref_peak_v 1.220 V (slow_cold_high) and 1.204 V (fast_cold), wake_us 7.83 us and ready_error_mv
0.39 and 0.21 mV:

```
signoff sim long/crossings.toml wake --corner slow_cold_high
signoff sim long/crossings.toml wake --corner fast_cold
```

tc, tc_nonl, ls_tran, the block benches and the wake at the other four crossings were not run again.
