PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps rtl layout test check signoff loop plots crossings clean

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

layout: $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard $(LAYOUT_CELLS:%=layout/%.tcl)))

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null || { cat $*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "$@ was not written"; exit 1; }

signoff: deps rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff
	@echo "pending items:"; cat signoff/pending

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
