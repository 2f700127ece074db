# Simulation cost

The nine clocked transients (wake, powerup and rewake at three corners) took half of CI's CPU time
at commit 757f669. Their sequencer now takes its clock as a digital node, and the extracted core's
smallest coupling capacitors go to VSS. This note gives their cost and every figure that they print,
before and after, and CI's time. The figures before are those of CI's run of a clean clone at
757f669 on an idle 8-core machine (each run's log and folder times); the figures after are from CI's
run of a clean clone at b72ded5 (`bash .ci/run`, 8 cores, extracted core).

## Clock of the clocked benches

| | at 757f669 | now |
|---|---|---|
| top cell in the bench | descurve | descurve_digital_clock |
| source | pulse, 1 ns edges through 1 kohm | d_osc, rising at 25.76 ns and every 100 ns |
| path to the sequencer | the CLK pin's sg13g2_buf_1 and an adc_bridge | none |
| analog events a cycle | the cell's two switching edges | two breakpoints, at 25 and 26 ns |

The breakpoints come from a source in bench/clock.spice that drives nothing. Without them the KICK
edge stopped the run at fast_hot (doc/failures.md). The CLK pin's own path has the bench clk_in: the
pin's clock through the cell and bridge, counted at the sequencer. In the CI run KICK lasts 16.000
cycles and PD falling to READY 78.256-78.259 cycles at the three corners, and the cell passes the
edge in 0.10-0.30 ns.

## Cost

Each run's minutes in CI, from its run folder, with eight or more runs sharing the cores:

| bench | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| wake | 29.3 | 2.0 | 25.3 | 2.2 | 29.4 | 2.0 |
| powerup | 17.0 | 1.8 | 15.6 | 2.0 | 16.7 | 2.0 |
| rewake | 22.2 | 3.0 | 20.6 | 2.8 | 22.5 | 2.6 |

Every run takes at most a seventh of its time before. Side by side at tt, the benches of 757f669
and of this design run at once on one idle 8-core machine (`signoff sim signoff/descurve.toml BENCH
--corner tt` in two checkouts, six runs, user and system time of each):

| bench | before | after | ratio |
|---|---|---|---|
| wake | 1029 s | 117 s | 8.8 |
| powerup | 724 s | 123 s | 5.9 |
| rewake | 1054 s | 169 s | 6.2 |

A square clock through a bridge in place of d_osc costs 45 % more (wake at tt, side by side), and
the extracted capacitors moved to VSS take 40 % off the matrix's factor time (wake at tt, 36 s
against 21 s side by side).

## Figures before and after

The tolerances:
- Times, 1 ns: a hundredth of a clock cycle. The sequencer sees the same edge at 25.76 ns; a bridge
  that reads an analog clock takes it at the solver's next point, up to 1.3 ns late.
- VREF's errors (ready_error_mv, fc_error_mv, pd_vref_mv, ramp_vref_mv), 0.02 mV: 1 % of the 2 mV
  band that READY promises.
- Settled levels (vref_v, vref_final_v), 0.01 mV, and idd_active_ua, 0.01 uA: an operating point or
  a settled value that neither change touches, given to six digits before.
- Peaks before READY (vbg_peak_v, vref_peak_v), 0.5 mV: 2 % of vref_peak_v's 24 mV margin at
  fast_hot. Moving the couplings to VSS takes 0.39 mV off both peaks there.

Every figure lies within its tolerance. The largest moves are 0.15 ns (slow_cold), 0.009 mV on
ready_error_mv and fc_error_mv (slow_cold), 0.014 mV on ramp_vref_mv (tt) and 0.39 mV on the peaks
(fast_hot).

### wake

