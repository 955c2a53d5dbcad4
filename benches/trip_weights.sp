* trip_weights: each capacitor against the smaller ones and the dummy, with the top plates at vcm
.include $ROOT/benches/bench_env.sp

* Every bottom plate starts at vcm and the top plates near it, as at the comparator's trip point. In
* phase P of capacitor k its P bottom plate steps to vrefp while those of capacitors k-1 to 0 and the
* dummy step to avss, so the P top plate moves by their difference only, a few units of 512, and the
* plates' nonlinear load does not enter the reading. Phase N does the same on
* the N half with the steps the other way round. The dummies of both halves share the vcm port, so
* each phase moves the other half's top plate by its dummy alone, which gives the volts of a unit.
* The phases run P8, N8, P7, ... N0, one a step, each holding for half a step and returning to vcm.
* The top plates float on 1 Gohm to vcm, and the sampling switches (in hold) and the comparator (in
* reset) load them as in a conversion.
.param first=10n
.param step=20n
.param stop={first+18*step}

vvcm vcm 0 {vcm}
rholdp topp vcm 1g
rholdn topn vcm 1g

vavdd avdd 0 {vdd}
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}
vtrack track 0 0
xswitchp vinp topp bp5 track vcm avdd 0 bootstrap_switch
xswitchn vinn topn bn5 track vcm avdd 0 bootstrap_switch
vclk cmp_clk 0 0
xcomparator topp topn cmp_clk dec avdd 0 comparator

* phase marks, each vref tall
vmarkp8 markp8 0 pulse(0 {vref} {first+0*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkp7 markp7 0 pulse(0 {vref} {first+2*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkp6 markp6 0 pulse(0 {vref} {first+4*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkp5 markp5 0 pulse(0 {vref} {first+6*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkp4 markp4 0 pulse(0 {vref} {first+8*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkp3 markp3 0 pulse(0 {vref} {first+10*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkp2 markp2 0 pulse(0 {vref} {first+12*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkp1 markp1 0 pulse(0 {vref} {first+14*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkp0 markp0 0 pulse(0 {vref} {first+16*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkn8 markn8 0 pulse(0 {vref} {first+1*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkn7 markn7 0 pulse(0 {vref} {first+3*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkn6 markn6 0 pulse(0 {vref} {first+5*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkn5 markn5 0 pulse(0 {vref} {first+7*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkn4 markn4 0 pulse(0 {vref} {first+9*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkn3 markn3 0 pulse(0 {vref} {first+11*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkn2 markn2 0 pulse(0 {vref} {first+13*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkn1 markn1 0 pulse(0 {vref} {first+15*step} 0.3n 0.3n {step/2-0.3n} {2*stop})
vmarkn0 markn0 0 pulse(0 {vref} {first+17*step} 0.3n 0.3n {step/2-0.3n} {2*stop})

* bottom plates from the marks: capacitor k by half a mark, the smaller ones and the dummy against it
bbp8 bp8_source 0 v={vcm} + (v(markp8)) / 2
bbp7 bp7_source 0 v={vcm} + (v(markp7) - v(markp8)) / 2
bbp6 bp6_source 0 v={vcm} + (v(markp6) - v(markp7) - v(markp8)) / 2
bbp5 bp5_source 0 v={vcm} + (v(markp5) - v(markp6) - v(markp7) - v(markp8)) / 2
bbp4 bp4_source 0 v={vcm} + (v(markp4) - v(markp5) - v(markp6) - v(markp7) - v(markp8)) / 2
bbp3 bp3_source 0 v={vcm} + (v(markp3) - v(markp4) - v(markp5) - v(markp6) - v(markp7) - v(markp8)) / 2
bbp2 bp2_source 0 v={vcm} + (v(markp2) - v(markp3) - v(markp4) - v(markp5) - v(markp6) - v(markp7) - v(markp8)) / 2
bbp1 bp1_source 0 v={vcm} + (v(markp1) - v(markp2) - v(markp3) - v(markp4) - v(markp5) - v(markp6) - v(markp7) - v(markp8)) / 2
bbp0 bp0_source 0 v={vcm} + (v(markp0) - v(markp1) - v(markp2) - v(markp3) - v(markp4) - v(markp5) - v(markp6) - v(markp7) - v(markp8)) / 2
bbn8 bn8_source 0 v={vcm} - (v(markn8)) / 2
bbn7 bn7_source 0 v={vcm} - (v(markn7) - v(markn8)) / 2
bbn6 bn6_source 0 v={vcm} - (v(markn6) - v(markn7) - v(markn8)) / 2
bbn5 bn5_source 0 v={vcm} - (v(markn5) - v(markn6) - v(markn7) - v(markn8)) / 2
bbn4 bn4_source 0 v={vcm} - (v(markn4) - v(markn5) - v(markn6) - v(markn7) - v(markn8)) / 2
bbn3 bn3_source 0 v={vcm} - (v(markn3) - v(markn4) - v(markn5) - v(markn6) - v(markn7) - v(markn8)) / 2
bbn2 bn2_source 0 v={vcm} - (v(markn2) - v(markn3) - v(markn4) - v(markn5) - v(markn6) - v(markn7) - v(markn8)) / 2
bbn1 bn1_source 0 v={vcm} - (v(markn1) - v(markn2) - v(markn3) - v(markn4) - v(markn5) - v(markn6) - v(markn7) - v(markn8)) / 2
bbn0 bn0_source 0 v={vcm} - (v(markn0) - v(markn1) - v(markn2) - v(markn3) - v(markn4) - v(markn5) - v(markn6) - v(markn7) - v(markn8)) / 2
bdummy dummy_source 0 v={vcm} - (v(markp8) + v(markp7) + v(markp6) + v(markp5) + v(markp4) + v(markp3) + v(markp2) + v(markp1) + v(markp0)) / 2 + (v(markn8) + v(markn7) + v(markn6) + v(markn5) + v(markn4) + v(markn3) + v(markn2) + v(markn1) + v(markn0)) / 2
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
xdummy dummy dummy_source logic_drive

xarray topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 dummy 0 cdac

.tran 0.05n {stop}
.control
set num_threads=1
save topp topn markp8 markp7 markp6 markp5 markp4 markp3 markp2 markp1 markp0 markn8 markn7 markn6 markn5 markn4 markn3 markn2 markn1 markn0
run
linearize topp topn markp8 markp7 markp6 markp5 markp4 markp3 markp2 markp1 markp0 markn8 markn7 markn6 markn5 markn4 markn3 markn2 markn1 markn0
set wr_singlescale
wrdata trip_weights.txt topp topn markp8 markp7 markp6 markp5 markp4 markp3 markp2 markp1 markp0 markn8 markn7 markn6 markn5 markn4 markn3 markn2 markn1 markn0
.endc
.end
