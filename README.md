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
The band-select bit and the power-down bit `en` are pins, and there is no logic.

The bias tracks the passives, because the gains and swings that matter are a current times a
res_high_po resistor. The LO buffers' gain stages run from a constant-gm reference built on
res_high_po, so gm R holds over the corners. Their last stage, which sets the swing at the quad
gates, and the mixers' baseband sinks run from two separate vdd/R loops, so the limited swing
and the mixer load drop are a fixed share of vdd. The balun and the output followers are
mirrored from the constant bench current at `ibias`.

```
lo_in ─ lo_balun ─┬─ MIM ─ sw ─ low-band PPF  (0.60-1.05 GHz) ─ sw ─┬─ lo_buffer I ─ mixer I ─┐
  50 ohm          └─ MIM ─ sw ─ high-band PPF (1.05-1.8 GHz)  ─ sw ─┴─ lo_buffer Q ─ mixer Q ─┴─ out_buffer ─ out_p/out_n
                         band ─ bias ─┘                               bb_i ─┘    bb_q ─┘                    100 ohm diff
ibias ─ bias ─ nbias (balun, followers), ngm (buffer gain stages), nswing (buffer last stage),
   en ─┘       nmix (mixer sinks), vcm, qbias, the switch gates, pwrdn (every divider header)
```

When `en` is low, the bias block turns every bias line off: PMOS headers open every
resistor divider in the macro, the four current lines and the constant-gm core are pulled to
zero, and the references' PMOS gates are pulled to vdd. The macro then draws about a
microamp with the bench current still applied. When `en` rises, the constant-gm core
restarts through its start-up circuit, and the lines, the sink filters and the coupling
capacitors recharge. The LO buffers' sink filters carry three times the capacitance behind a
third of the resistance of a plain RC, because the limiting stages' tails kick them through
the sinks' Cgd when the LO starts; the same filter corner then takes a third of the kick, and
the 30 ns records of the benches are settled ones.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row per corner and LO, the
model's sweep over the band and its 200 mismatch draws, the noise estimate, the LO drive range,
power at every corner, start-up and turn-on, and the main plots.

All figures below come from one `signoff run signoff/proquad.toml` on a clean clone of commit
94c06a4: the five corners, and the 16 mismatch samples at tt. The quadrature generator is
simulated from its drawn layout, extracted with capacitance; every other block is its
schematic, as transistors with estimated wire loads. Where a row covers several LOs, the worst
is given. Only the last row involves the model.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| IRR at 0.6, 1.0, 1.1, 1.8 GHz | -30 dBc | -56.1 | -42.5 | -46.1 | -53.1 | -50.9 |
| IRR, worst of 16 mismatch samples at 0.6 and 1.8 GHz | -30 dBc | -43.1 | | | | |
| LO leakage, worst of the same samples, no trim | -28 dBc | -38.1 | | | | |
| CIM3 at LO - 3 fbb | -35 dBc | -43.3 | -46.6 | -42.9 | -40.1 | -44.5 |
| upper sideband, worst of the four LOs (at 1.8 GHz) | -10 dBm | -7.8 | -8.7 | -7.5 | -6.8 | -8.9 |
| power, worst of the four LOs | 80 mW at tt | 74.0 | 59.7 | 55.0 | 90.9 | 74.0 |
| model IRR against the transistors, 0.6 to 1.8 GHz | 2 dB | 5.06 (1.0 GHz) | | | | |

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C) and ss_cold (1.62 V, -40 C) with
resistors and capacitors high, and ff_cold (1.98 V, -40 C) and ff_hot (1.62 V, 85 C) with them
low. Power is a row at tt only; the other corners are printed by the same runs. The stretch row
(IRR at most -35 dBc at every corner) is met at every LO and corner. The output at ss_hot and
ff_hot is 1.3 and 1.1 dB above the limit, short of the plan's -8 dBm target. The quadrature
generator's own row, the image rejection that the phase error of its drawn outputs alone
allows, is -48.8 dBc or better at every corner (`signoff run signoff/qgen.toml`, same run, with
DRC, LVS and a planted layout fault, SIGNOFF PASS).

