# Mismatch record

Fixed-seed mismatch runs longer than CI's, outside CI. The core is the extracted one and the other
blocks are schematics with wire loads, except in the breakdown by device group, which runs on the
schematics. Every figure names its command; the circuits are those of commit 68e4535 unless a
section names another.

## VREF and TC over 200 samples

`make mismatch_long` (long/mismatch_long.sh) at commit 4d22abf:

```
signoff sim signoff/descurve.toml mismatch tc --corner tt,slow_cold,fast_hot --samples 200 -j 4
```

then long/mismatch_stats.py on the sample folders; 78 minutes on 4 cores.
The mismatch bench takes VREF at the corner's own temperature (27, -40 and 125 °C); the tc
bench sweeps -40 to 125 °C at 3.3 V.

| corner | VREF mean | VREF sigma | VREF range | TC mean | TC sigma | TC worst (sample) | above 60 ppm/°C |
|---|---|---|---|---|---|---|---|
| tt | 1199.7 mV | 6.86 mV | 1179.8-1216.6 mV | 14.0 ppm/°C | 8.98 | 56.7 (171) | 0 of 200 |
| slow_cold | 1204.5 mV | 6.05 mV | 1188.6-1220.3 mV | 18.5 ppm/°C | 11.0 | 56.6 (149) | 0 of 200 |
| fast_hot | 1193.4 mV | 8.27 mV | 1167.3-1211.8 mV | 19.3 ppm/°C | 12.4 | 69.1 (171) | 1 of 200 (171) |

Samples 1-30, the 30 of CI's tc_mc_ppm row: worst 36.3 (tt), 44.8 (slow_cold) and 48.3 ppm/°C
(fast_hot), none above 60. Samples 1-40, CI's vref_sigma_mv: 6.19, 5.44 and 7.49 mV.

Before the changes below (extracted core at commit 4c459d5, 100 samples a corner): TC above 60
ppm/°C in 2 (tt), 6 (slow_cold) and 5 (fast_hot) samples, worst 98.7, mean 20-28 and sigma
15-18.5 ppm/°C; VREF sigma 9.75 mV at tt over 200 samples (commit 40d70bd).

Sample 171 at fast_hot, the one above 60 ppm/°C, is also the worst at tt (56.7): its slope error is
the sample's own, and the fast_hot corner's own slope adds to it. With 4 of 600 sweeps above 55 ppm/°C,
the untrimmed TC still has no 4-sigma margin to 60; the production trim, which nulls the PTAT part
of each sample's error at 27 °C, is the next step.

## Design changes from the breakdown

The breakdown below (design of commit 32bd2df) put half the VREF variance and 60 % of the slope's in
the emitter array, 37 % of the VREF variance in the OTA, and 4 % in the resistors.

| change | from | to | why |
|---|---|---|---|
| emitter tile | 16 npn13G2 | 32 (8 × 4), Q1 one tile, Q2 eight | the kit draws one 10 % area error an instance, so only the count helps: Q2/Q1 ratio sigma 2.65 % to 1.87 % |
| R1 = R2, R4 = R5 | 50, 337 units | 52, 346 units | half the current density moves VBE1 18 mV down; the flat VREF back at 1.200 V |
| OTA offset | 0.41 mV (commit 4c459d5) | 0.392 mV | larger pairs missed the wake rows (doc/attempts/ota_offset_sigma_mv.md); ota_offset_sigma_mv stands pending |
| room beside R3 | none | 136 dummy units in the resistor array's middle row | the trim's fine ladder |

## Breakdown by device group on the final design, schematic

`make mismatch_groups` at commit 4d22abf, as described in the next section (110 minutes on 2 cores):

