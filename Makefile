# botsine flow

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.NOTPARALLEL:

KIT ?= sky130
PYTHON = .venv/bin/python
WITH_VENV = PATH="$(CURDIR)/.venv/bin:$$PATH"

# run one target of this file, and print its time
step = echo "== $(1) started"; start=$$SECONDS; \
	if $(MAKE) --no-print-directory $(1); then echo "== $(1) done in $$((SECONDS - start)) s"; \
	else echo "== $(1) failed after $$((SECONDS - start)) s"; exit 1; fi

.PHONY: setup cells benches layout build signoff pytest pending test clean tables first-cut

setup:
	test -x .venv/bin/python || python3 -m venv .venv
	.venv/bin/pip install -e '.[test]'

cells:
	$(PYTHON) -m botsine.netlist $(KIT)

benches:
	$(PYTHON) -m botsine.benches $(KIT)

layout:
	$(PYTHON) -m botsine.layout $(KIT)

build: cells benches layout

# gm/ID, mismatch and resistor tables, committed under data/
tables:
	$(WITH_VENV) $(PYTHON) -m botsine.gmid $(KIT)

first-cut:
	$(WITH_VENV) $(PYTHON) -m botsine.cli size --first-cut --kit $(KIT)

# The benches' post script calls python3, which must be the venv's.
signoff: build
	mkdir -p build
	$(WITH_VENV) signoff run signoff/botsine_$(KIT).toml | tee build/signoff_$(KIT).txt
	@tail -n 1 build/signoff_$(KIT).txt | grep -Eq '^SIGNOFF (PASS|OPEN|PARTIAL)( |$$)' \
		|| { echo "signoff ended without a passing verdict" >&2; exit 1; }

pytest:
	$(WITH_VENV) $(PYTHON) -m pytest -q \
		|| { status=$$?; [ $$status -ne 5 ] || echo "pytest collected no tests" >&2; exit $$status; }

pending:
	@echo "== open items in signoff/pending"
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi

test:
	@+$(call step,pytest)
	@+$(call step,signoff)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
