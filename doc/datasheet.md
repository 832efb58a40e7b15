# Proquad datasheet

Proquad is a direct-conversion I/Q up-conversion modulator macro on SKY130 for the transmit
path of a sub-2 GHz multimode radio. It takes a single-ended LO of 0.6 to 1.8 GHz and two
differential baseband signals, and delivers the upper sideband into the 100 ohm differential
input of a PA driver. Quadrature comes from two band-switched two-stage RC polyphase filters
(0.6 to 1.05 GHz and 1.05 to 1.8 GHz) behind an active balun, followed by six-stage limiting
buffers, two Gilbert mixers on a shared load and AC-coupled source followers with push-pull
sinks. The band-select
pin drives two static inverters in the bias block, and the `en` pin an inverter that powers
every bias line down. A serial register, the macro's only logic, holds the codes of a signed
current DAC in each mixer that trims the LO leakage.

```
lo_in ─ lo_balun ─┬─ MIM ─ sw ─ low-band PPF  (0.60-1.05 GHz) ─ sw ─┬─ lo_buffer I ─ mixer I ─┐
  50 ohm          └─ MIM ─ sw ─ high-band PPF (1.05-1.8 GHz)  ─ sw ─┴─ lo_buffer Q ─ mixer Q ─┴─ out_buffer ─ out_p/out_n
                         band ─ bias ─┘                               bb_i ─┘    bb_q ─┘                    100 ohm diff
ibias ─ bias ─ nbias (balun, followers), ngm (buffer gain stages), nswing (buffer last stage),
   en ─┘       nmix (mixer sinks), vcm, qbias, the switch gates, pwrdn (every divider header)

sclk, sdi, csb, rst_n ─ trim_register ─ trim_ip/trim_in[5:0] ─ trim DAC in mixer I ─ com_p/com_n
                sdo ─┘               └─ trim_qp/trim_qn[5:0] ─ trim DAC in mixer Q ─ com_p/com_n
```

Every figure below names the run that made it and whether it comes from the transistors,
from the Python model, or from a `.noise` estimate. The runs are listed at the end. In the
runs S4 and X2 the transistors are the quadrature generator and both mixers extracted from
their drawn layouts with capacitance (section "Layout"), and every other block's schematic
with estimated wire loads. In the earlier runs only the quadrature generator was drawn.

## Operating conditions

| parameter | condition | min | typ | max | unit |
|---|---|---|---|---|---|
| supply vdd | | 1.62 | 1.8 | 1.98 | V |
| temperature | junction | -40 | 27 | 85 | C |
| LO frequency | band 0 / band 1 | 0.6 / 1.05 | | 1.05 / 1.8 | GHz |
| LO level | available from 50 ohm, signed off at 0 dBm | -6 | 0 | +6 | dBm |
| LO third harmonic | at lo_in | | | -50 | dBc |
| baseband amplitude | each pair, peak differential, from 50 ohm a side, run up to 500 mV (run B1) | | 300 | | mV |
| baseband common mode | DC-coupled, run from 1.03 to 1.23 V (run B1) | | 1.13 | | V |
| baseband frequency | benches | | 20 | | MHz |
| ibias | sunk into the pin, constant over supply and temperature | | 100 | | uA |
| en | CMOS level, high runs | | | | |
| load | differential, with 0.3 pF on each side | | 100 | | ohm |

Over the LO level range every specification row of the sideband bench (image rejection, CIM3,
output power, and power at tt) holds at all five corners at 0.6 and 1.8 GHz, measured in 2 dB
steps from -6 to +6 dBm (run L1, transistors, table in [lo_range.rst](lo_range.rst)). These
are the ends of the measured range, not limits found. The output moves by less than 0.1 dB
over the range, because the buffers limit. Image rejection at 0.6 GHz worsens as the LO rises
at ss_hot (from -59.0 dBc at -6 dBm to -44.5 dBc at +6 dBm) and keeps 14 dB of margin. The
block rows of the LO chain and mixer benches are signed off at 0 dBm only. The baseband runs
at 25 MHz in the model's fits where the LO is no multiple of 20 MHz.

The baseband common mode and amplitude were swept at the five corners at 0.6 and 1.8 GHz
(run B1, transistors, table in [bb_range.rst](bb_range.rst), 90 sideband runs, none failed).
From 1.03 to 1.23 V of common mode at 300 mV peak differential every specification row of
the sideband bench holds at every corner and LO: image rejection -42.5 dBc or better, CIM3
-37.0 dBc or better (ff_cold, 1.8 GHz, at 1.03 V) and the output -8.76 dBm or more. Up to
500 mV peak differential at 1.13 V, CIM3 stays at -35.7 dBc or better (ff_cold, 1.8 GHz) and
the output rises to -5.07 dBm at ff_hot. At 200 mV the output falls below -10 dBm at seven of
the ten corner and LO points (-12.29 dBm at ff_hot, 1.8 GHz), because the output row is set
at the specification's 300 mV.

## Pins

| pin | level |
|---|---|
| vdd, vss | 1.62 to 1.98 V |
| lo_in | single-ended LO, terminated in 50 ohm and AC-coupled on chip. A bench generator needs a low-pass filter to meet the harmonic limit. |
| bb_ip/bb_in, bb_qp/bb_qn | baseband pairs, DC-coupled. I leads Q by 90 degrees for the upper sideband. |
| band | 0 selects 0.6 to 1.05 GHz, 1 selects 1.05 to 1.8 GHz. CMOS level, static. |
| en | 1 runs the macro, 0 powers it down. An open pin is held low by a weak pull-down (the macro powers down), and a high level sinks 1.2 to 2.8 uA (ss_cold to ff_cold, bias block operating point). |
| out_p/out_n | output. Its DC level is set by the followers' gate bias and Vgs, so it moves with the corner (below). |
| ibias | bench current, pin at about 0.75 V when running. It sets the balun and follower currents and the tails of the two vdd/R loops. With en low it flows to vss through the bias block. |
| sclk, sdi, csb | serial trim interface, CMOS level, SPI mode 0, 16-bit frames, sclk timed at 20 MHz (section "LO leakage trim") |
| sdo | read-back, CMOS output, low while csb is high |
| rst_n | asynchronous reset of the trim register, active low, both codes to zero and any frame ended, at either level of csb |

