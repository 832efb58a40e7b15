# Proquad

Proquad is a SKY130 direct-conversion I/Q up-conversion modulator macro for the transmit path
of a sub-2 GHz multimode radio. It takes a single-ended LO of 0.6 to 1.8 GHz and two
differential baseband signals, and delivers the upper sideband into the 100 ohm differential
input of a PA driver, with an image rejection of -30 dBc or better across the LO band.

A polyphase filter with enough stages for the whole band would lose so much LO that the mixers
switch softly. We split the band between two two-stage RC polyphase filters (0.6 to 1.05 GHz
and 1.05 to 1.8 GHz), each selected by series NMOS switches at its driven inputs and its four
outputs. The first stage of each filter is driven in the RC-CR connection, so a clean sine
leaves it at exactly 90 degrees at every RC corner, and the limiting buffers behind the filter
remove the amplitude error that is left. The balun drives both filters through MIM coupling
capacitors at a 0.15 V common mode, so the switches stay well on at 1.62 V when slow and cold.
The band-select bit is a pin, and there is no logic.

```
lo_in ─ lo_balun ─┬─ MIM ─ sw ─ low-band PPF  (0.60-1.05 GHz) ─ sw ─┬─ lo_buffer I ─ mixer I ─┐
  50 ohm          └─ MIM ─ sw ─ high-band PPF (1.05-1.8 GHz)  ─ sw ─┴─ lo_buffer Q ─ mixer Q ─┴─ out_buffer ─ out_p/out_n
                         band ─ bias ─┘                               bb_i ─┘    bb_q ─┘                    100 ohm diff
ibias ─ bias ─ every tail current, the filter common mode (vcm), the quad gate bias (qbias), the switch gates
```

## Results

All figures come from the schematic (every block as transistors, with estimated wire loads),
in one run of `signoff run signoff/proquad.toml`: the four corners, and the 16 mismatch samples
at tt. Where a row covers several LOs, the worst is given. Nothing here comes from an extracted
layout or from the model, which are not built yet.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| IRR at 0.6, 1.0, 1.1, 1.8 GHz | -30 dBc | -46.8 | -46.0 | -46.8 | -45.3 |
| IRR, worst of 16 mismatch samples at 0.6 and 1.8 GHz | -30 dBc | -41.6 | | | |
| LO leakage, worst of the same samples, no trim | -28 dBc | -39.7 | | | |
| CIM3 at LO - 3 fbb | -35 dBc | -38.2 | -43.6 | -45.3 | -36.4 |
| upper sideband, worst of the four LOs (at 1.8 GHz) | -10 dBm | -8.1 | -9.7 | -7.8 | -7.3 |
| power | 80 mW at tt | 73.3 | | | |
| model IRR against the transistors | 2 dB | not built | | | |

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C) and ss_cold (1.62 V, -40 C) with
resistors and capacitors high, and ff_cold (1.98 V, -40 C) with them low. The stretch row (IRR
at most -35 dBc at every corner) is met at every LO and corner. The output at ss_hot meets the
limit with 0.29 dB to spare and misses the plan's -8 dBm target.

The block benches carry the project's own rows, taken from the plan's budgets (same run).

| row | bench figure | budget | worst | where |
|---|---|---|---|---|
| lo_h3 | third harmonic at the filter input, 0.6 and 1.05 GHz | -46 dBc | -44.8 | ss_hot, 1.05 GHz |
| lo_skew | I/Q zero-crossing skew at the quad gates | 2 degrees | 0.30 | ff_cold, 1.8 GHz |
| lo_filter_swing | LO at the filter input, 1.8 GHz | 0.5 V | 0.14 | ff_cold |
| lo_quad_swing | LO at the quad gates, 1.8 GHz | 0.6 V | 0.74 | ff_cold |
| lo_switch_drop | input switch drop at the crest over the filter input | 14 % | 12.7 | ss_hot, 1.8 GHz |
| mixer_mod_index | baseband pair modulation index, 1.8 GHz | 0.65 | 0.647 | ff_cold |
| mixer_headroom | least Vds - Vdsat of the baseband pairs | 0 V | 0.010 | ss_hot, 1.8 GHz |

The two missed rows are on the pending list with their reasons. The skew, which is what the
filter-input harmonic and swing budgets protect, stays under 0.3 degree everywhere.

The mixer bench also prints the conversion gain, the upper sideband at the output over the
0.3 V baseband: -5.2 dB at tt, -6.3 dB at ss_hot, -4.8 dB at ss_cold and -4.3 dB at ff_cold at
1.8 GHz, and -2.9 to -4.1 dB at 0.6 GHz. Its LO is a sine of 0.9 V peak differential from the
buffers' 310 ohm, which switches the quads more softly than the buffers do, so its CIM3 at
1.8 GHz (-32 to -37 dBc) is worse than that of the whole modulator (-36 to -45 dBc). Only the
whole modulator's CIM3 is held to the specification.

