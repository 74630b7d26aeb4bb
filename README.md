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

Every figure in the first table is from the whole `signoff run signoff/soplar.toml` that
`.ci/run` made in a clean clone of commit 6fbbd76 on 2026-12-24. The extractor and the Schmitt
trigger are simulated as extracted from their drawn layout; the transmitter, level shifter and
bias are schematics. Limits are the specification's; rows marked "own" are the project's own.
The run's last line was `SIGNOFF OPEN`, which is not a sign-off: everything that it left unmet
is listed in `signoff/pending`.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| link_typical, link | 0 bit errors | 0 | 0 | 0 | 0 |
| delay | 8 ns at most | 2.21 ns | 2.95 ns | 3.53 ns | 1.98 ns |
| droop | 0 edges | 0 | 0 | 0 | 0 |
| ripple | 0 edges | 0 | 0 | 0 | 0 |
| ripple_mismatch | 0 edges, 10 samples at tt | 0 in every sample | | | |
| rx_current | 400 uA at most, tt | 267 uA |  |  |  |
| loop_stability | 45 deg least | 91 deg | 93 deg | 89 deg | 88 deg |
| startup | 1000 ns at most | 100 ns | 310 ns | 187 ns | 51 ns |
| pulse_least, pulse_most (own) | 40 mV least, 44 mV most at ss_hot | 52.3 mV | 44.1 mV | 42.1 mV | 58.6 mV |
| utp_pin (own) | 24 mV most | 15.4 mV | 16.7 mV | 21.2 mV | 18.5 mV |
| utp_pin_sigma (own) | 1.33 mV most, 20 samples at tt | 1.47 mV (open) | | | |
| frontend_gain (own) | 2.5 least | 4.26 | 4.54 | 3.63 | 3.18 |
| ext_tail_margin (own) | 0 V least | 125 mV | 12 mV | 44 mV | 263 mV |
| st_tail_margin (own) | 0 V least | 227 mV | 17 mV | 106 mV | 456 mV |
| link_section8 (own) | 0 bit errors | 28 (open) | 28 (open) | 28 (open) | 0 |
| reflection_recovery (own) | 0 lost pulses | 3 (open) | 3 (open) | 3 (open) | 0 |
| link_40m (stretch) | 0 bit errors, tt | 0 |  |  |  |
| link_30mv (stretch) | 0 bit errors | 0 | 0 | 0 | 0 |
| ber, model_agreement | model | not built | | | |
| decoder rows | logic | not built | | | |

In the `reflection` bench the output goes low 30.9 to 36.4 ns after the real pulse at tt,
ss_cold and ss_hot, against 25 ns, and 26.4 ns at ff_hot, where no pulse is lost. The tail
margins are read from copies of one tail unit held at the tail's own voltages
(`benches/tails.spice`). `signoff/core.toml` (the drawn core alone: DRC, LVS, extraction and
its own bench) gave `SIGNOFF PASS` in the same run, with 3809 um2 for the extractor and
2380 um2 for the Schmitt trigger. `.ci/run` took 22.9 minutes on 8 cores, 20.7 of them in the
spec check. The run before it, of commit 877af15, took 30.8 minutes with one scratch link run
beside it for its first minutes; the spread between the two was not examined further.

### Runs outside CI

`make crossings` ran each block's shortest bench once at the crossings of
`benches/crossings.toml`, with the drawn core extracted. `thresholds`, `frontend`, `loop` and
`blk_tx` ran on commit e7fa161, whose cells differ from the committed ones only by the bias
block's monitor unit (one gate on the Schmitt trigger's tail line); `delay` and `blk_st` ran
again on the committed benches and cells. ss_hot_bcs misses the `utp_pin` ceiling of 24 mV and
is listed in `signoff/pending`.

| crossing | utp_pin | front-end gain | loop phase margin | delay | ext / st tail margin | Schmitt block upper threshold, delay | transmitter peak |
|---|---|---|---|---|---|---|---|
| ss_cold | 16.7 mV | 4.54 | 93 deg | 2.95 ns | 12 / 17 mV | 84 mV, 3.66 ns | 5.23 mA |
| ff_hot_low | 19.2 mV | 3.01 | 85 deg | 2.53 ns | 135 / 267 mV | 69 mV, 2.88 ns | 6.23 mA |
| ff_cold_high | 13.1 mV | 4.32 | 92 deg | 1.50 ns | 222 / 370 mV | 69 mV, 2.81 ns | 8.05 mA |
| ss_cold_bcs | 15.6 mV | 3.53 | 87 deg | 2.84 ns | 9 / 58 mV | 63 mV, 3.15 ns | 6.18 mA |
| ss_hot_bcs | 24.6 mV (miss) | 2.74 | 82 deg | 3.57 ns | 42 / 132 mV | 66 mV, 3.25 ns | 6.01 mA |
| ff_hot_wcs | 19.5 mV | 4.07 | 95 deg | 2.16 ns | 263 / 414 mV | 92 mV, 3.22 ns | 6.47 mA |
| ff_cold_wcs | 18.1 mV | 5.33 | 99 deg | 2.03 ns | 220 / 303 mV | 94 mV, 3.30 ns | 6.64 mA |
| tt_low | 16.1 mV | 4.03 | 91 deg | 2.59 ns | 67 / 137 mV | 77 mV, 3.29 ns | 5.68 mA |
| tt_high | 15.2 mV | 4.39 | 92 deg | 1.95 ns | 188 / 317 mV | 79 mV, 3.19 ns | 7.15 mA |

`make sections` ran the link with the receiving node at ladder sections 2, 5 and 10 (the far
end) at ss_cold and at tt with 1.08 V at the source (`tt_low`), extracted core, commit 877af15
(section 5 at ss_cold ran again after the first run stopped at its 30 minute time-out on
a loaded machine). Bit errors, with the deepest dip at the receiving pin:

| section | ss_cold | tt_low |
|---|---|---|
| 2 | 0 (151 mV) | 0 (164 mV) |
| 5 | 34 (165 mV) | 28 (165 mV) |
| 10 | 28 (141 mV) | 28 (152 mV) |

Sections 5 and 10 lose the frame as section 8 does (row `link_section8`, pending). At ss_cold
the Schmitt tail's copy read 33 to 38 mV below saturation under these dips at all three
sections (see the design notes).

`make mismatch` ran `ripple` and `droop` over the 10 fixed-seed samples at tt (commit e7fa161,
extracted core): no edge in any sample of either.

### Layout

![drawn core](doc/layout.png)

The extractor (left) and the Schmitt trigger (right), drawn by `layout/soplar_core.py` from the
kit's PCells; `make png` renders the picture from `build/layout/soplar_core.gds`.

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
| receiver | `soplar_rx` | `ibias rx_out vdd vss` | 267 uA in all |
| node | `soplar` | `tx_in sink rx_out ibias vdd vss` | |
| decoder | `soplar_dec` | `clk rst_n pulse data valid locked miss` | not simulated (d_cosim) |

The receiver's current is the `current` row of the CI run above (tt, extracted core). The block
benches ran only at the crossings: `blk_st` draws 50.9 uA at tt_low and 51.3 uA at tt_high,
and `blk_tx` sinks 5.7 and 7.2 mA at the pulse's peak there (table above); neither ran at tt.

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