Output common mode, the mean of out_p and out_n over the sideband bench's record at 0 dBm LO
and 0.6 GHz (run S4, transistors, within 3 mV at every test LO):

| corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| out_p/out_n DC level (V) | 0.660 | 0.496 | 0.462 | 0.853 | 0.588 |

A PA driver takes the output through series capacitors, or needs an input common-mode range
of 0.46 to 0.86 V. Into 50 ohm a side, series capacitors of 20 pF or more lose under 0.3 dB
at 0.6 GHz (arithmetic, not simulated).

## Performance

The tables of this section and of the sections that follow come from the sign-off run S4,
with the quadrature generator and both mixers extracted from their layouts, unless a table
names another run.

Specification rows from S4. Typical is tt, worst is the worst of the five corners at the
row's LOs. Where a row covers several LOs, each corner's worst LO is given.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | worst |
|---|---|---|---|---|---|---|---|
| image rejection at 0.6, 1.0, 1.1, 1.8 GHz (dBc) | -30 | -50.2 | -46.6 | -48.1 | -47.9 | -49.5 | -46.6 (ss_hot, 1.8 GHz) |
| stretch: image rejection at every corner (dBc) | -35 | -50.2 | -46.6 | -48.1 | -47.9 | -49.5 | -46.6, met |
| CIM3 at LO - 3 fbb (dBc) | -35 | -42.6 | -43.9 | -40.0 | -39.1 | -43.8 | -39.1 (ff_cold, 1.8 GHz) |
| upper sideband into 100 ohm at 1.8 GHz, ss_hot (dBm) | -10 min | | -7.13 | | | | -7.13 |
| upper sideband at every test LO (dBm) | -10 min | -5.88 | -7.13 | -5.95 | -5.07 | -6.99 | -7.13 (ss_hot, 1.8 GHz) |
| power at tt (mW) | 80 | 73.59 | | | | | 73.59 (0.6 GHz) |
| image rejection, worst of 16 mismatch samples at 0.6 and 1.8 GHz (dBc) | -30 | -40.7 | | | | | -40.7 (1.8 GHz) |
| LO leakage, worst of the same 16 samples, no trim (dBc) | -28 | -40.5 | | | | | -40.5 (1.8 GHz) |
| model image rejection against the transistors (dB) | 2 | 1.81 | | | | | 1.81 (1.8 GHz) |

Per test LO, at each corner (same run):

| LO | figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 0.6 GHz | image rejection (dBc) | -51.5 | -48.0 | -48.1 | -66.2 | -63.4 |
| 1.0 GHz | image rejection (dBc) | -50.8 | -56.0 | -77.6 | -47.9 | -49.5 |
| 1.1 GHz | image rejection (dBc) | -50.2 | -47.8 | -48.9 | -66.0 | -71.9 |
| 1.8 GHz | image rejection (dBc) | -57.9 | -46.6 | -53.4 | -48.8 | -52.4 |
| 0.6 GHz | CIM3 (dBc) | -47.4 | -47.3 | -44.2 | -44.8 | -49.4 |
| 1.0 GHz | CIM3 (dBc) | -44.2 | -44.2 | -40.7 | -42.3 | -46.0 |
| 1.1 GHz | CIM3 (dBc) | -43.6 | -43.9 | -40.0 | -41.8 | -45.4 |
| 1.8 GHz | CIM3 (dBc) | -42.6 | -53.5 | -41.5 | -39.1 | -43.8 |
| 0.6 GHz | upper sideband (dBm) | -3.50 | -4.49 | -3.51 | -2.76 | -4.61 |
| 1.0 GHz | upper sideband (dBm) | -4.29 | -5.37 | -4.30 | -3.49 | -5.38 |
| 1.1 GHz | upper sideband (dBm) | -4.50 | -5.61 | -4.51 | -3.69 | -5.58 |
| 1.8 GHz | upper sideband (dBm) | -5.88 | -7.13 | -5.95 | -5.07 | -6.99 |
| 0.6 GHz | LO leakage, no mismatch, 30 to 80 ns record, not settled (dBc) | -72.0 | -71.3 | -69.4 | -72.6 | -73.5 |
| 1.8 GHz | LO leakage, no mismatch, 30 to 80 ns record, not settled (dBc) | -62.5 | -62.8 | -63.0 | -64.2 | -64.6 |

The image rejection at tt near 1 GHz is 18 dB worse than in S2 (-50.8 against -68.5 dBc).
The LO chain's phase error at the quad gates at tt and 1.0 GHz rose from 0.017 to 0.297
degree (section "Model"), about the drawn generator's old error of -0.3 degree with its
sign turned, so that error had been cancelling a skew of about +0.3 degree in the rest of
the chain before the generator's filter rows were mended. The output rose by about 2 dB at every corner with the push-pull
output stage.

Three own rows of the configuration are unmet in S4. The LO swing at the filter input
(0.100 V at ff_hot against the plan's 0.5 V) is recorded as out of reach after three
attempts, and the quad gates still see 0.66 V or more at every corner. The LO at the buffer
inputs (0.0279 V at ff_hot and 1.8 GHz against 0.028 V) and the trim's hold over the band
(-46.7 dBc against -50 dBc, section "LO leakage trim") were lost with the drawn blocks and
are open, with no attempt made yet. Every other own row is met in the same run (README).

At six crossings of the specification's ranges outside the locked corners (run X2,
[crossings.rst](crossings.rst), every bench with an LO at 0.6 and 1.8 GHz) only the
filter-input swing misses, and power at 1.98 V (102 mW, a row at tt only). The output is
-7.47 dBm at worst (ff, 1.62 V, 85 C, high passives, 1.8 GHz), and the quads keep 0.026 V of
margin at the LO crossing at ff, 1.98 V, 85 C, low passives and 0.6 GHz.

