Design review
=============

The plan was reviewed before any circuit existed, by reading and hand or numpy
arithmetic with the kit's model parameters, with no circuit simulation. A second
reading of the plan against the specification found two more cases (S1, S2). The
first cut's transistors were then read and run at the locked corners and at seven
crossings (R7 to R11), and the plan's bias change was reviewed by reading (B1 to B5).
The change built from it, with its departures from the plan, had one more review by
reading and arithmetic (C1, C2). The tables keep every case that held, its fix, and
the bench or row that now covers it. Rows named ``lo_chain.*``, ``mixer.*``,
``bias.*``, ``startup.*`` and ``bias_loop.*`` are the project's own rows in
``signoff/proquad.toml``; ``qgen.*`` is the quadrature generator's own configuration
``signoff/qgen.toml``. The other rows are the specification's.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An LO third harmonic at the filter input becomes I/Q zero-crossing skew after
       limiting, because the RC-CR stage low-passes I and high-passes Q. A hard-switched
       balun (third harmonic of -20 to -28 dB) gives 3 to 10 degrees at 0.6 GHz.
     - high
     - The balun runs linear, with degenerated pairs well below full switching. Its third
       harmonic at the filter input must be -46 dBc or lower at the bottom of each band,
       and all limiting gain sits after the filter.
     - ``lo_chain.h3_filter_dbc`` at 0.6 and 1.05 GHz and ``lo_chain.skew_deg`` at
       every corner; irr at 0.6 and 1.1 GHz.
   * - R2
     - A series switch's overdrive is smallest at the LO crest. With the filter at 0.3 V
       of common mode it nearly turns off once a cycle at slow, cold, 1.62 V, which
       compresses the drive and adds odd harmonics.
     - high
     - The filter common mode is 0.15 V (``vcm``) behind MIM coupling capacitors. Every
       input switch is 50 um wide (29 ohm at the crest at ss_cold, under 10% of the
       400 and 500 ohm filter resistors). Idle switches stay off at the trough at ff_cold.
     - ``lo_chain.switch_drop_pct`` at every corner.
   * - R3
     - With a fixed bias current and poly degeneration the modulation index is 1.4 times
       larger at ff_cold than at ss_hot, and DC-coupled followers cap the load drop near
       0.45 V. The output at ss_hot then needs a modulation index that costs CIM3 at ff_cold.
     - high
     - The modulation index is budgeted at ff_cold (0.65 at most). The output comes from
       the load drop instead, with AC-coupled followers and 0.6 V or more of drop.
     - ``mixer.mod_index`` at every corner, cim3 at ff_cold, ssb_output at ss_hot.
   * - R4
     - The mixer stack does not fit at slow, cold, 1.62 V at an LO zero crossing with the
       baseband crest. The quad gates at the buffer's output level leave the baseband pair
       in triode twice per LO cycle.
     - high
     - Bridged degeneration (no DC in the resistor, one sink a side) and quad gates
       AC-coupled to ``qbias`` near vdd - 0.15 V.
     - ``mixer.sat_margin_v`` over the record at every corner, cim3 and function at ss_cold.
   * - R5
     - The LO levels did not close at 1.8 GHz, slow and hot. A 4 mA balun stage gives about
       0.5 V linear, and a 3 mA last buffer stage cannot drive the quad gates to 0.8 V.
     - medium
     - Balun at 3 + 5 mA, three buffer stages in 6.5 mA a path, quad gate capacitance
       counted in the last stage's load, total current kept near 40 mA.
     - ``lo_chain.filter_swing_v`` and ``lo_chain.quad_swing_v`` at 1.8 GHz, power at tt.
   * - R6
     - A single short res_high_po segment has about 2.7% sigma of pair mismatch, mostly from
       its contact head, which is 4.3 mV of baseband offset in the degeneration and more than
       the LO leakage budget.
     - medium
     - Matched resistors are built from several parallel segments.
     - lo_leakage, worst of 16 mismatch samples.
   * - S1
     - The LO input had no harmonic limit. A source third harmonic of -30 dBc, usual for a
       signal generator, passes the linear balun and gives 3.8 degrees of skew by the
       filter model, which with the rest of the budget misses -30 dBc of IRR. A bench with a
       clean sine would pass every row.
     - high
     - The ``lo_in`` pin is specified with a third harmonic of -50 dBc or lower (0.38 degree
       by the model), which a generator meets with a low-pass filter. The balun's own
       contribution is held near -55 dBc, so the sum stays inside the -46 dBc line. The
       sideband bench drives a -50 dBc third harmonic at the phase of largest skew, which
       ``proquad.harmonic`` computes for each LO. In the LO chain bench at tt and 0.6 GHz a
       -30 dBc source harmonic gives 2.6 degrees of skew and the sideband bench gives -31.0 dBc
       of IRR, against -50.2 dBc with the -50 dBc limit (schematic).
     - Every sideband row, ``lo_chain.skew_deg`` and ``lo_chain.h3_filter_dbc``, and
       ``tests/test_harmonic.py``.
   * - S2
     - The PMOS bleed alternative for the load drop cuts off the quad at the baseband trough
       at ff_cold, where the trough side carries only 35% of its bias current while the
       bleed needs about 42%.
     - high
     - No bleed. The followers are AC-coupled (2 pF MIM to their own 0.85 vdd gate bias), and
       the coupling capacitor's bottom plate and wire are counted in the load.
     - ``mixer.sat_margin_v`` and ``mixer.mod_index`` at ff_cold, cim3 at ff_cold.

