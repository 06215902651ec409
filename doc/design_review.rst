Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan. They worked concrete cases through it by hand and with a short script of the search
rule. Nothing was simulated at that stage. The table keeps each finding, the fix taken into
the plan and the run that covers it. A run marked "not built yet" stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Conversion gain about -8 dB at typical: the load saw the difference current instead of
       half of it, and Gm left out the card's emitter resistance
     - serious
     - Tail 10 mA, ten gm units a side at 0.5 mA, R_E about 20 ohm, loads 100 ohm, IF port
       high impedance
     - conversion bench, gain_db at every corner
   * - LO suppression limited to about 36 dB by base-collector capacitance mismatch in the quad,
       which leaks in quadrature to what the DAC cancels
     - serious
     - 0.15 V peak differential LO at the quad bases, four units a quad device, Gm raised
     - trim bench with five mismatch samples at every corner, which also prints the
       quadrature floor (quad_floor_db) and the best code
   * - Offset of the gm pair beyond the DAC range once area mismatch of re is counted
     - serious
     - Ten gm units a side, DAC LSB 8 uA for +-252 uA
     - trim bench: best_code and untrimmed_db in every sample
   * - Detector moves about 5 uV a code near the null, below comparator offset and noise
     - serious
     - At least 20 dB of 40 GHz gain ahead of the squarer, powered only while busy
     - detector bench, step_uv_per_code, at slow_hot among the corners
   * - Full search from h = 64 leaves the code range and ends 16 codes off
     - serious
     - h = 32 from reset, h = 8 in bracket mode, probes clamped, a probe clamped onto the
       centre counts as not lower
     - logic bench over every null position, both tie directions and a fixed comparator
       offset
   * - Supply ripple at the clock rate sampled at two clock phases becomes a fixed comparator
       offset
     - serious
     - Both levels of a comparison taken at the same phase one period apart by two comparator
       halves, detector referred to its replica
     - selfcal with 20 mV of 100 MHz ripple at the worst phase (not built yet)
   * - Quad above ikf, cold Vbe underestimated, gm pair at 1.5 V at 3.6 V
     - serious
     - Four units a quad device, Vbe from the card at each corner, quad base tracking vcc,
       headroom worked down from the quad collector
     - bias bench, vce_max_v and quad_vbc_max_v at every corner
   * - Three cycles a halving need a half-cycle path from the falling edge
     - moderate
     - Path constrained in the flow's SDC; four cycles a halving still meets 16 in bracket mode
     - flow setup slack (not built yet) and selfcal cycles (not built yet); the logic bench
       shows 11 cycles in bracket mode
   * - Simulation budget three to five times short
     - serious
     - Step cost measured first and runs sized from it
     - step_cost deck (13.9 ms a step at typical), CI run time in the README
   * - Power-up from zero current stalls the HBT model, worse cold
     - moderate
     - Supplies and reference ramp together with the LO off, LO started after
     - startup bench (not built yet)

Not taken: a 7-bit DAC, because the specification names a 6-bit DAC and more gm units close
the range, and comparing m - d against m + d in the last halvings, because DAC mismatch breaks
the symmetry it assumes while the preamplifier fixes the step without it.
