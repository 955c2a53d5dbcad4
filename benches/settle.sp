* settle: DAC steps of one conversion on the array, first-step settling, plate settling and driver device voltages
.include $ROOT/benches/bench_env.sp

* conversion timing
.param period=38.46n
.param t_return_first=5n
.param t_sample={t_return_first+2*period}
.param t_return={t_sample+11*period}
vtimes_return_first return_first_time 0 {t_return_first}
vtimes_sample sample_time 0 {t_sample}
vtimes_period period_time 0 {period}
vlsb lsb 0 {2*vref/1024}

* board supplies and references
xavdd avdd board_rail level={vdd}
xdvdd dvdd board_rail level={vdd}
xvrefp vrefp board_rail level={vref}
xvcm vcm board_rail level={vcm}
xdecap vrefp vcm avdd 0 dvdd 0 decap

* input near full scale, sampled by the switches during track
vinp_source inp_source 0 {vcm+0.45*vref}
vinn_source inn_source 0 {vcm-0.45*vref}
xinp vinp inp_source analog_drive
xinn vinn inn_source analog_drive
xswitchp vinp topp bp5 track vcm avdd 0 bootstrap_switch
xswitchn vinn topn bn5 track vcm avdd 0 bootstrap_switch

* array and comparator load, comparator held in reset
xarray topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 cdac
xcomparator topp topn cmp_clk dec avdd 0 comparator
vclk clk_source 0 0
xclk cmp_clk clk_source logic_drive

* The run starts at the end of a conversion, capacitor 8 pulled down and the smaller ones up. Every pair
* returns at t_return_first while track rises, and pair 5 is released to the top plates until
* t_sample. Decisions from 8 down to 0 are 1 0 1 1 0 1 0 0 1, whatever the comparator says, and each
* pair steps one period after the one before, the first a period after t_sample.
.ic v(topp)={vcm} v(topn)={vcm}
vhi8_source hi8_source 0 pwl(0 0)
vlo8_source lo8_source 0 pwl(0 {vdd} {t_return_first} {vdd} {t_return_first+0.3n} 0 {t_sample+period} 0 {t_sample+period+0.3n} {vdd} {t_return} {vdd} {t_return+0.3n} 0)
vhi7_source hi7_source 0 pwl(0 {vdd} {t_return_first} {vdd} {t_return_first+0.3n} 0 {t_sample+2*period} 0 {t_sample+2*period+0.3n} {vdd} {t_return} {vdd} {t_return+0.3n} 0)
vlo7_source lo7_source 0 pwl(0 0)
vhi6_source hi6_source 0 pwl(0 {vdd} {t_return_first} {vdd} {t_return_first+0.3n} 0)
vlo6_source lo6_source 0 pwl(0 0 {t_sample+3*period} 0 {t_sample+3*period+0.3n} {vdd} {t_return} {vdd} {t_return+0.3n} 0)
vhi5_source hi5_source 0 pwl(0 {vdd} {t_return_first} {vdd} {t_return_first+0.3n} 0)
vlo5_source lo5_source 0 pwl(0 0 {t_sample+4*period} 0 {t_sample+4*period+0.3n} {vdd} {t_return} {vdd} {t_return+0.3n} 0)
vhi4_source hi4_source 0 pwl(0 {vdd} {t_return_first} {vdd} {t_return_first+0.3n} 0 {t_sample+5*period} 0 {t_sample+5*period+0.3n} {vdd} {t_return} {vdd} {t_return+0.3n} 0)
vlo4_source lo4_source 0 pwl(0 0)
vhi3_source hi3_source 0 pwl(0 {vdd} {t_return_first} {vdd} {t_return_first+0.3n} 0)
vlo3_source lo3_source 0 pwl(0 0 {t_sample+6*period} 0 {t_sample+6*period+0.3n} {vdd} {t_return} {vdd} {t_return+0.3n} 0)
vhi2_source hi2_source 0 pwl(0 {vdd} {t_return_first} {vdd} {t_return_first+0.3n} 0 {t_sample+7*period} 0 {t_sample+7*period+0.3n} {vdd} {t_return} {vdd} {t_return+0.3n} 0)
vlo2_source lo2_source 0 pwl(0 0)
vhi1_source hi1_source 0 pwl(0 {vdd} {t_return_first} {vdd} {t_return_first+0.3n} 0 {t_sample+8*period} 0 {t_sample+8*period+0.3n} {vdd} {t_return} {vdd} {t_return+0.3n} 0)
vlo1_source lo1_source 0 pwl(0 0)
vhi0_source hi0_source 0 pwl(0 {vdd} {t_return_first} {vdd} {t_return_first+0.3n} 0)
vlo0_source lo0_source 0 pwl(0 0 {t_sample+9*period} 0 {t_sample+9*period+0.3n} {vdd} {t_return} {vdd} {t_return+0.3n} 0)
vtrack_source track_source 0 pwl(0 0 {t_return_first} 0 {t_return_first+0.3n} {vdd} {t_sample} {vdd} {t_sample+0.3n} 0 {t_return} 0 {t_return+0.3n} {vdd})
xhi8 hi8 hi8_source logic_drive
xlo8 lo8 lo8_source logic_drive
xhi7 hi7 hi7_source logic_drive
xlo7 lo7 lo7_source logic_drive
xhi6 hi6 hi6_source logic_drive
xlo6 lo6 lo6_source logic_drive
xhi5 hi5 hi5_source logic_drive
xlo5 lo5 lo5_source logic_drive
xhi4 hi4 hi4_source logic_drive
xlo4 lo4 lo4_source logic_drive
xhi3 hi3 hi3_source logic_drive
xlo3 lo3 lo3_source logic_drive
xhi2 hi2 hi2_source logic_drive
xlo2 lo2 lo2_source logic_drive
xhi1 hi1 hi1_source logic_drive
xlo1 lo1 lo1_source logic_drive
xhi0 hi0 hi0_source logic_drive
xlo0 lo0 lo0_source logic_drive
xtrack track track_source logic_drive

