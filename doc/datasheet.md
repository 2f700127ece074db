# descurve datasheet

descurve is a 1.2 V bandgap reference macro on IHP SG13G2 for the regulators and the thermal ADC
of an accelerator SoC. The analog part runs from the 3.0-3.6 V I/O rail on sg13_hv devices with
npn13G2 junctions. A Kuijk core with an 8:1 emitter ratio sets the reference, and a piecewise
curvature generator sinks a current from the core's output leg above a crossover of about 38 °C,
so the range splits into two first-order segments. VREF holds within 60 ppm/°C from -40 to 125 °C,
untrimmed, at every corner. Over mismatch, one sample in 600 exceeds it (69.1 ppm/°C at fast_hot).
The chip's power manager gates the macro with PD. A SystemVerilog sequencer on the 1.08-1.32 V
core rail wakes it in under 8 us and raises READY once VREF is within 2 mV of its final value.

Every figure below names its source (extracted core, schematic, model, RTL or routed block) and the
run that made it. The figures come from CI's run of a clean clone at commit b72ded5 (`bash .ci/run`,
19 minutes on 8 cores): `signoff run signoff/descurve.toml`, whose last line was `SIGNOFF OPEN
descurve (not signed off): 3 passed; open: spec; not applicable: logic, liberty, arcs, reference,
rebuilt` (37 of 38 rows met; ota_offset_sigma_mv, a project row, stands in signoff/pending), and
`signoff run signoff/core.toml` beside it (SIGNOFF PASS). Records outside CI name their own runs. "Extracted core" means the core from Magic's
netlist of the drawn cell, with bias, start-up and control as schematics with wire loads.

## Block diagram

```
 VDD 3.0-3.6 V (sg13_hv, npn13G2, rppd)                          VDDD 1.08-1.32 V (sg13g2 cells)
 +-------------------------------------------------------------+  +---------------------------+
 | ctrl: level shifters PD/KICK/FC -> PD_HV PDB_HV KICK_HV,     |<-+ seq                       |<- CLK
 |       fc_hv = FC or PD or KICK, pull-down on VBG            |  |  PD/RST_N sync, KICK, FC, |<- RST_N
 |                                                             |  |  settle count, READY      |<- PD
 | bias --VBP VBN VCP VCN--> [core: ota --VG--> MP -> VBG       |  +------------+--------------+
 |   ^ SU                       Rinj -> INL, R1..R5, Q1, Q2   ] |               +--> READY
 |   +---- startup (ISNS, KICK_HV, preset of VG)              |
 |        [core: nl, k*I(IMP) against VBE3/Rctat -> INL]       |  VBG -Rf- VREF, Cf --> load
 +-------------------------------------------------------------+
```

The core (Kuijk core, OTA, pass device MP, filter and curvature generator) is drawn and extracted.
Bias, start-up and control are schematics with estimated wire loads.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | 27 | 125 | °C |
| CLK frequency | | 10 | 10 | MHz |
| VREF load | | | 2 | pF |

VREF drives capacitive loads only (gates and capacitors). It leaves the core through Rf, so a DC
load current shifts VREF by Rf times that current. Rf is 1.20 Mohm at tt, 1.74 Mohm at slow_cold
and 0.71 Mohm at fast_hot, each at its corner's temperature: VREF's impedance at 100 Hz, the model
bench's filter figure (model_sweep), from `signoff sim signoff/descurve.toml model` at commit
2d80387. So 1 nA drawn from VREF moves it by 1.2 mV at tt and 1.7 mV at slow_cold, and 10 nA by
12 and 17 mV, past READY's 2 mV: a leakage of a few nA at 125 °C, a resistive divider or the average
current of a switched-capacitor input does that.

The sign-off corners are tt (3.3 V, VDDD 1.2 V, 27 °C), slow_cold (ss devices, wcs passives and
bipolars, 3.0 V, 1.08 V, -40 °C) and fast_hot (ff, bcs, 3.6 V, 1.32 V, 125 °C).

## Pins