## Power at every corner

Supply power of the whole modulator in the sideband bench at 0 dBm LO, 30 to 80 ns after the
LO starts, with the 100 uA bench current (run S4, transistors). Only tt is a row.

| corner | vdd (V) | 0.6 GHz | 1.0 GHz | 1.1 GHz | 1.8 GHz | unit |
|---|---|---|---|---|---|---|
| tt | 1.8 | 73.59 | 73.32 | 73.25 | 72.79 | mW |
| ss_hot | 1.62 | 57.81 | 57.63 | 57.58 | 57.25 | mW |
| ss_cold | 1.62 | 52.64 | 52.35 | 52.27 | 51.77 | mW |
| ff_cold | 1.98 | 92.56 | 92.18 | 92.09 | 91.50 | mW |
| ff_hot | 1.62 | 73.31 | 73.17 | 73.14 | 72.88 | mW |

At ff_cold the supply is 1.98 V and the vdd/R lines carry vdd over the low resistors, so
power there is above 80 mW. The specification sets power at tt only. With en low the macro
draws 1.61 uA at ff_hot (below).

## Model

The Python model (`proquad/model.py`) combines first-order quadrature error with a
third-order baseband polynomial in each path. The I/Q gain ratio and LO phase error give the
image rejection, the baseband offsets give the LO leakage, and the cubic terms give CIM3 and
the other spurs. Its parameters are fitted at one corner and LO from two block benches
(`proquad/fit.py`). The LO chain bench gives the phase error and balance of the fundamental at
the quad gates. The mixer bench, with its buffers driven at the level the chain delivers to
them, gives each path's conversion gain, its phase from quad gate to output, its cubic term
and its offset. The two paths are told apart by two runs with the Q baseband of either sign.

The model bench runs both block benches, fits, and also runs the whole modulator's sideband
deck at the same LO, with every record taken 230 ns after the LO starts. Model bench at tt in
run S4:

| LO | model IRR (dBc) | transistors (dBc) | error (dB) | chain phase error (deg) | mixer phase error (deg) | gain ratio (dB) |
|---|---|---|---|---|---|---|
| 0.6 GHz | -52.2 | -51.7 | 0.48 | 0.279 | 0.002 | 0.0005 |
| 1.0 GHz | -51.9 | -51.3 | 0.58 | 0.297 | -0.005 | 0.0010 |
| 1.1 GHz | -51.4 | -50.7 | 0.65 | 0.315 | -0.006 | 0.0016 |
| 1.8 GHz | -61.4 | -59.6 | 1.81 | 0.109 | -0.012 | 0.0012 |

The specification's 2 dB holds at every test LO, with 0.19 dB to spare at 1.8 GHz. The 230 ns matter: the decks' own 30 ns
records are settled to -66 dBc of the wanted sideband, which holds a -42 dBc image to
0.5 dB, but at 1.0 and 1.1 GHz the image is 73 to 74 dBc down, and there the separate
benches still move. With every record at 30 ns the same bench disagrees by 8.5 to 26 dB,
and at 130 ns by 0.8 to 3.8 dB (design notes, `signoff sim` of the model bench at tt). The
model's own row, its IRR at most -30 dBc at the test LOs, is met (-51.4 dBc at worst). In
the same run it caught the planted fault that crosses the Q buffer's inputs at the top level,
which turns the LO chain's Q phase over. That fault now aims at a shorter own row, the model
fitted from the block benches' 30 ns records at 1.8 GHz (`model_fit`, -68.6 dBc at tt in S4).

Over the band the model is fitted at each 50 MHz step from the block benches alone, with the
decks' own 30 ns of settling (`make sweep`, [model_sweep.rst](model_sweep.rst), run M1, 130
points, none failed). M1 was made on the design before the settling and power-down change
(commit 94c06a4), with every block but the generator as its schematic, and has not been
made again. Against the transistors of S4 it is a guide to the shape over the band only. Worst over 0.6 to 1.8 GHz, both bands
at 1.05 GHz:

| corner | image rejection (dBc) | LO leakage, no mismatch (dBc) | CIM3 (dBc) | least upper sideband (dBm) |
|---|---|---|---|---|
| tt | -49.6 (1.8 GHz) | -63.4 | -43.2 | -7.80 |
| ss_hot | -40.8 (1.8 GHz) | -62.5 | -46.6 | -8.70 |
| ss_cold | -43.2 (1.8 GHz) | -61.9 | -42.2 | -7.44 |
| ff_cold | -50.2 (1.1 GHz) | -65.4 | -40.3 | -6.74 |
| ff_hot | -49.9 (1.05 GHz) | -70.1 | -44.8 | -8.93 |

At tt and the slow corners image rejection is worst at the top of the high band, where the LO
chain's phase error at the quad gates is largest, and the output falls by about 1.6 dB from
0.6 to 1.8 GHz. Figures below about -55 dBc come from records 30 ns after the LO starts and
show the level only, not a settled value.

## Mismatch

Two mismatch runs at tt. The sign-off runs 16 samples of the whole modulator on transistors
(run S4, drawn generator and mixers), and the model runs 200 draws of its block benches (run M2, `make montecarlo`, made
on the design before the settling and power-down change, commit 94c06a4,
[model_montecarlo.rst](model_montecarlo.rst), fixed seeds 1 to 200). Each draw fits the model to
one mismatch sample of the LO chain and mixer benches. The two benches draw their devices
separately, so a draw's LO phase error and its path gains and offsets are independent samples
of the same statistics. Offsets are not trimmed.

