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
The band-select bit and the power-down bit `en` are pins. The only logic is a serial register
that holds the codes of the LO leakage trim, one signed current DAC in each mixer.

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

sclk, sdi, csb, rst_n ─ trim_register ─ trim_ip/trim_in[5:0] ─ trim DAC in mixer I ─ com_p/com_n
                sdo ─┘               └─ trim_qp/trim_qn[5:0] ─ trim DAC in mixer Q ─ com_p/com_n
```

When `en` is low, the bias block turns every bias line off and the macro draws about a
microamp with the bench current still applied. The LO buffers' tail filters carry three times
the capacitance behind a third of the resistance, because the limiting stages kick them when
the LO starts, so the wanted sideband, image and CIM3 of the benches' 30 ns records are
settled to the settling rows. The LO leakage is not, and keeps falling in later records
(section "Power-down and turn-on").

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row per corner and LO,
power-down and turn-on, settling, the baseband and LO drive ranges, the model's sweep and
mismatch draws, the noise estimate, power at every corner, and the main plots.

All figures below come from one sign-off run, S4: `.ci/run` (the tests, `make layout`, then
`signoff run` of `signoff/proquad.toml`, `signoff/qgen.toml` and `signoff/mixer.toml`) on a
clean clone of commit a0005c8, with the five corners and the 16 mismatch samples at tt, the
trim DACs at zero code except in the trim benches. The quadrature generator and both mixers
(with their trim DACs) are simulated from their drawn layouts, extracted with capacitance;
the balun, the LO buffers, the output stage and the bias block are schematics, as
transistors with estimated wire loads. Where a row covers several LOs, the worst is given.
Only the last row involves the model.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| IRR at 0.6, 1.0, 1.1, 1.8 GHz | -30 dBc | -50.2 | -46.6 | -48.1 | -47.9 | -49.5 |
| IRR, worst of 16 mismatch samples at 0.6 and 1.8 GHz | -30 dBc | -40.7 | | | | |
| LO leakage, worst of the same samples, no trim | -28 dBc | -40.5 | | | | |
| CIM3 at LO - 3 fbb | -35 dBc | -42.6 | -43.9 | -40.0 | -39.1 | -43.8 |
| upper sideband, worst of the four LOs (at 1.8 GHz) | -10 dBm | -5.88 | -7.13 | -5.95 | -5.07 | -6.99 |
| power, worst of the four LOs | 80 mW at tt | 73.6 | 57.8 | 52.6 | 92.6 | 73.3 |
| model IRR against the transistors, 0.6 to 1.8 GHz | 2 dB | 1.81 (1.8 GHz) | | | | |

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C) and ss_cold (1.62 V, -40 C) with
resistors and capacitors high, and ff_cold (1.98 V, -40 C) and ff_hot (1.62 V, 85 C) with them
low. Power is a row at tt only; the other corners are printed by the same runs. The stretch row
(IRR at most -35 dBc at every corner) is met at every LO and corner. Every specification row
is met. The output is 2.9 dB above the limit at ss_hot and at least -7.13 dBm at every
corner, because the output stage's sinks now pull against the followers (section
"Blocks"); with every block as its schematic it is -6.74 dBm at ss_hot (design notes).

In the same run `signoff/qgen.toml` and `signoff/mixer.toml` end SIGNOFF PASS: DRC, LVS and
every row of each drawn block at every corner. The generator's image row is -71.9 dBc and
its phase error -0.029 degree at worst (ff_hot, 1.1 GHz), with its planted layout fault
caught. The mixer's locked CIM3 is -39.1 dBc at worst (ff_cold, 1.8 GHz, limit -35), and its
own LO leakage row without mismatch -62.7 dBc at worst (tt, 1.8 GHz, limit -60).
`signoff/proquad.toml` ended SIGNOFF FAIL in S4, on two own rows that the drawn blocks
lost: the trim's hold over the band and the LO at the buffer inputs. Both are now open in
`signoff/pending` with their figures, beside the out-of-reach LO swing at the filter input.
The same CI on a clean clone of ce2c30b, with the two rows listed (S5), gave every figure of
S4 again to the last digit and ended SIGNOFF OPEN for the whole modulator and SIGNOFF PASS
for the generator and the mixer, in 76.4 minutes.

The benches carry the project's own rows, taken from the plan's budgets and the design
reviews (same run, worst over the corners or samples each runs at).

| row | bench figure | budget | worst | where |
|---|---|---|---|---|
| settle_image | change of the image phasor from the deck's 30 ns record to one 400 ns later | -66 dBc | -66.2 | ff_cold, 1.8 GHz |
| settle_cim3 | the same for the CIM3 phasor | -65 dBc | -69.0 | ss_hot, 1.8 GHz |
| settle_usb | the same for the wanted sideband | 0.05 dB | 0.021 | ss_hot, 1.8 GHz |
| powerdown_current | supply current with en low and the bench current applied, from a transient | 10 uA | 1.61 | ff_hot, 1.8 GHz |
| turn_on | en rising to the wanted sideband within 0.1 dB and the image within -66 dBc of final | 1 us | 850 ns | ss_cold, 1.8 GHz |
| turn_on_aim (stretch) | the same against the aim | 200 ns | 850 ns, missed | ss_cold |
| startup_en | constant-gm current 1 us after en rises from a power-down, share of DC | 0.95 | 1.000 | ss_cold, ff_hot |
| lo_h3 | third harmonic at the filter input, 0.6 and 1.05 GHz | -46 dBc | -48.1 | ss_hot, 1.05 GHz |
| lo_skew | I/Q zero-crossing skew at the quad gates, both edges | 2 degrees | 0.57 | ss_hot, 1.8 GHz |
| lo_filter_swing | LO at the filter input, 1.8 GHz | 0.5 V | 0.100, out of reach | ff_hot |
| lo_quad_swing | LO at the quad gates, 1.8 GHz | 0.6 V | 0.66 | ss_cold, 1.8 GHz |
| lo_switch_drop | input switch drop at the crest over the filter input | 14 % | 12.8 | ss_hot, 1.8 GHz |
| lo_buffer_input | LO at the buffer inputs | 0.028 V | 0.0279, missed (open) | ff_hot, 1.8 GHz |
| mixer_mod_index | baseband pair modulation index, 1.8 GHz | 0.65 | 0.604 | ss_cold, 1.8 GHz |
| mixer_headroom | least Vds - Vdsat of the baseband pairs | 0 V | 0.023 | ss_hot, 0.6 GHz |
| mixer_quad_headroom | least Vds - Vdsat of the quads at the LO zero crossings | 0 V | 0.082 | ff_hot, 0.6 GHz |
| mixer_sink_headroom | least Vds - Vdsat of the baseband sinks | 0 V | 0.058 | ff_cold, 0.6 GHz |
| mixer_leakage (`signoff/mixer.toml`) | LO leakage of both drawn mixers on the shared load, no mismatch, 0.6 and 1.8 GHz | -60 dBc | -62.7 | tt, 1.8 GHz |
| buffer_compression | what is left at the quad gates of a 0.67 dB step at the buffer inputs | 0.04 dB | 0.005 | ff_hot, 1.8 GHz |
| mixer_lo_swing | LO at the quad gates in the mixer bench | 0.6 V | 0.66 | ss_cold, 1.8 GHz |
| phase_balance (`signoff/qgen.toml`) | I/Q phase error of the drawn generator's outputs, four LOs | 0.1 degree | 0.029 | ff_hot, 1.1 GHz |
| bias_current | bias block supply current at tt | 1 mA | 0.63 | tt |
| bias_gm_line | constant-gm unit current | 10 to 36 uA | 12.2 and 31.5 | ss_cold and ff_hot |
| bias_swing_law, bias_mix_law | unit current times R over vdd | 0.279 to 0.308 | 0.294 to 0.300 | ss_cold, ff_cold |
| model_irr | the model's image rejection at the four test LOs, tt | -30 dBc | -51.4 | tt, 1.1 GHz |
| model_fit_irr | the model fitted from the block benches' 30 ns records at 1.8 GHz, tt | -30 dBc | -68.6 | tt, 1.8 GHz |
| trim_dac_range | DAC full scale at the baseband input, smaller of the signs and paths | 6.5 mV | 8.43 | ss_hot |
| trim_dac_half_step | leakage that half the largest DAC step leaves in both paths, by the model | -65 dBc | -68.2 | ff_cold |
| trim_dac_monotonic | smallest DAC step of either path, share of the mean step, 16 samples | 0 | 0.59 | tt, sample 15 |
| trim_leakage | LO leakage after the search, worse of 0.6 and 1.8 GHz, 16 samples | -55 dBc | -56.6 | tt, sample 9 |
| trim_leakage_aim (stretch) | the same against the aim | -60 dBc | -56.6, missed | tt, sample 9 |
| trim_runs | simulator runs of one search, 16 samples | 8 | 8 | 12 of the samples |
| trim_hold | codes found at 1.8 GHz and 27 C held at 0.6 GHz, -40 C and 85 C, 16 samples | -50 dBc | -46.7, missed (open) | tt, sample 7 |
| cosim_failures | DAC currents at five code pairs and the read-back, register in Icarus under ngspice | 0 | 0 | tt |
| logic_failures, logic_unknown_outputs | register testbench failures, and unknown outputs after reset | 0 | 0, 0 | no corner |
| flow_setup_slow, flow_setup_fast | worst setup and recovery slack of the routed register | 0 ns | 7.83, 9.20 | slow, fast |
| flow_hold_slow, flow_hold_fast | worst hold and removal slack | 0 ns | 0.89, 0.24 | slow, fast |
| flow_route_violations | violations left by the detailed router | 0 | 0 | routed |

The logic and flow rows come from those two benches run alone on commit f0165f6, where the
register's reset was mended. Every other figure of the table is S4's.

The locked start-up and loop rows hold as well: the reference current 1 us after a 1 us or
1 ms supply ramp and over a DC sweep of vdd is at least 0.9999 of its DC value, at 12.2 uA
or more, and both vdd/R loops keep 86.9 degrees of phase margin or more (ff_hot). The
mixer bench drives both LO buffers at 0.028 V peak differential, with Q 0.67 dB above I,
so its quad gates see the LO the chain delivers at that corner, and its I/Q balance at the
quad gates is the compression figure. The lo_chain and sideband benches print the three
reference currents at the start of each record (20.6 uA constant-gm and 40.0 uA in each
vdd/R loop at tt).

The drawn blocks cost two own rows, both open with no attempt made yet (design notes).
The drawn generator delivers 0.0279 V to the buffer inputs at ff_hot and 1.8 GHz, just
under the 0.028 V the mixer bench drives its buffers at (0.039 V with the generator as its
schematic). With the drawn mixers the best trim codes at 0.6 and 1.8 GHz lie up to 8 steps
apart, so the codes found at 1.8 GHz leave -46.7 dBc at 0.6 GHz in one sample, and the
search now stops at its 8-run limit in 12 of the 16 samples. The trimmed leakage still
meets its -55 dBc row.

The LO swing at the filter input is out of reach after three recorded attempts
(`doc/attempts/`, and the design notes): the balun keeps its linearity for the third
harmonic, and six buffer stages make up the gain, so the quad gates see 0.66 V or more. It
stays printed as unmet, with 0.100 V at ff_hot and 0.163 V at best (ss_cold).

The design was also run outside CI at six crossings of the specification's ranges, each
bench with an LO at both ends of the band (`make crossings` at commit 660300c, run X2,
recorded in `doc/crossings.rst`, 66 runs, none failed), with the push-pull output stage and
the drawn generator and mixers. The mixer's drawing changed after X2 only in its wire
straps, which moved the mixer bench by 0.18 dB or less at tt, ss_hot and ff_cold
(1.8 GHz). Only the out-of-reach filter-input swing misses there, and the power row, which
the specification sets at tt, at 1.98 V (102 mW, and 80.1 mW with high passives). The
output is -7.47 dBm at worst (ff, 1.62 V, 85 C, high passives, 1.8 GHz), CIM3 -38.6 dBc at
worst (ff, 1.62 V, -40 C, high passives, 1.8 GHz), the quads keep 0.026 V of margin at the
LO crossing at ff, 1.98 V, 85 C, low passives and 0.6 GHz, and the baseband pairs 0.019 V
at ss, 1.62 V, 85 C, low passives.

## Power-down and turn-on

`en` high runs the macro. With `en` low, every bias line is off: the dividers' PMOS headers
open, the current lines and the constant-gm core are pulled to zero, and the references' PMOS
gates are pulled to vdd. The turn-on bench holds `en` low for 300 ns with the LO, the
baseband and the bench current running, averages the supply current over the last 100 ns of
that, then raises `en` with a 1 ns edge through 1 kohm.

| figure | ss_cold | ff_hot | limit |
|---|---|---|---|
| supply current with en low (uA) | 0.02 (S2) | 1.61 | 10, at ff_hot |
| turn-on time at 1.8 GHz (ns) | 835 | 690 | 1000, aim 200 |

The turn-on time runs from `en` rising until every later baseband-period record has its
wanted sideband within 0.1 dB and its image within -66 dBc of the final record. The
constant-gm core restarts through its start-up circuit after every power-down (startup
bench, `en` low from 10 to 20 us: 1.000 of its DC current 1 us after `en` rises, at ss_cold
and ff_hot). The last part of the turn-on is the LO buffers' sink filters settling with a
time constant near 90 ns, which the LO kick needs (below), so the 200 ns aim is not met. An
open `en` is held low by a weak pull-down, so the macro powers down, and a driven-high `en`
sinks 1.2 to 2.8 uA.

When the LO starts, the limiting stages' tails rise 0.1 to 0.25 V and kick the buffers' sink
gate nodes through the sinks' Cgd. Each of those filters keeps its corner with three times
the capacitance (NMOS gate) behind a third of the resistance. The kick is then a third as
large, so the wanted sideband, image and CIM3 of the benches' 30 ns records are settled to
the settling rows. The LO leakage is not, and keeps falling in later records. The settling
bench runs the sideband deck on to 480 ns and holds its 30 ns record to a late one (rows
above), which keeps a -42 dBc image and a -40 dBc CIM3 to 0.5 dB.

## LO leakage trim

Untrimmed, LO leakage is set by the baseband offsets: the baseband pairs, their sinks and
degeneration, quad threshold mismatch against the DC current, and capacitive feedthrough.
The model's draws put the equivalent offset at 1.3 mV rms at the baseband input, so a radio
that wants -60 dBc needs a trim. Each mixer carries one signed current DAC
(`circuits/trim_dac.spice`) that draws a DC current from one of the quad common sources
(`com_p` or `com_n`), where the baseband pair's offset current acts. The quad commutates it
to the LO as it does the offset, and the two paths' leakage lies 90 degrees apart, so at DC
a code in I and one in Q null any leakage phasor within the DAC's range, to half a step. At
the output the null is coarser near a carry of either code (the step row below).

| item | value |
|---|---|
| code | sign and 6-bit magnitude a path, -63 to +63, positive draws from `com_p` |
| DAC | binary-weighted NMOS sinks of 1, 2, 4, 8, 16 and 32 units, each steered by two minimum NMOS switches to `com_p` or `com_n` |
| unit | nfet_01v8 W = 1 um, L = 4.5 um, 1.03 uA at tt, on the DAC's own gate filter (42 kohm and 1 pF from `nmix`) |
| range | 9.22 mV at the baseband input at tt (the pair's Gm is 6.9 mS), 8.43 mV at worst (ss_hot), against 6.5 mV (5 sigma); run S4, schematic DAC |
| step | 0.148 mV at the baseband input at tt, so half a step in both paths leaves -69.1 dBc (-68.2 at ff_cold, by the model's relation); run S4, schematic DAC. The step and the half-step figure hold at DC. At the output a carry of the code moves the leakage by more than a step, at an angle to the DAC's direction, so the output is not monotonic in the code at 0.6 and 1.8 GHz, and the half-step figure is not reached near a carry. |
| zero code | all twelve switches open, no DAC current and no DAC noise |

The DAC's unit current follows the mixer's vdd/R line, so its step at the baseband input
tracks the pair's transconductance over the corners, and a code found at 27 C holds over
temperature to the extent that the sinks' own offset, which moves with their gm, allows.
The gate filter is the DAC's own, so the sinks' filter and the turn-on do not depend on the
code, and noise on the DAC gate, which a one-sided sink turns into a differential current,
is filtered below 1.1 MHz. At zero code the mixer differs only by the open switches' drains
and a 2 fF stub on each common source.

The codes sit in a serial trim register (`rtl/trim_register.sv`), the macro's only logic,
clocked by the pins `sclk`, `sdi`, `csb` and `sdo`, with an asynchronous active-low `rst_n`
that clears both codes and ends any frame, at either level of `csb`. The register decodes
each code into the switch lines of its DAC (`trim_ip[5:0]`, `trim_in[5:0]` for I,
`trim_qp[5:0]`, `trim_qn[5:0]` for Q), which are ports of the analog top level `proquad` and
of each mixer. The register is static during a sideband record, so the decks drive those 24
lines from the parameters `code_i` and `code_q` (zero by default) through 1 kohm, as the
band and `en` pins are driven (`benches/trim_drive.inc`).

A frame is 16 bits, most significant first, sampled on the rising edge of `sclk` while `csb`
is low (SPI mode 0): a read bit (1 reads), a 7-bit address and 8 bits of data. A write
takes effect on the 16th rising edge, so a frame cut short by `csb` changes nothing, and bits
after the 16th are ignored. A read shifts the addressed register out on `sdo` from the 8th
falling edge on, so the controller samples its bits 7 to 0 on rising edges 9 to 16. `sdo` is
low while `csb` is high and outside a read, and never floats. `sclk` is timed at 20 MHz.

| address | register | bits |
|---|---|---|
| 0x00 | TRIM_I | 6 sign (1 draws from `com_n`), 5:0 magnitude, reset 0 |
| 0x01 | TRIM_Q | as TRIM_I |
| others | none | writes are ignored, reads return 0 |

For example, the frame 0x0045 writes -5 into TRIM_I, and the frame 0x8100 reads TRIM_Q.

A radio trims once, by an iterative search on the measured leakage. The `trim` command bench
(`proquad/trim_bench.py`, search in `proquad/trim.py`) does the same on the transistors for
each mismatch sample at tt. Each simulator run is a short transient of the whole modulator
with its codes set from the start: 10 ns of settling, then a leakage window of whole LO
periods with the baseband at its common mode. Each leakage window thus starts 10 ns after the
LO starts, before the leakage has settled. Three runs read the leakage at the start codes
and with each code 16 steps away, which gives the leakage phasor and its slope in each code,
and the first of them also starts a 100 MHz baseband for a 10 ns window of the wanted
sideband, against which the leakage is given in dBc. Newton steps on both codes at once
follow, one run each. The search keeps the best run and stops at -65 dBc, when a step leads
to codes already judged, or at 8 runs. It searches at 1.8 GHz, holds those codes at 0.6 GHz
and at -40 and 85 C, and searches again at 0.6 GHz. Codes are never switched within a run,
because a DAC that switches on overshoots by up to 70% while its gate filter takes back the
kick of its sinks' channel charge, for several hundred nanoseconds.

## Model

The Python model (`proquad/model.py`) takes first-order quadrature error and a third-order
baseband polynomial in each path. The gain ratio and LO phase error give the image rejection,
the baseband offsets the LO leakage, and the cubic terms CIM3. `proquad/fit.py` fits it at one
corner and LO from two block benches: the LO chain bench gives the I/Q phase error and balance
of the fundamental at the quad gates, and the mixer bench, with its buffers at the level the
chain delivers, gives each path's gain, phase from gate to output, cubic term and offset. Two
mixer runs with the Q baseband of either sign tell the paths apart. The `model` bench
(`proquad/model_bench.py`, a command bench) runs both, fits, and runs the sideband deck at the
same LO to compare.

In S4 the model agrees with the transistors to 0.48, 0.58, 0.65 and 1.81 dB at 0.6, 1.0, 1.1
and 1.8 GHz, where the transistors reject the image by 51.7, 51.3, 50.7 and 59.6 dBc. Its
records start 230 ns after the LO. The decks' own 30 ns records are settled to the settling
rows, -66 dBc, but the model is compared on images 65 to 74 dBc down, and at 30 ns the
separate benches still move by more than that (8.5 to 26 dB of disagreement, 0.8 to 3.8 dB
at 130 ns; design notes). `make sweep` fits the model every 50 MHz over the band at all five
corners (`doc/model_sweep.rst`), and `make montecarlo` over 200 mismatch draws at tt at 0.6
and 1.8 GHz (`doc/model_montecarlo.rst`). Neither runs in CI, and both tables were made on the
design before the settling and power-down change (commit 94c06a4), with every block but the
generator as its schematic, and have not been made again.

The band bit and `en` are static pins into inverters of the bias block. The trim register is
the macro's only logic. Its self-checking testbench and reset test run in Icarus
(`make logic`, `proquad/logic.py`), and the kit's stock OpenROAD flow takes it to a routed
block on sky130hd with slow and fast corners and a 5% derate (`make flow`, `proquad/flow.py`,
`flow/`).

## Pins

| pin | level |
|---|---|
| vdd, vss | 1.62 to 1.98 V, -40 to 85 C |
| lo_in | 0 dBm available from 50 ohm (0.632 V open-circuit peak), 0.6 to 1.8 GHz, third harmonic -50 dBc or lower. Terminated in 50 ohm and AC-coupled on chip. A bench generator needs a low-pass filter to meet the harmonic limit. The rows are signed off at 0 dBm, and the sideband rows hold from -6 to +6 dBm at the five corners at 0.6 and 1.8 GHz (`make lo-range`, run L1, `doc/lo_range.rst`). |
| bb_ip/bb_in, bb_qp/bb_qn | 300 mV peak differential each from 50 ohm, DC-coupled, common mode 1.13 V. I leads Q by 90 degrees for the upper sideband. From 1.03 to 1.23 V of common mode every sideband row holds at the five corners, and up to 500 mV peak differential CIM3 stays at -35.7 dBc or better (`make bb-range`, run B1, `doc/bb_range.rst`). |
| band | 0 selects 0.6 to 1.05 GHz, 1 selects 1.05 to 1.8 GHz. CMOS level, static. |
| en | 1 runs the macro, 0 powers it down (CMOS level). An open pin is held low by a weak pull-down, and a high level sinks 1.2 to 2.8 uA (ss_cold to ff_cold, bias block operating point). |
| out_p/out_n | into 100 ohm differential and 0.3 pF on each side. The DC level follows the followers' gate bias and Vgs: 0.660 V at tt, 0.496 V at ss_hot, 0.462 V at ss_cold, 0.853 V at ff_cold and 0.588 V at ff_hot (S4, 0.6 GHz). A PA driver takes it through series capacitors, or with an input common-mode range of 0.45 to 0.86 V. |
| ibias | 100 uA sunk into the pin, constant over supply and temperature (not tracking a resistor); pin at about 0.75 V. It sets the balun and follower currents and the tails of the two vdd/R loops. The constant-gm and vdd/R lines are made on chip. |
| sclk, sdi, csb | serial trim interface, CMOS level, SPI mode 0, sclk up to 20 MHz. csb high ends a frame. |
| sdo | read-back, CMOS output, low while csb is high. |
| rst_n | asynchronous reset of the trim register, active low. Both codes go to zero, which opens every DAC switch, and any frame ends with sdo low, at either level of csb. |

The third-harmonic limit on lo_in follows from the filter. The RC-CR stage low-passes I and
high-passes Q, so an LO harmonic reaches the two paths with different size and phase and becomes
zero-crossing skew after limiting. By the filter model in `proquad.harmonic`, a -30 dBc third
harmonic gives 3.8 degrees of skew and -50 dBc gives 0.38 degree. The sideband and LO chain
benches drive a -50 dBc third harmonic at the phase that gives the largest skew at each LO
(`benches/lo_harmonic.inc`, generated by `make harmonic`).

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, on nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1 only, with junction areas on every MOSFET and estimated wire loads
marked as such. The drawn blocks, the quadrature generator and the mixer with its trim DAC,
have no estimated loads inside, because their extractions are simulated, and their netlists
are the LVS sources. The routes between blocks are estimated once, in `circuits/routes.spice`,
which the top level and every bench that wires blocks itself include.

| block | ports | nominal current at tt |
|---|---|---|
| `lo_balun` | vdd vss lo_in lo_p lo_n nbias pwrdn | 7.84 mA (392 units of nbias) |
| `qgen` | vss lo_p lo_n sel_lo sel_hi li_p li_n lq_p lq_n vcm | none |
| `lo_buffer` (I and Q) | vdd vss in_p in_n out_p out_n ngm nswing pwrdn | 7.08 mA each (229 units of ngm, 125 of nswing), and 36 uA in the gate bias divider |
| `mixer` (I and Q) | vss lo_p lo_n bb_p bb_n if_p if_n nmix qbias trim_p[5:0] trim_n[5:0] | 4.0 mA each (200 units of nmix), and up to 62 uA in its DAC |
| `trim_dac` (in each mixer) | vss nmix out_p out_n p[5:0] n[5:0] | none at zero code, 1.03 uA a unit |
| `out_buffer` | vdd vss if_p if_n out_p out_n nbias pwrdn | 9.85 mA (two push-pull sinks of 4.8 mA, 32 times a replica fed 150 uA, and 5 units of nbias for its mirror) |
| `bias` | vdd vss ibias band en nbias ngm nswing nmix sel_lo sel_hi vcm qbias pwrdn | 0.63 mA (measured, bias bench at tt) |
| `proquad` | vdd vss lo_in bb_ip bb_in bb_qp bb_qn band en out_p out_n ibias trim_ip[5:0] trim_in[5:0] trim_qp[5:0] trim_qn[5:0] | instances only |
| `trim_register` (RTL) | sclk sdi csb rst_n sdo trim_ip[5:0] trim_in[5:0] trim_qp[5:0] trim_qn[5:0] | 266 sky130hd cells, 43 flip-flops (flow bench on commit f0165f6) |

Two port lists differ from the plan. `qgen` and `mixer` have no vdd, because none of their
devices uses it. `qgen` takes the two switch gate drives `sel_lo` and `sel_hi` in place of
`band`, because the bias block's two static inverters make both levels from the pin. The
bias block makes `pwrdn` from `en` and hands it to every block with a divider. Every
current sink but the output stage's is a whole number of 20 uA units (nfet_01v8, W = 4 um,
L = 0.5 um) on one of the four bias lines, each of which gives 20 uA a unit at tt. The output
sinks are ratioed to a one-finger replica instead, because their gates also carry the
signal from the far side of the load. The nominal currents are design values and add up to
40.6 mA; S4 draws 40.9 mA at tt with the bench current (73.6 mW at
0.6 GHz).

The LO buffer has six stages, not the plan's three, because the chain delivers 0.028 to
0.062 V peak differential to a buffer input instead of the 0.16 V the plan assumed (the balun
reaches 0.10 to 0.16 V at the filter input, not 0.5 V). Stages 1 to 4 are linear gain, every
stage but the last is AC-coupled to its own gate bias, and stages 5 and 6 limit. The
quadrature generator is drawn by `layout/qgen.tcl` from the kit's device generators
(`make layout`, 65,340 um2), and the mixer with its trim DAC by `layout/mixer.tcl`
(11,067 um2, one cell for I and for Q); `doc/qgen_layout.png` and `doc/mixer_layout.png` are
made from them by `make layout-png`. The datasheet's section "Layout" gives the matching
each drawing uses and the mixer's wire drops.

![quadrature generator layout](doc/qgen_layout.png)

## Set-up

The project needs ngspice 45, the sky130A PDK at `$PDK_ROOT`, python3 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off tool. Two commands:

```
make sideband    # the sideband bench at tt: signoff sim signoff/proquad.toml sideband --corner tt --samples 0
make test        # the tests: python3 -m pytest -q tests
```

Each bench target first draws the quadrature generator and the mixer (`make layout` writes
`build/gds/qgen.gds` and `build/gds/mixer.gds`, extracts the mixer and merges its fingers into
`build/merged/mixer.spice`), because both extractions are simulated. `make lo-chain`, `make mixer`,
`make model`, `make trim-dac` and `make cosim` run those benches at tt, `make trim` runs the
trim search over the 16 mismatch samples, `make logic` and `make flow` run the register's
testbenches and its OpenROAD flow, and `make signoff` runs the whole sign-off of the three
configurations. These targets record runs in `doc/` and are not run by CI: `make crossings`
(`doc/crossings.rst`), `make sweep` and `make montecarlo` (the model over the band and over
mismatch), `make noise` and `make noise-trim` (the `.noise` estimate at zero code and with
both trim codes at 63, `doc/noise.rst` and `doc/noise_trim.rst`), `make lo-range` (the LO
drive range, `doc/lo_range.rst`), `make bb-range` (the baseband common mode and amplitude,
`doc/bb_range.rst`) and `make plots` (the datasheet's plots from those records and a
sideband run at the five corners). The recorded runs share one runner, `proquad/runs.py`.

One sideband run at tt and 1.8 GHz takes 76 s of CPU on one thread at the 8 ps step
(measured with `/usr/bin/time` on the deck that `make sideband` writes, with signoff's
`.spiceinit`, on an idle machine), over the plan's 60 s budget on this machine. The model
bench's records start 230 ns after the LO and run at 8 ps, two decks at a time. The planted
fault on the model aims at the short model_fit bench (the fit alone, at 30 ns and 1.8 GHz).
The settling bench runs 480 ns and the turn-on bench 1.6 us. A trim sample runs six to nine
short transients of the whole modulator, two at a time where they are independent.

CI on a clean clone of a0005c8 took 75.8 minutes on this machine (S4), and 76.4 minutes for
ce2c30b (S5), against 64 minutes for 195c10c (S3), and over the 25 minute target. The bench work was cut where no row moved
(KLU in the transient decks and an 8 ps step in the LO chain deck, design notes), but the
drawn mixer added its own sign-off, the settling rows now also run at ff_cold, and the
extracted decks run slower, so the cut did not pay for the new work. This machine runs one
sideband deck in 76 s alone, where the machine that measured the earlier 23-minute CI ran
it in about 36 s at the old 4 ps step, so the times are not comparable across machines.

## Sign-off

`signoff` judges the project, and only a last line of SIGNOFF PASS is signed off.
`signoff/proquad.toml` includes the locked limits of the specification
(`signoff/proquad.limits.toml`, a copy that is never edited), simulates the quadrature
generator and the mixers from their layouts, and adds the project's own rows on the settling, turn-on, LO
chain, mixer, bias and start-up benches. `signoff/qgen.toml` includes the locked `signoff/qgen.limits.toml`
and signs off the drawn generator alone: DRC, LVS, its extraction and the quadrature row at
every corner, its phase balance, and a planted layout fault. `signoff/mixer.toml` includes
the locked `signoff/mixer.limits.toml` and signs off the drawn mixer alone: DRC, LVS, its
extraction, the locked CIM3 of the mixer bench at 0.6 and 1.8 GHz at every corner, and own
rows for its LO leakage without mismatch and its headroom. Its bench includes the other
blocks' schematics. `signoff/pending` lists every row that is not met yet, with its
best figure, and every part of the specification that is not built yet. CI (`.ci/run`) runs the
tests, draws and extracts the two drawn blocks, then runs `signoff run` on the three configurations at once, each into its own log, and prints
the logs and the pending list. The design notes
(`doc/design_notes.rst`) keep each failure met and the attempts on open rows, and the review
table (`doc/design_review.rst`) keeps the faults found in the plan, the first cut, the bias
change, the signed-off design, the settling and power-down change, the trim plan and the
output stage change, with the rows that cover them.