Review of the first cut's transistors
-------------------------------------

The figures in these cases are the first cut's, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - Every tail was a constant copy of the bench current, so the LO buffer gain (gm times
       a poly load) spread 16.5 dB over the corners. At ff, 1.62 V, 85 C, low passives the
       quad gates saw 0.34 V peak differential at 1.8 GHz, the buffers passed 0.57 dB of
       I/Q amplitude, IRR was -31.9 dBc and the output -12.6 dBm.
     - high
     - The gain stages run from a constant-gm line, the last stage from a vdd/R line, and
       the buffer has six stages (C2). ff_hot is a locked corner.
     - irr, function and cim3 at ff_hot; ``mixer.compression_db``, ``mixer.quad_swing_v``
       and ``lo_chain.quad_swing_v`` at every corner; the crossings run.
   * - R8
     - qbias was a fixed 0.96 of vdd while the load drop was I R_poly, so at ff, 1.62 V,
       85 C, high passives the quads went into triode (Vds down to -0.044 V) and the
       output fell to -10.38 dBm.
     - high
     - The mixer sinks run from their own vdd/R line (``nmix``), so the load drop is a
       fixed share of vdd, and qbias stays a share of vdd (0.94).
     - ``mixer.quad_margin_v`` at every corner; function at every corner; crossings run.
   * - R9
     - The mixer bench looked only at the baseband pairs, with a fixed 0.45 V per side sine
       LO, so it could not see R7, R8 or a sink in triode (0.173 V at ss, 1.62 V, -40 C,
       low passives).
     - medium
     - The mixer bench drives the real LO buffers at the weakest filter output, and gains
       rows on the quads at the LO zero crossings and on the sinks.
     - ``mixer.quad_margin_v``, ``mixer.sink_margin_v``, ``mixer.sat_margin_v`` at every
       corner.
   * - R10
     - The kit's MIM generator clamps w and l to 30 um without an error, and Magic adds
       about 4.5% between a MIM's plates, so the drawn filter would extract away from its
       poles.
     - medium
     - Every capacitor of the generator is built from units of at most 30 um, and the
       units are sized so that the extracted values sit on the poles (low band 617.7 and
       277.0 fF, high band 445.0 and 199.2 fF extracted).
     - ``qgen.phase_irr_dbc`` (quadrature row) and every row of ``signoff/proquad.toml``
       on the extracted generator.
   * - R11
     - The output buffer's comment put the coupling capacitor's bottom plate on the load
       side, while the netlist put it on the follower gate.
     - low
     - The terminals are swapped, so the bottom plate sits on the low-impedance load side
       as the comment says.
     - read.

