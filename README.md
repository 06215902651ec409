# Gimsal

Gimsal is the transmit up-converter of a 40 GHz point-to-point radio on IHP SG13G2 (npn13G2).
A double-balanced Gilbert cell moves a 1 GHz differential IF to the sidebands of a 40 GHz LO,
and after reset a power-detector search trims a 6-bit current DAC into the transconductor to
null the LO feedthrough. The upper sideband at 41 GHz is the wanted output.

```
            100 ohm diff                                   50 ohm
  IF  ---[C]--+--------------+                      +--[C]--[rf_balun]--> RF
              | mixer_core   |  out_p/out_n         |
  LO --[lo_balun]--[C]--> quad bases (R bias net)   +--> detector --> comparator --> cal_ctrl (SV, 1.2 V)
              |  gm pair, tail, loads, resistors |                                      |
              +---- inj_a/inj_b <------------------ trim_dac <-------- code[5:0] ---------+
  iref --> bias_gen --> vb_tail, vb_gm, vb_quad, ib_dac, ib_det
```

| Block | File | Content |
|---|---|---|
| mixer_core | circuits/mixer_core.sp, layout/mixer_core.tcl | quad of 4 x 8 units, gm pair of 2 x 10 units with 200 ohm each, ten Nx=2 tail devices, 100 ohm loads; drawn in Magic from the kit's cells, common-centroid and mirror-symmetric |
| bias_gen, beta_ref | circuits/bias_gen.sp, circuits/beta_ref.sp | beta-helper references on the 100 uA bench current, PMOS mirror with a start-up device, vb_gm and vb_quad |
| trim_dac | circuits/trim_dac.sp | binary hv nMOS sinks steered by hv switches from the DAC's own rail, PTAT Widlar reference, 8 uA a code differential |
| detector | circuits/detector.sp | tuned 40 GHz preamplifier, Gilbert squarer, two-pole RC low-pass, emitter followers, on a rail switched and dropped below vcc |
| comparator | circuits/comparator.sp | two auto-zeroed capacitive-sampling halves used in turn, StrongARM latches, 1.2 V; phases from the logic |
| gimsal | circuits/gimsal.sp | top with kit MIM coupling capacitors and estimated wire loads between blocks |
| lo_balun, rf_balun | circuits/lo_balun.sp, circuits/rf_balun.sp | lumped coupled inductors with Q = 15, off the drawn core |
| cal_ctrl | rtl/cal_ctrl.sv, flow/ | bracketing search, three codes a halving, full and bracket modes, code load port, comparator phases from both clock edges; placed and routed by the stock OpenROAD flow at 100 MHz |
| model | model/gimsal.va | Verilog-A model for OpenVAF: compressed transconductor, LO switching, leakage phasor L0 + code S, detector square law with two poles, sampling comparator halves; its parameters are fitted at each corner by benches/model/run.tcl from block runs, and it carries the calibration sweep and output compression |

## Results

Every figure below comes from `signoff run signoff/gimsal.toml` in a run of .ci/run on a clean
clone of commit 340a436 (2026-12-24), which ended in SIGNOFF PASS for both configurations, with
the mixer core extracted from its layout (C only) and every other block as transistor
schematic, except the model rows. Where a row gives one figure, it is the worst over the
corners and samples that the row names.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Conversion gain | >= -6 dB | -1.95 dB (from -1.95 to 0.95) | worst at slow_hot |
| DC power from vcc | <= 40 mW | 38.91 mW | typical |
| LO suppression after calibration, worst of the search's end codes, 5 samples a corner | >= 40 dB | 46.33 dB (20 samples from 46.33 to 52.69) | typical sample 3 |
| LO suppression after calibration, 15 samples at slow_cold | >= 40 dB | 42.94 dB (15 samples from 42.94 to 53.24) | slow_cold sample 10, code -15 |
| LO suppression after calibration at typical (stretch) | >= 50 dB | 46.33 dB, missed | typical sample 3 |
| LO suppression before trim | reported | 34.75 to 53.76 dB | 20 samples |
| Supply spurs | <= -40 dBc | -64.12 dBc (to -77.03) | worst at slow_hot |
| Largest HBT Vce, converting and busy | <= 1.5 V | 1.429 V | fast_cold, a quad device |
| Largest HBT Vce at 3.6 V and 85 C | <= 1.5 V | 1.366 V (typical devices 1.327 V) | fast devices, a gm device |
| Quad forward Vbc | <= 0.3 V | 0.275 V | slow_cold |
| Bracket calibration cycles | <= 16 | 11 | typical |
| Bracket calibration code error | <= 1 | 0 | typical |
| Selfcal LO suppression (function) | >= 40 dB | 48.07 dB (to 62.96) | worst at slow_hot, no mismatch |
| Startup LO suppression, full search | >= 40 dB | 63.08 dB (final code -22, 17 cycles) | typical, no mismatch, 10 kohm offset on one side |
| Bias start-up | <= 1000 ns | 20.3 ns (from 15.4) | worst at slow_hot |
| Least phase margin | >= 45 deg | 62.97 deg | fast_cold |
| Model gain against the transistors | <= 1 dB | 0.137 dB (from 0.100) | worst at slow_cold (model) |
| Model calibration from reset, cycles and code error | <= 64, <= 1 | 17, 1 | every corner (model) |
| Output 1 dB compression (stretch) | >= -15 dBm | -10.73 dBm (to -9.11) | worst at slow_hot (model) |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | Icarus |
| Logic setup and hold slack, route violations | >= 0, >= 0, 0 | 0.583 ns, 0.108 ns, 0 | OpenROAD, slow and fast |
| Detector step per code | >= 1000 uV | 1335 uV (to 30138) | worst at slow_hot |
| Detector least slope | >= 0 | 0.070 V/V | fast_cold |
| Comparator wrong decisions | 0 | 0 | every corner |
| DAC settling to half an LSB, residual at 5 ns | <= 5 ns, <= 0.33 % | 2.15 ns, 0.155 % | slow_cold, slow_hot |
| Trim drift, calibrated cold and measured hot and the reverse | >= 40 dB | 50.57 dB | slow_cold, 2 samples |

