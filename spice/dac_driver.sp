* dac_driver: bottom-plate driver of one capacitor pair, vrefp, avss or boosted vcm
.subckt dac_driver hi lo rel outp outn vrefp vcm avdd avss weight=1

* sizes that follow the bit weight, set for capacitor 8 of 256 units of 18.9 fF
* The rail switches scale with the unit at 0.7 of its area, which keeps the plates within 16 ns at
* slow_cold. The short and vcm switches scale in full, so that the return and the release of pair 5
* settle as before. The gate drivers keep their former widths, since wider ones load the
* break-before-make node and push the driver delay past 1.5 ns at slow_cold.
.param wp={max(0.6e-6, weight*27.2e-6/256)}
.param wn={max(0.3e-6, weight*10.2e-6/256)}
.param wcm={max(0.45e-6, weight*28.8e-6/256)}
.param wsh={max(0.15e-6, weight*19.2e-6/256)}
.param wdrv={max(0.3e-6, weight*1.2e-6/256)}
.param wxor={max(0.3e-6, weight*0.8e-6/256)}
.param wpull={max(0.6e-6, 0.6e-6*(8e-15 + wsh*2.3e-9)/10e-15)}
.param wbst={max(0.5e-6, weight*5.1e-6/256)}
.param wwell={max(1.5e-6, weight*3.4e-6/256)}
.param cboost={0.85*(6e-15 + 2*wcm*2.3e-9 + 2*wbst*1.5e-9)}
.param sboost={sqrt(cboost/1.5e-3)}
.param rdir={min(25e3, 0.45e-9/((wp+wn)*2.3e-9))}

* lo inverse, also the gate of the outn switches
XMLON lo_n lo avss avss sg13_lv_nmos w={wdrv} l=0.13u ng=1 ad={wdrv*0.34e-6} as={wdrv*0.34e-6} pd={2*(wdrv+0.34e-6)} ps={2*(wdrv+0.34e-6)} $ drives the outn switch gates
XMLOP lo_n lo avdd avdd sg13_lv_pmos w={2*wdrv} l=0.13u ng=1 ad={2*wdrv*0.34e-6} as={2*wdrv*0.34e-6} pd={2*(2*wdrv+0.34e-6)} ps={2*(2*wdrv+0.34e-6)} $ drives the outn switch gates

* move, hi xor lo
XMXTN move lo_n hi avss sg13_lv_nmos w={wxor} l=0.13u ng=1 ad={wxor*0.34e-6} as={wxor*0.34e-6} pd={2*(wxor+0.34e-6)} ps={2*(wxor+0.34e-6)} $ rail enables off within 0.2 ns
XMXTP move lo hi avdd sg13_lv_pmos w={wxor} l=0.13u ng=1 ad={wxor*0.34e-6} as={wxor*0.34e-6} pd={2*(wxor+0.34e-6)} ps={2*(wxor+0.34e-6)} $ rail enables off within 0.2 ns
XMXIP move hi lo avdd sg13_lv_pmos w={wxor} l=0.13u ng=1 ad={wxor*0.34e-6} as={wxor*0.34e-6} pd={2*(wxor+0.34e-6)} ps={2*(wxor+0.34e-6)} $ rail enables off within 0.2 ns
XMXIN move hi lo_n avss sg13_lv_nmos w={wxor} l=0.13u ng=1 ad={wxor*0.34e-6} as={wxor*0.34e-6} pd={2*(wxor+0.34e-6)} ps={2*(wxor+0.34e-6)} $ rail enables off within 0.2 ns

* rail enables, late on and early off
XMGNN go_n move avss avss sg13_lv_nmos w=0.9u l=0.5u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ slow fall, break before make, rails on within 1.3 ns at slow
XMGNP go_n move avdd avdd sg13_lv_pmos w={2*wdrv} l=0.13u ng=1 ad={2*wdrv*0.34e-6} as={2*wdrv*0.34e-6} pd={2*(2*wdrv+0.34e-6)} ps={2*(2*wdrv+0.34e-6)} $ fast rise
XMGON go go_n avss avss sg13_lv_nmos w={wdrv} l=0.13u ng=1 ad={wdrv*0.34e-6} as={wdrv*0.34e-6} pd={2*(wdrv+0.34e-6)} ps={2*(wdrv+0.34e-6)} $ fast fall
XMGOP go go_n avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size
XCGO go avss cap_cmim w=1.6u l=1.6u $ 4 fF, damps the kick of its own inverter on small pairs

