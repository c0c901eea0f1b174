"""Listed misses from signoff/pending."""

import re

import pytest

ROW = re.compile(r"^botsine:miss:(\S+)\s+(.*)$")
PATTERN = pytest.StashKey[re.Pattern]()


class ListedMissError(Exception):
    pass


class ListedMisses:
    def __init__(self, pending, tests):
        self.pending = pending
        self.tests = tests

    def read_pending(self):
        if not self.pending.is_file():
            raise pytest.UsageError(f"{self.pending} is missing")
        misses = {}
        for line in self.pending.read_text().splitlines():
            match = ROW.match(line.strip())
            if match:
                misses[match.group(1)] = match.group(2)
        return misses

    def pytest_collection_modifyitems(self, config, items):
        misses = self.read_pending()

        # check that every listed miss names a test
        sources = "\n".join(path.read_text() for path in sorted(self.tests.glob("test_*.py")))
        for case in misses:
            if not re.search(rf"^def {re.escape(case)}\(", sources, re.MULTILINE):
                raise pytest.UsageError(f"{self.pending} lists botsine:miss:{case}, which names no test")

        # pair each listed miss with its miss marker
        for item in items:
            marker = item.get_closest_marker("miss")
            listed = item.originalname in misses
            if marker and not listed:
                raise pytest.UsageError(f"{item.nodeid} carries a miss marker but is not listed in {self.pending}")
            if not listed:
                continue
            if not marker or not marker.args:
                raise pytest.UsageError(f"{item.nodeid} is a listed miss and needs @pytest.mark.miss(r\"...\") "
                                        "naming the message of its failing assertion")
            item.stash[PATTERN] = re.compile(marker.args[0])

            # A listed miss must keep failing on its own assertion. Once it passes, its row must go.
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[item.originalname]}",
                                              strict=True, raises=AssertionError))

    # Fail every assertion in setup or teardown, because a miss is named only by the test body.
    @pytest.hookimpl(wrapper=True)
    def pytest_runtest_setup(self, item):
        try:
            return (yield)
        except AssertionError as error:
            self.screen(item, error, "setup")
            raise

    @pytest.hookimpl(wrapper=True)
    def pytest_runtest_call(self, item):
        try:
            return (yield)
        except AssertionError as error:
            self.screen(item, error, "call")
            raise

    @pytest.hookimpl(wrapper=True)
    def pytest_runtest_teardown(self, item):
        try:
            return (yield)
        except AssertionError as error:
            self.screen(item, error, "teardown")
            raise

    def screen(self, item, error, phase):
        pattern = item.stash.get(PATTERN, None)
        if pattern is None or (phase == "call" and pattern.search(str(error))):
            return
        raise ListedMissError(f"{item.nodeid} is a listed miss on /{pattern.pattern}/, "
                              f"but an assertion in its {phase} failed: {error}") from error
