# Captured signoff sim output

These files are the output of `signoff sim` as the parity tests read it. None is made by a test.

The twelve files `BENCH_CORNER_VIEW.txt` are the outputs that `python3 -m botsine.parity sky130` kept in
`build/parity/logs/` at commit d075b42, the run that wrote the first `runs/parity_sky130.csv`.

The three failures came from `signoff sim CONFIG ripple --corner tt --samples 0 --schematic` at the same
commit, on copies of `signoff/botsine_sky130.toml` under `build/`:

| file | change to the copy | exit status |
|---|---|---|
| `ripple_tt_post_failed.txt` | ripple's post is `python3 -m botsine.measure ripple --periods 0` | 1 |
| `ripple_tt_ngspice_failed.txt` | ripple's deck has an extra node on `xdut`, which ngspice refuses | 1 |
| `config_error.txt` | the whole file is `include = "nothing.toml"` and `bogus = 1` | 2 |
