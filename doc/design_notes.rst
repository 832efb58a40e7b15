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

   Linearity was kept, because it protects image rejection (R1). The buffers have a gain of
   27 to 52 at 1.8 GHz, so the quad gates still see 0.84 V at tt in ``make lo-chain`` and
   the skew stays under 0.1 degree. The row stays open. More second-stage current or a
   higher filter impedance are the next candidates.

Output power at ss_hot (ssb_output, target -8 dBm against the -10 dBm limit)
   The first integration gave -10.16 dBm at 1.8 GHz at ss_hot (sideband bench). The
   follower coupling lost 12% into the follower gate with 1 pF, and the follower passed
   0.61 of its gate swing into 50 ohm a side. A 2 pF coupling capacitor and 300 um followers
   at 6.5 mA gave -9.55 dBm, and -9.71 dBm after the mixer's degeneration was raised (below).
   The limit is met, the plan's -8 dBm target is not. The mixer
   block bench shows the quads in triode at the LO crossing at 1.62 V when the load drop
   is raised, so the load is 138 ohm (0.6 V of drop at ss_hot), not the plan's 0.6 to 0.7 V
   at every corner.

Third harmonic at the filter input (``lo_chain.h3_filter_dbc``, -46 dBc at 0.6 and 1.05 GHz)
   In ``signoff run`` the LO chain bench gives -44.8 dBc at ss_hot and -45.1 dBc at ss_cold
   at 1.05 GHz, with the source's own -50 dBc third harmonic applied at its worst phase. The
   balun's own third harmonic at ss_hot is -48.7 dBc in its block bench, short of the -55 dBc
   it would need for the sum to hold -46 dBc. The skew this line protects stays under 0.3
   degree at every corner. No attempt on this row has been made yet, and it is listed.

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
- Open: at slow FETs with low resistors and capacitors, 85 C and 1.62 V (a crossing, not a
  sign-off corner), compression is 0.066 dB against 0.04 dB.
- Open: offsets add up through the DC-coupled stages. One of four tt mismatch seeds in the
  block bench gave 8.6 degrees of duty-cycle error at the quad gates at 1.8 GHz. The mean
  crossing, which sets image rejection, does not move.

Mixer
-----

- The sinks were in triode at a 1.0 V baseband common mode, because the pair's Vgs with
  body effect is 0.89 to 0.93 V. The common mode is 1.13 V.
- The stack did not fit with qbias at 0.92 vdd, because the quad Vgs with body effect is
  about 1 V. qbias is 0.96 vdd.
- The first cut gave -12.2 dBm at ss_hot in the block bench. The if-node capacitance of
  90 um quads and quads in triode at the LO crossing were the cause. 40 um quads, a pair at
  L = 0.25 and a 10% lower load gave -9.76 dBm.
- Copies made with ``m=`` take one unit's mismatch draw. Every ``m=N`` in the macro now also
  carries ``mult=N``, which the kit's models use to scale the mismatch to the whole area.
- Open: at ff, 1.62 V, 85 C with high resistors and capacitors (a crossing) the block
  bench gives -10.42 dBm.
- The modulation index was 0.659 at ff_cold against the 0.65 budget (mixer bench). The
  degeneration segments went from l = 7.6 to 7.85 um (about 3% more resistance). That gave
  0.647 at ff_cold, CIM3 of the whole modulator at ff_cold moved from -36.2 to -36.4 dBc, and
  the output at ss_hot fell from -9.55 to -9.71 dBm (sideband bench at 1.8 GHz).
- The quad gates load each LO side with 83 to 94 fF, well under the plan's 0.24 to 0.32 pF,
  so the buffers' last stage has more bandwidth than budgeted.

Benches
-------

- The sideband deck had a ``.tran`` card and ran the analysis again from its control block.
  The second run failed the power measure and doubled the CPU time. The analysis now runs
  from the control block only.
- A sine LO that starts at its crest charges the coupling capacitors in the operating point,
  and the offset decays for about 20 ns into the record. Every LO source starts at its mean
  (the Q sources of the mixer bench start three quarters of a period late).
