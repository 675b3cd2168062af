# figring

figring is a trimmed current-fed ring VCO hard macro for IHP SG13G2, built from sg13_lv devices for a 1.14 to 1.26 V supply over -40 to 105 C. It tunes from 3.1 to 5.1 GHz with V_CTL, and a 6-bit trim DAC, set once at 25 C, holds a 500 MHz FM-UWB band at 4.0 GHz across supply and temperature. The ring's three inverters run from one rail that a single PMOS header feeds with the bias current. That current is the sum of I_CTL, set by V_CTL through a triode NMOS whose drain voltage comes from the reference current, and the trim current, a multiple of a unit derived from the 10 uA reference. The trim therefore cancels the process spread of the ring and of I_CTL without adding a threshold-dependent drift of its own. Near the top of V_CTL a top-end pull sinks current from the header gate, progressively and with no switch in its path, which carries the slow corner to the top of the range on a continuous tuning curve. A detector passes EN to the blocks only while the reference current flows, so that once the supply has settled the ring does not run untrimmed.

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

Every figure below comes from one clean-clone run of `.ci/run` with an empty HOME on 2026-12-26 at commit a5163cb, which ran `signoff run` on both configurations: every locked row on the extracted core with the DAC steering, bias generator, driver and reference detector as schematics, and DRC, LVS and the core's own rows on the drawn core alone. The macro's run ended `SIGNOFF OPEN`: its spec check and its faults check are open with every miss on the pending list. Three of the four planted faults in circuits were caught. The detector fault gave 629.9 to 986.0 mV of ring swing with IREF open against the noref row's 50 mV at all three corners, the swapped pull inputs gave 5.039 GHz at ss_cold against range_high's 5.1 GHz, and the tenfold wire load on RING gave freq_error_pct of 21.3, 24.4 and 18.5% at tt, ss_cold and ff_hot against the model row's 3%. The fourth, the detector's output NMOS on the wrong gate, stops the ring at tt, so that corner gives no value and the faults check does not count it, although ss_cold gave 80.5% and ff_hot 246.5%. It stays listed. The core's run ended `SIGNOFF PASS`, with its layout fault caught by LVS. The model's figures come from the model bench, which builds `figring.model` from block runs at each corner and compares it with the whole macro at code 32 and V_CTL 0.8 V.

The table gives each row of the specification with its worst figure from that run.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| osc_typical | 3.1 to 5.1 GHz | 4.172 GHz | tt | met |
| range_low | at most 3.1 GHz | 2.842 GHz | ff_hot | met |
| range_high | at least 5.1 GHz | 5.200 GHz | ss_cold | met |
| band_low | at most 3.75 GHz | 3.696 GHz | ss, 105 C, 1.26 V, code 50 | met |
| band_high | at least 4.25 GHz | 4.545 GHz | ff, 105 C, 1.26 V, code 8 | met |
| trim_centre | 3.975 to 4.025 GHz | 3.994 GHz (code 26) | tt | met |
| lsb_step | at most 60 MHz | 43.9 MHz | ff_hot, V_CTL 0.8 V | met |
| lsb_monotonic | at least 0 MHz | 13.1 MHz | ss_cold, V_CTL 0.8 V | met |
| lsb_step_mismatch | at most 60 MHz | 37.5 MHz | tt, sample 1, V_CTL 0.8 V | met |
| lsb_monotonic_mismatch | at least 0 MHz | 20.9 MHz | tt, sample 10, V_CTL 0.8 V | met |
| pout_min | at least -24 dBm | -21.42 dBm | ss_cold | met |
| pout_max | at most -14.3 dBm | -17.24 dBm | ff_hot | met |
| h2_rejection | at least 8 dB | 24.9 dB | ss_cold | met |
| h3_rejection | at least 8 dB | 12.4 dB | ff_hot | met |
| settle | at most 100 ns | 41.7 ns | tt, code 32, V_CTL 1.1 V | met |
| dc_power | at most 1.2 mW | 1.047 mW | tt | met |
| model_agreement | at most 3% | 0.364% | ff_hot | met (0.058% at tt, 0.153% at ss_cold) |
| phase_noise (stretch, estimate from .noise) | at most -80 dBc/Hz | -62.5 dBc/Hz | ff_hot | missed at every corner (-64.1 at tt, -70.5 at ss_cold) |
| supply_pushing (stretch) | at most 2 GHz/V | 3.33 GHz/V | ss_cold | missed at ss_cold, met at tt (1.94) and ff_hot (1.35) |
| pout_max_ff_cold | at most -14.3 dBm | -16.40 dBm | ff, -40 C, 1.26 V | met |
| pout_min_ff_cold | at least -24 dBm | -16.47 dBm | ff, -40 C, 1.26 V | met |
| pout_min_ss_hot | at least -24 dBm | -22.14 dBm | ss, 105 C, 1.14 V | met |
| pout_max_ss_hot | at most -14.3 dBm | -21.71 dBm | ss, 105 C, 1.14 V | met |

