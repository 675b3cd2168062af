# figring

figring is a trimmed current-fed ring VCO hard macro for IHP SG13G2, built from sg13_lv devices for a 1.14 to 1.26 V supply over -40 to 105 C. It tunes from 3.1 to 5.1 GHz with V_CTL, and a 6-bit trim DAC, set once at 25 C, holds a 500 MHz FM-UWB band at 4.0 GHz across supply and temperature. The ring's three inverters run from one rail that a single PMOS header feeds with the bias current. That current is the sum of I_CTL, set by V_CTL through a triode NMOS whose drain voltage comes from the reference current, and the trim current, a multiple of a unit derived from the 10 uA reference. The trim therefore cancels the process spread of the ring and of I_CTL without adding a threshold-dependent drift of its own. Near the top of V_CTL a top-end pull sinks current from the header gate, progressively and with no switch in its path, which carries the slow corner to the top of the range on a continuous tuning curve. A detector passes EN to the blocks only while the reference current flows, so that the ring never runs untrimmed.

The ring and the DAC's unit array are drawn as one core cell, which passes the kit's DRC and LVS, and every row of the specification runs on its extracted netlist with the other blocks as schematics. Rows still missed are listed in `signoff/pending` with their figures and reasons.

## Block diagram

```
                           EN
                            |
                 IREF  +----v-----------------+
                  |    | reference detector   |
                  +---->  figring_detect      |
                  |    +----+-----------------+
                  |  D[5:0] | ENI
                  |    |    |
            +-----v----v----v------+  I_DAC
            |   trim DAC steering  |-------+
            |   figring_dac        |       |
            +----------^-----------+       |
                       | unit drains       |
            +----------+-----------+  IAUX |
   V_CTL    |   bias generator     <-------+------+
  ---------->   figring_bias       |  ISUM        |
            +----------+-----------+              |
                   VBP |                          |
            +----------v--------------------------+--+
            |   core, figring_core (drawn)           |
            |   header, RAIL, three inverters, hold  |      +----------------------+  cap_cmim   OUT   antenna model
            |   and the DAC unit array               |----->|  output driver       |---||------o-----> 50 ohm with
            +----------------------------------------+ RING |  AC-coupled input,   |                   pad capacitance
                                                            |  figring_driver      |                   (bench only)
                                                            +----------------------+
```

## Results

Every figure below comes from one clean-clone run of `.ci/run` with an empty HOME on 2026-12-23 at commit 8e40ff4, which ran `signoff run` on both configurations: every locked row on the extracted core with the DAC steering, bias generator and driver as schematics, and DRC, LVS and the core's own rows on the drawn core alone. In that run the range bench's run at ff_hot passed its 10-minute time-out, so range_low and range_high gave no value at ff_hot, the planted circuit fault (bypass comparator inputs swapped) had nothing to catch, and the macro's run ended `SIGNOFF FAIL`. The core's run ended `SIGNOFF PASS`. The figures of range at ff_hot come from the next clean-clone run, at commit 8a20382 with the time-out raised to 30 minutes, whose range runs had ended (9.0 minutes at ff_hot) when this page was written, while the rest of that run was still going. No model exists yet, so model_agreement and phase_noise are not built.

The table gives each row of the specification with its worst figure.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| osc_typical | 3.1 to 5.1 GHz | 4.155 GHz | tt | met |
| range_low | at most 3.1 GHz | 2.794 GHz | ff_hot | met |
| range_high | at least 5.1 GHz | 5.207 GHz | ss_cold | met |
| band_low | at most 3.75 GHz | 3.692 GHz | ss, 105 C, 1.26 V, code 50 | met |
| band_high | at least 4.25 GHz | 5.102 GHz | ss, 105 C, 1.14 V, code 50 | met, above the bypass threshold |
| trim_centre | 3.975 to 4.025 GHz | 4.006 GHz (code 27) | tt | met |
| lsb_step | at most 60 MHz | 44.0 MHz | ff_hot | met |
| lsb_monotonic | at least 0 MHz | 13.2 MHz | ss_cold | met |
| lsb_step_mismatch | at most 60 MHz | 36.7 MHz | tt, sample 1 | met |
| lsb_monotonic_mismatch | at least 0 MHz | 19.9 MHz | tt, sample 5 | met |
| pout_min | at least -24 dBm | -21.12 dBm | ss_cold | met |
| pout_max | at most -14.3 dBm | -17.24 dBm | ff_hot | met |
| h2_rejection | at least 8 dB | 22.3 dB | ss_cold | met |
| h3_rejection | at least 8 dB | 12.4 dB | ff_hot | met |
| settle | at most 100 ns | 19.3 ns | ss_cold, V_CTL 0.5 V | met |
| dc_power | at most 1.2 mW | 1.033 mW | tt | met |
| model_agreement | at most 3% | | | not built |
| phase_noise (stretch) | at most -80 dBc/Hz | | | not built |
| supply_pushing (stretch) | at most 2 GHz/V | 3.32 GHz/V | ss_cold | missed at ss_cold, met at tt (1.96) and ff_hot (1.31) |
| pout_max_ff_cold | at most -14.3 dBm | -16.40 dBm | ff, -40 C, 1.26 V | met |
| pout_min_ff_cold | at least -24 dBm | -16.47 dBm | ff, -40 C, 1.26 V | met |
| pout_min_ss_hot | at least -24 dBm | -21.83 dBm | ss, 105 C, 1.14 V | met |
| pout_max_ss_hot | at most -14.3 dBm | -21.70 dBm | ss, 105 C, 1.14 V | met |
| standby_current (design budget) | at most 60 uA | 92.1 uA | ff_hot | missed |

