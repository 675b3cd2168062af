# figring

figring is a trimmed current-starved ring VCO hard macro for IHP SG13G2, built from sg13_lv devices for a 1.14 to 1.26 V supply over -40 to 105 C. It tunes from 3.1 to 5.1 GHz with V_CTL, and a 6-bit trim DAC, set once at 25 C, is meant to hold a 500 MHz FM-UWB band at 4.0 GHz across supply and temperature. The trim current comes from the 10 uA reference and is added in parallel with the V_CTL current at one summing node, so the trim cancels process spread without adding a threshold-dependent drift of its own.

This is the first cut. The whole macro is transistors and oscillates at typical, and every row of the specification is run and printed. Many rows are still missed, and each is listed in `signoff/pending` with its figure and reason.

## Block diagram

```
                 IREF   D[5:0]  EN
                  |       |     |
            +-----v-------v-----v--+  I_DAC
            |   trim DAC           |-------+
            |   figring_dac        |--+    |
            +----------------------+  |IAUX
   V_CTL    +---------------------v+ ISUM  |
  ---------->   bias generator     <-------+
            |   figring_bias       |
            +--+--------------+----+
           VBP |              | VBN
            +--v--------------v----+      +--------------------+  cap_cmim   OUT   antenna model
            |   ring core          | RING |  output driver     |---||------o-----> 50 ohm with
            |   figring_ring       |------>  figring_driver    |                   pad capacitance
            +----------------------+      +--------------------+                   (bench only)
```

## Results

RESULTS

## Running it

The project needs these tools on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit's compiled models under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with the packages in `requirements.txt` (NumPy, pytest, Matplotlib).

Two commands set up and run the main job, the whole macro at typical, which prints its frequency and DC power:

```
make setup
make osc
```

The test command runs pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`:

```
make test
```

`.ci/run` installs what the project uses and runs `make test` on a clean clone. Other targets are `make tables` (gm/ID and starved-inverter delay tables from ngspice), `make blocks` (the block decks at one corner, `CORNER=ss_cold` for another), `make crossings` (the block decks at the crossed corners) and `make plots` (the datasheet plots, from the last sign-off run).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `figring.spice` |
| `benches/` | sign-off decks, command benches, the antenna model and the block decks in `benches/blocks/` |
| `figring/` | Python: sizing tables, trim search, waveform measurements, bench runner, plots |
| `signoff/` | the configuration, the copied specification limits and the pending list |
| `tests/` | pytest for the trim search and the measurements |
| `doc/` | datasheet, design review, design failure notes, plots |

The datasheet is `doc/datasheet.rst` and the review findings with the runs that cover them are in `doc/design_review.rst`.
