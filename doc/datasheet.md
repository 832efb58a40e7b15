# Proquad datasheet

Proquad is a direct-conversion I/Q up-conversion modulator macro on SKY130 for the transmit
path of a sub-2 GHz multimode radio. It takes a single-ended LO of 0.6 to 1.8 GHz and two
differential baseband signals, and delivers the upper sideband into the 100 ohm differential
input of a PA driver. Quadrature comes from two band-switched two-stage RC polyphase filters
(0.6 to 1.05 GHz and 1.05 to 1.8 GHz) behind an active balun, followed by six-stage limiting
buffers, two Gilbert mixers on a shared load and AC-coupled source followers. The macro has
no logic. The band-select pin drives two static inverters in the bias block.

```
lo_in ─ lo_balun ─┬─ MIM ─ sw ─ low-band PPF  (0.60-1.05 GHz) ─ sw ─┬─ lo_buffer I ─ mixer I ─┐
  50 ohm          └─ MIM ─ sw ─ high-band PPF (1.05-1.8 GHz)  ─ sw ─┴─ lo_buffer Q ─ mixer Q ─┴─ out_buffer ─ out_p/out_n
                         band ─ bias ─┘                               bb_i ─┘    bb_q ─┘                    100 ohm diff
ibias ─ bias ─ nbias (balun, followers), ngm (buffer gain stages), nswing (buffer last stage),
               nmix (mixer sinks), vcm, qbias, the switch gates
```

Every figure below names the run that made it and whether it comes from the transistors
(the schematic with estimated wire loads, and the quadrature generator extracted from its
drawn layout with capacitance), from the Python model, or from a `.noise` estimate. The
runs are listed at the end.

## Operating conditions

| parameter | condition | min | typ | max | unit |
|---|---|---|---|---|---|
| supply vdd | | 1.62 | 1.8 | 1.98 | V |
| temperature | junction | -40 | 27 | 85 | C |
| LO frequency | band 0 / band 1 | 0.6 / 1.05 | | 1.05 / 1.8 | GHz |
| LO level | available from 50 ohm, signed off at 0 dBm | -6 | 0 | +6 | dBm |
| LO third harmonic | at lo_in | | | -50 | dBc |
| baseband amplitude | each pair, peak differential, from 50 ohm a side | | 300 | | mV |
| baseband common mode | DC-coupled | | 1.13 | | V |
| baseband frequency | benches | | 20 | | MHz |
| ibias | sunk into the pin, constant over supply and temperature | | 100 | | uA |
| load | differential, with 0.3 pF on each side | | 100 | | ohm |

Over the LO level range every specification row of the sideband bench (image rejection, CIM3,
output power, and power at tt) holds at all five corners at 0.6 and 1.8 GHz, measured in 2 dB
steps from -6 to +6 dBm (run L1, transistors, table in [lo_range.rst](lo_range.rst)). These
are the ends of the measured range, not limits found. The output moves by less than 0.1 dB
over the range, because the buffers limit. Image rejection at 0.6 GHz worsens as the LO rises
(at ss_hot from -57.8 dBc at -6 dBm to -44.9 dBc at +6 dBm) and keeps 14 dB of margin. The
block rows of the LO chain and mixer benches are signed off at 0 dBm only. The baseband runs
at 25 MHz in the model's fits where the LO is no multiple of 20 MHz.

## Pins

| pin | level |
|---|---|
| vdd, vss | 1.62 to 1.98 V |
| lo_in | single-ended LO, terminated in 50 ohm and AC-coupled on chip. A bench generator needs a low-pass filter to meet the harmonic limit. |
| bb_ip/bb_in, bb_qp/bb_qn | baseband pairs, DC-coupled. I leads Q by 90 degrees for the upper sideband. |
| band | 0 selects 0.6 to 1.05 GHz, 1 selects 1.05 to 1.8 GHz. CMOS level, static. |
| out_p/out_n | output, DC level about 0.65 V at tt |
| ibias | bench current, pin at about 0.75 V. It sets the balun and follower currents and the tails of the two vdd/R loops. |

## Performance