Review of the bias change
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A constant-gm current is 1.4 to 1.7 times its typical value at ff_hot and at ss,
       85 C, low passives, so buffer headroom and total current must be checked there.
     - medium
     - Power is printed at every corner. Every gain stage of the buffer is AC-coupled to
       its own gate bias, so no tail sits one load drop lower (C1).
     - ``sideband.power_mw`` at every corner; ``mixer.compression_db`` at every corner;
       crossings run at ss, 1.62 V, 85 C, low passives.
   * - B2
     - With constant-gm tails the limited swing I R goes as 1/(mu R), which would lose the
       quad swing at the cold corners.
     - medium-high
     - The last buffer stage runs from ``nswing`` (vdd/R).
     - ``mixer.quad_swing_v`` and ``lo_chain.quad_swing_v`` at every corner;
       ``bias.nswing_law``.
   * - B3
     - Mixer sinks on the constant-gm line would move the modulation index as mu R (0.92
       at ss_cold).
     - high
     - The mixer sinks run from their own vdd/R source, ``nmix``, apart from ``nswing``.
     - ``mixer.mod_index``, cim3 at every corner, ssb_output; ``bias.nmix_law``.
   * - B4
     - A kick-type start-up injects nothing in a bench that starts from an operating point,
       where the reference can sit at zero current.
     - high
     - The start-up has a DC path: a weak PMOS pull-up holds a start node high until the
       core runs, and that node pulls the core's PMOS diode down. The lo_chain and sideband
       benches print the three reference currents at the start of the record.
     - ``startup.ngm_us_share``, ``startup.ngm_ms_share``, ``startup.ngm_dc_share_min`` and
       ``startup.ngm_dc_ua`` at ss_cold and ff_hot.
   * - B5
     - Limiting depends on gain times input over overdrive, so a gain of 15 would leave
       0.054 to 0.075 dB of a 0.67 dB step at ff_hot.
     - low
     - The buffer is held to a compression figure at every corner, taken at the weakest
       input the chain delivers.
     - ``mixer.compression_db`` at every corner.

Review of the built change
--------------------------

The bias block as built, the LO buffer with more stages than the plan's three (the chain
delivers 0.041 to 0.085 V peak differential at a buffer input, not the 0.16 V the plan
assumed, because the balun reaches 0.12 to 0.22 V instead of 0.5 V), and the output
buffer cut from 13 to 10 mA were read by one reviewer with the specification, the plan and
the change. It worked headroom, bias range, start-up, loop stability, compression, budget,
offsets and the output trade by hand and numpy arithmetic and ran no simulation. It found
the two cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Stages 1 to 3 of the five-stage buffer were DC-coupled. At ss, 1.62 V, 85 C, low
       passives the constant-gm current is 1.72 times typical, the stage 1 drop is 0.78 V
       and the stage 2 tail sits at 0 to 0.07 V, in triode (estimate). The mixer bench
       confirmed it (stage 2 tail 0.065 V, 0.13 V at ff_hot). Compression held there
       (-0.002 dB), but the stage ran on half its current.
     - medium
     - Every stage but the last is AC-coupled to the 0.76 vdd bias. The three couplings
       cost about 2.5 dB of gain at ff_hot (compression 0.062 dB with five stages), so a
       third 15 um linear stage was added and the last stage went from 2.9 to 2.5 mA, the
       fourth from 1.3 to 1.0 mA and the fifth from 1.8 to 1.6 mA, which keeps the total
       at 40.9 mA at tt.
     - ``mixer.compression_db`` at every corner and at the crossings.
   * - C2
     - The output stays short of the plan's -8 dBm target at slow and hot (-9.12 dBm at
       ss_hot, -9.37 dBm at ff_hot before the load change), and the load drop cannot rise
       further because the quad margin is 0.036 V at ff_hot.
     - low
     - The quad gate bias went to 0.94 vdd and the load to 148 ohm, and the followers to
       240 um at 5 mA, where wider ones load the mixer more than they add gm. The output is
       about -8.7 dBm at ss_hot and -8.9 dBm at ff_hot. The -8 dBm target is not met and is
       kept as the plan's target, against the specification's -10 dBm.
     - ssb_output at ss_hot, function at every corner.

