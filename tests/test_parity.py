"""Parity record of the schematic and extracted views."""

import re
import shutil
import threading
import tomllib
from decimal import Decimal

import pytest

from botsine import ROOT, BotsineError, parity

CASES = ROOT / "tests" / "cases" / "parity"
KIT = "sky130"
LAID_OUT = ["sine_shaper"]
MISS = r"^parity bound missed"
BOUNDED = [figure for figure in parity.FIGURES if figure.bound is not None]
SHAPE_FIGURES = tuple(figure for figure in parity.FIGURES if figure.bench == "shape")


def captured(bench, corner, view):
    return (CASES / f"{bench}_{corner}_{view}.txt").read_text()


def captured_run(bench, corner, view):
    return parity.read_run(captured(bench, corner, view), 0 if bench == "ripple" else 1, bench, corner, view, LAID_OUT)


def figure_text(text, name):
    """A figure as signoff sim printed it, read without the module's parser."""
    line = next(line for line in text.splitlines() if re.match(r"^\w+ \w+: ", line))
    return re.search(rf"(?:: |, ){name}=([^,]+)", line).group(1).strip()


def results_of(schematic, extracted, figure, corner="tt"):
    return {(figure.bench, corner, "schematic"): {figure.printed: Decimal(schematic)},
            (figure.bench, corner, "extracted"): {figure.printed: Decimal(extracted)}}


def report(rows):
    for row in rows:
        print(f"{row.corner} {row.figure.name}: schematic {row.schematic}, extracted {row.extracted}, "
              f"difference {row.difference}, bound {row.figure.bound}, holds {row.holds}")


# the committed records

@pytest.mark.miss(MISS)
def test_committed_record_holds_its_bounds():
    header, rows, _ = parity.read_record(parity.record_path(KIT))
    parity.check_rows(rows, *parity.expected_rows())
    print(f"record of commit {header['commit']}, made by {header['command']}")
    reason = parity.stale(header, KIT)
    assert reason is None, f"stale record: {reason}"

    report(rows)
    missed = parity.missed(rows)
    assert not missed, "parity bound missed: " + "; ".join(
        f"{row.figure.name} at {row.corner} differs by {row.difference} against {row.figure.bound}" for row in missed)


@pytest.mark.miss(MISS)
def test_long_record_holds_its_bounds():
    header, rows, short = parity.read_record(parity.record_path(KIT, long=True))
    parity.check_rows(rows, *parity.expected_rows(long=True))
    print(f"long record of commit {header['commit']}, made by {header['command']}")
    reason = parity.stale(header, KIT)
    assert reason is None, f"stale long record: {reason}"

    # the 64-period figures beside it are the short record's
    _, short_rows, _ = parity.read_record(parity.record_path(KIT))
    for row in short_rows:
        if row.corner == parity.LONG_CORNER and row.figure.bench == "shape":
            beside = short[row.corner, row.figure.name]
            assert (beside.schematic, beside.extracted) == (row.schematic, row.extracted), \
                f"the long record's 64-period {row.figure.name} is not the short record's"

    report(rows)
    missed = parity.missed(rows)
    assert not missed, "parity bound missed over 512 periods: " + "; ".join(
        f"{row.figure.name} differs by {row.difference} against {row.figure.bound}" for row in missed)


def test_stale_record_is_not_the_listed_miss(tmp_path):
    header = {"design_sha256": "0" * 64, "command": parity.command(KIT)}
    reason = parity.stale(header, KIT)
    print(reason)
    assert reason is not None
    assert not re.search(MISS, f"stale record: {reason}")
    assert parity.stale({**header, "design_sha256": parity.design_hash(KIT)}, KIT) is None


def design_copy(tmp_path):
    for name in parity.design_files(KIT):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


@pytest.mark.parametrize("name", ["sizes/sky130.toml", "templates/sky130.spice.j2", "kits/sky130.toml",
                                  "botsine/layout/placement.py"])
def test_design_hash_follows_every_design_file(tmp_path, name):
    root = design_copy(tmp_path)
    before = parity.design_hash(KIT, root)
    assert before == parity.design_hash(KIT)
    with open(root / name, "a") as handle:
        handle.write("\n")
    print(f"{name}: {before[:12]} becomes {parity.design_hash(KIT, root)[:12]}")
    assert parity.design_hash(KIT, root) != before


