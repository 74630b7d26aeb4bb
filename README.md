# SOPLAR

SOPLAR is a supply-overlaid pulse-link transceiver macro on IHP SG13G2 for active EEG electrode
chips. Every node of a 256-electrode cap shares one wire pair for its 1.2 V supply and for
20 Mb/s Manchester data. A transmitter marks each transition of its Manchester stream with a
3 ns current pulse sunk from the supply, and a receiver at another node picks the dip off its
own supply pin without a large RC filter. A capacitor-coupled, self-biased inverter amplifier is
compared against a quarter-size replica whose input is tied to its output, so each pulse is
measured against a trip point that tracks supply, process and temperature. A differential
Schmitt trigger with both thresholds above idle turns each pulse into one logic pulse, and a
SystemVerilog decoder recovers the bits from the pulse spacing.

The reference manual for integrating the macro, with its pins, characteristics over the corners
and curves, is the [datasheet](doc/datasheet.rst). The project is under the Apache License 2.0
([LICENSE](LICENSE)).

```
 bench supply 10 ohm --+-- ladder: 10 x (25 nH, 0.05 ohm, 10 pF) --+-- far end
 (remote sense)        |   50 ohm + 10 nF at each end               |
                 near-end pin (vdd)                            far-end pin (vdd, sink)
                       |                                             |
   +-------------------+---------------- soplar_rx ----+        soplar_tx
   | soplar_ls --> C_in --> main inverter (4 units) --+ |        tx_in -> RC delay -> XNOR
   |   diode divider,  |    rhigh || C_f feedback     | |              -> driver -> NMOS sink
   |   cmim shunt      |                 soplar_ext   +-+ pair -> outp/outn      + rppd to sink
   |                   |  replica inverter (1 unit) --+ |
   | soplar_bias: ibias -> tails, load sources   soplar_st -> rx_out -> soplar_dec (160 MHz)
   +------------------------------------------------------+   data, valid, locked, miss, frame_done, frame_good
```

## Results

Every figure in the first table is from the whole `signoff run signoff/soplar.toml` of commit
f09ff66 on 2026-12-25, run in a work tree with no other change, except the two model agreement
rows, which are from `signoff sim signoff/soplar.toml sensitivity --corner tt` and
`sensitivity_extracted` on commit e105a44. The drawn core, the extractor and the Schmitt
trigger in one cell, is simulated as extracted from its layout; the transmitter, level shifter
and bias are schematics. The `model_agreement` row names the schematic, so its bench
(`sensitivity`) simulates the core's schematic in the model's block runs and in the bisection
alike. The `ber`, `ber_eye` and `model_sigma` figures come from the link model, with
parameters from block runs of the extracted core at the same corner, and the logic rows from
Icarus and the OpenROAD flow. Limits are the specification's; rows marked "own"
are the project's own. The run's last line was `SIGNOFF OPEN`, which is not a sign-off:
everything that it left unmet is listed in `signoff/pending`.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| link_typical, link | 0 bit errors | 0 | 0 | 0 | 0 |
| delay | 8 ns at most | 2.23 ns | 2.99 ns | 3.54 ns | 2.02 ns |
| droop | 0 edges | 0 | 0 | 0 | 0 |
| ripple | 0 edges | 0 | 0 | 0 | 0 |
| ripple_mismatch | 0 edges, 10 samples at tt | 0 in every sample | | | |
| rx_current | 400 uA at most, tt | 267 uA |  |  |  |
| loop_stability | 45 deg least | 76 deg | 74 deg | 73 deg | 77 deg |
| startup | 1000 ns at most | 100 ns | 309 ns | 187 ns | 51 ns |
| pulse_least, pulse_most (own) | 40 mV least, 44 mV most at ss_hot | 52.3 mV | 44.1 mV | 42.1 mV | 58.5 mV |
| utp_pin (own), trapezoidal test pulse (1 ns edges, 2 ns top, 7.1 ohm) | 24 mV most | 15.4 mV | 16.7 mV | 21.0 mV | 18.8 mV |
| utp_pin_sigma (own) | 1.33 mV most, 20 samples at tt | 0.88 mV | | | |
| frontend_gain (own) | 2.5 least | 4.41 | 4.77 | 3.80 | 3.27 |
| ext_tail_margin (own) | 0 V least | 125 mV | 11 mV | 43 mV | 262 mV |
| st_tail_margin (own) | 0 V least | 225 mV | 15 mV | 105 mV | 454 mV |
| link_section8 (own) | 0 bit errors | 28 (open) | 28 (open) | 28 (open) | 0 |
| reflection_recovery (own) | 0 lost pulses | 3 (open) | 3 (open) | 3 (open) | 0 |
| link_crc (own) | 0 bit errors, tt | 0, one good frame end | | | |
| link_40m (stretch) | 0 bit errors, tt | 0 |  |  |  |
| link_30mv (stretch) | 0 bit errors | 0 | 0 | 0 | 0 |
| ber (model) | log10 of -9 at most | 0 (open) | 0 (open) | 0 (open) | -29.9 |
| ber_eye (own, model) | log10 of -9 at most | -125.4 | -141.2 | -93.6 | -110.4 |
| model_agreement (schematic) | 25% at most, tt | 4.8% | | | |
| model_agreement_extracted (own) | 25% at most, tt | 4.1% | | | |
| model_sigma (own) | 25% at most, tt | 20.8% | | | |
| decoder_bench | 0 failures | 0, 197 listed misses | | | |
| decoder_good_wrong (own) | 0 frames | 0 | | | |
| decoder_reset | 0 unknown outputs | 0 | | | |
| encoder_bench, encoder_reset (own) | 0 failures, 0 unknown outputs | 0, 0 | | | |
| decoder_route, dec40_route, enc20_route, enc40_route | 0 violations | 0, 0, 0, 0 | | | |
| decoder_setup, dec40_setup, enc20_setup, enc40_setup | 0 ns least | 0.48, 0.50, 1.82, 2.13 ns | | | |
| decoder_hold, dec40_hold, enc20_hold, enc40_hold | 0 ns least | 0.13, 0.14, 0.12, 0.13 ns | | | |