Checked and found sound in that review: the constant-gm law against the kit's numbers
(1.69 times typical at ss, 85 C, low passives); constant-gm and vdd/R loop headroom at
ss_cold; no zero-current state with the start-up; the vdd/R loops' second pole near 115 MHz
against a crossover of 3 to 6 MHz, with the zero in the left half plane; poly ratio
tracking within 1.5%; the quad swing at the lowest nswing corner; stage 1 and stage 4
headroom; the follower stack at ss_cold; the MIM terminals of the output coupling. The
quad margin at ff, 1.98 V, 85 C was left unsettled; with qbias at 0.94 vdd the mixer bench
gives 0.007 V there (crossings run).

Review of the signed-off design
-------------------------------

The signed-off design was run with its sideband record after 30, 230 and 430 ns, at LOs
between the test points, at other LO levels and at crossings, and one reviewer ran it by
simulation at points a user will apply. Its figures are those of the signed-off design
(schematic, extracted generator). The power-down pin, the settling fix and the new qbias
law came from these cases, and were reviewed before they were built (next section).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The decks record 30 ns after the LO starts while the LO buffers' bias nodes move for
       more than 400 ns. At tt and 1.0 GHz the image read -64.4 dBc at 30 ns and -74.7 dBc
       at 430 ns, at tt and 1.8 GHz CIM3 read -43.3 and -42.5 dBc, and the nominal LO
       leakage at 30 ns was the transient itself. The model's agreement could not close
       while its reference moved.
     - high
     - The LO kicks the buffers' sink gate nodes through the limiting tails. Each sink
       filter keeps its corner with a third of the resistance and three times the
       capacitance, so the kick is a third as large. No filter was shortened.
     - ``settle_image``, ``settle_cim3`` and ``settle_usb`` (settling bench at tt, ss_hot
       and ff_hot, 0.6 and 1.8 GHz); ``model_agreement``.
   * - D2
     - At ff, 1.98 V, 85 C, low passives and 0.6 GHz ``mixer.quad_margin_v`` was
       -0.0045 V. The crossings run took that crossing at 1.8 GHz only.
     - medium
     - qbias is 0.88 vdd plus 0.12 of an NMOS diode's Vgs, so it rises more slowly than
       vdd and follows Vth. The crossings run takes every bench with an LO at 0.6 and
       1.8 GHz.
     - ``mixer_quad_headroom`` at the ff_hot_max crossing at both LOs in
       ``doc/crossings.rst``; ``mixer_headroom`` at ss_hot and ss_hot_low.
   * - D3
     - The out_p/out_n DC level ran from 0.461 V (ss_cold) to 0.863 V (ff_cold), and the
       pin table gave only about 0.65 V at tt.
     - medium
     - The sideband bench prints the output common mode, and the pin table and datasheet
       give it per corner with the AC coupling a PA driver needs.
     - ``sideband.out_cm_v`` in the sign-off run; read.
   * - D4
     - The baseband pairs left saturation above about +55 mV of common mode at ss_hot and
       0.6 GHz, and CIM3 reached -36.5 dBc at 500 mV peak differential at ff_cold and
       1.8 GHz. The rows held at ±100 mV.
     - medium
     - A recorded run of the baseband common mode (±100 mV) and amplitude (up to 500 mV
       peak differential) at the five corners at 0.6 and 1.8 GHz, in the datasheet. It shares
       one runner module with the LO drive run and the other recorded runs.
     - ``make bb-range`` (``doc/bb_range.rst``).
   * - D5
     - The model bench's 230 ns records, run for its row and again for its planted fault,
       took most of CI (spec 1620 s and faults 852 s in a loaded run).
     - medium
     - The decks' own records are settled to the settling rows, but the model is compared
       on images 65 to 73 dBc down, which the 30 ns records do not resolve (8 to 26 dB of
       error, against 0.2 to 0.9 dB at 230 ns). The model bench keeps 230 ns and runs two
       decks at a time, the settling and turn-on benches run at 8 and 20 ps steps, and the
       model's planted fault aims at a short fit-only bench.
     - the time of a whole CI run; ``model_agreement``.

Review of the settling, power-down and qbias change
---------------------------------------------------