| figure | limit | S4, 16 samples, worst | M2, 200 draws, worst | M2 mean | M2 3-sigma | M2 yield at -30 / -28 dBc |
|---|---|---|---|---|---|---|
| image rejection at 0.6 GHz (dBc) | -30 | -42.6 | -41.5 | -54.0 | -35.0 | 100 % / 100 % |
| image rejection at 1.8 GHz (dBc) | -30 | -40.7 | -37.2 | -49.1 | -30.7 | 100 % / 100 % |
| LO leakage at 0.6 GHz (dBc) | -28 | -40.8 | -37.7 | -47.2 | -29.4 | 100 % / 100 % |
| LO leakage at 1.8 GHz (dBc) | -28 | -40.5 | -37.5 | -47.1 | -29.1 | 100 % / 100 % |

The 3-sigma value is the mean plus three standard deviations of the dBc figure, a rough
bound, because a dBc figure of a random error is far from normal. At 1.8 GHz the draws give a
phase error of 0.43 degree standard deviation, 0.41 of it from the LO chain (quadrature
generator and buffers) and 0.16 from the mixers, and an I/Q gain ratio of 0.022 dB. The
offsets are 1.3 mV standard deviation referred to the baseband input.

## Noise

A `.noise` estimate at tt of the output noise floor into the 100 ohm differential load, with
the 0 dBm LO and the baseband sources of 50 ohm a side at their common mode (`make noise`,
[noise.rst](noise.rst), run N2). ngspice has no periodic noise analysis, so the switching is
taken by hand. Each device counts its noise with the quads held at the crest levels, weighted
by the mean square of the quads' current steering over the LO period, and its noise at the LO
crossing for the rest. The LO chain's noise moves the quad crossings and reaches the output as
phase noise of the carrier. N2 and N3 were made with the mixers as their schematics and the
earlier output stage, and have not been made again.

| offset from the LO | 1.8 GHz | 0.6 GHz | unit |
|---|---|---|---|
| 1 MHz | -144.2 | -142.3 | dBm/Hz |
| 20 MHz | -145.1 | -142.9 | dBm/Hz |
| 100 MHz | -145.1 | -142.9 | dBm/Hz |

At 20 MHz the mixers and load give -156.7 dBm/Hz (1.8 GHz) and the LO chain -145.4 dBm/Hz, so
the LO chain's phase noise sets the floor. The totals are those of the design before the
settling and power-down change to 0.1 dB: the shorter balun, follower and bench-current
filters drive gates shared by both sides, and the buffers' sink filters keep their corner
with a third of the resistance. The poly resistors make their 4kTR noise in
`.noise` (checked on one load segment). The estimate leaves out supply noise, the bench
current's noise and the LO generator's own phase noise. Counting the first four buffer
stages' noise over the real, limited gate slope instead would put the LO part at -109.5 dBc/Hz,
near -117 dBm/Hz on the -7.8 dBm carrier at 1.8 GHz, which is the bound to use where the estimate's correction for
limiting is not trusted.

## Stability, start-up and turn-on