Specification rows from the sign-off run S1 (transistors: the schematic with the extracted
quadrature generator). Typical is tt, worst is the worst of the five corners at the row's LOs.
Where a row covers several LOs, each corner's worst LO is given.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | worst |
|---|---|---|---|---|---|---|---|
| image rejection at 0.6, 1.0, 1.1, 1.8 GHz (dBc) | -30 | -56.1 | -42.5 | -46.1 | -53.1 | -50.9 | -42.5 (ss_hot, 1.8 GHz) |
| stretch: image rejection at every corner (dBc) | -35 | -56.1 | -42.5 | -46.1 | -53.1 | -50.9 | -42.5, met |
| CIM3 at LO - 3 fbb (dBc) | -35 | -43.3 | -46.6 | -42.9 | -40.1 | -44.5 | -40.1 (ff_cold, 1.8 GHz) |
| upper sideband into 100 ohm at 1.8 GHz, ss_hot (dBm) | -10 min | | -8.72 | | | | -8.72 |
| upper sideband at every test LO (dBm) | -10 min | -7.83 | -8.72 | -7.47 | -6.77 | -8.95 | -8.95 (ff_hot, 1.8 GHz) |
| power at tt (mW) | 80 | 73.95 | | | | | 73.95 (0.6 GHz) |
| image rejection, worst of 16 mismatch samples at 0.6 and 1.8 GHz (dBc) | -30 | -43.1 | | | | | -43.1 (1.8 GHz) |
| LO leakage, worst of the same 16 samples, no trim (dBc) | -28 | -38.1 | | | | | -38.1 (0.6 GHz) |
| model image rejection against the transistors (dB) | 2 | 5.06 | | | | | 5.06 (1.0 GHz), missed |

Per test LO, at each corner (same run):

| LO | figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 0.6 GHz | image rejection (dBc) | -63.1 | -53.7 | -53.3 | -56.2 | -55.7 |
| 1.0 GHz | image rejection (dBc) | -64.4 | -48.1 | -54.2 | -56.7 | -61.5 |
| 1.1 GHz | image rejection (dBc) | -64.0 | -54.3 | -56.4 | -53.1 | -50.9 |
| 1.8 GHz | image rejection (dBc) | -56.1 | -42.5 | -46.1 | -67.8 | -60.6 |
| 0.6 GHz | CIM3 (dBc) | -48.6 | -48.4 | -45.7 | -46.6 | -50.0 |
| 1.0 GHz | CIM3 (dBc) | -46.2 | -46.9 | -43.4 | -43.7 | -47.8 |
| 1.1 GHz | CIM3 (dBc) | -45.6 | -46.6 | -42.9 | -43.2 | -47.3 |
| 1.8 GHz | CIM3 (dBc) | -43.3 | -49.0 | -43.0 | -40.1 | -44.5 |
| 0.6 GHz | upper sideband (dBm) | -6.20 | -7.02 | -5.96 | -5.13 | -7.25 |
| 1.0 GHz | upper sideband (dBm) | -6.73 | -7.60 | -6.44 | -5.64 | -7.78 |
| 1.1 GHz | upper sideband (dBm) | -6.88 | -7.75 | -6.58 | -5.78 | -7.93 |
| 1.8 GHz | upper sideband (dBm) | -7.83 | -8.72 | -7.47 | -6.77 | -8.95 |

