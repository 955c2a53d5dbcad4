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

Tail left floating in reset
   In reset the preamplifier tail floats and settles about a threshold above the lower top plate, so
   the input devices hold a gate charge that follows the sampled input. The conversion bench (scratch
   copies at 7 levels) gave the comparator's share of the conversion's third order by swapping it for
   two 45 fF linear capacitors: about -1.2e-4 per V^2 at typical and +1.7e-4 at fast_hot, with pair 8's
   weight error fitted out. Holding the tail at avss in reset (a 0.5 um NMOS on clkb) kept
   comparator_delay at 13.19 ns at slow_cold and comparator_noise within 0.125 LSB rms, and took the
   full-scale HD3 of the codes from -78.4 to -82.0 dBc at typical and from -78.3 to -83.3 dBc at
   fast_hot with nominal weights. With pair 8's error fitted out, though, the conversion's own third
   order grew from +2.8e-4 to +4.3e-4 per V^2 at typical and from +7.0e-4 to +8.7e-4 at fast_hot, and
   the codes only improved because that term cancels the sampler's, which is about -4.4e-4 and
   -7.6e-4. The input devices then sit in depletion, whose capacitance still bends with the plate
   voltage. The tail stays floating, and the larger part of the conversion's third order is not in
   the comparator (see the conversion bench in Driver).

Noise bench mechanics
   ``.noise`` needs every node saved before it runs, the input source needs ``ac 1``, and variables
   must be copied across plots with ``set`` before the noise plot is read. The bench first runs a
   transient to 76 ns to find the integrating operating point.

Noise referred through the bench's drive
   With the benches' top plates raised to the 3.5 um array's 9.9 pF, comparator_noise at fast_hot went
   from 0.118 to 0.175 LSB rms with the comparator unchanged. ``.noise`` refers the output to the held
   copy's input source, which sat behind the 50 ohm drive, and with 9.9 pF that puts a pole at
   320 MHz. Above it the referred spectrum rises as fast as the integrator's weight falls, so the
   integral grew with the sweep's upper end. The held copy's inputs now hang on their sources through
   1 ohm, and the estimate reads 0.114 LSB at fast_hot (``signoff sim`` comparator_noise on the tree
   of 03d9b27, with each input resistor).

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
   models is not found. The decks later dropped ``gmin`` and ``rshunt``, which drained the top plates,
   and run at every corner from a ``uic`` start.
   With a clock period of 38.4615 ns the stop was always exactly on the seventh rising edge, so the
   benches that run the logic use 38.46 ns (26.001 MHz).

Operating point of the whole converter
   The operating point of the whole converter does not converge directly. ngspice got there by source
   stepping after gmin stepping failed, which took about 90 s of CPU at typical, and only with the
   leaking options. The whole-converter decks now skip it (see "Top plates drained by the solver
   options").

Settle and sampler run times
   The settle bench first ran with a 20 ps maximum step and took about 10 minutes at typical, against a
   budget of 1 minute. A 0.1 ns maximum step is enough to place the 0.5 LSB crossing. The sampler bench
   sampled at 2 MS/s for 64 samples, which is 32 us of transient with all 18 drivers, and did not finish
   in 30 minutes. A sample needs only its two-clock track phase and the hold edge after it, so the bench
   now samples every third clock (7 cycles of a 948 kHz tone in 64 samples).

Sampler distortion
   The sampler bench reads -62.2 dBc of THD at typical against the specification's -70 dBc, with an
   on-resistance of 41 ohm at the top of the range, and -31.5 dBc at slow, -52.3 dBc at fast_hot and
   -69.2 dBc at fast. At slow_cold it stops with "timestep too small". The switch was redesigned (see
   Sampling switch below).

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

Top plates drained by the solver options
   The ramp command's tone held its samples at -81 dBc of THD at typical, but the unquantized codes
   rebuilt from the residue read -63.9 dBc, a third order of about -2.6e-3 per V^2 at every corner.
   The top plates' common mode, read before each strobe, fell 0.40 mV a clock in every conversion.
   The cause was the decks' ``gmin=1e-10`` and ``rshunt=1e10``: every cap_cmim unit adds a node behind
   its series resistor, so the shunts put about 20 Mohm on each top plate, and the two plates of a
   full-scale sample drained at different rates in the first DAC cycles. Without the options the
   operating point fails, so the ramp and power decks now start from ``uic`` with only the rails'
   board, bond, sense and pin nodes at their levels, and the chip powers up inside the 40 ns reset.
   The project row top_plate_drift holds the plates. On the clean start the common mode moves at most
   0.013 mV (0.0068 LSB, at fast) from the sixth strobe to the last, the tone's converted THD is
   -73.9 dBc at typical, and the power deck's code error falls from 0.29 to 0.04 LSB (CI run of
   ef1886a). The leak also hid a 2-code gain error of the model on the ramp (see Model).

Sampling instants on a 1 ns grid
   With the clean start the model differed from the transistors by 0.20 LSB rms on the tone at typical,
   and its own inputs, read at the measured sampling instants, already showed -72 dBc of harmonics. The
   ramp deck resampled its records on a 1 ns grid, on which a track edge that falls within one step
   reads near the middle of that step. The conversion period of 499.98 ns slides the true edge 20 ps a
   conversion against the grid, so the instants walked up to 0.25 ns off, about 0.7 LSB near Nyquist.
   The records now keep the simulator's own timepoints (about 6 ps apart at the edge), and the sampler
   deck times its samples by the same track crossing, so the model's sampling term and the ramp's
   inputs share one time reference. With this and the two model fixes below, the model's unquantized
   codes differ from the transistors' by 0.012 LSB rms at typical and 0.048 LSB rms at fast_hot
   (tone_model_rms, CI run of ef1886a).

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

Unit sigma holding the wiring's own errors
   The differential fit still gave 0.85% over ten seeds, because it also took in the weight errors of
   the extracted wiring, which every seed shares. The deck now runs the array a second time with the
   kit's capacitor mismatch switched off (``alterparam cap_cmim mm_ok=0`` and ``reset``), and the fit
   takes each side's weights less those of that second run. ngspice draws the same mismatch again after
   the reset, so nothing else in the seed changes, apart from the comparator and drivers that follow the
   array in the deck, which then take other draws and move the weights by less than 0.002 LSB. Ten seeds
   now give a mean of 0.485% (signoff sim dac_mismatch at typical with 10 samples), just under the row's
   0.50%. Two things hold it there. The capacitances that these ten seeds draw, printed from an
   operating point of a scratch copy of the deck, fit to 0.522%, so the seeds happen to lie 16% under
   the kit's 0.625%. And the extraction puts 8% of each bit's MIM capacitance beside it as fixed
   top-to-bottom wiring coupling, so every measured error is 0.93 times that of the MIM alone. Referred
   to the MIM alone, with that coupling read from the extracted netlist, the same ten records give
   0.523%, each seed within 0.01 percentage point of the fit to its drawn capacitances. The bench still
   reports the weights as the converter sees them. The rms code error is still read from each seed's own
   weights (worst 0.089 LSB).

