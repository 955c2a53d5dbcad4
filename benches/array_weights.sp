* array_weights: the array alone, each capacitor's share of its top plate from a bottom-plate step
.include $ROOT/benches/bench_env.sp

* The plates are read as a full-scale conversion moves them. At start every bottom plate but
* capacitor 5's leaves its rail for vcm, P from avss and N from vrefp, which lifts the P top plate to
* about vcm + 0.45 V and drops the N top plate as far, as a held sample would. Capacitor k then steps
* at first + (8 - k) * step, largest first, P back to avss and N to vrefp, so the plates converge on
* vcm. The steps therefore see the plates' nonlinear load over the voltages of a conversion, and the
* smallest steps come near vcm, where no switch leaks. mark8 to mark0 time the steps. The top plates
* float on 1 Gohm to vcm, which holds them for milliseconds. With loads=1 the sampling switches (in
* hold) and the comparator (in reset) load the top plates as in a conversion.
.param loads=1
.param start=5n
.param first=15n
.param step=10n
.param stop={first+9*step}

vvcm vcm 0 {vcm}
rholdp topp vcm 1g
rholdn topn vcm 1g

.if (loads == 1)
vavdd avdd 0 {vdd}
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}
vtrack track 0 0
xswitchp vinp topp bp5 track vcm avdd 0 bootstrap_switch
xswitchn vinn topn bn5 track vcm avdd 0 bootstrap_switch
vclk cmp_clk 0 0
xcomparator topp topn cmp_clk dec avdd 0 comparator
.endif

* bottom plates, capacitor 5 holding no input charge
vbp8 bp8_source 0 pwl(0 0 {start} 0 {start+0.3n} {vcm} {first+0*step} {vcm} {first+0*step+0.3n} 0)
vbn8 bn8_source 0 pwl(0 {vref} {start} {vref} {start+0.3n} {vcm} {first+0*step} {vcm} {first+0*step+0.3n} {vref})
vbp7 bp7_source 0 pwl(0 0 {start} 0 {start+0.3n} {vcm} {first+1*step} {vcm} {first+1*step+0.3n} 0)
vbn7 bn7_source 0 pwl(0 {vref} {start} {vref} {start+0.3n} {vcm} {first+1*step} {vcm} {first+1*step+0.3n} {vref})
vbp6 bp6_source 0 pwl(0 0 {start} 0 {start+0.3n} {vcm} {first+2*step} {vcm} {first+2*step+0.3n} 0)
vbn6 bn6_source 0 pwl(0 {vref} {start} {vref} {start+0.3n} {vcm} {first+2*step} {vcm} {first+2*step+0.3n} {vref})
vbp5 bp5_source 0 pwl(0 {vcm} {first+3*step} {vcm} {first+3*step+0.3n} 0)
vbn5 bn5_source 0 pwl(0 {vcm} {first+3*step} {vcm} {first+3*step+0.3n} {vref})
vbp4 bp4_source 0 pwl(0 0 {start} 0 {start+0.3n} {vcm} {first+4*step} {vcm} {first+4*step+0.3n} 0)
vbn4 bn4_source 0 pwl(0 {vref} {start} {vref} {start+0.3n} {vcm} {first+4*step} {vcm} {first+4*step+0.3n} {vref})
vbp3 bp3_source 0 pwl(0 0 {start} 0 {start+0.3n} {vcm} {first+5*step} {vcm} {first+5*step+0.3n} 0)
vbn3 bn3_source 0 pwl(0 {vref} {start} {vref} {start+0.3n} {vcm} {first+5*step} {vcm} {first+5*step+0.3n} {vref})
vbp2 bp2_source 0 pwl(0 0 {start} 0 {start+0.3n} {vcm} {first+6*step} {vcm} {first+6*step+0.3n} 0)
vbn2 bn2_source 0 pwl(0 {vref} {start} {vref} {start+0.3n} {vcm} {first+6*step} {vcm} {first+6*step+0.3n} {vref})
vbp1 bp1_source 0 pwl(0 0 {start} 0 {start+0.3n} {vcm} {first+7*step} {vcm} {first+7*step+0.3n} 0)
vbn1 bn1_source 0 pwl(0 {vref} {start} {vref} {start+0.3n} {vcm} {first+7*step} {vcm} {first+7*step+0.3n} {vref})
vbp0 bp0_source 0 pwl(0 0 {start} 0 {start+0.3n} {vcm} {first+8*step} {vcm} {first+8*step+0.3n} 0)
vbn0 bn0_source 0 pwl(0 {vref} {start} {vref} {start+0.3n} {vcm} {first+8*step} {vcm} {first+8*step+0.3n} {vref})
vmark8 mark8 0 pwl(0 0 {first+0*step} 0 {first+0*step+0.3n} {vref})
vmark7 mark7 0 pwl(0 0 {first+1*step} 0 {first+1*step+0.3n} {vref})
vmark6 mark6 0 pwl(0 0 {first+2*step} 0 {first+2*step+0.3n} {vref})
vmark5 mark5 0 pwl(0 0 {first+3*step} 0 {first+3*step+0.3n} {vref})
vmark4 mark4 0 pwl(0 0 {first+4*step} 0 {first+4*step+0.3n} {vref})
vmark3 mark3 0 pwl(0 0 {first+5*step} 0 {first+5*step+0.3n} {vref})
vmark2 mark2 0 pwl(0 0 {first+6*step} 0 {first+6*step+0.3n} {vref})
vmark1 mark1 0 pwl(0 0 {first+7*step} 0 {first+7*step+0.3n} {vref})
vmark0 mark0 0 pwl(0 0 {first+8*step} 0 {first+8*step+0.3n} {vref})
xbp8 bp8 bp8_source logic_drive
xbp7 bp7 bp7_source logic_drive
xbp6 bp6 bp6_source logic_drive
xbp5 bp5 bp5_source logic_drive
xbp4 bp4 bp4_source logic_drive
xbp3 bp3 bp3_source logic_drive
xbp2 bp2 bp2_source logic_drive
xbp1 bp1 bp1_source logic_drive
xbp0 bp0 bp0_source logic_drive
xbn8 bn8 bn8_source logic_drive
xbn7 bn7 bn7_source logic_drive
xbn6 bn6 bn6_source logic_drive
xbn5 bn5 bn5_source logic_drive
xbn4 bn4 bn4_source logic_drive
xbn3 bn3 bn3_source logic_drive
xbn2 bn2 bn2_source logic_drive
xbn1 bn1 bn1_source logic_drive
xbn0 bn0 bn0_source logic_drive

* one unit alone, for its capacitance at the corner: 1 V/ns through it
vunit unit_drive 0 pwl(0 0 1n 0 2n 1)
xunit unit_drive unit_sense cap_cmim w=3.5u l=3.5u
vunit_sense unit_sense 0 0

xarray topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 cdac

.tran 0.05n {stop}
.control
set num_threads=1
save topp topn i(vunit_sense) mark8 mark7 mark6 mark5 mark4 mark3 mark2 mark1 mark0
run
meas tran unit_current find i(vunit_sense) at=1.5n
let unit_cap_f = abs(unit_current)/1e9
echo "unit_cap_f = $&unit_cap_f"
linearize topp topn mark8 mark7 mark6 mark5 mark4 mark3 mark2 mark1 mark0
set wr_singlescale
wrdata array_weights.txt topp topn mark8 mark7 mark6 mark5 mark4 mark3 mark2 mark1 mark0
.endc
.end
