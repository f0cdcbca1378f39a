# comiro: main job, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/comiro.toml
LOOP_DIR := build/signoff/comiro.sim.loop/spec/loop/typical

.PHONY: all loop test test-python test-rtl signoff pending lock-copy clean

all: test

# typical lock run of the whole transistor loop, and its plot
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner typical
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) benches/plot_lock.py $(LOOP_DIR)/lock.csv doc/lock_typical.png --title "transistor lock run, typical corner"

test: test-python test-rtl

test-python:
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
