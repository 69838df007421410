# ==========================================================================
# Makefile  set-up, main job and tests
# ==========================================================================

PYTHON := build/venv/bin/python

.PHONY: install main test

install:
	bash scripts/install.sh

QUESTION := --cell aldric__inv_2 --arc A-Y --edge rise --slew 60p \
            --load "rc:20,1k,200f,5f" --corner ss_125C_1v60

main: install
	$(PYTHON) -m aldric characterise
	$(PYTHON) -m aldric delay --check
	$(PYTHON) -m aldric delay $(QUESTION) --check

test:
	bash scripts/test.sh