LO suppression after calibration is taken where a search ends: the trim bench finds the code of
least leakage with the detector on and the IF at common mode, as the search sees it, and takes
the worst of that code and both neighbours at -12 dBm IF, over five samples a corner and 15 at
slow_cold.

The drawn core alone (`signoff run signoff/mixer_core.toml`, in the same .ci/run) passes DRC,
LVS and its own row: the LO feedthrough of the layout without mismatch is 24.3 to 30.3 uV as an
input offset against 107 uV. The detector misses
its step at the crossing passives_fast (doc/corners.rst); signoff/pending lists every open
item.

## How the benches run

Every whole-circuit bench is one transient from zero charge: supplies, the reference current
and the logic levels ramp in 2 ns with the LO off, and the LO starts at 600 to 615 ns. The bias
settles within 18 ns and the trim DAC within 49 ns; the long power-up is left from an earlier
DAC that needed up to 511 ns, and costs little because ngspice takes large steps while the LO
is off. ngspice's DC operating point of the whole circuit fails at several corners (see the
design notes), and a power-up is also what the chip does. Where a bench converts, the IF
starts at 560 ns at the phase of its steady state, so its AC coupling has settled. selfcal
and startup hold it at common mode through the search and start it, at the same phase, 10 ns
before their window. Windows hold whole periods of every tone that is measured. The benches'
own measurements (phasors, worst spur, settling, HBT headroom, tail probes) are scripts in
benches/measure/ with known-signal tests in tests/measure/.

The mixer core is simulated as extracted from its layout (C only) in every row of
signoff/gimsal.toml; the other blocks are transistor schematics with estimated wire loads.
The benches of the RF port and of the bias (trim, trim_drift, conversion, ripple, bias,
powerup) run the LO path alone, the cell gimsal_rf: the comparator, which runs from vdig, has
no HBT and only samples the detector's output, is left out, and with it about 30 % of every
step. selfcal, startup and step_cost run the whole circuit.

## Simulation cost

One step of the whole circuit with the LO on, the detector on and the comparator clocked costs
4.53 ms of CPU at typical (benches/step_cost.sp on commit 3f03934: 25568 steps in 115.7 s over
a 10 ns slice, on an otherwise idle machine), against the 4 ms of the simulation budget in the
architecture notes. In a run of the trim bench, device evaluation took three
quarters of the CPU time and the matrix factoring and solves most of the rest. ngspice drops
trtol to 1 where XSPICE devices run; selfcal and startup set xtrtol to keep the default. The
trim benches' trimmed windows run at trtol 1 (see the design notes).

The sign-off run above took 688 CPU minutes (the user time of the whole .ci/run) and 96.4
minutes of wall time on 8 cores, on a machine about twice as slow a step as the one of the
figure above (the step_cost slice took 8.6 ms a step there on 6e3e655). Summed over its runs,
in wall minutes of that run with up to eight runs side by side: trim 311 (30 runs), selfcal
160, startup 56, detector 24, trim_drift 24, ripple 19, bias 13, powerup 12, trim_dac 10,
conversion 8 and comparator 6. signoff started the runs in the order of the rows, so the startup
run began about 40 minutes in and was the last simulation to end. That is far over the 180 CPU
minutes that a 2-core machine allows, and it is listed in signoff/pending. A second clean-clone
.ci/run, of d929bad (the same circuits and benches, with this text and the datasheet tables),
also ended in SIGNOFF PASS but took 805.7 CPU minutes and 112.0 minutes of wall time on the
same machine, close to CI's 120. A clean-clone .ci/run of b1c3f30 (the same circuits and
benches, with .ci/setup installing Matplotlib through pip into a pyenv python3) ended in SIGNOFF
PASS for both configurations in 38.2 minutes of wall time and 264.5 CPU minutes (262.3 user,
2.2 system) on another 8-core machine, still over the 180.

## Use

The project needs `signoff`, the sign-off command of this machine image, besides ngspice 45
with its XSPICE shim for Icarus, Icarus Verilog 13, Magic, KLayout, Tcl, the ihp-sg13g2 kit
under $PDK_ROOT, the OpenROAD flow with Yosys under $FLOW_HOME, and Python 3 with NumPy and
Matplotlib for the datasheet script. .ci/setup installs what is missing of these modules into
the python3 that comes first on PATH: from Debian's packages where that is the system's Python,
and from PyPI where it is another, such as a pyenv one. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list (signoff/pending), which every run prints.

    bash .ci/setup
    make test

`make test` runs the logic testbench in Icarus, the measurement tests, and then `signoff run`
on every configuration in signoff/ (the whole circuit in signoff/gimsal.toml and the drawn
core alone in signoff/mixer_core.toml). While designing, `make sim BENCH=conversion
CORNER=typical` runs one bench at one corner, `make flow` takes cal_ctrl through the stock
OpenROAD flow (flow/run.tcl, about 3 CPU minutes), and `make crossings` runs each block's
shortest bench at the corners that sign-off does not run (doc/corners.rst).