The change (sink filters with three times the capacitance, the en pin with headers and
pull-downs, and the qbias law) was read by one reviewer with the specification, the plan,
the earlier reviews and the change. It worked power-down current, node states, turn-on
charge and time constants, header resistance, the qbias law and the settling fix by
numpy arithmetic on the kit's parameters and on the runs already made, and ran no
simulation. It found the two cases below. The changes made for them were read again by a
second reviewer (next table).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Turn-on took longer than 1 us. At ss_cold the output appeared about 850 ns after en
       rose and was still moving at the end of the record, and at ff_hot it settled at
       about 1.05 us. The extra sink filter charge (7.2 against 3.4 pC to threshold at
       ss_cold, from 24 uA) and the buffers' 44 kohm bias1 divider recharging about 5.5 pC
       of coupling capacitors a buffer (time constant 218 ns at ss_cold) paced it.
     - high
     - Constant-gm copy at four times the core current, loop PMOS with a quarter of the
       gate area and line copies at twice the current, bias1 divider at 12 over 38 kohm,
       xrnb at 2.5 kohm, balun and follower sink filters at 5 kohm. The turn-on measure
       fails when the output is there before en rises.
     - ``turn_on`` at ss_cold and ff_hot; ``turn_on_aim`` (stretch).
   * - P2
     - The first qbias law (0.9 vdd with a 20 um header) lowered qbias by 5 to 8 mV at
       ff, 1.98 V, 85 C instead of the 24 mV claimed, because the diode's Vgs is near 0.76 V
       there and the header was 9% of the top resistor. D2 moved only to about +0.005 V.
     - medium
     - Ratio 0.88 and a 60 um header: 0.011 V of quad margin at D2, 0.026 V of pair margin
       at ss, 1.62 V, 85 C, low passives.
     - ``mixer_quad_headroom`` and ``mixer_headroom`` at the crossings.

Checked and found sound in that review: 1.35 uA from vdd at ff_hot with en low, every node
defined in power-down with nothing fighting, the core's restart after a power-down
(``startup_en``), loop phase margin, header drops against every bias margin, the NMOS
filter capacitors in inversion at every corner (0.14 to 0.3 V above their threshold), the
filter resistor noise at the sink node at 20 MHz (0.97 against 1.75 nV/sqrt(Hz)), and the
settling rows. Not checked: mismatch, settling at ss_cold and ff_cold, turn-on at 0.6 GHz,
supply ramps with en low, and en floating.

Review of the turn-on changes
-----------------------------

The changes made for P1 and P2 were read by a second reviewer with the same documents, by
numpy arithmetic on the kit's parameters and on operating points of runs already made, with
no simulation of its own. It found the three low-severity cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With the loop amplifier tail at 20 uA, the mirror-side input device xswa (and xmxa)
       had 0.056 V of Vds at ss_cold, in moderate inversion, because the 4 um PMOS load
       needed 1.34 V of Vsg. The reference offset grew to 8.8 mV (0.9%) there.
     - low
     - The PMOS loads are 16 um wide in both loops. The law reads 0.2938 at ss_cold
       (0.2963 before) and the phase margin stays at 86.9 degrees or more.
     - ``bias_swing_law``, ``bias_mix_law``, ``loop_swing_pm``, ``loop_mix_pm`` at the
       five corners.
   * - Q2
     - en reached only an inverter's gates, so an open en left the macro on, off or
       half-biased, and at mid-rail the inverter alone drew tens of uA.
     - low
     - A weak pull-down of five long NMOS in series holds an open en low (the macro
       powered down). A driven-high en sinks 1.2 to 2.8 uA (ss_cold to ff_cold).
     - read; pin table.
   * - Q3
     - The turn-on, power-down and bias figures quoted for the change came from trial runs
       before the last qbias edit, and ss_hot and ff_cold had not been run for the bias
       rows. The vdd/R law extrapolated to about 0.306 at ff_cold against 0.308.
     - low
     - Every figure in the README and datasheet comes from one sign-off run of the
       committed design. The bias bench reads a law of 0.2999 at ff_cold.
     - the sign-off run named in the README.

