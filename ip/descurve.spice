.include sg13g2_stdcell.spice
.include ip/analog.spice

* SEQUENCER WITH ITS PIN CELLS
* CLOCK is a digital node, driven by the CLK pin's cell in descurve and straight by the clocked
* benches: through the cell every clock edge is an analog event of the whole circuit.
.subckt descurve_sequencer VDDD VSS PD CLOCK RST_N KICK FC READY

* input cells: the sequencer's pin load and a full-swing edge for the bridge
XIPD  pd_cell    PD    VDDD VSS sg13g2_buf_1
XIRST rst_n_cell RST_N VDDD VSS sg13g2_buf_1

* bridges and sequencer, delays as a sg13g2 flop at 1.2 V: 0.1 ns in, 0.3 ns clock to output, 0.1 ns edges out
* thresholds at vddd/2; out_high follows vddd
ABIN  [%vd(pd_cell VSS) %vd(rst_n_cell VSS)] [pd_digital rst_n_digital] input_bridge
.model input_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n
ASEQ  [pd_digital rst_n_digital CLOCK] [ready_digital fc_digital kick_digital] sequencer
.model sequencer d_cosim simulation="$ROOT/build/descurve_seq_cosim.so" delay=0.3n
ABOUT [ready_digital fc_digital kick_digital] [%vd(ready_bridge VSS) %vd(fc_bridge VSS) %vd(kick_bridge VSS)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.1n t_fall=0.1n

* output cells: real drive into ctrl's level shifters and the READY pin
XOKICK  KICK  kick_bridge  VDDD VSS sg13g2_buf_1
XOFC    FC    fc_bridge    VDDD VSS sg13g2_buf_1
XOREADY READY ready_bridge VDDD VSS sg13g2_buf_2

.ends descurve_sequencer

* CLK PIN
.subckt descurve_clock_input VDDD VSS CLK CLOCK
XICLK clk_cell CLK VDDD VSS sg13g2_buf_1
ABCLK [%vd(clk_cell VSS)] [CLOCK] clock_bridge
.model clock_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n
.ends descurve_clock_input

* MACRO, CLOCK ALREADY DIGITAL
.subckt descurve_digital_clock VDD VDDD VSS PD CLOCK RST_N VREF READY
XANALOG    VDD VDDD VSS PD kick fc VREF descurve_analog
XSEQUENCER VDDD VSS PD CLOCK RST_N kick fc READY descurve_sequencer
.ends descurve_digital_clock

* MACRO
.subckt descurve VDD VDDD VSS PD CLK RST_N VREF READY
XCLOCK VDDD VSS CLK clock descurve_clock_input
XMACRO VDD VDDD VSS PD clock RST_N VREF READY descurve_digital_clock
.ends descurve