* estimated control wire loads, as in the converter
xwhi8 hi8 0 cparasitic c=12f
xwlo8 lo8 0 cparasitic c=12f
xwhi7 hi7 0 cparasitic c=12f
xwlo7 lo7 0 cparasitic c=12f
xwhi6 hi6 0 cparasitic c=12f
xwlo6 lo6 0 cparasitic c=12f
xwhi5 hi5 0 cparasitic c=12f
xwlo5 lo5 0 cparasitic c=12f
xwhi4 hi4 0 cparasitic c=12f
xwlo4 lo4 0 cparasitic c=12f
xwhi3 hi3 0 cparasitic c=12f
xwlo3 lo3 0 cparasitic c=12f
xwhi2 hi2 0 cparasitic c=12f
xwlo2 lo2 0 cparasitic c=12f
xwhi1 hi1 0 cparasitic c=12f
xwlo1 lo1 0 cparasitic c=12f
xwhi0 hi0 0 cparasitic c=12f
xwlo0 lo0 0 cparasitic c=12f
xwtrack track 0 cparasitic c=25f

* pair drivers
xdriver8 hi8 lo8 0 bp8 bn8 vrefp vcm avdd 0 dac_driver weight=256
xdriver7 hi7 lo7 0 bp7 bn7 vrefp vcm avdd 0 dac_driver weight=128
xdriver6 hi6 lo6 0 bp6 bn6 vrefp vcm avdd 0 dac_driver weight=64
xdriver5 hi5 lo5 track bp5 bn5 vrefp vcm avdd 0 dac_driver weight=32
xdriver4 hi4 lo4 0 bp4 bn4 vrefp vcm avdd 0 dac_driver weight=16
xdriver3 hi3 lo3 0 bp3 bn3 vrefp vcm avdd 0 dac_driver weight=8
xdriver2 hi2 lo2 0 bp2 bn2 vrefp vcm avdd 0 dac_driver weight=4
xdriver1 hi1 lo1 0 bp1 bn1 vrefp vcm avdd 0 dac_driver weight=2
xdriver0 hi0 lo0 0 bp0 bn0 vrefp vcm avdd 0 dac_driver weight=1

.option method=gear reltol=1e-4
.control
set num_threads=1
* every node, for the device voltages of the drivers
save all
* one conversion after the first return, 540 ns
tran 0.1n 540n
set filetype=binary
write stress.raw
let period = v(period_time)[0]
let t_sample = v(sample_time)[0]
let t_return_first = v(return_first_time)[0]
let lsb = v(lsb)[0]

