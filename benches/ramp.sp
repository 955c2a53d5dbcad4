* ramp: whole converter from reset on a slow differential ramp over the whole full scale, or on a tone
.include $ROOT/spice/sar_core.sp
.include $ROOT/benches/bench_env.sp

* 38.46 ns rather than 38.4615 ns: the first converter stopped with "timestep too small" exactly on
* the seventh rising edge with the longer period
.param period=38.46n
.param first_sample={192.3n+500n}
.param last_sample={192.3n+3000n}
.param stop=3.62u

* A tone near Nyquist takes the ramp's place when ramp=0 and tone_fraction is set: tone_cycles in
* tone_samples conversions from the second sample, half a sample step off the zero crossings.
.param ramp=1
.param tone_fraction=0
.param tone_cycles=7
.param tone_samples=16
.param tone_frequency={tone_cycles/(tone_samples*13*period)}
.param tone_phase={360*(0.5/tone_samples - tone_frequency*first_sample)}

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

* differential ramp, from -vref at the second sample to +vref at the seventh, plus the tone
vinp_ramp inp_ramp 0 pwl(0 {vcm-ramp*vref/2} {first_sample} {vcm-ramp*vref/2} {last_sample} {vcm+ramp*vref/2} 5u {vcm+ramp*vref/2})
vinn_ramp inn_ramp 0 pwl(0 {vcm+ramp*vref/2} {first_sample} {vcm+ramp*vref/2} {last_sample} {vcm-ramp*vref/2} 5u {vcm-ramp*vref/2})
vinp_source inp_source inp_ramp sin(0 {tone_fraction*vref/2} {tone_frequency} 0 0 {tone_phase})
vinn_source inn_source inn_ramp sin(0 {-tone_fraction*vref/2} {tone_frequency} 0 0 {tone_phase})
xinp vinp inp_source analog_drive
xinn vinn inn_source analog_drive

xcore vinp vinn vrefp vcm avdd 0 dvdd 0 track cmp_clk dec
+ hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 sar_core

* logic in co-simulation
* Every net between the logic and the analog core passes a kit buffer at transistor level, so the
* core sees real edges and the buffer sees the core's load. The output delay stands for the
* flip-flop's clock-to-output time less the buffer's, measured at the corner.
aclock [clk rst_n dec_logic] [clk_digital rst_digital dec_digital] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
xdec dec_logic dec dvdd 0 sg13g2_buf_1
alogic [clk_digital rst_digital dec_digital]
+ [track_digital cmp_digital hi8_digital hi7_digital hi6_digital hi5_digital hi4_digital hi3_digital hi2_digital hi1_digital hi0_digital
+ lo8_digital lo7_digital lo6_digital lo5_digital lo4_digital lo3_digital lo2_digital lo1_digital lo0_digital
+ dout9_digital dout8_digital dout7_digital dout6_digital dout5_digital dout4_digital dout3_digital dout2_digital dout1_digital dout0_digital dvalid_digital]
+ logic
.model logic d_cosim simulation="ivlng" sim_args=["logic_cosim.vvp"] delay={bridge_delay}
aboundary [track_digital cmp_digital hi8_digital hi7_digital hi6_digital hi5_digital hi4_digital hi3_digital hi2_digital hi1_digital hi0_digital
+ lo8_digital lo7_digital lo6_digital lo5_digital lo4_digital lo3_digital lo2_digital lo1_digital lo0_digital]
+ [track_q cmp_q hi8_q hi7_q hi6_q hi5_q hi4_q hi3_q hi2_q hi1_q hi0_q lo8_q lo7_q lo6_q lo5_q lo4_q lo3_q lo2_q lo1_q lo0_q] logic_output
aoutputs [dout9_digital dout8_digital dout7_digital dout6_digital dout5_digital dout4_digital dout3_digital dout2_digital dout1_digital dout0_digital dvalid_digital]
+ [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
xbtrack track track_q dvdd 0 sg13g2_buf_1
xbstrobe cmp_clk cmp_q dvdd 0 sg13g2_buf_1
xbhi8 hi8 hi8_q dvdd 0 sg13g2_buf_1
xbhi7 hi7 hi7_q dvdd 0 sg13g2_buf_1
xbhi6 hi6 hi6_q dvdd 0 sg13g2_buf_1
xbhi5 hi5 hi5_q dvdd 0 sg13g2_buf_1
xbhi4 hi4 hi4_q dvdd 0 sg13g2_buf_1
xbhi3 hi3 hi3_q dvdd 0 sg13g2_buf_1
xbhi2 hi2 hi2_q dvdd 0 sg13g2_buf_1
xbhi1 hi1 hi1_q dvdd 0 sg13g2_buf_1
xbhi0 hi0 hi0_q dvdd 0 sg13g2_buf_1
xblo8 lo8 lo8_q dvdd 0 sg13g2_buf_1
xblo7 lo7 lo7_q dvdd 0 sg13g2_buf_1
xblo6 lo6 lo6_q dvdd 0 sg13g2_buf_1
xblo5 lo5 lo5_q dvdd 0 sg13g2_buf_1
xblo4 lo4 lo4_q dvdd 0 sg13g2_buf_1
xblo3 lo3 lo3_q dvdd 0 sg13g2_buf_1
xblo2 lo2 lo2_q dvdd 0 sg13g2_buf_1
xblo1 lo1 lo1_q dvdd 0 sg13g2_buf_1
xblo0 lo0 lo0_q dvdd 0 sg13g2_buf_1

* The whole converter has no operating point without a large gmin or a shunt on every node, and
* either drains the top plates through the 512 internal nodes of each array half (1e10 ohm a node is
* about 20 Mohm a plate). So the run starts from uic with only the board and pin nodes of the rails at
* their levels, and the chip powers up from zero through its bond wires during reset.
.ic v(xavdd.board)={vdd} v(xavdd.bond)={vdd} v(xavdd.sense)={vdd} v(avdd)={vdd}
.ic v(xdvdd.board)={vdd} v(xdvdd.bond)={vdd} v(xdvdd.sense)={vdd} v(dvdd)={vdd}
.ic v(xvrefp.board)={vref} v(xvrefp.bond)={vref} v(xvrefp.sense)={vref} v(vrefp)={vref}
.ic v(xvcm.board)={vcm} v(xvcm.bond)={vcm} v(xvcm.sense)={vcm} v(vcm)={vcm}
.option method=gear reltol=1e-4 abstol=1e-9 itl4=100 klu
.tran 1n {stop} uic
.control
set num_threads=1
save inp_source inn_source dvalid track dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 cmp_clk xcore.topp xcore.topn
run

* The records keep the simulator's own timepoints. Resampled on a 1 ns grid, a track edge that falls
* within one grid step reads up to 0.25 ns off, which moves a near-Nyquist input by about 0.7 LSB.
set wr_singlescale
wrdata ramp.txt inp_source inn_source track dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
wrdata plates.txt cmp_clk xcore.topp xcore.topn
rusage totalcputime
.endc
.end
