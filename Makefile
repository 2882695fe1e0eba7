# ---------------------------------------------------------------------------
# Makefile  Set-up, main job and tests
# ---------------------------------------------------------------------------

.PHONY: setup build test

setup:
	bash tests/setup

build: setup
	tclsh bin/strandpi build

test: setup
	bash tests/run
