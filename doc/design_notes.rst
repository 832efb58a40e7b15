Design notes
============

Each entry is a failure met while designing, with its cause and the fix or the reason it
is still open. Figures come from the schematic, in the block bench or the named run.

Attempts on limits not met
--------------------------

LO at the filter input (``lo_chain.filter_swing_v``, at least 0.5 V at 1.8 GHz)
   The plan asks the balun for 0.5 V peak differential into the filter at 1.8 GHz at
   ss_hot, with its third harmonic at -46 dBc or lower at the bottom of each band. At ss_hot
   the filter input in parallel with the 200 ohm load is about 120 ohm a side, so 0.5 V
   needs 72% of the second pair's sink current as peak swing, and the second pair's third
   harmonic worsens 2 dB for every 1 dB more output. Frequency shaping cannot separate the
   two, because the third harmonic of 0.6 GHz falls at 1.8 GHz and the RC corners move any
   shaping by about 30%. Balun block bench at ss_hot:

   1. Input high-pass and full peaking across the degeneration: 0.48 V at 1.8 GHz, third
      harmonic -38.6 dBc at 1.05 GHz, and 0.069 V at 0.6 GHz at ff_cold.
   2. Milder shaping: 0.28 V, third harmonic -49 dBc, 0.11 V at 0.6 GHz.
   3. Flat response (kept): 0.195 V, third harmonic -48.7 dBc.

   Linearity was kept, because it protects image rejection (R1). The row stays open. The
   buffers now have six stages and the quad gates see 0.69 V or more at every corner, so
   the shortfall costs no image rejection. Removing the second pair's degeneration
   capacitor for the third harmonic (below) took the filter input at 1.8 GHz down by
   about 1 dB more.

Output power at ss_hot (ssb_output, the plan's -8 dBm target against the -10 dBm limit)
   The first integration gave -10.16 dBm at 1.8 GHz at ss_hot (sideband bench). The
   follower coupling lost 12% into the follower gate with 1 pF, and the follower passed
   0.61 of its gate swing into 50 ohm a side. A 2 pF coupling capacitor and 300 um followers
   at 6.5 mA gave -9.55 dBm, and -9.71 dBm after the mixer's degeneration was raised (below).
   The limit is met, the plan's -8 dBm target is not. The mixer
   block bench shows the quads in triode at the LO crossing at 1.62 V when the load drop
   is raised, so the load is 138 ohm (0.6 V of drop at ss_hot), not the plan's 0.6 to 0.7 V
   at every corner.

   With the mixer sinks on the vdd/R line the load drop is 0.29 of vdd at every corner. The
   followers were cut to 5 mA to pay for the buffer stages, which cost 0.35 dB, and then
   narrowed to 240 um (300 um and 400 um load the mixer output more than they add gm, 0.3 dB
   worse at 400 um). With qbias at vdd the quad margin at the LO crossing went to -0.05 V,
   because the quad source rises with its gate, so qbias went the other way to 0.94 vdd and
   the load to 148 ohm. The output is then about -8.7 dBm at ss_hot and -8.9 dBm at ff_hot.

   Layout costs output, so the margin was raised to -8.0 dBm at every corner before the
   mixer was drawn. A plain follower passes only 0.6 of its gate swing into 50 ohm, and
   more follower width or current loads the mixer output more than it adds. The sinks now
   pull against the followers: each sink's gate is AC-coupled from the opposite side of
   the load through 0.4 pF, so the sink current falls when its follower's gate rises. The
   sinks are 32 short fingers (l = 0.18 um) biased from a one-finger replica at 150 uA. A
   larger coupling capacitor raised the output and CIM3 at ff_cold together, so the coupling
   drives the gate with 0.53 to 0.61 of the load swing. The sharper waveform at the LO
   crossing took about 9 mV of quad margin, which a 3% lower load (142 ohm a side) gives
   back. On the schematic at 1.8 GHz the output is -6.74 dBm at ss_hot and -6.51 dBm at
   ff_hot, CIM3 is -40.46 dBc at ff_cold (against -39.7 before) and power at tt is 72.9 mW
   (``signoff sim`` of the sideband bench at the five corners).


Third harmonic at the filter input (``lo_chain.h3_filter_dbc``, -46 dBc at 0.6 and 1.05 GHz)
   With the source's own -50 dBc third harmonic at its worst phase, the LO chain bench gave
   -45.4 dBc at ss_cold and 1.05 GHz on the extracted generator. Two runs split the sum. With
   no source harmonic the balun alone gave -50.4 dBc, and with the LO 10 dB down, where the
   balun is linear, the source alone gave -50.3 dBc at the filter input. The two add nearly
   in phase. The second pair's 300 fF degeneration capacitor put a zero near 1.7 GHz, which
   lifted 3.15 GHz, the third harmonic of 1.05 GHz, along with the 1.8 GHz fundamental it was
   there for.

   1. Attempt 1 (kept): the capacitor is removed. The row is met at every corner, worst
      -47.2 dBc at ss_hot and 1.05 GHz on the schematic generator, and -48.2 dBc at ss_hot
      and -48.3 dBc at ss_cold on the extracted one (``signoff sim`` at 1.05 GHz). The filter input at 1.8 GHz
      falls about 1 dB (0.178 V at ss_cold), and the weakest buffer input is 0.039 V at
      ff_hot and 1.8 GHz, inside the 0.035 V the mixer bench is driven at.

Model agreement (``model.irr_error_db``, within 2 dB at 0.6, 1.0, 1.1 and 1.8 GHz at tt)
   At tt the transistors reject the image by 54 to 74 dBc, so 2 dB is a quarter of an image
   of 0.02 to 0.2 percent, a phase error of 0.005 to 0.05 degree. The model takes its phase
   error from the quad gates in the LO chain bench and its gains, cubic terms and offsets
   from the mixer bench, each at the same LO. Model bench at tt, errors at 0.6, 1.0, 1.1 and
   1.8 GHz:

   1. Each mixer path driven alone, the buffers at the chain's levels at an exact 90 degrees,
      the decks' own 30 ns of settling: 1.6, 2.0, 2.6 and 2.9 dB (model -64.8, -62.4, -61.4
      and -59.0 dBc against -63.1, -64.4, -64.0 and -56.1 dBc). A copy of the sideband deck
      with a 430 ns transient (not kept) showed why at tt. The LO buffers' gate bias (bias1)
      and tail filters (sink_gm, sink_sw) are kicked when the LO starts and settle with
      time constants near 100 ns. Over the
      first 400 ns the supply current falls from 41.08 to 40.44 mA, the image goes from -63.2
      to -66.3 dBc at 0.6 GHz and from -56.1 to -53.1 dBc at 1.8 GHz, and LO leakage from -67
      to -92 dBc. The drift is spread into the neighbouring bins of a 50 ns record.
   2. Every record after 230 ns of settling: 0.2, 2.7, 4.8 and 1.1 dB (model -65.7, -69.8,
      -68.8 and -54.6 dBc against -65.9, -72.5, -73.6 and -53.5 dBc).
   3. The buffers driven at the chain's phase at their inputs as well as its levels, the paths
      told apart by two runs with the Q baseband of either sign, and a complex cubic term:
      2.9, 13.3, 12.6 and 1.0 dB. The bench's gates then carry -0.10 to -0.20 degree of
      phase error instead of the chain's 0.01 to 0.05, and the output's LO phase follows the
      gate fundamental with a slope near 1.03, so the mixer's own term moves by 0.01 degree.
      At 1.0 and 1.1 GHz that is the whole of the error.

   Kept: the exact 90 degree drive with the paths split by the two signs and the complex
   cubic, after 230 ns (the same records gave 1.3, 5.1, 2.5 and 0.6 dB). The model meets the
   row at 0.6 and 1.8 GHz, where the chain's phase error of 0.05 and 0.24 degree dominates.
   At 1.0 and 1.1 GHz the chain's error falls to 0.016 and 0.011 degree, under what separate
   benches resolve, and a 530 ns run at 1.1 GHz moved the transistors from -73.6 to -77.6 dBc
   while the model went to -73.8 dBc, so the sideband deck itself is still settling at that
   level. The row stays open with its figure from the sign-off run.

   4. Records settled by the sink filter change (section "Settling after the LO starts"
      below), with the bench at the decks' own 30 ns: 8.5, 25.9, 17.3 and 1.9 dB (model
      -73.4, -95.1, -86.4 and -52.2 dBc against -64.9, -69.1, -69.1 and -54.1 dBc). At
      130 ns: 0.8, 3.8, 2.4 and 0.5 dB. At 230 ns: 0.2 to 0.9 dB, met at all four LOs
      (``signoff sim`` of the model bench at tt, schematic with the extracted generator).

   The settling rows hold the sideband deck's 30 ns record to -66 dBc, which keeps a -42 dBc
   image to 0.5 dB. The model is compared where the transistors reject the image by 65 to
   73 dBc, so 2 dB there is a change of about -80 dBc, and the block benches' own records
   (the LO chain's phase at the quad gates and the mixer paths' phase) move by more than
   that over the first 200 ns. First-order quadrature error takes one phase and one gain per
   path, so it cannot tell a bench that is still settling from a real phase error of 0.01
   degree. The bench keeps 230 ns of settling before every record, and the row is met.

   The single-path runs of attempt 1 gave a real cubic term near -0.35 per V2. In the
   two-sign split the third order tones lie 90 degrees from the fundamental's phase, so in
   SSB operation CIM3 is not the pair's compression seen in a DSB run. The complex term
   reproduces the mixer bench's CIM3 to 0.3 dB, which a real term fitted from DSB runs did
   only at 1.8 GHz (-44.4 against -43.3 dBc, and -41.7 against -48.6 dBc at 0.6 GHz).