The core cell is 43.69 by 48.08 um (2100.6 um2) and carries 370 fF of extracted wiring. Its own rows give a ring frequency of 3.81 to 4.49 GHz with 270 uA in the header and a D5 to reference ratio of 1.597 to 1.608, against 1.6 for 32 over 20 units.

Each lsb run starts every code from its own operating point with the rail, RING and the driver's coupling plate and input gate near their settled values, and reads a window from 6 ns in 10 ns a code. Every code's window held the 1 MHz halves check at every corner and in all ten samples. The band is covered at every corner, but at 105 C and 1.14 V its top lies above the bypass comparator's threshold, where the frequency rises steeply (3.90 to 4.02 GHz at V_CTL 0.9 V).

The spec check of the macro's sign-off run at 8e40ff4 took 77 minutes (4596 s) on 8 cores, including the range run's 10 minutes at its time-out, and the whole `.ci/run` took 85 minutes. That is far over the 30-minute aim, and it is listed in `signoff/pending`. The table below gives each bench's time from the earlier clean-clone run at 08c80da, before the lsb runs were cut from 11 ns to 10 ns a code, as the sum over its ngspice runs of each run's span from its deck to its last log line, one thread a run. Most of it is in the lsb runs, 13 of them at 64 codes each.

| Bench | CPU minutes | ngspice runs | Longest corner |
|---|---|---|---|
| lsb | 225.5 | 13 | 23.4 min |
| band | 95.8 | 40 | 8.6 min |
| trimmed | 64.8 | 22 | 14.1 min |
| startup | 29.9 | 6 | 6.7 min |
| pushing | 20.2 | 13 | 7.2 min |
| range | 10.8 | 3 | 5.0 min |
| osc | 0.5 | 1 | 0.5 min |
| standby | 0.2 | 3 | 0.1 min |

An lsb run took 17 to 23 minutes there against the 4-minute aim of the plan. With 10 ns a code, the lsb runs at ss_cold and ff_hot took 12 and 20 minutes in a `signoff sim` run of those two corners alone. Loosening ngspice's reltol from 1e-4 to 1e-3 ran one code 2.6 times faster in a lab run at ff_hot, but moved code 31 by 22 MHz, so the benches keep 1e-4.

## Running it

The project needs these tools on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit's compiled models under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with the packages in `requirements.txt` (NumPy, pytest, Matplotlib, gdstk), and KLayout's Python module in `$PYTHON_EXE` for the layout picture.

On a fresh machine two commands do the work. The first is the main job: it installs the Python packages, draws the core and runs the whole macro at typical, which prints its frequency and DC power. The second is the test command: it runs pytest, draws the core, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

```
make osc
make test
```

`.ci/run` installs what the project uses and runs `make test` on a clean clone. Other targets are `make tables` (gm/ID and starved-inverter delay tables from ngspice), `make blocks` (the block decks at one corner, `CORNER=ss_cold` for another), `make crossings` (the block decks at the crossed corners), `make drain-mismatch` (the triode drain in 30 mismatch draws at ss, 105 C and 1.26 V), `make layout-plot` (the core's picture in `doc/plots/`) and `make plots` (the first cut's datasheet plots, from a sign-off run's logs).

## Layout of the project

The folders follow the blocks.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: the drawn core (ring and DAC unit array), the DAC steering, the bias generator, the driver, the reference detector, and the top level `figring.spice` |
| `layout/` | `core.py`, the gdstk script that draws the core, and `plot.py`, its picture |
| `benches/` | sign-off decks, command benches, the antenna model and the block decks in `benches/blocks/` |
| `figring/` | Python: sizing tables, trim search, waveform measurements, bench runner, plots |
| `signoff/` | `figring.toml` (every locked row, on the extracted core), `figring_core.toml` (DRC, LVS and the core's own rows), the copied specification limits, the pending list, and `crossings/` (crossed corners, run outside CI) |
| `tests/` | pytest for the trim search and the measurements, own cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, crossing runs, design failure notes, plots |

The datasheet is `doc/datasheet.rst`, the review findings with the runs that cover them are in `doc/design_review.rst`, and the crossing runs are recorded in `doc/crossings.rst`.
