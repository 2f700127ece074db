# Mismatch record

Longer fixed-seed mismatch runs than CI makes, on the extracted core with the other blocks as
schematics with wire loads. `make mismatch_long` ran them once (long/mismatch_long.sh: signoff sim
with `--samples 200` for VREF and long/mismatch.toml for the temperature sweep over 30 samples);
long/mismatch_stats.py reduced the sample folders. The design is the one of the commit that added
this file.

## VREF at 27 °C, tt

| samples | n | mean | sigma | extremes |
|---|---|---|---|---|
| 1-40 | 40 | 1202.7 mV | 10.89 mV | |
| 41-200 | 160 | 1201.2 mV | 9.46 mV | |
| 1-200 | 200 | 1201.5 mV | 9.75 mV | 1177.0-1235.7 mV |

The specification's limit is 12 mV over a fixed-seed run; CI's 40 samples are samples 1-40 here.
Every one of the 200 samples started (all lie in 1.0-1.4 V). The 40-sample estimate has about 11 %
of spread of its own at this sigma, so the first 40 reading 10.9 mV against 9.5 mV for the next 160
is within what 40 samples give.

## Temperature coefficient over mismatch, -40 to 125 °C at 3.3 V, untrimmed

| corner | n | mean | sigma | largest | above 60 ppm/°C |
|---|---|---|---|---|---|
| tt | 30 | 22.3 ppm/°C | 19.3 | 80.9 (sample 22) | 2 of 30 (samples 15, 22) |
| slow_cold | 30 | 33.1 ppm/°C | 24.1 | 98.6 (sample 22) | 4 of 30 (samples 9, 14, 15, 22) |

Untrimmed, 2 of 30 samples at tt and 4 of 30 at slow_cold exceed 60 ppm/°C. The specification
holds the temperature coefficient at the process corners (tc_ppm, 22.6 ppm/°C worst, met), not over
mismatch, and production trim of VREF is its next step. The spread is set by the emitter array: each
npn13G2 instance draws its own 10 % area error, which leaves about 2.7 % in the Q2/Q1 area ratio of
one tile against eight, a PTAT error of VT·ln(1.027) that the core's gain of 8.7 turns into about
17 ppm/°C of sigma. A trim of the PTAT gain (R3 or Rinj in units) would remove it.
