* settle: first switched DAC step (capacitor 8) to 0.5 LSB, plate settling and driver stress on the return to vcm
.include $ROOT/benches/bench_env.sp

* event times, also read back in the control block
.param t_return_first=5n
.param t_sample=12n
.param t_step=30n
.param t_final={t_step+150n}
.param t_switch=190n
.param t_return=230n
.param t_stop=270n
vtimes_step step_time 0 {t_step}
vtimes_switch switch_time 0 {t_switch}
vtimes_return return_time 0 {t_return}
vtimes_first first_return_time 0 {t_return_first}
vlsb lsb 0 {2*vref/1024}

* board supplies and references
xavdd avdd board_rail level={vdd}
xdvdd dvdd board_rail level={vdd}
xvrefp vrefp board_rail level={vref}
xvcm vcm board_rail level={vcm}
xdecap vrefp vcm avdd 0 dvdd 0 decap

* array and comparator load, comparator held in reset
xarray topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 cdac
xcomparator topp topn cmp_clk dec avdd 0 comparator
vclk clk_source 0 0
xclk cmp_clk clk_source logic_drive

* The top plates start at vcm by .ic, as if just sampled at mid-scale.
* At t = 0 the plates stand as after a conversion, capacitor 8 with P at avss and N at vrefp and the
* smaller ones the other way, so that each top plate is balanced. Every driver returns to vcm at
* t_return_first and driver 5 is released until t_sample, as in operation, which also charges the boost capacitors.
.ic v(topp)={vcm} v(topn)={vcm}

* driver controls, N drivers with hi and lo swapped as in the converter
vstep_source step_source 0 pwl(0 {vdd} {t_return_first} {vdd} {t_return_first+0.3n} 0 {t_step} 0 {t_step+0.3n} {vdd} {t_return} {vdd} {t_return+0.3n} 0)
vswitch_source switch_source 0 pwl(0 {vdd} {t_return_first} {vdd} {t_return_first+0.3n} 0 {t_switch} 0 {t_switch+0.3n} {vdd} {t_return} {vdd} {t_return+0.3n} 0)
vtrack_source track_source 0 pwl(0 0 {t_return_first} 0 {t_return_first+0.3n} {vdd} {t_sample} {vdd} {t_sample+0.3n} 0)
vlow_source low_source 0 0
xlo8 lo8 step_source logic_drive
xhi8 hi8 low_source logic_drive
xhi7 hi7 switch_source logic_drive
xlo7 lo7 low_source logic_drive
xhi6 hi6 switch_source logic_drive
xlo6 lo6 low_source logic_drive
xhi5 hi5 switch_source logic_drive
xlo5 lo5 low_source logic_drive
xhi4 hi4 switch_source logic_drive
xlo4 lo4 low_source logic_drive
xhi3 hi3 switch_source logic_drive
xlo3 lo3 low_source logic_drive
xhi2 hi2 switch_source logic_drive
xlo2 lo2 low_source logic_drive
xhi1 hi1 switch_source logic_drive
xlo1 lo1 low_source logic_drive
xhi0 hi0 switch_source logic_drive
xlo0 lo0 low_source logic_drive
xtrack track track_source logic_drive

* estimated wire loads, as in the converter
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

* drivers
xdp8 hi8 lo8 0 bp8 vrefp vcm avdd 0 dac_driver weight=256
xdn8 lo8 hi8 0 bn8 vrefp vcm avdd 0 dac_driver weight=256
xdp7 hi7 lo7 0 bp7 vrefp vcm avdd 0 dac_driver weight=128
xdn7 lo7 hi7 0 bn7 vrefp vcm avdd 0 dac_driver weight=128
xdp6 hi6 lo6 0 bp6 vrefp vcm avdd 0 dac_driver weight=64
xdn6 lo6 hi6 0 bn6 vrefp vcm avdd 0 dac_driver weight=64
xdp5 hi5 lo5 track bp5 vrefp vcm avdd 0 dac_driver weight=32
xdn5 lo5 hi5 track bn5 vrefp vcm avdd 0 dac_driver weight=32
xdp4 hi4 lo4 0 bp4 vrefp vcm avdd 0 dac_driver weight=16
xdn4 lo4 hi4 0 bn4 vrefp vcm avdd 0 dac_driver weight=16
xdp3 hi3 lo3 0 bp3 vrefp vcm avdd 0 dac_driver weight=8
xdn3 lo3 hi3 0 bn3 vrefp vcm avdd 0 dac_driver weight=8
xdp2 hi2 lo2 0 bp2 vrefp vcm avdd 0 dac_driver weight=4
xdn2 lo2 hi2 0 bn2 vrefp vcm avdd 0 dac_driver weight=4
xdp1 hi1 lo1 0 bp1 vrefp vcm avdd 0 dac_driver weight=2
xdn1 lo1 hi1 0 bn1 vrefp vcm avdd 0 dac_driver weight=2
xdp0 hi0 lo0 0 bp0 vrefp vcm avdd 0 dac_driver weight=1
xdn0 lo0 hi0 0 bn0 vrefp vcm avdd 0 dac_driver weight=1