Checked and found sound in that review: 40.8 mA at tt, the bias block at 490 to 700 uA,
every vdd path in power-down behind an off device, the core's restart after a 50 ns
power-down, sink_gm and the mixer sink gate as the last nodes to settle at turn-on (within
1 mV some 900 ns after en at ss_cold), the shorter balun, follower and xrnb filters
driving only common-mode gates, and the line copies shared by I and Q. Not checked: supply
ripple, turn-on at 0.6 GHz and at crossings, and power-down at 1.98 V, 85 C.

Review of the LO leakage trim plan
----------------------------------

The trim plan (README, section "LO leakage trim", and the design notes' trim plan) was
read by one fresh reviewer with the specification and the architecture, before any trim
circuit was drawn. The reviewer worked by arithmetic on the kit's model parameters and
on operating points of the mixer at tt, with no simulation of its own, and stopped at
five faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The search does not fit in CI. A sample needs two leakage runs and five to seven
       full sideband records, 215 to 340 s of one core, and 57 to 91 minutes over the 16
       samples. That adds 14 to 34 minutes to a CI of about 23 minutes, against 25.
     - high
     - No full sideband record in the search. Every run is a short transient with a
       10 ns settling time, an 8 ps step, leakage windows of whole LO periods with the
       baseband at its common mode, and the wanted sideband from one 10 ns window of a
       100 MHz baseband. The sideband deck moved from a 4 ps to an 8 ps step, which moves
       no row's worst figure by more than 0.1 dB (design notes), to win back CI time.
     - CI time on a clean clone, in the README; ``trim.simulator_runs``.
   * - T2
     - The stop rule "until a step no longer changes the codes" can cycle. With an
       offset of 0.53 of a step and bit 0 4% strong, Newton sends the I code from 0 to -1
       and back for ever. By the kit's mismatch 2 to 4% of searches cycle, so one of the
       32 searches of a run is more likely than not to break the run limit.
     - medium
     - The search stops when a step leads to codes already judged, keeps the best record,
       and stops at 8 runs in any case.
     - pytest of the search with bit 0 4% strong and weak at offsets of 0.47 and 0.53
       of a step; ``trim.search_runs`` at most 8.
   * - T3
     - At zero code the mixer is not unchanged. The DAC's 63 units (W = 1 um, L = 4.5 um)
       add 2.4 pF of gate to the 3.4 pF of the sink gate filter, so its time constant
       goes from 71 to 121 ns. Turn-on at ss_cold would use most of its 140 ns margin, and
       unequal I and Q codes would settle the two sink gates apart.
     - medium
     - The DAC gates have their own filter from ``nmix`` (a res_high_po and a MIM), so the
       sink filter and the sideband's settling do not depend on the code. The unit stays
       W = 1 um, L = 4.5 um (1.03 uA at tt, 2% sigma), because a quarter of the area left
       the DAC non-monotonic in 3 of 16 samples (design notes).
     - turnon at ss_cold and ff_hot, and once at ss_cold with the I code at 63 (design
       notes); ``trim_dac`` rows; the sideband rows at zero code against their values
       before the DAC (design notes).
   * - T4
     - The temperature hold leaves out the sinks. They carry 64% of the offset variance,
       and their offset current goes with their gm, which rises 1.24 times from 27 to
       -40 C while the DAC current rises 1.02 times. A trimmed -38 dBc sample then holds
       near -53 to -55 dBc at -40 C, not -64 dBc, against the -50 dBc limit.
     - low to medium
     - The budget in the design notes is corrected. The hold is a row at -40 and 85 C on
       the transistor samples.
     - ``trim.hold_dbc``.
   * - T5
     - The noise claim leaves out the sink gate noise. The 21 kohm sink filter puts
       about 18.6 nV/sqrt(Hz) on the gate, which cancels in the sinks but not in a DAC
       that sinks on one side: 13 to 20 pA/sqrt(Hz) at full code against 16.6 of the
       sinks' own, within about 1 MHz of the carrier.
     - low
     - The DAC's own gate filter has its corner near 1 MHz. The noise estimate is run at
       zero code and at full code in both paths.
     - ``make noise`` and ``make noise-trim`` (both codes at 63), 20 MHz from the LO.
   * - T6
     - Found later: with inputs idle from before time zero, a reset pulse with csb high left
       sdo unknown and the first frame unwritten.
     - low
     - rst_n and csb clear the frame state in branches of their own.
     - ``logic_failures``, ``logic_unknown_outputs``.

Checked and found sound in that review: the range (8.1 to 9.8 mV, 6 to 8 sigma) and the
step (0.129 to 0.156 mV, -68.7 to -70.4 dBc for half a step in both paths) at the five
corners, the DAC unit and the sinks moving together over process, monotonicity of the
binary code (the carry into the 32-unit bit is about a 4 sigma event at 3% unit sigma),
two real codes reaching any leakage phasor, the kit's matching giving the model's 1.3 mV,
the codes holding across the LO band, the quad and pair margins at full code (4 to 5 mV
less), and the serial frame against SPI mode 0. Not checked: the register, switch sizes,
the OpenROAD slack, the co-simulation bench, and anything that needs a simulation.

Review of the output stage change
---------------------------------

To give the output the margin that layout will cost, the output followers' plain current
sinks became push-pull sinks: each sink's gate is AC-coupled (0.4 pF, 20 kohm to a bias
line) from the opposite side of the shared load and biased from a one-finger replica fed
150 uA, and the load is 3% lower. One fresh reviewer read the change with the
specification and the architecture before it entered the design, by arithmetic on the
kit's model parameters and a two-node square-law model of the stage, with no simulation
of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The planted output fault (one sink with a tenth of its fingers) no longer fails its
       row. The faulted sink's gate load drops, so its drive ratio rises from 0.58 to
       about 0.93, and the stage loses only 1.9 to 2.3 dB, to about -8.6 to -9.0 dBm at
       ss_hot against the -10 dBm limit.
     - medium
     - The planted fault is now a wiring slip the row sees: one sink's coupling
       capacitor tied to its own side of the load. A copy with it gave -11.0 dBm at
       ss_hot and 1.8 GHz (sideband bench, schematic).
     - the fault ``sink_coupling_own_side`` of ``signoff/proquad.toml``, on
       ``ssb_output``.
   * - O2
     - Three comments were wrong: the follower coupling's high-pass is near 4 MHz
       (20.9 kohm with 2.1 pF), not 11 MHz; 142 ohm a side at 4.0 mA drops 0.57 V, not
       0.55 V; and at ff_cold the output level sits above the replica's Vgs, so the sinks
       run above the ratio's 4.8 mA rather than at it.
     - low
     - Comments corrected.
     - read.
   * - O3
     - Only ss_hot and ff_hot were shown, but the output must reach -8.5 dBm at every
       crossing. The worst crossing before the change was ff_hot_high at -9.22 dBm, and
       CIM3 at ff_cold_high was -38.84 dBc.
     - gap
     - The crossings are run again on the changed design with the drawn mixers.
     - ``doc/crossings.rst``.

