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

# gm/ID, fT and current-density tables of the four kit MOS, the inverter delay table and the
# transmission gates' on-resistance table, at tt, ss_cold and ff_hot (build/gmid/); the
# cells' sizing comments cite them.
tables:
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/delay.py
	$(PYTHON) tools/ron.py

# Unit tests of the measurement code, the post scripts and the ideal loop.
test: deps
	$(PYTHON) -m pytest -q tests

# The main job: the whole transistor-level modulator converting a -3 dBFS 20 kHz tone at
# the typical corner; prints the figures and writes build/plots/tone_tt.png.
# signoff sim exits non-zero while the swing_agreement row, which also reads the tone bench,
# has no model figure (the model is not built: signoff/pending); so its status is not taken
# here, and the target fails instead when the tone bench printed no figures or wrote no data.
TONE_DIR := build/signoff/hosta.sim.tone/spec/tone/tt
tone: deps
	-$(SIGNOFF) sim $(CONFIG) tone --corner tt
	@grep -q '^gain_error_db = ' $(TONE_DIR)/post.log || { echo "tone: the bench printed no figures; see $(TONE_DIR)"; exit 1; }
	@cat $(TONE_DIR)/post.log
	$(PYTHON) tools/plot_tone.py $(TONE_DIR)/tone.dat build/plots/tone_tt.png

# The whole sign-off, as CI runs it.
signoff: all
	$(SIGNOFF) run $(CONFIG)

# Each block's own decks through signoff sim, at the three corners (no row reads them; their
# figures go to the design notes and the datasheet). Logs in build/blocks/<bench>_<corner>/.
BLOCKS := clkgen bias quant
CORNERS := tt ss_cold ff_hot
blocks:
	@for b in $(BLOCKS); do for c in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c --out build/blocks/$${b}_$$c || exit 1; \
	done; done

# The review's OTA1 records (R2, R3, R5): the large-step bench (X - Y = +-1.7 V, whose
# project rows dac_kick_high/low CI also runs) and the .noise run integrated 78 Hz .. 20 kHz
# by device, through signoff sim at tt and ff_hot (and the step at ss_cold, the corner of
# least headroom). Each run's log is build/sweeps/<bench>_<corner>.txt; its figures,
# failures included, are collected in build/sweeps.txt. A run that fails or prints no
# figure is recorded so and makes the target fail.
SWEEPS := ota1_step:tt ota1_step:ss_cold ota1_step:ff_hot ota1_noise:tt ota1_noise:ff_hot
sweeps: deps
	@mkdir -p build/sweeps; rm -f build/sweeps.txt; status=0; \
	for s in $(SWEEPS); do \
	  b=$${s%%:*}; c=$${s##*:}; o=build/sweeps/$${b}_$$c; \
	  echo "== $$b $$c (signoff sim, schematic)" >> build/sweeps.txt; \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c --out $$o > $$o.txt 2>&1 || { status=1; echo "status = failed (signoff sim exit $$?, see $$o.txt)" >> build/sweeps.txt; }; \
	  cat $$o/spec/$$b/$$c/run.log $$o/spec/$$b/$$c/post.log 2>/dev/null | grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$$' > $$o.fig || { status=1; echo "status = failed (no figure printed)" >> build/sweeps.txt; }; \
	  cat $$o.fig >> build/sweeps.txt; \
	done; cat build/sweeps.txt; exit $$status

clean:
	rm -rf build
