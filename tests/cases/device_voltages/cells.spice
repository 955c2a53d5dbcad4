* two-level cell with one NMOS and one PMOS, for the device voltage tests
.subckt pair in out mid vdd vss
xinner in mid vss stage
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends pair

.subckt stage gate drain bulk
XMN drain gate inner bulk sg13_lv_nmos w=1u
+ l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ continued line
.ends stage
