Design notes
============

Each entry is a design failure met on the way, with its cause and the fix. Figures name the run that
made them. Runs marked "signoff sim" are ``signoff sim signoff/sar_adc.toml BENCH --corner CORNER``
from the project root.

Comparator
----------

Latch deciding on its own offset
   The first latch was a plain cross-coupled pair that started regenerating as soon as the clock rose,
   before the preamplifier had built any difference, so it decided on its own mismatch. The latch is now
   precharged high and its NMOS tails are driven by the preamplifier outputs ``fp`` and ``fn``, so
   regeneration starts only once the preamplifier has integrated.

Offset from the SR latch load
   With the SR latch hung directly on ``latp`` and ``latn``, the two latch outputs saw loads that depend
   on the stored state, which appeared as an input offset of several LSB in the delay bench. Each latch
   output now drives one equal inverter, and the SR latch is a NOR pair behind them.

Low preamplifier gain
   A minimum-length tail let the preamplifier slew through its integration window too fast to build gain
   at slow_cold. The tail is 2 um / 0.6 um so that it limits the current, and the input pair is
   16 um / 0.3 um in weak inversion.

Latch noise at 125 C
   The noise bench showed that the latch, not the preamplifier, set the input-referred noise at 125 C.
   A 5 um x 5 um cap_cmim on each latch node brings it under the specification's 0.25 LSB rms.

Noise bench mechanics
   ``.noise`` needs every node saved before it runs, the input source needs ``ac 1``, and variables
   must be copied across plots with ``set`` before the noise plot is read. The bench first runs a
   transient to 76 ns to find the integrating operating point.

Whole converter
---------------

Ramp far too slow with tight tolerances everywhere
   With ``reltol=1e-4`` applied to every bench and a 0.5 ns maximum step, the first ramp ran for more
   than 13 minutes of CPU without finishing. Short runs of 150 ns showed why. The synthesised logic alone
   is about 1,900 transistors of the kit's PSP model, and device evaluation takes about 80% of the
   transient time. Every clock edge costs 100 to 180 timepoints, because the edge rings through the bond
   wires and the damped decoupling, and the 18 drivers add about half again to the cost of each Newton
   iteration. The whole converter runs at about 1 s of CPU per ns of transient at typical, so the ramp
   bench converts four codes after the discarded one instead of ten. The ramp still needs far more than the 8 minutes of CPU planned for it (see the
   README for the measured time).

Newton failure on clock edges
   The whole converter stopped with "timestep too small" in the first conversion, on or a few ns after
   a rising clock edge. The Newton iteration fails at the edge, the step is cut until it reaches about
   1e-21 s, and ngspice gives up naming the first node of the supply network. Which edge fails depends on
   the step history, so a change of the stop time or of the maximum step moves the failure. Runs that
   failed this way, all at typical: gear and trapezoidal integration, the KLU solver, ``rshunt``,
   ``reltol=1e-4`` alone, ``abstol=1e-9`` with ``gmin=1e-10``, 100 ohm across each bond wire, a clock
   with tanh edges and no breakpoints, and ideal supplies at the pins (which failed later, at 1.9 us).
   The logic alone on an ideal supply ran 650 ns without failing. The combination in the ramp and power
   benches (``reltol=1e-4``, ``abstol=1e-9``, ``gmin=1e-10``, ``itl4=100``, ``rshunt=1e10``, KLU and a
   1 ns maximum step) is the first that ran the ramp through at typical. The cause inside the device
   models is not found, and the ramp at the other corners may still stop this way (see the pending list).
   With a clock period of 38.4615 ns the stop was always exactly on the seventh rising edge, so the
   benches that run the logic use 38.46 ns (26.001 MHz).

Operating point of the whole converter
   The operating point of the whole converter does not converge directly. ngspice gets there by source
   stepping after gmin stepping fails, which takes about 90 s of CPU at typical.

