* sampler: both sampling switches on the array, 64 held samples of a full-scale tone
.include $ROOT/benches/bench_env.sp

* 38.46 ns, as in the ramp bench
.param clock=38.46n
* A sample needs its two-clock track and the hold edge after it, not the eleven decision clocks,
* so the bench samples every third clock and runs a quarter as long as at 2 MS/s.
.param period={3*clock}
.param track_high={2*clock}
.param start=40n
.param tone={7/(64*period)}

* board supplies and references
xavdd avdd board_rail level={vdd}
xavss avss board_rail level=0
xvrefp vrefp board_rail level={vref}
xvcm vcm board_rail level={vcm}
xdvdd dvdd board_rail level={vdd}
xdvss dvss board_rail level=0
xdecap vrefp vcm avdd avss dvdd dvss decap

* full-scale tone, 7 cycles in 64 samples, 948 kHz
vinp_source inp_source 0 sin({vcm} {vref/2} {tone})
vinn_source inn_source 0 sin({vcm} {-vref/2} {tone})
xinp vinp inp_source analog_drive
xinn vinn inn_source analog_drive

* track as the logic drives it, comparator clock gated off
vtrack track_source 0 pulse(0 {vdd} {start} 0.3n 0.3n {track_high-0.3n} {period})
xtrack track track_source logic_drive
vstrobe strobe_source 0 0
xstrobe cmp_clk strobe_source logic_drive

* sampling switches
xswitchp vinp vinn topp bp5 track vcm avdd avss bootstrap_switch
xswitchn vinn vinp topn bn5 track vcm avdd avss bootstrap_switch

* array and comparator
xarray topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm avss cdac
xcomparator topp topn cmp_clk dec avdd avss comparator

* bottom-plate drivers hold vcm, driver 5 released while tracking
xdriverp8 avss avss avss bp8 vrefp vcm avdd avss dac_driver weight=256
xdrivern8 avss avss avss bn8 vrefp vcm avdd avss dac_driver weight=256
xdriverp7 avss avss avss bp7 vrefp vcm avdd avss dac_driver weight=128
xdrivern7 avss avss avss bn7 vrefp vcm avdd avss dac_driver weight=128
xdriverp6 avss avss avss bp6 vrefp vcm avdd avss dac_driver weight=64
xdrivern6 avss avss avss bn6 vrefp vcm avdd avss dac_driver weight=64
xdriverp5 avss avss track bp5 vrefp vcm avdd avss dac_driver weight=32
xdrivern5 avss avss track bn5 vrefp vcm avdd avss dac_driver weight=32
xdriverp4 avss avss avss bp4 vrefp vcm avdd avss dac_driver weight=16
xdrivern4 avss avss avss bn4 vrefp vcm avdd avss dac_driver weight=16
xdriverp3 avss avss avss bp3 vrefp vcm avdd avss dac_driver weight=8
xdrivern3 avss avss avss bn3 vrefp vcm avdd avss dac_driver weight=8
xdriverp2 avss avss avss bp2 vrefp vcm avdd avss dac_driver weight=4
xdrivern2 avss avss avss bn2 vrefp vcm avdd avss dac_driver weight=4
xdriverp1 avss avss avss bp1 vrefp vcm avdd avss dac_driver weight=2
xdrivern1 avss avss avss bn1 vrefp vcm avdd avss dac_driver weight=2
xdriverp0 avss avss avss bp0 vrefp vcm avdd avss dac_driver weight=1
xdrivern0 avss avss avss bn0 vrefp vcm avdd avss dac_driver weight=1

* estimated wire loads
xwtrack track avss cparasitic c=25f
xwdec dec avss cparasitic c=6f

* on-resistance probe: a third switch tracking the top of the range into 2 kohm
vprobe_source probe_source 0 {vcm+vref/2}
vprobex_source probex_source 0 {vcm-vref/2}
xprobe probe_in probe_source analog_drive
xprobex probe_inx probex_source analog_drive
xswitch_probe probe_in probe_inx probe_top probe_bot5 track vcm avdd avss bootstrap_switch
rprobe probe_top vcm 2k
xwprobe probe_bot5 avss cparasitic c=11f

* timing for the control block, which does not expand parameters
vfirst_read first_read 0 {start+track_high+clock/2}
vperiod period 0 {period}
vprobe_time probe_time 0 {start+track_high-5n+10*period}