LO leakage trim
---------------

The plan set the trim before any of it was built. The pair transconductance comes from an
operating point of the mixer bench's circuit at tt with 1 mV of differential DC on the I
baseband (6.94 uA more in one pair device than the other), and unit currents from operating
points of single devices on the bias block's ``nmix`` line at the five corners. The review
of the plan (T1 to T5 in the review table) changed the unit, the gate filter, the search and
two budgets, and the figures below are those of the built DAC.

- Where. The pair's offset is a DC differential current in ``com_p`` and ``com_n``, which
  the quad commutates to the LO. A DC current drawn from one common source is commutated in
  exactly the same way, so the DAC sinks there and needs no vdd.
- Range. 5 sigma of 1.3 mV is 6.5 mV, which is 45 uA at 6.94 mS. The DAC's full scale is
  63 units of about 1 uA at tt, so its range at the baseband input is near 9 mV at tt and
  smallest at the slow corners, because the unit current and the pair's Gm both fall with a
  high poly resistor (figures per corner in the datasheet).
- Step. One unit is about 0.15 mV at the baseband input. Half a step in both paths is
  sqrt(2) x 0.075 mV against 300 mV of baseband, -69 dBc, against the -65 dBc limit.
- Unit. W = 1 um, L = 4.5 um takes 1.03 uA from the 20 uA unit's gate (W = 4 um,
  L = 0.5 um) at tt, with 2% sigma in an operating-point draw of 100 units. The bits are
  separate instances with m = 2^k, so each bit has its own draw, and the carry into the
  32-unit bit has 0.16 unit of sigma. Its 2.4 pF of gate would have slowed the sinks' filter
  by 70% (T3), so the DAC has a gate filter of its own.
