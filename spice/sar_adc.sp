* sar_adc: top level of the 10-bit merged-capacitor SAR converter
.include sar_core.sp

.subckt sar_adc vinp vinn vrefp vcm avdd avss dvdd dvss clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
xcore vinp vinn vrefp vcm avdd avss dvdd dvss track cmp_clk dec
+ hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 sar_core
xlogic clk rst_n dec track cmp_clk hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid dvdd dvss sar_logic
.ends sar_adc
