Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from
ngspice with the kit's models, on the transistor schematic unless an entry says the core was
extracted.

Top level and benches
---------------------

- **No operating point of the whole circuit.** At fast_cold, at slow_cold with the ripple
  source and in every mismatch sample, the first Newton step of the operating point sent the
  VBIC thermal nodes to NaN, and no homotopy recovered from it. With self-heating switched off
  the NaN went away but the operating point still failed, and core and bias alone converged
  only through true gmin stepping, so the fault lies in the size of the whole problem from a
  cold start, not in one device. We stopped asking ngspice for a DC solution of the whole
  circuit. Every whole-circuit bench now powers up from zero charge (``uic``): supplies,
  reference and logic levels ramp in 2 ns with the LO off, the bias and the DAC settle for
  600 ns, and the LO starts at its own time. The truncation-error step control then holds the
  40 GHz windows near 0.45 ps a step. A 50 ps ceiling on the step let the samples fall on whole
  LO periods, and the LO start went unseen; the ceiling is now 1.0137 ns, no whole number of
  periods, and ``benches/measure/window.ngs`` stops a run whose window holds fewer than one
  point every 2 ps. At typical, against a run held to 0.5 ps steps throughout (132027 steps),
  the default trtol of 7 (16423 steps) moved the conversion gain by 0.023 dB and the 40 GHz
  leakage at code 0 by 1.3 uV, which is 0.5 % of the leakage that 40 dB of suppression allows.
- **Step control and the XSPICE logic.** ngspice sets trtol to 1 by itself wherever XSPICE
  devices are present, so selfcal and startup, which run the logic through d_cosim, step near
  0.25 ps in the 40 GHz windows whatever the deck asks. Selfcal took 405951 steps and 33 CPU
  minutes at typical, which is why it and startup have 45 and 60 minutes.
- **Trimmed window against the step control.** The trim bench ran at trtol 20 to save steps.
  In the sign-off run of 571d474, three of its twenty samples gave 22.3, 20.7 and 16.9 dB,
  worse than their untrimmed figure. Rerun by hand from that run's netlists with the same code
  and the IF on, typical sample 2 showed 11.6 mV of 40 GHz at 613 ns that decayed with about
  2 ns to 0.28 mV at 621 ns, while
  trtol 7 and trtol 1 gave 194 to 164 uV over the same windows and agreed within 10 uV (slow_hot
  sample 4: 176 to 158 uV). The sidebands agreed within 0.01 dB. The decaying tone is an error
  of the loose step control, left where the LO starts under a running IF. The default trtol
  was not enough either: in a trim run at e2e2bb1, slow_hot sample 1 gave 19.5 dB at trtol 7,
  with 12.5 mV at 613 ns decaying to 0.13 mV at 621 ns, while trtol 1 gave a flat 101 to
  109 uV (53.3 dB). An LO started with a 2 ns raised-cosine envelope gave the same error as
  the abrupt start, so the start's edge is not what excites it. The trimmed windows of the
  trim and trim_drift benches now run at trtol 1. Their leakage maps, with the IF at common
  mode, stay at the default: the untrimmed figures of the 20 samples agreed within 0.15 dB
  between the sign-off run at trtol 20 and a run at trtol 7.
- **Step cost of a dead logic.** The step_cost bench ran the power-up, reset and then the
  slice, and the reset reloaded the logic's co-simulation with no ports (ngspice warned of
  12/0 inputs), so the slice ran with the comparator unclocked. The bench now stops at the
  slice and resumes, and takes the slice as the difference of the two reports.
- **Power-up stops with NaN elsewhere.** With the detector of e2e2bb1 and the DAC before
  ad2d09a, selfcal at slow_cold stopped at 31.6 ns of its power-up, while a comparator latch
  resolved and the detector was off, and one slow_hot trim sample stopped at 18 ns. Both
  moved with small changes (a tmax of 0.9 ns passed, 1.0 ns did not) and named whichever HBT
  saw NaN first. Both run through with the present circuit in the sign-off run of 2626fe5.
  The Newton step that makes the NaN is not found; ngspice's limiter clears a NaN only the
  first time it is met in a run.
