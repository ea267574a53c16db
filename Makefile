PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/llavo.toml
CORNER ?= typical
export TMPDIR ?= /tmp

.PHONY: deps test test-cosim test-long test-rest lane wires bench signoff channel eye eye-wires clockpath budget crossings replay-seed clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The co-simulation and the channel tests take most of the suite's time, so three pytest runs share it.
TESTS_COSIM = tests/test_cosim.py
TESTS_LONG = tests/test_channel.py tests/test_scanmodel.py tests/test_rtl.py

test: deps
	$(MAKE) --no-print-directory -j3 test-cosim test-long test-rest

test-cosim:
	$(PYTHON) -m pytest -q -p no:cacheprovider $(TESTS_COSIM)

test-long:
	$(PYTHON) -m pytest -q -p no:cacheprovider $(TESTS_LONG)

test-rest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests $(foreach f,$(TESTS_COSIM) $(TESTS_LONG),--ignore=$(f))

lane: deps
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

# Stretch rows with every wire load doubled, one corner a run (make wires CORNER=fast)
wires: deps
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) --at wirescale=2 --out build/signoff/wires-$(CORNER)

bench: deps
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: deps
	$(SIGNOFF) run $(CONFIG)

channel: deps
	$(PYTHON) channel/mkchannel.py
	$(PYTHON) channel/plot_loss.py
	$(PYTHON) channel/ffe_study.py

eye: deps
	SIGNOFF_CORNER=typical $(PYTHON) benches/lane.py --plot doc/plots/eye_far_typical.png

# SINGLE and DOUBLED are slow lane run folders (or sign-off point folders) at 1x and 2x wire loads
eye-wires: deps
	$(if $(and $(SINGLE),$(DOUBLED)),,$(error give SINGLE=folder DOUBLED=folder))
	$(PYTHON) benches/plot_eyes.py $(SINGLE) $(DOUBLED) --out doc/plots/eye_slow_wires.png

# Scan replay of a finished lane run folder with one monitor mismatch seed on the front end
# (make replay-seed LANE=build/signoff/lane-slow/spec/lane/slow/train_lane SEED=20 CORNER=slow)
replay-seed: deps
	$(if $(and $(LANE),$(SEED)),,$(error give LANE=folder SEED=N))
	SIGNOFF_CORNER=$(CORNER) timeout 7200 $(PYTHON) benches/replay.py --lane-folder $(LANE) --seed $(SEED) --run replay_seed$(SEED)

clockpath: deps
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/clockpath.py

budget:
	$(PYTHON) benches/budget.py

crossings: deps
	timeout 10800 $(PYTHON) benches/crossings.py --jobs $(or $(JOBS),2)

clean:
	rm -rf build
