Design review
=============

The plan was reviewed before design work by reading and hand calculation, and again after the first
whole converter ran. Each row below is a failing case that held for the plan, with what we changed and
the run or test that shows it. Rows marked "open" are on the sign-off's pending list. A third round,
after every locked row had a figure, ran the converter near Nyquist, a fourth checked the solver
options of the whole-converter decks, and a fifth the redraw with a 3.5 um unit. Each has its own
table below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At slow_cold a transmission gate passing 0.5 V has Vgs 0.58 V and Vsg 0.50 V, so the vcm switches
       cannot return the first step's charge in time
     - serious
     - The vcm NMOS of every driver has its gate bootstrapped about avdd above vcm
     - settle bench at slow_cold, ramp at every corner
   * - With top-plate sampling the DAC reach is the input range times Ct/(Ct + Cp), and the untrimmed offset
       shifts it further, so a 2.0 Vpp tone clips
     - serious
     - Capacitor 5 holds no input charge (its plates are tied while tracking), which leaves about 32 units of
       margin on each side
     - ramp over the whole ±1.0 V at every corner, with its end codes printed
   * - Off-switch leakage is worst at ff and 125 C, which no corner covered
     - serious
     - The fast_hot corner (ff, 1.08 V, 125 C) is locked
     - sampler and ramp at fast_hot, and the model's droop term from the hold run at every corner
   * - At 0.45 V input common mode and slow_cold a subthreshold preamplifier slows about eight times
     - serious
     - Common-mode tolerance narrowed to ±20 mV, and the comparator is sized at 0.48 V
     - project row comparator_delay at slow_cold
   * - The model's mismatch runs would load sections without mismatch and pass on an ideal array
     - serious
     - The model's array and comparator runs load the kit's mismatch sections with a seed per run
     - pytest of the parameter runs: unit sigma within 20% of the kit's, comparator offset spread above
       zero; the model bench prints both at every corner
   * - avdd and dvdd ring through their bond wires when the logic clocks
     - serious
     - Damped on-chip decoupling on avdd and dvdd in the decap block
     - ramp and power benches, which run through the bond-wire environment
   * - The sampler read at the last decision counts a hold that no conversion has
     - moderate
     - Each held value is read at the first comparison instant
     - sampler bench
   * - Power read at the ideal sources misses the board capacitor's charge
     - moderate
     - Pin currents are read after the bond wires over whole conversions from the second one on
     - power bench
   * - At 1.32 V the boosted gate is about 2.14 V above avss, and the switch's on-resistance moves with the
       input
     - moderate
     - The stress rule is Vgs, Vgd and Vds within 1.32 V with junctions reverse-biased, and THD judges
       flatness
     - project row switch_stress at fast, sampler_thd at every corner
   * - The switch_stress run never holds a sample near avss; a whole conversion at fast with a
       full-scale input takes the pass-gate stack and comparator latch past 1.32 V
     - moderate
     - Documents narrow the figures to their runs
     - datasheet, README, signoff/pending
   * - Reset and power-up give a bad first code, a vrefp-to-avss short when hi and lo are both high, and
       dropped repeated codes
     - moderate
     - Track is low in reset, drivers hold vcm, the comparator clock is gated, the first conversion is
       discarded, hi with lo decodes to vcm, and dvalid pulses every conversion
     - project row first_code_after_reset, ramp from reset
   * - CI would take about 40 minutes
     - moderate
     - A CPU budget for each bench. The whole-converter ramp carries its logic in co-simulation and takes
       about 8 minutes of CPU a corner
     - CPU times and CI time in the README
   * - The device that ties capacitor 5 leaks into the top plate during conversion with a sign set by
       decision 6, about 0.77 LSB at fast_hot for 15 nA
     - serious
     - The tie is two devices in series whose midpoint is held at vcm while not tracking. At fast_hot
       the leakage into a top plate 0.1 V above vcm is 62.9 pA with plate 5 at avss and 63.0 pA at
       vrefp, so the part set by decision 6 is 0.15 pA
     - project row tie_leak at fast_hot. The model takes its droop from the hold run, which holds the
       tie, and has no term by decision
   * - At fast a vcm gate boosted to vcm + avdd reaches Vgs of 1.47 to 1.51 V in the dip of the first
       step, and 1.82 V to a plate returning from avss
     - serious
     - One driver per pair, boost near vcm + 0.85 avdd, and the pair's plates shorted before they close
       onto vcm
     - project rows driver_stress and driver_junction at fast over a whole conversion (open, see the
       pending list)
   * - Drivers of 40 devices put the converter over its simulation budget
     - serious
     - One driver per pair of 30 MOS, and the logic in co-simulation, so the ramp holds 461 MOS
     - ramp CPU time at typical and slow_cold in the README
   * - The bench budgets leave out what the benches simulate
     - serious
     - Sampler at about 100 ns a sample, the bootstrap fault aimed at the short switch bench, ramp and
       agreement in one command bench
     - CI time in the README
   * - A fixed-seed row on the worst weight error fails for good on a correct array
     - serious
     - The row reads the rms code error that each seed's weights give over a full-scale sine, and the
       unit sigma fitted to the weights
     - project rows dac_mismatch and dac_unit_sigma
   * - Hold leakage at fast_hot through the cross-coupled dummy, 3.3 mV in 19 ns
     - serious
     - A T switch whose midpoint is tied to vcm in hold, and no dummy
     - project row hold at fast_hot, ramp at fast_hot
   * - The first sampling switch measured 37.8 kohm at slow_cold and compressed its samples at slow
     - serious
     - The classic bootstrapped switch
     - project row switch_ron at every corner, sampler_thd
   * - The charging PMOS of the classic switch is forward-biased for inputs near 0 V at fast
     - moderate
     - Its n-well is taken from the higher of avdd and the boosted node by a cross-coupled pair, and the
       same in the vcm boost of the driver
     - project rows switch_junction and driver_junction at fast
   * - Pair 5 reaching vcm before the switch gate falls leaves the top plate on a divider
     - moderate
     - The release of pair 5 is delayed by an RC inside the driver, at least 1 ns at fast
     - project row driver_release_delay at fast, sampler at slow_cold and fast
   * - Co-simulation removes the logic's load from dvdd
     - moderate
     - The power bench keeps the logic as transistors and prints the avdd and dvdd deviation at each
       strobe
     - power bench at typical
   * - The kit has no Liberty at slow_cold or fast_hot for the bridge delays
     - moderate
     - The ramp measures the kit's flip-flop and buffer at its own corner before each run
     - ramp at every corner (it prints bridge_delay_ns)