* solver options of the ramp bench, without its reltol=1e-4
.option method=gear abstol=1e-9 gmin=1e-10 itl4=100 rshunt=1e10 klu
.control
set num_threads=1
save v(first_read) v(period) v(probe_time) v(topp) v(topn) v(vinp) v(vinn) v(bp5) v(bn5) v(track) v(vcm) v(avdd) v(avss) v(probe_in) v(probe_top)
save v(xswitchp.boost_bottom) v(xswitchp.boost_gate) v(xswitchp.boost_top) v(xswitchp.discharge) v(xswitchp.gate) v(xswitchp.hold) v(xswitchp.hold_both) v(xswitchp.hold_both_n) v(xswitchp.hold_delay) v(xswitchp.hold_delay_n) v(xswitchp.hold_n) v(xswitchp.hold_raw) v(xswitchp.hold_stack) v(xswitchp.late_stack) v(xswitchp.pump_a) v(xswitchp.pump_b) v(xswitchp.sample) v(xswitchp.sample_n) v(xswitchp.sample_raw) v(xswitchp.sample_stack) v(xswitchp.tie_mid) v(xswitchp.track_n) v(xswitchn.boost_bottom) v(xswitchn.boost_gate) v(xswitchn.boost_top) v(xswitchn.discharge) v(xswitchn.gate) v(xswitchn.hold) v(xswitchn.hold_both) v(xswitchn.hold_both_n) v(xswitchn.hold_delay) v(xswitchn.hold_delay_n) v(xswitchn.hold_n) v(xswitchn.hold_raw) v(xswitchn.hold_stack) v(xswitchn.late_stack) v(xswitchn.pump_a) v(xswitchn.pump_b) v(xswitchn.sample) v(xswitchn.sample_n) v(xswitchn.sample_raw) v(xswitchn.sample_stack) v(xswitchn.tie_mid) v(xswitchn.track_n)
tran 0.1n 7.6u 0 1n
let first_read = v(first_read)[0]
let period = v(period)[0]

* held values at the first comparison, after one conversion to start the charge pump
let held = vector(64)
let instants = vector(64)
let topp_wave = v(topp)
let topn_wave = v(topn)
let k = 0
while k < 64
  let t = first_read + (k + 1)*period
  let after = floor(mean(time lt t)*length(time) + 0.5)
  let before = after - 1
  let w = (t - time[before])/(time[after] - time[before])
  let p = topp_wave[before] + w*(topp_wave[after] - topp_wave[before])
  let n = topn_wave[before] + w*(topn_wave[after] - topn_wave[before])
  let held[k] = p - n
  let instants[k] = t
  let k = k + 1
end

* on-resistance late in the eleventh track
let t = v(probe_time)[0]
let after = floor(mean(time lt t)*length(time) + 0.5)
let drop = v(probe_in)[after] - v(probe_top)[after]
let load = (v(probe_top)[after] - v(vcm)[after])/2e3
let ron = drop/load
echo "ron_ohm = $&ron"