def test_design_hash_covers_a_new_layout_file(tmp_path):
    root = design_copy(tmp_path)
    before = parity.design_hash(KIT, root)
    (root / "botsine" / "layout" / "extra.py").write_text("")
    assert "botsine/layout/extra.py" in parity.design_files(KIT, root)
    assert parity.design_hash(KIT, root) != before


def test_design_hash_without_a_design_file_fails(tmp_path):
    root = design_copy(tmp_path)
    (root / "templates" / "sky130.spice.j2").unlink()
    with pytest.raises(BotsineError, match="templates/sky130.spice.j2"):
        parity.design_hash(KIT, root)


# bounds and the worst difference

@pytest.mark.parametrize("figure", BOUNDED, ids=[figure.name for figure in BOUNDED])
@pytest.mark.parametrize("offset, holds", [(Decimal("-0.0001"), True), (Decimal("0"), True),
                                           (Decimal("0.0001"), False)], ids=["inside", "at", "past"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_bound_edges(figure, offset, holds, sign):
    extracted = Decimal("10") + sign * (figure.bound + offset)
    [row] = parity.table(results_of("10", str(extracted), figure), ["tt"], [figure])
    print(f"{figure.name}: difference {row.difference} against {figure.bound}, holds {row.holds}")
    assert row.holds is holds


def test_unbounded_figures_hold_nothing():
    for figure in parity.FIGURES:
        if figure.bound is None:
            [row] = parity.table(results_of("1", "99", figure), ["tt"], [figure])
            assert row.holds is None
            assert not parity.missed([row])


@pytest.mark.parametrize("first, second, picked", [
    ("0.2", "0.3", 1), ("0.3", "0.2", 0),
    ("-0.6", "0.4", 0), ("0.4", "-0.6", 1),
    ("-0.2", "-0.35", 1), ("-0.35", "-0.2", 0),
], ids=["rising", "falling", "negative first", "negative second", "both negative", "both negative falling"])
def test_worst_difference(first, second, picked):
    figure = BOUNDED[0]
    results = {**results_of("5", str(Decimal("5") + Decimal(first)), figure, "ss"),
               **results_of("5", str(Decimal("5") + Decimal(second)), figure, "ff")}
    rows = parity.table(results, ["ss", "ff"], [figure])
    chosen = parity.worst(rows)[figure.name]
    print(f"{first} and {second}: worst {chosen.difference} at {chosen.corner}")
    assert chosen is rows[picked]


@pytest.mark.parametrize("first, second", [("0.4", "0.4"), ("-0.4", "0.4"), ("0.4", "-0.4")])
def test_worst_difference_of_equals_names_the_first_corner(first, second):
    figure = BOUNDED[0]
    results = {**results_of("5", str(Decimal("5") + Decimal(first)), figure, "ss"),
               **results_of("5", str(Decimal("5") + Decimal(second)), figure, "ff")}
    rows = parity.table(results, ["ss", "ff"], [figure])
    assert parity.worst(rows)[figure.name] is rows[0]


def test_worst_leaves_out_unbounded_figures():
    figure = next(figure for figure in parity.FIGURES if figure.bound is None)
    assert parity.worst(parity.table(results_of("1", "50", figure), ["tt"], [figure])) == {}


# reading signoff sim

def test_table_equals_the_captured_figures_at_tt():
    results = {(bench, "tt", view): captured_run(bench, "tt", view) for bench in parity.BENCHES for view in parity.VIEWS}
    rows = parity.table(results, ["tt"])
    assert [row.figure.name for row in rows] == [figure.name for figure in parity.FIGURES]
    for row in rows:
        schematic = figure_text(captured(row.figure.bench, "tt", "schematic"), row.figure.printed)
        extracted = figure_text(captured(row.figure.bench, "tt", "extracted"), row.figure.printed)
        print(f"{row.figure.name}: {schematic} and {extracted} printed, {row.schematic} and {row.extracted} tabled")
        assert (str(row.schematic), str(row.extracted)) == (schematic, extracted)
        assert float(row.difference) == pytest.approx(float(extracted) - float(schematic), abs=1e-12)


def test_a_run_without_a_missed_row_may_exit_with_0():
    figures = parity.read_run(captured("ripple", "tt", "extracted"), 0, "ripple", "tt", "extracted", LAID_OUT)
    assert figures["cm_ripple_pct"] == Decimal(figure_text(captured("ripple", "tt", "extracted"), "cm_ripple_pct"))


def failure(name):
    return (CASES / f"{name}.txt").read_text()


@pytest.mark.parametrize("text, returncode, message", [
    ("", 1, "exited with 1 and no row missed"),
    ("", 0, "printed no lines of shape figures"),
    (captured("shape", "tt", "extracted").split("\n", 1)[1], 1, "printed no lines of shape figures"),
    (captured("shape", "tt", "extracted").replace("shape tt:", "shape ss:"), 1, "printed no lines of shape figures"),
    (captured("shape", "tt", "extracted").replace(", depth=", ", spread="), 1, "printed no depth"),
    (captured("shape", "tt", "extracted").replace(", envelope_h3_pct=", ", envelope_h3_pct=none, x="), 1,
     "envelope_h3_pct = 'none', which is not a number"),
    (re.sub(r"depth=[^,]+", "depth=0.9.1", captured("shape", "tt", "extracted")), 1, "which is not a number"),
    (re.sub(r"depth=[^,]+", "depth=nan", captured("shape", "tt", "extracted")), 1, "which is not a number"),
    (re.sub(r"depth=[^,]+", "depth=", captured("shape", "tt", "extracted")), 1, "which is not a number"),
    (re.sub(r"depth=[^,]+", "depth", captured("shape", "tt", "extracted")), 1, "printed no figures"),
    (captured("shape", "tt", "extracted").replace(", depth=", ", rms_error_pct=1, depth="), 1, "twice"),
    (captured("shape", "tt", "extracted") * 2, 1, "printed 2 lines"),
], ids=["nothing", "nothing with 0", "no figure line", "another corner", "missing figure", "none", "two points",
        "nan", "empty", "no equals sign", "repeated figure", "two figure lines"])
def test_missing_or_garbled_output_fails(text, returncode, message):
    with pytest.raises(BotsineError, match=message) as caught:
        parity.read_run(text, returncode, "shape", "tt", "extracted", LAID_OUT)
    print(caught.value)


@pytest.mark.parametrize("case, returncode, message", [
    ("config_error", 2, "could not run: SIGNOFF ERROR"),
    ("config_error", 0, "could not run: SIGNOFF ERROR"),
    ("ripple_tt_post_failed", 1, "exited with 1 and no row missed"),
    ("ripple_tt_ngspice_failed", 1, "exited with 1 and no row missed"),
    ("ripple_tt_post_failed", 0, "printed no figures for ripple at tt"),
    ("ripple_tt_ngspice_failed", 0, "printed no figures for ripple at tt"),
], ids=["config error", "config error exit 0", "post failed", "ngspice failed", "post failed exit 0",
        "ngspice failed exit 0"])
def test_failed_signoff_sim_fails(case, returncode, message):
    with pytest.raises(BotsineError, match=message) as caught:
        parity.read_run(failure(case), returncode, "ripple", "tt", "schematic", LAID_OUT)
    print(caught.value)


@pytest.mark.parametrize("returncode", [2, -9, 127])
def test_other_exit_status_fails_even_with_figures(returncode):
    with pytest.raises(BotsineError, match=f"exited with {returncode}"):
        parity.read_run(captured("shape", "tt", "extracted"), returncode, "shape", "tt", "extracted", LAID_OUT)


@pytest.mark.parametrize("bench, returncode", [("shape", 1), ("ripple", 0)])
def test_a_run_of_the_other_view_fails(bench, returncode):
    with pytest.raises(BotsineError, match="the extracted run simulated sine_shaper from its schematic"):
        parity.read_run(captured(bench, "tt", "schematic"), returncode, bench, "tt", "extracted", LAID_OUT)
    with pytest.raises(BotsineError, match="the schematic run simulated sine_shaper from its extracted netlist"):
        parity.read_run(captured(bench, "tt", "extracted"), returncode, bench, "tt", "schematic", LAID_OUT)


def test_a_run_without_its_closing_line_fails():
    text = captured("ripple", "tt", "extracted")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("Not a sign-off"))
    with pytest.raises(BotsineError, match="no closing line"):
        parity.read_run(text, 0, "ripple", "tt", "extracted", LAID_OUT)


# running the benches

def as_view(text, view):
    """A captured run's output with the closing line of the other view."""
    closing = "Schematic of comparator_latch, sine_shaper" if view == "schematic" else "Schematic of comparator_latch"
    return re.sub(r"(?m)^Not a sign-off\. Schematic of [^;]*", f"Not a sign-off. {closing}", text)


class FakeSignoff:
    """Captured outputs served with a short wait, counting how many runs overlap."""

    def __init__(self, broken=None, hold=None):
        self.broken = broken
        self.hold = hold or {}
        self.lock = threading.Lock()
        self.active = {}
        self.most = 0
        self.most_of_bench = 0
        self.calls = []

    def __call__(self, config, bench, corner, view):
        with self.lock:
            self.calls.append((bench, corner, view))
            self.active[bench] = self.active.get(bench, 0) + 1
            self.most = max(self.most, sum(self.active.values()))
            self.most_of_bench = max(self.most_of_bench, self.active[bench])
        broken = (bench, corner, view) == self.broken
        # a held run waits for its event, so that runs overlap by construction
        if bench in self.hold:
            assert self.hold[bench].wait(HANG_GUARD_S), f"{bench} run left waiting"
        with self.lock:
            self.active[bench] -= 1
        if broken:
            return failure("ripple_tt_post_failed").replace("ripple tt", f"{bench} {corner}"), 1
        return captured(bench, corner, view), 0 if bench == "ripple" else 1


# a held fake run that waits longer than this has hung
HANG_GUARD_S = 60


def jobs():
    return [(bench, corner, view) for bench in parity.BENCHES for corner in parity.CORNERS for view in parity.VIEWS]


def test_runs_of_one_bench_never_overlap():
    # each bench's first run waits until the other bench has started one
    barrier = threading.Barrier(2)

    class Meeting:
        met = False

        def wait(self, timeout):
            if not self.met:
                self.met = True
                barrier.wait(timeout)
            return True

    runner = FakeSignoff(hold={bench: Meeting() for bench in parity.BENCHES})
    results = parity.run_all("signoff/botsine_sky130.toml", jobs(), runner, LAID_OUT)
    print(f"{len(runner.calls)} runs, at most {runner.most} at once and {runner.most_of_bench} of one bench")
    assert sorted(results) == sorted(jobs())
    assert runner.most_of_bench == 1
    assert runner.most == 2


def test_a_failed_run_fails_them_all():
    runner = FakeSignoff(broken=("shape", "tt", "extracted"))
    with pytest.raises(BotsineError, match="shape at tt \\(extracted\\) exited with 1 and no row missed"):
        parity.run_all("signoff/botsine_sky130.toml", jobs(), runner, LAID_OUT)
    assert ("shape", "ff", "schematic") not in runner.calls, "the shape runs went on after one had failed"


def test_a_failed_run_stops_the_other_bench():
    # The first ripple run fails at once, and the first shape run is held until the failure
    # has stopped the lanes, so shape must start no second run.
    stop = threading.Event()
    runner = FakeSignoff(broken=("ripple", "ss", "schematic"), hold={"shape": stop})
    with pytest.raises(BotsineError, match="ripple at ss \\(schematic\\) exited with 1"):
        parity.run_all("signoff/botsine_sky130.toml", jobs(), runner, LAID_OUT, stop=stop)
    shape_runs = [call for call in runner.calls if call[0] == "shape"]
    print(f"{len(shape_runs)} shape runs started")
    assert len(shape_runs) == 1, "the shape runs went on after a ripple run had failed"


def test_a_crashed_runner_fails_them_all():
    def runner(config, bench, corner, view):
        raise OSError("no such file")

    with pytest.raises(BotsineError, match="a run crashed"):
        parity.run_all("signoff/botsine_sky130.toml", jobs(), runner, LAID_OUT)


@pytest.fixture
def offline(tmp_path, monkeypatch):
    """The command with captured outputs in place of signoff sim, writing its records under tmp_path."""
    monkeypatch.setattr(parity, "prepare_build", lambda kit, root=ROOT: print("build left out"))
    monkeypatch.setattr(parity, "commit", lambda root=ROOT: "0000000")
    monkeypatch.setattr(parity, "record_path", lambda kit, long=False, root=ROOT:
                        tmp_path / f"parity{'_long' if long else ''}_{kit}.csv")
    return tmp_path


def test_command_writes_the_record_and_fails_on_a_missed_bound(offline, monkeypatch, capsys):
    monkeypatch.setattr(parity, "signoff_sim", lambda config, bench, corner, view, root=ROOT, logs=None:
                        FakeSignoff()(config, bench, corner, view))
    assert parity.main([KIT]) == 1
    output = capsys.readouterr().out
    print(output)
    assert "shape_error: worst difference" in output

    # read the record back
    header, rows, _ = parity.read_record(offline / "parity_sky130.csv")
    parity.check_rows(rows, parity.CORNERS, parity.FIGURES)
    assert header["design_sha256"] == parity.design_hash(KIT)
    assert header["command"] == "python3 -m botsine.parity sky130"
    assert parity.missed(rows)


def test_command_passes_when_both_views_agree(offline, monkeypatch):
    def same(config, bench, corner, view, root=ROOT, logs=None):
        return as_view(captured(bench, corner, "extracted"), view), 0 if bench == "ripple" else 1

    monkeypatch.setattr(parity, "signoff_sim", same)
    assert parity.main([KIT]) == 0
    _, rows, _ = parity.read_record(offline / "parity_sky130.csv")
    assert all(row.difference == 0 for row in rows)


def test_command_fails_and_writes_nothing_on_a_failed_run(offline, monkeypatch):
    monkeypatch.setattr(parity, "signoff_sim", lambda config, bench, corner, view, root=ROOT, logs=None:
                        FakeSignoff(broken=("ripple", "ff", "schematic"))(config, bench, corner, view))
    assert parity.main([KIT]) == 2
    assert not (offline / "parity_sky130.csv").exists()


def test_long_command_needs_a_current_short_record(offline, monkeypatch):
    monkeypatch.setattr(parity, "signoff_sim", lambda *args, **kwargs: pytest.fail("signoff sim was run"))
    assert parity.main([KIT, "--long"]) == 2

    # a short record of another design
    parity.write_record(offline / "parity_sky130.csv", ["commit: 0000000", "command: x", "design_sha256: " + "0" * 64],
                        parity.table({(bench, corner, view): captured_run(bench, corner, view)
                                      for bench, corner, view in jobs()}, parity.CORNERS))
    assert parity.main([KIT, "--long"]) == 2


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the project's configuration and design files, run with captured outputs."""
    root = design_copy(tmp_path)
    (root / "signoff").mkdir()
    shutil.copy(parity.config_path(KIT), root / "signoff")
    monkeypatch.setattr(parity, "prepare_build", lambda kit, root=ROOT: print("build left out"))
    monkeypatch.setattr(parity, "commit", lambda root=ROOT: "0000000")
    return root


def test_long_run_puts_the_short_figures_beside(project, monkeypatch):
    short = record_rows()
    parity.write_record(parity.record_path(KIT, root=project),
                        ["commit: 0000000", "command: x", f"design_sha256: {parity.design_hash(KIT)}"], short)
    seen = []

    def long_run(config, bench, corner, view, root=ROOT, logs=None):
        seen.append((str(config), bench, corner, view))
        return captured(bench, corner, view).replace("rms_error_pct=", "rms_error_pct=1"), 1

    monkeypatch.setattr(parity, "signoff_sim", long_run)
    path, rows, _ = parity.run_long(KIT, project)
    assert seen == [("build/parity/botsine_sky130_long.toml", "shape", "tt", view) for view in parity.VIEWS]

    # read the record back
    assert path == parity.record_path(KIT, long=True, root=project)
    header, read, beside = parity.read_record(path)
    assert read == rows
    assert [row.figure.name for row in rows] == [figure.name for figure in SHAPE_FIGURES]
    assert "64-period figures from runs/parity_sky130.csv at commit 0000000" in path.read_text()
    for row in short:
        if row.corner == "tt" and row.figure.bench == "shape":
            assert beside["tt", row.figure.name] == row


# the long configuration

def test_long_config_runs_the_long_deck(project):
    path = parity.long_config(KIT, project)
    with open(project / path, "rb") as handle:
        config = tomllib.load(handle)
    with open(parity.config_path(KIT), "rb") as handle:
        original = tomllib.load(handle)
    benches = {bench["name"]: bench for bench in config["bench"]}
    print(f"{path}: shape runs {benches['shape']['deck']} with {benches['shape']['post']}")
    assert benches["shape"]["deck"] == "build/parity/shape_long_sky130.spice"
    assert benches["shape"]["post"] == "python3 -m botsine.measure shape --periods 512"
    assert "(seed 1, 512 periods)" in (project / benches["shape"]["deck"]).read_text()
    assert config["include"] == original["include"]
    assert config["cell"] == original["cell"] and config["library"] == original["library"]
    assert {name: bench for name, bench in benches.items() if name != "shape"} == \
        {bench["name"]: bench for bench in original["bench"] if bench["name"] != "shape"}


def test_long_config_without_the_shape_deck_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    text = parity.config_path(KIT).read_text().replace('deck = "benches/sky130/shape.spice"', "")
    (tmp_path / "signoff" / "botsine_sky130.toml").write_text(text)
    with pytest.raises(BotsineError, match="holds 0 lines"):
        parity.long_config(KIT, tmp_path)


# the record file

def record_rows():
    return parity.table({job: captured_run(*job) for job in jobs()}, parity.CORNERS)


def written_record(tmp_path, edit=None):
    path = parity.write_record(tmp_path / "record.csv", ["commit: 0000000", "command: x",
                                                        f"design_sha256: {'0' * 64}"], record_rows())
    if edit:
        path.write_text(edit(path.read_text()))
    return path


def test_record_reads_back(tmp_path):
    _, rows, short = parity.read_record(written_record(tmp_path))
    assert rows == record_rows()
    assert short == {}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("# commit: 0000000\n", ""), "has no commit line"),
    (lambda text: text.replace("corner,figure", "place,figure"), "does not start its table"),
    (lambda text: re.sub(r"(?m)^(tt,depth,)[^,]+", r"\g<1>0.x", text), "which is not a number"),
    (lambda text: re.sub(r"(?m)^(tt,depth,[^,]+,[^,]+,)[^,]+", r"\g<1>0.5", text), "is not extracted minus schematic"),
    (lambda text: re.sub(r"(?m)^(tt,depth,([^,]+,){4})no", r"\g<1>yes", text), "does not follow"),
    (lambda text: re.sub(r"(?m)^(tt,depth,([^,]+,){3})0.03", r"\g<1>0.3", text), "should be '0.03'"),
    (lambda text: re.sub(r"(?m)^(tt,depth,.*)$", r"\1\n\1", text), "repeats depth at tt"),
    (lambda text: re.sub(r"(?m)^tt,depth,", "tt,width,", text), "names no known figure"),
    (lambda text: re.sub(r"(?m)^(tt,depth,.*),no$", r"\1", text), "fields, not 7"),
    (lambda text: text.split("corner,figure")[0] + "corner,figure,schematic,extracted,difference,bound,holds\n",
     "has no rows"),
], ids=["no commit", "no table header", "garbled value", "wrong difference", "wrong verdict", "wrong bound",
        "repeated row", "unknown figure", "short line", "no rows"])
