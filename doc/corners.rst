Corner crossings
================

Sign-off runs four corners, in which process, supply, temperature and the passives move
together. The specification's ranges also allow the crossings below, which sign-off does not
run. We run each block's shortest bench once at each of them with `make crossings`
(crossings/gimsal_crossings.toml), outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - vcc, vdig
     - Temperature
     - Resistors, capacitors
     - HBT
   * - slow_cold_high
     - ss
     - 3.6 V, 1.32 V
     - -40 C
     - wcs, wcs
     - wcs
   * - fast_hot_low
     - ff
     - 3.0 V, 1.08 V
     - 85 C
     - bcs, bcs
     - bcs
   * - passives_slow
     - tt
     - 3.3 V, 1.2 V
     - 27 C
     - wcs, wcs
     - bcs
   * - passives_fast
     - tt
     - 3.3 V, 1.2 V
     - 27 C
     - bcs, bcs
     - wcs

Results
-------

Every figure comes from one run of `make crossings` on commit b17747c (2026-12-23). The
detector, comparator and trim DAC are transistor schematics; the powerup and conversion
benches run the whole circuit with the mixer core extracted from its layout (C only).

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - slow_cold_high
     - fast_hot_low
     - passives_slow
     - passives_fast
   * - detector, step per code
     - >= 1000 uV
     - 8731 uV
     - 5767 uV
     - 53905 uV
     - **603 uV**
   * - detector, least slope
     - >= 0
     - 0.179
     - 0.248
     - 0.106
     - 0.150
   * - detector, largest HBT Vce
     - <= 1.5 V
     - 1.364 V
     - 1.193 V
     - 1.265 V
     - 1.186 V
   * - detector, wake-up
     -
     - 7.2 ns
     - 7.3 ns
     - 14.0 ns
     - 5.4 ns
   * - comparator, wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator, decision time
     -
     - 1.03 ns
     - 0.99 ns
     - 1.05 ns
     - 1.00 ns
   * - trim DAC, settling to half an LSB
     - <= 5 ns
     - 1.85 ns
     - 1.71 ns
     - 1.86 ns
     - 1.71 ns
   * - trim DAC, step left at 5 ns
     - <= 0.33 %
     - 0.078 %
     - 0.195 %
     - 0.090 %
     - 0.169 %
   * - trim DAC, power-up to 0.1 LSB
     -
     - 21 ns
     - 33 ns
     - 51 ns
     - 11 ns
   * - powerup, tail settling
     - <= 1000 ns
     - 16.6 ns
     - 15.1 ns
     - 15.2 ns
     - 14.4 ns
   * - conversion gain
     - >= -6 dB
     - -2.17 dB
     - -2.20 dB
     - -0.92 dB
     - -3.73 dB
   * - DC power from vcc
     - (typical only)
     - 42.3 mW
     - 35.5 mW
     - 38.9 mW
     - 38.9 mW

Findings
--------

- The detector moves only 603 uV a code at passives_fast, where the resistors and MIM
  capacitors are low and the HBTs slow, so the step spans 603 to 53905 uV over the passives.
  Moving one of them at a time from typical (detector bench at 3f03934, the same detector,
  not part of `make crossings`) gives 8383 uV with the capacitors at bcs, 2841 uV with the resistors at
  bcs and 1669 uV with the HBTs at wcs, against 8141 uV at typical. The tuning of the loads is
  therefore not the cause. The gain follows the rppd load resistors and the HBTs' speed. The
  tail currents are ib_det, which the bench reference sets, times a ratio of resistors, so
  they do not move with the resistor corner while the loads do. A tail current set by a
  voltage across a resistor of the loads' type would hold gm times the load against that
  corner. It stands in signoff/pending.
- At passives_slow the detector takes 14.0 ns to wake, longer than at any sign-off corner
  (at most 9.0 ns).
- The DC power at 3.6 V (42.3 mW at slow_cold_high, 42.4 mW at fast_cold in sign-off) is
  above 40 mW. The specification sets that limit at the typical corner, where it is 38.9 mW.
- Every other figure holds its limit at every crossing.
