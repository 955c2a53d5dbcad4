* device voltage test deck
.include cells.spice
vdd vdd 0 1.2
xdut a y m vdd 0 pair
xother a y m vdd 0 pair weight={2 * 3}
.end