- Gate filter. The DAC's gate has its own 42 kohm and 1 pF MIM from ``nmix`` (140 ns with the
  unit gates), so the sinks' filter and the turn-on do not change with the code (T3). A
  one-sided sink turns gate noise into a differential current (T5). Below the 1.1 MHz corner
  the resistor's 26 nV/sqrt(Hz) through the full-code DAC's gm is comparable to the sinks'
  own noise, so close-in noise rises at large codes. At 20 MHz the filter takes it down by 18.
- Switches. Every switch is minimum (0.42 um / 0.15 um), and the six on each common source
  share drains in pairs, because the common sources carry the LO at twice its frequency and
  their capacitance moves CIM3 (below). The 32-unit bit drops 0.11 V at ss_cold (25 uA with
  the common source at 0.55 V) and 0.12 V at ff_cold (47 uA), which leaves its sink in
  saturation.
- Tracking. The unit current follows vdd/R_poly, and the pair's Gm is 2/(R + 2/gm) with
  R = 185 ohm and 2/gm = 71 ohm, so the DAC's range at the input differs by 3.7% between
  ss_hot and ss_cold (8.43 and 8.74 mV, run S3, schematic). The sinks carry about 64% of the
  offset variance, and their offset
  current goes with their gm, which rises 1.24 times from 27 to -40 C (T4). A sample at
  -38 dBc trimmed at 27 C then holds near -53 to -55 dBc at -40 C, not the plan's -64 dBc.
- Bits. Sign and magnitude rather than two's complement, so the register drives each
  bit's switch to ``com_p`` or ``com_n`` and never both, and a code and its negative use
  the same sinks.

Failures met while building it:

- The first co-simulation read the I path stuck at three units and the Q path at zero. The
  ADC bridge had the usual unknown band between ``in_low`` and ``in_high``, so every edge of
  ``sclk`` reached the RTL as 0 to x and x to 1, two rising edges, and each frame was shifted
  in at twice the rate. The bridge now has one threshold at vdd/2.
- The register then missed the first frame. ``rst_n`` and ``csb`` started at their reset and
  idle levels at time zero, so the asynchronous clears saw no edge and the frame counter
  stayed unknown until the first ``csb`` rising edge. In silicon the clear is a level. The
  co-simulation stimulus was made to start both inactive, which mended the bench but not the
  register (next entry).
- The same fault stayed in the RTL. The frame state and the ``sdo`` flop were cleared only on
  a falling edge of ``rst_n & ~csb``, which is already low while ``csb`` is high, so a reset
  pulse with ``csb`` idling high from before time zero left ``sdo`` and the frame counter
  unknown, and the first frame (0x0047) wrote nothing. The reset test had passed because it
  assigned its inputs at time zero, and the clear's step from x to 0 came after the flops
  were waiting. The reset testbench now holds its inputs at their idle levels from before
  time zero and pulses ``rst_n`` with ``csb`` high, and it failed the old register with 8
  failures and 2 unknown outputs. The fix gives those flops ``rst_n`` and ``csb`` as two
  events, each with its own branch. The first attempt wrote one condition
  (``!rst_n || csb``), which read_slang and Yosys's own frontend both refuse, and read_slang
  refuses two asynchronous loads in any form, so the flow now reads the RTL with Yosys's own
  SystemVerilog frontend. That still makes one level clear on each flop. Yosys's
  ``equiv_induct`` after ``async2sync`` proved the new RTL equal to the old as read_slang
  read it (92 of 92 points), the flow's slack moved by 0.01 ns at most (269 to 266 cells,
  flow bench on commit f0165f6), and the routed netlist passes both testbenches on the
  kit's functional cell models (outside CI). The co-simulation now starts with ``csb`` high;
  it passed with the old register as well, so it does not cover this case.
- The first clean-clone CI run with the DAC (commit 5ea56de) failed ``trim_dac_monotonic`` in
  3 of 16 samples (smallest step -0.28 of the mean in sample 10). Those units were W = 0.5 um,
  L = 2.25 um (4.5% sigma), chosen for a quarter of the gate area before the DAC had its own
  filter, and the switches had been cut to minimum for the common sources' capacitance. The
  32-unit bit's switch then drops 0.1 V, four times the 8-unit bit's, and the short unit's
  output conductance made that bit 0.37 unit short at tt (0.56 at ss_hot), on top of
  0.36 unit of random carry. The units are back to W = 1 um, L = 4.5 um, whose gate now
  loads only the DAC's own filter.
- With the long units the co-simulation read the Q path 13% high 150 ns after its frame. A
  DAC bench that switched every bit on at once showed why: the current overshoots by 73%
  (32% with the short units) and takes several hundred nanoseconds to settle, because the
  sinks come out of deep triode and their channel charge kicks the gate filter. A radio
  writes its codes and waits, so the co-simulation judges each step 1 us after its frames.
  The trim search had stepped the codes inside a run, 1.5 ns before each leakage window, so
  its slopes read high and its first Newton steps fell short. Each code now has a run of its
  own, set from the operating point.
- The codes hold over the band with the least margin. In the sign-off run S3 the codes found
  at 1.8 GHz leave -51.8 dBc at 0.6 GHz in sample 1 and -52.2 dBc in sample 4, against
  -50 dBc, while the same samples trim to -70 and -72 dBc at either LO on their own. The
  null moves by two or three steps between the bands, because the leakage that does not come
  from the baseband offsets (the LO's feedthrough to the IF and the quads' threshold mismatch
  against their current) depends on the LO path. With the probes kicked by switching codes
  inside a run (first CI run) the search ended on other codes, and the same samples held at
  -55 to -58 dBc, so the hold figure moves by a few dB with the code that the search picks.