Ten seeds too few for the unit sigma
   Ten seeds of nine weights on two sides are few for a window of 20%. Single seeds fit 0.28% to 0.77%,
   and seeds 11 to 30 average 0.579%. The row now takes the mean over 30 seeds, 0.548% with a standard
   error of 0.022 percentage points (``signoff sim`` dac_mismatch at typical, 30 samples, on the deck
   and configuration of commit 764514d). The sign-off runs the bench once at the larger count, so
   dac_mismatch, which stays at its 10 seeds, is judged on seeds 1 to 10. Of the 30 seeds, seed 13 gives 0.155 LSB rms of code error
   against that row's 0.12 LSB, with a fitted unit sigma of 0.72% and capacitor 7 of its P side 0.13
   LSB heavy, and three more give 0.10 to 0.114 LSB. Seed 13 has not been analysed further.

Sampling switch
---------------

First switch off at slow_cold
   The first switch charged its boost capacitor through an NMOS on a pumped gate and cancelled its
   feedthrough with a cross-coupled dummy. Its on-resistance was 41 ohm at typical, 64 ohm at slow and
   37.8 kohm at slow_cold, where the pump no longer lifted the charging gate, and the dummy leaked
   3.3 mV from a full-scale sample within 19 ns at fast_hot. It was replaced by the classic bootstrap: a
   PMOS charges the capacitor top, with its well at the higher of avdd and that top through a
   cross-coupled pair, and the switch is a T whose midpoint is tied to vcm in hold, with no dummy. The
   switch bench now reads 44.5 ohm at fast to 88.6 ohm at slow over inputs of 0 to 1.0 V (signoff sim
   switch at the five corners).

Hold read after the return
   The hold bench first read the plates 5 ns after every pair had returned to vcm and gave 0.18 LSB at
   fast_hot. A trace of the same run showed the differential sample within 0.003 LSB from the last
   step to the return, and then falling by 0.032 LSB a nanosecond: with track still low the midpoint
   ties stay closed, and the N plate, back near avss, leaks toward its midpoint at vcm. The converter
   never holds that state, because track rises on the return and opens the ties. The bench now reads
   at 5 and 15 ns after the return and takes the line through the two readings back to the return edge.

Gate delay void with the boost bypassed
   The switch bench measured the gate's fall to vin + 0.3 V. With the planted fault of the bypassed
   boost capacitor the gate never rises that far, the measure found nothing, and the run gave no
   on-resistance at all. The gate delay is now read at the gate's halfway point between its tracking
   level and the input, so the faulty switch is measured (110 kohm at typical) and fails its row.

Discharge node above avdd at the sampling edge
   The largest device voltage of the switch at fast is the drain of the lowest device of the gate
   discharge stack, which sits at avdd while tracking: 1.335 V at each sampling edge, 13 mV above the
   pin at that instant. Scratch runs at fast with 60 fF on that node in place of 20 fF gave 1.329 V, and
   with its 3 um holding PMOS as well 1.330 V. The avdd pin itself rings to 1.325 V at the start of each
   tracking phase, so no device that spans the supply stays within 1.32 V there. The row is open.

Boost well behind the capacitor top
   The PMOS that takes the boost well up to the capacitor top has the input as its Vgs, so for inputs
   below its threshold it follows in weak inversion. On the switch bench's 0.1 V input steps the top
   runs up to 82 mV ahead of the well at fast and 156 mV at slow_cold. Scratch runs with that PMOS 6 um
   wide gave 0.107 V, and with the device that catches the well at avdd cut to 0.3 um 0.090 V. The row
   is open.

Third harmonic and droop at fast_hot, both from the midpoint
   With a 25 fF kick from reset onto the midpoint, the sampler read -69.15 dBc at fast_hot (third
   harmonic -69.3 dBc) against -70 dBc, and -77.2 to -81.3 dBc at the other corners. Scratch runs of
   the sampler at fast_hot showed that neither a wider switch (60 and 36 um with a 1.7 pF boost
   capacitor, -66.1 dBc) nor a larger boost capacitor alone (-68.7 dBc) helps, and that without the
   kick the sampler reads -78.4 dBc. Without it, though, the hold bench loses 0.34 LSB at fast_hot: the
   turn-off leaves the midpoint of a sample near avss about 28 mV below the top plate, which pair 5
   has lifted, and the top device leaks from the plate with no negative Vgs until the first step.
   Scratch pairs of runs at fast_hot (sampler THD, hold droop) gave -73.0 dBc and 0.15 LSB with 12 fF,
   -70.8 dBc and 0.066 LSB with 18 fF, and -70.1 dBc and 0.045 LSB with 25 fF charged through
   100 kohm. The kick is 18 fF, which meets both rows with little margin.

Sampler at the converter's own rate
   The sampler bench now takes one sample a conversion (500 ns, 7 cycles in 16 kept samples), with
   track through the kit's buffer and pair 5 tied and released as in the converter. Its operating point
   failed gmin and source stepping, even with .nodeset on the nodes that float in hold (top plates,
   boost wells, comparator tail). With ``rshunt=1e12`` it converges by gmin stepping, and the kept
   samples moved by at most 0.003 LSB at typical against the transient start. Each run takes 150 to
   180 s of CPU. The bench reads:

   .. list-table::
      :header-rows: 1

      * - Corner
        - THD (dBc)
        - HD3 (dBc)
      * - typical
        - -77.99
        - -78.00
      * - slow
        - -76.70
        - -79.53
      * - slow_cold
        - -56.86
        - -57.31
      * - fast
        - -76.26
        - -76.27
      * - fast_hot
        - -70.04
        - -70.09

   So sampler_thd is missed at slow_cold and met by 0.04 dB at fast_hot, and the -76 dBc margin is
   missed at slow_cold and fast_hot. Scratch copies of the bench (plain ngspice on the sign-off's run
   deck) took each suspect out in turn. We fit each held sample as a*x + b*x**3 + c*slope + d*slope*previous.
   At every corner the slope times the previous sample explains nothing (d under 1e-4 of a, rms
   change under 0.002 LSB), and the harmonic is a static third order (b).

   .. list-table::
      :header-rows: 1

      * - Scratch variant
        - typical
        - slow_cold
        - fast_hot
      * - bench as committed
        - -78.07
        - -56.86
        - -70.04
      * - track from the ideal source through 100 ohm
        - -78.39
        - -56.93
        -
      * - drivers stepping through each conversion with ideal decisions
        - -78.43
        -
        -
      * - ideal bootstrap on the T and tie gates (vin + avdd, input-free turn-off)
        - -95.63
        - -57.62
        - -88.00
      * - no midpoint kick (XCMK removed)
        -
        - -56.86
        - -78.65
      * - XCMK from bot5 to the midpoint, 29 fF
        - -78.18
        -
        - -71.92
      * - no tie of capacitor 5, pair 5 at vcm
        -
        - -60.69
        -
      * - track four clocks long
        -
        - -61.76
        -

   The track buffer, the conversion between samples and a full-scale step are ruled out: 40 ns before
   the sampling edge the top plate is within 0.5 mV of its steady lag behind the input at slow_cold,
   and the tie of capacitor 5 within 0.4 mV. At typical the switch's own gate drive makes the third
   harmonic, since an ideal gate removes it. At fast_hot it is the midpoint kick, as found on the old
   bench. Making the midpoint follow plate 5 instead gave only 1.9 dB, and the switch is unchanged. At
   slow_cold neither the gate, the kick nor the track edge is the cause. The turn-off instant moves by
   58 ps over the input range there (40 ps at typical), which is too little to make -57 dBc. Read
   40 ns later, after plate 5 has settled, the held samples give -55.65 dBc, so the slow release of
   pair 5 is not the cause either.

   The cause at slow_cold turned out to be the drivers (see "Boost handed back to avdd at slow_cold"
   under Driver). Scratch copies of the bench, which saved the top and bottom plates and the
   comparator's tail, took the remaining suspects out:

   .. list-table::
      :header-rows: 1

      * - Scratch variant at slow_cold
        - THD (dBc)
      * - comparator replaced by two 45 fF linear capacitors
        - -56.94
      * - comparator tail held at avss in reset (0.5 um NMOS on clkb)
        - -56.87
      * - vcm switches of every driver ideal (100 ohm while the gate is 0.3 V above vcm)
        - -82.59

   Read 2 ns after the sampling edge the held samples give -72.4 dBc, and the third order grows in
   hold. The tail moves by 4.6 mV from the edge to the read, alike for every sample. The bottom
   plates of pairs 2 to 4, though, are tens of millivolts off vcm at the sampling edge and return
   during hold (pair 4 at 0.553 V on average, 32 mV/V and 53 mV/V^3 against the differential
   input). Weighted by their capacitors, their return accounts for -3.6 of the -4.0 mV/V^3 that
   the held value gains in hold.

