# botsine

botsine sizes, lays out and signs off the sine-shaping feedback mixer of an undersampled bandpass continuous-time sigma-delta ADC, together with the comparator latch and the delay buffer that feed it.

The mixer is a modified double-balanced Gilbert cell whose lower pair is driven by a delayed copy of the sampling clock, so each DAC pulse is a raised cosine instead of a rectangle. The comparator latch resolves the loop's bit and switches the upper quad, and the delay buffer makes the delayed clock (CLKD) from the sampling clock.

## Kits

| Kit | Clock | Supply | Flow |
| --- | --- | --- | --- |
| sky130 | 1 GHz | 1.8 V | schematic, layout, extraction and signoff |
| sg13g2 | 3.26 GHz | 1.2 V | kit file, tables and a first cut; cells to come |

The kit is chosen with `KIT` (default `sky130`), for example `make signoff KIT=sky130`.

## What you need

You need Python 3.11 as `python3`, GNU make, and these tools on your `PATH`:

- ngspice
- Magic
- Netgen
- KLayout
- the `signoff` command
- the PDK under `$PDK_ROOT` (`$PDK_ROOT/sky130A` for sky130)

The Python packages are pinned in `pyproject.toml` and are installed into `.venv` by `make setup`.

## Running it

To set up and run the main job, type:

```
make setup
make signoff
```

`make signoff` builds every cell netlist, testbench and layout from source and then runs signoff on them. The verdict is the last line of the output, which is also kept in `build/signoff_sky130.txt`. To run the tests, type `make test`. It runs pytest, then signoff, then prints the open items.

| Target | Runs |
| --- | --- |
| `setup` | creates `.venv` and installs botsine with its test tools |
| `cells` | writes the cell netlists to `cells/KIT/` |
| `benches` | writes the testbenches to `benches/KIT/` |
| `layout` | writes the Magic scripts, `.mag`, GDS and LEF to `build/layout/KIT/` |
| `build` | `cells`, `benches` and `layout` |
| `signoff` | `build`, then signoff |
| `pytest` | the tests under `tests/` |
| `test` | `pytest`, `signoff` and `pending`, with the time of each step |
| `pending` | prints `signoff/pending` |
| `tables` | runs the gm/ID, mismatch and resistor sweeps of `KIT` into `data/` |
| `first-cut` | sizes every cell of `KIT` from those tables into `sizes/first_cut/KIT.toml` |
| `clean` | removes `build/` |

## Signoff

botsine needs the `signoff` tool, which judges the design but builds nothing. It runs DRC and LVS on the layout, extracts it, simulates the specification's rows over the corners and with mismatch, and checks that the planted faults are caught. Only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that every failing item is on the open-items list `signoff/pending`, which `make test` prints at the end. `SIGNOFF FAIL` and `SIGNOFF ERROR` make `make signoff` fail.

The project's own open items stand in the same file under `botsine:` keys. A test that fails on the present design stays in the suite and is listed there as `botsine:miss:TEST`, with the test's function name. pytest then runs it as an expected failure, and fails once it passes, so that its row is removed. The design and its open findings are described in `doc/design.rst` and `doc/design_review.rst`.

## Repository

| Folder | Contains |
| --- | --- |
| `botsine/` | the Python package: netlists, testbenches, layout writer and measurements |
| `kits/` | one description for each process kit |
| `templates/` | the netlist templates of the cells |
| `sizes/` | the device sizes for each kit, and the first cut from the tables in `sizes/first_cut/` |
| `data/` | the gm/ID, mismatch and resistor tables made by `make tables` |
| `cells/KIT/` | the cell netlists made by `make cells` |
| `benches/KIT/` | the testbenches made by `make benches` |
| `signoff/` | the signoff configuration, the copy of the limits and `pending` |
| `tests/` | the tests, with their cases (`cases/`), stored inputs (`fixtures/`) and planted faults (`faults/`) |
| `doc/` | this user guide and the design notes |
| `build/` | run output, not committed |
