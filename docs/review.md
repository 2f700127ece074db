# Review findings and their runs

doc/design_review.rst holds the findings of the plan's review. This table gives, for each, the
bench or run that covers it and the figure it gave at tt. Every figure is from the schematic, from
`signoff run signoff/descurve.toml` or, where named, the make target that runs one bench.

| finding | covered by | figure at tt | status |
|---|---|---|---|
| R1 flat point of npn13G2's card sizes the shunts | vbe_fit (flat_point_v), tc | flat point 1.042 V; fit VG0 0.980 V, eta 4.27, m 1.13; tc_ppm 5.76 | met |
| R2 I_NL injected below Rinj, self-loop under 0.2 | tc (inl_hot_na), nl_dc (nl_loop_gain) | I_NL at 125 °C 954 nA; loop gain 0.180 at fast_hot | met |
| R3 Tian's probe at VG, both FC states | loop (pm_deg), bench/tian.py | 83.3° with FC low, 64.9° with FC high (unity gain 190 kHz) | met |
| R4 dominant capacitor from VG to VDD, budget shares | psrr (psrr_db) | 48.5 dB at 10 kHz | met |
| R5 op-referenced final value, guard, VBG pull-down, FC closed in PD | wake, pd | final 1.1989 V from the deck's PD-low op; pd_vref_mv 0.0005 | met |
| R6 VBG peak and error at FC falling | wake (vbg_peak_v, fc_error_mv) | VBG peak 1.213 V; 0.03 mV at FC falling | met |
| R7 start-up, over mismatch, FC high at slow_cold | startup (startup_vref_v, startup_mc_v, startup_fc_v) | 1.1989 V; 40 samples 1.183-1.222 V; 1.2027 V at slow_cold with FC high | met |
| R8 time of each phase | wake (kick, FC and settle times) | KICK 0.23-1.43 us, FC 1.53-6.73 us, READY 7.53 us | met |
| R9 PD entered from the active state for 20 us, float_mv | pd, float | idd_pd_na 0.17 at 27 °C; float_mv 7.3 mV | met |
| C1 curvature generator that never turns on | tc (inl_hot_na, inl_room_na, bow_typ_mv), tc_nonl, goal bow_gain_mv | I_NL 954 nA at 125 °C, 0.0009 nA at 25 °C; bow 1.14 mV against 2.03 mV | met |
| C2 mismatch window truncates the distribution | mismatch (vref_sigma_mv), startup (startup_mc_v) | sigma 9.52 mV over 40 samples, none missing | met |
| C3 a 20 us PD run cannot show a floating gate | float (float_mv, float_idd_vss_na, float_idd_vdd_na) | 7.3 mV; 0.012 nA and 0.010 nA | met |
| C4 TC rows on the extracted core | signoff/core.toml | the core is not drawn yet | open, in signoff/pending |
| C5 READY with VDD still ramping | powerup (powerup_wake_us, powerup_ready_error_mv), powerup_order | 7.53 us, 0.19 mV (make powerup); in the wrong order READY rises 7.53 us after PD falls, with VDD at 1.41 V and VREF at 82 mV (make powerup_order CORNER=tt) | met for the pins table's order |

The wrong order (powerup_order) is a recorded run, not a row: it shows why the pins table demands
that PD stay high or RST_N low until VDD reaches 3.0 V.
