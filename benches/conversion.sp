* conversion: static transfer of the conversion on DC levels, decisions forced to the ideal sequence
.include $ROOT/spice/sar_core.sp
.include $ROOT/benches/bench_env.sp
.include sg13g2_stdcell.spice

* Each level is its own transient: the run starts at the end of a conversion, every pair returns
* while track rises, and the conversion after the sample is stepped through to its last comparison.
.param period=38.46n
.param t_return=5n
.param t_sample={t_return+2*period}
.param t_stop={t_sample+9.5*period+0.2n}
.param edge=50p
vtimes_sample sample_time 0 {t_sample}
vtimes_period period_time 0 {period}

* Ideal MCS decisions for the level, from nominal weights and the top-plate parasitic of the
* extracted array (about 18.8 units a side with the switches and the comparator on it). A small
* error here only leaves the last residue a few LSB from the trip point.
.param level=0
.param parasitic_units=18.8
.param held_lsb={level*(480+parasitic_units)/vref}
.param s8={held_lsb >= 0 ? 1 : -1}
.param r8={held_lsb-256*s8}
.param s7={r8 >= 0 ? 1 : -1}
.param r7={r8-128*s7}
.param s6={r7 >= 0 ? 1 : -1}
.param r6={r7-64*s6}
.param s5={r6 >= 0 ? 1 : -1}
.param r5={r6-32*s5}
.param s4={r5 >= 0 ? 1 : -1}
.param r4={r5-16*s4}
.param s3={r4 >= 0 ? 1 : -1}
.param r3={r4-8*s3}
.param s2={r3 >= 0 ? 1 : -1}
.param r2={r3-4*s2}
.param s1={r2 >= 0 ? 1 : -1}
.param r1={r2-2*s1}
.param s0={r1 >= 0 ? 1 : -1}
vdecisions decisions 0 {(s8+1)*128+(s7+1)*64+(s6+1)*32+(s5+1)*16+(s4+1)*8+(s3+1)*4+(s2+1)*2+(s1+1)+(s0+1)/2}

* board supplies and references
xavdd avdd board_rail level={vdd}
xdvdd dvdd board_rail level={vdd}
xvrefp vrefp board_rail level={vref}
xvcm vcm board_rail level={vcm}

* differential level
vinp_source inp_source 0 {vcm+level/2}
vinn_source inn_source 0 {vcm-level/2}
xinp vinp inp_source analog_drive
xinn vinn inn_source analog_drive

xcore vinp vinn vrefp vcm avdd 0 dvdd 0 track cmp_clk dec
+ hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 sar_core
xdec dec_logic dec dvdd 0 sg13g2_buf_1