The model's `ber` holds a release term from the reflection bench at the same corner: at tt,
ss_cold and ss_hot the node beside the far-end transmitter lets go 31.0 to 36.3 ns after a
pulse, after the next pulse is due, as `reflection_recovery` shows on the transistors, so the
model gives certain errors there (listed in `signoff/pending`). The eye terms alone are the
`ber_eye` row. With its parameters from block runs of the core's schematic at tt, the model
gives a least error-free amplitude of 15 mV against 15.7 mV from the schematic's 1 mV bisection
on 32-bit bursts (the `sensitivity` bench, four bursts). With both sides on the extracted core
(the `sensitivity_extracted` bench) it gives 20 mV against 20.9 mV. The model's threshold spread
over the same 20 mismatch samples is 0.69 mV against 0.88 mV from the extracted transistors
(the `sigma` bench).

Frames carry the preamble, 32 data bits and, in the CRC mode, a CRC-16/CCITT, and are separated
by two idle bits least, which the encoder keeps. The decoder's bench runs 3616 cases at 20 and
40 Mb/s in both modes and judges every frame against a frame-level reference: none fails outside
`tb/known_misses.txt`, whose 197 cases are reflections that the 3.125 ns grid can't tell from a
real half bit (19 or 20 ns behind at 20 Mb/s, 8 ns at 40 Mb/s; row `decoder_reflection_lag` in
`signoff/pending`), and in the CRC mode no frame ends good with data not sent. With frames back
to back, outside the framing rule, 65 of its 84 lost-pulse cases lose a later frame. The
encoder's CRC frame crosses the transistors to the near-end receiver and decodes with one good
frame end. The flow gives the decoder 317 cells on 11431 um2 and the encoder 499 cells on 15747
um2 at 20 Mb/s, with 0.77 and 1.25 mW at the fast library with default activity. The planted
faults (a grounded extractor tail, a quarter-size level-shifter shunt capacitor aimed at
`ber_eye`, an off-by-one decoder window, an encoder gap one bit short, and an open feedback
capacitor in the core's layout) were each caught.

The loop phase margin is read from the closed-loop response of the extracted receiver from
the pin to the inverter's output against the replica (the `loop` bench), since a flat
extraction has no inner subcircuit at which the loop can be broken. Two equal real poles read
76 degrees there and wider-spaced ones more, so the 73 to 77 degrees read here mean poles close
to equal, slightly complex at tt and the slow corners; the whole response, the level shifter's pole included, is taken as second order,
so the figure is an estimate. The threshold spread meets its row
on this extraction's mismatch draw; an earlier draw of the same sizes gave 1.47 mV. In the
`reflection` bench the output goes low 31.0 to 36.3 ns after the real pulse at tt, ss_cold and
ss_hot, against 25 ns, and 26.9 ns at ff_hot, where no pulse is lost. The tail margins are read
from copies of one tail unit held at the tail's own voltages (`benches/tails.spice`).
`signoff run signoff/core.toml` (the drawn core as one cell: DRC, LVS, extraction, its own
bench and the layout fault) gave `SIGNOFF PASS` on commit 0d1763e, whose core is unchanged since,
with 7620 um2 for the core.
The whole `signoff run signoff/soplar.toml` of commit f09ff66 took 24.1 minutes on 8 cores
(spec 20.2, faults 3.9) with nothing else running. `.ci/run` in a clean clone of commit
91d195c, with an empty HOME, passed in 30.0 minutes on 8 cores (215 tests, `SIGNOFF PASS core`,
`SIGNOFF OPEN soplar`, spec 25.0 and faults 4.4 minutes). It gave the two model agreement rows
above and every other row figure equal to the f09ff66 run's, and a `values.csv` equal to that of
the same CI of commits b2284f6 (30.0 minutes) and 65eeaec, whose benches and circuits are the same and which took
39.3 minutes (spec 32.0, faults 6.6). The CI of commit 38f1aaa took 31.6 minutes, and the faults
step, unchanged since commit 4f34ec2, took 3.6 to 6.6 minutes over these runs, so the time
varies from run to run. The
`sensitivity` bench takes about 8 minutes of one core at tt and `sensitivity_extracted` about
11. `make typical` in a fresh clone of commit 91d195c with an empty HOME printed the frame with
0 errors and exited 0 in 5.0 minutes.

An edge stage for the receiver, meant to let every node position decode, was designed, drawn
and run extracted, and was not adopted: it decoded section 8 at tt and ff_hot but not at the
slow corners, and no size also kept the threshold and ripple rows. The design notes record the
calculation on recorded waveforms, the attempts and their figures.

### Runs outside CI

`make sections` ran the link from the far-end transmitter with the receiving node at the
source end and at sections 2, 5, 8 and 10 at the four corners (extracted core, commit 0d1763e,
26 minutes on 8 cores). Each cell gives the bit errors, the deepest dip at the receiving pin, the
latest start of a false pulse behind the real pulse before it, and the longest time that
`rx_out` stays high:

| receiving node | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| source end | 0, 52 mV, none, 4.6 ns | 0, 44 mV, none, 6.5 ns | 0, 42 mV, none, 6.4 ns | 0, 59 mV, none, 3.8 ns |
| section 2 | 0, 183 mV, none, 4.0 ns | 0, 151 mV, none, 5.4 ns | 0, 143 mV, none, 5.5 ns | 0, 205 mV, none, 3.7 ns |
| section 5 | 0, 189 mV, 14.6 ns, 12.4 ns | 34, 164 mV, 19.6 ns, 11.5 ns | 33, 153 mV, 19.5 ns, 11.5 ns | 0, 216 mV, 16.3 ns, 9.0 ns |
| section 8 | 28, 194 mV, 12.8 ns, 17.0 ns | 28, 161 mV, 16.5 ns, 15.0 ns | 28, 151 mV, 15.9 ns, 15.4 ns | 0, 215 mV, 13.6 ns, 11.5 ns |
| section 10, far end | 28, 165 mV, 14.6 ns, 14.9 ns | 28, 141 mV, 17.3 ns, 15.2 ns | 28, 138 mV, 16.8 ns, 15.2 ns | 0, 192 mV, 14.0 ns, 10.2 ns |

A false pulse that starts more than 18.75 ns behind a real one is taken by the decoder for a
half bit (section 5 at ss_cold and ss_hot), and one still high 25 ns after it hides the next
pulse (sections 8 and 10). At ss_cold the Schmitt tail's copy reads 35 to 40 mV below
saturation at sections 2 to 10 (listed in `signoff/pending`).

`make sections40` ran the 40 Mb/s link at the source end and at sections 2 and 5 at the four
corners (extracted core, commit f09ff66, 14 minutes on 8 cores). The source end and section 2
decode the frame with no error at every corner, and section 5 loses it at every corner, so
40 Mb/s is stated only for nodes within two sections of the source end. `make crc_corners` ran
the encoder's CRC frame through the transistors at the four corners on the same commit: all 32
bits and one good frame end at each.

`make crossings` ran each block's shortest bench once at the crossings of
`benches/crossings.toml` on the cells of commit 0d1763e, with the core extracted as one cell
(3 minutes on 8 cores).
The Schmitt trigger's block bench (`blk_st`) simulates its schematic, since the trigger alone is
no longer an extracted cell. ss_hot_bcs misses the `utp_pin` ceiling of 24 mV and is listed in
`signoff/pending`.

| crossing | utp_pin | front-end gain | loop phase margin | delay | ext / st tail margin | Schmitt block upper threshold, delay | transmitter peak |
|---|---|---|---|---|---|---|---|
| ss_cold | 16.7 mV | 4.77 | 74 deg | 2.99 ns | 11 / 15 mV | 84 mV, 2.77 ns | 5.21 mA |
| ff_hot_low | 19.5 mV | 3.11 | 74 deg | 2.57 ns | 135 / 265 mV | 69 mV, 2.20 ns | 6.18 mA |
| ff_cold_high | 13.4 mV | 4.43 | 79 deg | 1.52 ns | 222 / 369 mV | 68 mV, 2.18 ns | 7.97 mA |
| ss_cold_bcs | 15.4 mV | 3.67 | 69 deg | 2.86 ns | 8 / 58 mV | 62 mV, 2.41 ns | 6.18 mA |
| ss_hot_bcs | 24.6 mV (miss) | 2.84 | 69 deg | 3.58 ns | 40 / 132 mV | 65 mV, 2.44 ns | 6.01 mA |
| ff_hot_wcs | 19.9 mV | 4.23 | 80 deg | 2.20 ns | 262 / 411 mV | 92 mV, 2.45 ns | 6.47 mA |
| ff_cold_wcs | 19.2 mV | 5.58 | 83 deg | 2.12 ns | 221 / 301 mV | 93 mV, 2.55 ns | 6.64 mA |
| tt_low | 16.1 mV | 4.16 | 73 deg | 2.61 ns | 65 / 136 mV | 77 mV, 2.52 ns | 5.68 mA |
| tt_high | 15.4 mV | 4.52 | 78 deg | 1.97 ns | 189 / 315 mV | 78 mV, 2.43 ns | 7.14 mA |

`make mismatch` was not run again; it ran `ripple` and `droop` over the 10 fixed-seed samples
at tt on commit e7fa161 with no edge in any sample, and the CI run above repeats the ripple
samples.

### Layout

![drawn core](doc/layout.png)

The drawn core, `soplar_core`: the extractor (left) and the Schmitt trigger (right), drawn by
`layout/soplar_core.py` from the kit's PCells and joined on Metal4 in the same cell, so DRC, LVS
and extraction cover the wires between them. `make png` renders the picture from
`build/layout/soplar_core.gds`.

## Setting up and running

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (with libvvp), Python 3,
the IHP SG13G2 kit under `$PDK_ROOT`, Yosys and OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME` (for the encoder and the decoder), and `signoff`, the project's sign-off command. Only a run
whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

    make typical    # builds the decoder and stimulus, runs the link at tt, prints the decoded frame
    make test       # builds, then runs the pytest tests in a local venv

`make typical` prints the sent and decoded bits and the error count after the `signoff sim`
run. `signoff sim` also judges rows outside their own corners (it judges `pulse_most`, an ss_hot
row, at tt), so its exit status is not taken as the verdict there; `signoff run` judges each
row at its own corners.

`make corners` runs the corner benches at every corner, `make mismatch` the ripple and droop
mismatch samples, `make crossings` each block's shortest bench at the crossings of
`benches/crossings.toml`, and `make sections` the link with the receiving node at the source end
and at sections 2, 5, 8 and 10 at the four corners. `make layout` draws the core into
`build/layout/`, `make png` renders `doc/layout.png`, and `make drc`, `lvs` and `pex` run
`signoff/core.toml`. `make model` runs the link model's bench at every corner,
prints its figures and draws its error rate curves into `build/model/`. `make rtl` runs the
Icarus benches and reset tests of the decoder and the encoder, and both blocks through the flow
at 20 and 40 Mb/s. `make crc_corners` runs the encoder's CRC frame through the transistors at
the four corners, and `make sections40` the 40 Mb/s link at the source end and at sections 2
and 5. `make plots` draws the datasheet's curves
into `doc/plots/` from the last whole `signoff run` of `signoff/soplar.toml`. `make ci` runs `.ci/run`, which builds from source, runs the tests,
runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and fails on
`SIGNOFF FAIL` or `ERROR`.

## Sign-off

`signoff` is the project's sign-off command; the project needs it and never re-implements its
checks. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list. `signoff/soplar.toml` (kind models) names the
leaf cells and the benches, includes the locked limits `signoff/soplar.limits.toml` unchanged,
and gives the drawn core `soplar_core` its layout, so every bench simulates the extractor and
the Schmitt trigger as one extracted cell, the wires between them included. The one exception
is `sensitivity`, whose row compares the model with the schematic: it leaves the core out of
its cells and includes the core's schematic, and `soplar/spice.py` refuses such a run when the
netlist defines the core as well. `signoff/core.toml`
(kind analog) checks the drawn core alone: DRC, LVS, extraction, one bench and the planted
layout fault.

## Blocks

| block | subcircuit | ports | current at tt |
|---|---|---|---|
| transmitter | `soplar_tx` | `tx_in sink vdd vss` | |
| level shifter | `soplar_ls` | `out vdd vss` | 32.0 uA |
| bias mirrors | `soplar_bias` | `ibias nb_ext nb_st pb_ext vdd vss` | 24.7 uA, 10 uA reference included |
| extractor | `soplar_ext` | `in nbias pbias outp outn vdd vss` | 159.4 uA |
| Schmitt trigger | `soplar_st` | `inp inn nbias out vdd vss` | 51.1 uA |
| core | `soplar_core` | `in nb_ext pb_ext nb_st out vdd vss` | |
| receiver | `soplar_rx` | `ibias rx_out vdd vss` | 267 uA in all |
| node | `soplar` | `tx_in sink rx_out ibias vdd vss` | |
| decoder | `soplar_dec` | `clk rst_n pulse data valid locked miss frame_done frame_good` | not simulated (d_cosim) |
| encoder | `soplar_enc` | `clk rst_n load word busy tx_out` | not simulated (d_cosim) |

The receiver's current is the `current` row of the CI run above (tt, extracted core). The
blocks' currents are from `signoff sim signoff/soplar.toml blk_current --corner tt` on commit
9ba0ec9, which puts each block on its own ammeter; they add up to the same 267.2 uA. The other
block benches ran only at the crossings: `blk_st` draws 50.9 uA at tt_low and 51.3 uA at tt_high,
and `blk_tx` sinks 5.7 and 7.2 mA at the pulse's peak there (table above); neither ran at tt.

## Project tree

| folder | holds |
|---|---|
| `cells/` | one subcircuit per file |
| `benches/` | ngspice decks, the ladder, the bench supply and channel |
| `rtl/` | decoder, encoder, their CRC step and the d_cosim wrappers |
| `tb/` | self-checking benches and reset tests of the decoder and the encoder, and the decoder's frame-level reference |
| `flow/` | OpenROAD flow settings, constraints and the script that runs either block at either rate |
| `soplar/` | Python: stimulus, measurements, amplitude searches, the link model and its block runs, plots |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | pytest, with the project's own inputs in `tests/cases` |
| `doc/` | datasheet, design review and design notes |

The error counter, the transition counter, the start-up time and the delay measurement in
`soplar/measure.py` are product code that the benches run as `post` scripts. Generated stimulus
goes to `build/stim/` and is never committed.