| pin | domain | direction | function |
|---|---|---|---|
| VDD, VSS | 3.0-3.6 V | supply | analog supply and ground |
| VDDD | 1.08-1.32 V | supply | sequencer, level-shifter inputs, READY driver |
| PD | VDDD logic | in | high: every analog branch off, sequencer in reset, VREF pulled to VSS |
| CLK | VDDD logic | in | 10 MHz sequencer clock |
| RST_N | VDDD logic | in | active-low asynchronous reset of the sequencer |
| VREF | analog | out | 1.2 V, up to 2 pF. VREF drives capacitive loads only (gates and capacitors). It leaves the core through Rf, so a DC load current shifts VREF by Rf times that current. |
| READY | VDDD logic | out | high once VREF is within 2 mV of its final value, low in PD or reset |

Power-up order:
1. VDDD up first, or with VDD. The level shifters take PD from it.
2. PD high (or RST_N low) while VDD ramps, and until VDD has reached 3.0 V.
3. PD low. READY follows after the wake-up below.

The sequencer counts clock cycles and knows nothing of VDD. A wake started while VDD still ramps
raises READY with VREF far from its value (bench powerup_order: READY at 1.41 V of VDD with VREF at
82 mV).

## Electrical characteristics

Worst over the three corners unless the corner column names one. A project row is one the
design added beside the specification's; a stretch row gates nothing.