* device voltages and junction bias of both switches
* The operating point is reached by gmin stepping, so the first points are no circuit state and
* both are read from 20 ns before the first track edge on.
let stress_window = time gt (first_read - period)
let device_volts = vector(168)
let device_volts[0] = vecmax(abs(v(track)-v(xswitchp.track_n))*stress_window)
let device_volts[1] = vecmax(abs(v(avss)-v(track))*stress_window)
let device_volts[2] = vecmax(abs(v(avss)-v(xswitchp.track_n))*stress_window)
let device_volts[3] = vecmax(abs(v(avdd)-v(track))*stress_window)
let device_volts[4] = vecmax(abs(v(avdd)-v(xswitchp.track_n))*stress_window)
let device_volts[5] = vecmax(abs(v(xswitchp.sample_raw)-v(xswitchp.track_n))*stress_window)
let device_volts[6] = vecmax(abs(v(avss)-v(xswitchp.sample_raw))*stress_window)
let device_volts[7] = vecmax(abs(v(xswitchp.hold_both)-v(xswitchp.sample_raw))*stress_window)
let device_volts[8] = vecmax(abs(v(avss)-v(xswitchp.hold_both))*stress_window)
let device_volts[9] = vecmax(abs(v(xswitchp.sample_stack)-v(xswitchp.track_n))*stress_window)
let device_volts[10] = vecmax(abs(v(avdd)-v(xswitchp.sample_stack))*stress_window)
let device_volts[11] = vecmax(abs(v(xswitchp.hold_both)-v(xswitchp.sample_stack))*stress_window)
let device_volts[12] = vecmax(abs(v(xswitchp.sample_raw)-v(xswitchp.sample_stack))*stress_window)
let device_volts[13] = vecmax(abs(v(xswitchp.hold_raw)-v(track))*stress_window)
let device_volts[14] = vecmax(abs(v(avss)-v(xswitchp.hold_raw))*stress_window)
let device_volts[15] = vecmax(abs(v(xswitchp.hold_raw)-v(xswitchp.sample_raw))*stress_window)
let device_volts[16] = vecmax(abs(v(xswitchp.hold_stack)-v(track))*stress_window)
let device_volts[17] = vecmax(abs(v(avdd)-v(xswitchp.hold_stack))*stress_window)
let device_volts[18] = vecmax(abs(v(xswitchp.hold_stack)-v(xswitchp.sample_raw))*stress_window)
let device_volts[19] = vecmax(abs(v(xswitchp.hold_raw)-v(xswitchp.hold_stack))*stress_window)
let device_volts[20] = vecmax(abs(v(xswitchp.sample_n)-v(xswitchp.sample_raw))*stress_window)
let device_volts[21] = vecmax(abs(v(avss)-v(xswitchp.sample_n))*stress_window)
let device_volts[22] = vecmax(abs(v(avdd)-v(xswitchp.sample_raw))*stress_window)
let device_volts[23] = vecmax(abs(v(avdd)-v(xswitchp.sample_n))*stress_window)
let device_volts[24] = vecmax(abs(v(xswitchp.sample)-v(xswitchp.sample_n))*stress_window)
let device_volts[25] = vecmax(abs(v(avss)-v(xswitchp.sample))*stress_window)
let device_volts[26] = vecmax(abs(v(avdd)-v(xswitchp.sample))*stress_window)
let device_volts[27] = vecmax(abs(v(xswitchp.hold_n)-v(xswitchp.hold_raw))*stress_window)
let device_volts[28] = vecmax(abs(v(avss)-v(xswitchp.hold_n))*stress_window)
let device_volts[29] = vecmax(abs(v(avdd)-v(xswitchp.hold_raw))*stress_window)
let device_volts[30] = vecmax(abs(v(avdd)-v(xswitchp.hold_n))*stress_window)
let device_volts[31] = vecmax(abs(v(xswitchp.hold)-v(xswitchp.hold_n))*stress_window)
let device_volts[32] = vecmax(abs(v(avss)-v(xswitchp.hold))*stress_window)
let device_volts[33] = vecmax(abs(v(avdd)-v(xswitchp.hold))*stress_window)
let device_volts[34] = vecmax(abs(v(xswitchp.hold)-v(xswitchp.hold_delay_n))*stress_window)
let device_volts[35] = vecmax(abs(v(avss)-v(xswitchp.hold_delay_n))*stress_window)
let device_volts[36] = vecmax(abs(v(avdd)-v(xswitchp.hold_delay_n))*stress_window)
let device_volts[37] = vecmax(abs(v(xswitchp.hold_delay)-v(xswitchp.hold_delay_n))*stress_window)
let device_volts[38] = vecmax(abs(v(avss)-v(xswitchp.hold_delay))*stress_window)
let device_volts[39] = vecmax(abs(v(avdd)-v(xswitchp.hold_delay))*stress_window)
let device_volts[40] = vecmax(abs(v(xswitchp.hold_both_n)-v(xswitchp.hold_delay))*stress_window)
let device_volts[41] = vecmax(abs(v(xswitchp.hold_delay)-v(xswitchp.late_stack))*stress_window)
let device_volts[42] = vecmax(abs(v(xswitchp.hold_both_n)-v(xswitchp.late_stack))*stress_window)
let device_volts[43] = vecmax(abs(v(xswitchp.hold)-v(xswitchp.late_stack))*stress_window)
let device_volts[44] = vecmax(abs(v(avss)-v(xswitchp.late_stack))*stress_window)
let device_volts[45] = vecmax(abs(v(xswitchp.hold)-v(xswitchp.hold_both_n))*stress_window)
let device_volts[46] = vecmax(abs(v(avdd)-v(xswitchp.hold_both_n))*stress_window)
let device_volts[47] = vecmax(abs(v(xswitchp.hold_both)-v(xswitchp.hold_both_n))*stress_window)
let device_volts[48] = vecmax(abs(v(avss)-v(xswitchp.hold_both_n))*stress_window)
let device_volts[49] = vecmax(abs(v(avdd)-v(xswitchp.hold_both))*stress_window)
let device_volts[50] = vecmax(abs(v(avdd)-v(xswitchp.pump_b))*stress_window)
let device_volts[51] = vecmax(abs(v(xswitchp.pump_a)-v(xswitchp.pump_b))*stress_window)
let device_volts[52] = vecmax(abs(v(avdd)-v(xswitchp.pump_a))*stress_window)
let device_volts[53] = vecmax(abs(v(xswitchp.boost_top)-v(xswitchp.pump_a))*stress_window)
let device_volts[54] = vecmax(abs(v(avdd)-v(xswitchp.boost_top))*stress_window)
let device_volts[55] = vecmax(abs(v(xswitchp.boost_bottom)-v(xswitchp.hold))*stress_window)
let device_volts[56] = vecmax(abs(v(avss)-v(xswitchp.boost_bottom))*stress_window)
let device_volts[57] = vecmax(abs(v(xswitchp.boost_bottom)-v(xswitchp.gate))*stress_window)
let device_volts[58] = vecmax(abs(v(xswitchp.gate)-v(vinp))*stress_window)
let device_volts[59] = vecmax(abs(v(xswitchp.boost_bottom)-v(vinp))*stress_window)
let device_volts[60] = vecmax(abs(v(xswitchp.boost_gate)-v(xswitchp.gate))*stress_window)
let device_volts[61] = vecmax(abs(v(xswitchp.boost_gate)-v(xswitchp.boost_top))*stress_window)
let device_volts[62] = vecmax(abs(v(xswitchp.boost_top)-v(xswitchp.gate))*stress_window)
let device_volts[63] = vecmax(abs(v(xswitchp.boost_bottom)-v(xswitchp.boost_gate))*stress_window)
let device_volts[64] = vecmax(abs(v(xswitchp.boost_gate)-v(xswitchp.sample))*stress_window)
let device_volts[65] = vecmax(abs(v(xswitchp.boost_bottom)-v(xswitchp.sample))*stress_window)
let device_volts[66] = vecmax(abs(v(avdd)-v(xswitchp.boost_gate))*stress_window)
let device_volts[67] = vecmax(abs(v(avdd)-v(xswitchp.gate))*stress_window)
let device_volts[68] = vecmax(abs(v(avdd)-v(xswitchp.discharge))*stress_window)
let device_volts[69] = vecmax(abs(v(xswitchp.discharge)-v(xswitchp.gate))*stress_window)
let device_volts[70] = vecmax(abs(v(xswitchp.discharge)-v(xswitchp.hold))*stress_window)
let device_volts[71] = vecmax(abs(v(avss)-v(xswitchp.discharge))*stress_window)
let device_volts[72] = vecmax(abs(v(xswitchp.gate)-v(topp))*stress_window)
let device_volts[73] = vecmax(abs(v(topp)-v(vinp))*stress_window)
let device_volts[74] = vecmax(abs(v(avss)-v(vinn))*stress_window)
let device_volts[75] = vecmax(abs(v(avss)-v(topp))*stress_window)
let device_volts[76] = vecmax(abs(v(topp)-v(vinn))*stress_window)
let device_volts[77] = vecmax(abs(v(xswitchp.gate)-v(xswitchp.tie_mid))*stress_window)
let device_volts[78] = vecmax(abs(v(xswitchp.tie_mid)-v(topp))*stress_window)
let device_volts[79] = vecmax(abs(v(bp5)-v(xswitchp.gate))*stress_window)
let device_volts[80] = vecmax(abs(v(bp5)-v(xswitchp.tie_mid))*stress_window)
let device_volts[81] = vecmax(abs(v(xswitchp.hold_both)-v(xswitchp.tie_mid))*stress_window)
let device_volts[82] = vecmax(abs(v(xswitchp.hold_both)-v(vcm))*stress_window)
let device_volts[83] = vecmax(abs(v(xswitchp.tie_mid)-v(vcm))*stress_window)
let device_volts[84] = vecmax(abs(v(track)-v(xswitchn.track_n))*stress_window)
let device_volts[85] = vecmax(abs(v(avss)-v(track))*stress_window)
let device_volts[86] = vecmax(abs(v(avss)-v(xswitchn.track_n))*stress_window)
let device_volts[87] = vecmax(abs(v(avdd)-v(track))*stress_window)
let device_volts[88] = vecmax(abs(v(avdd)-v(xswitchn.track_n))*stress_window)
let device_volts[89] = vecmax(abs(v(xswitchn.sample_raw)-v(xswitchn.track_n))*stress_window)
let device_volts[90] = vecmax(abs(v(avss)-v(xswitchn.sample_raw))*stress_window)
let device_volts[91] = vecmax(abs(v(xswitchn.hold_both)-v(xswitchn.sample_raw))*stress_window)
let device_volts[92] = vecmax(abs(v(avss)-v(xswitchn.hold_both))*stress_window)
let device_volts[93] = vecmax(abs(v(xswitchn.sample_stack)-v(xswitchn.track_n))*stress_window)
let device_volts[94] = vecmax(abs(v(avdd)-v(xswitchn.sample_stack))*stress_window)
let device_volts[95] = vecmax(abs(v(xswitchn.hold_both)-v(xswitchn.sample_stack))*stress_window)
let device_volts[96] = vecmax(abs(v(xswitchn.sample_raw)-v(xswitchn.sample_stack))*stress_window)
let device_volts[97] = vecmax(abs(v(xswitchn.hold_raw)-v(track))*stress_window)
let device_volts[98] = vecmax(abs(v(avss)-v(xswitchn.hold_raw))*stress_window)
let device_volts[99] = vecmax(abs(v(xswitchn.hold_raw)-v(xswitchn.sample_raw))*stress_window)
let device_volts[100] = vecmax(abs(v(xswitchn.hold_stack)-v(track))*stress_window)
let device_volts[101] = vecmax(abs(v(avdd)-v(xswitchn.hold_stack))*stress_window)
let device_volts[102] = vecmax(abs(v(xswitchn.hold_stack)-v(xswitchn.sample_raw))*stress_window)
let device_volts[103] = vecmax(abs(v(xswitchn.hold_raw)-v(xswitchn.hold_stack))*stress_window)
let device_volts[104] = vecmax(abs(v(xswitchn.sample_n)-v(xswitchn.sample_raw))*stress_window)
let device_volts[105] = vecmax(abs(v(avss)-v(xswitchn.sample_n))*stress_window)
let device_volts[106] = vecmax(abs(v(avdd)-v(xswitchn.sample_raw))*stress_window)
let device_volts[107] = vecmax(abs(v(avdd)-v(xswitchn.sample_n))*stress_window)
let device_volts[108] = vecmax(abs(v(xswitchn.sample)-v(xswitchn.sample_n))*stress_window)
let device_volts[109] = vecmax(abs(v(avss)-v(xswitchn.sample))*stress_window)
let device_volts[110] = vecmax(abs(v(avdd)-v(xswitchn.sample))*stress_window)
let device_volts[111] = vecmax(abs(v(xswitchn.hold_n)-v(xswitchn.hold_raw))*stress_window)
let device_volts[112] = vecmax(abs(v(avss)-v(xswitchn.hold_n))*stress_window)
let device_volts[113] = vecmax(abs(v(avdd)-v(xswitchn.hold_raw))*stress_window)
let device_volts[114] = vecmax(abs(v(avdd)-v(xswitchn.hold_n))*stress_window)
let device_volts[115] = vecmax(abs(v(xswitchn.hold)-v(xswitchn.hold_n))*stress_window)
let device_volts[116] = vecmax(abs(v(avss)-v(xswitchn.hold))*stress_window)
let device_volts[117] = vecmax(abs(v(avdd)-v(xswitchn.hold))*stress_window)
let device_volts[118] = vecmax(abs(v(xswitchn.hold)-v(xswitchn.hold_delay_n))*stress_window)
let device_volts[119] = vecmax(abs(v(avss)-v(xswitchn.hold_delay_n))*stress_window)
let device_volts[120] = vecmax(abs(v(avdd)-v(xswitchn.hold_delay_n))*stress_window)
let device_volts[121] = vecmax(abs(v(xswitchn.hold_delay)-v(xswitchn.hold_delay_n))*stress_window)
let device_volts[122] = vecmax(abs(v(avss)-v(xswitchn.hold_delay))*stress_window)
let device_volts[123] = vecmax(abs(v(avdd)-v(xswitchn.hold_delay))*stress_window)
let device_volts[124] = vecmax(abs(v(xswitchn.hold_both_n)-v(xswitchn.hold_delay))*stress_window)
let device_volts[125] = vecmax(abs(v(xswitchn.hold_delay)-v(xswitchn.late_stack))*stress_window)
let device_volts[126] = vecmax(abs(v(xswitchn.hold_both_n)-v(xswitchn.late_stack))*stress_window)
let device_volts[127] = vecmax(abs(v(xswitchn.hold)-v(xswitchn.late_stack))*stress_window)
let device_volts[128] = vecmax(abs(v(avss)-v(xswitchn.late_stack))*stress_window)
let device_volts[129] = vecmax(abs(v(xswitchn.hold)-v(xswitchn.hold_both_n))*stress_window)
let device_volts[130] = vecmax(abs(v(avdd)-v(xswitchn.hold_both_n))*stress_window)
let device_volts[131] = vecmax(abs(v(xswitchn.hold_both)-v(xswitchn.hold_both_n))*stress_window)
let device_volts[132] = vecmax(abs(v(avss)-v(xswitchn.hold_both_n))*stress_window)
let device_volts[133] = vecmax(abs(v(avdd)-v(xswitchn.hold_both))*stress_window)
let device_volts[134] = vecmax(abs(v(avdd)-v(xswitchn.pump_b))*stress_window)
let device_volts[135] = vecmax(abs(v(xswitchn.pump_a)-v(xswitchn.pump_b))*stress_window)
let device_volts[136] = vecmax(abs(v(avdd)-v(xswitchn.pump_a))*stress_window)
let device_volts[137] = vecmax(abs(v(xswitchn.boost_top)-v(xswitchn.pump_a))*stress_window)
let device_volts[138] = vecmax(abs(v(avdd)-v(xswitchn.boost_top))*stress_window)
let device_volts[139] = vecmax(abs(v(xswitchn.boost_bottom)-v(xswitchn.hold))*stress_window)
let device_volts[140] = vecmax(abs(v(avss)-v(xswitchn.boost_bottom))*stress_window)
let device_volts[141] = vecmax(abs(v(xswitchn.boost_bottom)-v(xswitchn.gate))*stress_window)
let device_volts[142] = vecmax(abs(v(xswitchn.gate)-v(vinn))*stress_window)
let device_volts[143] = vecmax(abs(v(xswitchn.boost_bottom)-v(vinn))*stress_window)
let device_volts[144] = vecmax(abs(v(xswitchn.boost_gate)-v(xswitchn.gate))*stress_window)
let device_volts[145] = vecmax(abs(v(xswitchn.boost_gate)-v(xswitchn.boost_top))*stress_window)
let device_volts[146] = vecmax(abs(v(xswitchn.boost_top)-v(xswitchn.gate))*stress_window)
let device_volts[147] = vecmax(abs(v(xswitchn.boost_bottom)-v(xswitchn.boost_gate))*stress_window)
let device_volts[148] = vecmax(abs(v(xswitchn.boost_gate)-v(xswitchn.sample))*stress_window)
let device_volts[149] = vecmax(abs(v(xswitchn.boost_bottom)-v(xswitchn.sample))*stress_window)
let device_volts[150] = vecmax(abs(v(avdd)-v(xswitchn.boost_gate))*stress_window)
let device_volts[151] = vecmax(abs(v(avdd)-v(xswitchn.gate))*stress_window)
let device_volts[152] = vecmax(abs(v(avdd)-v(xswitchn.discharge))*stress_window)
let device_volts[153] = vecmax(abs(v(xswitchn.discharge)-v(xswitchn.gate))*stress_window)
let device_volts[154] = vecmax(abs(v(xswitchn.discharge)-v(xswitchn.hold))*stress_window)
let device_volts[155] = vecmax(abs(v(avss)-v(xswitchn.discharge))*stress_window)
let device_volts[156] = vecmax(abs(v(xswitchn.gate)-v(topn))*stress_window)
let device_volts[157] = vecmax(abs(v(topn)-v(vinn))*stress_window)
let device_volts[158] = vecmax(abs(v(avss)-v(vinp))*stress_window)
let device_volts[159] = vecmax(abs(v(avss)-v(topn))*stress_window)
let device_volts[160] = vecmax(abs(v(topn)-v(vinp))*stress_window)
let device_volts[161] = vecmax(abs(v(xswitchn.gate)-v(xswitchn.tie_mid))*stress_window)
let device_volts[162] = vecmax(abs(v(xswitchn.tie_mid)-v(topn))*stress_window)
let device_volts[163] = vecmax(abs(v(bn5)-v(xswitchn.gate))*stress_window)
let device_volts[164] = vecmax(abs(v(bn5)-v(xswitchn.tie_mid))*stress_window)
let device_volts[165] = vecmax(abs(v(xswitchn.hold_both)-v(xswitchn.tie_mid))*stress_window)
let device_volts[166] = vecmax(abs(v(xswitchn.hold_both)-v(vcm))*stress_window)
let device_volts[167] = vecmax(abs(v(xswitchn.tie_mid)-v(vcm))*stress_window)
let junction_volts = vector(84)
let junction_volts[0] = vecmax((v(avss)-v(xswitchp.track_n))*stress_window)
let junction_volts[1] = vecmax((v(xswitchp.track_n)-v(avdd))*stress_window)
let junction_volts[2] = vecmax((v(avss)-v(xswitchp.sample_raw))*stress_window)
let junction_volts[3] = vecmax((v(xswitchp.sample_stack)-v(avdd))*stress_window)
let junction_volts[4] = vecmax((v(xswitchp.sample_raw)-v(avdd))*stress_window)
let junction_volts[5] = vecmax((v(avss)-v(xswitchp.hold_raw))*stress_window)
let junction_volts[6] = vecmax((v(xswitchp.hold_stack)-v(avdd))*stress_window)
let junction_volts[7] = vecmax((v(xswitchp.hold_raw)-v(avdd))*stress_window)
let junction_volts[8] = vecmax((v(avss)-v(xswitchp.sample_n))*stress_window)
let junction_volts[9] = vecmax((v(xswitchp.sample_n)-v(avdd))*stress_window)
let junction_volts[10] = vecmax((v(avss)-v(xswitchp.sample))*stress_window)
let junction_volts[11] = vecmax((v(xswitchp.sample)-v(avdd))*stress_window)
let junction_volts[12] = vecmax((v(avss)-v(xswitchp.hold_n))*stress_window)
let junction_volts[13] = vecmax((v(xswitchp.hold_n)-v(avdd))*stress_window)
let junction_volts[14] = vecmax((v(avss)-v(xswitchp.hold))*stress_window)
let junction_volts[15] = vecmax((v(xswitchp.hold)-v(avdd))*stress_window)
let junction_volts[16] = vecmax((v(avss)-v(xswitchp.hold_delay_n))*stress_window)
let junction_volts[17] = vecmax((v(xswitchp.hold_delay_n)-v(avdd))*stress_window)
let junction_volts[18] = vecmax((v(avss)-v(xswitchp.hold_delay))*stress_window)
let junction_volts[19] = vecmax((v(xswitchp.hold_delay)-v(avdd))*stress_window)
let junction_volts[20] = vecmax((v(avss)-v(xswitchp.hold_both_n))*stress_window)
let junction_volts[21] = vecmax((v(avss)-v(xswitchp.late_stack))*stress_window)
let junction_volts[22] = vecmax((v(xswitchp.hold_both_n)-v(avdd))*stress_window)
let junction_volts[23] = vecmax((v(avss)-v(xswitchp.hold_both))*stress_window)
let junction_volts[24] = vecmax((v(xswitchp.hold_both)-v(avdd))*stress_window)
let junction_volts[25] = vecmax((v(avss)-v(avdd))*stress_window)
let junction_volts[26] = vecmax((v(avss)-v(xswitchp.pump_a))*stress_window)
let junction_volts[27] = vecmax((v(avss)-v(xswitchp.pump_b))*stress_window)
let junction_volts[28] = vecmax((v(avss)-v(xswitchp.boost_top))*stress_window)
let junction_volts[29] = vecmax((v(avss)-v(xswitchp.boost_bottom))*stress_window)
let junction_volts[30] = vecmax((v(avss)-v(vinp))*stress_window)
let junction_volts[31] = vecmax((v(xswitchp.gate)-v(xswitchp.boost_top))*stress_window)
let junction_volts[32] = vecmax((v(avss)-v(xswitchp.boost_gate))*stress_window)
let junction_volts[33] = vecmax((v(xswitchp.boost_gate)-v(avdd))*stress_window)
let junction_volts[34] = vecmax((v(avss)-v(xswitchp.gate))*stress_window)
let junction_volts[35] = vecmax((v(avss)-v(xswitchp.discharge))*stress_window)
let junction_volts[36] = vecmax((v(xswitchp.discharge)-v(avdd))*stress_window)
let junction_volts[37] = vecmax((v(avss)-v(topp))*stress_window)
let junction_volts[38] = vecmax((v(avss)-v(vinn))*stress_window)
let junction_volts[39] = vecmax((v(avss)-v(xswitchp.tie_mid))*stress_window)
let junction_volts[40] = vecmax((v(avss)-v(bp5))*stress_window)
let junction_volts[41] = vecmax((v(avss)-v(vcm))*stress_window)
let junction_volts[42] = vecmax((v(avss)-v(xswitchn.track_n))*stress_window)
let junction_volts[43] = vecmax((v(xswitchn.track_n)-v(avdd))*stress_window)
let junction_volts[44] = vecmax((v(avss)-v(xswitchn.sample_raw))*stress_window)
let junction_volts[45] = vecmax((v(xswitchn.sample_stack)-v(avdd))*stress_window)
let junction_volts[46] = vecmax((v(xswitchn.sample_raw)-v(avdd))*stress_window)
let junction_volts[47] = vecmax((v(avss)-v(xswitchn.hold_raw))*stress_window)
let junction_volts[48] = vecmax((v(xswitchn.hold_stack)-v(avdd))*stress_window)
let junction_volts[49] = vecmax((v(xswitchn.hold_raw)-v(avdd))*stress_window)
let junction_volts[50] = vecmax((v(avss)-v(xswitchn.sample_n))*stress_window)
let junction_volts[51] = vecmax((v(xswitchn.sample_n)-v(avdd))*stress_window)
let junction_volts[52] = vecmax((v(avss)-v(xswitchn.sample))*stress_window)
let junction_volts[53] = vecmax((v(xswitchn.sample)-v(avdd))*stress_window)
let junction_volts[54] = vecmax((v(avss)-v(xswitchn.hold_n))*stress_window)
let junction_volts[55] = vecmax((v(xswitchn.hold_n)-v(avdd))*stress_window)
let junction_volts[56] = vecmax((v(avss)-v(xswitchn.hold))*stress_window)
let junction_volts[57] = vecmax((v(xswitchn.hold)-v(avdd))*stress_window)
let junction_volts[58] = vecmax((v(avss)-v(xswitchn.hold_delay_n))*stress_window)
let junction_volts[59] = vecmax((v(xswitchn.hold_delay_n)-v(avdd))*stress_window)
let junction_volts[60] = vecmax((v(avss)-v(xswitchn.hold_delay))*stress_window)
let junction_volts[61] = vecmax((v(xswitchn.hold_delay)-v(avdd))*stress_window)
let junction_volts[62] = vecmax((v(avss)-v(xswitchn.hold_both_n))*stress_window)
let junction_volts[63] = vecmax((v(avss)-v(xswitchn.late_stack))*stress_window)
let junction_volts[64] = vecmax((v(xswitchn.hold_both_n)-v(avdd))*stress_window)
let junction_volts[65] = vecmax((v(avss)-v(xswitchn.hold_both))*stress_window)
let junction_volts[66] = vecmax((v(xswitchn.hold_both)-v(avdd))*stress_window)
let junction_volts[67] = vecmax((v(avss)-v(avdd))*stress_window)
let junction_volts[68] = vecmax((v(avss)-v(xswitchn.pump_a))*stress_window)
let junction_volts[69] = vecmax((v(avss)-v(xswitchn.pump_b))*stress_window)
let junction_volts[70] = vecmax((v(avss)-v(xswitchn.boost_top))*stress_window)
let junction_volts[71] = vecmax((v(avss)-v(xswitchn.boost_bottom))*stress_window)
let junction_volts[72] = vecmax((v(avss)-v(vinn))*stress_window)
let junction_volts[73] = vecmax((v(xswitchn.gate)-v(xswitchn.boost_top))*stress_window)
let junction_volts[74] = vecmax((v(avss)-v(xswitchn.boost_gate))*stress_window)
let junction_volts[75] = vecmax((v(xswitchn.boost_gate)-v(avdd))*stress_window)
let junction_volts[76] = vecmax((v(avss)-v(xswitchn.gate))*stress_window)
let junction_volts[77] = vecmax((v(avss)-v(xswitchn.discharge))*stress_window)
let junction_volts[78] = vecmax((v(xswitchn.discharge)-v(avdd))*stress_window)
let junction_volts[79] = vecmax((v(avss)-v(topn))*stress_window)
let junction_volts[80] = vecmax((v(avss)-v(vinp))*stress_window)
let junction_volts[81] = vecmax((v(avss)-v(xswitchn.tie_mid))*stress_window)
let junction_volts[82] = vecmax((v(avss)-v(bn5))*stress_window)
let junction_volts[83] = vecmax((v(avss)-v(vcm))*stress_window)
let stress = vecmax(device_volts)
let forward = vecmax(junction_volts)
echo "stress_v = $&stress"
echo "forward_v = $&forward"
echo DEV $&device_volts
echo JUN $&junction_volts

set wr_singlescale
setplot new
let time = tran1.instants
let held = tran1.held
wrdata sampler.txt held
rusage totaltime
.endc
.end
