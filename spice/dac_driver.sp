* dac_driver: three-level bottom-plate driver with a bootstrapped vcm switch
.subckt dac_driver hi lo rel out vrefp vcm avdd avss weight=1

* switch widths, scaled by weight
.param wup={max(0.15e-6, weight*6e-6/256)}
.param wdown={max(0.15e-6, weight*2e-6/256)}
.param wmid={max(0.15e-6, weight*3e-6/256)}

* input inverters
XMHIN hi_n hi avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small load on the logic
XMHIP hi_n hi avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ small load on the logic
XMLON lo_n lo avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small load on the logic
XMLOP lo_n lo avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ small load on the logic
XMRLN rel_n rel avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small load on the logic
XMRLP rel_n rel avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ small load on the logic

* vrefp request, hi and not lo
XMUQN1 up_req_n hi up_req_s1 avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMUQN2 up_req_s1 lo_n up_req_s2 avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMUQN3 up_req_s2 rel_n avss avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMUQP1 up_req_n hi avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up
XMUQP2 up_req_n lo_n avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up
XMUQP3 up_req_n rel_n avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up
XMUQIN up_req up_req_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min length, logic
XMUQIP up_req up_req_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ min length, logic

* avss request, lo and not hi
XMDQN1 down_req_n lo down_req_s1 avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMDQN2 down_req_s1 hi_n down_req_s2 avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMDQN3 down_req_s2 rel_n avss avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMDQP1 down_req_n lo avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up
XMDQP2 down_req_n hi_n avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up
XMDQP3 down_req_n rel_n avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up
XMDQIN down_req down_req_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min length, logic
XMDQIP down_req down_req_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ min length, logic

* vcm request, neither of the above and not released
XMMQN1 mid_req_n rel_n mid_req_s1 avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMMQN2 mid_req_s1 up_req_n mid_req_s2 avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMMQN3 mid_req_s2 down_req_n avss avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMMQP1 mid_req_n rel_n avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up
XMMQP2 mid_req_n up_req_n avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up
XMMQP3 mid_req_n down_req_n avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up

* vrefp gate, waits for vcm and avss switches off
XMUPN1 up_pre up_req up_pre_s1 avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMUPN2 up_pre_s1 mid_off up_pre_s2 avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMUPN3 up_pre_s2 down_off avss avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMUPP1 up_pre up_req avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up
XMUPP2 up_pre mid_off avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up
XMUPP3 up_pre down_off avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up
XMUBN1 up_buf up_pre avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ taper to the gate buffer
XMUBP1 up_buf up_pre avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ taper to the gate buffer
XMUBN2 up_gate up_buf avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the 6 um pull-up
XMUBP2 up_gate up_buf avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the 6 um pull-up

* avss gate, waits for vcm and vrefp switches off
XMDPN1 down_pre down_req down_pre_s1 avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMDPN2 down_pre_s1 mid_off down_pre_s2 avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMDPN3 down_pre_s2 up_gate avss avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three-high stack
XMDPP1 down_pre down_req avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up
XMDPP2 down_pre mid_off avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up
XMDPP3 down_pre up_gate avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel pull-up
XMDBN down_gate down_pre avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the 2 um pull-down
XMDBP down_gate down_pre avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the 2 um pull-down
XMDON down_off down_gate avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min length, logic
XMDOP down_off down_gate avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ min length, logic

* vrefp switch state for the vcm enable
XMUON up_on up_gate avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min length, logic
XMUOP up_on up_gate avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ min length, logic

* vcm enable, waits for vrefp and avss switches off
XMENN1 enable mid_req_n avss avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast fall into five loads
XMENN2 enable up_on avss avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast fall into five loads
XMENN3 enable down_gate avss avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast fall into five loads
XMENP1 enable_s1 mid_req_n avdd avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ three-high stack
XMENP2 enable_s2 up_on enable_s1 avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ three-high stack
XMENP3 enable down_gate enable_s2 avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ three-high stack
XMENBN enable_n enable avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the gate discharge
XMENBP enable_n enable avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the gate discharge
XMED1N enable_slow enable_n avss avss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, sets the boost delay
XMED1P enable_slow enable_n avdd avdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, sets the boost delay
XMED2N enable_slow_n enable_slow avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min length, squares the edge
XMED2P enable_slow_n enable_slow avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ min length, squares the edge
XMED3N enable_late enable_slow_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min length, logic
XMED3P enable_late enable_slow_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ min length, logic

