noughtdriftsar: 10-bit 2 MS/s differential SAR ADC
==================================================

noughtdriftsar is a fully differential 10-bit successive-approximation ADC on IHP SG13G2, built with
sg13_lv devices only. It converts at 2 MS/s from a 26 MHz clock, 13 cycles a conversion, and was
designed for the phase-current channels of a motor-drive chip. It runs from one 1.2 V supply (1.08 to
1.32 V, on separate analog and logic pins) over -40 to 125 C. The SoC supplies a 1.0 V reference and a
0.5 V common mode, so the full scale is 2.0 Vpp differential. One LSB of the DAC is 1.953 mV, and one
code at the input is about 2.07 mV (see Transfer).

The input is sampled onto the top plates of two binary cap_cmim arrays (511 units and a dummy a side,
9.7 pF) through bootstrapped switches. The arrays use merged-capacitor switching. Every bottom plate
starts at vcm, the first decision needs no DAC step, and after each decision the two bottom plates of
one capacitor move in opposite directions, one to vrefp and the other to avss. The comparator's input
common mode therefore stays at that of the input. Capacitor 5 holds no input charge, which leaves the
DAC about 32 units of range beyond the input on each side for the top-plate parasitic and the
comparator's untrimmed offset. A double-tail dynamic comparator decides, and synchronous logic of the
kit's standard cells runs the conversion.

Block diagram
-------------

::

    vinp ──[bootstrap_switch]── topp ──┬────────────────┐
                                       │ cdac, P half   ├──[comparator]── dec ──┐
    vinn ──[bootstrap_switch]── topn ──┼────────────────┘        ▲ cmp_clk      │
               ▲ track                 │ cdac, N half            │              ▼
               │                 bottom plates, 2 x 9     ┌──────┴──────────────────┐
               │                       ▲                  │ sar_logic (std cells)   │◄── clk, rst_n
               │               [dac_driver] x 9 ◄─────────┤ hi[8:0], lo[8:0]        │──► dout[9:0], dvalid
               └───────────────────────┼──────────────────┤ track                   │
             vrefp, vcm, avdd, dvdd [decap]               └─────────────────────────┘

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - bootstrap_switch
     - Bootstrapped NMOS T switch (two series devices, midpoint tied to vcm in hold), 5.7 pF boost
       capacitor, and the tie that shorts capacitor 5 while tracking
   * - cdac
     - Both halves, 256 to 1 units and a dummy, 3.5 um x 3.5 um cap_cmim units in partial common
       centroid with a shielded top plate, drawn and extracted
   * - dac_driver
     - One three-level driver for each capacitor pair (30 MOS), vcm pass gates boosted to about
       vcm + 0.85 avdd, and the pair's plates shorted before they return to vcm
   * - comparator
     - Double-tail: integrating preamplifier, precharged latch and an SR latch that holds dec
   * - decap
     - Damped MOS decoupling: 30 pF on vrefp and on vcm, 20 pF on avdd, 150 pF on dvdd
   * - sar_logic
     - State counter, decision registers, driver controls and output register, synthesised to the
       kit's cells

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - analog in
     - Differential input, 2.0 Vpp full scale, common mode equal to vcm within 20 mV
   * - vrefp
     - analog in
     - 1.0 V reference
   * - vcm
     - analog in
     - 0.5 V common mode
   * - avdd, avss
     - supply
     - Analog supply and ground; avss is also the low reference
   * - dvdd, dvss
     - supply
     - Logic supply and ground, at the same voltage as avdd
   * - clk
     - in
     - 26 MHz clock, 50% duty
   * - rst_n
     - in
     - Asynchronous reset, active low, released synchronously inside
   * - dout[9:0]
     - out
     - Offset-binary code, 512 at zero differential input
   * - dvalid
     - out
     - High for one clock cycle when dout is updated, once a conversion

Conversion timing
-----------------

A conversion is 13 cycles of 38.46 ns (500 ns). The logic counts states 0 to 12 on the rising clock
edge and acts on both edges.

.. list-table::
   :header-rows: 1

   * - State
     - Rising edge
     - Falling edge
   * - 12
     - dout and dvalid updated
     - track rises, every pair is shorted and returns to vcm, pair 5 is released
   * - 0
     -
     -
   * - 1
     -
     - track falls: the sampling instant, after 76.9 ns of tracking
   * - 2 to 11
     - cmp_clk rises: decisions 9 down to 0
     - the decision is registered; after decisions 9 to 1 the pair of capacitor 8 down to 0 switches

The code of a conversion appears on dout at the rising edge that starts the next state 12, 10.5
cycles (404 ns) after its sampling instant, with dvalid high for that cycle.

