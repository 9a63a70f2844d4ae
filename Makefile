# Hosta: build, tests, sign-off and sweeps. Every target runs from the project root.
# Build output goes to build/ and is never committed.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hosta.toml

.PHONY: all deps tables test tone signoff blocks sweeps clean

all: deps tables

# Python packages the project imports (measurement code, model, plots, tests).
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# gm/ID, fT and current-density tables of the four kit MOS, and the inverter delay table,
# at tt, ss_cold and ff_hot (build/gmid/); the cells' sizing comments cite them.
tables:
	$(PYTHON) tools/gmid.py

# Unit tests of the measurement code, the post scripts and the ideal loop.
test: deps
	$(PYTHON) -m pytest -q tests

# The main job: the whole transistor-level modulator converting a -3 dBFS 20 kHz tone at
# the typical corner; prints the figures and writes build/plots/tone_tt.png.
tone: deps
	$(SIGNOFF) sim $(CONFIG) tone --corner tt
	$(PYTHON) tools/plot_tone.py build/signoff/hosta.sim.tone/spec/tone/tt/tone.dat build/plots/tone_tt.png

# The whole sign-off, as CI runs it.
signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
