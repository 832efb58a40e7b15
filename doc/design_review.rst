Design review
=============

The plan was reviewed before any circuit existed, by reading and hand or numpy
arithmetic with the kit's model parameters, with no circuit simulation. A second
reading of the plan against the specification found two more cases (S1, S2). The
table keeps every case that held, its fix, and the bench or row that now covers it.
Rows named ``lo_chain.*`` and ``mixer.*`` are the project's own rows in
``signoff/proquad.toml``. The other rows are the specification's.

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
