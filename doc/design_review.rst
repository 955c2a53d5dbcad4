Design review
=============

The plan was reviewed once before design work, by reading and hand calculation, and a second set of cases
was raised later against the plan. Each row below is a failing case that held for the plan, with what we
changed and the run or test that shows it. Rows marked "open" are on the sign-off's pending list.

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
     - sampler and ramp at fast_hot; model leakage term (open)
   * - At 0.45 V input common mode and slow_cold a subthreshold preamplifier slows about eight times
     - serious
     - Common-mode tolerance narrowed to ±20 mV, and the comparator is sized at 0.48 V
     - project row comparator_delay at slow_cold
   * - The model's mismatch runs would load sections without mismatch and pass on an ideal array
     - serious
     - The model's block runs will use the kit's mismatch sections with a seed per run
     - open: the model is not built yet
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
   * - Reset and power-up give a bad first code, a vrefp-to-avss short when hi and lo are both high, and
       dropped repeated codes
     - moderate
     - Track is low in reset, drivers hold vcm, the comparator clock is gated, the first conversion is
       discarded, hi with lo decodes to vcm, and dvalid pulses every conversion
     - project row first_code_after_reset, ramp from reset
   * - CI would take about 40 minutes
     - moderate
     - A CPU budget for each bench and a ramp of four codes after the discarded one. The ramp still takes
       about 54 minutes on one thread at typical, so CI takes well over an hour (open)
     - CI time in the README
   * - A vcm gate boosted to vcm + avdd sees about 1.8 V to a plate that is still at avss when the driver
       returns it to vcm, once a conversion
     - serious
     - The bottom of the boost capacitor is lifted slowly through a long device, so the plate follows the
       gate. The gate-to-plate voltage stays below 1.335 V at fast. Other driver nodes still overshoot
       the device limit (see the design notes), so the row is open
     - project row driver_stress at fast (open, 1.85 V)
   * - The device that ties capacitor 5 leaks into the top plate during conversion with a sign set by
       decision 6, about 0.77 LSB at fast_hot for 15 nA
     - serious
     - The tie is two devices in series whose midpoint is held at vcm while not tracking. At fast_hot
       the leakage into a top plate 0.1 V above vcm is 62.9 pA with plate 5 at avss and 63.0 pA at
       vrefp, so the part set by decision 6 is 0.15 pA
     - project row tie_leak at fast_hot; the model's leakage term by decision is open with the model