The block benches carry the project's own rows, taken from the plan's budgets and the design
review (same run, worst over the five corners).

| row | bench figure | budget | worst | where |
|---|---|---|---|---|
| lo_h3 | third harmonic at the filter input, 0.6 and 1.05 GHz | -46 dBc | -48.2 | ss_hot, 1.05 GHz |
| lo_skew | I/Q zero-crossing skew at the quad gates, both edges | 2 degrees | 0.95 | ss_hot, 1.8 GHz |
| lo_filter_swing | LO at the filter input, 1.8 GHz | 0.5 V | 0.100 | ff_hot |
| lo_quad_swing | LO at the quad gates, 1.8 GHz | 0.6 V | 0.69 | ss_cold |
| lo_switch_drop | input switch drop at the crest over the filter input | 14 % | 12.7 | ss_hot, 1.8 GHz |
| lo_buffer_input | LO at the buffer inputs | 0.028 V | 0.029 | ff_hot, 1.8 GHz |
| mixer_mod_index | baseband pair modulation index, 1.8 GHz | 0.65 | 0.609 | ss_cold |
| mixer_headroom | least Vds - Vdsat of the baseband pairs | 0 V | 0.038 | ss_hot, 0.6 GHz |
| mixer_quad_headroom | least Vds - Vdsat of the quads at the LO zero crossings | 0 V | 0.064 | ff_hot, 0.6 GHz |
| mixer_sink_headroom | least Vds - Vdsat of the baseband sinks | 0 V | 0.068 | ff_cold, 0.6 GHz |
| buffer_compression | what is left at the quad gates of a 0.67 dB step at the buffer inputs | 0.04 dB | 0.006 | tt, 0.6 GHz |
| mixer_lo_swing | LO at the quad gates in the mixer bench | 0.6 V | 0.69 | ss_cold, 1.8 GHz |
| bias_current | bias block supply current at tt | 1 mA | 0.48 | tt |
| bias_gm_line | constant-gm unit current | 10 to 36 uA | 12.2 and 31.5 | ss_cold and ff_hot |
| bias_swing_law, bias_mix_law | unit current times R over vdd | 0.279 to 0.308 | 0.291 to 0.295 | |
| startup_fast, startup_slow | reference current 1 us after a 1 us and a 1 ms supply ramp, share of DC | 0.95 | 0.996 | ss_cold |
| startup_dc | least share over a DC sweep of vdd from 1.62 to 1.98 V | 0.9 | 1.00 | |
| loop_swing_pm, loop_mix_pm | phase margin of the two vdd/R loops | 60 degrees | 87.2 | ff_hot |
| model_irr | the model's image rejection at the four test LOs, tt | -30 dBc | -52.9 | tt, 1.8 GHz |

The missed rows are on the pending list with their attempts. The mixer bench drives both LO
buffers at 0.028 V peak differential, under the weakest buffer input of any corner or crossing,
with Q 0.67 dB above I, so its quad gates see the LO the chain delivers at that corner, and its
I/Q balance at the quad gates is the compression figure. The start-up rows run at ss_cold and
ff_hot, and the lo_chain and sideband benches print the three reference currents at the start
of each record (20.6 uA constant-gm and 40.2 uA in each vdd/R loop at tt).

The design was also run outside CI at six crossings of the specification's ranges
(`make crossings`, recorded in `doc/crossings.rst`). Only the filter-input swing row, already
open, misses there.

## Model

