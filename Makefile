# comiro: main job, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/comiro.toml
LOOP_DIR := build/signoff/comiro.sim.loop/spec/loop/typical

.PHONY: all deps loop test test-python test-rtl signoff pending lock-copy clean

all: test

# Python packages that the benches and the plot import
deps:
	$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

# typical lock run of the whole transistor loop, and its plot
loop: deps
	$(SIGNOFF) sim $(CONFIG) loop --corner typical
	$(PYTHON) benches/plot_lock.py $(LOOP_DIR)/lock.csv doc/lock_typical.png --title "transistor lock run, typical corner"

test: test-python test-rtl

test-python: deps
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -t .

test-rtl:
	$(PYTHON) tests/rtl/run.py

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# the locked limits are copied by hand from the shared lock folder, never by CI
lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
