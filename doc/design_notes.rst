Design notes
============

Each entry is a failure met while designing the first cut, with its cause and the fix.
Figures come from transistor schematics in ngspice with the kit's models.

Bias generator
--------------

- **Beta-helper references above the Vce limit.** A classical helper puts two Vbe on the
  reference collector, which reaches 2 V at -40 C against the 1.5 V that every HBT must keep.
  An hv nMOS diode in series with each reference collector takes one Vgs back off, and the
  helpers and the gm follower take their collector supply one Vgs below vcc (node gfc).
- **Mirror collectors near vcc.** The 100 uA units that feed the PMOS diode and sink the
  vb_gm follower sat at up to 1.64 V collector-emitter at 3.6 V. They now sit under hv nMOS
  cascodes whose gates are on vb_gm, which holds them near 0.6 V.
- **Quad base divider loaded by the base current.** A 66 kohm divider sagged 0.6 V at slow_hot
  under 45 uA of quad base current. The divider now drives an hv PMOS source follower with a
  100 uA pull-up, and its ratio was set so that 3.0 V, -40 C keeps the quad base-collector
  forward bias under 0.3 V while 3.6 V keeps the gm pair under 1.5 V. The window is narrow
  (0.27 V and 1.47 V at the two ends in the bias bench), which the architecture predicted.
- **Tail helper loop at 23 degrees.** The 216 fF compensation capacitor that serves the 100 uA
  reference left the tail reference, which drives ten Nx=2 bases and 600 fF of decoupling,
  with 23 degrees of phase margin. The tail reference now has 2.4 pF and 63 degrees or more.

Top level
---------

- **Operating point fails with reset asserted.** The whole circuit found no operating point
  with rst_n low, and at some corners none at all with the default gmin. Benches that convert
  hold reset released, as after a calibration, and the sign-off options set gmin to 1e-11.
- **Step cost ten times the core alone.** The core and bias take about 1 ms a step, the whole
  circuit 13.9 ms, because the comparator and DAC carry several hundred PSP transistors. The
  long benches were sized from that figure.

Detector
--------

- **Preamplifier gain short at 40 GHz.** Three DC-coupled stages give 13 dB at typical and
  about 4 dB at slow_hot, against the 20 dB that the detector step needs. One code moves the
  output by 53 uV at typical and 3.8 uV at slow_hot instead of 2 mV. Not fixed yet: the
  preamplifier needs fewer, faster stages at a higher current density.
- **Output sign inverted.** At 40 GHz the large squarer devices behave opposite to the
  low-frequency analysis. The collector current of the single devices is now folded instead.
- **Output level followed vcc.** Resistor loads to vcc moved the output by 0.6 V over the
  supply range. A PMOS fold into a resistor and an npn diode to ground now cancels the output
  follower's Vbe.

Comparator and trim DAC
-----------------------

- **Slow input settling after large steps.** With 0.5 pF and a narrow switch the sampled input
  settled to only 1 % in 5 ns. The sampling capacitors are now 0.4 pF with a 10 um first
  switch, and auto-zero starts right after the decision.
- **DAC sink saturation during switching.** The break-before-make level shifter left both
  switches off for 3 ns. Inverters after the latch now make before they break.
- **DAC settling of about 15 ns.** The switch drivers run from the ib_dac node, and their
  crowbar current pulls the reference during the MSB change. Not fixed yet: the drivers need a
  rail of their own.
- **Comparison noise and residual offset.** The kT/C noise of 0.4 pF is about 160 uV rms at
  85 C and the residual offset about 100 uV (hand analysis), against 80 uV and 25 uV. Not
  fixed yet: it needs larger capacitors behind a lower source impedance and a fourth
  preamplifier stage.