.option method=gear reltol=1e-4
.control
set num_threads=1
save topp topn vrefp vcm avdd dvdd track lsb step_time switch_time return_time first_return_time bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
save xdp8.boost_bottom xdp8.boost_top xdp8.bottom_reset xdp8.bottom_reset_s1 xdp8.cascode xdp8.down_gate xdp8.down_off xdp8.down_pre xdp8.down_pre_s1 xdp8.down_pre_s2 xdp8.down_req xdp8.down_req_n xdp8.down_req_s1 xdp8.down_req_s2 xdp8.enable xdp8.enable_late xdp8.enable_n xdp8.enable_s1 xdp8.enable_s2 xdp8.enable_slow xdp8.enable_slow_n xdp8.gate xdp8.gate_sense xdp8.hi_n xdp8.lo_n xdp8.mid_off xdp8.mid_off_s1 xdp8.mid_req_n xdp8.mid_req_s1 xdp8.mid_req_s2 xdp8.pass_ctrl xdp8.pass_off xdp8.pass_off_s1 xdp8.pass_on xdp8.rel_n xdp8.up_buf xdp8.up_gate xdp8.up_on xdp8.up_pre xdp8.up_pre_s1 xdp8.up_pre_s2 xdp8.up_req xdp8.up_req_n xdp8.up_req_s1 xdp8.up_req_s2
save xdn8.boost_bottom xdn8.boost_top xdn8.bottom_reset xdn8.bottom_reset_s1 xdn8.cascode xdn8.down_gate xdn8.down_off xdn8.down_pre xdn8.down_pre_s1 xdn8.down_pre_s2 xdn8.down_req xdn8.down_req_n xdn8.down_req_s1 xdn8.down_req_s2 xdn8.enable xdn8.enable_late xdn8.enable_n xdn8.enable_s1 xdn8.enable_s2 xdn8.enable_slow xdn8.enable_slow_n xdn8.gate xdn8.gate_sense xdn8.hi_n xdn8.lo_n xdn8.mid_off xdn8.mid_off_s1 xdn8.mid_req_n xdn8.mid_req_s1 xdn8.mid_req_s2 xdn8.pass_ctrl xdn8.pass_off xdn8.pass_off_s1 xdn8.pass_on xdn8.rel_n xdn8.up_buf xdn8.up_gate xdn8.up_on xdn8.up_pre xdn8.up_pre_s1 xdn8.up_pre_s2 xdn8.up_req xdn8.up_req_n xdn8.up_req_s1 xdn8.up_req_s2
save xdp7.boost_bottom xdp7.boost_top xdp7.bottom_reset xdp7.bottom_reset_s1 xdp7.cascode xdp7.down_gate xdp7.down_off xdp7.down_pre xdp7.down_pre_s1 xdp7.down_pre_s2 xdp7.down_req xdp7.down_req_n xdp7.down_req_s1 xdp7.down_req_s2 xdp7.enable xdp7.enable_late xdp7.enable_n xdp7.enable_s1 xdp7.enable_s2 xdp7.enable_slow xdp7.enable_slow_n xdp7.gate xdp7.gate_sense xdp7.hi_n xdp7.lo_n xdp7.mid_off xdp7.mid_off_s1 xdp7.mid_req_n xdp7.mid_req_s1 xdp7.mid_req_s2 xdp7.pass_ctrl xdp7.pass_off xdp7.pass_off_s1 xdp7.pass_on xdp7.rel_n xdp7.up_buf xdp7.up_gate xdp7.up_on xdp7.up_pre xdp7.up_pre_s1 xdp7.up_pre_s2 xdp7.up_req xdp7.up_req_n xdp7.up_req_s1 xdp7.up_req_s2
save xdn7.boost_bottom xdn7.boost_top xdn7.bottom_reset xdn7.bottom_reset_s1 xdn7.cascode xdn7.down_gate xdn7.down_off xdn7.down_pre xdn7.down_pre_s1 xdn7.down_pre_s2 xdn7.down_req xdn7.down_req_n xdn7.down_req_s1 xdn7.down_req_s2 xdn7.enable xdn7.enable_late xdn7.enable_n xdn7.enable_s1 xdn7.enable_s2 xdn7.enable_slow xdn7.enable_slow_n xdn7.gate xdn7.gate_sense xdn7.hi_n xdn7.lo_n xdn7.mid_off xdn7.mid_off_s1 xdn7.mid_req_n xdn7.mid_req_s1 xdn7.mid_req_s2 xdn7.pass_ctrl xdn7.pass_off xdn7.pass_off_s1 xdn7.pass_on xdn7.rel_n xdn7.up_buf xdn7.up_gate xdn7.up_on xdn7.up_pre xdn7.up_pre_s1 xdn7.up_pre_s2 xdn7.up_req xdn7.up_req_n xdn7.up_req_s1 xdn7.up_req_s2
save xdp6.boost_bottom xdp6.boost_top xdp6.bottom_reset xdp6.bottom_reset_s1 xdp6.cascode xdp6.down_gate xdp6.down_off xdp6.down_pre xdp6.down_pre_s1 xdp6.down_pre_s2 xdp6.down_req xdp6.down_req_n xdp6.down_req_s1 xdp6.down_req_s2 xdp6.enable xdp6.enable_late xdp6.enable_n xdp6.enable_s1 xdp6.enable_s2 xdp6.enable_slow xdp6.enable_slow_n xdp6.gate xdp6.gate_sense xdp6.hi_n xdp6.lo_n xdp6.mid_off xdp6.mid_off_s1 xdp6.mid_req_n xdp6.mid_req_s1 xdp6.mid_req_s2 xdp6.pass_ctrl xdp6.pass_off xdp6.pass_off_s1 xdp6.pass_on xdp6.rel_n xdp6.up_buf xdp6.up_gate xdp6.up_on xdp6.up_pre xdp6.up_pre_s1 xdp6.up_pre_s2 xdp6.up_req xdp6.up_req_n xdp6.up_req_s1 xdp6.up_req_s2
save xdn6.boost_bottom xdn6.boost_top xdn6.bottom_reset xdn6.bottom_reset_s1 xdn6.cascode xdn6.down_gate xdn6.down_off xdn6.down_pre xdn6.down_pre_s1 xdn6.down_pre_s2 xdn6.down_req xdn6.down_req_n xdn6.down_req_s1 xdn6.down_req_s2 xdn6.enable xdn6.enable_late xdn6.enable_n xdn6.enable_s1 xdn6.enable_s2 xdn6.enable_slow xdn6.enable_slow_n xdn6.gate xdn6.gate_sense xdn6.hi_n xdn6.lo_n xdn6.mid_off xdn6.mid_off_s1 xdn6.mid_req_n xdn6.mid_req_s1 xdn6.mid_req_s2 xdn6.pass_ctrl xdn6.pass_off xdn6.pass_off_s1 xdn6.pass_on xdn6.rel_n xdn6.up_buf xdn6.up_gate xdn6.up_on xdn6.up_pre xdn6.up_pre_s1 xdn6.up_pre_s2 xdn6.up_req xdn6.up_req_n xdn6.up_req_s1 xdn6.up_req_s2
save xdp5.boost_bottom xdp5.boost_top xdp5.bottom_reset xdp5.bottom_reset_s1 xdp5.cascode xdp5.down_gate xdp5.down_off xdp5.down_pre xdp5.down_pre_s1 xdp5.down_pre_s2 xdp5.down_req xdp5.down_req_n xdp5.down_req_s1 xdp5.down_req_s2 xdp5.enable xdp5.enable_late xdp5.enable_n xdp5.enable_s1 xdp5.enable_s2 xdp5.enable_slow xdp5.enable_slow_n xdp5.gate xdp5.gate_sense xdp5.hi_n xdp5.lo_n xdp5.mid_off xdp5.mid_off_s1 xdp5.mid_req_n xdp5.mid_req_s1 xdp5.mid_req_s2 xdp5.pass_ctrl xdp5.pass_off xdp5.pass_off_s1 xdp5.pass_on xdp5.rel_n xdp5.up_buf xdp5.up_gate xdp5.up_on xdp5.up_pre xdp5.up_pre_s1 xdp5.up_pre_s2 xdp5.up_req xdp5.up_req_n xdp5.up_req_s1 xdp5.up_req_s2
save xdn5.boost_bottom xdn5.boost_top xdn5.bottom_reset xdn5.bottom_reset_s1 xdn5.cascode xdn5.down_gate xdn5.down_off xdn5.down_pre xdn5.down_pre_s1 xdn5.down_pre_s2 xdn5.down_req xdn5.down_req_n xdn5.down_req_s1 xdn5.down_req_s2 xdn5.enable xdn5.enable_late xdn5.enable_n xdn5.enable_s1 xdn5.enable_s2 xdn5.enable_slow xdn5.enable_slow_n xdn5.gate xdn5.gate_sense xdn5.hi_n xdn5.lo_n xdn5.mid_off xdn5.mid_off_s1 xdn5.mid_req_n xdn5.mid_req_s1 xdn5.mid_req_s2 xdn5.pass_ctrl xdn5.pass_off xdn5.pass_off_s1 xdn5.pass_on xdn5.rel_n xdn5.up_buf xdn5.up_gate xdn5.up_on xdn5.up_pre xdn5.up_pre_s1 xdn5.up_pre_s2 xdn5.up_req xdn5.up_req_n xdn5.up_req_s1 xdn5.up_req_s2
save xdp4.boost_bottom xdp4.boost_top xdp4.bottom_reset xdp4.bottom_reset_s1 xdp4.cascode xdp4.down_gate xdp4.down_off xdp4.down_pre xdp4.down_pre_s1 xdp4.down_pre_s2 xdp4.down_req xdp4.down_req_n xdp4.down_req_s1 xdp4.down_req_s2 xdp4.enable xdp4.enable_late xdp4.enable_n xdp4.enable_s1 xdp4.enable_s2 xdp4.enable_slow xdp4.enable_slow_n xdp4.gate xdp4.gate_sense xdp4.hi_n xdp4.lo_n xdp4.mid_off xdp4.mid_off_s1 xdp4.mid_req_n xdp4.mid_req_s1 xdp4.mid_req_s2 xdp4.pass_ctrl xdp4.pass_off xdp4.pass_off_s1 xdp4.pass_on xdp4.rel_n xdp4.up_buf xdp4.up_gate xdp4.up_on xdp4.up_pre xdp4.up_pre_s1 xdp4.up_pre_s2 xdp4.up_req xdp4.up_req_n xdp4.up_req_s1 xdp4.up_req_s2
save xdn4.boost_bottom xdn4.boost_top xdn4.bottom_reset xdn4.bottom_reset_s1 xdn4.cascode xdn4.down_gate xdn4.down_off xdn4.down_pre xdn4.down_pre_s1 xdn4.down_pre_s2 xdn4.down_req xdn4.down_req_n xdn4.down_req_s1 xdn4.down_req_s2 xdn4.enable xdn4.enable_late xdn4.enable_n xdn4.enable_s1 xdn4.enable_s2 xdn4.enable_slow xdn4.enable_slow_n xdn4.gate xdn4.gate_sense xdn4.hi_n xdn4.lo_n xdn4.mid_off xdn4.mid_off_s1 xdn4.mid_req_n xdn4.mid_req_s1 xdn4.mid_req_s2 xdn4.pass_ctrl xdn4.pass_off xdn4.pass_off_s1 xdn4.pass_on xdn4.rel_n xdn4.up_buf xdn4.up_gate xdn4.up_on xdn4.up_pre xdn4.up_pre_s1 xdn4.up_pre_s2 xdn4.up_req xdn4.up_req_n xdn4.up_req_s1 xdn4.up_req_s2
save xdp3.boost_bottom xdp3.boost_top xdp3.bottom_reset xdp3.bottom_reset_s1 xdp3.cascode xdp3.down_gate xdp3.down_off xdp3.down_pre xdp3.down_pre_s1 xdp3.down_pre_s2 xdp3.down_req xdp3.down_req_n xdp3.down_req_s1 xdp3.down_req_s2 xdp3.enable xdp3.enable_late xdp3.enable_n xdp3.enable_s1 xdp3.enable_s2 xdp3.enable_slow xdp3.enable_slow_n xdp3.gate xdp3.gate_sense xdp3.hi_n xdp3.lo_n xdp3.mid_off xdp3.mid_off_s1 xdp3.mid_req_n xdp3.mid_req_s1 xdp3.mid_req_s2 xdp3.pass_ctrl xdp3.pass_off xdp3.pass_off_s1 xdp3.pass_on xdp3.rel_n xdp3.up_buf xdp3.up_gate xdp3.up_on xdp3.up_pre xdp3.up_pre_s1 xdp3.up_pre_s2 xdp3.up_req xdp3.up_req_n xdp3.up_req_s1 xdp3.up_req_s2
save xdn3.boost_bottom xdn3.boost_top xdn3.bottom_reset xdn3.bottom_reset_s1 xdn3.cascode xdn3.down_gate xdn3.down_off xdn3.down_pre xdn3.down_pre_s1 xdn3.down_pre_s2 xdn3.down_req xdn3.down_req_n xdn3.down_req_s1 xdn3.down_req_s2 xdn3.enable xdn3.enable_late xdn3.enable_n xdn3.enable_s1 xdn3.enable_s2 xdn3.enable_slow xdn3.enable_slow_n xdn3.gate xdn3.gate_sense xdn3.hi_n xdn3.lo_n xdn3.mid_off xdn3.mid_off_s1 xdn3.mid_req_n xdn3.mid_req_s1 xdn3.mid_req_s2 xdn3.pass_ctrl xdn3.pass_off xdn3.pass_off_s1 xdn3.pass_on xdn3.rel_n xdn3.up_buf xdn3.up_gate xdn3.up_on xdn3.up_pre xdn3.up_pre_s1 xdn3.up_pre_s2 xdn3.up_req xdn3.up_req_n xdn3.up_req_s1 xdn3.up_req_s2
save xdp2.boost_bottom xdp2.boost_top xdp2.bottom_reset xdp2.bottom_reset_s1 xdp2.cascode xdp2.down_gate xdp2.down_off xdp2.down_pre xdp2.down_pre_s1 xdp2.down_pre_s2 xdp2.down_req xdp2.down_req_n xdp2.down_req_s1 xdp2.down_req_s2 xdp2.enable xdp2.enable_late xdp2.enable_n xdp2.enable_s1 xdp2.enable_s2 xdp2.enable_slow xdp2.enable_slow_n xdp2.gate xdp2.gate_sense xdp2.hi_n xdp2.lo_n xdp2.mid_off xdp2.mid_off_s1 xdp2.mid_req_n xdp2.mid_req_s1 xdp2.mid_req_s2 xdp2.pass_ctrl xdp2.pass_off xdp2.pass_off_s1 xdp2.pass_on xdp2.rel_n xdp2.up_buf xdp2.up_gate xdp2.up_on xdp2.up_pre xdp2.up_pre_s1 xdp2.up_pre_s2 xdp2.up_req xdp2.up_req_n xdp2.up_req_s1 xdp2.up_req_s2
save xdn2.boost_bottom xdn2.boost_top xdn2.bottom_reset xdn2.bottom_reset_s1 xdn2.cascode xdn2.down_gate xdn2.down_off xdn2.down_pre xdn2.down_pre_s1 xdn2.down_pre_s2 xdn2.down_req xdn2.down_req_n xdn2.down_req_s1 xdn2.down_req_s2 xdn2.enable xdn2.enable_late xdn2.enable_n xdn2.enable_s1 xdn2.enable_s2 xdn2.enable_slow xdn2.enable_slow_n xdn2.gate xdn2.gate_sense xdn2.hi_n xdn2.lo_n xdn2.mid_off xdn2.mid_off_s1 xdn2.mid_req_n xdn2.mid_req_s1 xdn2.mid_req_s2 xdn2.pass_ctrl xdn2.pass_off xdn2.pass_off_s1 xdn2.pass_on xdn2.rel_n xdn2.up_buf xdn2.up_gate xdn2.up_on xdn2.up_pre xdn2.up_pre_s1 xdn2.up_pre_s2 xdn2.up_req xdn2.up_req_n xdn2.up_req_s1 xdn2.up_req_s2
save xdp1.boost_bottom xdp1.boost_top xdp1.bottom_reset xdp1.bottom_reset_s1 xdp1.cascode xdp1.down_gate xdp1.down_off xdp1.down_pre xdp1.down_pre_s1 xdp1.down_pre_s2 xdp1.down_req xdp1.down_req_n xdp1.down_req_s1 xdp1.down_req_s2 xdp1.enable xdp1.enable_late xdp1.enable_n xdp1.enable_s1 xdp1.enable_s2 xdp1.enable_slow xdp1.enable_slow_n xdp1.gate xdp1.gate_sense xdp1.hi_n xdp1.lo_n xdp1.mid_off xdp1.mid_off_s1 xdp1.mid_req_n xdp1.mid_req_s1 xdp1.mid_req_s2 xdp1.pass_ctrl xdp1.pass_off xdp1.pass_off_s1 xdp1.pass_on xdp1.rel_n xdp1.up_buf xdp1.up_gate xdp1.up_on xdp1.up_pre xdp1.up_pre_s1 xdp1.up_pre_s2 xdp1.up_req xdp1.up_req_n xdp1.up_req_s1 xdp1.up_req_s2
save xdn1.boost_bottom xdn1.boost_top xdn1.bottom_reset xdn1.bottom_reset_s1 xdn1.cascode xdn1.down_gate xdn1.down_off xdn1.down_pre xdn1.down_pre_s1 xdn1.down_pre_s2 xdn1.down_req xdn1.down_req_n xdn1.down_req_s1 xdn1.down_req_s2 xdn1.enable xdn1.enable_late xdn1.enable_n xdn1.enable_s1 xdn1.enable_s2 xdn1.enable_slow xdn1.enable_slow_n xdn1.gate xdn1.gate_sense xdn1.hi_n xdn1.lo_n xdn1.mid_off xdn1.mid_off_s1 xdn1.mid_req_n xdn1.mid_req_s1 xdn1.mid_req_s2 xdn1.pass_ctrl xdn1.pass_off xdn1.pass_off_s1 xdn1.pass_on xdn1.rel_n xdn1.up_buf xdn1.up_gate xdn1.up_on xdn1.up_pre xdn1.up_pre_s1 xdn1.up_pre_s2 xdn1.up_req xdn1.up_req_n xdn1.up_req_s1 xdn1.up_req_s2
save xdp0.boost_bottom xdp0.boost_top xdp0.bottom_reset xdp0.bottom_reset_s1 xdp0.cascode xdp0.down_gate xdp0.down_off xdp0.down_pre xdp0.down_pre_s1 xdp0.down_pre_s2 xdp0.down_req xdp0.down_req_n xdp0.down_req_s1 xdp0.down_req_s2 xdp0.enable xdp0.enable_late xdp0.enable_n xdp0.enable_s1 xdp0.enable_s2 xdp0.enable_slow xdp0.enable_slow_n xdp0.gate xdp0.gate_sense xdp0.hi_n xdp0.lo_n xdp0.mid_off xdp0.mid_off_s1 xdp0.mid_req_n xdp0.mid_req_s1 xdp0.mid_req_s2 xdp0.pass_ctrl xdp0.pass_off xdp0.pass_off_s1 xdp0.pass_on xdp0.rel_n xdp0.up_buf xdp0.up_gate xdp0.up_on xdp0.up_pre xdp0.up_pre_s1 xdp0.up_pre_s2 xdp0.up_req xdp0.up_req_n xdp0.up_req_s1 xdp0.up_req_s2
save xdn0.boost_bottom xdn0.boost_top xdn0.bottom_reset xdn0.bottom_reset_s1 xdn0.cascode xdn0.down_gate xdn0.down_off xdn0.down_pre xdn0.down_pre_s1 xdn0.down_pre_s2 xdn0.down_req xdn0.down_req_n xdn0.down_req_s1 xdn0.down_req_s2 xdn0.enable xdn0.enable_late xdn0.enable_n xdn0.enable_s1 xdn0.enable_s2 xdn0.enable_slow xdn0.enable_slow_n xdn0.gate xdn0.gate_sense xdn0.hi_n xdn0.lo_n xdn0.mid_off xdn0.mid_off_s1 xdn0.mid_req_n xdn0.mid_req_s1 xdn0.mid_req_s2 xdn0.pass_ctrl xdn0.pass_off xdn0.pass_off_s1 xdn0.pass_on xdn0.rel_n xdn0.up_buf xdn0.up_gate xdn0.up_on xdn0.up_pre xdn0.up_pre_s1 xdn0.up_pre_s2 xdn0.up_req xdn0.up_req_n xdn0.up_req_s1 xdn0.up_req_s2
tran 0.1n 270n
let t_step = v(step_time)[0] + 0.15n
let t_switch = v(switch_time)[0] + 0.15n
let t_return = v(return_time)[0] + 0.15n
let t_final = t_step + 150n
let lsb = v(lsb)[0]
let zero = 0*time
let track_level = v(track)