| row | limit | worst | corner | all corners | source |
|---|---|---|---|---|---|
| tc_ppm, box method, -40 to 125 °C at 3.3 V | at most 60 ppm/°C | 16.4 | fast_hot | 7.10-16.4 | extracted core |
| core_tc_ppm, the drawn cell alone (signoff/core.toml) | at most 60 ppm/°C | 16.4 | fast_hot | 7.10-16.4 | extracted core |
| tc_typ_ppm (stretch) | at most 15 ppm/°C | 7.10 | tt | | extracted core |
| vref_typ_v, settled after wake-up | 1.19-1.21 V | 1.2002 | tt | | extracted core |
| vref_v, settled after wake-up | 1.176-1.224 V | 1.1940, 1.2049 | fast_hot, slow_cold | | extracted core |
| vref_sigma_mv, 27 °C, 40 fixed-seed samples | at most 12 mV | 6.19 | tt | | extracted core |
| wake_us, PD falling to READY | at most 10 us | 7.826 | slow_cold | 7.826 at each | extracted core, sequencer in d_cosim |
| ready_error_mv, VREF from READY to the end | at most 2 mV | 0.454 | slow_cold | 0.118-0.454 | extracted core, sequencer in d_cosim |
| idd_active_ua | at most 30 uA | 20.9 | tt | | extracted core |
| idd_pd_na, -40, 27 and 125 °C | at most 100 nA | 5.57 | fast_hot, 125 °C | 0.15-5.57 | extracted core |
| pd_vref_mv | at most 5 mV | 0.091 | slow_cold, 125 °C | | extracted core |
| psrr_db at 10 kHz | at least 45 dB | 63.9 | fast_hot | 63.9-65.5 | extracted core |
| pm_deg, FC high and low | at least 45° | 65.4 | slow_cold, FC high | 65.4-86.4 | extracted core |
| startup_vref_v, slow VDD ramp, no kick | 1.176-1.224 V | 1.1940, 1.2047 | fast_hot, slow_cold | | extracted core |
| model_err_mv, seven temperatures off the fitting grid at 3.3 V and the supply ends at -40 and 125 °C | at most 1 mV | 0.647 | slow_cold, 125 °C, 3.6 V | 0.523-0.647 | model against extracted core |
| seq_failures | 0 | 0 | none applies | | RTL and model in Icarus |
| seq_reset_x | 0 | 0 | none applies | | RTL in Icarus |
| flow_violations | 0 | 0 | | | routed sequencer |
| flow_setup_slack_ns, 5 % derate | at least 0 ns | 68.78 | slow Liberty, RST_N recovery | | routed sequencer |
| flow_hold_slack_ns, 5 % derate | at least 0 ns | 0.134 | fast Liberty, PD removal | | routed sequencer |
| inl_hot_na, I_NL at 125 °C (project) | 500-1500 nA | 688 | slow_cold | 688-856 | extracted core |
| inl_room_na, I_NL at 25 °C (project) | at most 20 nA | 0.0035 | fast_hot | | extracted core |
| bow_typ_mv, with I_NL (project) | at most 2 mV | 1.41 | tt | | extracted core |
| bow_nonl_typ_mv, without I_NL (stretch) | at most 3 mV | 3.07, missed | tt | | extracted core |
| tc_nonl_ppm, without I_NL (stretch) | at most 60 ppm/°C | 25.4 | fast_hot | 8.30-25.4 | extracted core |
| tc_mc_ppm, each of 30 fixed-seed mismatch samples (project) | at most 60 ppm/°C | 48.3 | fast_hot, sample 28 | 3.43-48.3 | extracted core |
| ota_offset_sigma_mv, 30 fixed-seed samples (project) | at most 0.3 mV | 0.392, open | tt | | OTA and bias schematics |
| nl_loop_gain, I_NL's self-loop (project) | at most 0.2 | 0.149 | fast_hot | | nl schematic alone |
| flat_point_v, unshunted core (project) | 1.03-1.07 V | 1.042 | tt | | npn13G2 tiles, schematic |
| startup_mc_v, 40 mismatch samples (project) | 1.0-1.4 V | 1.187-1.213 | tt | | extracted core |
| startup_fc_v, FC high, no kick (project) | 1.176-1.224 V | 1.2050 | slow_cold | | extracted core |
| vref_peak_v, PD falling to READY, with 2 pF on VREF; a lighter load peaks higher, and with no load VREF exceeds 1.26 V during the kick (project) | at most 1.26 V | 1.236 | fast_hot | 1.206-1.236 | extracted core, sequencer in d_cosim |
| powerup_wake_us, after a 10 us VDD ramp (project) | at most 10 us | 7.826 | slow_cold | | extracted core, sequencer in d_cosim |
| powerup_ready_error_mv (project) | at most 2 mV | 0.465 | slow_cold | 0.117-0.465 | extracted core, sequencer in d_cosim |
| rewake_wake_us, PD raised during FC (project) | at most 10 us | 7.826 | slow_cold | | extracted core, sequencer in d_cosim |
| rewake_ready_error_mv (project) | at most 2 mV | 0.482 | slow_cold | 0.116-0.482 | extracted core, sequencer in d_cosim |
| float_mv, PD, every node drawn to a rail (project) | at most 500 mV | 272 | slow_cold | | extracted core |
| float_idd_vss_na, float_idd_vdd_na (project) | at most 100 nA | 5.38 | fast_hot | | extracted core |
| pd_bias_rail_mv (project) | at most 50 mV | 0.0003 | fast_hot, 125 °C | | extracted core |

The model row compares at points off its fitting grid and at both supply ends (Model). Over 200
mismatch samples a corner (`make mismatch_long`, doc/mismatch.md) VREF's sigma is 6.86 mV (tt),
6.05 mV (slow_cold) and 8.27 mV (fast_hot), and the TC is above 60 ppm/°C in one sample of the 600
(69.1 ppm/°C, fast_hot).

Core area: 639.7 × 142.8 um (91,350 um²). DRC clean and LVS matched (signoff/core.toml in the same
CI run).

## Curvature correction

I_NL is the curvature generator's output, sunk from the core's output leg above its crossover.
The tc bench sweeps -40 to 125 °C at 3.3 V with I_NL on, and tc_nonl runs the same blocks with
INL_SINK tied to VSS (I_NL off). Both use the extracted core.

