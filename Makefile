PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(patsubst %,build/%.spice,$(LEAVES))

.PHONY: main all netlist clean
.DEFAULT_GOAL := main

all: netlist synth layout

# the whole circuit at typical, figures printed
main: all
	signoff sim signoff/bistane.toml top --corner tt --samples 0

netlist: $(NETLISTS)

# parallel xschem runs exit 1 without a private undo store
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build $<
	@test -s $@

clean:
	rm -rf build

# switch core drawn in magic; the script writes one .mag per cell into build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/layout/switch_core.gds

build/layout/switch_core.gds: layout/switch_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/switch_core.tcl < /dev/null > magic.log 2>&1
	@test -s $@

# calibration logic
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export STDCELL

.PHONY: logic synth

synth: build/cal_sar.spice

build/cal_sar.spice build/cal_sar_gates.v &: rtl/cal_sar.sv rtl/synth.ys
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/cal_sar.synth.log -s rtl/synth.ys
	@test -s build/cal_sar.spice && test -s build/cal_sar_gates.v

# the same gates on the kit's Verilog cell models, for d_cosim in the whole-circuit benches; iverilog
# says 'sorry' about the cells' ifnone timing paths, which a zero-delay run does not use
synth: build/cal_sar_cosim.vvp
build/cal_sar_cosim.vvp: benches/cal_sar_cosim.v build/cal_sar_gates.v
	iverilog -g2012 -s cal_sar_cosim -o $@ $^ $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v 2> build/cal_sar_cosim.log
	@test -s $@

# the model's parameters at tt, one plusarg a line; of two equal plusargs the first counts, so
# figures given ahead of these take their place
MODEL_ARGS := $(shell sed '/^\#/d' tests/cases/model_tt.args)

# the logic bench sets its own offsets and comparator noise, and samples without kT/C noise
logic: rtl/cal_sar.sv model/th_model.sv tests/logic/cal_sar_tb.sv tests/cases/model_tt.args
	@mkdir -p build
	iverilog -g2012 -s cal_sar_tb -o build/cal_sar_tb.vvp rtl/cal_sar.sv model/th_model.sv tests/logic/cal_sar_tb.sv
	vvp -n build/cal_sar_tb.vvp $(LOGIC_FLAGS) +noise=0 $(MODEL_ARGS)

# calibration over 10,000 draws on the model, outside CI: hold-path offset sigma of the 16
# mismatch samples of top_mc (clean-clone CI run of commit d846eb3), comparator offset sigma of its
# 16-seed mismatch run with the 0.13 um swap switches (not rerun since), the noise estimates of the
# noise bench (same CI run) and of the comparator_noise bench after the readout change, and the trim
# step of trim_dac, all at tt; the 2% spread of each trim step is assumed, as no mismatch run of
# the trim DAC exists
DRAW_FIGURES := +offset_sigma=1.20e-3 +comp_offset_sigma=1.56e-3 +comp_noise_sigma=0.2905e-3 \
	+noise=107.8e-6 +step=0.494e-3 +step_sigma=0.02
.PHONY: calibration
calibration: rtl/cal_sar.sv model/th_model.sv model/th_calibration_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -s th_calibration_tb -o build/model/calibration.vvp $^
	cd build/model && vvp -n calibration.vvp +draws=10000 $(DRAW_FIGURES) +out=calibration.txt $(MODEL_ARGS)

# what CI runs
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test
test: all
	python3 -m pytest -q tests
	$(MAKE) logic
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# datasheet plots and result tables from the sign-off run of make test (make plots SPEC=DIR RUN="..." for another)
SPEC := build/signoff/bistane/spec
SWITCH_CORE_SPEC := $(SPEC)/../../switch_core/spec
RUN := sign-off run in $(SPEC)
.PHONY: plots
plots:
	python3 -m meas.plots --spec $(SPEC)
	python3 -m meas.datasheet --spec $(SPEC) --switch-core $(SWITCH_CORE_SPEC) --run "$(RUN)" --out doc/results.rst
	$(or $(PYTHON_EXE),python3) meas/layout_plot.py build/layout/switch_core.gds doc/switch_core_layout.png --width 720 --height 560

# each block's shortest bench at the crossings of the ranges, outside CI (make -j4 crossings)
BLOCK_BENCHES := switch_ron clock_gen ota_ac ota_cmfb comparator trim_dac ref_div
CROSSINGS := build/crossings
CROSSING_CASES := ff_low_hot ss_high_cold ss_bcs ff_wcs
CROSSING_RUNS := $(foreach case,$(CROSSING_CASES),$(patsubst %,$(CROSSINGS)/$(case)/%.log,$(BLOCK_BENCHES)))

.PHONY: crossings
crossings: $(CROSSING_RUNS)
	@grep -h ': ' $^

$(CROSSING_RUNS): | all

$(CROSSINGS)/ff_low_hot/%.log:
	@mkdir -p $(@D)
	signoff sim signoff/bistane.toml $* --corner ff_cold --at vdd=1.08 --at temp=85 --out $(@D)/$* > $@.part
	@mv $@.part $@

$(CROSSINGS)/ss_high_cold/%.log:
	@mkdir -p $(@D)
	signoff sim signoff/bistane.toml $* --corner ss_cold --at vdd=1.32 --out $(@D)/$* > $@.part
	@mv $@.part $@

# ss devices with bcs passives, ff devices with wcs passives
$(CROSSINGS)/ss_bcs/%.log:
	@mkdir -p $(@D)
	signoff sim benches/crossings.toml $* --corner ss_bcs --out $(@D)/$* > $@.part
	@mv $@.part $@

$(CROSSINGS)/ff_wcs/%.log:
	@mkdir -p $(@D)
	signoff sim benches/crossings.toml $* --corner ff_wcs --out $(@D)/$* > $@.part
	@mv $@.part $@
