# alsring build and test targets
PYTHON ?= python3
CORNER ?= tt
N ?= 32
MHZ ?= 800
SAMPLES ?= 1
SEEDS ?= 0
BLOCKS := refin pfd pump vco d2s div4 count clkout dutycmp
CROSSING_BLOCKS := refin pfd pump filter vco div4 count d2s clkout dutycmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff signoff-record loop fit cycles settle drift startup jitter trim dividers model model-sweep rtl blocks plots ring-draw ring-gds extract flow datasheet crossings converter corrector clean $(BLOCKS)

# signoff builds nothing, so the ring's GDS is drawn first
test: ring-gds pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the ring is drawn, so every bench that runs it outside signoff simulates its extraction
loop fit cycles settle drift startup jitter plots vco converter corrector: extract

loop:
	$(PYTHON) -m alsring.loop --corner $(CORNER) --n $(N)

# CROSSING=ss-cold (or ff-hot-low, ss-passives-low, ff-passives-high) runs it at that crossing instead
fit:
	$(PYTHON) -m alsring.fit $(if $(CROSSING),--crossing $(CROSSING),--corner $(CORNER))

cycles:
	$(PYTHON) -m alsring.cycles --corner $(CORNER)

# CROSSING=ss-cold, ff-hot-low, ss-passives-low or ff-passives-high runs it at that crossing instead
settle:
	$(PYTHON) -m alsring.settle $(if $(CROSSING),--crossing $(CROSSING),--corner $(CORNER))

drift:
	$(PYTHON) -m alsring.drift --corner $(CORNER)

# supply ramps at the crossing of the corner's process
startup:
	$(PYTHON) -m alsring.startup --corner $(CORNER)

# needs the fit at tt in its default folder
jitter:
	$(PYTHON) -m alsring.jitter --corner tt --params build/runs/fit-tt/params-n32.toml --dir build/runs/jitter-tt

# both converters on the ring's own taps at every grade; SEEDS=10 adds mismatch seeds 1 to 10, and
# CROSSING=ss-cold (or ff-hot-low, ss-passives-low, ff-passives-high) runs at that crossing instead
converter:
	$(PYTHON) -m alsring.converter $(if $(CROSSING),--crossing $(CROSSING),--corner $(CORNER)) --seeds $(SEEDS)

# the trim search with mismatch, seeds 1 to SAMPLES, e.g. MHZ=400 SAMPLES=10 for the slower grade
corrector:
	$(PYTHON) -m alsring.corrector --corner $(CORNER) --mhz $(MHZ) --samples $(SAMPLES) --seed 1

trim:
	$(PYTHON) -m alsring.trim --corner $(CORNER)

dividers:
	$(PYTHON) -m alsring.dividers --corner $(CORNER)

# closed start-up at one grade, e.g. make model N=16 CORNER=ss, or PARAMS=FILE for another model
model:
	$(PYTHON) -m alsring.cosim --n $(N) --corner $(CORNER) $(if $(PARAMS),--params $(PARAMS))

model-sweep:
	$(PYTHON) -m alsring.model --sweep

rtl:
	$(PYTHON) -m alsring.rtl

blocks: $(BLOCKS)

# needs matplotlib, and the fit and loop runs in their default folders
plots:
	$(PYTHON) -m alsring.plots --bands build/runs/fit-tt/vco/bands.txt build/runs/fit-ss/vco/bands.txt \
		build/runs/fit-ff/vco/bands.txt --loop build/runs/loop-tt-n32 \
		--loop-params build/runs/fit-tt/params-n32.toml build/runs/fit-ss/params-n32.toml \
		build/runs/fit-ff/params-n32.toml
	$(PYTHON) -m alsring.jitter --corner tt --params build/runs/fit-tt/params-n32.toml --dir build/runs/jitter-tt \
		--plot doc/img/phase_noise.png
	$(or $(PYTHON_EXE),python3) layout/vco.py build/gds/vco.gds --png doc/img/layout.png

# each block's shortest bench at the corner crossings, one log a block; a miss fails the target
# only after every block has run
crossings: extract
	@status=0; for block in $(CROSSING_BLOCKS); do \
		$(PYTHON) -m alsring.crossings --block $$block --dir build/runs/crossings/$$block \
			--log runs/crossings-$$block.log || status=1; \
	done; exit $$status

$(BLOCKS):
	$(PYTHON) -m alsring.spice benches/$@.sp --corner $(CORNER) --dir build/runs/$@/$(CORNER)

ring-draw:
	$(or $(PYTHON_EXE),python3) layout/vco.py build/gds/vco.gds

# DRC in Magic, LVS in netgen and the extraction. A failure on the pending list still leaves
# signoff with exit 0, so the report is read as well and every one of the three must pass.
# The extraction then goes to build/extracted, where the loop's benches read it.
ring-gds: ring-draw
	signoff run signoff/ring.toml --only drc,lvs,pex
	@$(PYTHON) -c 'import json, sys; checks = json.load(open("build/signoff/ring/report.json"))["checks"]; \
		failed = [name for name in ("drc", "lvs", "pex") if checks.get(name, {}).get("status") != "pass"]; \
		sys.exit("ring checks not passed: " + " ".join(failed) if failed else 0)'
	signoff extract signoff/ring.toml vco

extract: ring-draw
	signoff extract signoff/ring.toml vco

flow:
	$(PYTHON) -m alsring.flow

# results of the last signoff run into runs/, for the datasheet
signoff-record:
	$(PYTHON) -m alsring.datasheet --record alsring
	$(PYTHON) -m alsring.datasheet --record ring

datasheet:
	$(PYTHON) -m alsring.datasheet

clean:
	rm -rf build
