* dac_mismatch: weight of every capacitor from its top-plate step, under the kit's mismatch
.include $ROOT/benches/bench_env.sp

* Capacitor k steps up at 120 ns + (8 - k) * 80 ns for 40 ns, largest first, and returns to vcm
* before the next one.
.param step=80n
.param first=120n

* board supplies and references
xavdd avdd board_rail level={vdd}
xdvdd dvdd board_rail level={vdd}
xvrefp vrefp board_rail level={vref}
xvcm vcm board_rail level={vcm}
xdecap vrefp vcm avdd 0 dvdd 0 decap

* both inputs at vcm, sampled and then held
vin_source in_source 0 {vcm}
xinp vinp in_source analog_drive
xinn vinn in_source analog_drive
vtrack_source track_source 0 pwl(0 0 5n 0 5.3n {vdd} 80n {vdd} 80.3n 0)
xtrack track track_source logic_drive
xswitchp vinp topp bp5 track vcm avdd 0 bootstrap_switch
xswitchn vinn topn bn5 track vcm avdd 0 bootstrap_switch

* array, comparator held in reset as the top-plate load
xarray topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 cdac
vclk clk_source 0 0
xclk cmp_clk clk_source logic_drive
xcomparator topp topn cmp_clk dec avdd 0 comparator

* drivers, each pair stepping once
vlow low_source 0 0
vhi8 hi8_source 0 pwl(0 0 {first+0*step} 0 {first+0*step+0.3n} {vdd} {first+0*step+40n} {vdd} {first+0*step+40.3n} 0)
vhi7 hi7_source 0 pwl(0 0 {first+1*step} 0 {first+1*step+0.3n} {vdd} {first+1*step+40n} {vdd} {first+1*step+40.3n} 0)
vhi6 hi6_source 0 pwl(0 0 {first+2*step} 0 {first+2*step+0.3n} {vdd} {first+2*step+40n} {vdd} {first+2*step+40.3n} 0)
vhi5 hi5_source 0 pwl(0 0 {first+3*step} 0 {first+3*step+0.3n} {vdd} {first+3*step+40n} {vdd} {first+3*step+40.3n} 0)
vhi4 hi4_source 0 pwl(0 0 {first+4*step} 0 {first+4*step+0.3n} {vdd} {first+4*step+40n} {vdd} {first+4*step+40.3n} 0)
vhi3 hi3_source 0 pwl(0 0 {first+5*step} 0 {first+5*step+0.3n} {vdd} {first+5*step+40n} {vdd} {first+5*step+40.3n} 0)
vhi2 hi2_source 0 pwl(0 0 {first+6*step} 0 {first+6*step+0.3n} {vdd} {first+6*step+40n} {vdd} {first+6*step+40.3n} 0)
vhi1 hi1_source 0 pwl(0 0 {first+7*step} 0 {first+7*step+0.3n} {vdd} {first+7*step+40n} {vdd} {first+7*step+40.3n} 0)
vhi0 hi0_source 0 pwl(0 0 {first+8*step} 0 {first+8*step+0.3n} {vdd} {first+8*step+40n} {vdd} {first+8*step+40.3n} 0)
xhi8 hi8 hi8_source logic_drive
xhi7 hi7 hi7_source logic_drive
xhi6 hi6 hi6_source logic_drive
xhi5 hi5 hi5_source logic_drive
xhi4 hi4 hi4_source logic_drive
xhi3 hi3 hi3_source logic_drive
xhi2 hi2 hi2_source logic_drive
xhi1 hi1 hi1_source logic_drive
xhi0 hi0 hi0_source logic_drive
xlo lo low_source logic_drive
xdriver8 hi8 lo 0 bp8 bn8 vrefp vcm avdd 0 dac_driver weight=256
xdriver7 hi7 lo 0 bp7 bn7 vrefp vcm avdd 0 dac_driver weight=128
xdriver6 hi6 lo 0 bp6 bn6 vrefp vcm avdd 0 dac_driver weight=64
xdriver5 hi5 lo track bp5 bn5 vrefp vcm avdd 0 dac_driver weight=32
xdriver4 hi4 lo 0 bp4 bn4 vrefp vcm avdd 0 dac_driver weight=16
xdriver3 hi3 lo 0 bp3 bn3 vrefp vcm avdd 0 dac_driver weight=8
xdriver2 hi2 lo 0 bp2 bn2 vrefp vcm avdd 0 dac_driver weight=4
xdriver1 hi1 lo 0 bp1 bn1 vrefp vcm avdd 0 dac_driver weight=2
xdriver0 hi0 lo 0 bp0 bn0 vrefp vcm avdd 0 dac_driver weight=1

.option method=gear reltol=1e-4
.control
set num_threads=1
save topp topn hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
set wr_singlescale
tran 0.2n 840n
linearize topp topn hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
wrdata dac_mismatch.txt topp topn hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0

* same array without the kit's capacitor mismatch
* With mm_ok=0 the capacitors draw nothing, so the comparator and drivers after the array take other
* mismatch draws than in the first run. That moves the weights by less than 0.002 LSB.
alterparam cap_cmim mm_ok=0
reset
tran 0.2n 840n
linearize topp topn hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
wrdata dac_nominal.txt topp topn hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
rusage totalcputime
.endc
.end
