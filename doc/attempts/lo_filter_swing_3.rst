LO at the filter input, attempt 3: flat response
================================================

Row ``lo_filter_swing`` (``lo_chain.filter_swing_v``, at least 0.5 V peak differential at
1.8 GHz). Balun block bench at ss_hot, schematic, from the design notes.

A flat response gave 0.195 V at 1.8 GHz with the third harmonic at -48.7 dBc. It was kept,
because linearity protects the image rejection. Removing the second pair's degeneration
capacitor for the third harmonic at 1.05 GHz later took the filter input down about 1 dB
more (0.100 V at ff_hot and 0.164 V at ss_cold in the sign-off run). Six buffer stages make
up the gain, and the quad gates see 0.69 V or more at every corner.