- At zero code the DAC moved CIM3. With the plan's wider switches and a 5 fF stub the
  sideband deck read CIM3 0.05 to 0.62 dB better at every corner and LO, most at ss_hot and
  1.8 GHz, while image rejection, output and power moved 0.17 dB at most. Runs of that one
  point with the DAC's parts taken out one at a time put it on the capacitance that the
  switch drains and the stub add to the quad common sources, which carry the LO at twice its
  frequency. Minimum switches with shared drains and a 2 fF stub leave 0.25 dB at ss_hot and
  1.8 GHz (-48.04 to -48.29 dBc, sideband deck at 8 ps), still in the better direction. CIM3
  there moves about 0.07 dB for each femtofarad on the common sources, which the drawn mixer
  must keep in mind.
- Checks of the review's cases on the built DAC, outside CI. The turn-on bench at ss_cold
  with the I code at 63 (``signoff sim`` of the turnon bench with ``--at code_i=63``) read
  890 ns against the 1000 ns limit. ``make noise`` at zero code gives the same 20 MHz figures
  as before the DAC (-145.1 dBm/Hz at 1.8 GHz, -142.9 at 0.6 GHz), and ``make noise-trim``
  with both codes at 63 leaves the totals unchanged, with the mixer chain 0.1 dB higher at
  20 MHz and 0.4 dB higher at 1 MHz (T5).
- The search as planned cost 215 to 340 s of one core a sample (T1). It now runs short
  transients with a 10 ns settling time and an 8 ps step, judges leakage-only runs, stops at
  -65 dBc, and reads the wanted sideband from one 10 ns window of a 100 MHz baseband. In
  mismatch sample 1 that window read 0.17 dB below the nominal 20 MHz sideband deck at tt and
  1.8 GHz and 0.12 dB below at 0.6 GHz, so the leakage in dBc is about that much
  pessimistic.

Settling after the LO starts
----------------------------

- The sideband deck records 30 ns after the LO starts. Run on to 480 ns (tt, 1.8 GHz), the
  image phasor of that record differed from one taken 400 ns later by -61.9 dBc of the
  wanted sideband, the CIM3 phasor by -62.0 dBc, and at ss_hot by -62.8 and -61.2 dBc, with
  the wanted sideband 0.039 dB off. The LO buffers' bias1 fell 15 to 22 mV and settled with
  about 100 ns, and both sink gate nodes rose 3.4 to 5 mV. Runs with one node held by an
  ideal source (exploration only) split the cause: bias1 held changed nothing, the two sink
  gate nodes held gave -84 and -92 dBc. The bias1 shift is common mode to every pair.
- Cause: when the LO starts, the limiting tails t5 and t6 rise 0.1 to 0.25 V and push
  charge through the sinks' Cgd into sink_gm and sink_sw, which then settle with their
  filters (20 kohm into 4 and 2.7 pF).
- Fix: each filter keeps its corner with a third of the resistance and three times the
  capacitance, so the same charge moves the node a third as far. A MIM trial gave -71.6 and
  -71.0 dBc at tt. The added capacitance is NMOS gate (1000 and 640 um2 a buffer), which
  sits in inversion at the line's Vgs at every corner and takes about 40% of a MIM's
  charge at turn-on. Settling bench now: -69.3 dBc image (tt, 1.8 GHz), -70.2 dBc CIM3 and
  0.016 dB (ss_hot, 1.8 GHz), run S2.

Power-down and turn-on
----------------------

- The first turn-on bench read a power-down current of 45 mA and a turn-on of 0 ns: the
  shared drive include set ``en_rise=0`` after the deck's own ``en_rise=300n``, so en was
  high from the start. The default now lives in each deck, and the turn-on measure fails
  when the wanted sideband is already there in the baseband period before en rises.
- With every bias line pulled to zero in power-down, the first turn-on took longer than
  the 1.25 us record at ss_cold (the output appeared about 850 ns after en rose) and about
  1.05 us at ff_hot. A run of the macro with no LO showed the order: nbias recharging the
  balun and follower sink filters through 10 kohm (some 400 ns), the vdd/R loop amplifiers
  slewing their 2.7 pF PMOS gates down from vdd on 4 uA, the constant-gm line charging the
  buffers' larger sink filters from 24 uA, and the buffers' 36 kohm bias1 divider
  recharging 3.3 pF of coupling capacitors a side.
- A 40 uA loop tail slewed faster but put the loop amplifier's input pair in triode at
  ss_cold, where the loop lost regulation (the swing line at 170 uA a unit). Kept: one
  20 uA unit, the loop PMOS at W = 60 um, L = 0.5 um (a quarter of the gate area), their
  line copies at twice the current into four-unit diodes, the constant-gm copy at four
  times the core into a four-unit diode, xrnb at 2.5 kohm, the balun and follower sink
  filters at 5 kohm (their noise stays at baseband, away from the output band), and the
  bias1 divider at 12 over 38 kohm. Turn-on is then 860 ns at ss_cold and 710 ns at ff_hot
  (1.8 GHz), inside the 1 us row. The last part is the image settling with the sink filters'
  time constant near 90 ns, which the LO kick needs, so the 200 ns aim is not met.
- With the 20 uA tail, the loop amplifier's mirror-side input device had 0.056 V of Vds at
  ss_cold behind a 4 um PMOS load, and the reference offset grew to 0.9%. The loads are
  16 um wide now (law 0.2938 at ss_cold, phase margin 86.9 degrees or more).
- en reached only an inverter, so an open pin left the macro undefined. Five long NMOS in
  series pull it low (the macro powers down), and a driven-high en sinks 1.2 to 2.8 uA.

Quad gate bias
--------------

- At ff, 1.98 V, 85 C, low passives and 0.6 GHz the quads' Vds - Vdsat at the LO zero
  crossing was -0.0045 V with qbias at 0.94 vdd, because the load drop is 0.29 vdd while
  qbias keeps 0.94 of it. qbias now comes from a divider that returns through a two-unit
  NMOS diode. A ratio of 0.9 with a 20 um header moved the margin to 0.0056 V only, because
  the diode's Vgs is near 0.75 V there and the header took 9% of the top resistor. With
  0.88 and a 60 um header: 0.011 V there, and the baseband pair keeps 0.026 V at ss,
  1.62 V, 85 C, low passives (mixer bench).