| corner | TC with I_NL | TC without | bow with I_NL | bow without | I_NL at 125 °C | crossover (model fit) |
|---|---|---|---|---|---|---|
| tt | 7.10 ppm/°C | 15.5 ppm/°C | 1.41 mV | 3.07 mV | 768 nA | 40.0 °C |
| slow_cold | 15.5 ppm/°C | 8.30 ppm/°C | 3.08 mV | 1.65 mV | 688 nA | 41.0 °C |
| fast_hot | 16.4 ppm/°C | 25.4 ppm/°C | 3.23 mV | 5.01 mV | 856 nA | 39.8 °C |

The correction halves the bow at tt and cuts it by a third at fast_hot. At slow_cold the core's own
first-order slope is positive (wcs passives), and I_NL adds to it above the crossover, so the TC
there is worse with I_NL than without. The untrimmed slope spread of the process corners dominates
slow_cold, and production trim is the next step. Below the crossover I_NL is a few pA (inl_room_na).

![VREF against temperature](vref_temperature.png)

## Wake-up

The sequencer's phases after PD falls (or RST_N rises), in cycles of the 10 MHz clock:

| phase | outputs high | cycles | time |
|---|---|---|---|
| release | none | 2 synchroniser cycles | 0.2-0.3 us |
| KICKING | KICK, FC on its last cycle | N_KICK = 16 | 1.6 us |
| CHARGING | FC | N_FC = 52 after KICK falls | 5.2 us |
| SETTLING | none | N_SETTLE = 8 | 0.8 us |
| DONE | READY | until PD or RST_N | |

During KICK the start-up injects into the bias cell and presets VG from a replica of MP. The
switch across Rf is closed from KICK's first cycle to FC's last, so VBG and VREF charge together.
After FC falls VREF settles behind Rf, Cf and the load.

Measured on the wake bench (extracted core, sequencer through d_cosim), from PD falling:

| event | tt | slow_cold | fast_hot |
|---|---|---|---|
| KICK rises | 0.226 us | 0.226 us | 0.226 us |
| FC rises | 1.726 us | 1.726 us | 1.726 us |
| KICK falls | 1.826 us | 1.826 us | 1.826 us |
| FC falls | 7.026 us | 7.026 us | 7.026 us |
| READY rises | 7.826 us | 7.826 us | 7.826 us |
| VREF error when FC falls | 0.05 mV | 0.33 mV | 0.33 mV |
| VREF error after READY, largest | 0.12 mV | 0.45 mV | 0.12 mV |
| VREF peak before READY, with 2 pF on VREF; a lighter load peaks higher, and with no load VREF exceeds 1.26 V during the kick | 1.207 V | 1.217 V | 1.236 V |

VREF's peak before READY against its load, and the phase it falls in, from the wake bench with its
load changed and run by hand at commit 2d80387 (`signoff sim signoff/descurve.toml wake --corner tt`
and `--corner fast_hot`, extracted core). The 2 pF runs repeat the CI run's figures. slow_cold was
not run:

| VREF load | tt | fast_hot |
|---|---|---|
| 2 pF | 1.207 V, FC high | 1.236 V, KICK high |
| 1 pF | 1.242 V, KICK high | 1.280 V, KICK high |
| none | 1.287 V, KICK high | 1.314 V, KICK high |

During KICK the preset charges VBG, Cf and the load together through the closed switch, and the
lighter the load, the further VBG and VREF overshoot. READY is low then: with no load the wake
still takes 7.826 us and the READY error is 0.10 mV (tt) and 0.17 mV (fast_hot).

The timing is the clock's, so it is the same at every corner. The 10 us limit leaves 2.2 us. The
powerup bench (VDD ramped in 10 us under PD) and the rewake bench (PD raised during FC, released 3
us later) give the same 7.826 us and a READY error of 0.48 mV at worst. The benches drive the
sequencer's clock as a digital signal, and bench clk_in shows the CLK pin's cell passing the 10 MHz
clock to the sequencer with a delay of 0.10-0.30 ns (doc/simulation_cost.md). At the six crossing corners
(doc/crossings.md) the READY error is 0.71 mV at worst (ff_wcs) and VREF's peak 1.227 V
(fast_hot_low). Over 8 mismatch samples at slow_cold and 8 at slow_cold_high (`make wake_mc`,
doc/mismatch.md) they are 0.68 mV and 1.230 V at worst.