::

    state      12 |  0  |  1  |  2  |  3  | ... | 10  | 11  | 12  |  0
    clk       ‾‾\_|‾‾\__|‾‾\__|‾‾\__|‾‾\__| ... |‾‾\__|‾‾\__|‾‾\__|‾‾\__
    track     __/‾|‾‾‾‾‾|‾‾\__|_____|_____| ... |_____|_____|___/‾|‾‾‾‾‾
    cmp_clk   ____|_____|_____|‾‾\__|‾‾\__| ... |‾‾\__|‾‾\__|_____|_____
    decision                  |  9  |  8  | ... |  1  |  0  |
    pair moves                |   8 |   7 | ... |   0 |     |  vcm
    dvalid    ____|_____|_____|_____|_____| ... |_____|_____|‾‾‾‾‾|_____

A decision of 1 (topp above topn) takes the P plate of the current capacitor to avss and its N plate
to vrefp. If the comparator has not resolved by the falling edge, its SR latch still holds the
previous decision. The residue is then below the comparator's resolution, so either value ends within
one LSB.

During reset track is low, so every boost capacitor charges, the drivers hold vcm, dout is zero and
cmp_clk stays low once the clock has been low. A strobe already high when rst_n falls completes its
high phase. The release starts state 12, so the first conversion has its full track. Its code is
discarded because the vcm boosts may have drooped during a long reset, and dvalid first rises at the
end of the second conversion.

Transfer
--------

Capacitor 5 holds no input charge, so the input reaches the top plates scaled by (C_t - 32)/C_t while
every DAC step is scaled by 1/C_t, where C_t is the 512 units of a side plus its top-plate parasitic.
±1.0 V therefore spans about 960 codes with an ideal array (32 to 992), and a little more with the
parasitic, which shrinks the DAC steps more than the input. The 3.5 um array's parasitic is only about
7 units, so ±1.0 V spans about 967 codes (28 to 995 at typical). The codes left beyond ±1.0 V are the
over-range that the comparator's untrimmed offset and the parasitic use. A full-scale tone is about
0.5 dB below one that spans all 1024 codes (0.56 dB with an ideal array), and the model's SNDR and
SFDR carry that loss.

The ramp bench gives the transfer at each corner:

.. include:: transfer.rst

