* cdac_parasitic: differential top-plate step of the array alone for a capacitor 8 step, against 256/512 of it
.include $ROOT/benches/bench_env.sp

.param t_step=2n
.param t_read=12n
vtimes_step step_time 0 {t_step}
vtimes_read read_time 0 {t_read}

* bottom plates through 50 ohm: capacitor 8 steps in opposite directions, the rest stay at vcm
vrest rest 0 {vcm}
vstep_p step_p 0 pwl(0 {vcm} {t_step} {vcm} {t_step+0.3n} {vref})
vstep_n step_n 0 pwl(0 {vcm} {t_step} {vcm} {t_step+0.3n} 0)
xdrive_p8 bp8 step_p analog_drive
xdrive_n8 bn8 step_n analog_drive
xdrive_p7 bp7 rest analog_drive
xdrive_p6 bp6 rest analog_drive
xdrive_p5 bp5 rest analog_drive
xdrive_p4 bp4 rest analog_drive
xdrive_p3 bp3 rest analog_drive
xdrive_p2 bp2 rest analog_drive
xdrive_p1 bp1 rest analog_drive
xdrive_p0 bp0 rest analog_drive
xdrive_n7 bn7 rest analog_drive
xdrive_n6 bn6 rest analog_drive
xdrive_n5 bn5 rest analog_drive
xdrive_n4 bn4 rest analog_drive
xdrive_n3 bn3 rest analog_drive
xdrive_n2 bn2 rest analog_drive
xdrive_n1 bn1 rest analog_drive
xdrive_n0 bn0 rest analog_drive
xdrive_vcm vcm rest analog_drive

* The top plates hold their sampled charge. A 1 Gohm bleed gives them a DC path and moves
* them by about 1 uV over the run.
.ic v(topp)={vcm} v(topn)={vcm}
rbleed_p topp rest 1g
rbleed_n topn rest 1g

xarray topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 cdac

.control
set num_threads=1
save topp topn bp8 bn8 step_time read_time
tran 10p 14n
let t_before = v(step_time)[0] - 0.1n
let t_after = v(read_time)[0]

let top = v(topp) - v(topn)
let bottom = v(bp8) - v(bn8)
meas tran top_before find top at=$&t_before
meas tran top_after find top at=$&t_after
meas tran bottom_before find bottom at=$&t_before
meas tran bottom_after find bottom at=$&t_after

* capacitor 8 is 256 of the 512 units on each side
let ideal = (bottom_after - bottom_before) * 256/512
let top_step_mv = (top_after - top_before) * 1e3
let parasitic_pct = (1 - (top_after - top_before)/ideal) * 100
echo "top_step_mv = $&top_step_mv"
echo "parasitic_pct = $&parasitic_pct"
rusage totalcputime
.endc
.end