The project's own rows from the same run follow.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| tuning_gain_band | at most 10 GHz/V | 53.3 GHz/V | ss, -40 C, 1.14 V | missed at 4 of 12 band points |
| tuning_gain_outside | at most 50 GHz/V | 125.6 GHz/V | ff, -40 C, 1.14 V | missed at 4 of 12 band points |
| tuning_monotonic | at least 0 GHz/V | 0.31 GHz/V | ss, 105 C, 1.14 V, code 50, V_CTL 0.505 V | met |
| standby_current (design budget) | at most 60 uA | 67.2 uA | ff_hot | missed at ff_hot and tt (60.6 uA) |
| noref_swing | at most 50 mV | 8.3e-6 mV | ff_hot | met |
| settle_pull_onset | at most 100 ns | 66.1 ns | ss, -40 C, 1.26 V, code 50, V_CTL 1.09 V | met |

The settle row runs code 32 at V_CTL 0.5 and 1.1 V, as the specification's row states. At the trimmed codes the row settle_pull_onset gave 66.1 ns, and `make settle-scan` gave at most 66.1 ns at the same point over 120 startup runs through the pull's onset at each process and the four corners of temperature and supply, every run with a figure. At ff_hot the lsb run read codes 27 to 32 from a second, longer run, because their first window from 6 ns failed the 1 MHz halves check (`doc/failures/bench-lsb-ff-hot-drift.rst`). The band bench's ramp of 2.5 mV/ns lags the top-end pull near the top of V_CTL, so its gain figures there are read from a curve behind the settled one. This is listed as bench-ramp-lag. The core cell is 43.69 by 48.08 um (2100.6 um2).

The whole `.ci/run` at a5163cb took 108 minutes on 8 cores, because an all-schematic `signoff sim` run of four threads shared the machine for its first 48 minutes. That is over the 80-minute line of the plan and is not a measure of the benches. The last run alone on the machine, at a036768 on the cells before the pull's standing current, took 73 minutes, 60 of them in the macro's spec check and 13 in the planted faults, which run side by side. The table below gives each bench's time from that run, as the sum over its ngspice runs of each run's span from its deck to its last log line, one thread a run, with all 8 cores busy.

| Bench | CPU minutes | ngspice runs | Longest run |
|---|---|---|---|
| lsb | 195.7 | 14 | 17.9 min |
| band | 79.3 | 68 | 5.3 min |
| trimmed | 72.4 | 42 | 3.7 min |
| model | 21.2 | 28 | 2.9 min |
| startup | 16.0 | 7 | 2.8 min |
| pushing | 10.6 | 14 | 1.7 min |
| range | 7.1 | 3 | 2.6 min |
| noref | 4.4 | 3 | 1.6 min |
| osc | 0.9 | 1 | 0.9 min |
| standby | 0.3 | 3 | 0.1 min |

The benches drop the extracted core's 52 array dummies, whose four terminals share one net, and in runs without mismatch they merge identical parallel transistors into one device of m = N (`doc/failures/bench-ci-timeout.rst`). The benches took 407.9 CPU minutes in all in that run, against the aim of 360 CPU minutes for a machine with fewer cores, with the model bench's 21.2. The ten lsb runs in mismatch samples keep every unit and took 16.2 to 17.9 minutes each, 168.3 of the lsb bench's 195.7 CPU minutes. The aim of 360 CPU minutes and the plan's 8 CPU minutes for an lsb run are not met, and that stays listed.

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

`.ci/run` installs what the project uses and runs `make test` on a clean clone. Other targets are `make tables` (gm/ID and starved-inverter delay tables from ngspice), `make blocks` (the block decks at one corner, `CORNER=ss_cold` for another), `make crossings` (the block decks at the crossed corners), `make drain-mismatch` (the triode drain in 30 mismatch draws at ss, 105 C and 1.26 V), `make band-mismatch` (the band bench at ss, 105 C in ten mismatch samples), `make standby-split` (each block's current with EN low), `make settle-scan` (the startup bench at the trimmed codes through the top-end pull's onset at each process and the four corners of temperature and supply, into `doc/records/settle_scan.txt`), `make records` (trim yield and tuning curves through the model, into `doc/records/`), `make layout-plot` (the core's picture in `doc/plots/`) and `make plots` (the datasheet's curves, from a sign-off run's logs).

## Layout of the project

The folders follow the blocks.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: the drawn core (ring and DAC unit array), the DAC steering, the bias generator, the driver, the reference detector, and the top level `figring.spice` |
| `layout/` | `core.py`, the gdstk script that draws the core, and `plot.py`, its picture |
| `benches/` | sign-off decks, command benches, `run_deck.py` (runs the lsb, startup and range decks on the netlist without the core's 52 idle dummies), the model bench `model.py` with its opened blocks `model_blocks.spice` and pins `model_pins.spice`, `records.py` (the long records through the model), `settle_scan.py` (the startup bench through the pull's onset), the antenna model and the block decks in `benches/blocks/` |
| `figring/` | Python: sizing tables, the model, trim search, waveform measurements, bench runner, plots |
| `signoff/` | `figring.toml` (every locked row, on the extracted core), `figring_core.toml` (DRC, LVS and the core's own rows), the copied specification limits, the pending list, and `crossings/` (crossed corners, run outside CI) |
| `tests/` | pytest for the trim search, the model and the measurements, own cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, crossing runs, design failure notes, the model's records, plots |

The datasheet is `doc/datasheet.rst`, the review findings with the runs that cover them are in `doc/design_review.rst`, and the crossing runs are recorded in `doc/crossings.rst`.
