* switch: series on-resistance of one sampling switch on its half of the array, over the input range
.include $ROOT/benches/bench_env.sp

* Two tracking phases of two clocks, one clock of hold between them, six input levels in the first
* and five in the second. Each level dwells a sixth of a track and is read 0.5 ns before it moves.
.param clock=38.46n
.param start=40n
.param track_high={2*clock}
.param second={start+3*clock}
.param dwell={track_high/6}
.param second_dwell={track_high/5}
.param step=1n
vtimes_start start_time 0 {start}
vtimes_second second_time 0 {second}
vtimes_dwell dwell_time 0 {dwell}
vtimes_second_dwell second_dwell_time 0 {second_dwell}
vhalf half_level 0 {vdd/2}

* board supplies and references
xavdd avdd board_rail level={vdd}
xavss avss board_rail level=0
xvrefp vrefp board_rail level={vref}
xvcm vcm board_rail level={vcm}
xdvdd dvdd board_rail level={vdd}
xdvss dvss board_rail level=0
xdecap vrefp vcm avdd avss dvdd dvss decap

* track as the logic drives it
vtrack track_source 0 pwl(0 0 {start} 0 {start+0.3n} {vdd} {start+track_high} {vdd} {start+track_high+0.3n} 0
+ {second} 0 {second+0.3n} {vdd} {second+track_high} {vdd} {second+track_high+0.3n} 0)
xtrack track track_source logic_drive
xwtrack track avss cparasitic c=25f

* input levels 0 to 0.5 V, then 0.6 to 1.0 V
vin_source in_source 0 pwl(0 0
+ {start+dwell} 0 {start+dwell+step} 0.1 {start+2*dwell} 0.1 {start+2*dwell+step} 0.2
+ {start+3*dwell} 0.2 {start+3*dwell+step} 0.3 {start+4*dwell} 0.3 {start+4*dwell+step} 0.4
+ {start+5*dwell} 0.4 {start+5*dwell+step} 0.5 {second-10n} 0.5 {second-10n+step} 0.6
+ {second+second_dwell} 0.6 {second+second_dwell+step} 0.7 {second+2*second_dwell} 0.7 {second+2*second_dwell+step} 0.8
+ {second+3*second_dwell} 0.8 {second+3*second_dwell+step} 0.9 {second+4*second_dwell} 0.9 {second+4*second_dwell+step} 1.0)
xin vin in_source analog_drive

* The probe draws about 0.2 mA through the switch toward mid-range, 0.1 V from each level.
vprobe_source probe 0 pwl(0 0.1
+ {start+dwell} 0.1 {start+dwell+step} 0.2 {start+2*dwell} 0.2 {start+2*dwell+step} 0.3
+ {start+3*dwell} 0.3 {start+3*dwell+step} 0.4 {start+4*dwell} 0.4 {start+4*dwell+step} 0.5
+ {start+5*dwell} 0.5 {start+5*dwell+step} 0.6 {second-10n} 0.6 {second-10n+step} 0.5
+ {second+second_dwell} 0.5 {second+second_dwell+step} 0.6 {second+2*second_dwell} 0.6 {second+2*second_dwell+step} 0.7
+ {second+3*second_dwell} 0.7 {second+3*second_dwell+step} 0.8 {second+4*second_dwell} 0.8 {second+4*second_dwell+step} 0.9)
rprobe top probe 500

xswitch vin top bot5 track vcm avdd avss bootstrap_switch

* P half of the array on the top plate, N half idle at vcm
xarray top vcm bp8 bp7 bp6 bot5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm avss cdac
xcomparator top vcm avss dec avdd avss comparator
xwdec dec avss cparasitic c=6f

* Drivers start with every pair moved, so that their vcm boosts are charged as in operation, and
* return to vcm 10 ns in. From then on they hold vcm, pair 5 released while tracking.
vinit_source init_source 0 pwl(0 {vdd} 10n {vdd} 10.3n 0)
xinit init init_source logic_drive
xwinit init avss cparasitic c=12f
xdriver8 init avss avss bp8 bn8 vrefp vcm avdd avss dac_driver weight=256
xdriver7 init avss avss bp7 bn7 vrefp vcm avdd avss dac_driver weight=128
xdriver6 init avss avss bp6 bn6 vrefp vcm avdd avss dac_driver weight=64
xdriver5 init avss track bot5 bn5 vrefp vcm avdd avss dac_driver weight=32
xdriver4 init avss avss bp4 bn4 vrefp vcm avdd avss dac_driver weight=16
xdriver3 init avss avss bp3 bn3 vrefp vcm avdd avss dac_driver weight=8
xdriver2 init avss avss bp2 bn2 vrefp vcm avdd avss dac_driver weight=4
xdriver1 init avss avss bp1 bn1 vrefp vcm avdd avss dac_driver weight=2
xdriver0 init avss avss bp0 bn0 vrefp vcm avdd avss dac_driver weight=1

.option method=gear reltol=1e-4
.control
set num_threads=1
save all
* ends 10 ns after the second sampling edge
tran 0.05n 243n 0 0.5n
set filetype=binary
write stress.raw

let start = v(start_time)[0]
let second = v(second_time)[0]
let dwell = v(dwell_time)[0]
let second_dwell = v(second_dwell_time)[0]
let half = v(half_level)[0]

* on-resistance at each level
let drop = v(vin) - v(top)
let probe_current = (v(top) - v(probe))/500
let ron_ohm = 0
let k = 0
while k < 11
  if k < 6
    let t = start + (k + 1)*dwell - 0.5n
  else
    let t = second + (k - 5)*second_dwell - 0.5n
  end
  meas tran level find v(vin) at=$&t
  meas tran level_drop find drop at=$&t
  meas tran level_current find probe_current at=$&t
  let level_ron = level_drop/level_current
  echo "level $&level V: $&level_ron ohm"
  let ron_ohm = (ron_ohm + level_ron + abs(ron_ohm - level_ron))/2
  let k = k + 1
end
echo "ron_ohm = $&ron_ohm"

* track's falling 50% point to the gate halfway down from its tracking level to the input, at both
* sampling edges
let gate_over = v(xswitch.gate) - v(vin)
let gate_delay_ns = 0
let edge = 1
while edge < 3
  meas tran track_fall when v(track)=$&half fall=$&edge
  meas tran gate_tracking find gate_over at=$&track_fall
  let gate_half = gate_tracking/2
  meas tran gate_fall when gate_over=$&gate_half fall=1 from=$&track_fall
  let delay = (gate_fall - track_fall)*1e9
  echo "sampling edge $&edge: gate $&delay ns after track"
  let gate_delay_ns = (gate_delay_ns + delay + abs(gate_delay_ns - delay))/2
  let edge = edge + 1
end
echo "gate_delay_ns = $&gate_delay_ns"
rusage totalcputime
.endc
.end
