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

.PHONY: setup cells benches layout build signoff pytest pending test clean tables first-cut budget

setup:
	test -x .venv/bin/python || python3 -m venv .venv
	.venv/bin/pip install -e '.[test]'

# set up the venv on first use
$(PYTHON):
	@echo "== no .venv yet, running make setup"
	@$(MAKE) --no-print-directory setup

cells: | $(PYTHON)
	$(PYTHON) -m botsine.netlist $(KIT)

benches: | $(PYTHON)
	$(PYTHON) -m botsine.benches $(KIT)

layout: | $(PYTHON)
	$(PYTHON) -m botsine.layout $(KIT)

build: cells benches layout

# gm/ID, mismatch and resistor tables, committed under data/
tables: | $(PYTHON)
	$(WITH_VENV) $(PYTHON) -m botsine.gmid $(KIT)

first-cut: | $(PYTHON)
	$(WITH_VENV) $(PYTHON) -m botsine.cli size --first-cut --kit $(KIT)

# CPU time of the extracted shape run and of one mismatch sample, recorded in runs/
budget: build
	$(WITH_VENV) $(PYTHON) -m botsine.budget $(KIT)

# The benches' post script calls python3, which must be the venv's. A full run
# never prints SIGNOFF PARTIAL, so only PASS and OPEN let the target pass.
signoff: build
	mkdir -p build
	$(WITH_VENV) signoff run signoff/botsine_$(KIT).toml | tee build/signoff_$(KIT).txt
	@echo "== figures of every corner, from build/signoff/botsine_$(KIT)/spec/table.md"
	@if [ -f build/signoff/botsine_$(KIT)/spec/table.md ]; then cat build/signoff/botsine_$(KIT)/spec/table.md; \
	else echo "signoff wrote no table.md"; fi
	@echo "== verdict"
	@tail -n 1 build/signoff_$(KIT).txt
	@tail -n 1 build/signoff_$(KIT).txt | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' \
		|| { echo "signoff ended without a passing verdict" >&2; exit 1; }

pytest: | $(PYTHON)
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
