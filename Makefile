SC_HD    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
BUILD    := build/ctrl
RTL      := rtl/lodecyc_ctrl.sv

.PHONY: all ctrl benches convert crossings sweep test check clean

all: ctrl benches

ctrl: $(BUILD)/ctrl_cosim.vvp $(BUILD)/ctrl_gates.spice

# CONTROLLER VIEWS
$(BUILD)/ctrl_cosim.vvp: rtl/ctrl_cosim.sv $(RTL) | $(BUILD)
	iverilog -g2012 -o $@ rtl/ctrl_cosim.sv $(RTL)

$(BUILD)/liberty.lib: | $(BUILD)
	cp $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

$(BUILD)/ctrl_gates.v: scripts/synth_ctrl.ys $(RTL) $(BUILD)/liberty.lib
	TMPDIR=/tmp yosys -q -s scripts/synth_ctrl.ys -l $(BUILD)/synth.log > /dev/null

$(BUILD)/ctrl_gates.spice: $(BUILD)/ctrl_gates.v scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $@

$(BUILD) build/benches:
	mkdir -p $@

# BENCH INPUTS
benches: build/benches/strobe_steps.spice

build/benches/strobe_steps.spice: scripts/strobe_steps.py | build/benches
	python3 scripts/strobe_steps.py $@

# ONE CONVERSION
# make convert VIN=0.73 converts one level on transistors at tt.
convert: ctrl benches
	@python3 scripts/convert.py "$(VIN)"

# RECORDS
# Runs outside CI whose results are committed, failures too.
crossings: all
	python3 scripts/crossings.py

sweep: all
	python3 scripts/sweep.py

# TESTS
test: all
	iverilog -g2012 -o $(BUILD)/ctrl_correction_tb.vvp tests/ctrl_correction_tb.sv $(RTL)
	vvp -n $(BUILD)/ctrl_correction_tb.vvp
	python3 tests/test_convert.py
	python3 tests/test_couplings.py
	tests/convert_target.sh

# Every configuration in signoff/ runs whole, then the open items are printed.
check: test
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo; scripts/bench_times.sh; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