LO balun
--------

- The first cut had 46 to 62 degrees of phase error at 1.8 GHz. The sink capacitance
  turned the single-ended input's common mode into output common mode, which the second
  pair could not reject. A small cancel network from lo_in into both first-pair drains
  (1 pF block, 52 fF and 9 kohm) fixed it.
- Third harmonic of -27 to -37 dBc at ss_hot: the first pair went into triode at the LO
  crest at 1.62 V. The gate bias was lowered and the loads resized.
- Third harmonic stuck near -45 dBc: the junction capacitance of the driven source node
  swung 0.24 V. The first pair now takes its drive from a tap at 0.65 of the termination.
- Inline comments starting with ``*`` are not comments on an ngspice device line. The
  project uses ``;`` or ``$``.

LO buffer
---------

- AM-PM was 0.6 to 0.7 degree at the weak edge at ss_hot. The Miller capacitance of each
  stage changes as the next one compresses. Cross-coupled MIM neutralisation (stage 1 just
  under its Cgd, stages 2 and 3 about twice) and a faster stage 2 brought it to 0.36 degree.
- Compression of a 0.67 dB step was 0.047 dB at tt, because the last sink's current rises
  with drive. Moving gain ahead of stage 3 gave 0.027 dB.
- The first tail sat at 0.21 V at ss_cold with the input bias at 0.70 vdd. It is 0.76 vdd
  now (0.31 V or more).
- At slow FETs with low resistors and capacitors, 85 C and 1.62 V (a crossing, not a
  sign-off corner), compression was 0.066 dB against 0.04 dB. Closed by the second cut
  below (the crossings run gives under 0.01 dB there).
- Offsets added up through the DC-coupled stages. One of four tt mismatch seeds in the
  block bench gave 8.6 degrees of duty-cycle error at the quad gates at 1.8 GHz. Closed by
  AC-coupling every gain stage (second cut, below).

Mixer
-----

- The sinks were in triode at a 1.0 V baseband common mode, because the pair's Vgs with
  body effect is 0.89 to 0.93 V. The common mode is 1.13 V.
- The stack did not fit with qbias at 0.92 vdd, because the quad Vgs with body effect is
  about 1 V. qbias was 0.96 vdd in the first cut and is 0.94 vdd now, with the load drop
  held at 0.29 vdd by the vdd/R sinks.
- The first cut gave -12.2 dBm at ss_hot in the block bench. The if-node capacitance of
  90 um quads and quads in triode at the LO crossing were the cause. 40 um quads, a pair at
  L = 0.25 and a 10% lower load gave -9.76 dBm.
- Copies made with ``m=`` take one unit's mismatch draw. Every ``m=N`` in the macro now also
  carries ``mult=N``, which the kit's models use to scale the mismatch to the whole area.
- At ff, 1.62 V, 85 C with high resistors and capacitors (a crossing) the block bench
  gave -10.42 dBm. With the mixer sinks on the vdd/R line the sideband bench gives
  -9.24 dBm there (``make crossings``).
- The modulation index was 0.659 at ff_cold against the 0.65 budget (mixer bench). The
  degeneration segments went from l = 7.6 to 7.85 um (about 3% more resistance). That gave
  0.647 at ff_cold, CIM3 of the whole modulator at ff_cold moved from -36.2 to -36.4 dBc, and
  the output at ss_hot fell from -9.55 to -9.71 dBm (sideband bench at 1.8 GHz).
- The quad gates load each LO side with 83 to 94 fF, well under the plan's 0.24 to 0.32 pF,
  so the buffers' last stage has more bandwidth than budgeted.

Benches
-------

- The model bench moves every deck's record to start 230 ns after the LO. Its first run
  failed in the LO chain deck, because the reference-current measures at 30.1 ns fell before
  the saved window. The measures' at, from and to times now move with the record.
- The mixer bench and the sideband deck run a 50 ns record, one period of the 20 MHz
  baseband, which holds whole LO periods only where the LO is a multiple of 20 MHz. The
  model sweep's first run failed at 0.65, 0.75, 0.85, 0.95 and 1.05 GHz. The model bench
  now runs the baseband at 25 MHz where 20 MHz does not fit.

- The first whole sign-off with the settling and turn-on benches (S2) took 25 minutes on
  8 cores, with its spec phase at 1053 s and its planted faults at 454 s, against a 20 minute
  aim. The six settling runs took some 300 s each at a 4 ps step, and the model bench ran
  its four decks one after another at 230 ns, which the model fault repeats. The settling
  bench now runs at 8 ps (its figures moved by under 0.2 dB at tt and ss_hot, 1.8 GHz, at
  120 s a run), and the model bench runs the sideband deck beside the LO chain and the two
  mixer runs beside each other. The two turn-on runs started last and ended the spec phase,
  so the turn-on bench runs at a 20 ps step, which gave the same turn-on times as 10 ps
  (860 and 710 ns) and a power-down current of 1.61 against 1.63 uA at ff_hot.
- With those steps, CI on a clean clone of f2f3cc8 still took 28 minutes on 8 idle cores:
  spec 1227 s and faults 329 s. The runs start in the order of the rows, so the two turn-on
  runs, the longest, started after 913 s and ended the spec phase, and the model bench's two
  decks at a time put twelve simulations on eight cores while the settling runs were under
  way. The model fault reran the model bench at its four LOs. The turn-on rows now come first
  among the own rows, and the model fault aims at an own row on a short bench, the model
  fitted from the block benches' 30 ns records at 1.8 GHz without the sideband deck
  (``model_fit``, about a minute).
