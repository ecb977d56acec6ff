#-----------------------------------------------------------------------------------------------
# Makefile                benches, layout, tests and sign-off
#-----------------------------------------------------------------------------------------------
CONFIG    := signoff/tsura.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER    ?= tt
BENCHES   := bias_op dac_op ngm_ac ngm_kick startup trim kick kick31 power compression
PYTHON    ?= python3
KLAYOUT_PY ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all sim trim test pytest signoff configs lock layout model $(BENCHES)

all: test

# one bench at one corner: make kick CORNER=ss_cold
$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

sim: $(BENCHES)

# the drawn core: build/layout/tsura_core.gds and doc/tsura_core.png
layout:
	$(KLAYOUT_PY) layout/tsura_core.py

# unit tests, then the whole sign-off of each configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

configs:
	@echo $(CONFIGS)

lock:
	signoff lock

model:
	@echo "$@: not built yet (see signoff/pending)"; exit 1
