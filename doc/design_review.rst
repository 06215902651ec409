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
     - selfcal with 20 mV of 100 MHz ripple crossing zero at every falling clock edge
   * - Quad above ikf, cold Vbe underestimated, gm pair at 1.5 V at 3.6 V
     - serious
     - Four units a quad device, Vbe from the card at each corner, quad base tracking vcc,
       headroom worked down from the quad collector
     - bias bench, vce_max_v and quad_vbc_max_v at every corner
   * - Three cycles a halving need a half-cycle path from the falling edge
     - moderate
     - Path constrained in the flow's SDC; four cycles a halving still meets 16 in bracket mode
     - flow setup slack (not built yet) and selfcal cycles; the logic bench
       shows 11 cycles in bracket mode
   * - Simulation budget three to five times short
     - serious
     - Step cost measured first and runs sized from it
     - step_cost deck, CI run time in the README
   * - Power-up from zero current stalls the HBT model, worse cold
     - moderate
     - Supplies and reference ramp together with the LO off, LO started after
     - every whole-circuit bench now powers up this way; powerup bench at every corner;
       startup bench

The revised plan had a second reading of the same kind after the first circuit was simulated.

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A bias that never starts passed its start-up row, because a tail whose final value is
       zero settles at once
     - serious
     - Start-up device on the self-biased loop of bias_gen; a tail below 90 % of the current
       that iref sets gives no figure
     - powerup bench (bias_startup row), worst of a 10 ns ramp, a 100 us ramp and a late iref,
       at every corner
   * - Followers between detector stages put two Vbe across the next pair
     - serious
     - Stages coupled through MIM capacitors or collector to base; followers only where their
       stage stays under 1.5 V
     - bias bench, busy state, which reads every HBT of the top
   * - DAC, detector and auto-zero settle in series within one phase
     - serious
     - One budget for the chain: DAC time constant 0.5 ns or less, detector poles 0.45 ns or less
     - trim_dac and detector benches, selfcal code_error
   * - The mixer's own output noise was left out of the comparison budget
     - moderate
     - Counted in the budget, which is set on 6 S^2
     - .noise estimate in the design notes (detector_noise bench)
   * - CI time short by the startup run
     - moderate
     - startup gets minutes = 30
     - CI run time in the README

The first transistor circuit was then reviewed from its own runs at typical and slow_hot and
a sign-off run of a clean clone. Each finding, its fix and the run that now covers it:

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Finding
     - Severity
     - Fix, or reason for none
     - Test or run
   * - The whole circuit found no operating point at fast_cold, at slow_cold with ripple and in
       every trim sample, with NaN in the VBIC temperature limiter
     - serious
     - Every whole-circuit bench powers up from zero charge with the LO off; no operating
       point is asked for
     - every whole-circuit bench; powerup bench (bias_startup row) at every corner
   * - Detector step of 53 uV a code at typical and 3.8 uV at slow_hot
     - serious
     - Tuned preamplifier with its pairs near 1 mA a side, a limiter before the squarer
     - detector bench, detector_step and detector_monotonic rows at every corner
   * - 16 of 36 detector HBTs at 1.9 to 3.2 V collector-emitter, and the bias bench read only
       the core and bias_gen
     - serious
     - Detector on a rail one Vbe below vcc with every pair at Vce = Vbe; the bias bench reads
       every HBT from the flat listing, converting and busy
     - bias bench (hbt_vce row); the detector bench's vce_max over off, waking and on
   * - The IF started at phase 0 left a decaying offset behind its coupling, which set the
       trimmed figure and a -43 dBc spur
     - serious
     - Every IF drive starts at the phase of its steady state, 40 ns or more before its window
     - trim, ripple and selfcal benches; known-signal tests of the tone scripts
   * - DAC settled to half an LSB in 14.8 ns and was 5.7 LSB off 5 ns after a step
     - serious
     - Binary hv nMOS sinks with hv switches, 48 MOSFETs and 4 HBTs, and a start-up boost
     - trim_dac bench, dac_settle and dac_residual rows at every corner
   * - One step of the whole circuit cost 9.2 to 11.7 ms
     - serious
     - Comparator phases from the logic, a smaller DAC, only the wrapper buffers that real
       edges need
     - step_cost bench and the README; 4.53 ms, still over 4 ms and listed
   * - bias_gen had a self-biased loop with zero current as a stable state
     - serious
     - Start-up device that turns off once vb_gm rises
     - powerup bench, worst of a 10 ns ramp, a 100 us ramp and a late iref
   * - The detector, comparator and DAC benches were in no row, and the stability figure left
       out the comparator's loops
     - moderate
     - Rows for the detector step and slope, the comparator's decisions and the DAC's
       settling; the stability bench opens every loop, the detector's bias loop included
     - detector, comparator, trim_dac and stability benches in every sign-off run
   * - Only mixer_core carried wire loads
     - moderate
     - Estimated loads on every net between blocks in circuits/gimsal.sp; the core is now
       extracted from its layout. The detector's own 40 GHz nodes have none yet
     - every whole-circuit bench; the detector's loads are listed in signoff/pending
   * - Reference helper at 1.56 V collector-emitter at 3.6 V, 85 C, fast devices
     - moderate
     - Each helper's collector on its own follower, one Vbe and 0.8 V above ground
     - bias bench at 3.6 V and 85 C, typical and fast (hbt_vce_hot)
   * - LO suppression after calibration below 40 dB in slow_cold samples: the quad's mismatch
       leaks across the DAC's direction and moves the null under the IF
     - serious
     - Eight units a quad device, RF balun loading the collectors more, quad base at 0.40 of vcc
     - trim bench, 15 samples at slow_cold (lo_suppression_yield)

Cases from a second reading of the plan:

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A code held from a cold calibration loses 40 dB hot, because the trim current follows
       iref while the offset current rises about 21 %
     - serious
     - PTAT share in the DAC's unit current
     - trim_dac bench (lsb ratio between slow_hot and slow_cold); a run that calibrates at one
       end of the range and measures at the other (trim_drift, two samples)
   * - Detector noise is left out of the comparison budget and can exceed it
     - serious
     - Every noise source counted against a fifth of 6 S^2 at slow_hot
     - .noise estimate in the design notes; comparator offset with mismatch still open
   * - The power-up search starts on the null, so a dead calibration loop passes
     - serious
     - startup runs against a null at least 20 codes from zero, set by a bench current drawn
       from one side of the transconductor; selfcal loads the bracket about six codes from the
       null and compares the final code with the best code from a leakage map
     - selfcal (bracket_offset_codes, code_error); startup (final_code, lo_suppression_db)
   * - A bracket search near the end of the range can wrap to the opposite end
     - serious
     - The centre takes the winning probe's clamped code, never m +- h/2
     - logic bench, bracket searches from held codes 29 and -30 with the null beyond them
   * - The 1.5 V limit was not checked while the detector is powered
     - serious
     - The bias bench runs converting and busy and reads every HBT in the flat netlist
     - bias bench, vce_convert_v and vce_busy_v

Not taken: a 7-bit DAC, because the specification names a 6-bit DAC and more gm units close
the range, and comparing m - d against m + d in the last halvings, because DAC mismatch breaks
the symmetry it assumes while the preamplifier fixes the step without it.