![Wake-up at tt and slow_cold](wake.png)

## Power-down

PD high turns off every analog branch, ties the bias lines to their rails, holds the sequencer in
reset and pulls VBG and VREF to VSS through the pull-down and the closed switch across Rf. PD or
RST_N clears KICK, FC and READY at once, without a clock.

| condition | tt | slow_cold | fast_hot |
|---|---|---|---|
| VDD current in PD, -40 °C | 0.16 nA | 0.15 nA | 0.23 nA |
| VDD current in PD, 27 °C | 0.17 nA | 0.15 nA | 0.36 nA |
| VDD current in PD, 125 °C | 1.92 nA | 0.94 nA | 5.57 nA |

VREF in PD is under 0.1 mV at every corner. With every node drawn to VSS and then to VDD through
1e15 ohm (float bench), no node moves by more than 274 mV (slow_cold) and the supply current stays
under 5.4 nA.

## Supply rejection and stability

PSRR and the phase margins at the three corners are from the CI run above (extracted core). Over
the nine corners of long/crossings.toml, psrr at 10 kHz is 62.5 dB at worst on the extracted core
(ff_wcs) and 65.5 dB on the schematic (`make psrr_variants` at commit 68e4535, doc/crossings.md);
62.5 dB is the figure to design against.

| corner | PSRR at 1 kHz | PSRR at 10 kHz | phase margin, FC low | phase margin, FC high |
|---|---|---|---|---|
| tt | 84.9 dB | 65.5 dB | 83.8° | 68.5° |
| slow_cold | 84.3 dB | 65.4 dB | 83.4° | 65.4° |
| fast_hot | 74.6 dB | 63.9 dB | 86.4° | 76.1° |

At 10 kHz the supply reaches VREF by three routes, each an error at the OTA's input. They are the OTA's
own tail and load, the current that VDD's ripple drives into VG's capacitance to nodes that do not
follow VDD (the OTA must supply it, since VG follows VDD), and the pair's gate capacitance. The
pair's bulk is its tail, so the last is gone. The dominant pole is 5.5-5.9 pF of PMOS gate from VG to
VDD, whose capacitance all goes to VDD, and VG's wiring runs between VDD shields. The OTA runs at
2.5 uA for its gm. The schematic gives 65.5-71.7 dB at the nine corners and the extracted core
2.6-5.3 dB less, from the few fF of VG's wiring that still see VSS, VBG and IMP. Without Magic's
VDD-VA and VDD-VB capacitors (1.1 and 0.2 fF) the extracted figure moves by 0.1 dB at most. No layout coupling
cancels the error. At fast_hot the rejection flattens below 1 kHz at 75 dB (0.2 mV per volt of
VDD), where the tail, load and VG terms no longer cancel as closely as with the OTA's old current
(85 dB). With FC high, Cf and the 2 pF load sit on VBG directly, which is the lower margin.
ngspice's devices are silent in transient and it has no periodic noise analysis, so no noise
figure is given.

![Supply rejection](psrr.png)

![Loop gain](loop.png)

## Layout

| block | size | drawn by | checks |
|---|---|---|---|
| descurve_core | 639.7 × 142.8 um, 91,350 um² | layout/core.py (klayout.db) | DRC clean, LVS matched with 15 ports (signoff/core.toml in the CI run at b72ded5), extracted rows above |
| sequencer | die 105.6 × 102.1 um, core 57.6 × 56.7 um | stock OpenROAD flow (flow/) | 0 routing violations, slack above |
| bias, start-up, control | not drawn | | schematics with estimated wire loads |

The core holds, left to right, the 3×3 common-centroid emitter array of 32-device tiles (Q1 in the
centre, Q2 the eight around it, a ring of dummies, 288 npn13G2 and their dummies), the curvature
generator beside it, 803 rppd units of R1-R5 and Rinj interleaved with dummies, with 136 dummy
units beside R3 in the middle row held for the trim's fine ladder, and the OTA with MP, Rf and Cf,
with the compensation gates above. The ports leave on Metal4 at the left edge. The 32-device tiles
took the core from 74,630 um² (commit 4c459d5) to 91,350 um².