Two blocks are self-biased or looped, both in the bias block. The constant-gm reference (a
beta multiplier on res_high_po) has a start-up circuit with a DC path, so zero current is not
an operating point. The swing line (LO buffers' last stage) and the mixer line (mixer sinks)
each come from a vdd/R loop, an amplifier that holds a resistor's drop at a share of vdd. The
balun, filters, buffers, mixers and followers are open loop. Rows of run S4, worst over the
corners they run at:

| row | bench | limit | worst | where |
|---|---|---|---|---|
| startup_fast: reference current 1 us after a 1 us supply ramp, share of DC | startup | 0.95 | 0.9999 | ff_hot |
| startup_slow: the same after a 1 ms ramp | startup | 0.95 | 1.000 | ss_cold, ff_hot |
| startup_dc: least share over a DC sweep of vdd from 1.62 to 1.98 V | startup | 0.9 | 1.000 | ss_cold, ff_hot |
| startup_dc_level: reference current in that sweep | startup | 10 uA | 12.2 uA | ss_cold |
| startup_en: reference current 1 us after en rises from a 10 us power-down | startup | 0.95 | 1.000 | ss_cold, ff_hot |
| loop_swing_pm: phase margin of the swing line's loop | bias_loop | 60 deg | 86.9 deg | ff_hot |
| loop_mix_pm: phase margin of the mixer line's loop | bias_loop | 60 deg | 86.9 deg | ff_hot |

### Settling after the LO starts

The sign-off records start 30 ns after the LO. When the LO starts, the limiting stages' tails
rise 0.1 to 0.25 V and kick the LO buffers' sink gate nodes through the sinks' Cgd. Each of
those filters keeps its corner (near 2 MHz) with three times the capacitance behind a third of
the resistance, so the kick is a third as large, and the wanted sideband, image and CIM3 of
the records are settled to the rows below. The LO leakage is not among the settling rows and
has not settled in the 30 ns record. The settling bench runs the sideband deck on to 480 ns
and compares its 30 ns record with the one that starts 400 ns later, tone by tone (run S4,
transistors). The rows run at ff_cold too, where CIM3 is worst:

| corner | LO | image change (dBc) | CIM3 change (dBc) | wanted sideband change (dB) |
|---|---|---|---|---|
| tt | 0.6 GHz | -81.8 | -78.5 | 0.002 |
| tt | 1.8 GHz | -69.9 | -69.2 | 0.006 |
| ss_hot | 0.6 GHz | -77.8 | -77.3 | 0.004 |
| ss_hot | 1.8 GHz | -71.9 | -69.0 | 0.021 |
| ff_hot | 0.6 GHz | -81.3 | -84.9 | 0.008 |
| ff_hot | 1.8 GHz | -71.2 | -78.2 | 0.013 |
| ff_cold | 0.6 GHz | -72.2 | -79.4 | 0.002 |
| ff_cold | 1.8 GHz | -66.2 | -71.7 | 0.003 |
| limit | | -66 | -65 | 0.05 |

The changes are phasor differences relative to the late wanted sideband. The limits hold a
-42 dBc image and a -40 dBc CIM3 to 0.5 dB. Images far below that, such as the 73 to 74 dBc
at tt near 1 GHz, still move at that level, which is why the model bench takes its records
after 230 ns. The image at ff_cold and 1.8 GHz keeps only 0.2 dB of margin.

### Power-down and turn-on

With en low, PMOS headers open every resistor divider in the macro, nbias, the constant-gm
line and both vdd/R lines are pulled to zero, the constant-gm core is held off with its
start-up disabled, and the references' PMOS gates are pulled to vdd. The bench current still
flows into ibias and on to vss inside the bias block. The turn-on bench holds en low for
300 ns with the LO, the baseband and the bench current running, averages the macro's own
supply current over the last 100 ns, then raises en with a 1 ns edge through 1 kohm and
records the output for 1.3 us (run S4, transistors, 1.8 GHz):

| figure | ss_cold | ff_hot | limit |
|---|---|---|---|
| supply current with en low, from a transient (uA) | | 1.61 | 10, at ff_hot |
| turn-on time (ns) | 850 | 695 | 1000 |
| turn-on aim (ns) | missed | missed | 200 (stretch) |

The turn-on time runs from en rising until every later 50 ns record has its wanted sideband
within 0.1 dB and its image within -66 dBc of the last record. At ss_cold the output appears
about 450 ns after en rises: nbias recharges the balun and follower filters from the bench
current, the constant-gm core starts, and the vdd/R loop amplifiers slew their PMOS gates down
from vdd. The wanted sideband is within 0.1 dB some 750 ns after en, and the image then
settles with the LO buffers' sink filters, whose time constant near 90 ns the LO kick needs.
The 200 ns aim would need a faster start of the references and a boost of the line currents
during turn-on, which this design does not have. The turn-on bench runs at 1.8 GHz only, and
its current with en low is a row at ff_hot only (0.02 uA at ss_cold in S2). An open en is
held low by the weak pull-down, so the macro powers down.

## LO leakage trim

Each mixer has a signed current DAC that draws a DC current from one of its quad common
sources, where the baseband pair's offset current acts, so at DC a code in I and one in Q
null the leakage phasor to half a step. At the output the null is coarser near a carry of
either code (section "DAC"). The codes sit in a serial register, the macro's only logic.
rst_n clears both codes, which opens every DAC switch, so the untrimmed figures of the
performance table hold until codes are written.

### DAC

Sign and 6-bit magnitude a path (-63 to +63), binary-weighted NMOS sinks of 1 to 32 units
(W = 1 um, L = 4.5 um a unit) on the DAC's own gate filter (42 kohm and 1 pF from the mixer's
vdd/R line), each steered by two minimum NMOS switches. Positive codes draw from `com_p`. The
trim_dac bench sweeps each path's code at DC and refers it to the baseband input by the
common sources' differential voltage against that of a 1 mV baseband step (run S4,
transistors, the DAC as its schematic):

| corner | range (mV) | largest step (mV) | smallest step, share of mean | half a step in both paths (dBc) |
|---|---|---|---|---|
| tt | 9.22 | 0.148 | 0.85 | -69.1 |
| ss_hot | 8.43 | 0.136 | 0.76 | -69.9 |
| ss_cold | 8.74 | 0.141 | 0.77 | -69.6 |
| ff_cold | 10.22 | 0.164 | 0.87 | -68.2 |
| ff_hot | 8.85 | 0.142 | 0.84 | -69.5 |
| limit | 6.5 or more | | above 0 (16 samples at tt) | -65 or less |

The half-step figure is the LO leakage that half of the largest step leaves in both paths at
once, by the model's relation between offset and leakage, so it is a model figure on measured
steps. Over the 16 mismatch samples at tt the smallest step of either path is 0.59 or more of the
mean step (worst sample 15), so the DAC is monotonic at DC in every sample. The step and the
half-step figure hold at DC. At the output a carry of the code moves the leakage by more than
a step, at an angle to the DAC's direction, so the output is not monotonic in the code at 0.6
and 1.8 GHz, and the half-step figure is not reached near a carry. The
co-simulation bench (register in Icarus under ngspice, switch lines through bridges with
200 ps edges) reads 1.03 uA a unit and 65.0 (I) and 65.0 (Q) uA at full scale at tt, nothing at zero
code, and the right bit order and sign in both paths.

A DAC that switches on overshoots by up to 70% and settles over several hundred nanoseconds,
because its sinks leave deep triode and their channel charge kicks the gate filter. A
register write must therefore be followed by about 1 us before the leakage is measured.

At zero code the DAC adds the open switches' drains and a 2 fF stub to each common source. In
20 sideband runs before and after the DAC (5 corners, 4 LOs, 8 ps step, `signoff sim` of the
sideband bench on both trees) image rejection, LO leakage, output and power moved by 0.18 dB
at most, and CIM3 by 0.25 dB at most (ss_hot, 1.8 GHz), always better. The `.noise` estimate
at 20 MHz from the LO is unchanged at zero code and with both codes at 63 (N3, `.noise`
estimate, [noise.rst](noise.rst) and [noise_trim.rst](noise_trim.rst)). At 1 MHz the mixer
chain rises 0.3 to 0.4 dB at full code and the total is unchanged.

### Search and hold