Third harmonic at ff from the top device's turn-off
   The sampler read -80.19, -82.35, -79.15, -77.92 and -74.94 dBc of THD at typical, slow, slow_cold,
   fast and fast_hot (CI run of ef1886a), against the -80 dBc that the stretch SFDR needs. We split
   the held samples by source in scratch copies of the sign-off's run deck of ``signoff sim
   signoff/sar_adc.toml sampler`` at commit 2969166, with a zero-volt source in series with each of
   the two devices that touch the top plate (the top device XMS2 and the tie XMT1). Each held value
   is the plate's lag behind the source at the track edge, plus its moves over the first nanosecond
   (the boosted gate's fall), from 1 ns to the read (pair 5's release, the midpoint kick and any
   conduction of the off top device). Each move is split again into the charge that came through
   the two devices, over 2.2 pF, and the rest, which is pair 5's bottom plate acting through its
   capacitor. The third harmonic is linear in the samples, so the pieces add. In units of 1e-4 of
   the tone (the part in phase with a static cubic, negative for compression):

   .. list-table::
      :header-rows: 1

      * - Piece
        - fast_hot
        - fast
        - slow_cold
      * - tracking, plate against source at the edge
        - -0.41
        - +0.04
        - -0.17
      * - gate fall, 0 to 1 ns
        - -1.43
        - -1.56
        - -1.11
      * - 1 ns to the read
        - +0.07
        - +0.29
        - +0.26
      * - held value (dBc)
        - -1.78 (-75.0)
        - -1.22 (-77.9)
        - -1.02 (-79.4)
      * - charge through the top device, whole hold
        - -1.76
        - -1.29
        - -0.70

   The charge through the two devices accounts for the plate's move in hold within 0.2e-4 at each
   corner, so the plate keeps the charge that the switch leaves on it and the deck's shunts take
   nothing that shows. The midpoint kick nets to nothing after the first nanosecond. Without it the
   off top device adds +2.4e-4 there (HD3 -80.3 dBc, but THD -77.1 dBc from the fifth harmonic), so
   the kick does its job and does not set the figure. What sets it is the top device's own channel
   charge. At fast_hot it leaves the plate 9 mV low for a sample near avss and 17 mV low near 1 V.
   A lone copy of the top device (80 ohm and 0.4 pF on the midpoint, 2.2 pF on the plate, the gate
   ramped to avss in 0.3 ns) gives the same pedestal, with a third order of -2.9 mV/V^3. With the
   gate ramped to -0.3 V instead, that falls to -0.33 mV/V^3, and at half the width to
   -0.59 mV/V^3. At 125 C a sample near avss ends with the gate at its source, and part of the
   pedestal flows back from the midpoint while the gate settles. The larger the pedestal, the more
   flows back. At -40 C the share of the channel charge that reaches the plate still depends on the
   input, because the gate's fall rate does.

   Scratch runs of that deck with the switch changed, THD in dBc at fast_hot unless named:

   .. list-table::
      :header-rows: 1

      * - Change
        - THD (dBc)
        - Note
      * - none
        - -74.89, fast -77.90, slow_cold -79.20
        - the sign-off gives -74.94 and -79.15
      * - top device's gate through 10 kohm, input device's through 20 kohm
        - -78.37
        - the turn-off instant now moves with the input (0.8e-4 in quadrature), and the kick no
          longer balances
      * - the same with 5 and 10 kohm
        - -73.61
        -
      * - discharge device XMD 1 um (slower fall)
        - -71.96
        - the gate's tail near avss lasts longer
      * - XMD 1 and 1.5 um, plus 6 um on delay_n
        - -73.53, -73.95
        - a slow ramp then a hard pull-down
      * - XMD 6 um
        - -76.73, fast -82.86, slow_cold -79.41
        - 1.3375 V of stress and 0.0829 V of junction at fast with 40 fF on the discharge node
      * - XMD 6 um with XMDC 24 um, XMD 9 um with XMDC 24 um
        - -76.32, -76.98
        - the stack is no longer the limit
      * - XMD 6 um, midpoint capacitor 1.2 pF with a 54 fF kick
        - -74.72, fast -83.16
        - the kick overshoots
      * - XMD 6 um, top device 16 um, input device 56 um
        - -82.44, slow_cold -81.89
        - 115.8 ohm at slow
      * - top device 19 um, input device 80 um, boost capacitor 1.63 pF, well follower 1.5 um
        - -82.15
        - 0.12 LSB of droop. With a 21 fF kick -79.69 dBc, with 24 fF -78.23 dBc and 0.079 LSB
      * - top device 19 um, input device 60 um, boost capacitor 1.45 pF, well follower 1.5 um
        - -79.00
        - 0.086 LSB of droop
      * - the same with XMD 6 um and 80 fF on the discharge node
        - -79.40, fast -83.13
        - 0.083 LSB of droop, 0.097 LSB with a 16 fF kick

   The top device is now 19 um and the input device 60 um, so the input device takes on-resistance
   that the top device gives up. The boost capacitor grows to 1.45 pF for the input device's gate,
   and the well follower shrinks to 1.5 um, because with a larger capacitor and the 2 um follower the
   switch bench read 0.083 to 0.096 V of junction forward bias at fast, against 0.082 V before. XMD
   is 6 um for a sharper gate fall, with 80 fF on its drain so that the hold edge lifts it less
   than before. The midpoint tie is 2 um for the wider input device's leakage. The kick stays at
   18 fF, because 16 fF leaves only 0.003 LSB of the droop row. At commit e1314e6 (``signoff sim``
   at each corner):

   .. list-table::
      :header-rows: 1

      * - Row
        - Before (CI run of ef1886a)
        - After
      * - sampler THD, typical / slow / slow_cold
        - -80.19 / -82.35 / -79.15 dBc
        - -83.09 / -83.76 / -80.71 dBc
      * - sampler THD, fast / fast_hot
        - -77.92 / -74.94 dBc
        - -83.14 / -79.40 dBc
      * - switch_ron, worst (slow)
        - 88.9 ohm
        - 94.5 ohm
      * - hold, fast_hot
        - 0.062 LSB
        - 0.083 LSB
      * - switch_stress, fast
        - 1.335 V
        - 1.332 V
      * - switch_junction, fast
        - 0.082 V
        - 0.082 V (0.0818 against 0.0821)
      * - dac_settling, worst (slow)
        - 6.21 ns
        - 6.19 ns
      * - driver_release_settling, worst (slow_cold)
        - 11.57 ns
        - 11.63 ns

   So sampler_margin, now at -80 dBc, is met at four corners and missed at fast_hot by 0.6 dB. There
   the top device's charge is still the largest piece, and the plate's lag at the edge adds to it
   (-0.42e-4, mostly at the input pin behind its 50 ohm source). A narrower top device needs more gate drive, and a larger boost
   capacitor pushes the capacitor top further ahead of the well (the switch_junction row). A smaller
   kick would trade the rest against the droop row. These sizes were not kept, because the switch
   was then scaled for the 3.5 um array (next note), which moved every corner below -80 dBc.