def test_garbled_record_fails(tmp_path, edit, message):
    with pytest.raises(BotsineError, match=message) as caught:
        parity.read_record(written_record(tmp_path, edit))
    print(caught.value)


def test_long_record_with_a_wrong_64_period_difference_fails(tmp_path):
    rows = [row for row in record_rows() if row.corner == "tt" and row.figure.bench == "shape"]
    path = parity.write_record(tmp_path / "long.csv", ["commit: 0000000", "command: x", f"design_sha256: {'0' * 64}"],
                               rows, {(row.corner, row.figure.name): row for row in rows})
    _, _, short = parity.read_record(path)
    assert short["tt", "depth"] == next(row for row in rows if row.figure.name == "depth")
    path.write_text(re.sub(r"(?m)^(tt,depth,.*,)[^,]+$", r"\g<1>0.5", path.read_text()))
    with pytest.raises(BotsineError, match="difference_64 0.5 is not extracted_64 minus schematic_64"):
        parity.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(BotsineError, match="is missing"):
        parity.read_record(tmp_path / "none.csv")


def test_record_without_a_row_fails(tmp_path):
    path = written_record(tmp_path, lambda text: re.sub(r"(?m)^ff,cm_ripple,.*\n", "", text))
    _, rows, _ = parity.read_record(path)
    with pytest.raises(BotsineError, match="no row for cm_ripple at ff"):
        parity.check_rows(rows, parity.CORNERS, parity.FIGURES)
