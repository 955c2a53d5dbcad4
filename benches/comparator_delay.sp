* comparator_delay: clock edge to dec for a 0.5 LSB input at vcm - 20 mV
.include $ROOT/benches/bench_env.sp
.include sg13g2_stdcell.spice

.param period=38.4615n
.param first=19.23n
.param lsb={2*vref/1024}
.param cm={vcm-0.02}
.param small={0.25*lsb}
.param large={8*lsb}
.param e2={first+period}
.param e3={first+2*period}
.param e4={first+3*period}
.param e5={first+4*period}
.param e6={first+5*period}

* supplies
xvdd avdd board_rail level={vdd}
xvss avss board_rail level=0
xdvdd dvdd board_rail level={vdd}
vprobe vddprobe 0 {vdd}

* top plates, 9.9 pF each
* Inputs by cycle: -16 LSB, +0.5, -0.5, +16 LSB, -0.5, +0.5. Every small step follows
* a decision of the other sign, so dec must flip, and each polarity is seen after both a large
* and a small input of the other sign. Inputs move in the middle of the reset half cycle.
vsrcp srcp 0 pwl(0 {cm-large} {e2-10n} {cm-large} {e2-9.5n} {cm+small} {e3-10n} {cm+small}
+ {e3-9.5n} {cm-small} {e4-10n} {cm-small} {e4-9.5n} {cm+large} {e5-10n} {cm+large}
+ {e5-9.5n} {cm-small} {e6-10n} {cm-small} {e6-9.5n} {cm+small})
vsrcn srcn 0 pwl(0 {cm+large} {e2-10n} {cm+large} {e2-9.5n} {cm-small} {e3-10n} {cm-small}
+ {e3-9.5n} {cm+small} {e4-10n} {cm+small} {e4-9.5n} {cm-large} {e5-10n} {cm-large}
+ {e5-9.5n} {cm+small} {e6-10n} {cm+small} {e6-9.5n} {cm-small})
xdrvp inp srcp analog_drive
xdrvn inn srcn analog_drive
xtopp inp 0 cap_cmim w=81u l=81u
xtopn inn 0 cap_cmim w=81u l=81u

* clocks, 26 MHz
vclk clksrc 0 pulse(0 {vdd} {first-0.15n} 0.3n 0.3n {period/2-0.3n} {period})
xclk clk clksrc logic_drive
vffclk ffsrc 0 pulse({vdd} 0 {first-0.15n} 0.3n 0.3n {period/2-0.3n} {period})
xffclk ffclk ffsrc logic_drive

* device under test
xdut inp inn clk dec avdd avss comparator

* dec load
xff ffq ffqn ffclk dec dvdd dvdd 0 sg13g2_dfrbp_1
xwire dec 0 cparasitic c=5f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(dec) v(vddprobe) i(v.xvdd.vsense)
tran 10p 255n
let vsupply = v(vddprobe)[0]
let half = vsupply/2
let period = 38.4615e-9

* A failed measure keeps its old value, so every delay starts at 1 us. dec is checked at the
* falling edge, where the flip-flop takes it, and again at the end of the reset half cycle.
let worst = 0
foreach cycle 2 3 5 6
  meas tran edge when v(clk)=$&half rise=$cycle
  let delay = 1e-6
  let sample = edge + period/2 - 0.5e-9
  let hold = edge + period - 0.5e-9
  if $cycle = 2 or $cycle = 6
    meas tran delay trig v(clk) val=$&half rise=$cycle targ v(dec) val=$&half rise=1 td=$&edge
    meas tran level find v(dec) at=$&sample
    meas tran held find v(dec) at=$&hold
    if level < half or held < half
      let delay = 1e-6
    end
  else
    meas tran delay trig v(clk) val=$&half rise=$cycle targ v(dec) val=$&half fall=1 td=$&edge
    meas tran level find v(dec) at=$&sample
    meas tran held find v(dec) at=$&hold
    if level > half or held > half
      let delay = 1e-6
    end
  end
  let cycle_ns = delay*1e9
  echo "cycle $cycle: $&cycle_ns ns"
  if delay > worst
    let worst = delay
  end
end
let delay_ns = worst*1e9
echo "delay_ns = $&delay_ns"

* supply power of four decisions, scaled to 20 M decisions a second
meas tran start when v(clk)=$&half rise=2
meas tran stop when v(clk)=$&half rise=6
meas tran current avg i(v.xvdd.vsense) from=$&start to=$&stop
let power_uw = current*vsupply*period*20e6*1e6
echo "power_uw = $&power_uw"
.endc
.end
