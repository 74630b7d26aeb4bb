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

Every figure below is from the schematic (the core is not drawn yet), from the whole
`signoff run signoff/soplar.toml` that `.ci/run` made in a clean clone on 2026-12-23. Limits
are the specification's; rows marked "own" are the project's own. The verdict of that run was
not a sign-off: everything it left unmet is listed in `signoff/pending`.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| link_typical, link | 0 bit errors | 0 | 0 | 0 | 0 |
| delay | 8 ns at most | 0.99 ns | 1.49 ns | 1.62 ns | 0.88 ns |
| droop | 0 edges | 0 | 0 | 0 | 0 |
| ripple | 0 edges | 0 | 0 | 0 | 0 |
| ripple_mismatch | 0 edges, 10 samples at tt | 0 in every sample | | | |
| rx_current | 400 uA at most, tt | 248 uA | | | |
| loop_stability | 45 deg least | 129 deg | 129 deg | 128 deg | 123 deg |
| startup | 1000 ns at most | 55 ns | 214 ns | 114 ns | 6 ns |
| link_section8 (own) | 0 bit errors | 0 | 32 (open) | 32 (open) | 0 |
| frontend_gain (own) | 2.5 least | 2.56 | 2.31 (open) | 2.58 | 2.43 (open) |
| link_40m (stretch) | 0 bit errors, tt | 0 | | | |
| link_30mv (stretch) | 0 bit errors | 0 | 0 | 0 | 32 |
| ber | log10 BER below -9 | model not built | | | |
| model_agreement | 25% at most, tt | transistors alone: 22.8 mV least error-free amplitude | | | |
| decoder rows | logic | not built yet | | | |

The pin saw 73.6 mV pulses in `link` at tt (58.1 mV at ss_hot, the weakest corner), 148 mV
droops with 0.74 mV/ns edges, and 5.0 mV of ripple. In the ten mismatch samples the main
inverter sits 7.2 mV (one sigma) from the replica, about 2.8 mV referred to the pin through the
front-end gain; that is above the plan's offset budget, and is the next work on the front end.

### Bench run times

From the same run, on 8 cores, eight ngspice runs at a time (wall time of one run; the whole
spec check took 23 minutes, `.ci/run` 23 minutes in all).

| bench | one run | runs |
|---|---|---|
| link | 6.5 to 7 min | 4 corners |
| link8 | 8.5 to 10 min | 4 corners |
| link40 | 4 min | tt |
| link30 | 6 to 6.5 min | 4 corners (two short calibration runs and one burst each) |
| sensitivity | 16 min | tt (two calibration runs and five bursts) |
| delay | 1.3 to 1.4 min | 4 corners |
| droop | 1.1 min | 4 corners |
| ripple | 1.4 to 1.8 min | 4 corners and 10 mismatch samples |
| startup | 1 min | 4 corners |
| current, frontend, loop | under 10 s | |

## Setting up and running

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (with libvvp), Python 3,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run
whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

    make typical    # builds the decoder and stimulus, runs the link at tt, prints the decoded frame
    make test       # builds, then runs the pytest tests in a local venv

`make corners` runs the corner benches at every corner and `make mismatch` the ripple mismatch
samples. `make layout`, `drc`, `lvs`, `pex`, `model`, `rtl` and `crossings` stop with a message
until that part is built. `make ci` runs `.ci/run`, which builds from source, runs the tests,
runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and fails on
`SIGNOFF FAIL` or `ERROR`.

## Sign-off

`signoff/soplar.toml` (kind models) names the five leaf cells and the benches, and includes the
locked limits `signoff/soplar.limits.toml` unchanged. The levels above the leaf cells
(`soplar_core`, `soplar_rx`, `soplar`) are included by the decks. Once the core is drawn,
`signoff/core.toml` (kind analog) will run `link`, `delay`, `droop`, `ripple` and
`ripple_mismatch` with the extracted `soplar_core` inside the schematic macro, at the same
corners and limits.

## Blocks

| block | subcircuit | ports | current at tt |
|---|---|---|---|
| transmitter | `soplar_tx` | `tx_in sink vdd vss` | 0.74 mA at 20 Mb/s on random data, leakage at idle |
| level shifter | `soplar_ls` | `out vdd vss` | |
| bias mirrors | `soplar_bias` | `ibias nb_ext nb_st pb_ext vdd vss` | 10 uA reference in |
| extractor | `soplar_ext` | `in nbias pbias outp outn vdd vss` | |
| Schmitt trigger | `soplar_st` | `inp inn nbias out vdd vss` | 37 uA |
| core | `soplar_core` | `in nb_ext pb_ext nb_st out vdd vss` | |
| receiver | `soplar_rx` | `ibias rx_out vdd vss` | 248 uA in all |
| node | `soplar` | `tx_in sink rx_out ibias vdd vss` | |
| decoder | `soplar_dec` | `clk rst_n pulse data valid locked miss` | not simulated (d_cosim) |

The transmitter figures come from its block bench (`signoff sim signoff/soplar.toml blk_tx
--corner tt`: 2.90 to 2.97 ns pulses, 8.2 mA flat sink current, 68 mV at the near pin), the
Schmitt trigger's from `signoff sim signoff/soplar.toml blk_st --corner tt` (UTP 126 mV, LTP
75 mV differential, 1.34 ns for a 300 mV pulse), both on the schematic on 2026-12-23. The
current column comes from the same block benches and from `current` at tt.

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
