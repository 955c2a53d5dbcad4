* bootstrap_switch: bootstrapped sampling switch of one side, with the tie of capacitor 5
.subckt bootstrap_switch vin vinx top bot5 track vcm avdd avss

* track input
XMBN track_n track avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load on track
XMBP track_n track avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ small load on track

* non-overlapping sample and hold
* In each stack the input that turns off first sits at the rail, so the inner node is never left
* floating when the second input couples into it.
* Sample falls before hold rises, so the gate discharge starts five stages after track. On the rising
* edge sample waits for hold_both, so the boost capacitor never discharges into the gate pull-down.
XMS1N sample_raw track_n avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sampling edge path
XMS2N sample_raw hold_both avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
XMS1P sample_stack track_n avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stacked, rise near the fall
XMS2P sample_raw hold_both sample_stack avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stacked, rise near the fall
XMH1N hold_raw track avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
XMH2N hold_raw sample_raw avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
XMH1P hold_stack track avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stacked, sampling edge path
XMH2P hold_raw sample_raw hold_stack avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stacked, sampling edge path

* phase drivers
XMP1N sample_n sample_raw avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
XMP1P sample_n sample_raw avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ min size
XMP2N sample sample_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two 1 um gates
XMP2P sample sample_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two 1 um gates
XMP3N hold_n hold_raw avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fans out to the hold driver
XMP3P hold_n hold_raw avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ fans out to the hold driver
XMP4N hold hold_n avss avss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 6 um discharge gate at the sampling edge
XMP4P hold hold_n avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 6 um discharge gate at the sampling edge

* late hold, for the charge pump and the tie midpoint
XML1N hold_delay_n hold avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size, delay
XML1P hold_delay_n hold avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ min size, delay
XML2N hold_delay hold_delay_n avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two NAND gates
XML2P hold_delay hold_delay_n avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two NAND gates
XML3N hold_both_n hold_delay late_stack avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked, min size
XML4N late_stack hold avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked, min size
XML3P hold_both_n hold avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ min size
XML4P hold_both_n hold_delay avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ min size
XML5N hold_both hold_both_n avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pump capacitor and two gates
XML5P hold_both hold_both_n avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ pump capacitor and two gates

* charge pump for the top-plate charge device
* The device that charges the top of the boost capacitor is an NMOS on a doubled gate, because a PMOS
* there would need its well at avdd below vin = 0.2 V and at the boosted node above it.
XMQ1 avdd pump_b pump_a avss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ clamps the low pump node at the edge
XMQ2 avdd pump_a pump_b avss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ clamps the low pump node at the edge
XCQ1 pump_a hold_both cap_cmim w=5u l=5u $ 38 fF, pump_a near 2 avdd
XCQ2 pump_b hold_both_n cap_cmim w=5u l=5u $ 38 fF, pump_b near 2 avdd
XMCT avdd pump_a boost_top avss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ charges 0.4 pF within 10 ns

* boost capacitor
XCB boost_top boost_bottom cap_cmim w=16.3u l=16.3u $ 0.4 pF, gate drive about 0.85 avdd
XMCB boost_bottom hold avss avss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ min length, charges in hold

* boost loop
XMIN boost_bottom gate vin avss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ lifts the capacitor within 1 ns
XMTG gate boost_gate boost_top boost_top sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ gate rise within 1 ns
XMFG boost_gate gate boost_bottom avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the PMOS on
XMKG boost_gate sample boost_bottom avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ kick at the start of tracking
XMOG boost_gate sample avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ PMOS off in hold

* gate discharge
* The cascode keeps the boosted gate off the lower device, and is wider than it so that its own
* drain-source voltage stays below avdd while the gate comes down.
XMDC gate avdd discharge avss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 3x XMD, Vds below 1.32 V
XMD discharge hold avss avss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ gate down in 0.15 ns
XMDH discharge hold avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ min size, holds the cascode source

* sampling switch and dummy
XMSW vin gate top avss sg13_lv_nmos w=24u l=0.13u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u $ 60 ohm at slow, min length for leakage
XMDU vinx avss top avss sg13_lv_nmos w=24u l=0.13u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u $ as the switch, cancels feedthrough

* tie of capacitor 5
* Two devices in series with the midpoint at vcm in hold, so the one on top sees almost no drain
* voltage whether bot5 sits at avss or at vrefp.
XMT1 top gate tie_mid avss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ only bot5 wiring to charge
XMT2 tie_mid gate bot5 avss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ only bot5 wiring to charge
XMTH tie_mid hold_both vcm avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ min size, sinks the leakage of XMT2

* estimated wire loads
xwgate gate avss cparasitic c=8f
xwtop boost_top avss cparasitic c=5f
xwbottom boost_bottom avss cparasitic c=5f
xwmid tie_mid avss cparasitic c=2f
.ends bootstrap_switch
