SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/wk_seq.vvp
DRAWN := wk_ota wk_hold wk_bias wk_store
GDS := $(DRAWN:%=build/gds/%.gds)
LVS := $(DRAWN:%=build/lvs/%.spice)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

CROSSINGS_CONFIG := signoff/crossings/wacten_crossings.toml
CROSSING_CORNERS := slow_cold_high fast_hot_low slow_passives_fast fast_passives_slow
CROSSING_BENCHES := rect ladder ota_dc ota_loop bias latch lsup

.PHONY: all chain cosim layout image plots test signoff check clean crossings flow model-sweeps

all: chain

chain: $(COSIM)
	$(SIGNOFF) sim signoff/wacten.toml chain --corner typical --samples 0

cosim: $(COSIM)

$(COSIM): rtl/wk_seq.sv rtl/wk_seq_cosim.v
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

layout: $(GDS) $(LVS)

build/gds/%.gds: layout/%.py layout/draw.py
	klayout -zz -r $<

# wk_bias and wk_store take their devices from their netlists
build/gds/wk_bias.gds: layout/netlist.py spice/wk_bias.spice
build/gds/wk_store.gds: layout/netlist.py spice/wk_store.spice

# the drawn blocks are compared without their estimated wire loads
build/lvs/%.spice: spice/%.spice
	mkdir -p $(dir $@)
	grep -v '^Cw_' $< > $@

image: build/gds/wk_ota.gds build/gds/wk_bias.gds build/gds/wk_store.gds
	GDS=build/gds/wk_ota.gds PNG=doc/images/wk_ota.png klayout -zz -r layout/png.py
	GDS=build/gds/wk_bias.gds PNG=doc/images/wk_bias.png klayout -zz -r layout/png.py
	GDS=build/gds/wk_store.gds PNG=doc/images/wk_store.png klayout -zz -r layout/png.py

DATASHEET_CONFIG := signoff/datasheet/wacten_datasheet.toml

# datasheet curves, from runs that CI does not make; the detection curve reads the logs of make model-sweeps
plots: $(COSIM) layout
	$(SIGNOFF) sim $(DATASHEET_CONFIG) ota_dc --corner slow --samples 0
	$(SIGNOFF) sim $(DATASHEET_CONFIG) ota_loop --corner typical --samples 0
	$(SIGNOFF) sim $(DATASHEET_CONFIG) noise --corner typical --samples 0
	$(SIGNOFF) sim $(DATASHEET_CONFIG) rect_sweep --corner typical --samples 0
	$(SIGNOFF) sim $(DATASHEET_CONFIG) chain --corner typical --samples 0
	$(PYTHON) doc/plots.py

test:
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM) layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

check: test
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "signoff/pending:"; grep -v '^[[:space:]]*$$' signoff/pending; exit $$status

# one bench a job, its corners in turn, since a bench's runs share a folder
crossings: $(CROSSING_BENCHES:%=build/crossings/%.log) build/crossings/chain.log

build/crossings/%.log: $(COSIM)
	mkdir -p $(dir $@)
	status=0; for corner in $(CROSSING_CORNERS); do \
	  echo "== $* at $$corner: $(SIGNOFF) sim $(CROSSINGS_CONFIG) $* --corner $$corner --samples 0"; \
	  $(SIGNOFF) sim $(CROSSINGS_CONFIG) $* --corner $$corner --samples 0 || status=1; \
	done > $@.part 2>&1; mv $@.part $@; exit $$status

# the whole chain at the up-shifter's hardest crossing only
build/crossings/chain.log: $(COSIM)
	mkdir -p $(dir $@)
	{ echo "== chain at slow_cold_high: $(SIGNOFF) sim $(CROSSINGS_CONFIG) chain --corner slow_cold_high --samples 0"; \
	  $(SIGNOFF) sim $(CROSSINGS_CONFIG) chain --corner slow_cold_high --samples 0; } > $@.part 2>&1; status=$$?; mv $@.part $@; exit $$status

clean:
	rm -rf build

flow:
	sh flow/seq_flow.sh

# chain model sweeps at every corner, not run by CI
model-sweeps: $(COSIM) layout
	$(PYTHON) -m benches.model_sweep
