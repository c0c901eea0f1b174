# botsine

botsine sizes, lays out and signs off the sine-shaping feedback mixer of an undersampled bandpass continuous-time sigma-delta ADC, together with the comparator latch and the delay buffer that feed it.

The mixer is a modified double-balanced Gilbert cell whose lower pair is driven by a delayed copy of the sampling clock, so each DAC pulse is a raised cosine instead of a rectangle. The comparator latch resolves the loop's bit and switches the upper quad, and the delay buffer makes the delayed clock (CLKD) from the sampling clock.

## Kits

| Kit | Clock | Supply | Flow |
| --- | --- | --- | --- |
| sky130 | 1 GHz | 1.8 V | schematic, layout, extraction and signoff |
| sg13g2 | 3.26 GHz | 1.2 V | kit file, tables and a first cut; cells, testbenches and signoff not built yet |

The kit is chosen with `KIT` (default `sky130`), for example `make signoff KIT=sky130`. With `KIT=sg13g2`, every step past the tables stops with a message that the part is not built yet.

## What you need

You need Python 3.11 as `python3`, GNU make, and these tools on your `PATH`:

- ngspice
- Magic
- Netgen
- KLayout
- the `signoff` command
- the PDK under `$PDK_ROOT` (`$PDK_ROOT/sky130A` for sky130)

The Python packages are pinned in `pyproject.toml`. They are installed into `.venv` the first time that you run a target that needs them, or at any time with `make setup`.

## Running it

The main job is

```
make signoff
```

and the tests are run with

```
make test
```

Both create `.venv` first if it is missing. `make signoff` builds every cell netlist, testbench and layout from source, then runs signoff on them, prints the table of figures and ends with signoff's verdict line, which is also kept in `build/signoff_sky130.txt`. At commit a0f85cb, `make signoff` took 1277 s (21 minutes) in CI on 2 cores (`CI=true HOME=$(mktemp -d) bash .ci/run` on a fresh clone, pinned to two cores, 1408 s in all). The console stays quiet for most of that time, about 20 minutes in that run, while the corners and the Monte Carlo samples are simulated, because signoff prints each group only when it is done.

`make test` runs pytest (131 s in the same run, with the set-up of `.venv`), then the whole of `make signoff` again, then prints the open items. Expect it to take as long as `make signoff` plus a minute.

The targets are these.

| Target | Runs |
| --- | --- |
| `setup` | creates `.venv` and installs botsine with its test tools |
| `cells` | writes the cell netlists to `cells/KIT/`, after checking every size against the kit |
| `benches` | writes the testbenches to `benches/KIT/` |
| `layout` | writes the Magic scripts, `.mag`, GDS and LEF to `build/layout/KIT/` |
| `build` | `cells`, `benches` and `layout` |
| `signoff` | `build`, then signoff, then the table of figures and the verdict |
| `pytest` | the tests under `tests/` |
| `test` | `pytest`, `signoff` and `pending`, with the time of each step |
| `pending` | prints `signoff/pending` |
| `tables` | runs the gm/ID, mismatch and resistor sweeps of `KIT` into `data/` |
| `first-cut` | sizes every cell of `KIT` from those tables into `sizes/first_cut/KIT.toml` |
| `budget` | times the nominal shape run and one mismatch sample on the extracted layout and writes `runs/budget_KIT.json` |
| `clean` | removes `build/` |

### Where the figures are

signoff writes every figure of every corner under `build/signoff/botsine_sky130/spec/`:

| File | Contents |
| --- | --- |
| `table.md` | each row with its worst corner, least and greatest value, as printed at the end of `make signoff` |
| `values.csv` | each row's value at each corner, and the mean ± 3σ of the Monte Carlo samples |
| `../report.json` | the verdict, the figures and each check with its items |

Each run's deck, ngspice log and printed figures are kept in `spec/BENCH/CORNER/`, one folder per bench, corner and sample (for example `spec/shape/ss_sample_7/`).

### Schematic and extracted rows

A row is judged on the extracted layout only when every cell in its testbench has a layout. The comparator latch has none yet, so every specification row is reported with a `/schematic` item and the main row waits for the latch's layout. In those runs `sine_shaper` is still simulated from its extraction, with the latch on its schematic. The rows' figures therefore include the parasitics of `sine_shaper`, although they are labelled "schematic".

### Area

The layout step prints the size of `sine_shaper` to the outer edge of its guard ring (84.80 × 71.87 µm, 6095 µm² at commit 96d600f). signoff measures the bounding box of the GDS, which also holds the P+ implant that Magic draws 0.125 µm around the ring (6134 µm²). The specification's area row is judged on signoff's figure.

## Sizes

`sizes/KIT.toml` gives every device of the cells. Widths and lengths are in µm, and `w` is the total width over `nf` fingers. `make cells` refuses a sizes file before it writes anything if a size is missing, is not positive, is off the kit's manufacturing grid, is shorter than the kit's least length, or has fingers outside the kit's widths. The message names the file, the section, the key and the limit, for example

```
botsine.netlist: sizes/sky130.toml: [mixer] m12.l = 0.1 um is shorter than the kit's least NMOS length of 0.15 um
```

## Signoff

botsine needs the `signoff` tool, which judges the design but builds nothing. It runs DRC and LVS on the layout, extracts it, simulates the specification's rows over the corners and with mismatch, and checks that the planted faults are caught. Only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that every failing item is on the open-items list `signoff/pending`, which `make test` prints at the end. `make signoff` fails on any other verdict, `SIGNOFF PARTIAL` included, because a full run never prints it.

The project's own open items stand in the same file under `botsine:` keys. A test that fails on the present design stays in the suite and is listed there as `botsine:miss:TEST`, with the test's function name. The test carries a `miss` marker that names the message of its failing assertion. pytest then runs it as an expected failure that accepts only that assertion, and fails once it passes, so that its row is removed. The design and its open findings are described in `doc/design.rst` and `doc/design_review.rst`.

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
| `runs/` | short records of long runs, each naming its command and commit |
| `tests/` | the tests, with the synthetic waveforms that they measure (`cases/`) and the planted faults (`faults/`) |
| `doc/` | this user guide and the design notes |
| `build/` | run output, not committed |
