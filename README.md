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
| mixer_core | circuits/mixer_core.sp, layout/mixer_core.tcl | quad of 4 x 4 units, gm pair of 2 x 10 units with 200 ohm each, ten Nx=2 tail devices, 100 ohm loads; drawn in Magic from the kit's cells, common-centroid and mirror-symmetric |
| bias_gen, beta_ref | circuits/bias_gen.sp, circuits/beta_ref.sp | beta-helper references on the 100 uA bench current, PMOS mirror with a start-up device, vb_gm and vb_quad |
| trim_dac | circuits/trim_dac.sp | binary hv nMOS sinks steered by hv switches from the DAC's own rail, PTAT Widlar reference, 8 uA a code differential |
| detector | circuits/detector.sp | tuned 40 GHz preamplifier, Gilbert squarer, two-pole RC low-pass, emitter followers, on a rail switched and dropped below vcc |
| comparator | circuits/comparator.sp | two auto-zeroed capacitive-sampling halves used in turn, StrongARM latches, 1.2 V; phases from the logic |
| gimsal | circuits/gimsal.sp | top with kit MIM coupling capacitors and estimated wire loads between blocks |
| lo_balun, rf_balun | circuits/lo_balun.sp, circuits/rf_balun.sp | lumped coupled inductors with Q = 15, off the drawn core |
| cal_ctrl | rtl/cal_ctrl.sv | bracketing search, three codes a halving, full and bracket modes, code load port, comparator phases from both clock edges |

## Results

RESULTS_TABLE

## How the benches run

Every whole-circuit bench is one transient from zero charge: supplies, the reference current
and the logic levels ramp in 2 ns with the LO off, the bias settles for 35 to 45 ns, and then
the LO starts. ngspice's DC operating point of the whole circuit fails at several corners (see
the design notes), and a power-up is also what the chip does. Where a bench converts, the IF
starts 40 ns before the LO at the phase of its steady state, so its AC coupling has settled,
and it is held at common mode where a bench calibrates. Windows hold whole periods of every tone that is measured. The benches' own
measurements (phasors, worst spur, settling, HBT headroom, tail probes) are scripts in
benches/measure/ with known-signal tests in tests/measure/.

The mixer core is simulated as extracted from its layout (C only) in every row of
signoff/gimsal.toml; the other blocks are transistor schematics with estimated wire loads.

## Simulation cost

SIMULATION_COST

## Use

The project needs `signoff`, the sign-off command of this machine image, besides ngspice 45
with its XSPICE shim for Icarus, Icarus Verilog 13, Magic, KLayout, Tcl and the ihp-sg13g2 kit
under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list (signoff/pending), which every
run prints.

    bash .ci/setup
    make test

`make test` runs the logic testbench in Icarus, the measurement tests, and then `signoff run`
on every configuration in signoff/ (the whole circuit in signoff/gimsal.toml and the drawn
core alone in signoff/mixer_core.toml). While designing, `make sim BENCH=conversion
CORNER=typical` runs one bench at one corner, and `make crossings` runs each block's shortest
bench at the corners that sign-off does not run.
