# figring

figring is a trimmed current-fed ring VCO hard macro for IHP SG13G2, built from sg13_lv devices for a 1.14 to 1.26 V supply over -40 to 105 C. It tunes from 3.1 to 5.1 GHz with V_CTL, and a 6-bit trim DAC, set once at 25 C, holds a 500 MHz FM-UWB band at 4.0 GHz across supply and temperature. The ring's three inverters run from one rail that a single PMOS header feeds with the bias current. That current is the sum of I_CTL, set by V_CTL through a triode NMOS whose drain voltage comes from the reference current, and the trim current, a multiple of a unit derived from the 10 uA reference. The trim therefore cancels the process spread of the ring and of I_CTL without adding a threshold-dependent drift of its own. Above five sixths of VDD on V_CTL, a comparator pulls the header gate to VSS, which carries the slow corner to the top of the range.

The ring and the DAC's unit array are drawn as one core cell, which passes the kit's DRC and LVS, and every row of the specification runs on its extracted netlist with the other blocks as schematics. Rows still missed are listed in `signoff/pending` with their figures and reasons.

## Block diagram

```
                 IREF   D[5:0]  EN
                  |       |     |
            +-----v-------v-----v--+  I_DAC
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

Every figure below comes from one run of all seven sign-off benches on the schematic netlists, `signoff sim signoff/figring.toml osc range lsb startup band trimmed pushing`, on 2026-12-22, at the corners and samples of the locked rows. CI repeats the same runs through `signoff run`: `.ci/run` on a clean clone with an empty HOME on 2026-12-23 gave the same figures and ended `SIGNOFF OPEN` after 33 minutes, 222 CPU minutes with set-up and pytest. No layout exists yet, so no figure is from an extracted netlist, and the model bench is not built.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| osc_typical | 3.1 to 5.1 GHz | 3.852 GHz | tt | met |
| range_low | at most 3.1 GHz | 3.217 GHz | ff_hot | missed |
| range_high | at least 5.1 GHz | 3.204 GHz | ss_cold | missed |
| band_low | at most 3.75 GHz | 3.937 GHz | tt, 105 C, 1.26 V | missed, not measured at ss_cold and ff_hot |
| band_high | at least 4.25 GHz | 3.799 GHz | tt, -40 C, 1.14 V | missed, not measured at ss_cold and ff_hot |
| trim_centre | 3.975 to 4.025 GHz | 4.006 GHz (code 41) | tt | met |
| lsb_step | at most 60 MHz | 32.3 MHz | ff_hot | met |
| lsb_monotonic | at least 0 MHz | 11.2 MHz | tt | met |
| lsb_step_mismatch | at most 60 MHz | 32.2 MHz | tt, sample 2 of 10 | met |
| lsb_monotonic_mismatch | at least 0 MHz | 9.7 MHz | tt, sample 5 of 10 | met |
| pout_min | at least -24 dBm | -23.73 dBm | tt | met at tt, not measured at ss_cold and ff_hot |
| pout_max | at most -14.3 dBm | -22.24 dBm | tt | met at tt, not measured at ss_cold and ff_hot |
| h2_rejection | at least 8 dB | 9.9 dB | tt | met at tt, not measured at ss_cold and ff_hot |
| h3_rejection | at least 8 dB | 26.3 dB | tt | met at tt, not measured at ss_cold and ff_hot |
| settle | at most 100 ns | 11.0 ns | ss_cold, V_CTL 0.5 V | met |
| dc_power | at most 1.2 mW | 0.670 mW | tt | met |
| model_agreement | at most 3% | | | not built |
| phase_noise (stretch) | at most -80 dBc/Hz | | | not built |
| supply_pushing (stretch) | at most 2 GHz/V | 5.60 GHz/V | tt | missed, not measured at ss_cold and ff_hot |
| pout_max_ff_cold | at most -14.3 dBm | -18.02 dBm | ff, -40 C, 1.26 V | met |
| pout_min_ff_cold | at least -24 dBm | -18.56 dBm | ff, -40 C, 1.26 V | met |
| pout_min_ss_hot | at least -24 dBm | | ss, 105 C, 1.14 V | not measured |
| pout_max_ss_hot | at most -14.3 dBm | | ss, 105 C, 1.14 V | not measured |

"Not measured" means that the production trim search refused the run, because 4.0 GHz lies outside the frequencies of codes 0 to 63 at that process: 2.09 to 3.40 GHz at ss and 4.08 to 5.36 GHz at ff, at 25 C and 1.2 V. The reasons for every miss are in `signoff/pending`.

The CPU time of each bench is the wall time of its runs in the same run. Each run is one ngspice thread and the machine ran at most eight runs on its eight cores, so the wall time of a run stands for its CPU time.

| Bench | Runs | CPU time a run | CPU time in all |
|---|---|---|---|
| osc | 1 | 18 s | 18 s |
| range | 3 | 106 to 145 s | 6.0 min |
| lsb | 13 | 501 to 569 s | 112 min |
| startup | 6 | 186 to 248 s | 22 min |
| band | 12 | 83 to 184 s | 23 min |
| trimmed | 5 | 85 to 408 s | 17 min |
| pushing | 3 | 89 to 174 s | 5.9 min |
| all | 43 | | 187 min, 27.5 min on 8 cores |

An lsb run takes about 8.5 CPU minutes against the plan's 5, because the 91 DAC unit devices cost 70% of each time step and each code needs 11 ns for its window to settle within 1 MHz. Runs that the trim search refused stop after the coarse pass, so the band, trimmed and pushing runs will take longer once the trim reaches 4.0 GHz at every corner.

## Running it

The project needs these tools on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit's compiled models under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with the packages in `requirements.txt` (NumPy, pytest, Matplotlib, gdstk), and KLayout's Python module in `$PYTHON_EXE` for the layout picture.

Three commands set up, draw the core and run the main job, the whole macro at typical, which prints its frequency and DC power:

```
make setup
make layout
make osc
```

The test command runs pytest, draws the core, then runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`:

```
make test
```

`.ci/run` installs what the project uses and runs `make test` on a clean clone. Other targets are `make tables` (gm/ID and starved-inverter delay tables from ngspice), `make blocks` (the block decks at one corner, `CORNER=ss_cold` for another), `make crossings` (the block decks at the crossed corners), `make layout-plot` (the core's picture in `doc/plots/`) and `make plots` (the first cut's datasheet plots, from a sign-off run's logs).

## Layout of the project

The folders follow the blocks.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: the drawn core (ring and DAC unit array), the DAC steering, the bias generator, the driver, and the top level `figring.spice` |
| `layout/` | `core.py`, the gdstk script that draws the core, and `plot.py`, its picture |
| `benches/` | sign-off decks, command benches, the antenna model and the block decks in `benches/blocks/` |
| `figring/` | Python: sizing tables, trim search, waveform measurements, bench runner, plots |
| `signoff/` | `figring.toml` (every locked row, on the extracted core), `figring_core.toml` (DRC, LVS and the core's own rows), the copied specification limits, the pending list, and `crossings/` (crossed corners, run outside CI) |
| `tests/` | pytest for the trim search and the measurements, own cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, crossing runs, design failure notes, plots |

The datasheet is `doc/datasheet.rst`, the review findings with the runs that cover them are in `doc/design_review.rst`, and the crossing runs are recorded in `doc/crossings.rst`.
