* array_weights: the array alone, each capacitor's share of its top plate from a bottom-plate step
.include $ROOT/benches/bench_env.sp

* Capacitor k steps from 0 to vref at first + (8 - k) * step on both halves, largest first. The top
* plates float on 1 Gohm to vcm, which holds them for milliseconds. With loads=1 the sampling switches
* (in hold) and the comparator (in reset) load the top plates as in a conversion.
.param loads=1
.param first=5n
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

vstep8 step8 0 pwl(0 0 {first+0*step} 0 {first+0*step+0.3n} {vref})
vstep7 step7 0 pwl(0 0 {first+1*step} 0 {first+1*step+0.3n} {vref})
vstep6 step6 0 pwl(0 0 {first+2*step} 0 {first+2*step+0.3n} {vref})
vstep5 step5 0 pwl(0 0 {first+3*step} 0 {first+3*step+0.3n} {vref})
vstep4 step4 0 pwl(0 0 {first+4*step} 0 {first+4*step+0.3n} {vref})
vstep3 step3 0 pwl(0 0 {first+5*step} 0 {first+5*step+0.3n} {vref})
vstep2 step2 0 pwl(0 0 {first+6*step} 0 {first+6*step+0.3n} {vref})
vstep1 step1 0 pwl(0 0 {first+7*step} 0 {first+7*step+0.3n} {vref})
vstep0 step0 0 pwl(0 0 {first+8*step} 0 {first+8*step+0.3n} {vref})
xbp8 bp8 step8 logic_drive
xbp7 bp7 step7 logic_drive
xbp6 bp6 step6 logic_drive
xbp5 bp5 step5 logic_drive
xbp4 bp4 step4 logic_drive
xbp3 bp3 step3 logic_drive
xbp2 bp2 step2 logic_drive
xbp1 bp1 step1 logic_drive
xbp0 bp0 step0 logic_drive
xbn8 bn8 step8 logic_drive
xbn7 bn7 step7 logic_drive
xbn6 bn6 step6 logic_drive
xbn5 bn5 step5 logic_drive
xbn4 bn4 step4 logic_drive
xbn3 bn3 step3 logic_drive
xbn2 bn2 step2 logic_drive
xbn1 bn1 step1 logic_drive
xbn0 bn0 step0 logic_drive

* one unit alone, for its capacitance at the corner: 1 V/ns through it
vunit unit_drive 0 pwl(0 0 1n 0 2n 1)
xunit unit_drive unit_sense cap_cmim w=1.6u l=1.6u
vunit_sense unit_sense 0 0

xarray topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 cdac

.tran 0.05n {stop}
.control
set num_threads=1
save topp topn i(vunit_sense) step8 step7 step6 step5 step4 step3 step2 step1 step0
run
meas tran unit_current find i(vunit_sense) at=1.5n
let unit_cap_f = abs(unit_current)/1e9
echo "unit_cap_f = $&unit_cap_f"
linearize topp topn step8 step7 step6 step5 step4 step3 step2 step1 step0
set wr_singlescale
wrdata array_weights.txt topp topn step8 step7 step6 step5 step4 step3 step2 step1 step0
.endc
.end
