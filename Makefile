PYTHON ?= python3
CONFIG := signoff/cliveq.toml

.PHONY: all channel channel-check test lane-tt signoff plots energy-check

all: channel-check test

channel:
	$(PYTHON) channel/gen_channel.py --out channel/channel.spice

channel-check:
	$(PYTHON) channel/gen_channel.py --out build/channel/channel.spice
	cmp build/channel/channel.spice channel/channel.spice

test:
	$(PYTHON) -m pytest -q tests

lane-tt:
	signoff sim $(CONFIG) lane --corner tt

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) channel/plot_loss.py --out doc/channel_loss.png
	$(PYTHON) lane/plot_eye.py --out doc/lane_eye_tt.png
