PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps rtl test check signoff loop plots clean

all: rtl

include rtl/rules.mk

deps: build/.deps
build/.deps:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest scipy matplotlib cocotb
	touch $@

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff
	@echo "pending items:"; cat signoff/pending

loop: deps rtl
	signoff sim signoff/tidra.toml loop_full --corner typ
	$(PYTHON) -m tidra.plot lock build/signoff/tidra.sim.loop_full/spec/loop_full/typ/settle.csv doc/plots/lock_transient.png

clean:
	rm -rf build