* first switched step, top plates within 0.5 LSB of their level before the next step
let t_first = t_sample + period + 0.15n
let t_next = t_first + period - 0.3n
let diff = v(topp) - v(topn)
set wr_singlescale
wrdata settle_step.txt diff
meas tran diff_final find diff at=$&t_next
let outside = (abs(diff - diff_final) gt 0.5*lsb) * (time gt t_first) * (time lt t_next)
let time_ns = (vecmax(outside * time) - t_first)*1e9
echo "time_ns = $&time_ns"

* rails at the next strobe, against their level just before the first step
let t_before = t_first - 0.5n
let strobe = (time gt t_first + 19n) * (time lt t_next)
foreach rail vrefp vcm avdd dvdd
  meas tran before find v({$rail}) at=$&t_before
  let {$rail}_error = vecmax(abs(v({$rail}) - before) * strobe)
end
let vrefp_error_lsb = vrefp_error/lsb
let vcm_error_lsb = vcm_error/lsb
let avdd_error_mv = avdd_error*1e3
let dvdd_error_mv = dvdd_error*1e3
echo "vrefp_error_lsb = $&vrefp_error_lsb"
echo "vcm_error_lsb = $&vcm_error_lsb"
echo "avdd_error_mv = $&avdd_error_mv"
echo "dvdd_error_mv = $&dvdd_error_mv"

* each stepping pair: plate settling to 1 mV of its level before the next step, and delay to 10 % of its swing
let plate_settle_ns = 0
let driver_delay_ns = 0
let k = 0
foreach pair 8 7 6 5 4 3 2 1 0
  let k = k + 1
  let edge = t_sample + k*period + 0.15n
  let t_before = edge - 0.1n
  let t_after = edge + period - 0.3n
  let window = (time gt edge) * (time lt t_after)
  foreach plate bp{$pair} bn{$pair}
    meas tran level_before find v({$plate}) at=$&t_before
    meas tran level_after find v({$plate}) at=$&t_after
    let settle = (vecmax((abs(v({$plate}) - level_after) gt 1m) * window * time) - edge)*1e9
    let delay = (vecmax((abs(v({$plate}) - level_before) lt 0.1*abs(level_after - level_before)) * window * time) - edge)*1e9
    let plate_settle_ns = (plate_settle_ns + settle + abs(plate_settle_ns - settle))/2
    let driver_delay_ns = (driver_delay_ns + delay + abs(driver_delay_ns - delay))/2
  end
end
echo "plate_settle_ns = $&plate_settle_ns"
echo "driver_delay_ns = $&driver_delay_ns"

* return to vcm: every plate within 1 mV of its level at the sampling instant
let edge = t_return_first + 0.15n
let window = (time gt edge) * (time lt t_sample)
let return_settle_ns = 0
foreach plate bp8 bn8 bp7 bn7 bp6 bn6 bp4 bn4 bp3 bn3 bp2 bn2 bp1 bn1 bp0 bn0
  meas tran level_after find v({$plate}) at=$&t_sample
  let settle = (vecmax((abs(v({$plate}) - level_after) gt 1m) * window * time) - edge)*1e9
  let return_settle_ns = (return_settle_ns + settle + abs(return_settle_ns - settle))/2
end
echo "return_settle_ns = $&return_settle_ns"

* pair 5 after the sampling instant: its short and vcm gates at 0.3 V, below any threshold, and the
* plate difference within 15.6 mV, which moves the top plates by 0.5 LSB (due before the first decision,
* half a period on)
let edge = t_sample + 0.15n
let window = (time gt edge) * (time lt edge + period - 0.3n)
let closing = v(xdriver5.vcm_on) gt 0.3
let release_delay_ns = (vecmin(closing * window * time + (1 - closing * window) * 1) - edge)*1e9
let release_settle_ns = (vecmax((abs(v(bp5) - v(bn5)) gt 15.6m) * window * time) - edge)*1e9
echo "release_delay_ns = $&release_delay_ns"
echo "release_settle_ns = $&release_settle_ns"
rusage totalcputime
.endc
.end
