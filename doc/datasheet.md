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
| rst_n | asynchronous reset of the trim register, active low, both codes to zero |

Output common mode, the mean of out_p and out_n over the sideband bench's record at 0 dBm LO
(run S2, transistors, the same at every test LO to 1 mV):

| corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| out_p/out_n DC level (V) | 0.660 | 0.487 | 0.453 | 0.857 | 0.584 |

A PA driver takes the output through series capacitors, or needs an input common-mode range
of 0.45 to 0.86 V. Into 50 ohm a side, series capacitors of 20 pF or more lose under 0.3 dB
at 0.6 GHz (arithmetic, not simulated).

## Performance

The tables of this section and of the sections up to the trim come from S2, before the trim
DACs, unless a table names another run. The README's results table gives the same rows from
S3, with the DACs in place at zero code, and the section "LO leakage trim" gives the
differences, 0.25 dB at most.

Specification rows from the sign-off run S2 (transistors: the schematic with the extracted
quadrature generator). Typical is tt, worst is the worst of the five corners at the row's LOs.
Where a row covers several LOs, each corner's worst LO is given.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | worst |
|---|---|---|---|---|---|---|---|
| image rejection at 0.6, 1.0, 1.1, 1.8 GHz (dBc) | -30 | -54.3 | -42.4 | -45.6 | -52.3 | -51.0 | -42.4 (ss_hot, 1.8 GHz) |
| stretch: image rejection at every corner (dBc) | -35 | -54.3 | -42.4 | -45.6 | -52.3 | -51.0 | -42.4, met |
| CIM3 at LO - 3 fbb (dBc) | -35 | -42.8 | -46.3 | -42.2 | -39.7 | -44.6 | -39.7 (ff_cold, 1.8 GHz) |
| upper sideband into 100 ohm at 1.8 GHz, ss_hot (dBm) | -10 min | | -8.73 | | | | -8.73 |
| upper sideband at every test LO (dBm) | -10 min | -7.79 | -8.73 | -7.49 | -6.71 | -8.92 | -8.92 (ff_hot, 1.8 GHz) |
| power at tt (mW) | 80 | 73.90 | | | | | 73.90 (0.6 GHz) |
| image rejection, worst of 16 mismatch samples at 0.6 and 1.8 GHz (dBc) | -30 | -42.6 | | | | | -42.6 (1.8 GHz) |
| LO leakage, worst of the same 16 samples, no trim (dBc) | -28 | -40.4 | | | | | -40.4 (1.8 GHz) |
| model image rejection against the transistors (dB) | 2 | 0.80 | | | | | 0.80 (1.0 GHz) |

Per test LO, at each corner (same run):

| LO | figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 0.6 GHz | image rejection (dBc) | -64.6 | -54.2 | -53.9 | -55.4 | -56.0 |
| 1.0 GHz | image rejection (dBc) | -68.5 | -47.6 | -52.7 | -57.1 | -64.4 |
| 1.1 GHz | image rejection (dBc) | -68.5 | -56.3 | -59.0 | -52.3 | -51.0 |
| 1.8 GHz | image rejection (dBc) | -54.3 | -42.4 | -45.6 | -72.3 | -58.6 |
| 0.6 GHz | CIM3 (dBc) | -48.2 | -48.1 | -45.4 | -46.0 | -50.2 |
| 1.0 GHz | CIM3 (dBc) | -45.7 | -46.6 | -42.9 | -43.3 | -47.8 |
| 1.1 GHz | CIM3 (dBc) | -45.2 | -46.3 | -42.4 | -42.7 | -47.3 |
| 1.8 GHz | CIM3 (dBc) | -42.8 | -48.0 | -42.2 | -39.7 | -44.6 |
| 0.6 GHz | upper sideband (dBm) | -6.16 | -7.01 | -5.95 | -5.08 | -7.22 |
| 1.0 GHz | upper sideband (dBm) | -6.69 | -7.59 | -6.45 | -5.58 | -7.76 |
| 1.1 GHz | upper sideband (dBm) | -6.83 | -7.74 | -6.58 | -5.72 | -7.90 |
| 1.8 GHz | upper sideband (dBm) | -7.79 | -8.73 | -7.49 | -6.71 | -8.92 |

The one row of the configuration left unmet is the project's own LO swing at the filter
input (0.101 V at ff_hot against the plan's 0.5 V), recorded as out of reach after three
attempts. The quad gates still see 0.69 V or more at every corner. Every other row of the
project's own on the settling, turn-on, LO chain, mixer, bias and start-up benches is met in
the same run (README).

At six crossings of the specification's ranges outside the locked corners (run X1,
[crossings.rst](crossings.rst), every bench with an LO at 0.6 and 1.8 GHz) only the filter-input
swing misses, and power at 1.98 V (101 mW, a row at tt only). The quads keep 0.012 V of
margin at the LO crossing at ff, 1.98 V, 85 C, low passives and 0.6 GHz.

