PYTHON ?= python3
CONFIG := signoff/macgate.toml

.PHONY: test unit signoff lane logic fll flow plots channel clean

# the README's test command: unit tests, then every check of signoff, then what is still open
test: unit signoff

unit:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)
	@echo "--- signoff/pending: rows and parts not yet met ---"
	@cat signoff/pending

# the lane at the typical corner, with its eye and the channel's loss as PNGs in build/plots
lane:
	signoff sim $(CONFIG) lane --corner tt
	$(PYTHON) bench/plots.py build/plots

# the logic bench and the frequency loop at tt, each on its own
logic:
	signoff sim $(CONFIG) logic

fll:
	signoff sim $(CONFIG) fll --corner tt

# the stock OpenROAD flow of the logic on asap7, routing violations and slack at slow and fast
flow:
	signoff sim $(CONFIG) flow

channel:
	$(PYTHON) -m model.channel --write bench/models/channel.sp

clean:
	rm -rf build
