* bootstrap_switch: bootstrapped T sampling switch of one side, with the tie of capacitor 5
.subckt bootstrap_switch vin top bot5 track vcm avdd avss

* clock
XMHN hold track avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the discharge gate
XMHP hold track avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the discharge gate
XCH hold avss cap_cmim w=3.6u l=3.6u $ 20 fF, against the edges coupled back from the discharge
XMKN kick hold avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds kick against the pass stack
XMKP kick hold avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds kick against the pass stack
XCK kick avss cap_cmim w=3.6u l=3.6u $ 20 fF, against the edges coupled back from the pass stack

* bottom reset, late on both edges
* It must not pull on the input before the gate is down, nor let go of the bottom before the gate
* is up, or the boost pushes the bottom below avss.
XMD1N delay_n kick avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size, delay
XMD1P delay_n kick avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ min size, delay
XCD1 delay_n avss cap_cmim w=8.1u l=8.1u $ 0.1 pF
XMD2N delay delay_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size, delay
XMD2P delay delay_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ min size, delay
XCD2 delay avss cap_cmim w=8.1u l=8.1u $ 0.1 pF
XMRN reset delay avss avss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds reset against the bottom edge through XMCB
XMRP reset delay avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds reset against the bottom edge through XMCB
XCRS reset avss cap_cmim w=5.2u l=5.2u $ 41 fF

* midpoint ties, about 40 ns into hold
* A midpoint at vcm puts 0.5 V across an off device whose gate is at its source when the top plate
* holds a full-scale sample, and at ff and 125 C that leaks a millivolt before the first comparison.
* Left floating, the midpoint stays at the held input, so the ties close only once the first DAC step,
* one clock after the sample, has moved the plate away from avss. They open first when tracking starts.
XRR hold ramp avss rppd w=0.5u l=24u b=7 $ 100 kohm, with 0.62 pF 39 ns to the inverter threshold at fast_hot
XCR ramp avss cap_cmim w=20.4u l=20.4u $ 0.62 pF
XMRC ramp track avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ empties the ramp within 1 ns
XMIN1 ramp_n ramp avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds ramp_n against the tie edge
XMIP1 ramp_n ramp avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds ramp_n against the tie edge
* Ratioed rather than stacked: track pulls the ties off against the weak pull-up for the nanosecond
* the ramp takes to empty, and no inner stack node is left floating against the edges.
XMTN1 tie track avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ overrides XMTP
XMTN2 tie ramp_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
XMTP tie ramp_n avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak pull-up
XCT tie avss cap_cmim w=3.6u l=3.6u $ 20 fF, keeps the edges of the ties' neighbours off the tie

* boost capacitor and its charge
XCB boost_top boost_bottom cap_cmim w=61.3u l=61.3u $ 5.7 pF, gate drive 0.9 avdd against the T's gate load
XMCT boost_top gate avdd well sg13_lv_pmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u $ recharges within one clock
XMCB boost_bottom reset avss avss sg13_lv_nmos w=28.8u l=0.13u ng=1 ad=9.792p as=9.792p pd=58.28u ps=58.28u $ holds the bottom near avss while the gate rises

* well at the higher of avdd and the capacitor top
XMWA well boost_top avdd well sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ catches the well when the top dips
XMWB well avdd boost_top well sg13_lv_pmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u $ follows the top up

* boost loop
* The pass gate turns off straight from track, ahead of the gate discharge, and on only after kick,
* once the discharge is off. XMPO2 holds it at avdd until the kick has taken over, or the edges of
* track and kick would lift it above avdd.
XMTG gate pass boost_top boost_top sg13_lv_pmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u $ gate up within 1 ns
XMIN boost_bottom gate vin avss sg13_lv_nmos w=19.2u l=0.13u ng=1 ad=6.528p as=6.528p pd=39.08u ps=39.08u $ lifts the capacitor within 1 ns
XMPF pass gate boost_bottom avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the pass gate on
XMPK1 pass track pass_stack avss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ two-high stack, outruns XMPO2
XMPK2 pass_stack kick boost_bottom avss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ two-high stack, outruns XMPO2
XMPO pass track avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ overrides the hold of the pass gate
XMPO2 pass delay avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ loses to the kick stack

* gate discharge through two cascodes
* The upper cascode's gate is the capacitor top, which falls with the gate, so its source follows
* the gate a threshold down and no device of the stack sees more than about a threshold plus avdd/2.
XMDU gate boost_top upper avss sg13_lv_nmos w=76.8u l=0.13u ng=1 ad=26.11p as=26.11p pd=154.3u ps=154.3u $ wide, small overdrive as a follower
XMDC upper avdd discharge avss sg13_lv_nmos w=57.6u l=0.13u ng=1 ad=19.58p as=19.58p pd=115.9u ps=115.9u $ 4x XMD
XMD discharge hold avss avss sg13_lv_nmos w=14.4u l=0.13u ng=1 ad=4.896p as=4.896p pd=29.48u ps=29.48u $ gate down in 0.3 ns
XMDH discharge hold avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the stack off while tracking
XCDS discharge avss cap_cmim w=7.9u l=7.9u $ 94 fF, keeps the hold edge from lifting the stack above avdd

* T switch
* The input device turns off a nanosecond after the one on the top plate, and slowly, so the channel
* charge of both goes back to the input and the midpoint stays at the held input. A midpoint pushed
* below the top plate would turn the top device back on.
XRG gate gate_in avss rppd w=0.5u l=4u $ 2.1 kohm, 1 ns on the input device's gate
XMS1 vin gate_in middle avss sg13_lv_nmos w=192u l=0.13u ng=1 ad=65.28p as=65.28p pd=384.7u ps=384.7u $ 6 ohm at slow_cold
XMS2 middle gate top avss sg13_lv_nmos w=48u l=0.13u ng=1 ad=16.32p as=16.32p pd=96.68u ps=96.68u $ 25 ohm at slow_cold, narrow for leakage and turn-off charge
XCM middle avss cap_cmim w=35.7u l=35.7u $ 1.9 pF, keeps the gate edges off the midpoint
* The turn-off leaves the midpoint of a sample near avss about 28 mV below the top plate, which pair 5
* has lifted, and at ff and 125 C the top device then leaks from the plate within the first clock.
* Reset lifts the midpoint once the input device is off. More lift costs third harmonic at fast_hot
* and less costs droop (with a 57.6 um top device, 83 fF gave -83.8 dBc and 0.13 LSB, 105 fF gave
* -80.4 dBc and 0.08 LSB), so the lift is set between the two.
XCMK middle reset cap_cmim w=8u l=8u $ 97 fF: -81.7 dBc and 0.079 LSB at fast_hot
XMSM middle tie vcm avss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sinks the leakage of XMS1

* tie of capacitor 5
XMT1 top gate tie_mid avss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ only bot5 wiring to charge
XMT2 tie_mid gate bot5 avss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ only bot5 wiring to charge
XMTM tie_mid tie vcm avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size, sinks the leakage of XMT2

* estimated wire loads
xwgate gate avss cparasitic c=8f
xwtop boost_top avss cparasitic c=5f
xwbottom boost_bottom avss cparasitic c=5f
xwmiddle middle avss cparasitic c=3f
xwtie tie_mid avss cparasitic c=2f
.ends bootstrap_switch
