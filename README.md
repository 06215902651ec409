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
| mixer_core | circuits/mixer_core.sp | quad of 4 x 4 units, gm pair of 2 x 10 units with 200 ohm each, ten Nx=2 tail devices, 100 ohm loads |
| bias_gen, beta_ref | circuits/bias_gen.sp, circuits/beta_ref.sp | beta-helper references on the 100 uA bench current, PMOS mirror, vb_gm and vb_quad |
| trim_dac | circuits/trim_dac.sp | 63 steered npn units, 8 uA a code differential |
| detector | circuits/detector.sp | preamplifier, bipolar squarer, two-pole RC low-pass, follower, replica |
| comparator | circuits/comparator.sp | two auto-zeroed capacitive-sampling halves used in turn, StrongARM latches, 1.2 V |
| gimsal | circuits/gimsal.sp | top with kit MIM coupling capacitors |
| lo_balun, rf_balun | circuits/lo_balun.sp, circuits/rf_balun.sp | lumped coupled inductors with Q = 15, off the drawn core |
| cal_ctrl | rtl/cal_ctrl.sv | bracketing search, three codes a halving, full and bracket modes, code load port |

## Results

Every figure below is from the transistor schematic in ngspice with the kit's models, made by
`signoff run signoff/gimsal.toml` on 2026-12-22 (build/signoff/gimsal/spec/values.csv of that
run). No layout is drawn yet, so nothing is extracted, and no figure comes from a model.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Conversion gain (dB) | >= -6 | -3.33 | -3.32 | -5.16 | no operating point |
| DC power from vcc (mW) | <= 40 | 38.35 | | | |
| Largest HBT Vce (V) | <= 1.5 | 1.18 | 1.01 | 0.98 | no operating point |
| Quad forward Vbc (V) | <= 0.3 | 0.04 | 0.28 | 0.16 | no operating point |
| Supply spur (dBc) | <= -40 | -43.0 | no operating point | -42.7 | no operating point |
| Phase margin, helper loops (deg) | >= 45 | 64.3 | 65.4 | 70.8 | 63.0 |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | | | |

The rows that are not met or not built yet, with their reasons, are listed in signoff/pending,
which every run prints. LO suppression after trim, the self-calibration runs, the Verilog-A
model, the layout and the logic flow are among them.

## Simulation cost

One step of the whole circuit at 0.5 ps costs 13.9 ms of CPU at typical and 16.7 ms at
slow_cold, measured on a 10 ns slice with the detector on and the comparator clocked
(benches/step_cost.sp: 20023 steps in 278.8 s and 334.2 s). The core and bias alone take about
1 ms a step, so the comparator and the DAC set the cost. A 115 ns bracket calibration is then
about 55 CPU minutes, above the 20 minutes allowed for one run, so the selfcal and startup
records must move to the model or the comparator must be simplified for the long runs. The
present CI run, with the trim bench's 20 mismatch runs, takes about 11 minutes of wall time
on 8 cores.

## Use

The project needs `signoff`, the sign-off command of this machine image, besides ngspice 45
with its XSPICE shim for Icarus, Icarus Verilog 13, Tcl and the ihp-sg13g2 kit under
$PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list.

    bash .ci/setup
    make test

`make test` runs the logic testbench in Icarus and then `signoff run` on every configuration
in signoff/. While designing, `make sim BENCH=conversion CORNER=typical` runs one bench at one
corner.