The trim bench searches as a radio's calibration would, once for each of the 16 mismatch
samples at tt (run S4, transistors, with the drawn mixers). Each simulator run sets its
codes from the start and reads the leakage in a window of whole LO periods with the baseband
at its common mode. Each leakage window starts 10 ns after the LO starts, before the leakage
has settled. The leakage is given in dBc of the wanted sideband of a 10 ns window of
a 100 MHz baseband, which reads 0.1 to 0.2 dB below the 20 MHz sideband deck. Leakage in
dBc, codes as I, Q:

| sample | 1.8 GHz before | after | codes | runs | 0.6 GHz before | after | codes | runs |
|---|---|---|---|---|---|---|---|---|
| 1 | -44.3 | -69.7 | 1, -9 | 8 | -44.1 | -77.0 | -2, -11 | 6 |
| 2 | -41.6 | -71.6 | -12, -9 | 5 | -41.4 | -71.1 | -14, -7 | 5 |
| 3 | -43.3 | -66.5 | 2, 12 | 4 | -43.6 | -71.0 | 5, 11 | 5 |
| 4 | -50.2 | -65.7 | 4, -1 | 8 | -49.2 | -69.5 | 4, -4 | 5 |
| 5 | -44.6 | -65.0 | -1, 6 | 8 | -43.9 | -67.7 | 6, 9 | 6 |
| 6 | -53.6 | -59.7 | 3, -1 | 8 | -53.1 | -76.5 | 1, -3 | 5 |
| 7 | -40.5 | -58.7 | -2, -14 | 8 | -40.0 | -80.7 | -10, -14 | 5 |
| 8 | -40.4 | -57.2 | 20, -5 | 8 | -40.5 | -65.5 | 14, -7 | 5 |
| 9 | -41.4 | -56.6 | 12, 4 | 8 | -41.4 | -75.8 | 14, 1 | 6 |
| 10 | -50.9 | -66.5 | 2, -2 | 8 | -50.2 | -68.1 | 2, -5 | 6 |
| 11 | -45.8 | -63.8 | -5, 5 | 8 | -46.1 | -70.4 | -1, 8 | 5 |
| 12 | -42.4 | -72.5 | 5, 13 | 8 | -42.1 | -65.9 | 9, 9 | 5 |
| 13 | -46.4 | -71.1 | 8, -4 | 4 | -45.7 | -84.1 | 8, -5 | 5 |
| 14 | -40.7 | -61.7 | -17, 12 | 8 | -40.8 | -73.4 | -12, 11 | 5 |
| 15 | -49.7 | -62.6 | -4, 0 | 8 | -49.6 | -66.0 | -5, 2 | 5 |
| 16 | -64.0 | -59.0 | 0, -1 | 7 | -67.0 | -67.0 | 0, 0 | 7 |

Untrimmed, the worst sample leaks -40.4 dBc. Trimmed, every sample is at -56.6 dBc or better
at both LOs (worst: sample 9 at 1.8 GHz), against the -55 dBc limit, and five samples miss
the -60 dBc aim at 1.8 GHz. A search probes with three runs and stops at -65 dBc, and 12 of
the 16 searches at 1.8 GHz stopped at the 8-run limit. Sample 16 ends 5 dB above its start
codes' figure at 1.8 GHz, which the search, keeping its best run, should not allow; the
cause is not known yet. A sample costs 11 to 16 simulator runs in all. In S3, with the
mixers as their schematic, every sample reached -65.2 dBc or better in at most 6 runs.

The codes found at 1.8 GHz and 27 C are then held at 0.6 GHz and at -40 and 85 C:

| sample | held at 0.6 GHz | held at -40 C | held at 85 C |
|---|---|---|---|
| 1 | -53.1 | -66.0 | -68.4 |
| 2 | -56.2 | -58.4 | -64.0 |
| 3 | -55.3 | -67.4 | -61.8 |
| 4 | -54.9 | -56.0 | -71.9 |
| 5 | -47.5 | -55.8 | -67.7 |
| 6 | -56.3 | -66.0 | -57.6 |
| 7 | -46.7 | -51.4 | -63.7 |
| 8 | -49.3 | -60.5 | -57.5 |
| 9 | -54.0 | -54.3 | -55.5 |
| 10 | -56.1 | -58.5 | -63.8 |
| 11 | -50.7 | -56.8 | -60.5 |
| 12 | -50.4 | -59.8 | -60.5 |
| 13 | -61.8 | -64.6 | -62.2 |
| 14 | -51.9 | -62.3 | -59.8 |
| 15 | -58.6 | -58.9 | -65.2 |
| 16 | -59.1 | -56.8 | -60.4 |
| limit | -50 | -50 | -50 |

The worst held figures are -46.7 dBc at 0.6 GHz (sample 7, and -47.5 and -49.3 dBc in
samples 5 and 8), -51.4 dBc at -40 C (sample 7) and -55.5 dBc at 85 C (sample 9), against
the -50 dBc limit, so the hold over the band is open (README). With the drawn mixers the
best codes at 0.6 and 1.8 GHz lie up to 8 steps apart (sample 7: -10 against -2 in I),
against a few steps with the schematic mixers in S3. At -40 C the sinks' gm and so their
offset current rise, while the DAC follows vdd/R.

### Register

| address | name | bits | reset |
|---|---|---|---|
| 0x00 | TRIM_I | 6 sign (1 draws from com_n), 5:0 magnitude | 0 |
| 0x01 | TRIM_Q | as TRIM_I | 0 |
| other | none | writes ignored, reads return 0 | |

A frame is 16 bits, most significant first: bit 15 read (1) or write (0), bits 14:8 the
address, bits 7:0 the data (bit 7 of a write is ignored). For example, 0x0045 writes -5 into
TRIM_I and 0x8100 reads TRIM_Q.

