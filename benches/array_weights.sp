* array_weights: the array alone, each capacitor's share of its top plate from a bottom-plate step
.include $ROOT/benches/bench_env.sp

* Capacitor k steps at first + (8 - k) * step, largest first, its P bottom plate from vcm to vrefp and
* its N bottom plate from vcm to avss. The top plates part about vcm as in a conversion, so their
* nonlinear load is read over the voltages that a conversion sees, not a common mode that climbs to
* 1.46 V. The top plates float on 1 Gohm to vcm, which holds them for milliseconds. With loads=1 the
* sampling switches (in hold) and the comparator (in reset) load the top plates as in a conversion.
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

vstep8 step8 0 pwl(0 {vcm} {first+0*step} {vcm} {first+0*step+0.3n} {vref})
vstep7 step7 0 pwl(0 {vcm} {first+1*step} {vcm} {first+1*step+0.3n} {vref})
vstep6 step6 0 pwl(0 {vcm} {first+2*step} {vcm} {first+2*step+0.3n} {vref})
vstep5 step5 0 pwl(0 {vcm} {first+3*step} {vcm} {first+3*step+0.3n} {vref})
vstep4 step4 0 pwl(0 {vcm} {first+4*step} {vcm} {first+4*step+0.3n} {vref})
vstep3 step3 0 pwl(0 {vcm} {first+5*step} {vcm} {first+5*step+0.3n} {vref})
vstep2 step2 0 pwl(0 {vcm} {first+6*step} {vcm} {first+6*step+0.3n} {vref})
vstep1 step1 0 pwl(0 {vcm} {first+7*step} {vcm} {first+7*step+0.3n} {vref})
vstep0 step0 0 pwl(0 {vcm} {first+8*step} {vcm} {first+8*step+0.3n} {vref})
vstepn8 stepn8 0 pwl(0 {vcm} {first+0*step} {vcm} {first+0*step+0.3n} 0)
vstepn7 stepn7 0 pwl(0 {vcm} {first+1*step} {vcm} {first+1*step+0.3n} 0)
vstepn6 stepn6 0 pwl(0 {vcm} {first+2*step} {vcm} {first+2*step+0.3n} 0)
vstepn5 stepn5 0 pwl(0 {vcm} {first+3*step} {vcm} {first+3*step+0.3n} 0)
vstepn4 stepn4 0 pwl(0 {vcm} {first+4*step} {vcm} {first+4*step+0.3n} 0)
vstepn3 stepn3 0 pwl(0 {vcm} {first+5*step} {vcm} {first+5*step+0.3n} 0)
vstepn2 stepn2 0 pwl(0 {vcm} {first+6*step} {vcm} {first+6*step+0.3n} 0)
vstepn1 stepn1 0 pwl(0 {vcm} {first+7*step} {vcm} {first+7*step+0.3n} 0)
vstepn0 stepn0 0 pwl(0 {vcm} {first+8*step} {vcm} {first+8*step+0.3n} 0)
xbp8 bp8 step8 logic_drive
xbp7 bp7 step7 logic_drive
xbp6 bp6 step6 logic_drive
xbp5 bp5 step5 logic_drive
xbp4 bp4 step4 logic_drive
xbp3 bp3 step3 logic_drive
xbp2 bp2 step2 logic_drive
xbp1 bp1 step1 logic_drive
xbp0 bp0 step0 logic_drive
xbn8 bn8 stepn8 logic_drive
xbn7 bn7 stepn7 logic_drive
xbn6 bn6 stepn6 logic_drive
xbn5 bn5 stepn5 logic_drive
xbn4 bn4 stepn4 logic_drive
xbn3 bn3 stepn3 logic_drive
xbn2 bn2 stepn2 logic_drive
xbn1 bn1 stepn1 logic_drive
xbn0 bn0 stepn0 logic_drive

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
