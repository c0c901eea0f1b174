"""Listed misses against their miss markers."""

from pathlib import Path

import pytest

pytest_plugins = ["pytester"]

TESTS = Path(__file__).parent

CONFTEST = f"""\
import sys
from pathlib import Path

sys.path.insert(0, {str(TESTS)!r})
from misses import ListedMisses


def pytest_configure(config):
    here = Path(__file__).parent
    config.pluginmanager.register(ListedMisses(here / "pending", here), "listed-misses")
"""
LISTED = "botsine:miss:test_case   the case misses its bound\n"
MARKER = '@pytest.mark.miss(r"named message")\n'


def run(pytester, pending, body):
    pytester.makeconftest(CONFTEST)
    pytester.makeini("[pytest]\nmarkers =\n    miss(pattern): listed miss\n")
    if pending is not None:
        (pytester.path / "pending").write_text(pending)
    pytester.makepyfile(test_case=f"import pytest\n\n\n{body}")
    return pytester.runpytest_subprocess()


OUTCOMES = {
    "fails on its named assertion": (
        'def test_case():\n    assert False, "named message"\n', "xfailed", "*1 xfailed*"),
    "fails on another assertion": (
        'def test_case():\n    assert 1 == 2, "another message"\n', "failed",
        "*ListedMissError*named message*another message*"),
    "raises KeyError": ('def test_case():\n    raise KeyError("PDK_ROOT")\n', "failed", "*KeyError*PDK_ROOT*"),
    "passes": ("def test_case():\n    pass\n", "failed", "*XPASS(strict)*"),
}
USAGE_ERRORS = {
    "listed miss without marker": (LISTED, "def test_case():\n    pass\n", "*test_case.py::test_case*"),
    "row naming no test": ("botsine:miss:test_other   no such test\n", "def test_case():\n    pass\n",
                           "*botsine:miss:test_other*names no test*"),
    "missing pending file": (None, "def test_case():\n    pass\n", "*pending is missing*"),
    "marker on an unlisted test": ("", MARKER + "def test_case():\n    pass\n", "*test_case.py::test_case*not listed*"),
}


@pytest.mark.parametrize("check", OUTCOMES)
def test_listed_miss_outcome(pytester, check):
    body, outcome, line = OUTCOMES[check]
    print(f"listed miss that {check}, expecting {outcome}")
    result = run(pytester, LISTED, MARKER + body)
    result.assert_outcomes(**{outcome: 1})
    result.stdout.fnmatch_lines([line])


def test_listed_miss_fixture_assertion(pytester):
    print("listed miss whose fixture fails on the named assertion, expecting an error")
    fixture = '@pytest.fixture\ndef level():\n    assert False, "named message"\n\n\n'
    result = run(pytester, LISTED, fixture + MARKER + "def test_case(level):\n    pass\n")
    result.assert_outcomes(errors=1)
    result.stdout.fnmatch_lines(["*ListedMissError*named message*in its setup failed*"])


@pytest.mark.parametrize("check", USAGE_ERRORS)
def test_listed_miss_usage_error(pytester, check):
    pending, body, message = USAGE_ERRORS[check]
    print(f"{check}, expecting a usage error")
    result = run(pytester, pending, body)
    assert result.ret == pytest.ExitCode.USAGE_ERROR, f"exit code {result.ret} for {check}"
    result.stderr.fnmatch_lines([message])