* vcm request, neither moving nor released
* rel reaches the pull-up through an RC, so that pair 5 closes well after the sampling switch has opened,
* while the other pairs close as soon as the rail enables are off.
XRREL rel_late rel avss rppd w=0.5u l=96u $ 50 kohm
XCREL rel_late avss cap_cmim w=6.3u l=6.3u $ 60 fF, 3 ns
XMVP1 vcm_s move avdd avdd sg13_lv_pmos w={wpull} l=0.13u ng=1 ad={wpull*0.34e-6} as={wpull*0.34e-6} pd={2*(wpull+0.34e-6)} ps={2*(wpull+0.34e-6)} $ short on before the top plates move
XMVP2 vcm_on rel_late vcm_s avdd sg13_lv_pmos w={wpull} l=0.13u ng=1 ad={wpull*0.34e-6} as={wpull*0.34e-6} pd={2*(wpull+0.34e-6)} ps={2*(wpull+0.34e-6)} $ two-high stack
XMVN1 bottom move avss avss sg13_lv_nmos w={wdrv} l=0.13u ng=1 ad={wdrv*0.34e-6} as={wdrv*0.34e-6} pd={2*(wdrv+0.34e-6)} ps={2*(wdrv+0.34e-6)} $ drops the boost at once
XMVN2 vcm_on rel avss avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ holds the request down while rel_late rises
* The capacitor bottom follows the request through a resistor, so that the boost comes a plate
* settling time after the short and the unboosted vcm switches.
XRB vcm_on bottom avss rppd w=0.5u l=38.5u $ 20 kohm
XCON vcm_on avss cap_cmim w=1.6u l=1.6u $ 4 fF, damps the kick of rel

* plate switch gates
* The direction reaches the plate switches through an RC, so that at the return the rail enables are off
* before a pair that was pulled down swaps its plates between the rails.
XRDP dir_p lo avss rppd w=0.5u l={rdir*0.5e-6/260} $ about 0.45 ns with the switch gates
XRDN dir_n lo_n avss rppd w=0.5u l={rdir*0.5e-6/260} $ about 0.45 ns with the switch gates

* plate switches through the shared rails
XMPEN rail_p go_n vrefp avdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)} $ series pair, capacitor 8 within 1 mV in 12 ns at slow_cold
XMNEN rail_n go avss avss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)} $ series pair, capacitor 8 within 1 mV in 12 ns at slow_cold
XMPP outp dir_p rail_p avdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)} $ series pair
XMNP outp dir_p rail_n avss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)} $ series pair
XMPN outn dir_n rail_p avdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)} $ series pair
XMNN outn dir_n rail_n avss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)} $ series pair

* plate short and vcm switches
XMSH outp vcm_on outn avss sg13_lv_nmos w={wsh} l=0.13u ng=1 ad={wsh*0.34e-6} as={wsh*0.34e-6} pd={2*(wsh+0.34e-6)} ps={2*(wsh+0.34e-6)} $ meets near vcm within 1 ns
XMCMP outp gate vcm avss sg13_lv_nmos w={wcm} l=0.13u ng=1 ad={wcm*0.34e-6} as={wcm*0.34e-6} pd={2*(wcm+0.34e-6)} ps={2*(wcm+0.34e-6)} $ boosted, near threshold at slow_cold, so sized for the release of pair 5 within 19 ns there
XMCMN outn gate vcm avss sg13_lv_nmos w={wcm} l=0.13u ng=1 ad={wcm*0.34e-6} as={wcm*0.34e-6} pd={2*(wcm+0.34e-6)} ps={2*(wcm+0.34e-6)} $ boosted, near threshold at slow_cold, so sized for the release of pair 5 within 19 ns there

* vcm boost
XCB top bottom cap_cmim w={sboost} l={sboost} $ 0.85 of the gate load estimate, which with the long XMCHG keeps the gate at fast below its former level
* The charging device conducts back from the top until the pass device has lifted the gate, and a
* short one hands most of the boost back to avdd at slow_cold. A 3 um channel loses little and still
* recharges the top within 20 ns, so the capacitor is cut to keep the gate at fast where it was.
XMCHG top gate avdd well sg13_lv_pmos w=0.3u l=3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, keeps the boost at slow_cold
XMW1 well top avdd well sg13_lv_pmos w={2*wwell} l=0.13u ng=1 ad={2*wwell*0.34e-6} as={2*wwell*0.34e-6} pd={2*(2*wwell+0.34e-6)} ps={2*(2*wwell+0.34e-6)} $ n-well to avdd while the top is low, 3 um at least against the well's dip when the top falls
XMW2 well avdd top well sg13_lv_pmos w={wwell} l=0.13u ng=1 ad={wwell*0.34e-6} as={wwell*0.34e-6} pd={2*(wwell+0.34e-6)} ps={2*(wwell+0.34e-6)} $ n-well to the top while it is boosted, 1.5 um at least to keep up with the long charging device's top
XMPASS gate pass top well sg13_lv_pmos w={wbst} l=0.13u ng=1 ad={wbst*0.34e-6} as={wbst*0.34e-6} pd={2*(wbst+0.34e-6)} ps={2*(wbst+0.34e-6)} $ gate follows the top within 0.2 ns
XMPON pass vcm_on vcm avss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.510p as=0.510p pd=3.68u ps=3.68u $ outruns the pass pull-up
XMPOFF pass vcm_on avdd well sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ min length, closes the pass; in the boost well, so that a kicked pass gate stays reverse-biased
XMGB gate pass bottom avss sg13_lv_nmos w={wbst} l=0.13u ng=1 ad={wbst*0.34e-6} as={wbst*0.34e-6} pd={2*(wbst+0.34e-6)} ps={2*(wbst+0.34e-6)} $ gate down with the capacitor bottom
.ends dac_driver
