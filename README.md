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
   +------------------------------------------------------+   data, valid, locked, miss
```

## Results

Every figure below is from the whole `signoff run signoff/soplar.toml` that `.ci/run` made in a
clean clone on 2026-12-24 (commit "Tap the level shifter..."). The extractor and the Schmitt
trigger are simulated as extracted from their drawn layout; the transmitter, level shifter and
bias are schematics. Limits are the specification's; rows marked "own" are the project's own.
The run's last line was `SIGNOFF OPEN`, which is not a sign-off: everything that it left unmet
is listed in `signoff/pending`.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| link_typical, link | 0 bit errors | 0 | 0 | 0 | 0 |
| delay | 8 ns at most | 2.10 ns | 2.67 ns | 3.48 ns | 2.01 ns |
| droop | 0 edges | 0 | 0 | 0 | 0 |
| ripple | 0 edges | 0 | 0 | 0 | 0 |
| ripple_mismatch | 0 edges, 10 samples at tt | 0 in every sample | | | |
| rx_current | 400 uA at most, tt | 270 uA | | | |
| loop_stability | 45 deg least | 98 deg | 101 deg | 97 deg | 95 deg |
| startup | 1000 ns at most | 71 ns | 245 ns | 140 ns | 37 ns |
| pulse_least, pulse_most (own) | 40 mV least, 44 mV most at ss_hot | 52.7 mV | 44.3 mV | 42.7 mV | 59.0 mV |
| utp_pin (own) | 24 mV most | 16.3 mV | 16.0 mV | 22.6 mV | 22.4 mV |
| utp_pin_sigma (own) | 1.33 mV most, 20 samples at tt | 1.40 mV (open) | | | |
| frontend_gain (own) | 2.5 least | 3.08 | 3.46 | 2.74 | 2.30 (open) |
| ext_tail_margin (own) | 0 V least | 126 mV | 10 mV | 45 mV | 265 mV |
| st_tail_margin (own) | 0 V least | 245 mV | 38 mV | 121 mV | 469 mV |
| link_section8 (own) | 0 bit errors | 28 (open) | 28 (open) | 28 (open) | 0 |
| reflection_recovery (own) | 0 lost pulses | 3 (open) | 3 (open) | 3 (open) | 0 |
| link_40m (stretch) | 0 bit errors, tt | 0 | | | |
| link_30mv (stretch) | 0 bit errors | 0 | 0 | 0 | 34 |
| ber, model_agreement | model | not built | | | |
| decoder rows | logic | not built | | | |

The Schmitt tail margin is read from a monitor unit in the bias block, which a scratch deck
showed to read 8 to 12 mV less saturation voltage than the tail unit itself (see
`doc/design_review.rst`, finding T3), so the true margin at ss_cold is about 28 mV. The
reflection rows release 28.8 to 34.2 ns after the real pulse against 25 ns. `signoff/core.toml`
(the drawn core alone, DRC, LVS, extraction and its own bench) gave `SIGNOFF PASS` in the same
run, with 3809 um2 for the extractor and 2380 um2 for the Schmitt trigger.

The spec check took 37 minutes on 8 cores, above the 30 minutes that CI aims at, because the
extracted link runs take about twice as long as the schematic ones. `make crossings`,
`make sections` and `make mismatch` (droop over the mismatch samples) were not run on this
tree; the crossing ff_hot_low was run once by hand before the last bias trim and gave 24.3 mV
against the 24 mV ceiling of `utp_pin`.

## Setting up and running

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (with libvvp), Python 3,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run
whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

    make typical    # builds the decoder and stimulus, runs the link at tt, prints the decoded frame
    make test       # builds, then runs the pytest tests in a local venv

`make corners` runs the corner benches at every corner, `make mismatch` the ripple and droop
mismatch samples, `make crossings` each block's shortest bench at the crossings of
`benches/crossings.toml`, and `make sections` the link at sections 2, 5 and 10. `make layout`
draws the core into `build/layout/`, `make png` renders `doc/layout.png`, and `make drc`, `lvs`
and `pex` run `signoff/core.toml`. `make model` stops with a message until the model is built. `make ci` runs `.ci/run`, which builds from source, runs the tests,
runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and fails on
`SIGNOFF FAIL` or `ERROR`.

## Sign-off

`signoff/soplar.toml` (kind models) names the five leaf cells and the benches, includes the
locked limits `signoff/soplar.limits.toml` unchanged, and gives the extractor and the Schmitt
trigger their drawn layouts, so every bench simulates them as extracted. `signoff/core.toml`
(kind analog) checks the drawn core alone: DRC, LVS, extraction and one bench. Only a run whose
last line reads `SIGNOFF PASS` is signed off.

## Blocks

| block | subcircuit | ports | current at tt |
|---|---|---|---|
| transmitter | `soplar_tx` | `tx_in sink vdd vss` | |
| level shifter | `soplar_ls` | `out vdd vss` | |
| bias mirrors | `soplar_bias` | `ibias nb_ext nb_st pb_ext vdd vss` | 10 uA reference in |
| extractor | `soplar_ext` | `in nbias pbias outp outn vdd vss` | |
| Schmitt trigger | `soplar_st` | `inp inn nbias out vdd vss` | |
| core | `soplar_core` | `in nb_ext pb_ext nb_st out vdd vss` | |
| receiver | `soplar_rx` | `ibias rx_out vdd vss` | 270 uA in all |
| node | `soplar` | `tx_in sink rx_out ibias vdd vss` | |
| decoder | `soplar_dec` | `clk rst_n pulse data valid locked miss` | not simulated (d_cosim) |

The receiver's current is the `current` row of the CI run above (tt, extracted core). The block
benches `blk_tx` and `blk_st` were not run on this tree, so the transmitter's and the Schmitt
trigger's own currents are not quoted.

## Project tree

| folder | holds |
|---|---|
| `cells/` | one subcircuit per file |
| `benches/` | ngspice decks, the ladder, the bench supply and channel |
| `rtl/` | decoder and its d_cosim wrapper |
| `soplar/` | Python: stimulus, measurements, amplitude searches |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | pytest, with the project's own inputs in `tests/cases` |
| `doc/` | design review and design notes |

The error counter, the transition counter, the start-up time and the delay measurement in
`soplar/measure.py` are product code that the benches run as `post` scripts. Generated stimulus
goes to `build/stim/` and is never committed.