The mismatch samples average -53.0 dBc (0.6 GHz) and -51.6 dBc (1.8 GHz) of image rejection
and -47.4 and -47.0 dBc of LO leakage. The one missed row is the model's agreement with the
transistors at 1.0 and 1.1 GHz (below). The project's own rows on the LO chain, mixer, bias,
start-up and loop benches are all met in the same run except the LO swing at the filter input
(0.100 V at ff_hot against the plan's 0.5 V), which is on the open list with its attempts.
The quad gates still see 0.69 V or more at every corner.

## Power at every corner

Supply power of the whole modulator in the sideband bench at 0 dBm LO, 30 to 80 ns after the
LO starts (run S1, transistors). Only tt is a row.

| corner | vdd (V) | 0.6 GHz | 1.0 GHz | 1.1 GHz | 1.8 GHz | unit |
|---|---|---|---|---|---|---|
| tt | 1.8 | 73.95 | 73.83 | 73.80 | 73.55 | mW |
| ss_hot | 1.62 | 59.66 | 59.57 | 59.55 | 59.33 | mW |
| ss_cold | 1.62 | 54.96 | 54.77 | 54.75 | 54.54 | mW |
| ff_cold | 1.98 | 90.85 | 90.73 | 90.70 | 90.48 | mW |
| ff_hot | 1.62 | 74.03 | 73.94 | 73.93 | 73.80 | mW |

At ff_cold the supply is 1.98 V and the vdd/R lines carry vdd over the low resistors, so
power there is above 80 mW. The specification sets power at tt only.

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
deck at the same LO, with every record taken 230 ns after the LO starts (below, turn-on).
Model bench at tt in run S1:

| LO | model IRR (dBc) | transistors (dBc) | error (dB) | chain phase error (deg) | mixer phase error (deg) | gain ratio (dB) |
|---|---|---|---|---|---|---|
| 0.6 GHz | -67.3 | -65.9 | 1.34 | 0.047 | 0.003 | 0.0006 |
| 1.0 GHz | -77.6 | -72.5 | 5.06 | 0.016 | -0.005 | 0.0016 |
| 1.1 GHz | -76.1 | -73.6 | 2.50 | 0.011 | -0.003 | 0.0024 |
| 1.8 GHz | -52.9 | -53.5 | 0.63 | -0.241 | -0.018 | 0.0028 |

The specification's 2 dB holds at 0.6 and 1.8 GHz. At 1.0 and 1.1 GHz the transistors' image
is 72 to 74 dBc down, a phase error of 0.02 degree, which is below what the separate benches
resolve, and it still moves with the settling time. The row is open after three recorded
attempts (design notes). The model's own row, its IRR at most -30 dBc at the test LOs, is
met (-52.9 dBc at worst). In the same run it caught the planted fault that crosses the Q
buffer's inputs at the top level, which turns the LO chain's Q phase over and puts the model's
image 52.9 to 77.6 dBc above the wanted sideband.

Over the band the model is fitted at each 50 MHz step from the block benches alone, with the
decks' own 30 ns of settling (`make sweep`, [model_sweep.rst](model_sweep.rst), run M1, 130
points, none failed). Worst over 0.6 to 1.8 GHz, both bands at 1.05 GHz:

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
(run S1), and the model runs 200 draws of its block benches (run M2, `make montecarlo`,
[model_montecarlo.rst](model_montecarlo.rst), fixed seeds 1 to 200). Each draw fits the model to
one mismatch sample of the LO chain and mixer benches. The two benches draw their devices
separately, so a draw's LO phase error and its path gains and offsets are independent samples
of the same statistics. Offsets are not trimmed.

| figure | limit | S1, 16 samples, worst | M2, 200 draws, worst | M2 mean | M2 3-sigma | M2 yield at -30 / -28 dBc |
|---|---|---|---|---|---|---|
| image rejection at 0.6 GHz (dBc) | -30 | -45.3 | -41.5 | -54.0 | -35.0 | 100 % / 100 % |
| image rejection at 1.8 GHz (dBc) | -30 | -43.1 | -37.2 | -49.1 | -30.7 | 100 % / 100 % |
| LO leakage at 0.6 GHz (dBc) | -28 | -38.1 | -37.7 | -47.2 | -29.4 | 100 % / 100 % |
| LO leakage at 1.8 GHz (dBc) | -28 | -38.6 | -37.5 | -47.1 | -29.1 | 100 % / 100 % |

The 3-sigma value is the mean plus three standard deviations of the dBc figure, a rough
bound, because a dBc figure of a random error is far from normal. At 1.8 GHz the draws give a
phase error of 0.43 degree standard deviation, 0.41 of it from the LO chain (quadrature
generator and buffers) and 0.16 from the mixers, and an I/Q gain ratio of 0.022 dB. The
offsets are 1.3 mV standard deviation referred to the baseband input.

## Noise

A `.noise` estimate at tt of the output noise floor into the 100 ohm differential load, with
the 0 dBm LO and the baseband sources of 50 ohm a side at their common mode (`make noise`,
[noise.rst](noise.rst), run N1). ngspice has no periodic noise analysis, so the switching is
taken by hand. Each device counts its noise with the quads held at the crest levels, weighted
by the mean square of the quads' current steering over the LO period, and its noise at the LO
crossing for the rest. The LO chain's noise moves the quad crossings and reaches the output as
phase noise of the carrier.

| offset from the LO | 1.8 GHz | 0.6 GHz | unit |
|---|---|---|---|
| 1 MHz | -144.2 | -142.3 | dBm/Hz |
| 20 MHz | -145.1 | -142.9 | dBm/Hz |
| 100 MHz | -145.1 | -142.9 | dBm/Hz |

