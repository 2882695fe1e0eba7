# ---------------------------------------------------------------------------
# Makefile  Set-up, main job and tests
# ---------------------------------------------------------------------------

.PHONY: setup build test

setup:
	bash tests/setup

build: setup
	tclsh bin/strandpi build
	STRANDPI_NETS=all signoff run signoff/strand_pi_release.toml

test: setup
	bash tests/run
