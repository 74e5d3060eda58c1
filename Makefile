PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TONE_RUN := build/signoff/ascivo.sim.tone/spec/tone/tt
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all netlists layout extracted layout-png record plots gain-plot noise-plot ecg crossings linearity rules test unit signoff pending clean

all: netlists

netlists: ip/coupling_caps.spice

ip/coupling_caps.spice: scripts/gen_coupling_caps.py
	$(PYTHON) scripts/gen_coupling_caps.py

# drawn OTA core; redrawn on every call, it takes seconds
layout:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/trfc_ota.py -rd out=build/layout/trfc_ota.gds

# Magic's extraction of the drawn core, parallel fingers merged for the channel's runs
extracted: layout
	signoff extract signoff/trfc_ota.toml
	$(PYTHON) layout/merge_parallel.py build/extracted/trfc_ota.spice build/extracted/trfc_ota_merged.spice

layout-png: layout
	$(KLAYOUT) -r layout/render.py -rd gds=build/layout/trfc_ota.gds -rd png=doc/trfc_ota_layout.png

# recorded tone at tt, OTA on its extracted netlist, with a plot of the output
record: netlists extracted
	signoff sim signoff/ascivo.toml tone --corner tt
	$(PYTHON) scripts/plot_tone.py $(TONE_RUN)/tone_out.txt build/tone_tt.png

# datasheet curves at the three corners, OTA on its extracted netlist
PLOT_CORNERS := tt slow_cold fast_hot
GAIN_SIM := signoff sim signoff/ascivo.toml ac --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/plots/ac
NOISE_SIM := signoff sim signoff/ascivo.toml noise model --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/plots/noise

plots: gain-plot noise-plot

# one signoff sim at a time, each takes two cores
.NOTPARALLEL: plots

gain-plot: netlists extracted
	$(GAIN_SIM)
	$(PYTHON) scripts/plot_gain.py doc/gain_corners.png \
		$(foreach corner,$(PLOT_CORNERS),$(corner)=build/plots/ac/spec/ac/$(corner)/gain_curve.txt) \
		--caption "Transistors, extracted OTA. Made by make gain-plot ($(GAIN_SIM))."

noise-plot: netlists extracted
	$(NOISE_SIM)
	$(PYTHON) scripts/plot_noise.py doc/noise_corners.png \
		$(foreach corner,$(PLOT_CORNERS),$(corner)=build/plots/noise/spec/noise/$(corner)/noise_spectrum.txt) \
		$(foreach corner,$(PLOT_CORNERS),--model $(corner)=build/plots/noise/spec/model/$(corner)/model_noise_spectrum.txt) \
		--caption "Solid: transistors, extracted OTA (noise bench). Dashed: the channel model (model bench). Made by make noise-plot ($(NOISE_SIM))."

# 60 s synthetic ECG through the channel model at three corners, with the worst CMRR sample of
# each; model estimate, recorded in doc/records.md
ECG_RUN := build/ecg
ECG_CORNERS := tt,slow_cold,fast_hot

ecg: netlists extracted
	signoff sim signoff/ascivo.toml model cmrr --corner $(ECG_CORNERS) -j 2 --out $(ECG_RUN)
	$(PYTHON) model/ecg.py $(ECG_RUN)/spec --corner $(ECG_CORNERS) --png doc/ecg_model.png

# each block's shortest benches at the crossings of the specification's ranges; recorded in
# doc/records.md, gates nothing
CROSSINGS := ss_hot_low,ff_hot_low,ff_cold_high,ss_cold_high,ff_passives_wcs,ss_passives_bcs,sf_cold_low,fs_cold_low,sf_hot_high,fs_hot_high
CROSSING_BENCHES := ota ac loop tone noise cmrr switch offset recovery

crossings: netlists extracted
	signoff sim crossings/ascivo.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

# largest 10 Hz input with at most 1 % THD at each corner; recorded in doc/records.md, gates nothing
linearity: netlists
	signoff sim sweeps/ascivo.toml linearity --corner tt,slow_cold,fast_hot --samples 0 -j 2

# own count of LU.b and the wide-line spaces on the drawn OTA
rules:
	$(PYTHON) layout/check_rules.py build/layout/trfc_ota.gds trfc_ota

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists extracted pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending; [ -s signoff/pending ] || echo "(no open rows)"

clean:
	rm -rf build spec