The Python model (`proquad/model.py`) takes first-order quadrature error and a third-order
baseband polynomial in each path. The gain ratio and LO phase error give the image rejection,
the baseband offsets the LO leakage, and the cubic terms CIM3. `proquad/fit.py` fits it at one
corner and LO from two block benches: the LO chain bench gives the I/Q phase error and balance
of the fundamental at the quad gates, and the mixer bench, with its buffers at the level the
chain delivers, gives each path's gain, phase from gate to output, cubic term and offset. Two
mixer runs with the Q baseband of either sign tell the paths apart. The `model` bench
(`proquad/model_bench.py`, a command bench) runs both, fits, and runs the sideband deck at the
same LO to compare. Its records start 230 ns after the LO, because the LO buffers' bias settles
for some 100 ns. In the sign-off run above, the sideband deck at tt reads the image at
0.6 GHz as -63.1 dBc after 30 ns and -65.9 dBc after 230 ns (schematic, extracted generator).

In the same sign-off run, the model agrees with the transistors to 1.3 and 0.6 dB at 0.6 and
1.8 GHz, and misses the specification's 2 dB at 1.0 and 1.1 GHz (5.1 and 2.5 dB), where the
transistors' image is 72 to 74 dBc down. That row is on the pending list after three attempts. `make sweep` fits the
model every 50 MHz over the band at all five corners (`doc/model_sweep.rst`), and
`make montecarlo` over 200 mismatch draws at tt at 0.6 and 1.8 GHz
(`doc/model_montecarlo.rst`). Neither runs in CI.

The specification has no logic. The band bit is a static pin into two inverters of the bias
block, so no RTL, reset test or OpenROAD flow applies.

## Pins

| pin | level |
|---|---|
| vdd, vss | 1.62 to 1.98 V, -40 to 85 C |
| lo_in | 0 dBm available from 50 ohm (0.632 V open-circuit peak), 0.6 to 1.8 GHz, third harmonic -50 dBc or lower. Terminated in 50 ohm and AC-coupled on chip. A bench generator needs a low-pass filter to meet the harmonic limit. The rows are signed off at 0 dBm, and the sideband rows hold from -6 to +6 dBm at the five corners at 0.6 and 1.8 GHz (`doc/lo_range.rst`). |
| bb_ip/bb_in, bb_qp/bb_qn | 300 mV peak differential each from 50 ohm, DC-coupled, common mode 1.13 V. I leads Q by 90 degrees for the upper sideband. |
| band | 0 selects 0.6 to 1.05 GHz, 1 selects 1.05 to 1.8 GHz. CMOS level, static. |
| out_p/out_n | into 100 ohm differential and 0.3 pF on each side, DC level about 0.65 V at tt |
| ibias | 100 uA sunk into the pin, constant over supply and temperature (not tracking a resistor); pin at about 0.75 V. It sets the balun and follower currents and the tails of the two vdd/R loops. The constant-gm and vdd/R lines are made on chip. |

The third-harmonic limit on lo_in follows from the filter. The RC-CR stage low-passes I and
high-passes Q, so an LO harmonic reaches the two paths with different size and phase and becomes
zero-crossing skew after limiting. By the filter model in `proquad.harmonic`, a -30 dBc third
harmonic gives 3.8 degrees of skew and -50 dBc gives 0.38 degree. The sideband and LO chain
benches drive a -50 dBc third harmonic at the phase that gives the largest skew at each LO
(`benches/lo_harmonic.inc`, generated by `make harmonic`).

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, on nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1 only, with junction areas on every MOSFET and estimated wire loads
marked as such. The drawn quadrature generator has no estimated loads, because its extraction
is simulated, and its netlist is the LVS source.

| block | ports | nominal current at tt |
|---|---|---|
| `lo_balun` | vdd vss lo_in lo_p lo_n nbias pwrdn | 7.84 mA (392 units of nbias) |
| `qgen` | vss lo_p lo_n sel_lo sel_hi li_p li_n lq_p lq_n vcm | none |
| `lo_buffer` (I and Q) | vdd vss in_p in_n out_p out_n ngm nswing pwrdn | 7.08 mA each (229 units of ngm, 125 of nswing), and 36 uA in the gate bias divider |
| `mixer` (I and Q) | vss lo_p lo_n bb_p bb_n if_p if_n nmix qbias | 4.0 mA each (200 units of nmix) |
| `out_buffer` | vdd vss if_p if_n out_p out_n nbias pwrdn | 10 mA (500 units of nbias) |
| `bias` | vdd vss ibias band en nbias ngm nswing nmix sel_lo sel_hi vcm qbias pwrdn | 0.63 mA (measured, bias bench at tt) |
| `proquad` | vdd vss lo_in bb_ip bb_in bb_qp bb_qn band en out_p out_n ibias | instances only |