* Keep the pass gate on until after the bottom reset, so that the gate falls with the capacitor top and never sits above it.
XMPSN1 pass_off enable avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min length, logic
XMPSN2 pass_off enable_late avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min length, logic
XMPSP1 pass_off_s1 enable avdd avdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ two-high stack
XMPSP2 pass_off enable_late pass_off_s1 avdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ two-high stack
XMPNN pass_on pass_off avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min length, logic
XMPNP pass_on pass_off avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ min length, logic

* Release the capacitor bottom only after the pass gate is on, and reset it as soon as the enable falls.
XMBRN1 bottom_reset enable bottom_reset_s1 avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stack
XMBRN2 bottom_reset_s1 enable_late avss avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stack
XMBRP1 bottom_reset enable avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast reset
XMBRP2 bottom_reset enable_late avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast reset

* output switches
XMUP out up_gate vrefp avdd sg13_lv_pmos w={wup} l=0.13u ng=1 ad={wup*0.34e-6} as={wup*0.34e-6} pd={2*(wup+0.34e-6)} ps={2*(wup+0.34e-6)} $ tau 0.6 ns on capacitor 8 at slow_cold
XMDOWN out down_gate avss avss sg13_lv_nmos w={wdown} l=0.13u ng=1 ad={wdown*0.34e-6} as={wdown*0.34e-6} pd={2*(wdown+0.34e-6)} ps={2*(wdown+0.34e-6)} $ tau 0.6 ns on capacitor 8 at slow_cold
XMMID out gate vcm avss sg13_lv_nmos w={wmid} l=0.13u ng=1 ad={wmid*0.34e-6} as={wmid*0.34e-6} pd={2*(wmid+0.34e-6)} ps={2*(wmid+0.34e-6)} $ tau 0.6 ns on capacitor 8 at slow_cold, boosted

* boost capacitor, charged to avdd while the switch is off
XCBOOST boost_top boost_bottom cap_cmim w=5.7u l=5.7u $ 50 fF, gate boost about 0.8 avdd
XMCHG boost_top gate avdd boost_top sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ recharge within one off state
XMBOFF boost_bottom bottom_reset avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min length, reset switch

* boost onto the gate
XMTOP gate pass_ctrl boost_top boost_top sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ gate charge shared within 0.3 ns
* The pass gate is pulled to avdd, not to the capacitor top, so that no device sees the boosted top against avss.
XMPOFF pass_ctrl pass_on avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min length, closes the pass gate
XMPON pass_ctrl pass_on boost_bottom avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min length, opens the pass gate
* Lift the capacitor bottom slowly, so that a plate coming up from avss is near vcm before the gate reaches vcm + avdd.
XMBOT boost_bottom gate vcm avss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ slow lift, gate-drain stress

* gate discharge through a cascode
XMCAS gate avdd cascode avss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ stronger than the discharge, keeps Vds below 1.32 V
XMGOFF cascode enable_n avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate fall within 0.3 ns

* gate sense, tells the logic that the vcm switch is off
* The keeper holds the sense high for as long as the enable is up, because the pass device alone leaves it a threshold below avdd.
XMSENSE gate avdd gate_sense avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ overrides the keeper within 0.1 ns
XMKEEP gate_sense mid_off avdd avdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ min size, the sense pass overrides it
XMMON1 mid_off gate_sense avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min length, logic
XMMON2 mid_off enable avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min length, logic
XMMOP1 mid_off_s1 enable avdd avdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ two-high stack
XMMOP2 mid_off gate_sense mid_off_s1 avdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ two-high stack
.ends dac_driver
