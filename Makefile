# Topvane: `make lane` runs the lane at the typical corner and writes its eye plot;
# `make test` runs the pytest checks and the sign-off run (its bench `logic` runs the logic's
# tests).  Both set up what they need first.
PY      := .venv/bin/python
CONFIG  := signoff/topvane.toml
export TMPDIR ?= /tmp

.PHONY: setup ami lane lane-ff lane-wire2 lane-split offset-dies test pytest logic signoff channel clean

setup: .venv/.stamp
.venv/.stamp: requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# The SPICE ladders are generated from the channel's RLGC description (committed, with it).
channel: setup
	$(PY) channel/gen_ladder.py

# The IBIS-AMI kit for board and package users: topvane.ibs, topvane_rx.ami and the library in
# ami/build.
ami:
	$(MAKE) -C ami

lane: setup
	$(PY) benches/topvane_bench.py lane --corner tt --dir build/lane_tt
	@echo "eye plot: build/lane_tt/eye.png"

# Outside the sign-off run: the lane at ff, the lane with doubled wire loads at tt, the lane's
# two-transient split against one transient (64 UI at each corner), and the offset bench on
# eight dies at tt.
lane-ff: setup
	$(PY) benches/topvane_bench.py lane --corner ff --dir build/lane_ff

lane-wire2: setup
	$(PY) benches/topvane_bench.py lane --corner tt --wire 2 --dir build/lane_tt_wire2

lane-split: setup
	for c in tt ss ff; do $(PY) benches/lane_split_check.py --corner $$c --dir build/lane_split_$$c || exit 1; done

offset-dies: setup
	$(PY) benches/topvane_bench.py offset --corner tt --dir build/offset_tt_dies \
	  --seeds $$($(PY) -c 'import sys; sys.path.insert(0, "benches"); import offset_bench; print(",".join(offset_bench.EIGHT_DIES))')

# pytest_cpu_s: its CPU seconds, children included, printed beside the benches' own
pytest: setup
	@$(PY) -c 'import resource, subprocess, sys; \
	rc = subprocess.call([sys.executable, "-m", "pytest", "-q", "tests"]); \
	ru = resource.getrusage(resource.RUSAGE_CHILDREN); \
	print(f"pytest_cpu_s = {ru.ru_utime + ru.ru_stime:.1f}"); sys.exit(rc)'

# The logic's tests for developers (the sign-off run runs them too, as the bench `logic`).
logic: setup
	$(PY) tb/run_logic.py

signoff: setup
	signoff run $(CONFIG)

# The two run side by side (the sign-off run is the long one, the logic's tests are its bench
# `logic`); each one's output is printed whole when it ends.
test: setup
	$(MAKE) -j2 --output-sync=target pytest signoff

clean:
	rm -rf build
