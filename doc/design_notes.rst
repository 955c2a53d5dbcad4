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
   than 13 minutes of CPU without finishing. A 150 ns run showed why: the synthesised logic alone is
   about 1,900 transistors of the kit's PSP model, and device evaluation takes about 80% of the
   transient time, so every extra timepoint is expensive. The ramp now lets the step grow to 2 ns
   between events.

Operating point of the whole converter
   The operating point of the whole converter does not converge directly. ngspice gets there by source
   stepping after gmin stepping fails, which takes about 90 s of CPU at typical.

Settle bench step
   The settle bench first ran with a 20 ps maximum step and took about 10 minutes at typical, against a
   budget of 1 minute. A 0.1 ns maximum step is enough to place the 0.5 LSB crossing, because the
   bench interpolates between points.