- CI on a clean clone of 0d0fbe7 then took 21.7 minutes: spec 1121 s, faults 68 s, and the
  quadrature generator's sign-off about 105 s after it. Every run takes about twice its
  single-run time when eight run at once, and the fit-only model bench, whose row came late,
  started last. That bench's row now follows the turn-on rows, and CI runs both sign-off
  configurations at once, so the generator's runs fill the cores that the modulator's last
  runs leave idle.
- That gave 21.6 minutes on a clean clone of 210d65d (spec 1210 s with both configurations
  at once, faults 67 s), the same as before. The sideband deck takes 36 s of one core alone
  and 80 to 100 s when eight runs share the machine, so the run is bound by its total work,
  about 8,500 run-seconds, and not by the order. The model bench is about a quarter of it.
  With every record at 30 ns it would cost a quarter as much and bring CI near 18 minutes,
  but the model's agreement row would then miss by 8.5 to 26 dB, so the bench keeps 230 ns
  and CI stays over its 20 minute aim.
- The trim search adds about 16 x 8 whole-modulator runs to sign-off, which would have
  taken CI well over 25 minutes (T1). The sideband deck's largest step went from 4 to 8 ps.
  Its 20 corner runs (5 corners, 4 LOs, the design before the trim DAC, ``signoff sim`` of
  the sideband bench at both steps) moved the output and power by under 0.01 dB and CIM3 by
  0.10 dB at most. Image rejection moved 0.1 dB or less wherever the image is above -56 dBc,
  and up to 0.72 dB at images of -64 to -73 dBc (ff_cold, 1.8 GHz). No row's worst figure
  moved by more than 0.10 dB (CIM3 at ff_cold, 1.8 GHz, -39.74 to -39.84 dBc), and one run
  takes about two thirds of the time at 8 ps. The model bench's 230 ns records run at 8 ps too
  (``--largest-step``), because they are a quarter of CI's work.
  With the DAC in place and both at 8 ps, the model's agreement at tt was 0.72, 0.84, 0.90
  and 0.23 dB at 0.6, 1.0, 1.1 and 1.8 GHz (``signoff sim`` of the model bench), against
  0.13, 0.80, 0.79 and 0.20 dB in S2 at 4 ps before the DAC, and the 2 dB limit.
- CI with the trim took 70 minutes on a clean clone of 5ea56de and 64 minutes on one of
  195c10c (S3), on a machine that runs one sideband deck in 76 s alone at 8 ps, against 36 s
  at 4 ps on the machine of the earlier 21 to 23 minute runs. S3's logs put the work at
  about 29,000 run-seconds in the modulator's configuration: sideband 8,600, trim 5,900,
  model 3,900, settling 3,700, LO chain 2,200, turn-on 1,900, the rest under 1,000 each. Before the change
  the sideband and model work would have been about half again as large at 4 ps, which is
  about what the trim adds, so the whole is near the earlier run's. The 25 minute target
  was not measured on a comparable machine.
- The sideband deck had a ``.tran`` card and ran the analysis again from its control block.
  The second run failed the power measure and doubled the CPU time. The analysis now runs
  from the control block only.
- A sine LO that starts at its crest charges the coupling capacitors in the operating point,
  and the offset decays for about 20 ns into the record. Every LO source starts at its mean
  (the Q sources of the mixer bench start three quarters of a period late).

- Before the drawn mixers added their work, CI's work was cut where no row moved (D9).
  Every transient bench but the noise deck now solves with KLU. On the sideband deck at tt
  and 1.8 GHz it gave the same figures to the last printed digit as the default solver in
  93 s against 106 s, and the mixer and LO chain benches at tt matched S3 to the last
  digit. The LO chain deck went from a 4 to an 8 ps step: over its 20 runs (5 corners,
  4 LOs) no row moved by more than 0.015 dB (``lo_h3``, ss_hot, 1.05 GHz), 0.0042 degree
  (``lo_skew``) or 1 mV. The mixer bench stays at 4 ps, because at 8 ps its CIM3 moved
  0.096 dB at ff_cold and 1.8 GHz and its LO leakage, which the drawn mixer's own row
  judges, moved up to 0.35 dB at -70 dBc.

- The cuts were not enough. CI on a clean clone took 75.8 minutes with the drawn mixers
  (S4), against 64 minutes in S3. New work: the mixer's own sign-off (its DRC, LVS and ten
  runs of the mixer bench, each about 2.3 minutes in S4), the settling rows at ff_cold
  (two runs of about 10.5 minutes each) and a slower sideband deck (99 s at tt and
  1.8 GHz with one other run beside it, against the 93 s of the KLU comparison above). The mixer bench still runs twice,
  once in each configuration, with the same netlist. Not yet done: taking its rows into
  one configuration, and finding the rest of the difference.

Bias
----

- The first start-up injected into the core's NMOS diode, which stacks a PMOS and an NMOS
  diode across the supply. At ss_cold that gave a false operating point at 0.19 uA, which
  the bias bench showed. The start-up now pulls the PMOS diode down alone.
- An early constant-gm core in moderate inversion gave 1.32 times the typical current at
  ff_hot, short of the 1.4 to 1.7 the gain stages need. The core runs in strong inversion
  (W/L = 2, K = 4).
- Even in strong inversion the long-channel core does not hold gm R constant for the
  L = 0.15 um buffer pairs: at ff_hot a stage's gain fell to 0.78 of typical (mixer bench
  with internal probes). The buffer carries the margin in gain instead (below).
- A PMOS diode above the vdd/R resistor leaves no headroom at 1.62 V and -40 C, so the
  amplifier drives the PMOS gate directly. Its tail comes from the bench current, so the
  loop has no zero-current state.

LO buffer and mixer, second cut
-------------------------------

