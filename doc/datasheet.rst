Gimsal 40 GHz up-converter
==========================

Gimsal is the transmit up-converter of a 40 GHz point-to-point radio on IHP SG13G2. A
double-balanced Gilbert cell of npn13G2 devices moves a 1 GHz differential IF to the sidebands
of a 40 GHz LO, and the upper sideband at 41 GHz is the wanted output. After reset, a power
detector, a sampling comparator and a search in the logic trim a 6-bit current DAC into the
transconductor until the LO feedthrough at the output is at its minimum. Sideband selection is
outside the IP.

Block diagram
-------------

::

                100 ohm diff                                   50 ohm
      IF  ---[C]--+--------------+                      +--[C]--[rf_balun]--> RF
                  | mixer_core   |  out_p/out_n         |
      LO --[lo_balun]--[C]--> quad bases (R bias net)   +--> detector --> comparator --> cal_ctrl
                  |  gm pair, tail, loads, resistors |                                      |
                  +---- inj_a/inj_b <------------------ trim_dac <-------- code[5:0] ---------+
      iref --> bias_gen --> vb_tail, vb_gm, vb_quad, ib_dac, ib_det

The core (quad, degenerated pair, tail and their resistors) is drawn; the bias generator, DAC,
detector and comparator are transistor schematics, and the baluns are lumped coupled
inductors with a Q of 15 outside the core. cal_ctrl is synthesised logic at 1.2 V that also
makes the comparator's phases from both clock edges.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vcc, gnd
     - supply
     - 3.0 to 3.6 V analog supply
   * - vdig
     - supply
     - 1.08 to 1.32 V supply of the comparator and the logic
   * - if_p, if_n
     - input
     - IF, 1 GHz, 100 ohm differential source, AC-coupled on chip (2 pF), up to -12 dBm
   * - lo_p, lo_n
     - input
     - LO at the quad bases from lo_balun; 0 dBm at 40 GHz from 50 ohm at the balun input
   * - rf_p, rf_n
     - output
     - collectors through 1 pF to rf_balun, which drives 50 ohm
   * - iref
     - input
     - 100 uA reference current into the bias generator
   * - clk, rst_n, start, fine, load, code_in[5:0]
     - logic input
     - 100 MHz clock, reset, search start, bracket mode (fine), code load port of cal_ctrl
   * - busy, done, code[5:0]
     - logic output
     - search in progress (the detector is on while busy), end of search, trim code (two's
       complement)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vcc
     - 3.0 to 3.6 V, 3.3 V typical, with up to 20 mV of 100 MHz ripple
   * - vdig
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - LO
     - 40 GHz, 0 dBm into the LO balun
   * - IF
     - 1 GHz, -20 dBm for the gain rows, -12 dBm for the suppression rows
   * - Clock
     - 100 MHz, 100 ps edges

Sign-off corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, passives and HBT
wcs), slow_hot (ss, 3.0 V, 85 C, wcs) and fast_cold (ff, 3.6 V, -40 C, bcs). doc/corners.rst
gives the crossings that `make crossings` runs outside CI.

Performance
-----------

Every figure in this section comes from the run of `signoff run signoff/gimsal.toml` within
.ci/run on a clean clone of commit 340a436 (2026-12-24), which ended in SIGNOFF PASS. The
stretch row of 50 dB at typical missed in that run (46.33 dB, typical sample 3), since the trim
bench takes the worst of the search's end codes. The mixer core is extracted from its
layout (C only) and the other blocks are transistor schematics with estimated wire loads,
except where the source column says model (the Verilog-A model with its parameters fitted at
the same corner by benches/model/run.tcl) or schematic (a block bench alone). The tables below
are generated from that run by `make datasheet` (doc/datasheet.py).

.. include:: datasheet_rows.rst

LO suppression before and after trim
------------------------------------

Each sample is one fixed-seed mismatch draw. The trim bench maps the leakage at codes 0 and 16
with the detector on and the IF at common mode, as a calibration sees it; a noiseless search
ends on the code of least detector level, the best code here, or next to it. The suppression
after trim is the upper sideband over the LO at -12 dBm IF, the worst of the best code and both
neighbours, each in a 1 ns window that ends 5 ns after the code is set (6 ns after the LO
starts for the best code, held from the start). Before trim is the sideband over the leakage at
code 0. The quadrature floor is the part of the leakage that no code reaches. The LO path runs
without the comparator, which only samples the detector's output.

.. include:: datasheet_trim.rst

.. image:: datasheet_leakage.png

LO suppression at the end codes of a search
-------------------------------------------

The same trim runs at slow_cold, over 15 samples for the row of the search's end codes (the
lo_suppression row takes the first five of them), with the sideband over the LO at each of the
three codes. The floor is the leakage at the RF port that no code reaches.

.. include:: datasheet_yield.rst

Calibration
-----------

A bracket search from a loaded code takes 11 clock cycles (110 ns at 100 MHz) and a full search
from reset 17 cycles (170 ns). The bracket search steps 4, 2 and 1 codes, so it ends within one
code of the best code when the loaded code lies within 8 codes of it, which the logic bench
shows for every loaded code with the null swept in quarter codes up to 8 codes either side. A
null farther away is not reached, and a full search from reset covers the whole range. In the
model, swept over every null of the trim range, between codes, at both tie directions and
beyond each end, the search ends within one code of the best code; nulls at -31.75 and below
end on -31, one code from the end code -32, because the full search moves its centre by at most
31 codes.

.. image:: datasheet_search.png

Power
-----

DC power from vcc while converting (-12 dBm IF, detector off) and while calibrating (busy,
detector on, IF at common mode), from the bias bench, which runs the LO path without the
comparator. The comparator and the logic draw from vdig; this run does not measure them. In the
run of cef94cd, whose bias bench still held the comparator, not clocked, vdig gave 0.8 to 2.0 mW
converting and 0.8 to 1.1 mW calibrating over the four corners.

.. include:: datasheet_power.rst

Spectrum and compression
------------------------

.. image:: datasheet_spectrum.png

.. image:: datasheet_compression.png

Layout
------

.. image:: mixer_core_layout.png

Not met
-------

- The noise of one comparison at slow_hot is about 2.4 steps a code against the 1.2 steps that
  the search allows; three attempts are recorded in the design notes.
- CI takes more than 180 CPU minutes (688 in the run above), and one step of the whole circuit
  costs more than 4 ms (README, Simulation cost).
- The stretch row of 50 dB LO suppression at typical: 46.33 dB at the worst end code of typical
  sample 3.
- The detector of this run has no estimated wire loads on its 40 GHz nodes, and at the
  crossing passives_fast it moves 603 uV a code against 1000 uV (doc/corners.rst).
