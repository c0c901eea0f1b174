"""Known misses from signoff/pending."""

import re

import pytest

from botsine import ROOT

MISS = re.compile(r"^botsine:miss:(\S+)\s+(.*)$")


def listed_misses():
    path = ROOT / "signoff" / "pending"
    if not path.is_file():
        raise pytest.UsageError(f"{path} is missing")
    misses = {}
    for line in path.read_text().splitlines():
        match = MISS.match(line.strip())
        if match:
            misses[match.group(1)] = match.group(2)
    return misses


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()

    # check that every listed miss names a test
    sources = "\n".join(path.read_text() for path in (ROOT / "tests").glob("test_*.py"))
    for case in misses:
        if not re.search(rf"^def {re.escape(case)}\(", sources, re.MULTILINE):
            raise pytest.UsageError(f"signoff/pending lists botsine:miss:{case}, which names no test")

    # A listed miss runs and reports, but must keep failing: once it passes, its row must go.
    for item in items:
        if item.originalname in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[item.originalname]}", strict=True))