- The plan expected 0.16 V peak differential at a buffer input. The chain delivers 0.039 to
  0.085 V, so three stages passed 0.41 dB of a 0.67 dB step at 35 mV (mixer bench, tt).
  Four stages gave 0.033 dB at tt but 0.18 dB at ff_hot, five stages 0.0006 dB at tt and
  0.030 dB at ff_hot.
- With stages 1 to 3 DC-coupled, the stage 2 tail sat at 0.13 V at ff_hot and 0.065 V at
  ss, 1.62 V, 85 C, low passives, because each stage's output is one load drop lower and
  the constant-gm current is highest there (review case C1). AC-coupling every gain stage
  cost about 2.5 dB at ff_hot (0.062 dB of compression), so a sixth stage was added, paid
  for by 0.4 mA less in the last stage, 0.3 mA less in the fourth and 0.2 mA less in the
  fifth. Compression is now under 0.01 dB at every corner in the mixer bench.
- The crossings run found the buffer input at 0.030 V at ff, 1.98 V, 85 C, low passives
  and 0.035 V at ff, 1.62 V, 85 C, high passives (1.8 GHz), under the 0.035 V at which the
  mixer bench took the compression. The mixer bench now drives its buffers at 0.028 V and
  the ``lo_chain.buffer_in_v`` row holds the chain to that level. Compression there is
  under 0.001 dB at ff_hot and at ff, 1.98 V, 85 C.
- The LO chain mismatch run had 14.9 degrees of duty-cycle error at the quad gates in the
  worst of 16 samples, from offsets added up through the DC-coupled stages, while the I/Q
  phase moved under 1 degree. With every gain stage AC-coupled, ``signoff sim`` of lo_chain
  at tt with 16 samples gives a duty-cycle error of -0.91 to 1.27 degrees at 0.6 GHz and
  -0.65 to 1.03 degrees at 1.8 GHz, skew (both edges) of -0.64 to 0.40 and -0.82 to 0.30
  degrees, and quad balance within 0.16 dB (schematic, extracted generator).
- The lo_chain skew figure took rising crossings only, so a duty-cycle error read as skew
  (up to 10 degrees in the mismatch run, while the I/Q phase moved under 1 degree). It now
  takes the mean of both edges.
- The reference currents are printed at the start of each record. A measure at exactly
  30 ns, the first saved point, failed as out of interval; it is taken at 30.1 ns.

Noise estimate
--------------

- Counting the LO chain's gate noise at the LO off over the real quad gate slope gave phase
  noise of -109.6 dBc/Hz at 1.8 GHz, about 28 dB worse than the final estimate. The buffer's
  small-signal gain at the LO off is 719, but its last two stages limit, so the LO's edges see
  a slope gain of only 28.7. The noise of the balun, the filter and the first four buffer
  stages is now taken over the slope the gates would have if the chain stayed linear, which
  is jitter at the limiter's input (``doc/noise.rst``).

Layout of the quadrature generator
----------------------------------

- Magic's ``load CELL`` reads a same-named ``.mag`` from the working folder if one is left
  there, so the script creates the cell first.
- Inner nets of the band subcircuit are renamed on the extracted layout (``xlow/s0`` becomes
  ``xlow_s0``) and the sign-off does not rewrite a probe two levels down, so the LO chain
  bench lost its switch-drop probes. The 0 degree switch's two sides are ports of the band
  subcircuit now, joined to named nets of qgen.
- The first drawing added -0.23 to -0.42 degree of phase error at every corner and LO,
  always of one sign, against about -0.01 degree on the schematic. Its filter rows ran in
  the mirrored order 0 1 2 3 3 2 1 0, so 270 degrees never sat beside 0 degrees. Between
  neighbours in a row the extraction gave about 3.9 fF, but only 0.74 fF between 270 and
  0 degrees. The rows now follow the phase ring (0 1 1 2 2 3 3 0, with grounded dummies
  at the ends, and the capacitors shifted by one place), and the output bias drops cross
  the whole channel behind screens. The phase error is within 0.03 degree (worst -0.029 at
  ff_hot and 1.1 GHz, ``signoff sim signoff/qgen.toml qgen`` at the five corners), and the
  area grew from 60,473 to 65,340 um2.
- With the mended rows the LO at the buffer inputs fell to 0.0279 V at ff_hot and 1.8 GHz
  in S4, under the 0.028 V own row (the level the mixer bench drives its buffers at), from
  0.029 V in S3. At the six crossings it fell by 1.3 to 2.0 mV at 1.8 GHz (X1 against X2).
  One ``signoff sim`` of the LO chain bench at ff_hot and 1.8 GHz gave 0.0279 V with the
  mixer as its schematic and at a 4 ps step too, and 0.039 V with the generator as its
  schematic, so the drawn generator's outputs lose about 28% there. The extraction of the
  drawing before and after the mend (``signoff extract`` of both, capacitance only) gives
  57 to 59 fF on each output before and 67 fF after, most of it to vss from the new
  screens, and 6 to 8 fF more on each filter node. Three trial drawings, each with zero
  DRC errors and an LVS match, were run on the LO chain bench at ff_hot and 1.8 GHz and on
  the generator's bench at a few corners. None has landed, because none has been through
  a whole sign-off yet, so the row stays open (``signoff/pending``).

  1. Screens narrowed to 0.14 um and moved from a 1.0 to a 1.6 um pitch: outputs 55.5 fF,
     0.0289 V, phase error -0.011 and -0.020 degree (tt and ff_hot, 1.1 GHz). On the way,
     a via centred on a half grid step came out as a 0.275 um via2 with no cut, which left
     the output bias resistor's vcm ends open in LVS. Every cut is now snapped to the grid
     in that drawing.
  2. Drops to the filter tracks stop at their own track, four from each side, and the
     output drops at the last screen: outputs 52.9 fF, 0.0293 V, phase error -0.023 and
     -0.036 degree. 270 and 0 degrees now couple about 0.1 fF less than the other pairs.
  3. Each channel has its own screen pitch (1.3 to 2.0 um) and the drops to the second
     stage's tracks stop at the last screen: outputs 51.6 fF, 0.0294 V, phase error
     within -0.039 degree at ff_hot, ff_cold, tt, ss_hot and ss_cold where run, area
     72,268 um2.

  So 15 fF less on each output gives only 1.5 mV. Most of the 28% lost against the
  schematic lies elsewhere, for example on the filter input nodes, which carry about
  131 fF each. The output tracks run about 335 um to the output bias resistor at the far
  end, and moving that resistor into the band gap would shorten them by about 100 um. In
  one of those runs the generator's bench printed exactly 0 degree and -142 dBc at tt and
  1.0 GHz, where a plain Fourier sum of the same record gave about 0.007 degree. The bench
  gives 0.0039 degree there on the landed drawing. That measurement has not been looked
  into.

