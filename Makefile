# bidquadmixer builds and checks

CONFIG  ?= signoff/bidquadmixer.toml
CORNER  ?= tt
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := conversion s11 s11_transient mismatch
BLOCKS  := block_bias block_lo_buffer block_gm block_quad block_load

.PHONY: all test pytest signoff benches blocks $(BENCHES) $(BLOCKS) load-offset-300 headroom clean

all: test

# tests, then sign-off on every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# one bench at one corner while designing
benches: $(BENCHES)

$(BENCHES) $(BLOCKS):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

blocks: $(BLOCKS)

# long runs, recorded in doc/, not part of CI
load-offset-300:
	signoff sim $(CONFIG) block_load_offset --corner tt --samples 300

headroom:
	signoff sim $(CONFIG) headroom --corner ss
	signoff sim $(CONFIG) headroom --corner ss_cold

clean:
	rm -rf build
