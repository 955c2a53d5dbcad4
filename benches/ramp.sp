* ramp: whole converter on a slow differential ramp over the whole full scale, from reset
.include $ROOT/spice/sar_adc.sp
.include $ROOT/benches/bench_env.sp

* 38.46 ns rather than 38.4615 ns. With the longer period the converter stopped with "timestep too
* small" exactly on the seventh rising clock edge under every solver setting tried, and the shorter one
* runs past it.
.param period=38.46n
.param first_sample={18*period}
.param last_sample={57*period}

* board supplies and references
xavdd avdd board_rail level={vdd}
xdvdd dvdd board_rail level={vdd}
xvrefp vrefp board_rail level={vref}
xvcm vcm board_rail level={vcm}

* clock and reset, released between clock edges
vclk clk_source 0 pulse(0 {vdd} {period/2} 0.3n 0.3n {period/2-0.3n} {period})
xclk clk clk_source logic_drive
vrst rst_source 0 pwl(0 0 40n 0 40.3n {vdd})
xrst rst_n rst_source logic_drive

* differential ramp, from -vref at the second sample to +vref at the fifth
vinp_source inp_source 0 pwl(0 {vcm-vref/2} {first_sample} {vcm-vref/2} {last_sample} {vcm+vref/2} 3u {vcm+vref/2})
vinn_source inn_source 0 pwl(0 {vcm+vref/2} {first_sample} {vcm+vref/2} {last_sample} {vcm-vref/2} 3u {vcm-vref/2})
xinp vinp inp_source analog_drive
xinn vinn inn_source analog_drive

xadc vinp vinn vrefp vcm avdd 0 dvdd 0 clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid sar_adc

* output loads
cd9 dout9 0 10f
cd8 dout8 0 10f
cd7 dout7 0 10f
cd6 dout6 0 10f
cd5 dout5 0 10f
cd4 dout4 0 10f
cd3 dout3 0 10f
cd2 dout2 0 10f
cd1 dout1 0 10f
cd0 dout0 0 10f
cdv dvalid 0 10f

* Without these the Newton iteration fails a few nanoseconds after some clock edges and the step
* collapses against the supply network: a looser current tolerance, a larger gmin, more iterations
* a step, a high-value shunt on every node, and the KLU solver.
.option method=gear abstol=1e-9 gmin=1e-10 itl4=100 rshunt=1e10 klu reltol=1e-4
.control
set num_threads=1
save inp_source inn_source dvalid xadc.track dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 1n 2.64u
linearize inp_source inn_source dvalid xadc.track dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
set wr_singlescale
wrdata ramp.txt inp_source inn_source xadc.track dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
