SC_HD    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
BUILD    := build/ctrl
RTL      := rtl/lodecyc_ctrl.sv

.PHONY: all ctrl benches layout layout_png convert crossings sweep imposed datasheet_plots test \
  check clean

all: ctrl benches layout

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
benches: build/benches/strobe_steps.spice build/benches/strobe_steps_fine.spice \
  build/benches/fall_steps.spice build/benches/rise_steps.spice

build/benches/strobe_steps.spice: scripts/strobe_steps.py | build/benches
	python3 scripts/strobe_steps.py $@

build/benches/strobe_steps_fine.spice: scripts/strobe_steps.py | build/benches
	python3 scripts/strobe_steps.py --fine $@

build/benches/fall_steps.spice: scripts/strobe_steps.py | build/benches
	python3 scripts/strobe_steps.py --every-fall $@

build/benches/rise_steps.spice: scripts/strobe_steps.py | build/benches
	python3 scripts/strobe_steps.py --every-rise $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/sc_stage.gds build/layout/bias.gds

build/layout/sc_stage.gds: layout/sc_stage.tcl
	mkdir -p build/layout && rm -f $@
	cd build/layout && SC_STAGE_GDS=sc_stage.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/sc_stage.tcl < /dev/null > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	test -s $@

build/layout/bias.gds: layout/bias.tcl
	mkdir -p build/layout && rm -f $@
	cd build/layout && BIAS_GDS=bias.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/bias.tcl < /dev/null > bias_magic.log 2>&1 || (tail -20 bias_magic.log; exit 1)
	test -s $@

layout_png: doc/sc_stage_layout.png

doc/sc_stage_layout.png: build/layout/sc_stage.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# ONE CONVERSION
# make convert VIN=0.73 converts one level on transistors at tt.
convert: all
	@python3 scripts/convert.py "$(VIN)"

# RECORDS
# Runs outside CI whose results are committed, failures too.
crossings: all
	python3 scripts/crossings.py

sweep: all
	python3 scripts/sweep.py

# INL against an imposed CB/CA error, swapping on and off, model at tt
imposed: all
	signoff sim configs/model.toml imposed --corner tt -j 1
	cp build/signoff/model.sim.imposed/spec/imposed/tt/imposed.csv doc/imposed.csv

# DATASHEET PLOTS
# Outside CI. The loop bench runs at 27 C as well, so the generator can hold the loop curve
# to the bench's own figures at the same level and temperature.
DATASHEET_RUNS := build/signoff/datasheet.sim

datasheet_plots: all
	signoff sim configs/datasheet.toml loop_curve --corner tt -j 1
	signoff sim configs/datasheet.toml loop --corner tt --at temp=27 --samples 0 -j 1
	signoff sim configs/datasheet.toml startup_curve --corner tt,ss_cold,ff_hot -j 1
	signoff sim configs/datasheet.toml model_inl --corner tt --samples 2 -j 1
	signoff sim configs/datasheet.toml model_sndr --corner tt -j 1
	$(MAKE) imposed
	python3 scripts/datasheet_plots.py \
	  --loop-curve $(DATASHEET_RUNS).loop_curve/spec/loop_curve/tt \
	  --loop-bench $(DATASHEET_RUNS).loop/spec/loop/tt_temp_27.0 \
	  --startup $(DATASHEET_RUNS).startup_curve/spec/startup_curve \
	  --model-inl $(DATASHEET_RUNS).model_inl/spec/model_inl/tt_sample_1 \
	  --model-sndr $(DATASHEET_RUNS).model_sndr/spec/model_sndr/tt \
	  --imposed doc/imposed.csv

# TESTS
test: all
	iverilog -g2012 -o $(BUILD)/ctrl_correction_tb.vvp tests/ctrl_correction_tb.sv $(RTL)
	vvp -n $(BUILD)/ctrl_correction_tb.vvp
	python3 tests/test_convert.py
	python3 tests/test_couplings.py
	python3 tests/test_measure.py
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