| serial timing (SPI mode 0) | value |
|---|---|
| sclk period, signed off | 50 ns (20 MHz) |
| sdi and csb | change 2 to 10 ns after a falling edge of sclk, sampled on the rising edge |
| write | takes effect on the 16th rising edge; a frame cut short by csb writes nothing; bits after the 16th are ignored |
| read | sdo holds data bit 7 from the 8th falling edge and bit 0 from the 15th, for the rising edges 9 to 16 |
| sdo | low while csb is high and outside a read's data phase, valid 10 ns after a falling edge at most |
| rst_n | asynchronous, active low, at either level of csb: both codes to zero, any frame ended, sdo low |

The register has a self-checking Icarus testbench against a reference model (writes,
read-back, frames cut short, back-to-back frames, codes at both ends, unknown addresses and
2000 random frames) and a reset test that fails on any unknown output. The reset test holds
every input at its idle level from before time zero (csb high, rst_n high), pulses rst_n
with csb high and writes the first frame, then asserts reset at every input level. The
kit's stock OpenROAD flow takes the register to a routed sky130hd block with slow (ss,
100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners and a 5% derate (flow bench on commit
f0165f6):

| figure | slow | fast | limit |
|---|---|---|---|
| worst setup and recovery slack (ns) | 7.83 | 9.20 | 0 or more |
| worst hold and removal slack (ns) | 0.89 | 0.24 | 0 or more |
| routing violations | 0 | | 0 |

The testbenches made 357985 checks with 0 failures and 0 unknown outputs after reset
(logic bench on the same commit). Flow figures beyond slack: cell_count = 266,
cell_area_um2 = 2598.7.

## Layout

Two blocks are drawn: the quadrature generator, and the mixer with its trim DAC, one cell
that serves as mixer I and as mixer Q. Each is drawn by one short Magic script from the
kit's device generators (`layout/qgen.tcl`, `layout/mixer.tcl`). `make layout` draws both,
extracts the mixer with capacitance only and merges its parallel fingers on the same four
nets into one instance each (`proquad/extracted.py`), and every run of the sign-off
simulates both extractions inside the whole modulator. The balun, the LO buffers, the
output stage and the bias block are schematics with estimated wire loads, and the routes
between blocks are estimates kept once in `circuits/routes.spice`.

| cell | area (um2) | DRC | LVS | own sign-off |
|---|---|---|---|---|
| qgen | 65,340 | 0 errors | match | `signoff/qgen.toml`, SIGNOFF PASS (S4) |
| mixer | 11,067 | 0 errors | match | `signoff/mixer.toml`, SIGNOFF PASS (S4) |

### Mixer

![mixer layout](mixer_layout.png)

The drawing keeps the two halves of the double-balanced mixer alike, because the LO
leakage cancels only while the cell maps onto itself when com_p and com_n are exchanged
together with the two gates, the two baseband inputs and the two sources, the IF nodes
staying where they are.

- Baseband pair (56 fingers a side, W = 5 um, L = 0.25 um): the units of the two halves
  alternate in a checkerboard over two rows, and a dummy unit closes each row. Both rows
  carry their buses in the same order, and vss strips in metal2 and metal3 screen the
  array's top and bottom edges from the couplers, the gate bias and the degeneration.
- Baseband sinks (100 units a side): one fingered device a row, the drains alternating
  between the two sinks and swapping order on the inner rows, so both sinks share one
  centroid. The end fingers are dummies tied to vss.
- Quad (four devices of 8 fingers): two rows, row B being row A turned through 180 degrees
  with com_p and com_n exchanged, and the gates too. Each common source then gets one end
  diffusion.
- The IF pair runs on the cell's axis in metal4 to the top edge. The LO gate bars cross it
  at right angles, and metal3 vss shields lie between the gate bars and the IF trunks.
- Trim DAC: the switches sit in a column beside the pair array, next to the common-node
  buses they steer into, and the DAC lines keep 2 um from the bb_n trunk.

The mixer's own row, its LO leakage with both mixers on the shared load and no mismatch,
is at most -60 dBc at every corner at 0.6 and 1.8 GHz: -62.7 dBc at worst (tt, 1.8 GHz) and
-68.7 dBc or better at 0.6 GHz in S4. The first drawing gave -48.6 dBc at tt and 1.8 GHz,
and the design notes give the couplings that made it. Its locked CIM3 is -39.1 dBc at worst
(ff_cold, 1.8 GHz, limit -35), and its headroom rows keep 0.023 V or more.

### Wire drops

The extraction holds no wire resistance, so every DC net of the mixer that carries more
than 0.1 mA is sized by arithmetic for at most 5 mV of drop. The sheet values are those of
the kit's Magic technology file (metal1 and metal2 0.125 ohm/sq, metal3 and metal4
0.047 ohm/sq, via1 4.5 ohm a cut, via2 and via3 3.41 ohm a cut). The currents are those of
the mixer bench at tt and at ff_cold, where they are largest: the pair carries 1.93 and
2.51 mA a side, 3.12 and 4.03 mA at the crest of the baseband, and the degeneration 1.14
and 1.44 mA at the crest. Each drop is along the worst path, from the farthest finger to
the point where the net leaves the cell or meets its partner.

| net | worst path | resistance (ohm) | DC, tt / ff_cold (mV) | crest, tt / ff_cold (mV) |
|---|---|---|---|---|
| src_n | far pair strip, metal2 bus, via2 and via3 tap, metal4 trunk, far sink drain | 1.00 on the pair current, 0.28 on the sink current | 2.46 / 3.21 | 3.67 / 4.74 |
| src_n | the same, then via3 array, metal3 strap and via arrays to the far degeneration end | 0.23 more, on the degeneration current | no DC | 3.38 / 4.36 |
| src_p | far sink drain | 0.88 on the pair current, 0.33 on the sink current | 2.34 / 3.05 | 3.41 / 4.42 |
| if_p, if_n | far quad strip, bus, via2 and via3 tap, metal4 trunk to the top edge | 1.07 | 2.05 / 2.68 | 3.32 / 4.29 |
| com_p, com_n | far quad strip, metal2 and metal3 strap, via3, metal4 trunk, pair bus | 1.22 | 2.35 / 3.05 | 3.79 / 4.90 |
| vss | end source strip of the sink rows, metal2, via2 and via3, metal4 trunk, metal3 rail | 0.81 | 3.13 / 4.09 | 3.44 / 4.52 |