| group | corner | n | VREF mean (mV) | VREF sigma (mV) | TC mean (ppm/°C) | TC sigma | TC max | above 60 | sigma of vhot - vcold (mV) |
|---|---|---|---|---|---|---|---|---|---|
| all | tt | 30 | 1198.1 | 8.28 | 16.9 | 12.5 | 49.4 (13) | 0 of 30 | 3.24 |
| all | slow_cold | 30 | 1204.5 | 8.33 | 15.5 | 9.0 | 38.9 (10) | 0 of 30 | 3.24 |
| array | tt | 30 | 1200.5 | 5.23 | 12.9 | 10.0 | 42.1 (24) | 0 of 30 | 3.07 |
| array | slow_cold | 30 | 1206.9 | 5.23 | 20.4 | 9.5 | 41.3 (18) | 0 of 30 | 3.07 |
| nl | tt | 30 | 1200.1 | 0.00 | 7.3 | 0.3 | 7.8 (10) | 0 of 30 | 0.06 |
| nl | slow_cold | 30 | 1206.5 | 0.00 | 15.2 | 0.3 | 15.8 (3) | 0 of 30 | 0.06 |
| ota | tt | 30 | 1199.9 | 5.39 | 7.6 | 2.6 | 13.4 (5) | 0 of 30 | 0.75 |
| ota | slow_cold | 30 | 1206.3 | 5.43 | 15.1 | 3.7 | 22.9 (25) | 0 of 30 | 0.75 |
| mp | tt | 30 | 1200.1 | 0.00 | 7.3 | 0.3 | 7.9 (20) | 0 of 30 | 0.05 |
| mp | slow_cold | 30 | 1206.5 | 0.00 | 15.2 | 0.3 | 15.6 (24) | 0 of 30 | 0.05 |
| resistors | tt | 30 | 1200.0 | 1.17 | 7.9 | 2.4 | 13.7 (9) | 0 of 30 | 0.71 |
| resistors | slow_cold | 30 | 1206.4 | 1.18 | 14.6 | 3.5 | 23.2 (12) | 0 of 30 | 0.71 |
| bias | tt | 30 | 1200.1 | 0.00 | 7.3 | 0.0 | 7.3 (29) | 0 of 30 | 0.00 |
| bias | slow_cold | 30 | 1206.5 | 0.00 | 15.2 | 0.0 | 15.2 (21) | 0 of 30 | 0.00 |
| rest | tt | 30 | 1200.1 | 0.00 | 7.3 | 0.0 | 7.3 (27) | 0 of 30 | 0.00 |
| rest | slow_cold | 30 | 1206.5 | 0.00 | 15.2 | 0.0 | 15.2 (29) | 0 of 30 | 0.00 |

| group | VREF sigma, before (32bd2df) | after | vhot - vcold sigma, before | after |
|---|---|---|---|---|
| all | 8.68 mV | 8.28 mV | 4.75 mV | 3.24 mV |
| array | 6.27 mV | 5.23 mV | 3.69 mV | 3.07 mV |
| ota | 5.30 mV | 5.39 mV | 0.56 mV | 0.75 mV |
| resistors | 1.66 mV | 1.17 mV | 0.90 mV | 0.71 mV |

Figures at tt (slow_cold within 0.1 mV). The array's 32-device tiles took its share of the VREF
sigma from 6.3 to 5.2 mV and the slope's (vhot - vcold) from 3.7 to 3.1 mV, and the whole slope
sigma fell from 4.75 to 3.24 mV: TC sigma 12.5 and 9.0 ppm/°C at tt and slow_cold against 14.2 and
17.5, none of the 30 samples above 60 ppm/°C (2 before, at slow_cold). The array now carries 90 %
of the slope variance and the OTA 40 % of VREF's; the OTA's offset is the next step
(ota_offset_sigma_mv, pending). As before, a group's samples are not the chips of the all-on run,
so only the variances compare, and the folded TC does not add (111 % for the array at slow_cold).

## VREF and TC sigma by device group, schematic, design of commit 32bd2df

