* hold: a full-scale sample held through a whole conversion with the drivers stepping, then returned
.include $ROOT/benches/bench_env.sp

* Timing of the converter: the sample is taken on track's fall, pair 8 switches one clock later and
* pair 0 nine clocks later, and every pair returns to vcm eleven clocks after the sample. Track stays
* low through the return, so the top plates come back to what they held. In the converter track
* rises on the return, which opens the midpoint ties; here they stay closed, and a top plate back
* near avss leaks toward its midpoint at vcm, about 0.03 LSB a nanosecond at fast_hot. That state
* never lasts in the converter, so the plates are read at 5 and 15 ns after the return, once they
* have settled, and the line through the two readings is taken back to the return edge. At slow_cold
* the plates take longer than 5 ns to come back, and the model's run reads them later.
.param clock=38.46n
.param start=40n
.param sample={start+2*clock}
.param return={sample+11*clock}
.param read_early=5n
.param read_late=15n
.param stop={return+read_late+1n}
vtimes_sample sample_time 0 {sample}
vtimes_return return_time 0 {return}
vtimes_clock clock_time 0 {clock}
vtimes_early early_time 0 {read_early}
vtimes_late late_time 0 {read_late}
vlsb lsb 0 {2*vref/1024}

* board supplies and references
xavdd avdd board_rail level={vdd}
xavss avss board_rail level=0
xvrefp vrefp board_rail level={vref}
xvcm vcm board_rail level={vcm}
xdvdd dvdd board_rail level={vdd}
xdvss dvss board_rail level=0
xdecap vrefp vcm avdd avss dvdd dvss decap

* full-scale differential input
vinp_source inp_source 0 {vcm+vref/2}
vinn_source inn_source 0 {vcm-vref/2}
xinp vinp inp_source analog_drive
xinn vinn inn_source analog_drive

* one track phase, then hold to the end
vtrack track_source 0 pwl(0 0 {start} 0 {start+0.3n} {vdd} {sample-0.15n} {vdd} {sample+0.15n} 0)
xtrack track track_source logic_drive
xwtrack track avss cparasitic c=25f

xswitchp vinp topp bp5 track vcm avdd avss bootstrap_switch
xswitchn vinn topn bn5 track vcm avdd avss bootstrap_switch

xarray topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm avss cdac
xcomparator topp topn avss dec avdd avss comparator
xwdec dec avss cparasitic c=6f

