# Hosta: build, tests, sign-off and sweeps. Every target runs from the project root.
# Build output goes to build/ and is never committed.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hosta.toml

.PHONY: all deps tables layout extract test tone signoff blocks sweeps crossings long-record ripple-record startup-late mismatch mismatch-dc decimator plots clean

all: deps tables layout extract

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

# The drawn leaves (build/gds/hosta_<leaf>.gds) and their plots
# (build/plots/hosta_<leaf>_layout.png).
LEAVES := int1 int2 quant clkgen bias
layout: $(foreach l,$(LEAVES),build/gds/hosta_$(l).gds)
build/gds/hosta_%.gds: deps
	$(PYTHON) layout/hosta_$*.py

# Extract each drawing, merge its parallel fingers and move couplings under 0.1 fF to ground:
# the netlists that signoff/hosta.toml simulates, about four times faster than one device a
# finger. Each extraction goes through the leaf's own configuration, since hosta.toml names
# the merged files and refuses to run without them.
EXTRACTED := $(foreach l,$(LEAVES),build/extracted/hosta_$(l)_merged.spice)
extract: $(EXTRACTED)
build/extracted/hosta_%_merged.spice: build/gds/hosta_%.gds
	$(SIGNOFF) extract signoff/$*.toml hosta_$*
	$(PYTHON) tools/merge_fingers.py build/extracted/hosta_$*.spice $@
	$(PYTHON) tools/reduce_caps.py $@ $@ --threshold-ff 0.1

# Unit tests of the measurement code, the post scripts and the ideal loop.
test: deps
	$(PYTHON) -m pytest -q tests

# The main job: the whole transistor-level modulator converting a -3 dBFS 20 kHz tone at
# the typical corner; prints the figures and writes build/plots/tone_tt.png. It builds the
# extraction that signoff/hosta.toml names first.
TONE_DIR := build/signoff/hosta.sim.tone/spec/tone/tt
tone: extract
	$(SIGNOFF) sim $(CONFIG) tone --corner tt
	@cat $(TONE_DIR)/command.log
	$(PYTHON) tools/plot_tone.py $(TONE_DIR)/tone/tone.dat build/plots/tone_tt.png

# The whole sign-off, as CI runs it.
signoff: all
	@for l in $(LEAVES); do $(SIGNOFF) run signoff/$$l.toml || exit 1; done
	$(SIGNOFF) run $(CONFIG)

