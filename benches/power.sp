* power: whole converter with its logic as transistors, pin currents after the bond wires
.include $ROOT/spice/sar_adc.sp
.include $ROOT/benches/bench_env.sp

* 38.46 ns, as in the ramp bench
.param period=38.46n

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

* slow ramp over half the full scale; conversions 2 to 4 sample it at -0.5, 0 and +0.5 V
vinp_source inp_source 0 pwl(0 {vcm-vref/4} 692.3n {vcm-vref/4} 1692.3n {vcm+vref/4} 3u {vcm+vref/4})
vinn_source inn_source 0 pwl(0 {vcm+vref/4} 692.3n {vcm+vref/4} 1692.3n {vcm-vref/4} 3u {vcm-vref/4})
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

* Start from uic with the rails' board and pin nodes at their levels, as the ramp does. A gmin or
* shunt large enough for an operating point drains the top plates through the array's internal nodes.
.ic v(xavdd.board)={vdd} v(xavdd.bond)={vdd} v(xavdd.sense)={vdd} v(avdd)={vdd}
.ic v(xdvdd.board)={vdd} v(xdvdd.bond)={vdd} v(xdvdd.sense)={vdd} v(dvdd)={vdd}
.ic v(xvrefp.board)={vref} v(xvrefp.bond)={vref} v(xvrefp.sense)={vref} v(vrefp)={vref}
.ic v(xvcm.board)={vcm} v(xvcm.bond)={vcm} v(xvcm.sense)={vcm} v(vcm)={vcm}
.option method=gear reltol=1e-4 abstol=1e-9 itl4=100 klu
.control
set num_threads=1
save inp_source inn_source dvalid xadc.track xadc.cmp_clk dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ avdd dvdd xavdd.source xdvdd.source xvrefp.source xvcm.source
+ v.xavdd.vsense#branch v.xdvdd.vsense#branch v.xvrefp.vsense#branch v.xvcm.vsense#branch
tran 1n 2.12u uic
rusage totalcputime

* power over conversions 2 to 4, from the rise of track for conversion 2
let supply = v(xavdd.source)[0]
let half = supply / 2
meas tran start when v(xadc.track)=$&half rise=2
let stop = start + 1.5u
meas tran charge_avdd integ i(v.xavdd.vsense) from=$&start to=$&stop
meas tran charge_dvdd integ i(v.xdvdd.vsense) from=$&start to=$&stop
meas tran charge_vrefp integ i(v.xvrefp.vsense) from=$&start to=$&stop
meas tran charge_vcm integ i(v.xvcm.vsense) from=$&start to=$&stop
let reference = v(xvrefp.source)[0]
let common = v(xvcm.source)[0]
let analog_uw = supply * charge_avdd / 1.5u * 1e6
let logic_uw = supply * charge_dvdd / 1.5u * 1e6
let vrefp_uw = reference * charge_vrefp / 1.5u * 1e6
let vcm_uw = common * charge_vcm / 1.5u * 1e6
let total_uw = analog_uw + logic_uw + vrefp_uw + vcm_uw
echo "analog_uw = $&analog_uw"
echo "logic_uw = $&logic_uw"
echo "vrefp_uw = $&vrefp_uw"
echo "vcm_uw = $&vcm_uw"
echo "total_uw = $&total_uw"

linearize inp_source inn_source xadc.track dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xadc.cmp_clk avdd dvdd xavdd.source xdvdd.source
set wr_singlescale
wrdata power.txt inp_source inn_source xadc.track dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xadc.cmp_clk avdd dvdd xavdd.source xdvdd.source
.endc
.end