Two LSBs appear in this datasheet. The DAC's LSB is 1.953 mV (2.0 V over 1024), and it is the unit of
comparator_noise, the comparator offset, the hold droop, the capacitor weights and the dac_mismatch
rows. Code errors (converts, model_agreement, the tone's code differences, DNL and INL) are in output
codes, one code being the input LSB of the table above. The tone's unquantized codes are on the same
scale, with the residue at the last strobe counted in steps of capacitor 0.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - avdd, dvdd
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - vrefp
     - 1.0 V, from the board through 2 ohm, 100 nF and a 1 nH bond wire
   * - vcm
     - 0.5 V, the same way
   * - Input
     - 2.0 Vpp differential full scale, common mode vcm within 20 mV, through 50 ohm
   * - clk
     - 26 MHz, 50% duty, 0.3 ns edges
   * - Digital output load
     - 10 fF

The benches feed every supply and reference this way and check all five locked corners: typical (tt,
1.2 V, 27 C), slow (ss, 1.08 V, 125 C), slow_cold (ss, 1.08 V, -40 C), fast (ff, 1.32 V, -40 C) and
fast_hot (ff, 1.08 V, 125 C), with slow passives at the slow corners and fast ones at the fast corners.

Results
-------

.. include:: results.rst

How each figure is made:

- converts, converts_typical and model_agreement come from the ramp bench: the whole converter as
  transistors with its logic in co-simulation, from reset, six codes after the discarded first one
  on a differential ramp from -1.0 to +1.0 V, with the extracted array. The same command then runs
  the model with its noise terms off over the same sampled inputs and prints the largest code
  difference. The ramp and power decks start from ``uic`` with the rails' board and pin nodes at
  their levels and carry no large gmin or rshunt, which would drain the top plates through the
  array's internal nodes. The ramp holds the top plates' common mode from the sixth strobe to the
  last of each conversion to 0.05 LSB (project row top_plate_drift, at most 0.005 LSB in this run).
- sndr, sfdr, dnl and inl come from the model (below), worst of 40 mismatch seeds. SNDR and SFDR use
  a coherent 2.0 Vpp tone at 995.1 kHz (bin 1019 of 2048 at 2 MS/s), and DNL and INL the histogram
  of a slow ramp 5% past both ends of the code range.
- sampler_thd, dac_settling and comparator_noise are transistor benches of the blocks, the first two
  on the extracted array. The sampler takes 16 samples of an 875 kHz full-scale tone at the
  converter's own 500 ns period, with track from the kit's buffer, and reads each held value at the
  first strobe. The comparator noise is an estimate from .noise, since ngspice has no
  periodic noise analysis.
- power is the whole converter with its logic as transistors at typical, pin currents after the bond
  wires over whole conversions.
- logic_bench, logic_reset and the flow rows come from Icarus and OpenROAD and have no corner of
  their own.

Known limitations
-----------------

On the near-Nyquist tone (875 kHz at 0.98 of full scale, 16 conversions) the whole converter's held
samples read -81.0 dBc of THD at typical and -81.3 dBc at fast_hot, and its unquantized codes -79.5
and -80.0 dBc (transistors, extracted array, the sign-off run in CI of 37324b7). The model follows the transistors there within
0.003 LSB rms at typical and 0.017 LSB rms at fast_hot, so its SNDR and SFDR rows carry the same
terms.

These project rows are not met in the same run (transistors, extracted array where the bench holds
it), and are open on the sign-off's pending list. At 1.32 V and -40 C (fast), one device of the
sampling switch sees 1.370 V and one of the drivers 1.372 V between its terminals, against 1.32 V,
and a junction in each is forward-biased by up to 0.08 V (switch) and 0.17 V (driver). The avdd pin
itself rings to 1.325 V through its bond wire at the start of each track phase. Three attempts each
are recorded in signoff/attempts.

These figures hold only for the runs that made them. The switch figures come from a block run that
samples an input of 0.5 V, held one clock, and 1.0 V, held 10 ns, and never holds a sample near avss.
The driver figures come from one conversion at 0.9 of full scale with one fixed set of decisions. A
whole conversion at fast with a full-scale input exceeds them: the switch's pass-gate pull-down stack
and the comparator's output latch then go beyond 1.32 V, and junctions are forward-biased further
(Design review). The figures are therefore no bound on device voltage, and no row covers the
comparator.

Model
-----

The model (model/converter.py) converts each sample through the mechanisms below, with parameters
that the model bench measures at the same corner in the same sign-off run.

.. list-table::
   :header-rows: 1

   * - Mechanism
     - Parameter
     - Block run
   * - Bit weights
     - bit_weights_units
     - trip_weights: the extracted array, loaded by the switches and the comparator, each capacitor
       stepped against the smaller ones and the dummy with the top plates at vcm
   * - Top-plate parasitic
     - parasitic_units
     - array_weights: the same array and loads, lifted to a full-scale sample and stepped towards
       vcm one capacitor at a time, as a conversion steps it
   * - Capacitor mismatch
     - a weight error for each of 40 seeds
     - array_weights on the kit's mismatch sections, one seed a run, against the same array without
       mismatch
   * - Range margin of capacitor 5
     - margin_capacitor
     - (from the weights)
   * - Sampling nonlinearity
     - gain, offset_v, second_order_per_v, third_order_per_v2, aperture_s
     - sampler: 16 held samples of an 875 kHz full-scale tone at the converter's 500 ns period, with
       the pairs moving after each sample as in a conversion, least-squares fit against the track edge
   * - kT/C
     - ktc_noise_v
     - unit capacitance from array_weights, at the corner's temperature
   * - Comparator noise
     - comparator_noise_v
     - comparator_noise (.noise estimate)
   * - Comparator offset
     - comparator_offset_v, one draw a seed
     - comparator_offset on the kit's mismatch sections, three seeds
   * - Settling residue
     - settling_tau_s, settling_window_s
     - settle: single-pole fit to the first step's settling time
   * - Hold droop
     - droop_per_s
     - hold: a full-scale sample held through a conversion with the drivers stepping

Power
-----

The power bench runs the whole converter with its logic as transistors at typical and 2 MS/s, from
reset, and integrates each pin's current after its bond wire over conversions 2 to 4. Figures are from
the same run as the results.

.. list-table::
   :header-rows: 1

   * - Supply
     - Power at typical (uW)
   * - avdd (switches, comparator, driver boosts)
     - 32.0
   * - dvdd (logic, and the gate leakage of the 150 pF decap)
     - 41.5
   * - vrefp (reference charge)
     - 9.8
   * - vcm
     - 0.09
   * - total
     - 83.5

Plots
-----

The plots are written by ``make plots`` (doc/plots.py) from the same sign-off run as the results.

.. figure:: model_spectrum.png

   Model spectrum of the worst seed at the worst corner.

.. figure:: model_linearity.png

   DNL and INL of the seed with the largest DNL.

.. figure:: settle_step.png

   First switched DAC step at slow_cold, top-plate error against its final value.

.. figure:: cdac_layout.png

   The array as drawn.
