# ==========================================================================
# Makefile  set-up, main job and tests
# ==========================================================================

PYTHON := build/venv/bin/python

.PHONY: install main test

install:
	bash scripts/install.sh

main: install
	$(PYTHON) -m aldric characterise
	$(PYTHON) -m aldric delay --check

test:
	bash scripts/test.sh
