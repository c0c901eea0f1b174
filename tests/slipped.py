"""Copies of the package with a planted slip, for the tests that must catch it."""

import importlib.util
import shutil
import subprocess
import sys

from botsine import ROOT

SLIPS = ROOT / "tests" / "slips"


def slipped_package(folder, slip, modules):
    """Copy the package into `folder` (which holds whatever else it needs), patch in
    tests/slips/SLIP.patch and import the copy under a name of its own.

    Returns the copy's package, with the named modules imported.
    """
    shutil.copytree(ROOT / "botsine", folder / "botsine", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(SLIPS / f"{slip}.patch")],
                            capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 0, f"{slip}.patch does not apply: {result.stdout} {result.stderr}"

    # import the copy as a package of its own
    name = f"slipped_{slip}"
    spec = importlib.util.spec_from_file_location(name, folder / "botsine" / "__init__.py",
                                                  submodule_search_locations=[str(folder / "botsine")])
    package = importlib.util.module_from_spec(spec)
    sys.modules[name] = package
    spec.loader.exec_module(package)
    for module in modules:
        importlib.import_module(f"{name}.{module}")
    return package


def copies(tmp_path_factory, prepare, modules):
    """A function that returns the copy for a slip, made once with `prepare(folder)` first."""
    made = {}

    def copy(slip):
        if slip not in made:
            folder = tmp_path_factory.mktemp(slip)
            prepare(folder)
            made[slip] = slipped_package(folder, slip, modules)
        return made[slip]

    return copy


def forget():
    """Drop every slipped copy from the imported modules."""
    for name in [name for name in sys.modules if name.startswith("slipped_")]:
        del sys.modules[name]
