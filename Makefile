PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps rtl layout test check signoff loop plots crossings clean FORCE

all: rtl

include rtl/rules.mk

deps: build/.deps
build/.deps:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest scipy matplotlib cocotb
	touch $@

test: deps
	$(PYTHON) -m pytest -q tests

# LAYOUT
# Each drawn cell is one Magic script that writes CELL.mag into build/layout.
# The .mag files are generated and never committed.
LAYOUT_CELLS := dco_core dco_coarse_bank dco_fine_bank
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.mag)

# The old .mag goes first, because Magic goes on past an error in the script
# and only a missing file shows that it stopped.
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null || { cat $*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "$@ was not written"; exit 1; }

# SIGNOFF
# The configurations run side by side, each in its own build/signoff/NAME
# folder, so that the short analog ones need not wait for the long benches of
# tidra. The log and exit status of each run are kept beside its folder, because
# signoff empties the folder when it starts. The logs are printed in the order
# of CONFIGS once every run has ended, and any failed run fails the target.
SIGNOFF_NAMES := $(patsubst signoff/%.toml,%,$(CONFIGS))

signoff: deps rtl layout
	@rm -f $(SIGNOFF_NAMES:%=build/signoff/%.status)
	@$(MAKE) --no-print-directory -j $(words $(SIGNOFF_NAMES)) $(SIGNOFF_NAMES:%=signoff-%)
	@status=0; \
	for name in $(SIGNOFF_NAMES); do \
	  echo "== signoff/$$name.toml"; cat build/signoff/$$name.log; \
	done; \
	for name in $(SIGNOFF_NAMES); do \
	  code=$$(cat build/signoff/$$name.status 2>/dev/null || echo missing); \
	  echo "signoff/$$name.toml: $$(tail -n 1 build/signoff/$$name.log) (exit $$code)"; \
	  [ "$$code" = 0 ] || status=1; \
	done; \
	exit $$status

signoff-%: FORCE
	@mkdir -p build/signoff
	@echo "signoff run signoff/$*.toml started $$(date -u +%H:%M:%S)"
	@signoff run signoff/$*.toml > build/signoff/$*.log 2>&1; echo $$? > build/signoff/$*.status
	@echo "signoff run signoff/$*.toml ended $$(date -u +%H:%M:%S), exit $$(cat build/signoff/$*.status)"

FORCE:

# The tests run first, then every configuration, and the pending list is
# printed even when a configuration fails.
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "pending items:"; cat signoff/pending; exit $$status

loop: deps rtl
	signoff sim signoff/tidra.toml loop_full --corner typ
	$(PYTHON) -m tidra.plot lock build/signoff/tidra.sim.loop_full/spec/loop_full/typ/settle.csv doc/plots/lock_transient.png

# CROSSINGS
# Each block's shortest bench at the corner crossings that the specification's
# ranges allow, outside CI. A failed run is recorded, not hidden. Mismatch
# samples stay with the typical corner in CI, so the crossings run none.
CROSSING_ALL := dco_tune amp_cal tdc divider buffer ldo bias
CROSSING_BENCHES ?= $(CROSSING_ALL)
CROSSING_CORNERS := slow_cold,fast_hot_low,slow_fast_passives,fast_slow_passives

crossings: deps rtl
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/tidra.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 4 \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; \
	  echo $$? > build/crossings/$$bench.status; \
	done
	$(PYTHON) -m tidra.crossings build/crossings doc/crossings.md $(CROSSING_ALL)

clean:
	rm -rf build