- **Detector wake-up at the slow corners.** The transient stops about 3.6 ns after the
  detector's enable edge, with a time step of 1e-21 s, once the VBIC thermal limiter has
  received NaN. The helper's collector is on the rail, so vb follows the rail until the
  reference regulates and every tail sits near Vce = 0 during the ramp. All tails, pairs and
  both followers then turn on together as the rail passes 0.6 to 0.9 V, the emitters of
  stages 2 and 3 drop 0.5 V in 0.15 ns, and the thermal node of the follower that moves first
  goes NaN (xqfn, xqfp or bias_gen's xqgf, depending on the run). No node leaves the rails.
  Attempts, each in the bias bench's busy state on the detector of e2e2bb1 and its variants,
  with the enable edge moved over 577 to 584 ns:

  1. A supply switch four times slower: still stops at the same rail voltage.
  2. ib_det sent to ground while off, so the enable step draws less: still stops.
  3. The helper's collector one diode below sw, so vb leads the rail: no stop at slow_hot in
     4 of 4 edge times, but the helper reaches 1.85 V collector-emitter at fast_cold during
     the wake-up, when sw jumps to 3.5 V while vb lags. Taken back out.
  4. The helper as an hv nMOS follower with its drain on sw, so vb leads the rail, and an
     hv nMOS diode from the helper node to the rail, so that node stays within a threshold of
     the rail while it ramps. The busy state completes at slow_hot for 8 of 8 enable times
     from 577 to 584 ns, and at fast_cold the largest detector Vce is 1.44 V. Kept.

  Without the clamp the helper node ran to 3.15 V while sw was still low, and the reference
  device reached 2.56 V collector-emitter at slow_hot (1.57 V with the clamp to sw, 1.09 V
  with it to the rail). The helper node now sits one gate voltage above vb, about 1.07 V,
  instead of one Vbe, so the bias switch is 20 um wide to give ib_det its headroom back. The
  follower's drain capacitance carries vcc ripple onto the helper node: at fast_cold the
  ripple at the detector output rose from 498 to 1106 uV, and 822 uV with the bias switch in
  its own well on ib_det. The wake-up takes 1.3 to 3.2 ns longer (up to 9.0 ns at typical).
  Ripple at the clock rate reaches both levels of a comparison at the same phase. In the
  sign-off run of 2626fe5 the busy state of the bias bench completed at every corner, and
  selfcal gave 51.6 to 60.3 dB at every corner.
- **Bias generator stuck at zero current.** The first mirror's cascode takes its gate from
  vb_gm, which the PMOS mirror it feeds sets, so zero current is a second stable state. A 2 ns
  supply ramp at typical left the whole circuit at 4 mW instead of 38 mW. An hv nMOS start-up
  device now pulls the PMOS diode until vb_gm passes one threshold, and a second nMOS on vb_gm
  then holds its gate low. The powerup bench shows 14 ns from the end of a 10 ns ramp to a
  tail within 2 % of its 10.2 mA at typical.
- **Leakage figures set by the IF coupling's start.** A sine started at phase 0 into the 2 pF
  IF coupling and its 1 kohm bias left a decaying offset of about 16 mV at the gm bases, which
  set the 23 dB and -43 dBc of the first cut's trim and ripple runs. At typical without
  mismatch the 40 GHz leakage at code 0 fell from 985 uV to 59 uV once the IF ran from the
  start of the power-up. Running it through the whole 600 ns power-up held the steps near
  0.1 ns and cost 40 s of CPU a run, so the IF now starts 40 ns (20 time constants) before the
  LO, at the phase of its steady state behind the coupling.
- **Extracted device names.** The extractor names the core's devices itself (x44 and so on),
  so probes by schematic name fail on the drawn core. The powerup bench finds the tail devices
  by their collector node in ngspice's flat listing (``benches/measure/collector_probes.tcl``),
  and the bias bench reads every HBT of the listing (``benches/measure/hbt_headroom.tcl``).

Simulation cost
---------------

- **Where a step goes.** With 100 devices of one kind on a 40 GHz drive at typical, one
  Newton iteration costs about 4.5 us for a PSP MOSFET, 3.4 us for a VBIC HBT and 1.2 us for
  an r3_cmc resistor of the kit. An idle MOSFET costs as much as a switching one, and
  ngspice's bypass option does not skip the compact models. The whole circuit held 163
  MOSFETs (the logic cells of the wrapper and the comparator's output latch included), 94 HBTs
  (110 with the 8-unit quad) and 84 kit resistors, and took 3.4 iterations a step, so the
  MOSFETs carried about 60 % of its 4.5 ms a step. The comparator with its phase inverters and
  output latch has 90 of them, and the DAC 45.
- **Looser tolerance.** At reltol 1e-3 the step_cost slice took 10279 steps against 25568,
  at the same cost a step, but the trim bench's map lost the leakage: typical sample 1 read
  107 dB untrimmed against 46.4 dB, and 22.5 dB trimmed. reltol stays at 1e-4.
- **Trim map and window in one run.** One run held the IF at common mode for the map, then
  at a stop set the best code and started the IF at its steady-state phase. It showed a
  40 GHz term of 1.19 mV 4 ns after the IF start that decayed with about 1.7 ns, the same at
  trtol 7 and 1 (typical sample 1, slow_hot sample 1, slow_cold sample 5). The window then
  needs about 10 ns after the IF starts, and the single run is no shorter than the two, so
  the trim bench keeps its two runs.
- **Trimmed window earlier.** A window 3 ns after the LO starts instead of 5 ns gave 0.15 to
  0.6 dB more suppression on the same three samples (51.10 against 50.52 dB at typical sample
  1), because the LO's bias has not settled. The window stays 5 ns after the LO starts.
- **Gear integration in the trimmed window.** At the default trtol with method gear, the
  three windows gave 42.0, 55.4 and 54.8 dB against 41.4, 53.3 and 51.1 dB with trapezoidal
  steps at trtol 1. Not used.
- **Selfcal's map before the search.** The map codes 6 and -2 held the LO on for 20 ns before
  the search started. The search's first halving presents codes 2 and 10 at fixed cycles, so
  the map now reads those, and the run simulates 122 ns of LO instead of 142 ns.
- **Startup past its time-out.** In the .ci/run of cef94cd the startup bench had not finished
  after 60 minutes, run beside up to seven others, and its row got no value. The 8-unit quad
  adds 16 HBTs to each step, and the yield bench now shares the machine with it. The bench
  has 90 minutes; alone on 39412eb it took 48 minutes.
- **The LO path without the comparator.** The benches of the RF port and of the bias take
  gimsal_rf, the top without the comparator, which runs from vdig, has no HBT and only samples
  det_p/det_n. A held-code run of slow_cold sample 1 at code 5 (6 ns of LO) took 161.7 s for
  24515 steps without it and 235.0 s for 24549 steps with it, both beside four other runs.
- **KLU.** With .options klu the held-code run at code 0 took 162.0 s for 14834 steps against
  142.0 s for 14856 with the default solver, on a busier machine; not used.
- **Numerical floor of the trimmed window.** At slow_cold sample 1, code 5, where the sideband
  stands 66 dB over the LO, the LO read 34.7 and 37.9 uV in the two windows at trtol 1, 46.2 and
  45.6 uV at trtol 0.5, and 20.6 and 26.6 uV at trtol 3 without the comparator (39.2 and 40.7 uV
  at trtol 1). The window carries an error of about 10 uV at trtol 1, about 77 dB below the
  sideband: a few tenths of a dB at the 43 to 46 dB of the worst samples, and figures above about
  60 dB are not resolved. trtol 0.25 stopped on a time step too small during the power-up.
  trtol stays at 1.
- **The run of both changes.** The .ci/run of 340a436, with the LO path alone in the RF and bias
  benches and one trim bench for both LO rows, took 688 CPU minutes and 96.4 minutes of wall
  time on 8 cores, against 889 and 121 for cef94cd, and ended in SIGNOFF PASS. signoff started
  the runs in the order of the rows, so the startup run began about 40 minutes in.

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
  100 uA pull-up.
- **Quad forward bias 6 mV over at slow_cold on the drawn core.** With the extracted core the
  quad's forward base-collector voltage reached 0.306 V at 3.0 V and -40 C. The quad base
  divider now takes 0.41 of vcc instead of 0.42, which gives 0.290 V there.
- **Beta-helpers at 1.56 V when hot.** The helpers' collectors sat on gfc, one hv nMOS Vgs
  below vcc, while their emitters sit one Vbe and about 0.1 V of I x R above ground. Hot and
  fast both drops shrink, so the main reference's helper reached 1.564 V collector-emitter at
  3.6 V and 85 C with fast devices, and 1.477 V with typical ones (bias bench at 5e93566,
  with the corner's temperature and supply moved there). No sign-off corner puts 3.6 V hot, so
  the row hbt_vce_hot now runs the bias bench there. Three attempts, each run through the bias
  and powerup benches at every corner:

  1. Helper collectors on vb_gm, which sits one Vbe and 0.8 V above ground: 1.39 V at the hot
     case. Through the 100 us supply ramp the helpers' base-collector junctions held vb_gm near
     nref, the start-up device stayed off and the bias came up late with a jump, and the
     transient stopped with NaN in the detector's output follower at slow_hot and fast_cold.
  2. One follower on ngx for both helpers' collectors: slow_hot started, but at fast_cold the
     saturated reference helper fed the tail helper through the shared node and starved nref
     (0.66 V against 0.87 V at 1.8 V of the ramp), and the same stop followed at 62 us.
  3. A follower on ngx for each helper (hcr, hc): the ramp follows the previous circuit within
     a few mV, the largest Vce at 3.6 V and 85 C is 1.371 V (a quad device), and the helpers
     sit near 0.7 V. Kept, with each follower node decoupled by a small MIM. Without those
     capacitors the bias bench's converting state at slow_hot stopped 20 ns into its power-up
     with NaN in the detector's output follower (xqfn), the known thermal-limiter stop of a
     device at zero current; 19 runs of the first 60 ns of that power-up with the step ceiling
     moved by 1.3 % to 25 % ran through, so the stop is one step sequence and not a state of
     the circuit.

- **Tail helper loop at 23 degrees.** The 216 fF compensation capacitor that serves the 100 uA
  reference left the tail reference, which drives ten Nx=2 bases and 600 fF of decoupling,
  with 23 degrees of phase margin. The tail reference now has 2.4 pF and 63 degrees or more.

LO suppression
--------------

- **Below 40 dB at the end codes of a search at slow_cold.** The lo_suppression row took the
  code from a leakage map with the detector off and measured that code alone, over five fixed
  samples a corner. The yield bench maps the leakage with the detector on, as the search sees
  it, and measures the code of least leakage and both neighbours at -12 dBm IF. On the 4-unit
  quad of 668276b with the extracted core it gave 38.42 dB in sample 6 (codes -5, -4 and -3:
  41.62, 39.86 and 38.42 dB) and 40.59 dB in sample 5; samples 1 to 8 were run, and the worst of
  the others was 40.95 dB. The quad's area mismatch leaves up to 676 uV at the RF port across
  the DAC's direction and moves the best code when the IF runs, so the code that a search with
  the IF at common mode ends on and its neighbours fall short. The quad now has 8 units a
  device; the kit draws each unit's area, so each device's mismatch falls by the root of two.
  Over samples 1 to 15 of the bench at b479bc7 the worst of three codes is now 45.39 dB (sample
  10, code -14; samples 9 to 15 ran from the bench's own deck with the seed changed). Counts of 6
  and 10 units a device were not run. Three steps were needed to keep the quad out of
  saturation:

  1. 8 units alone raised the quad's forward base-collector voltage at slow_cold from 0.274 to
     0.345 V (bias bench, schematic core). The quad puts a third more 41 GHz current into the
     loads, and the collector swing grows with it. A quad base 50 mV lower would have cleared
     it, but the quad's largest Vce at fast_cold, 1.456 V, would then pass 1.5 V.
  2. The RF balun's secondary at 130 and 180 pH instead of 90 pH loads the collectors (76 against
     102 ohm differential at 40 GHz with 180 pH), which gave 0.316 and 0.300 V on the extracted
     core, with -0.47 and -0.38 dB of conversion gain at slow_cold; both still miss 0.3 V.
  3. With 180 pH, the quad base divider at 0.40 of vcc instead of 0.41 gives 0.275 V at
     slow_cold and 1.429 V as the largest Vce at fast_cold (1.468 V before).
- **Two benches for one figure.** The yield bench and the trim bench each mapped the leakage and
  held codes at -12 dBm IF, in four and two runs a sample, and their slow_cold samples 1 to 5
  were the same draws. The trim bench now does what the yield bench did, for every corner: the
  map with the detector on, then one run that holds the best code from the start and steps to
  each neighbour, 5 ns a code. The lo_suppression_yield row reads it at slow_cold over 15
  samples, of which the lo_suppression row takes the first five, and signoff runs each sample
  once for both. The comparator is the last block drawn, so leaving it out keeps every other
  device's mismatch draw, and it barely reaches the RF port: slow_cold sample 1 at code 0 with
  the IF at common mode and the detector off read 742.72 uV of LO with it and 742.57 uV without
  (drawn first, it moved the other draws and gave 1.93 mV). Without the comparator the map of
  slow_cold sample 10 rounds to code -14 instead of -13, and the worst of three
  codes is 42.94 dB at code -15 against 45.39 dB at code -14 (trim bench by hand with seed 10,
  then the .ci/run of 340a436). The stretch row of 50 dB at typical, met at 52.56 dB with one
  code, misses with three: 46.33 dB at typical sample 3 in the .ci/run of 340a436.

Mixer core layout
-----------------

- **Magic's npn13G2 at Nx=2 fails the KLayout deck** (NBL, nSDB and CntB rules). The kit's
  KLayout PCell is written as a static cell and read into Magic read-only. The kit's own
  npn13G2 cell from sg13g2_pr.gds serves for Nx=1.
- **Magic's rppd has no EXTBlock.** The rppd resistors come from the kit's PCells with
  ``b=0``, which carry EXTBlock.
- **pSD spacing at a 7.0 um unit pitch.** The 0.3 um gap between pSD regions is under the
  0.31 um minimum. Units abut at 6.7 um, which merges them.
- **Metal1 end cap on the substrate taps.** A 0.5 um contact region gave a 2 x 2 contact array
  with no Metal1 end cap. A 0.36 um region gives one contact.
- **LVS refused the schematic's wire loads.** The estimated wire-load capacitors are ideal
  elements, so they were removed from the core once it was drawn.
- **Which mirror cancels LO.** Only a mirror that swaps inj, out and if while keeping lo_p and
  lo_n in place cancels LO feedthrough. A mirror that also swaps the LO tracks leaks 2.2 to
  3.4 mV of equivalent input offset with 8 quad units a device (0.68 to 1.2 mV with 4) while
  LVS stays clean, which the planted layout fault keeps as a case.
- **Coupling between the LO and inj tracks.** With 0.6 um tracks 0.6 um apart, lo_p to lo_n
  was 12.7 fF. With 0.4 um tracks 1.0 um apart it is 8.9 fF, and inj_a/inj_b fell from 52 to
  46 fF.

Comparator
----------

- **Phase cells cost a third of the circuit.** The first comparator made its own phases from
  the clock with 206 MOSFETs of standard cells and delay gates. The phases now come from the
  search logic, gated from both clock edges, and the comparator has 67 MOSFETs.
- **Auto-zero switches with their pins in the wrong order.** The stages never auto-zeroed
  because the switches were written drain, source, gate. Fixed to drain, gate, source, bulk.
- **Time reversal in the co-simulation.** The Icarus shim stops when ngspice backs a step up
  by more than one time unit of 1 ps. The logic runs at 10 ps precision.
- **Floating preamplifier gates at the operating point.** d_cosim outputs are 0 there, so the
  auto-zero switches were off and slow_cold fell back to a transient operating point. The
  auto-zero phases cross the bridge inverted and are restored by the wrapper's inverters.
- **Preamplifier gain of about 6.** lv pMOS fingers of 20 to 40 um carried the current of
  narrow ones in the kit's model. Every lv pMOS finger is now 10 um or less.
- **Wrong decisions on small steps after large ones.** The latch kept part of the last
  decision on its internal nodes, which are now reset too. At slow_hot the second stage also
  opened 4.5 ns late and stored part of the next level; an asymmetric delay now closes it with
  the auto-zero phase and opens it late.
- **Noise capacitor against overdrive recovery.** A 73 fF capacitor across the second stage's
  output cut its noise but caused three wrong decisions after a 150 mV step at slow_hot. It was
  removed.
- **Offset of 0.2 to 0.53 mV with mismatch at slow_hot.** Three fixed-seed samples made 4 to
  16 wrong decisions on 0.4 mV steps. First-stage injection and coupling through the input
  were ruled out, and the bias line that both halves shared played a part. Each half now has
  its own bias, a third auto-zeroed stage shrinks the latch's share, and the loads are rppd,
  whose mismatch (1.2 % relative sigma) is a quarter of rhigh's (5 %). The preamplifier's
  residual offset fell to 49 to 80 uV at slow_hot, with no wrong decision in three samples
  at slow_hot and three at typical.
- **Sign reversed by three inverting stages.** 45 of 53 decisions were wrong. The couplings
  from stage 2 to stage 3 are crossed.
- **Slow later stages.** With 0.4 pF couplings and 25 uA a side, the auto-zero loops of
  stages 2 and 3 had a time constant near 2.5 ns, and 0.4 mV steps after 30 mV steps were
  decided wrongly. They now have 0.1 pF couplings and wider switches.
- **Slow input settling behind 0.5 pF.** The sampling capacitors were raised to 0.5 pF for
  kT/C, and the input then settled with 1.2 ns at slow_hot. A first stage at 18 times the bias
  current with a 48/0.13 um input pair and 8 um switches leaves 63 uV of a 30 mV step.
- **Noise capacitors against overdrive.** A differential capacitor on the first stage's outputs
  held the saturated swing and dumped it onto the gates when the other half's auto-zero closed,
  kicking the shared input by 16 mV. One on the second stage cut the noise to 305 uV but caused
  three wrong decisions after 30 mV steps. Neither was kept.
- **Comparison noise above its share.** From ``.noise`` at slow_hot, weighted by the
  difference of two samples one period apart, one comparison carries 350 uV rms referred to
  the input, 213 uV of it from the detector's 1 kohm source impedance, and the latch adds
  106 uV of offset. Sampling on 0.5 pF with 1 kohm of source leaves about 160 uV even for a
  noiseless amplifier, and settling within the high phase caps the capacitor at 0.5 pF.
  Against the budget of a fifth of 6 S^2 this is about 2.4 steps a code where 1.2 are allowed,
  and the mixer's own output noise beating with the leakage takes 0.9 to 1 step of it alone
  with filter poles of 0.45 ns. Three attempts are recorded above: a 73 fF capacitor across the
  second stage, a differential capacitor on the first stage's outputs, and one on the second
  stage's outputs. The best of them, 305 uV, came with wrong decisions after large steps, so
  350 uV stands. Not met. A narrower detector filter would cut the beat noise but breaks the
  settling budget of the clock's high phase, and a lower source impedance from the detector
  is the lever left for the comparator's share.

Trim DAC
--------

- **Slow settling and a bistable level shifter in the first cut.** 63 steered npn units, a
  latch a bit and switch drivers on the reference node settled to half an LSB only after
  14.8 ns. The DAC is now binary hv nMOS sinks with hv switches driven by two inverters from a
  rail of two npn diodes, 48 MOSFETs and 4 HBTs.
- **Widlar output transistor near saturation.** With its pMOS mirror on the 1.6 V rail, Q2 sat
  0.31 V forward base-collector. The mirror moved to vcc behind an hv nMOS cascode.
- **Switch crossover kicked the bias node.** Inverters from a 1.5 V rail cannot make before
  they break, so each tail node collapses for about 0.3 ns, and the sinks' gate-drain charge
  kicked nbias. 8.4 pF on nbias holds the kick near 0.2 mV.
- **Rail droop through the sinks' output conductance.** At slow_hot the tail nodes sat at
  0.43 V, and a droop of a few mV left 0.75 % of a step at 5 ns. The sinks run at a W/L of 2
  and the rail current was doubled, which leaves 0.15 to 0.24 %.
- **Slow start after power-up.** A 32 uA reference slewed 9.6 pF on nbias, and the DAC took
  353 to 511 ns after a 10 ns ramp to come within 0.1 LSB, so every whole-circuit bench powered
  up for 600 ns before the LO started. The reference diode now closes through 270 kohm. A small
  nMOS diode senses any shortfall of its current, and a 14 times wider nMOS follower returns it
  from vcc. Both sit at zero Vgs once the mirror balances, so the LSB and the static current
  do not move. With 3.75 pF on nbias the DAC is within 0.1 LSB 11 to 49 ns after the ramp
  (trim_dac bench at ad2d09a, powerup_settle_ns, every corner).
- **Follower boost overshot.** A follower driven straight from the reference node overshot by
  2 to 4 LSB, and its power-up time swung from 12 to 157 ns with small changes of size. Sensing
  the shortfall and mirroring it keeps the gate within one Vgs of nbias.
- **Rail recovery set the residual.** With less capacitance on nbias, the 2 ns recovery of the
  rail after a code edge dragged the tails, and through the sinks' gate-drain capacitance also
  nbias, which left 0.3 to 0.8 % of a step at 5 ns. The rail capacitor is now 0.66 pF: the rail
  droops up to 170 mV but recovers in about 3 ns, which leaves 0.12 to 0.16 % and settles to
  half an LSB in 1.5 to 2.2 ns. With 1.8 pF the residual was 0.39 % at slow_hot. Capacitors on
  the tail nodes (3.9 %) and an always-on follower loop on nbias (rang, 10 LSB overshoot) were
  rejected.
- **Temperature slope.** The offset current of the gm pair rises about 21 % from -40 to 85 C.
  A Widlar cell mixes a constant share with Vt ln(50), and the LSB rises 1.216 times from
  slow_cold to slow_hot.

Detector
--------

- **Preamplifier gain short at 40 GHz.** The first cut's devices at 0.2 mA with 600 ohm loads
  gave 8.5 dB at slow_hot and moved 3.8 uV a code. Four tuned stages near 2 mA a tail with
  lumped 800 pH loads give 35 to 56 dB, and at least 1.76 mV a code at every corner.
- **No rail from an hv nMOS follower.** With body effect its Vgs is 1.4 to 1.6 V, so its gate
  would need more than vcc. The rail is an hv PMOS switch and four diode drops, pulled to zero
  while the detector is off.
- **Gilbert squarer five times below 1/(8 Vt^2).** The card's 28 ohm emitter resistance
  degenerates it. The squarer runs at 0.5 mA into 700 to 800 ohm.
- **Stage 1 peaking at fast_cold.** A tuned input with a tuned output peaked by 6 dB; every
  stage is neutralised by cross-coupled dummy HBTs.
- **Vce of 1.76 V while waking.** The rail rose faster than the tail bias. A weaker gate
  driver, a 15 ohm rail drop and loads of 250 ohm after stage 1 keep every HBT under 1.3 V.
- **Output sign inverted in the first cut.** At 40 GHz the large squarer devices behaved
  opposite to the low-frequency analysis, and the collector current of the single devices was
  folded instead.
- **Output level followed vcc in the first cut.** Resistor loads to vcc moved the output by
  0.6 V over the supply range; the output is now referred to its complement.

Search logic
------------

- **Both probes lower moved the centre down.** When both probes of a halving read lower than
  the centre, the logic took the lower probe, although a response that is not convex there
  calls for the centre to stay. The upper decision now selects between the centre and the
  upper probe when the lower one has won.
- **The stock reader refused the RTL.** The flow's Verilog reader stops at the first
  ``function automatic``. The flow reads it through slang (SYNTH_HDL_FRONTEND).
- **Phase gates are not timed.** OpenSTA infers no clock-gating check on the gates that make
  the comparator's phases, so the half period that each enable has before its gate opens is
  not checked by the flow. In the routed design of the flow run at 2626fe5, at the slow
  corner, lat_a falls about 0.35 ns after the rising edge and its enable changes about
  0.8 ns after it, so no phase glitches.
  Both corners of the flow's timing read its one parasitics file.

Model
-----

- **A full search cannot reach code -32.** From reset the centre moves at most 16 + 8 + 4 + 2
  + 1 = 31 codes, so nulls at -31.75 and below end on -31, while nulls above reach 31 because
  a probe clamped at the top still counts. The model's calibration error is therefore exactly
  one code at every corner in the model bench's sweep, with no allowance left at that end.
  Code -32 is reached only from a bracket search. Starting the full search at -1, or a last
  step with h = 1, would close the gap; the logic is unchanged for now.
- **The quad can switch beyond what the model represents.** A planted fault that typed the LO
  balun's secondary as 360 pH instead of 90 pH doubled the LO at the quad bases. The
  transistor quad's efficiency against ideal switching then read 1.02, and 1.09 with 900 pH,
  where quad_saturation read 0.546 V at slow_cold. A tanh switch cannot exceed 1, so the fit
  stops there rather than clamp. The model holds near the design's 0.15 V of LO at the quad
  bases; a larger drive would need a switch with its own gain. The planted model fault is a
  short gm base resistor in bias_gen instead.
- **Model bench stopped after its figures.** In the .ci/run of 63675d6 the loop that writes the
  compression table reused the variable that held the transconductor's fit, so printing the
  fitted parameters failed and the bench exited with 1 at every corner, after its row figures.
  The loop has its own variable since 9a281bf.