At 20 MHz the mixers and load give -156.8 dBm/Hz (1.8 GHz) and the LO chain -145.4 dBm/Hz, so
the LO chain's phase noise sets the floor. The poly resistors make their 4kTR noise in
`.noise` (checked on one load segment). The estimate leaves out supply noise, the bench
current's noise and the LO generator's own phase noise. Counting the first four buffer
stages' noise over the real, limited gate slope instead would put the LO part at -109.6 dBc/Hz,
near -117 dBm/Hz on the -7.8 dBm carrier at 1.8 GHz, which is the bound to use where the estimate's correction for
limiting is not trusted.

## Stability, start-up and turn-on

Two blocks are self-biased or looped, both in the bias block. The constant-gm reference (a
beta multiplier on res_high_po) has a start-up circuit with a DC path, so zero current is not
an operating point. The swing line (LO buffers' last stage) and the mixer line (mixer sinks)
each come from a vdd/R loop, an amplifier that holds a resistor's drop at a share of vdd. The
balun, filters, buffers, mixers and followers are open loop. Rows of run S1, worst over the
corners they run at:

| row | bench | limit | worst | where |
|---|---|---|---|---|
| startup_fast: reference current 1 us after a 1 us supply ramp, share of DC | startup | 0.95 | 0.996 | ss_cold |
| startup_slow: the same after a 1 ms ramp | startup | 0.95 | 1.000 | ss_cold, ff_hot |
| startup_dc: least share over a DC sweep of vdd from 1.62 to 1.98 V | startup | 0.9 | 1.000 | ss_cold, ff_hot |
| startup_dc_level: reference current in that sweep | startup | 10 uA | 12.2 uA | ss_cold |
| loop_swing_pm: phase margin of the swing line's loop | bias_loop | 60 deg | 87.2 deg | ff_hot |
| loop_mix_pm: phase margin of the mixer line's loop | bias_loop | 60 deg | 87.2 deg | ff_hot |

Turn-on after the LO starts is slower than the 30 ns the sign-off records allow. The LO
buffers' AC-coupled gate bias and their tail filters take a kick from the LO and settle with
time constants near 100 ns. The same run's sideband deck at tt gives, 30 ns and 230 ns after
the LO starts (the latter inside the model bench):

| LO | image rejection at 30 ns / 230 ns (dBc) | LO leakage at 30 ns / 230 ns (dBc) | power at 30 ns / 230 ns (mW) |
|---|---|---|---|
| 0.6 GHz | -63.1 / -65.9 | -66.9 / -84.1 | 73.95 / 72.96 |
| 1.0 GHz | -64.4 / -72.5 | -62.0 / -77.9 | 73.83 / 72.88 |
| 1.1 GHz | -64.0 / -73.6 | -61.1 / -76.8 | 73.80 / 72.87 |
| 1.8 GHz | -56.1 / -53.5 | -57.0 / -72.2 | 73.55 / 72.77 |

The rows are judged on the first record, and at tt image rejection and LO leakage stay 23 dB
or more inside their limits in both. A transmitter that
needs its image and carrier settled to the -55 dBc level should allow about 0.5 us after the
LO is applied.

## Plots

Made by `make plots` (`proquad/plots.py`) from the M1 and M2 tables and the sideband runs of
P1, and by `make layout-png` from the drawn generator.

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
| S1 | every row of the sign-off at the five corners, 16 mismatch samples at tt, the model bench at tt | transistors (schematic, extracted quadrature generator), and the model in the model bench | `make layout`, then `signoff run signoff/proquad.toml` on a clean clone of commit 94c06a4 |
| M1 | the model every 50 MHz at the five corners | model, fitted from transistor block benches | `make sweep` (`python3 -m proquad.sweep sweep --jobs 6`) on the working tree that was committed as 94c06a4, table rewritten with `--reuse` |
| M2 | the model over 200 mismatch draws at tt | model, fitted from transistor block benches | `make montecarlo` at commit 94c06a4 with uncommitted changes outside the model, the 1.8 GHz half run by its own `signoff sim` line at six jobs, table written with `--reuse` |
| N1 | output noise floor at tt | `.noise` estimate of the transistors | `make noise` (`python3 -m proquad.noise --table`), commit in [noise.rst](noise.rst) |
| L1 | LO drive range, 70 sideband runs | transistors | `make lo-range` (`python3 -m proquad.lo_range`) at commit 94c06a4 with uncommitted changes outside the benches and circuits |
| P1 | sideband at the five corners for the band plot and the spectrum | transistors | `make plots` (its `signoff sim` line at two jobs, then the plots with `--reuse`) |

The generated tables name their commands and commits in their first lines.
