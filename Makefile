# Tsura: targets for each bench, the trim, the tests and the sign-off.
# Every simulation goes through the project's sign-off tool, `signoff` (see README).
CONFIG  := signoff/tsura.toml
CORNER  ?= tt
BENCHES := bias_op dac_op ngm_ac ngm_kick startup trim kick kick31 power compression
PYTHON  ?= python3

.PHONY: all sim trim test pytest signoff lock layout model $(BENCHES)

all: test

# One bench at one corner while designing: make kick CORNER=ss_cold
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Every bench at one corner.
sim: $(BENCHES)

# `make trim` is `signoff sim` of the trim bench at tt: the trimmed code and the filter's figures.

# The project's tests: the unit tests, then the whole sign-off (only SIGNOFF PASS is signed off).
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

layout model:
	@echo "$@: not built yet (see signoff/pending)"; exit 1