* logic outputs
* The sources stand for the logic's flip-flops and clock gate, and each reaches the core through a
* kit buffer as in the ramp bench. A decision of 1 (s = 1) takes lo high and the P plate to avss.
* The run starts with the pairs moved as the last conversion left them.
vtrack_q track_q 0 pwl(0 0 {t_return} 0 {t_return+edge} {vdd} {t_sample} {vdd} {t_sample+edge} 0)
vstrobe_q cmp_q 0 pulse(0 {vdd} {t_sample+period/2} {edge} {edge} {period/2-edge} {period} 10)
vhi8_q hi8_q 0 pwl(0 0 {t_sample+1*period} 0 {t_sample+1*period+edge} {s8 < 0 ? vdd : 0})
vlo8_q lo8_q 0 pwl(0 {vdd} {t_return} {vdd} {t_return+edge} 0 {t_sample+1*period} 0 {t_sample+1*period+edge} {s8 > 0 ? vdd : 0})
vhi7_q hi7_q 0 pwl(0 {vdd} {t_return} {vdd} {t_return+edge} 0 {t_sample+2*period} 0 {t_sample+2*period+edge} {s7 < 0 ? vdd : 0})
vlo7_q lo7_q 0 pwl(0 0 {t_sample+2*period} 0 {t_sample+2*period+edge} {s7 > 0 ? vdd : 0})
vhi6_q hi6_q 0 pwl(0 0 {t_sample+3*period} 0 {t_sample+3*period+edge} {s6 < 0 ? vdd : 0})
vlo6_q lo6_q 0 pwl(0 {vdd} {t_return} {vdd} {t_return+edge} 0 {t_sample+3*period} 0 {t_sample+3*period+edge} {s6 > 0 ? vdd : 0})
vhi5_q hi5_q 0 pwl(0 {vdd} {t_return} {vdd} {t_return+edge} 0 {t_sample+4*period} 0 {t_sample+4*period+edge} {s5 < 0 ? vdd : 0})
vlo5_q lo5_q 0 pwl(0 0 {t_sample+4*period} 0 {t_sample+4*period+edge} {s5 > 0 ? vdd : 0})
vhi4_q hi4_q 0 pwl(0 0 {t_sample+5*period} 0 {t_sample+5*period+edge} {s4 < 0 ? vdd : 0})
vlo4_q lo4_q 0 pwl(0 {vdd} {t_return} {vdd} {t_return+edge} 0 {t_sample+5*period} 0 {t_sample+5*period+edge} {s4 > 0 ? vdd : 0})
vhi3_q hi3_q 0 pwl(0 {vdd} {t_return} {vdd} {t_return+edge} 0 {t_sample+6*period} 0 {t_sample+6*period+edge} {s3 < 0 ? vdd : 0})
vlo3_q lo3_q 0 pwl(0 0 {t_sample+6*period} 0 {t_sample+6*period+edge} {s3 > 0 ? vdd : 0})
vhi2_q hi2_q 0 pwl(0 0 {t_sample+7*period} 0 {t_sample+7*period+edge} {s2 < 0 ? vdd : 0})
vlo2_q lo2_q 0 pwl(0 {vdd} {t_return} {vdd} {t_return+edge} 0 {t_sample+7*period} 0 {t_sample+7*period+edge} {s2 > 0 ? vdd : 0})
vhi1_q hi1_q 0 pwl(0 {vdd} {t_return} {vdd} {t_return+edge} 0 {t_sample+8*period} 0 {t_sample+8*period+edge} {s1 < 0 ? vdd : 0})
vlo1_q lo1_q 0 pwl(0 0 {t_sample+8*period} 0 {t_sample+8*period+edge} {s1 > 0 ? vdd : 0})
vhi0_q hi0_q 0 pwl(0 0 {t_sample+9*period} 0 {t_sample+9*period+edge} {s0 < 0 ? vdd : 0})
vlo0_q lo0_q 0 pwl(0 {vdd} {t_return} {vdd} {t_return+edge} 0 {t_sample+9*period} 0 {t_sample+9*period+edge} {s0 > 0 ? vdd : 0})
xbtrack track track_q dvdd 0 sg13g2_buf_1
xbstrobe cmp_clk cmp_q dvdd 0 sg13g2_buf_1
xbhi8 hi8 hi8_q dvdd 0 sg13g2_buf_1
xbhi7 hi7 hi7_q dvdd 0 sg13g2_buf_1
xbhi6 hi6 hi6_q dvdd 0 sg13g2_buf_1
xbhi5 hi5 hi5_q dvdd 0 sg13g2_buf_1
xbhi4 hi4 hi4_q dvdd 0 sg13g2_buf_1
xbhi3 hi3 hi3_q dvdd 0 sg13g2_buf_1
xbhi2 hi2 hi2_q dvdd 0 sg13g2_buf_1
xbhi1 hi1 hi1_q dvdd 0 sg13g2_buf_1
xbhi0 hi0 hi0_q dvdd 0 sg13g2_buf_1
xblo8 lo8 lo8_q dvdd 0 sg13g2_buf_1
xblo7 lo7 lo7_q dvdd 0 sg13g2_buf_1
xblo6 lo6 lo6_q dvdd 0 sg13g2_buf_1
xblo5 lo5 lo5_q dvdd 0 sg13g2_buf_1
xblo4 lo4 lo4_q dvdd 0 sg13g2_buf_1
xblo3 lo3 lo3_q dvdd 0 sg13g2_buf_1
xblo2 lo2 lo2_q dvdd 0 sg13g2_buf_1
xblo1 lo1 lo1_q dvdd 0 sg13g2_buf_1
xblo0 lo0 lo0_q dvdd 0 sg13g2_buf_1

.ic v(xcore.topp)={vcm} v(xcore.topn)={vcm}
.option method=gear reltol=1e-4
.tran 0.1n {t_stop} 0 1n
.control
set num_threads=1
save xcore.topp xcore.topn sample_time period_time decisions

* 13 levels over +-0.96 V differential
foreach level -0.96 -0.8 -0.64 -0.48 -0.32 -0.16 0 0.16 0.32 0.48 0.64 0.8 0.96
  alterparam level=$level
  reset
  run
  let sample = v(sample_time)[0]
  let period = v(period_time)[0]

  * Reading instants after the sample: just after the switch has opened, before pair 5 moves;
  * 0.5 ns before each of the ten strobes, the first being the held sample and the last the
  * residue; and 0.5 ns before the first strobe ends.
  let offsets = vector(12)
  let offsets[0] = 1.5n
  let offsets[1] = period/2 - 0.5n
  let offsets[2] = period - 0.5n
  let k = 3
  while k < 12
    let offsets[k] = period/2 + (k - 2)*period - 0.5n
    let k = k + 1
  end
  let readings = length(offsets)
  let code = v(decisions)[0]
  let diff = v(xcore.topp) - v(xcore.topn)
  let line = vector(readings)
  let k = 0
  while k < readings
    let t = sample + offsets[k]
    let after = floor(mean(time lt t)*length(time) + 0.5)
    let before = after - 1
    let w = (t - time[before])/(time[after] - time[before])
    let line[k] = diff[before] + w*(diff[after] - diff[before])
    let k = k + 1
  end
  * a transient that stopped short writes no row, and the post script then finds a level missing
  if time[length(time) - 1] > sample + offsets[readings - 1]
    echo $level $&code $&line >> conversion.txt
  end
  destroy
end
rusage totalcputime
.endc
.end
