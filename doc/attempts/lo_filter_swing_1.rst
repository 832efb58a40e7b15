LO at the filter input, attempt 1: input high-pass and full peaking
===================================================================

Row ``lo_filter_swing`` (``lo_chain.filter_swing_v``, at least 0.5 V peak differential at
1.8 GHz). Balun block bench at ss_hot, schematic, from the design notes.

The balun's input was given a high-pass and its first pair full peaking across the
degeneration. The filter input reached 0.48 V at 1.8 GHz, but the third harmonic at the
filter input rose to -38.6 dBc at 1.05 GHz, against the -46 dBc of ``lo_h3``, and the
swing at 0.6 GHz fell to 0.069 V at ff_cold. The attempt was not kept, because the third
harmonic sets the I/Q skew after limiting.
