Design review
=============

The plan was reviewed twice by reading, before design work: once for ordinary operation, limits
and mode changes, and budgets (R1-R9), and once more against the specification (C1-C5). The landed
first cut was then read as a design review and run at six crossing corners and over 200 mismatch
samples (D1-D8). The start-up's new preset current (a delta-VBE cell in place of a resistor, after
the 3.6 V cold crossings missed vref_peak_v) was reviewed again by reading and by short schematic
transients at nine corners, with and without the core alive at KICK and over 20 mismatch seeds
(E1-E2); every other case worked there held. The finished design was read once more, with a
clean clone's CI, 100 mismatch samples a corner and the supply rejection split by term (F1-F6).
The cost of the checks was reviewed against CI's run at 757f669 (S1). Each finding below was worked through a concrete case; the fix is in the design or
its benches, the fifth column names the bench or run that covers it, and the README's results table
gives the figures. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 31 7 29 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - npn13G2's card (TNF 1.5e-4) puts an unshunted Kuijk's flat point near 1.04 V, so shunts
       sized from the textbook bandgap voltage give 1.144 V or a 163 ppm/°C tilt.
     - high
     - Shunts sized from a simulated flat point (1 + R1/R4 = 1.15).
     - vbe_fit (flat_point_v), kuijk_dc, tc
     - met, extracted core
   * - R2
     - I_NL injected at the core's node A is amplified about 100 times, so the hot end moves by
       40-125 mV.
     - high
     - I_NL is sunk from INL below Rinj, so VREF moves by I_NL·Rinj; the self-loop through MP is
       held under 0.2.
     - tc (inl_hot_na), nl_dc (nl_loop_gain)
     - met, extracted core
   * - R3
     - A voltage break at VG removes the VG pole and cuts the nl path, so the margin read is not
       the loop's.
     - high
     - Tian's probe at VG, every device on VG on the load side, nl active, both FC states.
     - loop (pm_deg)
     - met, extracted core
   * - R4
     - With the dominant capacitor to ground, 45 dB at 10 kHz needs about 30 MHz of loop gain.
     - high
     - Dominant capacitor from VG to VDD, so VG follows VDD; the loop and the filter take their
       shares.
     - psrr (psrr_db, psrr_1k_db)
     - met, extracted core
   * - R5
     - A final value read at 30 us is not final, and a core latched at 0 V passes two wake rows.
     - high
     - Final value from the deck's own PD-low operating point; wake_us printed only when VREF at
       READY is in the window; pull-down on VBG; FC switch closed in PD.
     - wake, pd
     - met, extracted core
   * - R6
     - An unbounded kick inside the fast-charge window drives VBG toward VDD.
     - high
     - KICK ends before FC rises and presets VG from a replica of MP, a bounded value.
     - wake (vbg_peak_v, fc_error_mv)
     - met, extracted core
   * - R7
     - The start-up can release in the dead band, where only the OTA offset decides.
     - high
     - Release above twice the shunt-only current; runs over mismatch and with FC high at
       slow_cold.
     - startup (startup_vref_v, startup_mc_v, startup_fc_v)
     - met, extracted core
   * - R8
     - The wake timeline does not close at slow_cold.
     - medium
     - Phase times printed at every corner; VG preset; counts set from the slowest corner.
     - wake (kick, FC and settle times)
     - met, extracted core
   * - R9
     - Power-down benched only at t = 0 hides a node with no DC path.
     - medium
     - PD entered from the active state for 20 us; distance of the bias lines from their rails.
     - pd (idd_pd_na, pd_vref_mv, pd_bias_rail_mv), float
     - met, extracted core
   * - C1
     - A curvature generator that never turns on, or conducts at every temperature, passes every
       locked row: the uncorrected TC already meets them.
     - high
     - Binding rows on I_NL at 125 °C (a band around the design value) and at 25 °C (near zero),
       and a goal that the corrected bow is at least 0.5 mV below the uncorrected one at tt.
     - tc (inl_hot_na, inl_room_na, bow_typ_mv), tc_nonl, goal bow_gain_mv
     - met, extracted core
   * - C2
     - Skipping samples outside 1.176-1.224 V truncates the distribution, so a 16 mV sigma reads
       about 12 mV; failing them fails a good design.
     - medium
     - Every sample of a started core is printed; only a core outside 1.0-1.4 V prints nothing,
       and a missing sample fails the row. Start-up over mismatch uses the same window.
     - mismatch (vref_sigma_mv), startup (startup_mc_v)
     - met, extracted core
   * - C3
     - A 20 us power-down run cannot show a floating gate: with 1 pA on 100 fF it moves 0.2 mV,
       and after 50 ms it can turn a branch on.
     - medium
     - Two PD-high operating points with 1e15 ohm from every node to VSS and then to VDD; the
       largest node shift and the supply current in both.
     - float (float_mv, float_idd_vss_na, float_idd_vdd_na)
     - met, extracted core
   * - C4
     - The 60 and 15 ppm/°C limits and the model's 1 mV apply to the extracted core, but no row
       names it; a 2 % change of R1/R3 by the layout adds about 25 ppm/°C.
     - high
     - The drawn core gets its own configuration with the temperature sweep in closed loop at
       every corner and both TC rows, and the model is compared with that sweep.
     - signoff/core.toml (core_tc_ppm, drc, lvs); every row of signoff/descurve.toml
     - closed: the core is drawn and every row runs on its extraction
   * - C5
     - With VDDD up and RST_N released before VDD is valid, the sequencer counts on an
       unpowered analog part and READY rises with VREF near 0 V.
     - high
     - The chip holds PD high or RST_N low until VDD has reached 3.0 V (pins table); a
       whole-circuit power-up run follows that order and checks READY.
     - powerup (powerup_wake_us, powerup_ready_error_mv), powerup_order (recorded)
     - met, extracted core
   * - D1
     - Once descurve_core is one extracted cell, the OTA output and MP's gates are one net, so Tian's probe has no place, nl cannot be left out, and the tc bench reads I_NL through resistor branch names that extraction renames.
     - high
     - Core pins VG_OTA and INL_SINK, strapped to VG and INL in descurve_analog; descurve_analog_open leaves both pairs open for the loop, tc and tc_nonl benches, which now run on the extracted core.
     - loop (pm_deg), tc (inl_hot_na, inl_room_na), tc_nonl (tc_nonl_ppm, bow_nonl_typ_mv at 3.3 V)
     - met, extracted core
   * - D2
     - No schematic carried wire loads; the slow_cold wake and PSRR are the rows they move first.
     - medium
     - A WIRE LOADS section in bias, start-up and control from a floorplan estimate (README); the drawn core carries its extracted capacitance.
     - every row
     - met, extracted core with wire-loaded leaves
   * - D3
     - A settled wake prints ready_error_mv = 0.063, which signoff reads as a figure without its prefix and fails.
     - medium
     - as_printed for ready_error_mv in wake, powerup and rewake, and for inl_room_na in tc.
     - wake, powerup, rewake, tc
     - met
   * - D4
     - The two unused state codes go to DONE with READY high; forced during CHARGING, READY rose a clock later with VBG unsettled.
     - high
     - DONE as its own case, the default to IDLE with every output low.
     - seq (seq_failures): codes 5, 6 and 7 written into the state register in every state
     - met, RTL in Icarus
   * - D5
     - At fast_hot the MP replica preset lifted VREF to 1.45 V before READY, past what a regulator on the 1.32 V core rail may follow.
     - high
     - The replica's current comes from a delta-VBE cell of npn13G2 (PTAT over rppd like the core's, free of VDD), in place of the resistor whose current followed VDD and missed at the 3.6 V cold crossings (1.42 V); KICK lasts 16 cycles so the OTA's bias is settled when the preset lets go.
     - wake (vref_peak_v at most 1.26 V, a project row); make crossings; doc/attempts/vref_peak_v.md
     - met at the three corners and at the 3.6 V cold crossings, extracted core (the crossings by the wake bench alone)
   * - D6
     - The switch across Rf opened for one cycle between KICK and FC; at slow_cold VBG jumped 269 mV.
     - medium
     - FC rises on KICK's last cycle; the switch is driven by FC or PD or KICK, so it stays closed from KICK's first cycle to FC's last.
     - wake (fc_start_us before kick_end_us)
     - met
   * - D7
     - rppd adds about 1.27 um a bend, so R1 folded three times against a straight R3 moves R1/R3 by 0.8 %, about 10 ppm/°C.
     - high
     - R1 to R5 and Rinj from one straight rppd unit (w = 1 um, l = 8.87 um) in series, the schematic written with the units that the layout draws (ip/resistor_units.py).
     - tc, core_tc (core_tc_ppm), lvs
     - met, extracted core
   * - D8
     - PD falling while VDD still ramps raises READY at 7.5 us with VREF at 82 mV.
     - high
     - The pins table requires PD high or RST_N low until VDD reaches 3.0 V; a READY that follows the start-up's dead detector is a mode beyond the specification.
     - powerup, powerup_order (recorded)
     - met for the pins table's order
   * - E1
     - The preset's 2-against-32 npn13G2 pair has a sigma of about 1.9 mV (4 % of the preset
       current). Over 20 seeds at slow_cold_high VREF peaks at 1.241 V at worst, mean plus three
       sigma 1.253 V; a -9 mV pair offset at slow_cold gives 1.256 V (schematic).
     - low
     - None now. 4 against 64 devices would halve the sigma at the same density ratio.
     - not covered: the wake benches run no mismatch
     - open, margin 3.7 sigma
   * - E2
     - doc/crossings.md keeps the resistor preset's wake figures at slow_hot, fast_hot_low and
       ff_wcs; the schematic with the new preset peaks at 1.211, 1.197 and 1.211 V there.
     - low
     - The wake bench run again at those crossings on the extracted core: 1.211, 1.213 and 1.212 V.
     - make crossings (doc/crossings.md)
     - met, extracted core
   * - F1
     - A clean clone's CI failed: IHP's PCell library writes each module to $TMPDIR/<module>_pre.py
       and deletes it, and the two configurations' fault builds drew the core at the same moment
       (FileNotFoundError for ntap1_code_pre.py).
     - high
     - Every KLayout run through layout/klayout.sh, with a TMPDIR of its own; `make test` gives
       each configuration its own TMPDIR as well.
     - .ci/run (both configurations side by side, each with its fault build)
     - met
   * - F2
     - psrr at 10 kHz 49.0-50.7 dB on the schematic at the nine corners, 83.4 dB extracted at tt,
       66.5 dB extracted without VDD-VA and VDD-VB: the extracted figure was a cancellation.
     - high
     - The pair's bulk on its tail in its own well; VG's capacitance referenced to VDD
       (compensation by PMOS gates, VG and VG_OTA between VDD shields); the OTA at 1.5 times the
       current (doc/failures.md).
     - psrr (psrr_db); make psrr_variants (doc/crossings.md)
     - met: 65.5 dB schematic, 62.5 dB extracted, 62.6 dB without VDD-VA and VDD-VB, worst at
       ff_wcs; the two within 2.6-5.3 dB (commit 68e4535)
   * - F3
     - TC on the extracted core over 100 samples a corner above 60 ppm/°C in 2 (tt), 6
       (slow_cold) and 5 (fast_hot), worst 98.7; VREF sigma 9.75 mV.
     - high
     - Breakdown by device group (doc/mismatch.md); emitter tiles of 32 (Q1 32 devices, Q2 256);
       R1/R2 52, R4/R5 346 units; room for the trim's ladder beside R3.
     - tc_mc_ppm (30 samples a corner); make mismatch_long; make mismatch_groups
     - met on the extracted core: tc_mc_ppm (30 samples a corner, 48.3 ppm/°C worst); over 200
       samples 0 (tt), 0 (slow_cold) and 1 (fast_hot, 69.1) above 60; VREF sigma 6.86 mV at tt
   * - F4
     - The model was compared at points of its own fitting grid at 3.3 V only, with r_inj fitted
       at 1.37 kohm against one 2.36 kohm unit.
     - medium
     - r_inj from Rinj's chain at the corner, core terms from the sweep without I_NL, the
       comparison at seven temperatures off the grid and at 3.0 and 3.6 V at -40 and 125 °C; 1 Tohm
       shunts on the static decks, and a point that needs ngspice's transient fallback fails.
     - model (model_err_mv)
     - met on the extracted core: 0.52-0.65 mV at the three corners, worst at 125 °C and 3.6 V
       (slow_cold), in the CI run at 306bbe8
   * - F5
     - Comments gave rejected sizes: a 2.03 kohm unit and 59/7 ratios in ip/kuijk.spice, FC of
       3.5-7.5 us in bench/rewake.spice, fc_hv as FC or PD in ip/ctrl.spice.
     - low
     - Comments true to the netlists beside them.
     - read against the netlists
     - met
   * - F6
     - READY within 2 mV was shown at nominal only; the preset current spreads 4 % over mismatch.
     - medium
     - A recorded wake run over 8 mismatch samples at slow_cold and 8 at slow_cold_high.
     - make wake_mc (doc/mismatch.md)
     - met on the extracted core: READY error 0.68 mV and VREF peak 1.230 V at worst over the 16
       samples
   * - S1
     - CI at 757f669 took 60 min 46 s and 400 CPU-minutes, 198 of them in the nine clocked
       transients at 16-29 minutes a run: each edge of the sequencer's clock reached the analog
       solver through the CLK pin's cell and a bridge. powerup and rewake started 35 minutes in,
       behind the mismatch samples.
     - high
     - The clocked benches drive the sequencer's clock from d_osc as a digital node, with two
       breakpoints a cycle around its edge; the CLK pin's cell has a bench of its own; couplings
       under 0.1 fF go to VSS at both ends; the project's rows come in the order of their longest
       run. Every figure of the transients within its stated tolerance (doc/simulation_cost.md).
     - clk_in (clk_kick_cycles, clk_wake_cycles); CI's run at b72ded5
     - met: each clocked transient at a seventh of its minutes or less; CI 18 min 59 s and
       135 CPU-minutes
   * - G1
     - The datasheet promised the TC on every mismatch sample and VREF's peak at any load, and
       omitted that VREF sources no DC current.
     - low
     - Statements narrowed; no-load peak and Rf stated.
     - mismatch_long; wake and model runs by hand
     - met