The generators' own 0.23 um metal1 finger strips are left out. They add a few tenths of a
millivolt, which puts src_n at about 5.0 mV at the crest at ff_cold. The DAC's nets carry
47 uA or less and the gate and bias nets no DC current.

### Quadrature generator

The generator's filter rows follow the phase ring (0, 90, 180 and 270 degrees in the order
0 1 1 2 2 3 3 0, with grounded dummies at the row ends), so every phase has the same
neighbours. Its own row holds the I/Q phase error of its drawn outputs within 0.1 degree at
every corner and test LO (`phase_balance`, S4).

![quadrature generator layout](qgen_layout.png)

## Plots

Made by `make plots` (`proquad/plots.py`) from the M1 and M2 tables and the sideband runs of
P1, and by `make layout-png` from the drawn blocks (section "Layout"). M1, M2 and P1 were
made on the design before the settling and power-down change (commit 94c06a4), with every
block but the generator as its schematic and the earlier output stage, and have not been
made again. Against S4 the output at the test LOs is now about 2 dB higher, and the image
rejection at tt near 1 GHz about 18 dB lower (section "Performance"), so the plots show the
shape over the band, not today's figures.

Image rejection and upper sideband over the band, the model (lines, run M1) with the
transistors at the four test LOs (circles, run P1), at every corner:

![IRR and output over the band](plot_band.png)

Output spectrum at 1.8 GHz at tt (run P1, transistors), the 20 MHz bins of one coherent 50 ns
record. The lines between the tones are further mixing products and the record's settling
drift, not the noise floor:

![output spectrum](plot_spectrum.png)

Image rejection of the 200 mismatch draws at 0.6 and 1.8 GHz (run M2, model):

![IRR histogram](plot_histogram.png)

## Runs

| run | what | source | command |
|---|---|---|---|
| S4 | every row of the sign-off at the five corners, 16 mismatch samples at tt, the model, settling, turn-on, trim and register rows, and the own sign-offs of the quadrature generator and the mixer | transistors (the quadrature generator and both mixers extracted from their layouts, every other block its schematic), the model in the model bench, Icarus and OpenROAD for the register | `.ci/run` on a clean clone of commit a0005c8 (SIGNOFF PASS for the generator and for the mixer, SIGNOFF FAIL for the whole modulator on two own rows now open in `signoff/pending`), 75.8 minutes on this machine |
| S5 | the same as S4, with the two lost own rows listed in `signoff/pending` | as S4 | `.ci/run` on a clean clone of commit ce2c30b: every figure as in S4, SIGNOFF OPEN for the whole modulator and SIGNOFF PASS for the generator and the mixer, 76.4 minutes |
| X2 | each bench at six crossings of the specification's ranges, with the drawn generator and mixers | transistors | `make crossings` (`python3 -m proquad.crossings --jobs 6`) at commit 660300c, in [crossings.rst](crossings.rst) |
| S3 | every row of the sign-off with the trim DACs at zero code, the trim DAC, trim search, co-simulation, register testbench and flow rows | transistors (schematic, extracted quadrature generator), the model in the model bench, Icarus and OpenROAD for the register | `.ci/run` on a clean clone of commit 195c10c (SIGNOFF OPEN, only the out-of-reach own row open, and SIGNOFF PASS for the quadrature generator), 64 minutes on this machine |
| N3 | output noise floor at tt with both trim codes at 63 | `.noise` estimate of the transistors | `make noise-trim` (`python3 -m proquad.noise --table --code 63`), commit in [noise_trim.rst](noise_trim.rst) |
| S2 | every row of the sign-off at the five corners, 16 mismatch samples at tt, the model bench at tt, the settling and turn-on benches, and the quadrature generator's own sign-off | transistors (schematic, extracted quadrature generator), and the model in the model bench | `make layout`, then `signoff run signoff/proquad.toml` (SIGNOFF OPEN, only the out-of-reach own row open) and `signoff run signoff/qgen.toml` (SIGNOFF PASS) on a clean clone of commit 44fb916 |
| B1 | baseband common mode and amplitude at the five corners, 90 sideband runs | transistors | `make bb-range` (`python3 -m proquad.bb_range`), commit in [bb_range.rst](bb_range.rst) |
| X1 | each bench at six crossings of the specification's ranges, before the drawn mixers | transistors | `make crossings` (`python3 -m proquad.crossings`) at commit fd19b0c, since replaced by X2 |
| N2 | output noise floor at tt, remade with the trim DACs at zero code | `.noise` estimate of the transistors | `make noise` (`python3 -m proquad.noise --table`), commit in [noise.rst](noise.rst) |
| L1 | LO drive range, 70 sideband runs | transistors | `make lo-range` (`python3 -m proquad.lo_range`), commit in [lo_range.rst](lo_range.rst) |
| M1 | the model every 50 MHz at the five corners | model, fitted from transistor block benches | `make sweep` (`python3 -m proquad.sweep sweep --jobs 6`) on the working tree that was committed as 94c06a4, table rewritten with `--reuse` |
| M2 | the model over 200 mismatch draws at tt | model, fitted from transistor block benches | `make montecarlo` at commit 94c06a4 with uncommitted changes outside the model, the 1.8 GHz half run by its own `signoff sim` line at six jobs, table written with `--reuse` |
| P1 | sideband at the five corners for the band plot and the spectrum | transistors | `make plots` at commit 94c06a4 (its `signoff sim` line at two jobs, then the plots with `--reuse`) |

The generated tables name their commands and commits in their first lines.
