SYSTEM_PYTHON := $(shell command -v python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/cliveq.toml
LANE_RUN := build/signoff/cliveq-lane-tt

# signoff's command benches run python3 from PATH, so the environment comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all env channel channel-check test lane-tt dline-sweep signoff plots

all: channel-check test

env: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

channel: env
	$(PYTHON) channel/gen_channel.py --out channel/channel.spice

channel-check: env
	$(PYTHON) channel/gen_channel.py --out build/channel/channel.spice
	cmp build/channel/channel.spice channel/channel.spice

test: env
	$(PYTHON) -m pytest -q tests

lane-tt: env
	signoff sim $(CONFIG) lane --corner tt --out $(LANE_RUN)

dline-sweep: env
	signoff sim $(CONFIG) dline_sweep --corner tt,ss,ff --at temp=-40,105 --out build/signoff/cliveq-dline-sweep

signoff: env
	signoff run $(CONFIG)

plots: env
	$(PYTHON) channel/plot_loss.py --out doc/channel_loss.png
	$(PYTHON) lane/plot_eye.py $(LANE_RUN)/spec/lane/tt --out doc/lane_eye_tt.png
