SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/wk_seq.vvp

.PHONY: all chain cosim test signoff check clean

all: chain

chain: $(COSIM)
	$(SIGNOFF) sim signoff/wacten.toml chain --corner typical --samples 0

cosim: $(COSIM)

$(COSIM): rtl/wk_seq.sv rtl/wk_seq_cosim.v
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

test:
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM)
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

check: test
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "signoff/pending:"; grep -v '^[[:space:]]*$$' signoff/pending; exit $$status

clean:
	rm -rf build
