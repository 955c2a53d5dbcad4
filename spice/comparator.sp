* comparator: double-tail dynamic comparator with PMOS preamplifier and SR output latch
.subckt comparator inp inn clk dec avdd avss

* clock inverter
XMCKN clkb clk avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ min length, reset switch gates
XMCKP clkb clk avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ min length, tail turn-on

* preamplifier
XMTAIL tail clkb avdd avdd sg13_lv_pmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ limits current, pair in weak inversion
XMINP fp inp tail avdd sg13_lv_pmos w=16u l=0.3u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ gm/I and offset, 0.48 V input at slow_cold
XMINN fn inn tail avdd sg13_lv_pmos w=16u l=0.3u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ gm/I and offset, 0.48 V input at slow_cold
XMRSTP fp clkb avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ min length, reset switch
XMRSTN fn clkb avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ min length, reset switch
XCP fp avss cap_cmim w=9u l=9u $ preamp noise at 125 C
XCN fn avss cap_cmim w=9u l=9u $ preamp noise at 125 C

* latch
XMGP xp fp avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ latch tail, trips near Vtn for preamp gain
XMGN xn fn avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ latch tail, trips near Vtn for preamp gain
XMLNP latp latn xp avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ min length, regeneration
XMLNN latn latp xn avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ min length, regeneration
XMLPP latp latn avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ min length, regeneration
XMLPN latn latp avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ min length, regeneration
XMPRP latp clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size, precharge
XMPRN latn clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size, precharge
XCLP latp avss cap_cmim w=5u l=5u $ latch noise at 125 C
XCLN latn avss cap_cmim w=5u l=5u $ latch noise at 125 C

* Each latch output drives one equal inverter and not the SR latch, because a state-dependent
* load there shows up as an offset of several LSB.
XMSPN setp latp avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size, equal load
XMSPP setp latp avdd avdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ min size, equal load
XMSNN setn latn avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size, equal load
XMSNP setn latn avdd avdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ min size, equal load

* SR latch, NOR pair
XMQP1 qx setp avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked pull-up
XMQP2 q qb qx avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked pull-up
XMQN1 q setp avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
XMQN2 q qb avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
XMQBP1 qbx setn avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked pull-up
XMQBP2 qb q qbx avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked pull-up
XMQBN1 qb setn avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
XMQBN2 qb q avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size

* output driver
XMDN dec qb avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ flip-flop D and wire
XMDP dec qb avdd avdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ flip-flop D and wire

.ends comparator