`make mismatch_groups` (long/mismatch_groups.sh with long/mismatch_groups.py) made this table once,
on the schematics (`--schematic`), seeds 1-30, at tt and slow_cold, for the design of commit
32bd2df. For each group the script copies ip/, bench/ and signoff/ into build/mismatch_groups/GROUP/,
appends mm_ok=0 to every kit device line of the copied ip/*.spice outside the group (the kit's switch
that turns an instance's mismatch draw off; nothing else on the line moves), and runs
`signoff sim signoff/descurve.toml tc mismatch --schematic --samples 30 --corner tt,slow_cold
--at vdd=3.3 --at temp=27 -j 2` in the copy: tc at 3.3 V as the tc rows, and VREF at 27 °C at
slow_cold too (ss devices, wcs passives, 3.3 V, 27 °C), since the corner's own -40 °C would
otherwise hold for the mismatch bench's operating point.

| group | kit device lines with mismatch on | what |
|---|---|---|
| array | 16 (the tile, so 144 instances) | Q1 and Q2 tiles of ip/kuijk.spice |
| nl | 46 | every device of ip/nl.spice |
| ota | 18 | every device of ip/ota.spice |
| mp | 6 | XMP1-4, XMPT, XMSN |
| resistors | 395 | the chains of ip/resistor_units.spice (R1-R5, Rinj) and Rf |
| bias | 24 | every device of ip/bias.spice |
| rest | 95 | start-up, ctrl, Cf |
| all | 600 | every group on |

Each kit device must fall in exactly one group, or the rewrite stops, and so does a line that already
carries mm_ok or an unknown device. The standard cells in ctrl (sg13g2_*, sg13_lv inside) are the
kit's own netlists, so mm_ok cannot reach them, and they keep their mismatch in every group.

Checks, made before the table:
- Every group off (mm_ok=0 on all 600 lines, 3 samples) gives one VREF a corner: the samples differ by
  at most 8 nV, the standard cells' draws. With the sg13_lv and the resistor libraries set to their
  nominal sections, that deck gives 1201.9885772 mV at tt, the nominal VREF to eleven digits:
  sg13_hv, npn13G2 and cap_cmim with mm_ok=0 are their nominal models exactly.
- The kit's rppd, rhigh and rsil draw their mismatch factors as gauss(1, 1, ·), a normal of mean 1
  (one standard deviation), not 0, so mm_ok=0 holds a resistor at that mean (+1σ of its own size,
  0.27 % for one core unit), not at the nominal library's value. VREF with every group off is
  0.084 mV under the nominal run at tt, and TC 0.21 ppm/°C (tt) and 0.27 ppm/°C (slow_cold) under
  it. Every group and every sample has the same centre, so the breakdown is not moved by it.
- The rewrite leaves the nominal operating point alone: the nominal tc run of every copy prints the
  same figures as the copy with every group on (the reduction checks it), and the nominal VREF of
  the rewritten netlist equals the original's to eleven digits.

| group | corner | n | VREF mean (mV) | VREF sigma (mV) | TC mean (ppm/°C) | TC sigma | TC max (sample) | above 60 | sigma of vhot - vcold (mV) |
|---|---|---|---|---|---|---|---|---|---|
| all | tt | 30 | 1201.1 | 8.68 | 19.2 | 14.2 | 57.0 (25) | 0 of 30 | 4.75 |
| all | slow_cold | 30 | 1207.5 | 8.69 | 24.8 | 17.5 | 74.9 (25) | 2 of 30 (8, 25) | 4.75 |
| array | tt | 30 | 1202.7 | 6.27 | 16.0 | 11.2 | 43.1 (18) | 0 of 30 | 3.69 |
| array | slow_cold | 30 | 1209.1 | 6.28 | 28.1 | 12.1 | 61.2 (18) | 1 of 30 | 3.69 |
| nl | tt | 30 | 1201.9 | 0.00 | 5.2 | 0.3 | 5.8 (15) | 0 of 30 | 0.06 |
| nl | slow_cold | 30 | 1208.3 | 0.00 | 22.3 | 0.3 | 23.0 (3) | 0 of 30 | 0.06 |
| ota | tt | 30 | 1201.7 | 5.30 | 5.6 | 1.5 | 9.7 (25) | 0 of 30 | 0.56 |
| ota | slow_cold | 30 | 1208.0 | 5.34 | 22.2 | 2.8 | 28.1 (25) | 0 of 30 | 0.56 |
| mp | tt | 30 | 1201.9 | 0.00 | 5.2 | 0.2 | 5.7 (24) | 0 of 30 | 0.05 |
| mp | slow_cold | 30 | 1208.3 | 0.00 | 22.3 | 0.3 | 22.8 (24) | 0 of 30 | 0.05 |
| resistors | tt | 30 | 1202.5 | 1.66 | 7.2 | 2.4 | 13.1 (24) | 0 of 30 | 0.90 |
| resistors | slow_cold | 30 | 1208.9 | 1.67 | 23.8 | 4.5 | 31.6 (24) | 0 of 30 | 0.91 |
| bias | tt | 30 | 1201.9 | 0.00 | 5.2 | 0.0 | 5.2 | 0 of 30 | 0.00 |
| bias | slow_cold | 30 | 1208.3 | 0.00 | 22.3 | 0.0 | 22.3 | 0 of 30 | 0.00 |
| rest | tt | 30 | 1201.9 | 0.00 | 5.2 | 0.0 | 5.2 | 0 of 30 | 0.00 |
| rest | slow_cold | 30 | 1208.3 | 0.00 | 22.3 | 0.0 | 22.3 | 0 of 30 | 0.00 |

Each group's variance as a share of the variance with every group on:

| group | VREF tt | VREF slow_cold | vhot - vcold (both) | TC tt | TC slow_cold |
|---|---|---|---|---|---|
| array | 52 % | 52 % | 60 % | 63 % | 48 % |
| ota | 37 % | 38 % | 1 % | 1 % | 3 % |
| resistors | 4 % | 4 % | 4 % | 3 % | 7 % |
| nl, mp, bias, rest | 0 % | 0 % | 0 % | 0 % | 0 % |
| sum of the groups | 93 % (8.38 mV against 8.68) | 94 % | 65-66 % (3.84 mV against 4.75) | 67 % | 57 % |

The kit draws again after each instance with mm_ok=0 (it takes no random number for it), so a
group's samples are not the same chips as the samples with every group on; only the variances
compare. A variance from 30 samples carries about 26 % of its own, so the sums of 93 % for VREF and
65 % for the slope are within what two such sets give. The TC sigmas do not add: the box TC is about
|slope error + own bow|, a folded figure, so vhot - vcold is the linear measure of the slope. Its
sigma with every group on, 4.75 mV, is 24 ppm/°C of slope, and |N(0, 24)| has a mean of 19 and a
sigma of 14.5 ppm/°C, which is the tt row (19.2 and 14.2).

Reading:
- VREF at 27 °C: the emitter array (6.3 mV, half the variance) and the OTA (5.3 mV, 37 %), then the
  resistors (1.7 mV, 4 %). The curvature generator adds nothing at 27 °C (it sinks no current below
  its crossover), MP's copies are in parallel or feed nl and the start-up sense, and the bias cell
  sets currents only.
- TC and slope: the array (60 % of the slope variance; 11-12 ppm/°C of TC sigma alone, and one sample
  above 60 ppm/°C at slow_cold on its own), then the resistors (4 %); the OTA's offset reaches VREF
  almost unchanged over temperature (1 %), nl and MP 0.3 ppm/°C or less.

The OTA split further, by hand on copies of build/mismatch_groups/ota with mm_ok=0 on the other
OTA devices too (mismatch bench, tt, the same 30 seeds): the input pair XM2/XM3 2.47 mV, the
folding sinks XM4/XM5 2.13 mV, the load mirror XM8/XM9 2.36 mV, every other OTA device 0.008 mV.
The three pairs share the OTA's offset about equally, 0.24-0.27 mV each at the input for a gain of
about 9 to VREF (0.41 mV for the whole OTA in the README's table, 0.6 mV here).

What halves each group's share (its variance):
- Array: the kit draws one 10 % area error an instance, whatever Nx, so only the count of instances
  helps. The Q2/Q1 area ratio then has 10 % × sqrt(1/16 + 1/128) = 2.65 % of sigma, 8/9 of it from
  Q1's 16 devices. Twice the instances in both (a tile of k = 32: Q1 32, Q2 256, 288 devices in the
  same 3×3 centroid) halves it: about 4.4 mV at VREF and 2.6 mV of vhot - vcold from the array, 7.5
  mV and 4.0 mV for the whole. Q1 alone at 32 would make the ratio 4:1 and change the core's sizing.
- OTA: Pelgrom in the kit's models (delvto over sqrt(W·L), 4.5 mV·um PMOS and 7 mV·um NMOS), so
  twice the gate area of all three pairs: XM2/XM3 1000 um² each, XM4/XM5 691 um², XM8/XM9
  32.4 um² (W and L each × 1.41, so the currents hold). One pair alone removes about a sixth. The
  loads are the cheapest in area, but their size sets the mirror pole.
- Resistors: the rppd draw is Pelgrom in area too (0.59 % for one 1 × 8.87 um unit, 0.47 % at twice
  and 0.30 % at four times the area, 100 instances each). R3's 6 units against R1's 50 carry about
  90 % of the ratio's variance, so R3's units at twice the area (w 1.41 um, l 12.5 um, the same
  2.36 kohm), or the one unit of every chain at that size, halves it.
- nl, MP, bias, rest: nothing to halve (0.06 mV of slope or less).

## Wake over mismatch

`make wake_mc` (long/wake_mc.sh, long/wake_mc.toml) at commit 4d22abf, the wake bench on the
extracted core with the sequencer in d_cosim over 8 fixed-seed samples at slow_cold and 8 at
slow_cold_high (ss, wcs, 3.6 V, VDDD 1.32 V, -40 °C), each sample's figures by long/mismatch_stats.py
`--each` (94 minutes on 2 cores):

```
signoff sim long/wake_mc.toml wake --corner slow_cold,slow_cold_high --samples 8 -j 2
```

| sample | slow_cold: READY error | slow_cold: VREF peak | slow_cold_high: READY error | slow_cold_high: VREF peak |
|---|---|---|---|---|
| 1 | 0.559 mV | 1.2211 V | 0.530 mV | 1.2264 V |
| 2 | 0.332 mV | 1.2151 V | 0.512 mV | 1.2198 V |
| 3 | 0.061 mV | 1.2202 V | 0.366 mV | 1.2226 V |
| 4 | 0.547 mV | 1.2193 V | 0.575 mV | 1.2247 V |
| 5 | 0.680 mV | 1.2229 V | 0.605 mV | 1.2302 V |
| 6 | 0.496 mV | 1.2047 V | 0.501 mV | 1.2080 V |
| 7 | 0.450 mV | 1.2198 V | 0.522 mV | 1.2243 V |
| 8 | 0.421 mV | 1.2217 V | 0.465 mV | 1.2243 V |
| nominal | 0.446 mV | 1.2165 V | 0.503 mV | 1.2206 V |

Every sample holds READY within 2 mV and VREF's peak under 1.26 V: 0.68 mV and 1.230 V at worst
(sample 5 at both corners), so no sample is a design failure. wake_us is 7.826 us in every sample:
the sequencer's count sets it. The project rows of long/wake_mc.toml (wake_mc_ready_error_mv,
wake_mc_vref_peak_v) are met.
