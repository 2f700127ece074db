* The chip's 10 MHz clock enters the sequencer as a digital signal from time 0, rising at 25.76 ns
* and every 100 ns after, as the CLK pin's cell and bridge deliver the pin's 1 ns edge at tt (bench
* clk_in). Vstep drives nothing: its corners at 25 and 26 ns of each cycle, from cycle first on, are
* breakpoints of the solver around the edge. With the clock's events alone, the KICK edge 0.3 ns
* after a clock edge stopped the run at fast_hot (timestep too small), and a square wave through a
* bridge, four corners a cycle, cost 45 % more than these two (wake at tt).
.subckt bench_clock CLOCK first=0
Vcontrol control 0 1
Aclock   control CLOCK clock
.model clock d_osc cntl_array=[0 2] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=87.26
Vstep    step 0 pwl(0 0 {25n + first*100n} 0 {26n + first*100n} 1 {125n + first*100n} 0) r={25n + first*100n}
Rstep    step 0 1k
.ends bench_clock