Layout of the mixer
-------------------

- The kit's LVS rejects the ideal capacitors that stood for wire loads inside the mixer and
  the trim DAC, so they left both schematics. The extraction gives the drawn cell's own
  wiring, and the routes between blocks stay in ``circuits/routes.spice``.
- Magic gives every finger its own device, about 440 in the mixer. The sign-off simulates
  a copy with parallel fingers on the same four nets merged (``proquad/extracted.py``). A
  sideband run at tt and four LOs took 6 min 31 s on the unmerged extraction and 2 min
  07 s on the merged one (four runs at once), with every figure within 0.0001 dB.
- Wire drops are sized by arithmetic, because the extraction has no resistance. The first
  trunks were too narrow, and metal3 straps and wider trunks added 12 fF to each
  common-source node. A second trace of the drawing, path by path with the currents of
  the mixer's own runs, found the degeneration's ends on one small via stack and a metal1
  strap: 7.4 mV at tt and 9.5 mV at ff_cold at the signal crest, and about 6 ohm in series
  with the 185 ohm degeneration that no simulation saw. Each resistor end now has its own
  via arrays up to a metal3 strap, the source trunks are 8 um wide below the pair array,
  and the IF taps have more cuts. Every net is now at 5 mV or less at ff_cold crest
  (datasheet, section "Layout"), with 0.1 fF more on each common-source node. A metal3
  strap over the source bus would have added 1 to 2 fF to the common-source nodes and was
  left out.
- The first drawing leaked the LO at -48.6 dBc at tt and 1.8 GHz in the mixer bench,
  against -65.5 dBc on the schematic and the -60 dBc own row. Capacitances of the merged
  netlist were edited and the bench run again to find the cause. The double-balanced
  cancellation needs the cell to map onto itself when com_p and com_n are exchanged
  together with the two gates, the two baseband inputs and the two sources, while the IF
  nodes stay. With every capacitance made symmetric in that sense the bench gave -64.8 dBc.
  The gates carry a large common-mode 2LO component and the common-source nodes a 2LO
  ripple. Whatever of them reaches one side more than the other is commutated down to the
  LO.

  1. The quad rows were mirror images, so both end diffusion strips fell on com_p (drain
     area 1.006 against 0.825 um2 a finger, and more wiring). Row B now is row A turned
     through 180 degrees with com_p and com_n exchanged: -58.4 dBc.
  2. bb_p's gate line ran over the pair's top contacts, next to the qbias line and the quad
     gate routes (1.23 fF from bb_p to the gates against 0.14 fF from bb_n), and the qbias
     line passed src_p only. Both pair rows now share one bus order, vss strips screen the
     array's top and bottom edges, and the gate lines run the whole array. With vss strips
     also beside both baseband trunks the trim DAC's com_p line ran next to one of them,
     and com_p gained 0.9 fF to vss: -60.4 dBc.
  3. Those side strips were removed and the DAC lines moved 2 um away (kept): -62.9 dBc at
     tt and 1.8 GHz, and -62.8 dBc at worst over the five corners and both LOs in the
     mixer's sign-off with the push-pull output stage. The area grew from 10,819 to
     11,067 um2.

  What is left is mostly com to IF (1.6 fF), which alone moved the figure by 0.2 dB.
- The drawn mixer costs output and CIM3. Each common-source node carries about 138 fF in
  the drawing, where the schematic had only its junctions. On the sideband bench at 1.8 GHz the output fell from -5.48 to -5.88 dBm
  at tt and from -6.74 to -7.12 dBm at ss_hot, and CIM3 at ff_cold went from -40.46 to
  -39.02 dBc (``signoff sim`` at the five corners, schematic against the drawn mixer
  before its balance was mended).
- The trim's hold over the band fails with the drawn mixers: the codes that the search
  finds at 1.8 GHz leave -46.67 dBc at 0.6 GHz in sample 7 against the -50 dBc row, and
  -47.51 and -49.33 dBc in samples 5 and 8 (S4, worst in S3 -51.8 dBc). The best codes at
  the two LOs lie apart by up to 8 steps (sample 7: I at -2 against -10). The mixer's own
  leakage without mismatch moves with the LO (-62.7 dBc at 1.8 GHz against -71 dBc at
  0.6 GHz), but that is about one step, so the mismatch itself must act differently on
  the drawn cell, for example through the 138 fF on each common-source node. The cause
  is not shown yet, and the row is open (``signoff/pending``) with no attempt made yet.
  The searches got harder too: 12 of the 16 at 1.8 GHz stopped at the 8-run limit, the
  worst trimmed sample reached only -56.6 dBc (-65.2 dBc in S3), and sample 16 ended at
  -59.0 dBc after starting at -64.0 dBc, which a search that keeps its best run should
  not give. Note that the mismatch samples are not the same draws as in S3 (each sample's
  untrimmed leakage and DAC steps differ), so the samples cannot be compared one by one.
