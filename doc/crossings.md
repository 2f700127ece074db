# Crossing corners

Each block's shortest bench, and the whole-circuit rows that the first cut's review ran, at the six
crossings that the specification's ranges allow, once, outside CI. The core is the extracted one and
the other blocks are schematics with wire loads, as in CI. The configuration is long/crossings.toml
(signoff/descurve.toml with these corners added), run by `make crossings` (long/crossings.sh):

```
signoff sim long/crossings.toml bias_dc ota_ac kuijk_dc nl_dc ls_tran startup tc wake psrr loop pd \
  --corner slow_hot,fast_cold,fast_hot_low,slow_cold_high,ss_bcs,ff_wcs --samples 0 -j 4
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

The tables below are from the design of commit 68e4535 (32-device emitter tiles, the supply
rejection change), in three runs of that configuration. Every bench but wake and psrr, at commit
4d22abf (16 minutes on 4 cores):

```
signoff sim long/crossings.toml bias_dc ota_ac kuijk_dc nl_dc ls_tran startup tc loop pd \
  --corner slow_hot,fast_cold,fast_hot_low,slow_cold_high,ss_bcs,ff_wcs --samples 0 -j 4
```

the wake bench at the nine corners, on the circuits of 68e4535:

```
signoff sim long/crossings.toml wake --corner tt,slow_cold,fast_hot,slow_hot,fast_cold,fast_hot_low,slow_cold_high,ss_bcs,ff_wcs --samples 0
```

and psrr from `make psrr_variants` (below). The wake runs take about 10 minutes each on the extracted
core, which is why they ran apart.

## Whole circuit

| corner | tc_ppm | bow, mV | I_NL at 125 °C, nA | wake_us | ready_error_mv | vref_v | vref_peak_v | psrr_db, extracted | pm_deg (FC high, low) |
|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 15.5 | 3.08 | 688 | 7.83 | 0.145 | 1.2081 | 1.2080 | 62.9 | 74.0, 87.1 |
| fast_cold | 16.4 | 3.23 | 856 | 7.83 | 0.209 | 1.1970 | 1.2032 | 67.3 | 67.7, 83.3 |
| fast_hot_low | 16.4 | 3.23 | 856 | 7.83 | 0.052 | 1.1940 | 1.2271 | 63.8 | 76.3, 86.4 |
| slow_cold_high | 15.5 | 3.08 | 688 | 7.83 | 0.503 | 1.2048 | 1.2206 | 65.8 | 64.9, 83.3 |
| ss_bcs | 16.3 | 3.22 | 849 | 7.83 | 0.187 | 1.1970 | 1.2041 | 66.8 | 68.3, 83.4 |
| ff_wcs | 15.3 | 3.05 | 692 | 7.83 | 0.708 | 1.2082 | 1.2099 | 62.5 | 73.7, 87.0 |

| corner | startup vref_v | startup vref_v, FC high | idd_pd_na at -40, 27, 125 °C | pd_vref_mv, worst | pd_bias_rail_mv, worst |
|---|---|---|---|---|---|
| slow_hot | 1.2081 | 1.2081 | 0.15, 0.15, 0.94 | 0.0913 | 0.00010 |
| fast_cold | 1.1970 | 1.1970 | 0.23, 0.36, 5.57 | 0.0654 | 0.00034 |
| fast_hot_low | 1.1940 | 1.1940 | 0.16, 0.22, 4.50 | 0.0750 | 0.00026 |
| slow_cold_high | 1.2048 | 1.2050 | 0.17, 0.18, 1.08 | 0.0814 | 0.00011 |
| ss_bcs | 1.1970 | 1.1970 | 0.15, 0.15, 0.94 | 0.0909 | 0.00010 |
| ff_wcs | 1.2081 | 1.2081 | 0.23, 0.36, 5.57 | 0.0655 | 0.00034 |

Every row's limit holds at every crossing. The stretch and typical-only rows (tc_typ_ppm 15 ppm/°C,
bow_typ_mv 2 mV) are set at tt alone, so the 15.3-16.4 ppm/°C and 3.0-3.2 mV here are not misses of
theirs; the run prints them as missed because a `--corner` run holds every row at every corner
named, and so exits 1. The thinnest margins are the phase margin at slow_cold_high with FC high
(64.9°) and psrr at ff_wcs (62.5 dB). The wake's largest READY error is 0.71 mV (ff_wcs) and the
largest VREF peak before READY 1.227 V (fast_hot_low); at fast_hot, a locked corner, the peak is
1.236 V.

## Blocks

| corner | bias: branch, supply, settle | OTA: A0, unity gain, margin, offset | Kuijk alone: TC, bow | nl: I_NL at 125 °C, crossover, self-loop | level shifters: PD rise, fall |
|---|---|---|---|---|---|
| slow_hot | 0.61 uA, 4.28 uA, 1.74 us | 109.4 dB, 359 kHz, 83.3°, -0.4 uV | 8.3 ppm/°C, 1.64 mV | 606 nA, 40.4 °C, 0.151 | 1.78 ns, 5.41 ns |
| fast_cold | 0.53 uA, 3.71 uA, 1.44 us | 111.5 dB, 485 kHz, 82.7°, -0.9 uV | 24.9 ppm/°C, 4.92 mV | 766 nA, 37.3 °C, 0.149 | 0.70 ns, 2.23 ns |
| fast_hot_low | 0.78 uA, 5.43 uA, 1.56 us | 104.9 dB, 414 kHz, 83.0°, -1.0 uV | 24.9 ppm/°C, 4.92 mV | 769 nA, 36.9 °C, 0.149 | 1.19 ns, 4.41 ns |
| slow_cold_high | 0.41 uA, 2.89 uA, 1.64 us | 114.7 dB, 419 kHz, 83.0°, -0.3 uV | 8.3 ppm/°C, 1.64 mV | 603 nA, 40.9 °C, 0.151 | 1.07 ns, 2.73 ns |
| ss_bcs | 0.53 uA, 3.70 uA, 1.48 us | 117.9 dB, 507 kHz, 82.4°, -0.1 uV | 24.9 ppm/°C, 4.92 mV | 765 nA, 36.8 °C, 0.148 | 1.38 ns, 3.43 ns |
| ff_wcs | 0.61 uA, 4.28 uA, 1.72 us | 100.3 dB, 342 kHz, 83.6°, -4.0 uV | 8.3 ppm/°C, 1.64 mV | 605 nA, 40.9 °C, 0.151 | 0.94 ns, 3.56 ns |

The Kuijk bench forces VBG and balances the core with MP off, so its TC is the uncorrected core's
own; the OTA bench's offset is the systematic one (no mismatch). No block stopped working at a
crossing.

## History

The first crossing run, on the first cut, missed vref_peak_v at the 3.6 V cold crossings (1.418 V at
fast_cold, 1.368 V at slow_cold_high): the VG preset's current then followed VDD. It now comes from a
delta-VBE cell (doc/failures.md, doc/attempts/vref_peak_v.md). Its psrr column (66.4-89.4 dB) came
from a cancellation between two terms of about 45 dB each, since removed by design (doc/failures.md).
Three wake runs did not finish in the bench's first 30 minutes and one start-up run stopped on a
timestep too small; the wake bench got an hour and the start-up bench a maximum step of 200 ns.

## Supply rejection on three netlists

psrr at 10 kHz at the three corners and the six crossings, on the schematic, on the extracted core
and on the extracted core without Magic's VDD-VA and VDD-VB capacitors (long/drop_caps.py writes
that copy, which lacks 1.11 fF and 0.19 fF). `make psrr_variants` (long/psrr_variants.sh) runs the
psrr bench of long/crossings.toml three times, the third with `-D core_extracted=` pointing at the
copy, and prints the table. This is the run at commit 68e4535 (2.4 minutes
on 2 cores):

```
make psrr_variants
```

| corner | schematic | extracted | extracted, no VDD-VA, VDD-VB | schematic - extracted |
|---|---|---|---|---|
| tt | 69.8 | 65.5 | 65.6 | 4.3 |
| slow_cold | 70.4 | 65.4 | 65.4 | 5.0 |
| fast_hot | 66.6 | 63.9 | 64.0 | 2.6 |
| slow_hot | 66.4 | 62.9 | 62.9 | 3.5 |
| fast_cold | 71.7 | 67.3 | 67.3 | 4.4 |
| fast_hot_low | 66.5 | 63.8 | 63.8 | 2.8 |
| slow_cold_high | 71.1 | 65.8 | 65.8 | 5.3 |
| ss_bcs | 71.3 | 66.8 | 66.9 | 4.4 |
| ff_wcs | 65.5 | 62.5 | 62.6 | 2.9 |
| least | 65.5 | 62.5 | 62.6 | 5.3 largest |

Figures in dB. The extracted core is 2.6-5.3 dB below the schematic. The difference is what remains
of VG's capacitance to nodes that do not follow VDD in the layout (in the extraction at 58b87b9:
VG_OTA to VSS 4.0 fF, VG to VSS 1.2 fF, VG to VBG 1.1 fF, VG to IMP 0.8 fF).