Switch at the 3.5 um unit
   The switch was first scaled with the array: every device that charges the top plates, the boost
   capacitor or the gate by 4.8 (the unit's area ratio), the midpoint capacitor and its kick with it,
   the gate resistor down by 4.8 to keep 1 ns, and the tie of capacitor 5 and the pass-gate stack by 2.
   On a scratch 3.5 um array the sampler then read -80.45 dBc at fast_hot (-74.94 at 1.6 um) and
   -77.38 dBc at fast, but the hold bench read 0.244 LSB at fast_hot against 0.1. The N top plate,
   back near avss after the return, leaked towards its tied midpoint at 0.063 LSB/ns (1.2 uA), twice
   the 1.6 um rate for its capacitance, and the hold bench's line through its two readings takes that
   slope back to the return. A narrower top device (XMS2) lowers both the leak and the kick, and the
   midpoint kick (XCMK) sets the trade between droop and third harmonic as before. Scratch runs of the
   sampler and the hold bench at fast_hot and fast, all with the other devices as above:

   .. list-table::
      :header-rows: 1

      * - XMS2 (um)
        - XCMK (fF)
        - THD fast_hot (dBc)
        - THD fast (dBc)
        - droop fast_hot (LSB)
      * - 115
        - 83
        - -80.45
        - -77.38
        - 0.244
      * - 115
        - 62
        - -81.18
        - -77.42
        - 0.349
      * - 115
        - 115
        - -74.67
        - -77.27
        - 0.101
      * - 86
        - 83
        - -83.20
        - -79.50
        - 0.197
      * - 72
        - 83
        - -83.68
        - -80.87
        - 0.165
      * - 58
        - 83
        - -83.77
        - -82.51
        - 0.129
      * - 58
        - 97
        - -81.42
        - -82.49
        - 0.097
      * - 58
        - 105
        - -80.37
        - -82.49
        - 0.081
      * - 48
        - 97
        - -81.67
        - -84.01
        - 0.079

   The switch keeps XMS2 at 48 um (2 times its 1.6 um width) and XCMK at 97 fF. The sampler then reads
   -81.61, -80.87, -80.74, -84.01 and -81.67 dBc at typical, slow, slow_cold, fast and fast_hot.
   These runs used a scratch 3.5 um array drawn by hand from the 1.6 um script, before the redraw
   with the mended weights.

Wider reset and kick inverters
   On the committed 3.5 um array switch_stress read 1.370 V at fast, as Vgd of the reset inverter's
   NMOS, whose output now drives the 29 um bottom-reset device. Widening that inverter to 6 um, the
   pass-gate hold device to 2 um and the kick inverter to 2 and 4 um brought it to 1.340 V, but the
   sampler then read -76.46 to -77.77 dBc at typical, slow, fast and fast_hot and -74.99 dBc at
   slow_cold (``signoff sim`` sampler on the tree of 03d9b27 with those widths), because the reset
   edge sets the midpoint lift. The inverters keep their 1.6 um widths, and switch_stress stays out
   of reach at 1.370 V.

Driver
------

Overshoot on the boost delay node
   The first driver, one a plate with 91 devices, read 1.85 V of device stress at fast. The worst node
   was the output of the long-channel inverter that delayed the boost, whose input edge coupled through
   the 1 um devices and pushed it about 0.5 V beyond either rail. That driver was replaced by one driver
   a capacitor pair of 30 MOS, which has no long-channel inverter in a signal path.

Plates swapped between live rails at the return
   A pair that was pulled down returns when lo falls. That change reached the plate switches at once,
   while the rail enables still waited on the XOR and its inverter, so for about 0.3 ns each plate was
   pulled toward the wrong reference and kicked the other pairs through the top plates. The direction
   now reaches the plate switches through an rppd RC of about 0.45 ns, longer than the 0.2 ns that the
   enables need to turn off and shorter than the break-before-make delay.

Long-channel stack device kicking its own node
   The first vcm request gate set the release delay with a 2 um long PMOS in a two-high stack. When its
   gate moved, its channel charge drove the floating stack node to -1.9 V. The stack is now two short
   devices, and the release delay comes from an RC on rel alone (50 kohm rppd and 60 fF cap_cmim).

Boost charge lost before the pass device opened
   With the bottom of the boost capacitor on the slow request node, the bottom rose while the pass
   device was still off, the charging PMOS clamped the top at avdd plus a threshold, and the boost came
   out weak. The pass device now opens as soon as the request rises, and the bottom follows the request
   through 20 kohm, so the gate is boosted about one plate-settling time after the short.

Pass gate left floating
   Pulling the pass gate to the capacitor bottom leaves it floating once bottom and request are equal,
   and the top node then pushed it 0.3 to 0.4 V above avdd, forward-biasing a junction. The pass gate is
   now pulled to vcm, and its pull-up sits in the boost well.

Weak boost on the small pairs at slow_cold
   With fixed-size pass and discharge devices, the gate of pair 0 reached only 1.02 V at slow_cold, its
   plates took 75 ns to return, and the first step read 32.7 ns. Those devices now scale with the
   weight and their load is counted in the boost capacitor. The gate reaches vcm + 0.68 to 0.75 avdd at
   slow_cold and the first step settles in 9.6 ns on the schematic array.

Bottom plates pushed beyond the rails when track rises
   The logic raises track on the same clock edge that returns the pairs. The sampling switch pulls the
   top plates to the new input about 0.3 ns later, at about 1.5 V/ns, while the bottom plates are still
   between the rails and the short, so plates at vrefp or avss are pushed up to 0.4 V beyond the rails
   at slow_cold. Closing the short and the unboosted vcm switches within 0.3 ns of the enables brings
   the stress at fast to 1.39 V and the forward bias to 0.14 V. A scratch run with the return half a
   clock before track gave 1.35 V and 0.15 V, and there the avdd pin itself overshoots to 1.325 V at
   fast. Both rows stay open (see the pending list).

Pair 5 slow to close at slow_cold
   At slow_cold the plates of pair 5 took 21.0 ns from the sampling edge to come within 15.6 mV of each
   other, against 19 ns. The release RC keeps the short and vcm gates off for the first 4.4 ns. The
   plates then close with a time constant of about 4.4 ns, because the boosted vcm gate reaches only
   1.21 V there, about 0.7 V above vcm, and the short and the vcm switches are barely above threshold.
   Scratch copies of the driver on the settle bench at slow_cold gave 18.0 ns with the release RC cut
   to 60% (1.19 ns of release delay left at fast), 16.1 ns with the short twice as wide, and 15.8 ns
   with the vcm switches 1.5 times as wide, their boost capacitor following its formula. The wider
   vcm switches also bring the first step at slow_cold from 14.95 to 9.17 ns and the plates from 15.2
   to 11.7 ns. At fast they leave the stress and the release delay as they were and raise the junction
   forward bias by 1 mV (0.146 V).

Held plates slow with bcs passives
   At ss, 1.08 V and -40 C with bcs passives the first step took 20.04 ns and the plates 18.6 ns,
   against 14.95 and 15.2 ns with the wcs passives of slow_cold. The boost capacitor is a cap_cmim and
   10% smaller at bcs, while its load is mostly gate capacitance that does not follow the cap corner, so
   every boosted gate sits 30 to 50 mV lower (1.145 V against 1.183 V on pair 0). With the vcm switches
   near threshold, the plates that they hold recover more slowly from the kick of the first step. The N
   plate of pair 5 is the last, and the top plates drift with it, which also drags the plates that step
   later. The release RC and the boost RC both get shorter with bcs resistors, and the driver delay,
   which holds the break-before-make time, moves by 0.03 ns, so none of them is the cause. A scratch run
   with the boost capacitor 1.25 times larger gave 13.2 and 15.1 ns, but 1.38 V of Vgd on a vcm switch
   at fast. With the vcm switches 1.5 times wider the same case gave 12.5 and 13.6 ns, and pair 5
   released in 16.1 ns.

Boost handed back to avdd at slow_cold
   The sampler read -56.86 dBc at slow_cold. Its small pairs were holding their plates at vcm with
   the vcm switches barely on. The gate of pair 4 sat at 1.108 V, only 0.61 V above vcm, so
   plates 3 and 4 were dragged by the wiring from plate 5 (22 and 25 fF), which follows the input
   while capacitor 5 is tied and steps back to vcm on release. At the return the capacitor bottom
   rises within a nanosecond, while the pass device only connects the gate to the capacitor top
   2 to 3 ns later, because at slow_cold its pull-down to vcm has little overdrive. Until then
   the gate sits near 0.75 V and the minimum-length charging PMOS conducts from the boosted top
   back into avdd. In a scratch deck of the nine drivers on their plate loads, the top of pair 4
   peaked at 1.52 V and settled at 1.236 V. The race was lost at every corner (the gate gave
   1.45 V at typical and 1.66 V at fast).

   In that deck a wider pull-down on the pass gate (10 um) gained only 25 mV, and a slower bottom
   (XRB at 40 to 100 kohm) lost more. The charging PMOS is now 3 um long, which keeps the top's
   charge. At 0.5 um it kept less than at 0.13 um, in line with the kit's halo implants. The boost capacitor is cut to 0.85 of the gate-load estimate, so
   the gate at fast stays below its old level (1.60 V against 1.66 V for pair 4 in the scratch
   deck), and it reaches 1.44 V at slow_cold. The well devices are at least 1.5 um (and 3 um),
   because with the longer charging device the top outran the well at the boost edge. The gate
   recharges within 20 ns of a move.

   The settle bench (signoff sim at the five corners) then gave the figures below. The earlier ones
   are from the sign-off run in CI on d870c9a, which had the same driver.

   .. list-table::
      :header-rows: 1

      * - Row
        - Before
        - After
      * - dac_settling, slow_cold
        - 14.95 ns
        - 5.16 ns
      * - driver_plate_settling, slow_cold
        - 15.24 ns
        - 9.98 ns
      * - driver_release_settling, slow_cold
        - 21.04 ns
        - 13.34 ns
      * - driver_delay, worst (slow)
        - 1.10 ns
        - 1.10 ns
      * - driver_release_delay, fast
        - 1.80 ns
        - 1.80 ns
      * - driver_stress, fast
        - 1.353 V
        - 1.353 V
      * - driver_junction, fast
        - 0.145 V
        - 0.168 V

   The stress is still the output switch of pair 5. The junction row is worse by 23 mV at fast.
   It is the source junction of pair 5's charging device 0.7 ns after pair 5 steps, where the
   well dips below avdd as the top falls, and it stays open. At fast_hot it went from 0.153 to
   0.146 V. The sampler (signoff sim at the five corners, earlier figures from the entry on the
   sampler at the converter's own rate) now reads:

   .. list-table::
      :header-rows: 1

      * - Corner
        - THD before (dBc)
        - THD after (dBc)
      * - typical
        - -77.99
        - -79.00
      * - slow
        - -76.70
        - -75.89
      * - slow_cold
        - -56.86
        - -81.30
      * - fast
        - -76.26
        - -75.74
      * - fast_hot
        - -70.04
        - -70.02

   So sampler_thd is met at every corner, by 0.02 dB at fast_hot, where the midpoint kick still sets
   it. The change costs 0.8 dB at slow and 0.5 dB at fast, and the -76 dBc margin is
   now missed at slow, fast and fast_hot. At slow the third harmonic is unchanged (-79.39 dBc) and
   the loss is in the other harmonics, which is not analysed yet.

Drivers at the 3.5 um unit
   With the 1.6 um drivers on a scratch 2.7 um array, the plates took 21.1 ns to settle at slow_cold
   against 16 ns. Every width scaled by the area ratio met that (10.0 ns) but gave 1.85 ns of driver
   delay, and keeping the gate drivers at their old widths still gave 1.60 ns. The rail enables turn
   on through a slow fall of go_n (XMGNN, 0.3 um by 0.5 um, for break before make), and that node
   now drives gates 2 to 3 times wider. On a scratch 3.5 um array, with the rail switches at 3.4 times
   their widths, the driver delay at slow read 1.48 ns with a 0.6 um XMGNN and 1.26 ns with 0.9 um.
   The short and vcm switches then scale in full (4.8 times), which brought the return at fast_hot
   from 8.9 to 6.9 ns. On the committed array the settle bench reads at most 10.8 ns for the first
   step, 14.2 ns for the plates (slow) and 1.35 ns of driver delay (slow), from ``signoff sim`` settle
   at each corner on the tree of 03d9b27. driver_stress at fast went from 1.353 to 1.372 V, still out
   of reach.

Conversion bench and what it rules out
   The conversion bench (a scratch deck, not kept) converted 13 DC levels over ±0.96 V with the decisions forced to the ideal MCS
   sequence and rebuilds each unquantized code from the residue at the last comparison. At typical it
   gives -5.80e-4 per V^2 (HD3 -76.8 dBc at full scale) and at fast_hot -6.34e-4 (-76.0 dBc). Most of
   that is pair 8's weight error (0.08 and 0.11 LSB), a step at mid-scale that a cubic fit over these
   levels reads as a third order. With it fitted out, the codes give -2.7e-4 (-83.5 dBc) and -2.0e-4
   (-86.1 dBc), the held sample -4.4e-4 and -7.5e-4, and the conversion itself +1.7e-4 and +5.8e-4.
   The sampler's share sits in the held value, before pair 5 moves. Scratch copies at 7 levels ruled
   out three candidates. The kick of the first strobe is 8.5 LSB at ±0.96 V while it lasts, but the
   codes with cmp_clk held low match within 0.001 LSB. Pair 5's release adds +1e-4 at typical and
   +6e-5 at fast_hot, the same with the comparator swapped for linear capacitors. Zero junction areas
   on XMS2 and XMT1 changed nothing. A run of two conversions at each level read the same residues as
   one conversion from the operating point within 0.02 LSB, so the bench needs no warm-up conversion.
   That run stopped with "timestep too small" at 375 ns at +0.96 V, on the node of the avdd board
   capacitor, with this deck's plain gear options.

Array
-----

Top-plate parasitic of the first layout
   The first layout put an avss Metal5 mesh in every gap and Metal4 shields under the row gaps. Its
   top-plate parasitic was 5.0% (116 fF a side), because the TopMetal1 stripes saw avss close below. The
   mesh and the shields were removed, only a Metal5 frame was kept, and the plates were made 3.2 um tall
   so that the row gaps shrank to 0.4 um. The parasitic is now 1.75% to 2.08% over the corners.

Edge columns short of coupling
   The extraction showed each unit of an outer column 0.020 fF short of its top-to-bottom coupling,
   because that share comes from the next stripe and a dummy has none. All outer columns carry bit 8, so
   this gave -0.13 LSB on bit 8. The outer stripes are widened by 0.45 um towards the dummies, and the
   residual is at most 0.035 LSB on any bit.

Wiring of the small bits
   The bottom-plate wiring of the small bits was 3 to 7 times their MIM capacitance, from 0.2 um lines
   at 0.25 um spacing in the centre columns and buses that ran to the array edge, and plates of bits 3
   and 1 took 17 ns to settle at typical. The lines now alternate between Metal3 and Metal2, bits 2 to 0
   and the vcm unit sit at the south end, and each bus spans only its own lines, so the wiring is at most
   1.5 times the MIM and the plates settle in 8.6 ns.

TopMetal1 width of the middle dummy column
   The middle dummy column's TopMetal1 was once 1.26 um wide, below the 1.64 um minimum of TM1.a. It is
   now 1.64 um.

Weights read far from the trip point
   The model took its bit weights from the full-scale array_weights run, where capacitor 8 steps alone
   and moves the top plates by about 0.49 V. The switches' junctions and the comparator's gates load
   the plates nonlinearly, so that reading also held part of the sampling nonlinearity, which the
   model already fits from the sampler, and capacitor 8 read 255.949 units at typical (model run at
   2969166). The trip_weights deck now steps capacitor k against capacitors k-1 to 0 and the dummy
   with every plate at vcm, one half at a time, so the plate moves by the difference only (66 uV for
   capacitor 8). The two dummies share the vcm port, so each phase also steps the other half's dummy
   alone, and that step gives the volts of a unit. We then build the weights from capacitor 0 up,
   each the sum of all below plus its own difference, and scale them to sum to 511. On the layout of
   2969166 this read capacitor 8 at -0.039 units and capacitors 3 and 4 at +0.032 and +0.029 (scratch
   run of the deck at typical on that commit's extraction), within 0.0001 units of the capacitance
   between each top plate and each bottom-plate net summed from the extracted netlist. What remained
   was therefore the wiring. The model takes its weights from this reading, and the parasitic and
   the gain still come from the full-scale run.

Row gaps coupled to the centre lines
   Summed from the extraction of 2969166, bits 5, 4 and 3 carried 0.068, 0.139 and 0.148 fF more
   wiring coupling than their share, and bit 0 0.037 fF less. The TopMetal1 stripe sees through each
   0.4 um row gap to the lines under its column. Under an outer column those lines carry the column's
   own bit, but the lines of bits 5, 4 and 3 run the whole length of the centre pair, under units of
   the other bits. Each row gap now has a Metal4 shield on the strap of the unit below it (the first
   row has one below it as well), so every unit takes one gap's coupling.

Stripe ends short of the end rows
   With the gaps shielded, a unit read on its own (its strap left off its line and named as a net of
   its own, in scratch layouts) had 0.338 fF of wiring coupling in the middle of a column, 0.021 fF
   less in the first row and 0.010 fF less in the last, where the stripe stops short of the plate
   because of the ring's TopMetal1 spacing. Rows 29 and 30 read up to 0.008 fF more, from the
   TopMetal2 trunk. Every outer column has one unit at each end, a sixteenth of its bit, but bit 0 and
   the vcm unit sat at the south end. The centre pair's end places now go to bit 4 and the vcm unit
   at the south end and to two bit 5 units at the north end, and bits 2 to 0 move up a row. The edge
   columns were still 0.001 fF a unit short, which cost bit 8 0.02 units at fast, so their stripes are
   widened by 0.48 um, with the middle dummy column 0.29 um further off and the ring's Vmim shifted
   by 0.13 um to keep the TopMetal1 spacing.

   The largest weight error is now 0.0098 units at typical, 0.0090 at slow and 0.0107 at fast, on
   capacitor 7 (``signoff sim`` weights at 45a395e), against 0.039 in the same reading before. The top-plate parasitic
   fell to 1.65% to 1.96% (``signoff run signoff/cdac.toml`` at c8470e6), and DRC, LVS and the strap
   fault stay clean and caught. The shields add bottom-plate capacitance, so at slow_cold the first
   DAC step now settles in 5.90 ns (5.62 ns before) and the plates in 10.78 ns (9.88 ns), against 20
   and 16 ns (signoff sim settle at b15d1a8 and at 2969166). dac_mismatch at typical now reads a worst
   of 0.1165 LSB rms over seeds 1 to 10 (0.089 before) and a unit sigma of 0.591% over 30 seeds
   (0.548%), from signoff sim at b15d1a8. The extraction lists the units in another order, so each
   seed draws its mismatch onto other units, while the shared wiring errors have become smaller.

Geometry from the unit side
   The array is to be redrawn with a larger unit, so layout/cdac.py now derives the pitch, the plates,
   the stripes, the straps and the tie rows from UNIT_SIDE. Every gap around a unit keeps its width,
   so the coupling across it per um stays, and the edge widening and the shields need no change. A
   redraw is then UNIT_SIDE in layout/cdac.py, UNIT_SIDE_UM in spice/gen_cdac.py and the lone unit of
   array_weights (dac_mismatch has none). A scratch redraw at 2.6 um (not committed) passed DRC, LVS,
   the strap fault and top_plate_parasitic (0.81% to 0.98%) in ``signoff run signoff/cdac.toml``, and
   read a largest weight error of 0.0054 units at typical, 0.0049 at slow and 0.0059 at fast, on
   capacitor 8 (``signoff sim`` weights on the scratch tree of 45a395e).

MIM space at the stripe ends
   The first redraw at 3.5 um failed DRC with 64 MIM.e errors (TopMetal1 within 0.6 um of a MIM),
   one at each end of every active stripe. The stripe end was set by the ring's TopMetal1 space
   alone, which at 1.6 and 2.6 um also kept the end rows' MIM clear, but with a 1.75 um MIM half
   side it left 0.52 um. A stripe now ends at the nearer of the two limits. The array then passed
   ``signoff run signoff/cdac.toml`` (DRC, LVS, the strap fault and top_plate_parasitic) and read
   a largest weight error of 0.0058 units at typical, 0.0053 at slow and 0.0064 at fast
   (``signoff sim`` weights on the tree of 521190e).

Model
-----

Top-plate parasitic from the array alone
   The first array run stepped the bottom plates of the extracted array with nothing else on the top
   plates, and gave 9.7 units of parasitic a side (scratch run at typical). The converter's top plates
   also carry the sampling switches and the comparator's input pair, and the array run with both on
   them gives 18.8 units. At 9.7 units the model's code scale would be 1.7% short of the
   transistors', about 8 codes at full scale (computed from the two runs). The array_weights deck now holds the switches in hold
   and the comparator in reset on the top plates for the nominal weights, and runs the array alone only
   for the mismatch seeds, where each seed is taken against the same array without mismatch.

Weights read with the common mode climbing
   On the clean start the model read the ramp's end codes 2 codes inside the transistors' at four
   corners (1006 against 1008 at +1.0 V at typical). The array_weights deck stepped the P and N bottom
   plates of each capacitor the same way, so both top plates climbed to about 1.46 V, where the
   switches' junctions and the comparator's input pair load them otherwise than in a conversion, and
   the parasitic read 18.8 units at typical. Read with the plates parting about vcm it read 20.2 units,
   enough to close the gap. Parting them outward still left the lower plate near avss for the later,
   small steps, and at fast_hot the T switch leaks about 0.17 uA there (from the step errors), which
   read capacitor 0 as 0.23 units. The deck now lifts the plates to a full-scale sample (about vcm ± 0.45 V, capacitor 5
   holding no charge) and steps every capacitor towards vcm, largest first, as a conversion does. The
   smallest steps then come near vcm, and the sum of the steps takes in the plates' load over exactly
   the voltages that set the converter's gain at full scale. model_agreement now reads 1 LSB at four
   corners and 0 at fast_hot (CI run of ef1886a). Where a code differs, the input lies within 0.1 LSB
   of a transition: the rebuilt unquantized codes of model and transistors on the ramp differ by at
   most 0.07 LSB at typical, slow and slow_cold, 0.14 at fast and 0.24 at fast_hot (scratch reruns of
   the model on the ramp runs of 346913c).

Sampler pairs held at vcm
   With the instants and weights mended, the model at fast_hot still read about 0.5 mV more third
   order in the held samples than the converter (a scratch fit of the tone record at fast_hot). The
   sampler deck held every pair at vcm for the whole run, after one warm-up move, whereas in a conversion
   every pair moves after the first decision and returns as track rises. With the pairs moved and
   returned every period in the direction of that sample's first decision, the sampler's THD at
   fast_hot went from -71.3 to -74.9 dBc, against -76.7 dBc for the converter's own held samples, and
   the fitted third order from -1.06e-3 to -0.70e-3 per V^2. Slow went from -79.5 to -82.4 dBc and
   slow_cold from -81.9 to -79.2 dBc, and typical and fast moved by less than 0.3 dB (CI runs of
   9e91a7d and ef1886a). The deck now moves the pairs so.

Sample count read from a probe voltage
   The sampler deck read its sample count back from a voltage source as 20.99999, and
   ``vector(samples)`` then held 20 samples instead of 21, so the model's first sampler run refused its
   record. The count is now rounded before use.

Comparator offset runs
   Each trip search of comparator_offset costs about 35 s of CPU with 16 strobes, so 40 seeds would
   take the model bench far past its 10 minutes. The model runs three seeds on the kit's mismatch
   sections at the corner and draws each of its 40 seeds' offsets from their spread with a fixed seed.

CI past 45 minutes with the model
   The first CI run with the model and the ramp's agreement took over 50 minutes. The sign-off starts
   benches in the order of the specification's rows, so the 21-minute power run started only after the
   ramp, model, sampler, settle and noise runs of every corner had been started, 17.5 minutes in, and
   the planted array fault ran the model bench again at every corner after the main run. The ramp and
   the model bench also made the same array, sampler, settle and hold runs at each corner. The block runs
   now go eight at a time in the model bench and two at a time alongside the ramp's transistor run, and a run whose deck and included
   files (comment lines aside) match one already made in the build tree is taken from it, so each is made
   once a corner. That cache was later removed, since a run taken from another bench is not that
   bench's own simulation, and each command now makes its own block runs.

CI past 45 minutes at the 3.5 um unit
   With the 3.5 um array, `.ci/run` took 3,209 s after installation on a clean clone of 37324b7
   (2,336 s for the converter's rows and 818 s for the planted faults), against 2,619 s at the last
   landing. The machine is CPU-bound: summing the logged runs gives roughly 18,000 s of CPU over the
   8 cores. The larger switches and drivers made the transients slower (the fast_hot tone 1,012 s of
   CPU against 883 s, the model bench's block runs 501 to 610 s a corner against 391 to 492 s, and
   each dac_mismatch seed about 100 s of wall time in CI against about 87 s of CPU before), and the trip-point weights add one short run to every model command and
   three weights runs. The sampler deck alone is made 20 times (its own bench, the model, the ramp's
   model and the fault's model, at five corners). Nothing has been cut yet, so CI stays over 45
   minutes.

Stretch SFDR at the 1.6 um unit
   The model's worst SFDR over 40 seeds reads 68.8 to 70.4 dBc over the corners at the 1.6 um unit,
   against 72 dBc on the stretch row (CI run of ef1886a). Three terms add near Nyquist: the sampler's
   fitted third order, the wiring's systematic weight errors and the kit's random mismatch, whose
   seeds fit to a unit sigma of 0.575% to 0.583%. The sampler's third harmonic adds in phase with the
   mismatch spur. With the weights made nominal, we picked the unit as the smallest square, in 0.1 um
   steps, that reads at least 73 dBc at every corner with the sampler's second and third order scaled
   together to an HD3 of exactly -80 dBc. ``make unit_capacitor RECORDED_SIDE=1.6`` converts the model
   bench's tone over the same 40 seeds, with each seed's weight errors scaled by 1.6 um over the side and every other
   parameter as measured at the corner, including kT/C and the parasitic in units. The records came
   from scratch runs of ``signoff sim`` model at each corner on commit 2969166, whose figures equal
   those of the CI run.

   .. list-table:: Worst SFDR (dBc) over 40 seeds, sampler HD3 at -80 dBc
      :header-rows: 1

      * - Side (um)
        - fast_hot
        - fast
        - typical
        - slow
        - slow_cold
      * - 1.6
        - 70.40
        - 71.76
        - 71.03
        - 70.63
        - 71.31
      * - 2.0
        - 71.53
        - 72.98
        - 72.56
        - 71.39
        - 72.49
      * - 2.4
        - 72.78
        - 73.82
        - 73.71
        - 71.93
        - 73.36
      * - 2.7
        - 73.04
        - 73.89
        - 74.13
        - 72.26
        - 73.94
      * - 3.0
        - 73.45
        - 74.46
        - 74.20
        - 72.54
        - 74.68
      * - 3.3
        - 73.61
        - 74.59
        - 74.39
        - 72.88
        - 74.88
      * - 3.5
        - 73.83
        - 75.18
        - 74.95
        - 73.04
        - 74.97
      * - 4.0
        - 74.01
        - 75.52
        - 75.23
        - 73.77
        - 75.22

   The unit is 3.5 um, set by slow, where the scaled sampler is 2.5 dB worse than its fitted -82.5 dBc.
   Every side from 3.5 to 4.5 um meets 73 dBc. The worst SNDR at 3.5 um is 60.69 dB (fast_hot), with
   kT/C still that of the 1.6 um array. With the sampler as fitted today, 3.5 um gives 71.29 dBc at
   fast_hot (HD3 -75.0 dBc) and 73.80 to 74.91 dBc elsewhere, and no practical side reaches 73 dBc
   there (72.6 dBc at 12 um), so the sampler must be held at -80 dBc. If the corners whose sampler is
   already below -80 dBc keep their fitted terms, 2.7 um is enough (fast_hot 73.04, slow 73.14 dBc).
   Note that the seeds lie about 8% under the kit's 0.625%. Scaled up to it at each corner, the errors
   would need 3.8 um (a scratch run of the same functions). We kept 3.5 um, since the model's own
   mismatch runs, and with them sfdr_stretch in CI, draw from the kit's mismatch sections and not
   from the 1% rule. The array is now drawn with the 3.5 um unit (see "MIM space at the stripe ends"
   under Array). In CI on a clean clone of 37324b7 the model reads 74.05 dBc at slow and 74.39 to
   74.94 dBc elsewhere, and the power is 83.5 uW at typical.

   Power was estimated, not simulated. Scaling the avdd part (25.1 uW, switches, comparator and driver
   boosts) and the vrefp part (2.9 uW) of the 69.09 uW at typical (CI run of ef1886a) by the area
   ratio of 4.79 gives about 175 uW at 3.5 um, under the 250 uW limit. The comparator's share of avdd
   does not grow with the array, so this is high. The same estimate gives 121 uW at 2.7 um and 199 uW
   at 3.8 um.

Logic and flow
--------------

Platform Liberty older than the kit's
   The ORFS platform's own copy of the standard-cell Liberty is an older revision than the kit's, with
   other footprint names and pin capacitances. flow/config.mk names the kit's files for all three
   corners.

Worst slack by corner
   This OpenROAD has no per-corner ``report_worst_slack``, and the flow's final report prints only the
   setup worst. flow/run.py reads both slacks from the report_checks sections, where each path names
   its corner.

Routing tracks off the cell grid
   With the 0.48 um and 0.42 um pitches and zero offsets the tracks land on the cell grid only if the
   core's corner does, so the floorplan puts the core at (17.76, 18.90). Detailed routing is then clean
   after four iterations.

Port delays lost when the SDC is read again
   Reading the SDC again after the clock tree recreates ``clk``, which drops the port delays set
   before. Only the delays referred to the registers' mean clock arrival remain, which is what we
   want once the tree exists.

cmp_clk ahead of the registers
   The clock gate sits near the root of the tree, so cmp_clk arrives about 0.28 ns before the
   registers' mean clock. The dec budget counts from the registers' clock, so it is pessimistic by that
   much, and the DAC's settling window before the next strobe is about 0.3 ns shorter than counted.

Flow under a parallel make
   A CI run with pytest and the sign-off under ``make -j2`` lost the flow rows: the job flags reached
   the flow's own make through MAKEFLAGS, and the stock flow stopped with no rule for
   ``2_1_floorplan.sdc``. flow/run.py now clears the make variables before it starts the flow, and CI
   runs pytest and the sign-off one after the other again.

Crossings
---------

Each block's shortest bench ran once outside CI at three crossings that the specification's ranges
allow: ss at 1.08 V and -40 C with the fast (bcs) passives, ff at 1.08 V and 125 C with the slow (wcs)
passives, and slow_cold with the bench's common mode (input and vcm) at 0.48 V. The runs used a scratch
copy of the sign-off configuration with these three corners added, as
``signoff sim CONFIG BENCH --corner CORNER``. Figures are schematic transistors with the extracted
array where the bench holds the array.

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Figure
     - ss, bcs, -40 C
     - ff, wcs, 125 C
     - slow_cold, 0.48 V
   * - comparator, comparator_delay
     - delay_ns (at most 15)
     - 10.95
     - 5.76
     - 11.69
   * - dac_driver, settle
     - time_ns (dac_settling, at most 20)
     - 20.04
     - 4.44
     - 8.55
   * - dac_driver, settle
     - plate_settle_ns (at most 16)
     - 18.59
     - 8.52
     - 11.40
   * - dac_driver, settle
     - release_settle_ns (at most 19)
     - 22.95
     - 6.41
     - 15.76
   * - dac_driver, settle
     - junction_v (at most 0)
     - 0.222
     - 0.136
     - 0.218
   * - cdac, cdac_parasitic
     - parasitic_pct (at most 2.5)
     - 2.08
     - 1.75
     - not run
   * - bootstrap_switch, switch
     - ron_ohm (switch_ron, at most 100)
     - 85.5
     - 75.0
     - 78.6
   * - bootstrap_switch, switch
     - junction_v (at most 0)
     - 0.157
     - 0.102
     - 0.156

At ss with bcs passives the first DAC step took 20.04 ns against the 20 ns of dac_settling, and the
plates 18.6 ns against 16 ns, where slow_cold gave 14.95 and 15.2 ns. The boost capacitor of each
driver is a cap_cmim, 10% smaller at bcs, while its load is mostly gate capacitance, so every boosted
vcm gate sat 30 to 50 mV lower and the held plates recovered slowly from the first step. A scratch
run with the midpoint tie of the switch three times wider gave the same 20.07 ns, so the switch's
midpoint is not the cause. With the wider vcm switches and the long charging device of the drivers
(see Driver), the same crossing gives 4.89 ns for the first step, 8.98 ns for the plates and 10.78 ns
for the release of pair 5 (``signoff sim`` of the settle bench on a copy of the configuration with
the ss_bcs corner, run on this tree). The table above keeps the figures of the earlier drivers. The release settling of pair 5 misses its 19 ns there as it
does at slow_cold, and the driver and switch junction rows miss at every crossing as at the locked
corners. Nothing else failed at the crossings. The settle and switch figures were run with the
blocks as they now stand; the comparator and array figures were run before the switch was last
changed, and neither bench holds the switch.

