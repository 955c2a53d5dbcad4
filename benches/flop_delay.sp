* flop_delay: clock-to-output delay of the kit's flip-flop and buffer, for the co-simulation bridges

* clock with the bench's 0.3 ns edges; D toggles every cycle
.param period=38.46n
vdd dvdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {period/2} 0.3n 0.3n {period/2-0.3n} {period})
rclk clk_source clk 100
vreset reset_n 0 {vdd}
xflop q clk d reset_n dvdd 0 sg13g2_dfrbpq_1
xtoggle d q dvdd 0 sg13g2_inv_1

* each output drives a buffer and 12 fF of wire, as in the converter
xbuffer buffered q dvdd 0 sg13g2_buf_1
cwire q 0 12f
xload load buffered dvdd 0 sg13g2_buf_1
cload buffered 0 12f

.tran 10p {4*period}
.meas tran tcq_rise trig v(clk) val={vdd/2} rise=1 targ v(q) val={vdd/2} rise=1
.meas tran tcq_fall trig v(clk) val={vdd/2} rise=2 targ v(q) val={vdd/2} fall=1
.meas tran tbuf_rise trig v(q) val={vdd/2} rise=1 targ v(buffered) val={vdd/2} rise=1
.meas tran tbuf_fall trig v(q) val={vdd/2} fall=1 targ v(buffered) val={vdd/2} fall=1

.control
set num_threads=1
run
.endc
.end