Two port lists differ from the plan. `qgen` and `mixer` have no vdd, because none of their
devices uses it. `qgen` takes the two switch gate drives `sel_lo` and `sel_hi` in place of
`band`, because the bias block's two static inverters make both levels from the pin. The
bias block makes `pwrdn` from `en` and hands it to every block with a divider. Every
current sink is a whole number of 20 uA units (nfet_01v8, W = 4 um, L = 0.5 um) on one of the
four bias lines, each of which gives 20 uA a unit at tt. The nominal currents are design
values and add up to 40.5 mA; the sign-off run draws 41.1 mA at tt (74.0 mW at 0.6 GHz).

The LO buffer has six stages, not the plan's three, because the chain delivers 0.029 to
0.063 V peak differential to a buffer input instead of the 0.16 V the plan assumed (the balun
reaches 0.10 to 0.16 V at the filter input, not 0.5 V). Stages 1 to 4 are linear gain, every
stage but the last is AC-coupled to its own gate bias, and stages 5 and 6 limit. The
quadrature generator is drawn by `layout/qgen.tcl` from the kit's device generators
(`make layout`, 60,473 um2); `doc/qgen_layout.png` is made from it by `make layout-png`.

![quadrature generator layout](doc/qgen_layout.png)

## Set-up

The project needs ngspice 45, the sky130A PDK at `$PDK_ROOT`, python3 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off tool. Two commands:

```
make sideband    # the sideband bench at tt: signoff sim signoff/proquad.toml sideband --corner tt --samples 0
make test        # the tests: python3 -m pytest -q tests
```

Each bench target first draws the quadrature generator (`make layout` writes
`build/gds/qgen.gds`), because its extraction is simulated. `make lo-chain`, `make mixer` and
`make model` run those benches at tt, and `make signoff` runs the whole sign-off of both
configurations. These targets record runs in `doc/` and are not run by CI: `make crossings`
(`doc/crossings.rst`), `make sweep` and `make montecarlo` (the model over the band and over
mismatch), `make noise` (the `.noise` estimate, `doc/noise.rst`), `make lo-range` (the LO drive
range, `doc/lo_range.rst`) and `make plots` (the datasheet's plots from those records and a
sideband run at the five corners). One sideband run at tt
and 1.8 GHz takes 29 s of CPU on one thread (measured with `/usr/bin/time` on the deck that
`make sideband` writes, with signoff's `.spiceinit`). The budget is 60 s. The model bench takes
about 4.5 minutes of one core at each of its four LOs, because its records start 230 ns after
the LO, and the planted fault on the model runs it once more. CI aims at 30 minutes on 8 cores.

## Sign-off

`signoff` judges the project, and only a last line of SIGNOFF PASS is signed off.
`signoff/proquad.toml` includes the locked limits of the specification
(`signoff/proquad.limits.toml`, a copy that is never edited), simulates the quadrature
generator from its layout, and adds the project's own rows on the LO chain, mixer, bias,
start-up and loop benches. `signoff/qgen.toml` includes the locked `signoff/qgen.limits.toml`
and signs off the drawn generator alone: DRC, LVS, its extraction and the quadrature row at
every corner, with a planted layout fault. `signoff/pending` lists every row that is not met yet, with its
best figure, and every part of the specification that is not built yet. CI (`.ci/run`) runs the
tests, then `signoff run` on every configuration, and prints the pending list. The design notes
(`doc/design_notes.rst`) keep each failure met and the attempts on open rows, and the review
table (`doc/design_review.rst`) keeps the faults found in the plan, the first cut and the
bias change with the rows that cover them.