![descurve_core](core_layout.png)

![Routed sequencer](seq_layout.png)

## Model

model/descurve_model.sv is a real-number model of the macro with the pins VDD and TEMP_C (reals),
PD, CLK, RST_N, VREF (a real) and READY. It instantiates the sequencer's RTL, so READY is the real
logic. VREF follows

VREF(T, VDD) = v0 + k1 (T - T0) + kc c(T) + R_inj(T) I_NL(T) + s_vdd (VDD - vdd_nom)

with c(T) = T ln(T/T0) - (T - T0) in kelvin (the VBE's curvature), I_NL = g1 u + g2 u² for
u = T - tc_c above the crossover and zero below, R_inj(T) = r_inj (1 + r_inj_tc (T - T0)) and
T0 = 27 °C. PD pulls VREF to 0 with tau_pd. After KICK rises VREF moves to its value with
tau_wake, steps by e_fc when FC falls, and settles with tau_rf behind Rf.

The parameters are one file a corner, model/params/tt.txt, slow_cold.txt and fast_hot.txt. The
model bench (bench/model.py) writes them from the circuit at that corner:

| parameters | from |
|---|---|
| r_inj, r_inj_tc | Rinj's chain from ip/resistor_units.spice with the kit's rppd at the corner, 27 to 125 °C (model_rinj), measured and not fitted |
| v0, k1, kc | VREF with INL_SINK tied to VSS, as in tc_nonl, -40 to 125 °C in 5 °C steps at 3.3 V (model_nonl) |
| tc_c, g1, g2 | I_NL through an ammeter on the same grid with the generator on (model_sweep) |
| s_vdd | VREF at 3.0 and 3.6 V at 27 °C (model_sweep) |
| tau_rf | VREF's impedance at the corner's temperature (model_sweep) |
| tau_wake, e_fc, tau_pd | a transient with the sequencer's phases as sources (model_wake) |

`make model_params` copies a sign-off run's files into model/params/. The files at this commit come
from the CI run at b72ded5 (`make model_params MODEL_RUN=<clone>/build/signoff/descurve/spec/model`).

The model carries Rinj's TC. rppd's tc1 of about 175 ppm/K raises R_inj by 1.7 % from 27 to
125 °C, which is 31 uV of the 1.83 mV that I_NL adds to VREF at 125 °C at tt (both from the tt
run's sweep files, model_sweep.txt and model_nonl.txt). With R_inj(T), the
injection term matches the circuit's VREF with the generator on minus VREF with it off within
1 uV over the whole sweep at each corner (injection_uv below), so the curvature term no longer
absorbs part of I_NL.

The error is the model's VREF against the circuit's own operating point at 11 points, each its
own ngspice run. Seven are at 3.3 V at -37, -13, 8, 33, 58, 86 and 118 °C, none a point of the
fitting sweeps' 5 °C grid. Four are at 3.0 and 3.6 V at -40 and 125 °C, which check the supply
term away from its own 27 °C. The decks of the sweeps and points run at reltol 1e-6 with 1 Tohm
from every node to ground (the sign-off's other benches have 10 Tohm): on the extracted core at fast_hot, -40 °C and 3.0 V the operating point
found no solution without it, and ngspice's transient fallback returned an unsettled VREF 189 mV low
(doc/failures.md). The bench now fails on a sweep or point that needs that fallback. At the
project's 1e-4 the tt sweep without I_NL stayed 48 uV low from 70 °C up (the same deck run by
hand at 1e-4, 1e-5 and 1e-6, the last two within 1 uV of each other).

Model bench by corner, from the CI run (extracted core):

| corner | largest error | at | r_inj | r_inj_tc | injection_uv | fit residual without I_NL | tau_wake | e_fc | tau_rf | tau_pd |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.586 mV | 125 °C, 3.6 V | 2.348 kohm | 175 ppm/K | 1.02 uV | 0.577 mV | 0.58 us | -0.09 mV | 5.35 us | 0.10 us |
| slow_cold | 0.647 mV | 125 °C, 3.6 V | 2.575 kohm | 178 ppm/K | 0.82 uV | 0.642 mV | 0.79 us | -0.42 mV | 8.26 us | 0.09 us |
| fast_hot | 0.523 mV | 125 °C, 3.6 V | 2.120 kohm | 171 ppm/K | 1.43 uV | 0.508 mV | 0.46 us | 0.13 mV | 2.93 us | 0.11 us |

The largest error is at 125 °C at every corner. There the core's VREF without I_NL bends down
faster than c(T) from about 110 °C up, and the fit of v0, k1 and kc leaves almost all of the
error. At each end temperature the errors at 3.0 and 3.6 V differ by 12 uV or less, so the supply
term holds away from 27 °C. At the other points the error stays under 0.18 mV.

The wake-up is first order (no ringing), so the model's VREF is smooth where the circuit's
overshoots during FC (VREF's peak before READY is 1.217 V at slow_cold with 2 pF).

In a chip's SystemVerilog bench:

```systemverilog
`timescale 1ns / 1ps
real vdd = 3.3, temp_c = 27.0, vref;
logic pd = 1'b1, clk = 1'b0, rst_n = 1'b1, ready;

descurve_model #(.PARAMS("descurve/model/params/slow_cold.txt")) u_vref (
    .VDD(vdd), .TEMP_C(temp_c), .PD(pd), .CLK(clk), .RST_N(rst_n), .VREF(vref), .READY(ready));
```

Compile model/descurve_model.sv with rtl/descurve_seq.sv (Icarus with -g2012). `+descurve_params=FILE`
overrides PARAMS at run time. The model updates VREF every 10 ns (STEP_NS) and stops with $fatal on
a missing, repeated or unknown parameter.

## Not met or not checked

Every row of the specification is met. One project row is not: ota_offset_sigma_mv, 0.392 mV against
0.3 mV, stands in signoff/pending. Larger input pairs reached 0.257-0.300 mV but left the OTA wound
up at wake-up, so ready_error_mv missed at one corner or another (doc/attempts/ota_offset_sigma_mv.md).
The offset belongs to the production trim's budget. What the runs above do not check:

- The bias, start-up and control blocks are not drawn. Their wire loads are an estimate (0.13 fF
  per um, 20-160 um a net).
- nl_loop_gain and flat_point_v run on leaf schematics. The core is extracted as one cell, so they
  have no extracted counterpart.
- CI's wake benches run no mismatch. The recorded run over 16 samples (`make wake_mc`, 2 pF on
  VREF) peaks at 1.230 V against 1.26 V; the start-up's preset pair (2 against 32 npn13G2) gave
  1.253 V for mean plus three sigma over 20 schematic seeds at slow_cold_high (design review E1).
- CI's wake benches load VREF with 2 pF alone, and vref_peak_v holds at that load. A lighter load
  peaks higher during KICK: 1.280 V with 1 pF and 1.314 V with none at fast_hot (Wake-up), under
  the core rail's 1.32 V but above 1.26 V. Nothing gates a lighter load.
- No run draws DC current from VREF. Its shift is Rf times the current (Operating conditions).
- tc_mc_ppm holds every one of 30 samples a corner. Over 200 samples a corner one sample is above
  60 ppm/°C (69.1 at fast_hot, `make mismatch_long`, doc/mismatch.md), untrimmed. Production trim is
  the next step.
- No noise figure. ngspice's devices are silent in transient and it has no periodic noise analysis.
- The sequencer's bench judges the model's VREF, not the circuit's. The circuit's READY error is
  the wake, powerup and rewake rows.
- The flow reads one SPEF at both Liberty corners, so the corners differ in cells, not in wiring.
- A READY that knows of VDD is beyond the specification: the chip must keep PD high until VDD has
  reached 3.0 V (pins).