Settle and sampler run times
   The settle bench first ran with a 20 ps maximum step and took about 10 minutes at typical, against a
   budget of 1 minute. A 0.1 ns maximum step is enough to place the 0.5 LSB crossing. The sampler bench
   sampled at 2 MS/s for 64 samples, which is 32 us of transient with all 18 drivers, and did not finish
   in 30 minutes. A sample needs only its two-clock track phase and the hold edge after it, so the bench
   now samples every third clock (7 cycles of a 948 kHz tone in 64 samples).

Sampler distortion
   The sampler bench reads -62.2 dBc of THD at typical against the specification's -70 dBc, with an
   on-resistance of 41 ohm at the top of the range, and -31.5 dBc at slow, -52.3 dBc at fast_hot and
   -69.2 dBc at fast. At slow_cold it stops with "timestep too small". The cause is not analysed yet,
   and the row is open.

Stress read from the start of the run
   The settle and sampler benches first read device voltages over the whole run. Their operating points
   are reached by gmin stepping, so the first points are no circuit state. Both now read stress only from
   just before the first event.

Co-simulated logic at half the clock rate
   The first co-simulated ramp ran its logic at half the clock rate: track stayed high for four cycles
   and the comparator clock had a period of two. d_cosim hands the first node of each SPICE vector to
   the top bit of the Verilog vector, so the clock had landed on the ``dec`` pin and the comparator's
   output had become the clock. The wrapper ``benches/logic_cosim.v`` now packs its pins in the order
   that the deck lists them, and a plain Icarus run of the same netlist showed the 13-cycle conversion
   before the co-simulation was trusted.

Icarus and the kit's cell models
   Icarus prints "sorry: ifnone with an edge-sensitive path" for every cell even with
   ``-gno-specify``, and then stops on ``ihp_mux2`` because the kit keeps its primitives in a second
   file. With ``sg13g2_udp.v`` added the netlist compiles, and the messages are kept in
   ``build/logic_cosim.log``.

Ramp at the default tolerance
   The co-simulated ramp runs about twice as fast with ngspice's default ``reltol`` (25 s against 44 s
   for the first 400 ns at typical), and gave the same codes as far as it went, but it stopped at
   2.91 us with "timestep too small". The ramp keeps ``reltol=1e-4``.

CPU time from ngspice
   ngspice 45's ``rusage`` prints elapsed time, not CPU time, on this build. The ramp command reads the
   CPU time of its finished ngspice runs from the operating system instead.

Mismatch
--------

Comparator offset read on a coarse ramp
   The first offset bench stepped the input by 0.5 mV a strobe over ±16 mV and gave exactly the same
   trip point for two seeds, because the offsets were smaller than one step. The bench now runs a
   coarse ramp of 2 mV a strobe to find the trip point and then a fine ramp of 0.25 mV a strobe around
   it, in the same run, so the mismatch draw stays the same.

Unit sigma from one side of the array
   Fitting the unit sigma to each side's weights gave 1.5% to 2.0% against the kit's 0.625%. Capacitor 8
   read about 0.5 LSB heavy on the P side and 0.5 LSB light on the N side in both seeds, because the
   junctions on the top plate shrink as that plate rises and grow as it falls, so a large step is
   stretched on one side and shortened on the other. The differential weights cancel this to first
   order, and the fit now uses them with the variance of an average of two halves.

Driver
------

Overshoot on the boost delay node
   At fast the driver stress reads 1.85 V, above the 1.32 V device limit. The worst node is
   ``enable_slow``, the output of the long-channel inverter that delays the boost. Its output capacitance
   is only that of one small gate, so its input edge couples through the 1 um long devices and pushes it
   about 0.5 V beyond either rail for about 0.1 ns. The pass-gate control sees 1.46 V against the
   boosted gate, and several internal stack nodes of the decode gates reach about 1.55 V. The case that
   the driver was built for, the boosted gate against a plate coming up from avss, stays below 1.335 V
   because the bottom of the boost capacitor is lifted slowly. This is not fixed yet, and the
   driver_stress row is open.