* Every decision of a full-scale positive sample is 1, so each pair takes its P plate to avss and its
* N plate to vrefp on its own clock. Before the sample all pairs start moved and return 10 ns in, so
* that their vcm boosts are charged.
vinit_source init_source 0 pwl(0 {vdd} 10n {vdd} 10.3n 0)
xinit init init_source logic_drive
xwinit init avss cparasitic c=12f
vlo8 lo8_source 0 pwl(0 0 {sample+1*clock-0.15n} 0 {sample+1*clock+0.15n} {vdd} {return-0.15n} {vdd} {return+0.15n} 0)
vlo7 lo7_source 0 pwl(0 0 {sample+2*clock-0.15n} 0 {sample+2*clock+0.15n} {vdd} {return-0.15n} {vdd} {return+0.15n} 0)
vlo6 lo6_source 0 pwl(0 0 {sample+3*clock-0.15n} 0 {sample+3*clock+0.15n} {vdd} {return-0.15n} {vdd} {return+0.15n} 0)
vlo5 lo5_source 0 pwl(0 0 {sample+4*clock-0.15n} 0 {sample+4*clock+0.15n} {vdd} {return-0.15n} {vdd} {return+0.15n} 0)
vlo4 lo4_source 0 pwl(0 0 {sample+5*clock-0.15n} 0 {sample+5*clock+0.15n} {vdd} {return-0.15n} {vdd} {return+0.15n} 0)
vlo3 lo3_source 0 pwl(0 0 {sample+6*clock-0.15n} 0 {sample+6*clock+0.15n} {vdd} {return-0.15n} {vdd} {return+0.15n} 0)
vlo2 lo2_source 0 pwl(0 0 {sample+7*clock-0.15n} 0 {sample+7*clock+0.15n} {vdd} {return-0.15n} {vdd} {return+0.15n} 0)
vlo1 lo1_source 0 pwl(0 0 {sample+8*clock-0.15n} 0 {sample+8*clock+0.15n} {vdd} {return-0.15n} {vdd} {return+0.15n} 0)
vlo0 lo0_source 0 pwl(0 0 {sample+9*clock-0.15n} 0 {sample+9*clock+0.15n} {vdd} {return-0.15n} {vdd} {return+0.15n} 0)
xlo8 lo8 lo8_source logic_drive
xlo7 lo7 lo7_source logic_drive
xlo6 lo6 lo6_source logic_drive
xlo5 lo5 lo5_source logic_drive
xlo4 lo4 lo4_source logic_drive
xlo3 lo3 lo3_source logic_drive
xlo2 lo2 lo2_source logic_drive
xlo1 lo1 lo1_source logic_drive
xlo0 lo0 lo0_source logic_drive
xwlo8 lo8 avss cparasitic c=12f
xwlo7 lo7 avss cparasitic c=12f
xwlo6 lo6 avss cparasitic c=12f
xwlo5 lo5 avss cparasitic c=12f
xwlo4 lo4 avss cparasitic c=12f
xwlo3 lo3 avss cparasitic c=12f
xwlo2 lo2 avss cparasitic c=12f
xwlo1 lo1 avss cparasitic c=12f
xwlo0 lo0 avss cparasitic c=12f
xdriver8 init lo8 avss bp8 bn8 vrefp vcm avdd avss dac_driver weight=256
xdriver7 init lo7 avss bp7 bn7 vrefp vcm avdd avss dac_driver weight=128
xdriver6 init lo6 avss bp6 bn6 vrefp vcm avdd avss dac_driver weight=64
xdriver5 init lo5 track bp5 bn5 vrefp vcm avdd avss dac_driver weight=32
xdriver4 init lo4 avss bp4 bn4 vrefp vcm avdd avss dac_driver weight=16
xdriver3 init lo3 avss bp3 bn3 vrefp vcm avdd avss dac_driver weight=8
xdriver2 init lo2 avss bp2 bn2 vrefp vcm avdd avss dac_driver weight=4
xdriver1 init lo1 avss bp1 bn1 vrefp vcm avdd avss dac_driver weight=2
xdriver0 init lo0 avss bp0 bn0 vrefp vcm avdd avss dac_driver weight=1

.option method=gear reltol=1e-4
.tran 0.1n {stop} 0 1n
.control
set num_threads=1
save topp topn sample_time return_time clock_time early_time late_time lsb
* ends 1 ns after the late reading
run
let sample = v(sample_time)[0]
let return = v(return_time)[0]
let clock = v(clock_time)[0]
let lsb = v(lsb)[0]

* held at the first comparison, against the same after every plate is back at vcm
let diff = v(topp) - v(topn)
let t_held = sample + clock/2
let t_early = return + v(early_time)[0]
let t_late = return + v(late_time)[0]
meas tran held find diff at=$&t_held
meas tran early find diff at=$&t_early
meas tran late find diff at=$&t_late
meas tran held_p find v(topp) at=$&t_held
meas tran early_p find v(topp) at=$&t_early
meas tran held_n find v(topn) at=$&t_held
meas tran early_n find v(topn) at=$&t_early
let back = early - (late - early)*v(early_time)[0]/(v(late_time)[0] - v(early_time)[0])
let droop_lsb = abs(back - held)/lsb
let return_leak_lsb_per_ns = (late - early)/10/lsb
let drift_p_mv = (early_p - held_p)*1e3
let drift_n_mv = (early_n - held_n)*1e3
echo "drift_p_mv = $&drift_p_mv"
echo "drift_n_mv = $&drift_n_mv"
echo "return_leak_lsb_per_ns = $&return_leak_lsb_per_ns"
echo "droop_lsb = $&droop_lsb"
rusage totalcputime
.endc
.end
