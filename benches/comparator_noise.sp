* comparator_noise: input-referred noise of the comparator, estimated from .noise
.include $ROOT/benches/bench_env.sp

* This is an estimate. ngspice has no periodic noise analysis and its devices are silent in
* transient, so a transient copy of the comparator gives the integration time and the operating
* point, and a second copy is held there (clock high, preamp outputs forced by bench sources) for
* .noise. The short-circuit current noise of the held outputs, referred to the input, is weighted
* by the integrator response sinc^2(pi f T) (noise bandwidth 1/(2 T)). The latch term is taken
* the same way at the trip point and divided by the preamp gain. Run .noise without KLU, which
* returns wrong spectra.

.param period=38.4615n
.param first=19.23n
.param lsb={2*vref/1024}
.param step={4*lsb}

* supplies
xvdd avdd board_rail level={vdd}
xvss avss board_rail level=0
xvddn avddn board_rail level={vdd}
xvssn avssn board_rail level=0
vprobe vddprobe 0 {vdd}
vlsb lsbprobe 0 {lsb}
vstep stepprobe 0 {step}

* transient copy at vcm, 4 LSB input
vsrcp srcp 0 {vcm+step/2}
vsrcn srcn 0 {vcm-step/2}
xdrvp inp srcp analog_drive
xdrvn inn srcn analog_drive
xtopp inp 0 cap_cmim w=81u l=81u
xtopn inn 0 cap_cmim w=81u l=81u
vclk clksrc 0 pulse(0 {vdd} {first-0.15n} 0.3n 0.3n {period/2-0.3n} {period})
xclk clk clksrc logic_drive
xtran inp inn clk dec avdd avss comparator
xload dec 0 cparasitic c=8f

* held copy for .noise
* The noise is referred to the comparator's pins, so the held copy's inputs hang on their sources
* through 1 ohm. Behind the 50 ohm drive the top plates' 9.9 pF put a pole at 320 MHz, and above it
* the referred spectrum rises as fast as the integrator's weight falls, up to the end of the sweep.
vnoisep nsrcp 0 dc {vcm} ac 1
vnoisen nsrcn 0 dc {vcm}
rndrvp ninp nsrcp 1
rndrvn ninn nsrcn 1
xntopp ninp 0 cap_cmim w=81u l=81u
xntopn ninn 0 cap_cmim w=81u l=81u
vnclk nclksrc 0 {vdd}
xnclk nclk nclksrc logic_drive
xnoise ninp ninn nclk ndec avddn avssn comparator
xnload ndec 0 cparasitic c=8f

* output holds and their current sense
* The holds join the inner nets by their flattened names (xnoise.fp), so those nets must keep
* their names in an extracted netlist.
vholdp xnoise.fp 0 dc 0 ac 1
vholdn xnoise.fn 0 dc 0
vholdlp xnoise.latp 0 dc {vdd}
vholdln xnoise.latn 0 dc {vdd}
hsensep sensep 0 vholdp 1
hsensen sensen 0 vholdn 1
hsenselp senselp 0 vholdlp 1
hsenseln senseln 0 vholdln 1

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vddprobe) v(lsbprobe) v(stepprobe) v(xtran.clkb) v(xtran.fp) v(xtran.fn) v(xtran.latp) v(xtran.latn)
tran 10p 76n
let vsupply = v(vddprobe)[0]
let lsb = v(lsbprobe)[0]
let step = v(stepprobe)[0]
let half = vsupply/2
let trip = 0.9*vsupply
let start = 0.99*vsupply

* Integration window of the second decision. The lower latch node is tracked, because at -40 C the
* losing node never falls as far as the trip level.
meas tran edge when v(xtran.clkb)=$&half fall=2
let lower = v(xtran.latp) - (v(xtran.latp) - v(xtran.latn))*(v(xtran.latn) lt v(xtran.latp))
meas tran tripped when lower=$&trip fall=1 td=$&edge
meas tran latch_on when lower=$&start fall=1 td=$&edge
let tint = tripped - edge
let tlatch = tripped - latch_on
let middle = edge + tint/2
meas tran mid_p find v(xtran.fp) at=$&middle
meas tran mid_n find v(xtran.fn) at=$&middle
meas tran end_p find v(xtran.fp) at=$&tripped
meas tran end_n find v(xtran.fn) at=$&tripped
let level_mid = (mid_p + mid_n)/2
let level_end = (end_p + end_n)/2
let gain = (end_n - end_p)/step
let hold = 0.95*vsupply
set tint = "$&tint"
set tlatch = "$&tlatch"
set gain = "$&gain"
set lsb = "$&lsb"
save all

* preamp at mid-integration
alter vholdp dc = $&level_mid
alter vholdn dc = $&level_mid
alter vholdlp dc = $&hold
alter vholdln dc = $&hold
noise v(sensep,sensen) vnoisep dec 20 1e3 1e11
setplot noise1
let x = pi*frequency*$tint
let weight = (sin(x)/x)^2
let density = inoise_spectrum^2
let total = integ(density*weight)
let last = total[length(total)-1]
set var_preamp = "$&last"
let white = sqrt(density[length(density)-41])*1e9
set white = "$&white"

* latch at the trip point, referred to its gates, then through the preamp gain
setplot tran1
alter vholdp dc = $&level_end
alter vholdn dc = $&level_end
noise v(senselp,senseln) vholdp dec 20 1e3 1e11
setplot noise3
let x = pi*frequency*$tlatch
let weight = (sin(x)/x)^2
let density = inoise_spectrum^2
let total = integ(density*weight)
let var_latch = total[length(total)-1]/$gain^2

let tint_ns = $tint*1e9
let tlatch_ns = $tlatch*1e9
let preamp_lsb = sqrt($var_preamp)/$lsb
let latch_lsb = sqrt(var_latch)/$lsb
let noise_lsb = sqrt($var_preamp + var_latch)/$lsb
echo "integration $&tint_ns ns, latch window $&tlatch_ns ns, preamp gain $gain"
echo "white density $white nV/rtHz at 1 GHz"
echo "preamp $&preamp_lsb LSB, latch $&latch_lsb LSB"
echo "noise_lsb = $&noise_lsb"
.endc
.end
