* sampler: both sampling switches on the array, held samples of a full-scale tone at the converter's own rate
.include $ROOT/benches/bench_env.sp
.include sg13g2_stdcell.spice

* One sample a conversion of 13 clocks, track high for the first two. The held value is read at the
* first comparison, half a clock after the sampling edge. The first sample only warms up the switch.
.param samples=16
.param cycles=7
.param clock=38.46n
.param period={13*clock}
.param start=40n
.param track_high={2*clock}
.param first_edge={start+track_high}
.param tone={cycles/(samples*period)}
.param stop={first_edge+samples*period+clock/2+4n}
vtimes_first first_read 0 {first_edge+period+clock/2}
vtimes_period period_time 0 {period}
vcount sample_count 0 {samples}
vlevel track_level 0 {vdd/2}

* board supplies and references
xavdd avdd board_rail level={vdd}
xavss avss board_rail level=0
xvrefp vrefp board_rail level={vref}
xvcm vcm board_rail level={vcm}
xdvdd dvdd board_rail level={vdd}
xdvss dvss board_rail level=0
xdecap vrefp vcm avdd avss dvdd dvss decap

* full-scale differential tone, coherent over the kept samples
vinp_source inp_source 0 sin({vcm} {vref/2} {tone})
vinn_source inn_source 0 sin({vcm} {-vref/2} {tone})
xinp vinp inp_source analog_drive
xinn vinn inn_source analog_drive

* track through the kit's buffer, as the logic drives it; comparator held in reset
vtrack track_source 0 pulse(0 {vdd} {start} 0.3n 0.3n {track_high-0.3n} {period})
xtrack track_logic track_source logic_drive
xbtrack track track_logic dvdd dvss sg13g2_buf_1
xwtrack track avss cparasitic c=25f

xswitchp vinp topp bp5 track vcm avdd avss bootstrap_switch
xswitchn vinn topn bn5 track vcm avdd avss bootstrap_switch

xarray topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm avss cdac
xcomparator topp topn avss dec avdd avss comparator
xwdec dec avss cparasitic c=6f

* The pairs move as a conversion moves them: one clock after each sampling edge every pair leaves
* vcm in the direction that brings the top plates together (the sign of the tone at that edge), and
* all return as track rises. With the pairs held at vcm for the whole run, the held samples at
* fast_hot read about 4 dB more third harmonic than the converter's own.
.param edge=0.3n
vwindow window 0 pulse(0 {vdd} {first_edge+clock} {edge} {edge} {period-track_high-clock-edge} {period})
.func sampled(t) {first_edge + floor((t - first_edge)/period)*period}
bmove_hi hi_source 0 v=v(window)*(sin(2*pi*tone*sampled(time)) < 0 ? 1 : 0)
bmove_lo lo_source 0 v=v(window)*(sin(2*pi*tone*sampled(time)) > 0 ? 1 : 0)
xmove_hi move_hi hi_source logic_drive
xmove_lo move_lo lo_source logic_drive
xwmove_hi move_hi avss cparasitic c=12f
xwmove_lo move_lo avss cparasitic c=12f
xdriver8 move_hi move_lo avss bp8 bn8 vrefp vcm avdd avss dac_driver weight=256
xdriver7 move_hi move_lo avss bp7 bn7 vrefp vcm avdd avss dac_driver weight=128
xdriver6 move_hi move_lo avss bp6 bn6 vrefp vcm avdd avss dac_driver weight=64
xdriver5 move_hi move_lo track bp5 bn5 vrefp vcm avdd avss dac_driver weight=32
xdriver4 move_hi move_lo avss bp4 bn4 vrefp vcm avdd avss dac_driver weight=16
xdriver3 move_hi move_lo avss bp3 bn3 vrefp vcm avdd avss dac_driver weight=8
xdriver2 move_hi move_lo avss bp2 bn2 vrefp vcm avdd avss dac_driver weight=4
xdriver1 move_hi move_lo avss bp1 bn1 vrefp vcm avdd avss dac_driver weight=2
xdriver0 move_hi move_lo avss bp0 bn0 vrefp vcm avdd avss dac_driver weight=1

* The top plates, the boost wells and the comparator's tail float in hold, and the operating point
* fails gmin and source stepping even with .nodeset on them. A 1 Tohm shunt on every node gives them
* a path. Each array half hangs 512 internal nodes on its top plate, so a plate sees about 2 Gohm,
* which drains a held sample by about 2 uV (0.001 LSB) over the 19 ns to its read.
.option method=gear reltol=1e-4 rshunt=1e12
.tran 0.1n {stop} 0 1n
.control
set num_threads=1
save topp topn track first_read period_time sample_count track_level
run

* the first kept sampling instant, timed as the ramp times its own
let half = v(track_level)[0]
meas tran track_fall when v(track)=$&half fall=2

let first_read = v(first_read)[0]
let period = v(period_time)[0]
let samples = floor(v(sample_count)[0] + 0.5)

* differential top voltage at each first comparison
let held = vector(samples)
let instants = vector(samples)
let diff = v(topp) - v(topn)
let k = 0
while k < samples
  let t = first_read + k*period
  let after = floor(mean(time lt t)*length(time) + 0.5)
  let before = after - 1
  let w = (t - time[before])/(time[after] - time[before])
  let held[k] = diff[before] + w*(diff[after] - diff[before])
  let instants[k] = t
  let k = k + 1
end

set wr_singlescale
setplot new
let time = tran1.instants
let held = tran1.held
wrdata sampler.txt held
rusage totalcputime
.endc
.end