| figure | tolerance | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|---|
| wake_us | 1 ns | 7.82569 | 7.82568 | 7.82587 | 7.82572 | 7.82561 | 7.82566 |
| ready_error_mv | 0.02 mV | 0.119958 | 0.122442 | 0.445687 | 0.454434 | 0.117383 | 0.118206 |
| vref_v | 0.01 mV | 1.2002 | 1.2002 | 1.20486 | 1.20486 | 1.19403 | 1.19403 |
| idd_active_ua | 0.01 uA | 20.8929 | 20.8929 | 16.2516 | 16.2516 | 29.6614 | 29.6614 |
| vref_final_v | 0.01 mV | 1.20022 | 1.20022 | 1.20499 | 1.20499 | 1.19399 | 1.19399 |
| kick_start_us | 1 ns | 0.225692 | 0.22568 | 0.225862 | 0.225722 | 0.225609 | 0.225659 |
| kick_end_us | 1 ns | 1.8257 | 1.82569 | 1.82588 | 1.82573 | 1.82561 | 1.82566 |
| fc_start_us | 1 ns | 1.72567 | 1.72566 | 1.72584 | 1.7257 | 1.72559 | 1.72564 |
| fc_end_us | 1 ns | 7.02568 | 7.02567 | 7.02585 | 7.0257 | 7.02559 | 7.02564 |
| fc_error_mv | 0.02 mV | 0.0497287 | 0.04773 | 0.324421 | 0.333423 | 0.328542 | 0.329543 |
| vbg_peak_v | 0.5 mV | 1.2065 | 1.20654 | 1.21647 | 1.21657 | 1.23759 | 1.2372 |
| vref_peak_v | 0.5 mV | 1.20649 | 1.20653 | 1.21645 | 1.21656 | 1.236 | 1.23562 |

### powerup

| figure | tolerance | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|---|
| wake_us | 1 ns | 7.82569 | 7.82567 | 7.82586 | 7.82572 | 7.82561 | 7.82566 |
| ready_error_mv | 0.02 mV | 0.119406 | 0.121969 | 0.456029 | 0.464979 | 0.116577 | 0.117392 |
| vref_v | 0.01 mV | 1.20017 | 1.20017 | 1.20474 | 1.20473 | 1.19406 | 1.19406 |
| ramp_vref_mv | 0.02 mV | 1.57418 | 1.56015 | 1.89169 | 1.87791 | 1.23768 | 1.22716 |
| vref_final_v | 0.01 mV | 1.20022 | 1.20022 | 1.20499 | 1.20499 | 1.19399 | 1.19399 |

### rewake

| figure | tolerance | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|---|
| wake_us | 1 ns | 7.82569 | 7.82567 | 7.82586 | 7.82572 | 7.82561 | 7.82566 |
| ready_error_mv | 0.02 mV | 0.122577 | 0.124199 | 0.476923 | 0.482272 | 0.115462 | 0.116256 |
| vref_v | 0.01 mV | 1.20016 | 1.20016 | 1.2047 | 1.2047 | 1.19407 | 1.19407 |
| pd_vref_mv | 0.02 mV | 0.282432 | 0.282859 | 0.15588 | 0.156037 | 0.508858 | 0.509562 |
| vref_final_v | 0.01 mV | 1.20022 | 1.20022 | 1.20499 | 1.20499 | 1.19399 | 1.19399 |

At the six crossing corners of long/crossings.toml every wake, powerup and rewake run finishes
with the new clock and meets its rows: READY's error is 0.71 mV at worst (wake, ff_wcs) and VREF's
peak 1.227 V (fast_hot_low), as in doc/crossings.md (`signoff sim long/crossings.toml wake powerup
rewake --corner slow_hot,fast_cold,fast_hot_low,slow_cold_high,ss_bcs,ff_wcs --samples 0`, extracted
core, on the design of b72ded5).

## CI

| commit | real | user and system | the runs' order |
|---|---|---|---|
| 757f669 | 60 min 46 s | 400 CPU-minutes | powerup and rewake 35 minutes in, behind the mismatch samples |
| b72ded5 | 18 min 59 s | 135 CPU-minutes | wake at 1 minute, powerup at 3, rewake at 3.4 |

Both are clean clones on 8 cores. signoff starts runs in the order of the rows, the locked file's
first, so the project's rows in signoff/descurve.toml come in the order of their longest run. In
the run at b72ded5 the descurve configuration's rows took 17 minutes and its faults one, beside
signoff/core.toml. On 2 cores the same CPU time would take at least 68 minutes, inside CI's two
hours.

## Operating points

tc and startup were looked at too (doc/failures.md). An operating point on the extracted core
takes about 860 iterations of ngspice's gmin stepping, and a temperature step 0.5 s of the kit's
model set-up. Neither changed, and the guards stay. The smaller matrix takes tc at tt from 27.5 to
21.0 s, side by side, with the same figures.
