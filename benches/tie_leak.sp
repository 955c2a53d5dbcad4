* tie_leak: leakage into the top plate through the capacitor 5 tie in hold, plate 5 at each rail

* supplies and hold
vavdd avdd 0 {vdd}
vvcm vcm 0 {vcm}
vtrack track 0 0
vin vin 0 {vcm}

* Each top plate is held 0.1 V above vcm, as early in a conversion, and plate 5 sits at avss on
* one switch and at vrefp on the other, as after a decision 6 of 1 and of 0.
vtoplow toplow 0 {vcm+0.1}
vtophigh tophigh 0 {vcm+0.1}
vbotlow botlow 0 0
vbothigh bothigh 0 {vref}
xlow vin toplow botlow track vcm avdd 0 bootstrap_switch
xhigh vin tophigh bothigh track vcm avdd 0 bootstrap_switch

.control
set num_threads=1
tran 1n 300n
let last = length(time) - 1
let low_pa = -i(vtoplow)[last]*1e12
let high_pa = -i(vtophigh)[last]*1e12
let decision_pa = abs(high_pa - low_pa)
echo "low_pa = $&low_pa"
echo "high_pa = $&high_pa"
echo "decision_pa = $&decision_pa"
.endc
.end
