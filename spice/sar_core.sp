* sar_core: analog core of the converter, every block but the logic
.subckt sar_core vinp vinn vrefp vcm avdd avss dvdd dvss track cmp_clk dec
+ hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0

* sampling switches, capacitor 5 tied while tracking
xswitchp vinp topp bp5 track vcm avdd avss bootstrap_switch
xswitchn vinn topn bn5 track vcm avdd avss bootstrap_switch

* array
xarray topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm avss cdac

* bottom-plate drivers, one a capacitor pair; pair 5 is released while tracking
xdriver8 hi8 lo8 avss bp8 bn8 vrefp vcm avdd avss dac_driver weight=256
xdriver7 hi7 lo7 avss bp7 bn7 vrefp vcm avdd avss dac_driver weight=128
xdriver6 hi6 lo6 avss bp6 bn6 vrefp vcm avdd avss dac_driver weight=64
xdriver5 hi5 lo5 track bp5 bn5 vrefp vcm avdd avss dac_driver weight=32
xdriver4 hi4 lo4 avss bp4 bn4 vrefp vcm avdd avss dac_driver weight=16
xdriver3 hi3 lo3 avss bp3 bn3 vrefp vcm avdd avss dac_driver weight=8
xdriver2 hi2 lo2 avss bp2 bn2 vrefp vcm avdd avss dac_driver weight=4
xdriver1 hi1 lo1 avss bp1 bn1 vrefp vcm avdd avss dac_driver weight=2
xdriver0 hi0 lo0 avss bp0 bn0 vrefp vcm avdd avss dac_driver weight=1

xcomparator topp topn cmp_clk dec avdd avss comparator
xdecap vrefp vcm avdd avss dvdd dvss decap

* estimated wire loads
xwtrack track avss cparasitic c=25f
xwstrobe cmp_clk avss cparasitic c=8f
xwdec dec avss cparasitic c=6f
xwhi8 hi8 avss cparasitic c=12f
xwlo8 lo8 avss cparasitic c=12f
xwhi7 hi7 avss cparasitic c=12f
xwlo7 lo7 avss cparasitic c=12f
xwhi6 hi6 avss cparasitic c=12f
xwlo6 lo6 avss cparasitic c=12f
xwhi5 hi5 avss cparasitic c=12f
xwlo5 lo5 avss cparasitic c=12f
xwhi4 hi4 avss cparasitic c=12f
xwlo4 lo4 avss cparasitic c=12f
xwhi3 hi3 avss cparasitic c=12f
xwlo3 lo3 avss cparasitic c=12f
xwhi2 hi2 avss cparasitic c=12f
xwlo2 lo2 avss cparasitic c=12f
xwhi1 hi1 avss cparasitic c=12f
xwlo1 lo1 avss cparasitic c=12f
xwhi0 hi0 avss cparasitic c=12f
xwlo0 lo0 avss cparasitic c=12f
.ends sar_core
