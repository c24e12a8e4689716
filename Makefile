# Topvane: `make lane` runs the lane at the typical corner and writes its eye plot;
# `make test` runs every test and the sign-off run.  Both set up what they need first.
PY      := .venv/bin/python
CONFIG  := signoff/topvane.toml
export TMPDIR ?= /tmp

.PHONY: setup lane test pytest logic signoff channel clean

setup: .venv/.stamp
.venv/.stamp: requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# The SPICE ladders are generated from the channel's RLGC description (committed, with it).
channel: setup
	$(PY) channel/gen_ladder.py

lane: setup
	$(PY) benches/topvane_bench.py lane --corner tt --dir build/lane_tt
	@echo "eye plot: build/lane_tt/eye.png"

pytest: setup
	$(PY) -m pytest -q tests

logic: setup
	$(PY) tb/run_logic.py

signoff: setup
	signoff run $(CONFIG)

# The three run side by side (the sign-off run is the long one); each one's output is printed
# whole when it ends.
test: setup
	$(MAKE) -j3 --output-sync=target pytest logic signoff

clean:
	rm -rf build