Checked and found sound in that review: the sink currents over the corners (3.7 mA at
ss_cold to 5.0 mA at ff_cold, from the replica ratio and the output level), power at tt
(74 to 75 mW by arithmetic), the sink and follower headroom at ss_cold and ff_hot (0.10 V
or more), the added load on the mixer output (about 0.2 pF a side, some 1.5 dB at
1.8 GHz against about 3.2 dB of push-pull gain), the high-pass corners against the
settling and turn-on rows, image rejection and LO leakage (the stage is shared by I and Q
and loads both sides alike), coupling capacitor mismatch (0.03%), power-down leakage,
the 20 kohm resistors' noise (about -191 dBm/Hz at the output) and loop stability of the
cross coupling (loop gain about 5e-4). CIM3 at ff_cold could not be settled by
arithmetic and was left to the runs. The runs after the review gave, on the schematic at
1.8 GHz, -6.74 dBm at ss_hot and -6.51 dBm at ff_hot, CIM3 -40.46 dBc at ff_cold and
72.9 mW at tt (``signoff sim`` of the sideband bench at the five corners).

Repairs from the review of the settled design and of the drawn-core plan
------------------------------------------------------------------------

The cases of the review of the settled design (D6 to D9) and of the review of the
drawn-core plan (E1 to E6) were checked on the design before anything was changed. D8 (the
model's sweep, draws and plots made again on the drawn design) and E6 (the output stage's
coupling capacitors built from units) are not done here: E6 belongs to the drawn output
stage, and D8 waits for the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - D6
     - The settling rows ran at tt, ss_hot and ff_hot, but CIM3 is worst at ff_cold.
     - The three settling rows run at ff_cold too.
     - ``settle_image``, ``settle_cim3`` and ``settle_usb`` at ff_cold in
       ``signoff/proquad.toml``.
   * - D7
     - The drawn generator's I/Q phase error was -0.23 to -0.42 degree at every corner and
       LO, always of one sign. Its filter rows ran in the mirrored order 0 1 2 3 3 2 1 0,
       so 270 degrees never sat beside 0 degrees (0.74 fF between them against about
       3.9 fF between every other pair of neighbours).
     - The rows follow the phase ring (0 1 1 2 2 3 3 0 with grounded dummies at the
       ends), and the output bias drops cross the whole channel behind screens. The phase
       error is now within 0.03 degree at every corner and LO.
     - the own row ``phase_balance`` of ``signoff/qgen.toml`` (within 0.1 degree at
       0.6, 1.0, 1.1 and 1.8 GHz at the five corners).
   * - D9
     - About 40% of CI's work is the sideband runs, 30% the model bench, 20% the
       settling and turn-on benches.
     - KLU in every transient deck but the noise deck, and the LO chain deck at an 8 ps
       step. Each comparison is in the design notes (section "Benches"): no row moved by
       more than 0.015 dB, 0.0042 degree or 1 mV. The mixer bench stays at 4 ps, where
       8 ps moved its CIM3 by 0.096 dB and its leakage by 0.35 dB. The cut was not
       enough: CI on a clean clone took 75.8 minutes in S4 (76.4 in S5) against 64 minutes in S3, so
       this case stays open.
     - CI time on a clean clone, in the README (S4).
   * - E1
     - Extracted devices are renumbered, so the mixer bench's 28 device vectors, and
       through it the model bench, would be lost with the mixer's layout key.
     - The mixer bench reads its devices through one-finger probes whose terminals copy
       the labelled nets through controlled sources. Their vds and vdsat are the
       finger's own, and the currents are one finger's times the finger count. Every
       single-block configuration's bench includes the other blocks' schematics.
     - the mixer rows of ``signoff/mixer.toml`` and ``signoff/proquad.toml``, and
       ``model_agreement``, ``model_irr`` and ``model_fit_irr``, all on the mixer's
       layout key.
   * - E2
     - The estimated routes between blocks would sit in neither drawn cell, and the
       mixer bench never instantiates the top level.
     - ``circuits/routes.spice`` holds every route between blocks once, for the top
       level and for each bench that wires blocks itself (mixer, trim DAC, bias, bias
       loop, start-up and the co-simulation). The mixer's own wire estimates left its
       schematic for the extraction.
     - read; the sideband output with the drawn mixers (README).
   * - E3
     - Extraction with capacitance only simulates no wire resistance.
     - Every DC net of the mixer carrying more than 0.1 mA is sized for 5 mV of drop at
       most, by arithmetic from the kit's sheet resistances.
     - the drop table in the datasheet's layout section.
   * - E4
     - An LO gate coupled unequally to the two IF nodes leaks the LO.
     - The IF pair runs on the cell's axis, the LO gate routes cross it at right angles,
       and vss shields lie between them. The row found more than the plan foresaw: the
       first drawing leaked -48.6 dBc, because the quad's end diffusions and the pair's
       gate lines loaded one side of the cell (design notes). With both halves mapping
       onto each other the worst is -62.7 dBc (tt, 1.8 GHz, S4).
     - the own row ``mixer_leakage`` of ``signoff/mixer.toml``.
   * - E5
     - With one device a finger the extracted modulator runs two to three times slower.
     - ``proquad/extracted.py`` merges parallel fingers on the same four nets into one
       instance with ``m`` and equal ``mult``, keeping every capacitance. A sideband run
       at tt and four LOs on the unmerged Magic extraction took 6 min 31 s against
       2 min 07 s on the merged one (four runs at once), and every figure agreed within
       0.0001 dB.
     - that run, in the design notes; CI time.