## Power at every corner

Supply power of the whole modulator in the sideband bench at 0 dBm LO, 30 to 80 ns after the
LO starts, with the 100 uA bench current (run S2, transistors). Only tt is a row.

| corner | vdd (V) | 0.6 GHz | 1.0 GHz | 1.1 GHz | 1.8 GHz | unit |
|---|---|---|---|---|---|---|
| tt | 1.8 | 73.90 | 73.83 | 73.81 | 73.67 | mW |
| ss_hot | 1.62 | 59.48 | 59.42 | 59.41 | 59.28 | mW |
| ss_cold | 1.62 | 54.78 | 54.66 | 54.64 | 54.53 | mW |
| ff_cold | 1.98 | 91.28 | 91.21 | 91.20 | 91.08 | mW |
| ff_hot | 1.62 | 74.15 | 74.10 | 74.10 | 74.02 | mW |

At ff_cold the supply is 1.98 V and the vdd/R lines carry vdd over the low resistors, so
power there is above 80 mW. The specification sets power at tt only. With en low the macro
draws 1.63 uA at ff_hot and 0.02 uA at ss_cold (below).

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
run S2:

| LO | model IRR (dBc) | transistors (dBc) | error (dB) | chain phase error (deg) | mixer phase error (deg) | gain ratio (dB) |
|---|---|---|---|---|---|---|
| 0.6 GHz | -65.9 | -65.8 | 0.13 | 0.049 | 0.009 | 0.0004 |
| 1.0 GHz | -73.9 | -73.1 | 0.80 | 0.017 | 0.004 | 0.0014 |
| 1.1 GHz | -73.2 | -74.0 | 0.79 | 0.013 | 0.007 | 0.0022 |
| 1.8 GHz | -53.3 | -53.1 | 0.20 | -0.245 | -0.002 | 0.0026 |

The specification's 2 dB holds at every test LO. The 230 ns matter: the decks' own 30 ns
records are settled to -66 dBc of the wanted sideband, which holds a -42 dBc image to
0.5 dB, but at 1.0 and 1.1 GHz the image is 73 to 74 dBc down, and there the separate
benches still move. With every record at 30 ns the same bench disagrees by 8.5 to 26 dB,
and at 130 ns by 0.8 to 3.8 dB (design notes, `signoff sim` of the model bench at tt). The
model's own row, its IRR at most -30 dBc at the test LOs, is met (-53.3 dBc at worst). In
the same run it caught the planted fault that crosses the Q buffer's inputs at the top level,
which turns the LO chain's Q phase over. That fault now aims at a shorter own row, the model
fitted from the block benches' 30 ns records at 1.8 GHz (`model_fit`, -52.1 dBc at tt in a `signoff sim` run of that bench).

Over the band the model is fitted at each 50 MHz step from the block benches alone, with the
decks' own 30 ns of settling (`make sweep`, [model_sweep.rst](model_sweep.rst), run M1, 130
points, none failed). M1 was made on the design before the settling and power-down change
(commit 94c06a4) and has not been made again; S2 moves the transistors' worst image by
under 0.2 dB and CIM3 by 0.4 dB against that design. Worst over 0.6 to 1.8 GHz, both bands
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
(run S2), and the model runs 200 draws of its block benches (run M2, `make montecarlo`, made
on the design before the settling and power-down change, commit 94c06a4,
[model_montecarlo.rst](model_montecarlo.rst), fixed seeds 1 to 200). Each draw fits the model to
one mismatch sample of the LO chain and mixer benches. The two benches draw their devices
separately, so a draw's LO phase error and its path gains and offsets are independent samples
of the same statistics. Offsets are not trimmed.

| figure | limit | S2, 16 samples, worst | M2, 200 draws, worst | M2 mean | M2 3-sigma | M2 yield at -30 / -28 dBc |
|---|---|---|---|---|---|---|
| image rejection at 0.6 GHz (dBc) | -30 | -47.4 | -41.5 | -54.0 | -35.0 | 100 % / 100 % |
| image rejection at 1.8 GHz (dBc) | -30 | -42.6 | -37.2 | -49.1 | -30.7 | 100 % / 100 % |
| LO leakage at 0.6 GHz (dBc) | -28 | -40.7 | -37.7 | -47.2 | -29.4 | 100 % / 100 % |
| LO leakage at 1.8 GHz (dBc) | -28 | -40.4 | -37.5 | -47.1 | -29.1 | 100 % / 100 % |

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
phase noise of the carrier.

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
balun, filters, buffers, mixers and followers are open loop. Rows of run S2, worst over the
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
the resistance, so the kick is a third as large and the records are settled ones. The
settling bench runs the sideband deck on to 480 ns and compares its 30 ns record with the one
that starts 400 ns later, tone by tone (run S2, transistors):

