SHELL := /bin/bash

.PHONY: run check

# main job on the default configuration
run:
	python3 -m laveff run

# tests, then sign-off; each stage prints its time
check:
	@start=$$SECONDS; python3 -m pytest; rc=$$?; echo "stage pytest: $$((SECONDS - start)) s"; exit $$rc
	@echo "signoff/pending:"; cat signoff/pending
	@start=$$SECONDS; signoff run signoff/laveff.toml; rc=$$?; echo "stage signoff: $$((SECONDS - start)) s"; exit $$rc
