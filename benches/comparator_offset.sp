* comparator_offset: trip point of the comparator on its real load, under the kit's mismatch
.include $ROOT/benches/bench_env.sp
.include sg13g2_stdcell.spice

.param period=38.46n
.param first=19.23n
.param span=64m
.param center=0
.param strobes=32
.param ramp_start={first+period}
.param ramp_stop={ramp_start+strobes*period}
.param stop={ramp_stop+2*period}

* supplies
xvdd avdd board_rail level={vdd}
xvss avss board_rail level=0
xdvdd dvdd board_rail level={vdd}

* Slow differential ramp over span around center at vcm. A coarse ramp of 2 mV a strobe finds the
* trip point, and a fine one of 0.25 mV a strobe around it measures it. The top plates are each a
* 9.9 pF cap_cmim, as the array presents them.
vsrcp srcp 0 pwl(0 {vcm+(center-span/2)/2} {ramp_start} {vcm+(center-span/2)/2} {ramp_stop} {vcm+(center+span/2)/2})
vsrcn srcn 0 pwl(0 {vcm-(center-span/2)/2} {ramp_start} {vcm-(center-span/2)/2} {ramp_stop} {vcm-(center+span/2)/2})
xdrvp inp srcp analog_drive
xdrvn inn srcn analog_drive
xtopp inp 0 cap_cmim w=81u l=81u
xtopn inn 0 cap_cmim w=81u l=81u

* strobe at 26 MHz, and the flip-flop that registers dec on the falling edge
vclk clksrc 0 pulse(0 {vdd} {first-0.15n} 0.3n 0.3n {period/2-0.3n} {period})
xclk clk clksrc logic_drive
vffclk ffsrc 0 pulse({vdd} 0 {first-0.15n} 0.3n 0.3n {period/2-0.3n} {period})
xffclk ffclk ffsrc logic_drive

xdut inp inn clk dec avdd avss comparator
xff ffq ffqn ffclk dec dvdd dvdd 0 sg13g2_dfrbp_1
xwire dec 0 cparasitic c=5f

.option method=gear reltol=1e-4
.tran 0.1n {stop}
.control
set num_threads=1
save inp inn clk ffq
run

* The flip-flop output rises about 21 ns after the strobe that first decided 1.
let vdiff = v(inp) - v(inn)
meas tran flipped when v(ffq)=0.6 rise=1
let strobe = flipped - 21n
meas tran coarse find vdiff at=strobe
alterparam span = 8m
alterparam center = $&coarse
reset
run
linearize inp inn clk ffq
set wr_singlescale
wrdata offset.txt inp inn clk ffq
rusage totalcputime
.endc
.end