| corner | LO | image change (dBc) | CIM3 change (dBc) | wanted sideband change (dB) |
|---|---|---|---|---|
| tt | 0.6 GHz | -81.2 | -77.3 | 0.001 |
| tt | 1.8 GHz | -69.3 | -70.6 | 0.000 |
| ss_hot | 0.6 GHz | -76.5 | -77.1 | 0.002 |
| ss_hot | 1.8 GHz | -72.6 | -70.2 | 0.016 |
| ff_hot | 0.6 GHz | -90.9 | -86.3 | 0.008 |
| ff_hot | 1.8 GHz | -71.9 | -80.3 | 0.011 |
| limit | | -66 | -65 | 0.05 |

The changes are phasor differences relative to the late wanted sideband. The limits hold a
-42 dBc image and a -40 dBc CIM3 to 0.5 dB. Images far below that, such as the 73 to 74 dBc
at tt near 1 GHz, still move at that level, which is why the model bench takes its records
after 230 ns. S2 ran this bench at a 4 ps step; it now runs at 8 ps, which moved its figures
by under 0.2 dB (tt and ss_hot at 1.8 GHz).

### Power-down and turn-on

With en low, PMOS headers open every resistor divider in the macro, nbias, the constant-gm
line and both vdd/R lines are pulled to zero, the constant-gm core is held off with its
start-up disabled, and the references' PMOS gates are pulled to vdd. The bench current still
flows into ibias and on to vss inside the bias block. The turn-on bench holds en low for
300 ns with the LO, the baseband and the bench current running, averages the macro's own
supply current over the last 100 ns, then raises en with a 1 ns edge through 1 kohm and
records the output for 1.3 us (run S2, transistors, 1.8 GHz):

| figure | ss_cold | ff_hot | limit |
|---|---|---|---|
| supply current with en low, from a transient (uA) | 0.02 | 1.63 | 10, at ff_hot |
| turn-on time (ns) | 860 | 715 | 1000 |
| turn-on aim (ns) | missed | missed | 200 (stretch) |

The turn-on time runs from en rising until every later 50 ns record has its wanted sideband
within 0.1 dB and its image within -66 dBc of the last record. At ss_cold the output appears
about 450 ns after en rises: nbias recharges the balun and follower filters from the bench
current, the constant-gm core starts, and the vdd/R loop amplifiers slew their PMOS gates down
from vdd. The wanted sideband is within 0.1 dB some 750 ns after en, and the image then
settles with the LO buffers' sink filters, whose time constant near 90 ns the LO kick needs.
The 200 ns aim would need a faster start of the references and a boost of the line currents
during turn-on, which this design does not have. The turn-on bench runs at 1.8 GHz only. S2
ran it at a 10 ps step; it now runs at 20 ps, which gave the same turn-on times and 1.61 uA
at ff_hot. An
open en is held low by the weak pull-down, so the macro powers down.

## LO leakage trim

Each mixer has a signed current DAC that draws a DC current from one of its quad common
sources, where the baseband pair's offset current acts, so a code in I and one in Q null the
leakage phasor. The codes sit in a serial register, the macro's only logic. rst_n clears
both codes, which opens every DAC switch, so the untrimmed figures of the performance table
hold until codes are written.

### DAC

Sign and 6-bit magnitude a path (-63 to +63), binary-weighted NMOS sinks of 1 to 32 units
(W = 1 um, L = 4.5 um a unit) on the DAC's own gate filter (42 kohm and 1 pF from the mixer's
vdd/R line), each steered by two minimum NMOS switches. Positive codes draw from `com_p`. The
trim_dac bench sweeps each path's code at DC and refers it to the baseband input by the
common sources' differential voltage against that of a 1 mV baseband step (run S3,
transistors):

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
steps. Over the 16 mismatch samples at tt the smallest step of either path is 0.49 or more of the
mean step (worst sample 10), so the DAC is monotonic in every sample. The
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
samples at tt (run S3, transistors). Each simulator run sets its codes from the start and
reads the leakage in a window of whole LO periods with the baseband at its common mode. The
leakage is given in dBc of the wanted sideband of a 10 ns window of a 100 MHz baseband, which
reads 0.1 to 0.2 dB below the 20 MHz sideband deck. Leakage in dBc, codes as I, Q:

