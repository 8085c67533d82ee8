# eslice: two set-up commands (README): `make` runs the main job on the
# default design, `make test` runs the tests.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all main test docs correlate clean
all: main

# Builds dice_latch, its views, the two-bit macro and the block, and prints
# one verdict line per check.  Exits non-zero when any check fails.
main:
	$(MAGIC) scripts/main.tcl

# Runs tests/*.test under tcltest inside Magic; ends with "N passed, N failed".
test:
	$(MAGIC) tests/all.tcl

# Rewrites the datasheet section of docs/dice_latch.md from the committed
# Liberty (views/lib) and draws the pictures in docs/ from the last
# `make` (its GDS under build/).  Run after the Liberty is regenerated;
# tests/70_datasheet.test fails while the section is out of date.
docs:
	$(MAGIC) scripts/make_docs.tcl

# The characterizer run on the kit's sg13g2_dlhrq_1 and sg13g2_dlhr_1 at
# typ, against the kit's typ Liberty; writes docs/correlation.md
# (eslice specification, section 9).
correlate:
	python3 char/correlate.py --workdir build/correlate --out docs/correlation.md

clean:
	rm -rf build
