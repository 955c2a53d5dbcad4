* sar_adc: top level of the 10-bit merged-capacitor SAR converter
.subckt sar_adc vinp vinn vrefp vcm avdd avss dvdd dvss clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid

* sampling switches, capacitor 5 tied while tracking
xswitchp vinp vinn topp bp5 track vcm avdd avss bootstrap_switch
xswitchn vinn vinp topn bn5 track vcm avdd avss bootstrap_switch

* array
xarray topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm avss cdac

* bottom-plate drivers, N side with hi and lo swapped
xdriverp8 hi8 lo8 avss bp8 vrefp vcm avdd avss dac_driver weight=256
xdrivern8 lo8 hi8 avss bn8 vrefp vcm avdd avss dac_driver weight=256
xdriverp7 hi7 lo7 avss bp7 vrefp vcm avdd avss dac_driver weight=128
xdrivern7 lo7 hi7 avss bn7 vrefp vcm avdd avss dac_driver weight=128
xdriverp6 hi6 lo6 avss bp6 vrefp vcm avdd avss dac_driver weight=64
xdrivern6 lo6 hi6 avss bn6 vrefp vcm avdd avss dac_driver weight=64
xdriverp5 hi5 lo5 track bp5 vrefp vcm avdd avss dac_driver weight=32
xdrivern5 lo5 hi5 track bn5 vrefp vcm avdd avss dac_driver weight=32
xdriverp4 hi4 lo4 avss bp4 vrefp vcm avdd avss dac_driver weight=16
xdrivern4 lo4 hi4 avss bn4 vrefp vcm avdd avss dac_driver weight=16
xdriverp3 hi3 lo3 avss bp3 vrefp vcm avdd avss dac_driver weight=8
xdrivern3 lo3 hi3 avss bn3 vrefp vcm avdd avss dac_driver weight=8
xdriverp2 hi2 lo2 avss bp2 vrefp vcm avdd avss dac_driver weight=4
xdrivern2 lo2 hi2 avss bn2 vrefp vcm avdd avss dac_driver weight=4
xdriverp1 hi1 lo1 avss bp1 vrefp vcm avdd avss dac_driver weight=2
xdrivern1 lo1 hi1 avss bn1 vrefp vcm avdd avss dac_driver weight=2
xdriverp0 hi0 lo0 avss bp0 vrefp vcm avdd avss dac_driver weight=1
xdrivern0 lo0 hi0 avss bn0 vrefp vcm avdd avss dac_driver weight=1

* comparator and logic
xcomparator topp topn cmp_clk dec avdd avss comparator
xlogic clk rst_n dec track cmp_clk hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid dvdd dvss sar_logic

* decoupling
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
.ends sar_adc