| sample | 1.8 GHz before | after | codes | runs | 0.6 GHz before | after | codes | runs |
|---|---|---|---|---|---|---|---|---|
| 1 | -41.9 | -69.8 | 5, -12 | 6 | -42.0 | -73.5 | 1, -14 | 5 |
| 2 | -45.8 | -67.4 | 8, 2 | 5 | -46.2 | -71.7 | 9, 1 | 5 |
| 3 | -59.1 | -70.2 | 0, 1 | 6 | -60.2 | -69.4 | 1, 2 | 5 |
| 4 | -43.0 | -77.0 | 0, 11 | 6 | -42.8 | -72.4 | 4, 12 | 5 |
| 5 | -54.7 | -67.0 | 0, 3 | 5 | -55.0 | -72.4 | 1, 3 | 5 |
| 6 | -41.4 | -72.2 | -10, -10 | 6 | -41.5 | -83.3 | -13, -9 | 5 |
| 7 | -55.0 | -66.3 | -2, 0 | 6 | -54.5 | -79.1 | -3, 1 | 5 |
| 8 | -52.3 | -77.5 | -4, 0 | 6 | -51.9 | -69.5 | -5, 1 | 5 |
| 9 | -45.3 | -66.2 | -10, -1 | 4 | -45.3 | -76.1 | -10, 0 | 5 |
| 10 | -42.2 | -68.4 | -11, 8 | 4 | -42.2 | -78.1 | -11, 10 | 5 |
| 11 | -43.0 | -65.8 | 8, 10 | 4 | -43.0 | -68.5 | 10, 9 | 5 |
| 12 | -49.0 | -66.1 | 2, -6 | 4 | -49.1 | -68.8 | 0, -7 | 5 |
| 13 | -44.8 | -65.2 | 9, 2 | 5 | -44.3 | -69.6 | 12, 0 | 5 |
| 14 | -46.6 | -80.7 | 5, -5 | 5 | -47.2 | -71.4 | 3, -7 | 5 |
| 15 | -47.7 | -71.8 | -5, -4 | 5 | -47.3 | -72.6 | -7, -4 | 5 |
| 16 | -41.4 | -69.4 | 12, 9 | 5 | -41.5 | -66.8 | 14, 7 | 5 |

Untrimmed, the worst sample leaks -41.4 dBc. Trimmed, every sample is at -65.2 dBc or better at both LOs (worst: sample 13 at 1.8 GHz), against the -55 dBc limit and the -60 dBc aim. A search probes with three runs and stops at -65 dBc, and no search took more than 6 runs (limit 8). A sample costs 11 to 13 simulator runs in all.

The codes found at 1.8 GHz and 27 C are then held at 0.6 GHz and at -40 and 85 C:

| sample | held at 0.6 GHz | held at -40 C | held at 85 C |
|---|---|---|---|
| 1 | -51.8 | -60.2 | -62.7 |
| 2 | -60.0 | -63.0 | -70.9 |
| 3 | -65.9 | -69.3 | -70.7 |
| 4 | -52.2 | -65.6 | -69.4 |
| 5 | -61.9 | -63.2 | -60.5 |
| 6 | -55.9 | -61.4 | -62.4 |
| 7 | -61.0 | -64.3 | -67.3 |
| 8 | -64.6 | -69.4 | -69.0 |
| 9 | -63.9 | -66.2 | -59.4 |
| 10 | -59.0 | -70.2 | -62.0 |
| 11 | -61.0 | -68.5 | -59.2 |
| 12 | -60.3 | -64.5 | -62.5 |
| 13 | -54.7 | -58.1 | -77.1 |
| 14 | -56.5 | -57.9 | -63.2 |
| 15 | -59.4 | -59.9 | -70.1 |
| 16 | -55.1 | -58.9 | -68.9 |
| limit | -50 | -50 | -50 |

The worst held figures are -51.8 dBc at 0.6 GHz (sample 1), -57.9 dBc at -40 C (sample 14) and -59.2 dBc at 85 C (sample 11), against the -50 dBc limit. Over the band the best codes move by a few steps, because the LO path's feedthrough and the buffers' phase differ between the two filters. At -40 C the sinks' gm and so their offset current rise, while the DAC follows vdd/R.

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
| rst_n | asynchronous, active low, both codes to zero |