Near Nyquist
------------

Once every locked row had a figure, the whole converter was run on inputs that no bench used (a tone
near Nyquist, a slow tone and DC levels after full-scale steps), and the model was run again with each
mechanism switched off. The revised plan was then read again against the specification. The rows that
belong to the stretch SFDR are the next work where they are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The whole converter on a 937.5 kHz tone gives HD3 near -61 dBc at typical, where the sampler bench
       reads -79 dBc and the model's SFDR is 69.3 dBc
     - serious
     - The ramp command also converts a tone near Nyquist at typical and fast_hot, and reads the held
       samples and the unquantized codes. The held samples meet -76 dBc. The third order that the
       conversion seemed to add was the decks' solver options draining the top plates (fourth round
       below)
     - project rows tone_held_thd, tone_converted_thd, tone_model_rms and tone_model_diff; design
       notes, "Top plates drained by the solver options"
   * - The sampler bench samples every 100 ns with its drivers at vcm and an ideal track edge, unlike a
       conversion
     - serious
     - The sampler takes 16 samples of an 875 kHz tone at the converter's 500 ns period, track through
       the kit's buffer, pair 5 tied and released as in a conversion
     - sampler_thd and the project row sampler_margin (-76 dBc) at every corner
   * - The ramp and the model bench shared block runs through a cache in the build tree
     - moderate
     - Each command makes its own block runs in its own folder, and the lock lists power first so that
       its run starts first
     - pytest test_each_corner_makes_its_own_run, CI time in the README
   * - The datasheet gave the DAC's LSB as the converter's
     - moderate
     - The datasheet gives the transfer at each corner from the ramp and names the LSB of every row
     - datasheet, Transfer
   * - The stretch SFDR is missed at every corner
     - serious
     - Weights made nominal in layout, the sampler held at -80 dBc and a larger unit capacitor
     - next work: sfdr_stretch, weight_error_units
   * - The unit-sigma row takes in the wiring's systematic weight errors
     - moderate
     - The fit subtracts the weights of the same array without mismatch
     - project row dac_unit_sigma
   * - Sixteen codes have a quantization floor near -70 dBc, so the tone's codes cannot show a harmonic
       at -60 dBc nor tell a model without it
     - serious
     - Each conversion's code is rebuilt without quantization from its decisions and the residue at
       the last strobe, for the transistors and for the model
     - tone_converted_thd and tone_model_rms
   * - The tone and the ramp would not fit CI as separate commands once the cache is gone
     - serious
     - The tone runs inside the ramp command beside the ramp transient, with the same block runs
     - CPU times printed by the ramp command, CI time in the README
   * - A sampler near Nyquist of a 100 ns period would sample near 5 MHz and overstate slope errors
     - serious
     - The sampler keeps a tone near 1 MHz at the converter's own 500 ns period
     - sampler_thd at every corner
   * - A lone step of capacitor 8 reads top-plate nonlinearity as a weight error
     - serious
     - Weights read as the converter uses them, capacitor k against capacitors k-1 to 0 and the dummy
       at the comparator's trip point
     - next work: weight_error_units
   * - At fast_hot the first kept codes after reset were 2 codes off the model
     - serious
     - The tone's record starts with the first code that dvalid marks, so it holds that code to the
       model. In a scratch run of this design the first two kept codes at fast_hot are within one code
       of the model, and the largest difference, two codes, is at full scale from the conversion's
       third order (open)
     - tone_model_diff and tone_model_rms at fast_hot
   * - The sampler's third harmonic adds in phase with the mismatch spur, so the unit rule fails at
       fast_hot
     - serious
     - The unit is chosen at fast_hot with the measured sampler term on, and the sampler is held at
       -80 dBc
     - next work: sfdr_stretch at fast_hot
   * - Removing the mean over ten seeds gives a unit sigma 28% under the kit's
     - moderate
     - The fit subtracts the weights of the same array without mismatch
     - project row dac_unit_sigma