# Each block's own decks through signoff sim, at the three corners (no row reads them; their
# figures go to the design notes and the datasheet). Logs in build/blocks/<bench>_<corner>/.
BLOCKS := clkgen bias quant
CORNERS := tt ss_cold ff_hot
blocks: extract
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
sweeps: extract
	@mkdir -p build/sweeps; rm -f build/sweeps.txt; status=0; \
	for s in $(SWEEPS); do \
	  b=$${s%%:*}; c=$${s##*:}; o=build/sweeps/$${b}_$$c; \
	  echo "== $$b $$c (signoff sim)" >> build/sweeps.txt; \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c --out $$o > $$o.txt 2>&1 || { status=1; echo "status = failed (signoff sim exit $$?, see $$o.txt)" >> build/sweeps.txt; }; \
	  cat $$o/spec/$$b/$$c/run.log $$o/spec/$$b/$$c/post.log 2>/dev/null | grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$$' > $$o.fig || { status=1; echo "status = failed (no figure printed)" >> build/sweeps.txt; }; \
	  cat $$o.fig >> build/sweeps.txt; \
	done; cat build/sweeps.txt; exit $$status

# Record runs through signoff sim, never CI, JOBS at a time (one ngspice thread each): each
# run's output goes to build/<target>/, its figures and its verdict to build/<target>.txt in
# the list's order. A run that fails or prints no figure is recorded so, and the target then
# fails after the rest have run.
JOBS ?= 1
define record
	@mkdir -p build/$(1); rm -f build/$(1).txt build/$(1)/*.rec; \
	printf '%s\n' $(2) | xargs -P $(JOBS) -I{} tools/record_one.sh $(1) {} $(3) $(4) $(SIM_OPTS); \
	status=0; for s in $(2); do \
	  f=build/$(1)/$${s%%:*}_$${s##*:}.rec; \
	  if [ -f $$f ]; then cat $$f >> build/$(1).txt; else echo "== $$s: status = failed (no record)" >> build/$(1).txt; status=1; fi; \
	  grep -q '^status = failed' $$f 2>/dev/null && status=1; \
	done; cat build/$(1).txt; exit $$status
endef

# Each block's shortest bench at the crossings of the specification's ranges that the three
# sign-off corners do not reach (corners in sweeps/crossings.toml).
CROSS_BENCHES := clkgen bias quant ota1 ota2 ota1_step int1_transfer
CROSS_CORNERS := ss_cold_lowrc ff_hot_lowv_highrc ff_hot_lowv_lowrc
crossings: extract
	$(call record,crossings,$(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),$(b):$(c))),sweeps/crossings.toml,)

# The long record at tt, ss_cold and ff_hot side by side (4128 cycles, -3 dBFS at 6.25 kHz,
# third harmonic in band; LONG_CORNERS=ss_cold for one corner) beside the model, with its block decks run at the same corner, and
# the ideal loop, both fed the same sampled input (run times in the design notes).
LONG_CORNERS := tt ss_cold ff_hot
long-record: JOBS = 3
long-record: extract
	$(call record,long,$(foreach c,$(LONG_CORNERS),long:$(c)),$(CONFIG),)

# The same record with 50 mV of supply ripple at 8.75 kHz, in band (design review R20).
ripple-record: extract
	$(call record,ripple,long:tt,$(CONFIG),--at ripple=0.05)

# Start-up with the reference and the bias current 3 us after the supply.
startup-late: extract
	$(call record,startup_late,startup:tt startup:ss_cold startup:ff_hot,$(CONFIG),--at ref_delay=3e-6)

# Mismatch records (design review R19, R26): the quantizer's offset and hysteresis from an up
# and down ramp, its offset from the search deck the model uses, and OTA1's input-referred
# offset, on 30 fixed-seed samples.
mismatch: extract
	$(call record,mismatch,quant_ramp:tt quant_ramp:ss_cold quant_search:tt quant_search:ss_cold quant_search:ff_hot ota1_offset:tt,$(CONFIG),--samples 30 -j 2)

# The whole modulator's DC error at xin = 0 over ten fixed-seed mismatch samples at tt.
mismatch-dc: extract
	$(call record,mismatch_dc,dc:tt,$(CONFIG),--samples 10 --at xin=0 --at xcm=0.9)

# The sinc3 decimator: its bench against the bit-exact reference, its reset test and its ORFS
# flow on sky130hd at two cores (about 3 minutes), in build/decim_bench, build/decim_reset and
# build/decim. CI runs the same three through signoff/hosta.toml, so `all` leaves them out.
decimator:
	$(PYTHON) tb/decim_bench.py
	bash tb/decim_reset.sh
	bash flow/decim_flow.sh build/decim

# The datasheet's curves in doc/plots/: the model at the three corners (SNDR against tone
# and amplitude, spectra, overload), OTA1's PSRR against frequency without mismatch and the
# start-up, both at tt, each bench through signoff sim side by side (about 15 minutes on
# five cores). A figure that is missing stops the target.
PLOT_RUNS := build/plot_runs
plots: extract
	@mkdir -p $(PLOT_RUNS)
	@for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) model --corner $$c --out $(PLOT_RUNS)/model_$$c > $(PLOT_RUNS)/model_$$c.txt 2>&1 & done; \
	$(SIGNOFF) sim $(CONFIG) psrr --corner tt --samples 0 --out $(PLOT_RUNS)/psrr > $(PLOT_RUNS)/psrr.txt 2>&1 & \
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --out $(PLOT_RUNS)/startup > $(PLOT_RUNS)/startup.txt 2>&1 & \
	wait
	$(PYTHON) tools/plot_model.py doc/plots $(foreach c,$(CORNERS),$(PLOT_RUNS)/model_$(c)/spec/model/$(c)/model.json) > $(PLOT_RUNS)/model_plots.txt && cat $(PLOT_RUNS)/model_plots.txt
	$(PYTHON) tools/plot_curves.py psrr $(PLOT_RUNS)/psrr/spec/psrr/tt doc/plots/psrr_tt.png
	$(PYTHON) tools/plot_curves.py startup $(PLOT_RUNS)/startup/spec/startup/tt doc/plots/startup_tt.png

clean:
	rm -rf build