The register has a self-checking Icarus testbench against a reference model (writes,
read-back, frames cut short, back-to-back frames, codes at both ends, unknown addresses and
2000 random frames) and a reset test that fails on any unknown output. The kit's stock
OpenROAD flow takes it to a routed sky130hd block with slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) corners and a 5% derate (run S3):

| figure | slow | fast | limit |
|---|---|---|---|
| worst setup and recovery slack (ns) | 7.82 | 9.20 | 0 or more |
| worst hold and removal slack (ns) | 0.89 | 0.24 | 0 or more |
| routing violations | 0 | | 0 |

The testbench made 357885 checks with 0 failures and 0 unknown outputs after reset. Flow figures beyond slack: cell_count = 269, cell_area_um2 = 2531.18.

## Plots

Made by `make plots` (`proquad/plots.py`) from the M1 and M2 tables and the sideband runs of
P1, and by `make layout-png` from the drawn generator. M1, M2 and P1 were made on the design
before the settling and power-down change (commit 94c06a4) and have not been made again.
Between the two designs the output and CIM3 at the test LOs moved by 0.5 dB or less, and the
image rejection by up to 4 dB (tt, 1.0 GHz: -64.4 dBc then, -68.5 dBc in S2), because the
earlier 30 ns records were not settled.

Image rejection and upper sideband over the band, the model (lines, run M1) with the
transistors at the four test LOs (circles, run P1), at every corner:

![IRR and output over the band](plot_band.png)

Output spectrum at 1.8 GHz at tt (run P1, transistors), the 20 MHz bins of one coherent 50 ns
record. The lines between the tones are further mixing products and the record's settling
drift, not the noise floor:

![output spectrum](plot_spectrum.png)

Image rejection of the 200 mismatch draws at 0.6 and 1.8 GHz (run M2, model):

![IRR histogram](plot_histogram.png)

The drawn quadrature generator (`make layout-png`):

![quadrature generator layout](qgen_layout.png)

## Runs

| run | what | source | command |
|---|---|---|---|
| S3 | every row of the sign-off with the trim DACs at zero code, the trim DAC, trim search, co-simulation, register testbench and flow rows | transistors (schematic, extracted quadrature generator), the model in the model bench, Icarus and OpenROAD for the register | `.ci/run` on a clean clone of commit 195c10c (SIGNOFF OPEN, only the out-of-reach own row open, and SIGNOFF PASS for the quadrature generator), 64 minutes on this machine |
| N3 | output noise floor at tt with both trim codes at 63 | `.noise` estimate of the transistors | `make noise-trim` (`python3 -m proquad.noise --table --code 63`), commit in [noise_trim.rst](noise_trim.rst) |
| S2 | every row of the sign-off at the five corners, 16 mismatch samples at tt, the model bench at tt, the settling and turn-on benches, and the quadrature generator's own sign-off | transistors (schematic, extracted quadrature generator), and the model in the model bench | `make layout`, then `signoff run signoff/proquad.toml` (SIGNOFF OPEN, only the out-of-reach own row open) and `signoff run signoff/qgen.toml` (SIGNOFF PASS) on a clean clone of commit 44fb916 |
| B1 | baseband common mode and amplitude at the five corners, 90 sideband runs | transistors | `make bb-range` (`python3 -m proquad.bb_range`), commit in [bb_range.rst](bb_range.rst) |
| X1 | each bench at six crossings of the specification's ranges | transistors | `make crossings` (`python3 -m proquad.crossings`), commit in [crossings.rst](crossings.rst) |
| N2 | output noise floor at tt, remade with the trim DACs at zero code | `.noise` estimate of the transistors | `make noise` (`python3 -m proquad.noise --table`), commit in [noise.rst](noise.rst) |
| L1 | LO drive range, 70 sideband runs | transistors | `make lo-range` (`python3 -m proquad.lo_range`), commit in [lo_range.rst](lo_range.rst) |
| M1 | the model every 50 MHz at the five corners | model, fitted from transistor block benches | `make sweep` (`python3 -m proquad.sweep sweep --jobs 6`) on the working tree that was committed as 94c06a4, table rewritten with `--reuse` |
| M2 | the model over 200 mismatch draws at tt | model, fitted from transistor block benches | `make montecarlo` at commit 94c06a4 with uncommitted changes outside the model, the 1.8 GHz half run by its own `signoff sim` line at six jobs, table written with `--reuse` |
| P1 | sideband at the five corners for the band plot and the spectrum | transistors | `make plots` at commit 94c06a4 (its `signoff sim` line at two jobs, then the plots with `--reuse`) |

The generated tables name their commands and commits in their first lines.