* top-plate settling, last time outside 0.5 LSB of the final value
let diff = v(topp) - v(topn)
meas tran diff_final find diff at=$&t_final
let outside = (abs(diff - diff_final) gt 0.5*lsb) * (time gt t_step) * (time lt t_final)
let t_last = vecmax(outside * time)
let time_ns = (t_last - t_step)*1e9
echo "time_ns = $&time_ns"

* rails from the next strobe on, against their level just before the step
let t_before = t_step - 0.5n
let strobe = (time gt t_step + 19n) * (time lt t_step + 38n)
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

* each switched plate: settling to 1 mV of its level 38 ns on, and delay to 10 % of its swing
let plate_settle_ns = 0
let driver_delay_ns = 0
foreach event 1 2 3
  if $event = 1
    let edge = t_step
    set moved = ( bp8 bn8 )
  end
  if $event = 2
    let edge = t_switch
    set moved = ( bp7 bn7 bp6 bn6 bp5 bn5 bp4 bn4 bp3 bn3 bp2 bn2 bp1 bn1 bp0 bn0 )
  end
  if $event = 3
    let edge = t_return
    set moved = ( bp8 bn8 bp7 bn7 bp6 bn6 bp5 bn5 bp4 bn4 bp3 bn3 bp2 bn2 bp1 bn1 bp0 bn0 )
  end
  let t_before = edge - 0.1n
  let t_after = edge + 38n
  let window = (time gt edge) * (time lt t_after)
  foreach plate $moved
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

