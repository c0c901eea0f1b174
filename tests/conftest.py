"""Known misses from signoff/pending."""

from botsine import ROOT

from misses import ListedMisses


def pytest_configure(config):
    config.pluginmanager.register(ListedMisses(ROOT / "signoff" / "pending", ROOT / "tests"), "listed-misses")