Solver options and the model near Nyquist
-----------------------------------------

After the near-Nyquist tone ran in CI, the review checked whether the whole-converter decks hold the
charge that the circuit holds. It saved every bottom plate and the currents into the top plates' pins,
bisected the solver options on a short bench of the core alone, and then read the revised plan against
the specification.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With ``gmin=1e-10`` and ``rshunt=1e10`` the top plates' common mode falls about 0.4 mV a clock,
       since every cap_cmim unit adds a node that the shunt reaches, and the two plates of a full-scale
       sample lose charge at different rates. This read as HD3 near -64 dBc and as model_agreement of
       2 LSB at fast_hot
     - serious
     - The ramp and power decks start from ``uic`` with only the rails' board and pin nodes at their
       levels, and carry neither option
     - project row top_plate_drift at every corner, the tone rows
   * - A mechanism was hunted in the circuit before the bench was shown to hold the plates' charge
     - moderate
     - The ramp reads the top plates' common mode before every strobe, and a figure that moves is first
       checked against it
     - top_plate_drift; design notes
   * - model_agreement, met in every earlier CI run, was put on the pending list
     - serious
     - The causes were found and mended in the model's block runs (sampling instants, weights read
       along a conversion, the sampler's pairs moving as in a conversion), and the row is held
     - model_agreement at every corner
   * - The sampler deck's comment gave one node's shunt current, while the array hangs 512 nodes on each
       plate
     - moderate
     - The comment gives the plate's figure, about 2 Gohm and 2 uV over the 19 ns to the read
     - sampler deck
   * - A bare ``uic`` would charge the 100 nF board capacitors through 2 ohm for microseconds of
       transient
     - serious
     - ``.ic`` holds the board, bond, sense and pin nodes of the four rails at their levels, so only the
       chip starts from zero, inside the 40 ns reset
     - ramp and power CPU time in the README
   * - The T switch may leak at fast_hot before the first step (estimated 0.38 LSB of compression)
     - moderate
     - None beyond the plan. The hold row measures 0.062 LSB of droop at fast_hot on a deck without
       shunts
     - hold at fast_hot, tone rows at fast_hot
   * - A drift read from the first strobe takes in the plates' own move as they converge
     - moderate
     - The row reads from the sixth strobe to the last of each kept conversion
     - top_plate_drift and its pytest case with a known answer
   * - The rule on shunts covered only the whole-converter decks
     - moderate
     - Every deck that holds a top plate carries the kit's default gmin and no rshunt, except the
       sampler's 1e12, whose effect is given beside it
     - option lines of the decks, hold row

A 3.5 um unit for the stretch SFDR
----------------------------------

The fifth round read the specification and a summary of the change to a 3.5 um unit (sizes, scaling
rules, the figures of the first CI run after it and the CI time), and worked each case by hand.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - CI took 53.5 minutes against the 45 minutes that the project holds it to and the 30 that the
       specification aims at. The listed runs need more CPU than 8 cores give in 30 minutes even with
       perfect packing
     - serious
     - Open. Sharing a block run between benches would cut the sampler's 20 runs to 5, but every bench
       and command makes its own runs, so that is not done. The time is measured and given in the README
     - README, CI time
   * - Both stress rows at fast got worse (switch 1.335 to 1.370 V, driver 1.353 to 1.372 V), more than
       a bootstrap's own ratio can explain
     - moderate
     - Wider reset and kick inverters brought the switch to 1.340 V but cost 4 to 6 dB of sampler THD
       at every corner, so they were not kept. The rows stay out of reach with the new figures
     - switch and settle at fast, signoff/pending
   * - The boost capacitors draw about 1.4 pC from avdd a conversion, 69 mV on the 20 pF decoupling if
       no bond-wire current helps, near the first comparison
     - moderate
     - None. The power bench reads avdd within 0.43 mV of its level at every comparator strobe at typical,
       and the ramp converts within 0.30 LSB at slow_cold
     - power (avdd_strobe_mv), ramp at every corner
   * - With the parasitic down to 7 units, capacitor 5's margin leaves about 24 unused codes at each end,
       which costs 0.42 dB of SNDR against 0.19 dB before
     - minor
     - None. The margin also covers an untrimmed offset of 46 mV, and the cost is in the model's SNDR
       (worst 60.47 dB against 57.5 and the stretch 59.5)
     - sndr and sndr_stretch, the ramp's end codes
   * - The first step draws 1.23 pC from vrefp, a 41 mV dip on 30 pF, which a plate figure read
       against the local vrefp would hide
     - minor
     - None. dac_settling reads the first step at the top plates of the extracted array with the bench's
       board, bond wire and decoupling in place, at most 10.79 ns against 20 ns. The redrawn array
       passed DRC, LVS and top_plate_parasitic
     - dac_settling at every corner, ``signoff run signoff/cdac.toml``