* largest |Vgs|, |Vgd| and |Vds| over every driver device and the whole run
set inner = ( boost_bottom boost_top bottom_reset bottom_reset_s1 cascode down_gate down_off down_pre down_pre_s1 down_pre_s2 down_req down_req_n down_req_s1 down_req_s2 )
set inner = ( $inner enable enable_late enable_n enable_s1 enable_s2 enable_slow enable_slow_n gate gate_sense hi_n lo_n mid_off mid_off_s1 mid_req_n )
set inner = ( $inner mid_req_s1 mid_req_s2 pass_ctrl pass_off pass_off_s1 pass_on rel_n up_buf up_gate up_on up_pre up_pre_s1 up_pre_s2 up_req )
set inner = ( $inner up_req_n up_req_s1 up_req_s2 )
set pairs = ( hi hi_n avss hi avss hi_n avdd hi avdd hi_n lo lo_n avss lo avss lo_n avdd lo avdd lo_n )
set pairs = ( $pairs rel rel_n avss rel avss rel_n avdd rel avdd rel_n hi up_req_n hi up_req_s1 up_req_n up_req_s1 lo_n up_req_s1 lo_n up_req_s2 )
set pairs = ( $pairs up_req_s1 up_req_s2 rel_n up_req_s2 avss up_req_s2 avdd up_req_n lo_n up_req_n rel_n up_req_n up_req up_req_n avss up_req_n avss up_req avdd up_req )
set pairs = ( $pairs down_req_n lo down_req_s1 lo down_req_n down_req_s1 down_req_s1 hi_n down_req_s2 hi_n down_req_s1 down_req_s2 down_req_s2 rel_n avss down_req_s2 avdd down_req_n down_req_n hi_n )
set pairs = ( $pairs down_req_n rel_n down_req down_req_n avss down_req_n avss down_req avdd down_req mid_req_n rel_n mid_req_s1 rel_n mid_req_n mid_req_s1 mid_req_s1 up_req_n mid_req_s2 up_req_n )
set pairs = ( $pairs mid_req_s1 mid_req_s2 down_req_n mid_req_s2 avss mid_req_s2 avdd mid_req_n mid_req_n up_req_n down_req_n mid_req_n up_pre up_req up_pre_s1 up_req up_pre up_pre_s1 mid_off up_pre_s1 )
set pairs = ( $pairs mid_off up_pre_s2 up_pre_s1 up_pre_s2 down_off up_pre_s2 avss down_off avss up_pre_s2 avdd up_pre mid_off up_pre avdd mid_off down_off up_pre avdd down_off )
set pairs = ( $pairs up_buf up_pre avss up_pre avss up_buf avdd up_buf up_buf up_gate avss up_gate avdd up_gate down_pre down_req down_pre_s1 down_req down_pre down_pre_s1 )
set pairs = ( $pairs down_pre_s1 mid_off down_pre_s2 mid_off down_pre_s1 down_pre_s2 down_pre_s2 up_gate avss down_pre_s2 avdd down_pre down_pre mid_off down_pre up_gate down_gate down_pre avss down_pre )
set pairs = ( $pairs avss down_gate avdd down_gate down_gate down_off up_gate up_on avss up_on avdd up_on enable mid_req_n avss mid_req_n avss enable enable up_on )
set pairs = ( $pairs down_gate enable enable_s1 mid_req_n avdd enable_s1 enable_s2 up_on enable_s1 up_on enable_s1 enable_s2 down_gate enable_s2 enable enable_s2 enable enable_n avss enable_n )
set pairs = ( $pairs avdd enable avdd enable_n enable_n enable_slow avss enable_slow avdd enable_slow enable_slow enable_slow_n avss enable_slow_n avdd enable_slow_n enable_late enable_slow_n avss enable_late )
set pairs = ( $pairs avdd enable_late enable pass_off avss pass_off enable_late pass_off enable pass_off_s1 avdd pass_off_s1 enable_late pass_off_s1 pass_off pass_off_s1 pass_off pass_on avss pass_on )
set pairs = ( $pairs avdd pass_off avdd pass_on bottom_reset enable bottom_reset_s1 enable bottom_reset bottom_reset_s1 bottom_reset_s1 enable_late avss bottom_reset_s1 avdd bottom_reset bottom_reset enable_late out up_gate )
set pairs = ( $pairs up_gate vrefp out vrefp down_gate out avss out gate out gate vcm out vcm boost_top gate avdd gate avdd boost_top )
set pairs = ( $pairs boost_bottom bottom_reset avss bottom_reset avss boost_bottom gate pass_ctrl boost_top pass_ctrl pass_ctrl pass_on avdd pass_ctrl boost_bottom pass_on boost_bottom pass_ctrl boost_bottom gate )
set pairs = ( $pairs boost_bottom vcm avdd cascode cascode gate cascode enable_n avss cascode avdd gate_sense gate gate_sense gate_sense mid_off avss gate_sense avss mid_off )
set pairs = ( $pairs enable mid_off enable mid_off_s1 avdd mid_off_s1 gate_sense mid_off_s1 mid_off mid_off_s1 )
set drivers = ( xdp8 xdn8 xdp7 xdn7 xdp6 xdn6 xdp5 xdn5 xdp4 xdn4 xdp3 xdn3 xdp2 xdn2 xdp1 xdn1 xdp0 xdn0 )
set outs = ( bp8 bn8 bp7 bn7 bp6 bn6 bp5 bn5 bp4 bn4 bp3 bn3 bp2 bn2 bp1 bn1 bp0 bn0 )
set his = ( hi8 lo8 hi7 lo7 hi6 lo6 hi5 lo5 hi4 lo4 hi3 lo3 hi2 lo2 hi1 lo1 hi0 lo0 )
set los = ( lo8 hi8 lo7 hi7 lo6 hi6 lo5 hi5 lo4 hi4 lo3 hi3 lo2 hi2 lo1 hi1 lo0 hi0 )
set rels = ( zero zero zero zero zero zero track_level track_level zero zero zero zero zero zero zero zero zero zero )
* The operating point is reached by gmin stepping, so the first points are no circuit state and
* the stress is read from 1 ns before the first return on.
let stress_window = time gt (v(first_return_time)[0] - 1n)
let stress_v = 0
let k = 0
foreach driver $drivers
  let k = k + 1
  set out = $outs[$&k]
  set hi = $his[$&k]
  set lo = $los[$&k]
  set rel = $rels[$&k]
  let n_out = v({$out})
  let n_hi = v({$hi})
  let n_lo = v({$lo})
  let n_rel = {$rel}
  let n_vrefp = v(vrefp)
  let n_vcm = v(vcm)
  let n_avdd = v(avdd)
  let n_avss = zero
  foreach node $inner
    let n_{$node} = v({$driver}.{$node})
  end
  let first = 1
  foreach node $pairs
    if first
      set a = $node
      let first = 0
    else
      let across = vecmax(abs(n_{$a} - n_{$node}) * stress_window)
      let stress_v = (stress_v + across + abs(stress_v - across))/2
      let first = 1
    end
  end
end
echo "stress_v = $&stress_v"
.endc
.end
