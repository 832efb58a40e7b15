LO at the filter input, attempt 2: milder shaping
=================================================

Row ``lo_filter_swing`` (``lo_chain.filter_swing_v``, at least 0.5 V peak differential at
1.8 GHz). Balun block bench at ss_hot, schematic, from the design notes.

With milder frequency shaping the filter input reached 0.28 V at 1.8 GHz with the third
harmonic at -49 dBc, and 0.11 V at 0.6 GHz. The third harmonic of the 0.6 GHz LO falls at
1.8 GHz and the RC corners move any shaping by about 30%, so the swing and the harmonic
cannot be separated by shaping. Not kept.
