RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_BUILD := build/rtl

.PHONY: rtl logic-bench synth-check cocotb

rtl: $(RTL_BUILD)/ctrl_cosim.vvp

$(RTL_BUILD)/ctrl_cosim.vvp: benches/ctrl_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $@ benches/ctrl_cosim.sv $(RTL_SOURCES)

# The bench prints its two result lines, and its log is shown only when the run breaks.
logic-bench:
	@mkdir -p $(RTL_BUILD)
	@iverilog -g2012 -o $(RTL_BUILD)/tidra_ctrl_tb.vvp tb/tidra_ctrl_tb.sv $(RTL_SOURCES)
	@cd $(RTL_BUILD) && vvp -n tidra_ctrl_tb.vvp > tidra_ctrl_tb.log 2>&1; \
	  status=$$?; \
	  if grep -q '^failures = 0$$' tidra_ctrl_tb.log && grep -q '^unknown_outputs = 0$$' tidra_ctrl_tb.log; then \
	    grep -E '^(failures|unknown_outputs|known_misses) = ' tidra_ctrl_tb.log; \
	  else \
	    cat tidra_ctrl_tb.log; \
	  fi; \
	  exit $$status

synth-check:
	@mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p 'read_slang $(RTL_SOURCES); synth -top tidra_ctrl; tee -o $(RTL_BUILD)/synth_stat.txt stat'
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth_stat.txt | tail -1

# The model bench runs this at each corner with TIDRA_MODEL_PARAMS and
# TIDRA_COCOTB_RESULTS set, and the run fails without them; TIDRA_COCOTB_BUILD
# gives each corner its own build folder.
cocotb: deps
	$(PYTHON) tb/cocotb/run.py
