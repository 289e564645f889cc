SHELL := /bin/bash

# The project's own venv, made or remade when pyproject.toml changes.
# CI keeps it outside the clone (VENV=...), so signoff's fault copies stay small.
VENV ?= .venv
STAMP := $(VENV)/pyproject.sha256
export PATH := $(abspath $(VENV))/bin:$(PATH)
export MPLBACKEND ?= Agg
# pytest workers; CI has two cores
TEST_JOBS ?= 2

.PHONY: run check venv

venv:
	@want=$$(sha256sum pyproject.toml | cut -d' ' -f1); \
	if [ ! -x "$(VENV)/bin/python" ] || [ "$$(cat $(STAMP) 2>/dev/null)" != "$$want" ]; then \
		echo "venv: making $(VENV) from pyproject.toml"; \
		rm -rf "$(VENV)" && python3 -m venv "$(VENV)" && \
		"$(VENV)/bin/python" -m pip install -q --upgrade pip && \
		"$(VENV)/bin/python" -m pip install -q -e '.[test]' && \
		echo "$$want" > $(STAMP) || exit 1; \
	fi

# main job on the default configuration
run: venv
	python3 -m laveff run

# tests, the CI sample that the benches judge beside the committed models, sign-off, then the
# accuracy rows of its report read once more; each stage prints its time
check: venv
	@start=$$SECONDS; python3 -m pytest -n $(TEST_JOBS); rc=$$?; echo "stage pytest: $$((SECONDS - start)) s"; exit $$rc
	@start=$$SECONDS; python3 -m laveff run --sample; rc=$$?; echo "stage sample: $$((SECONDS - start)) s"; exit $$rc
	@echo "signoff/pending:"; cat signoff/pending
	@start=$$SECONDS; signoff run signoff/laveff.toml; rc=$$?; echo "stage signoff: $$((SECONDS - start)) s"; exit $$rc
	@start=$$SECONDS; python3 -m laveff.gate; rc=$$?; echo "stage gate: $$((SECONDS - start)) s"; exit $$rc