## Pins

| pin | level |
|---|---|
| vdd, vss | 1.62 to 1.98 V, -40 to 85 C |
| lo_in | 0 dBm from 50 ohm, 0.6 to 1.8 GHz, third harmonic -50 dBc or lower. Terminated in 50 ohm and AC-coupled on chip. A bench generator needs a low-pass filter to meet the harmonic limit. |
| bb_ip/bb_in, bb_qp/bb_qn | 300 mV peak differential each from 50 ohm, DC-coupled, common mode 1.13 V. I leads Q by 90 degrees for the upper sideband. |
| band | 0 selects 0.6 to 1.05 GHz, 1 selects 1.05 to 1.8 GHz. CMOS level, static. |
| out_p/out_n | into 100 ohm differential and 0.3 pF on each side, DC level about 0.65 V at tt |
| ibias | 100 uA sunk into the pin from the bench, pin at about 0.75 V |

The third-harmonic limit on lo_in follows from the filter. The RC-CR stage low-passes I and
high-passes Q, so an LO harmonic reaches the two paths with different size and phase and becomes
zero-crossing skew after limiting. By the filter model in `proquad.harmonic`, a -30 dBc third
harmonic gives 3.8 degrees of skew and -50 dBc gives 0.38 degree. The sideband and LO chain
benches drive a -50 dBc third harmonic at the phase that gives the largest skew at each LO
(`benches/lo_harmonic.inc`, generated by `make harmonic`).

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, on nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1 only, with junction areas on every MOSFET and estimated wire loads
marked as such.

| block | ports | nominal current |
|---|---|---|
| `lo_balun` | vdd vss lo_in lo_p lo_n nbias | 7.84 mA (392 units) |
| `qgen` | vss lo_p lo_n sel_lo sel_hi li_p li_n lq_p lq_n vcm | none |
| `lo_buffer` (I and Q) | vdd vss in_p in_n out_p out_n nbias | 6.0 mA each (300 units) |
| `mixer` (I and Q) | vss lo_p lo_n bb_p bb_n if_p if_n nbias qbias | 4.0 mA each (200 units) |
| `out_buffer` | vdd vss if_p if_n out_p out_n nbias | 13 mA (650 units) |
| `bias` | vdd vss ibias band nbias sel_lo sel_hi vcm qbias | 0.3 mA (reference and two dividers at 1.8 V) |
| `proquad` | vdd vss lo_in bb_ip bb_in bb_qp bb_qn band out_p out_n ibias | instances only |

Two port lists differ from the plan. `qgen` and `mixer` have no vdd, because none of their
devices uses it. `qgen` takes the two switch gate drives `sel_lo` and `sel_hi` in place of
`band`, because the bias block's two static inverters make both levels from the pin. The nominal currents are design values,
not measurements: they add up to 41 mA, and the sign-off run draws 40.7 mA at tt (73.3 mW),
because the sinks sit at less drain voltage than the reference. Every current sink is a whole
number of 20 uA units (nfet_01v8, W = 4 um, L = 0.5 um) mirrored from the 100 uA at `ibias`.

## Set-up

The project needs ngspice 45, the sky130A PDK at `$PDK_ROOT`, python3 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off tool. Two commands:

```
make sideband    # the sideband bench at tt: signoff sim signoff/proquad.toml sideband --corner tt --samples 0
make test        # the tests: python3 -m pytest -q tests
```

`make lo-chain` and `make mixer` run the block benches at tt, and `make signoff` runs the whole
sign-off. One sideband run at tt and 1.8 GHz takes 19 s of CPU on one thread (measured with
`/usr/bin/time` on the deck that `make sideband` writes, with signoff's `.spiceinit`). The budget
is 60 s.

## Sign-off

`signoff` judges the project, and only a last line of SIGNOFF PASS is signed off.
`signoff/proquad.toml` includes the locked limits of the specification
(`signoff/proquad.limits.toml`, a copy that is never edited) and adds the project's own rows on
the LO chain and mixer benches. `signoff/pending` lists every row that is not met yet, with its
best figure, and every part of the specification that is not built yet. CI (`.ci/run`) runs the
tests, then `signoff run` on every configuration, and prints the pending list. The design notes
(`doc/design_notes.rst`) keep each failure met and the attempts on open rows, and the review
table (`doc/design_review.rst`) keeps the faults found in the plan with the rows that cover them.
