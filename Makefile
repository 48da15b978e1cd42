# Aitstep DAC

CORNER ?= tt
BENCH ?= step
BUILD := build
PYTHON_EXE ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIM := $(BUILD)/signoff/aitstep.sim

.PHONY: all codes bench model test check signoff pending crossings offset300 layout datasheet clean

all: check

# the drawn string, its GDS with the EXTBlock marker, and its link report
GDS := $(BUILD)/layout/string64.gds
layout: $(GDS)

$(GDS): layout/string64.tcl layout/extblock.py
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/string64.tcl < /dev/null > magic.log
	$(PYTHON_EXE) layout/extblock.py $(GDS)
	@echo "link report: $(BUILD)/layout/string64.links"

# sweep all 64 codes on transistors with the extracted string at one corner
codes: layout
	signoff sim signoff/aitstep.toml transfer --corner $(CORNER) --samples 0
	mkdir -p $(BUILD)/codes/$(CORNER)
	cp $(SIM).transfer/spec/transfer/$(CORNER)/codes.csv $(BUILD)/codes/$(CORNER)/
	tclsh scripts/plot.tcl codes $(BUILD)/codes/$(CORNER)/inl_dnl.png \
		"Aitstep transfer, extracted string, $(CORNER)" $(BUILD)/codes/$(CORNER)/codes.csv
	@echo "table: $(BUILD)/codes/$(CORNER)/codes.csv"
	@echo "plot: $(BUILD)/codes/$(CORNER)/inl_dnl.png"

# one bench at one corner with its post script, for example BENCH=step CORNER=ss_hot
bench: layout
	signoff sim signoff/aitstep.toml $(BENCH) --corner $(CORNER) --samples 0

# the model's self-checking testbench on the parameters of a model run at tt
MODEL_PARAMS ?= $(SIM).model/spec/model/tt/aitstep.params
model:
	@[ -f $(MODEL_PARAMS) ] || $(MAKE) bench BENCH=model CORNER=tt
	mkdir -p $(BUILD)/model
	iverilog -g2012 -o $(BUILD)/model/aitstep_tb.vvp -s aitstep_tb model/aitstep.sv model/aitstep_tb.sv
	vvp -n $(BUILD)/model/aitstep_tb.vvp +aitstep_params=$(MODEL_PARAMS)

# measurement script tests
test:
	tclsh tests/all.tcl

# every sign-off configuration, then the open items
signoff: layout
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf $(BUILD)

# each block's shortest bench at the crossings, outside CI
crossings:
	tclsh scripts/crossings.tcl $(BUILD)/crossings

# mid-code offset over 300 seeds at tt, outside CI
offset300: layout
	signoff sim signoff/aitstep.toml transfer --corner tt --samples 300
	tclsh scripts/offset300.tcl $(SIM).transfer/spec/values.csv

# the datasheet's plots, each from the run named in its caption
CORNERS := tt ss_cold ss_hot ff_hot sf_hot
SHEET := $(BUILD)/datasheet
datasheet: layout
	mkdir -p $(SHEET)
	for corner in $(CORNERS); do $(MAKE) codes CORNER=$$corner || exit 1; done
	cp $(BUILD)/codes/tt/inl_dnl.png doc/img/inl_dnl_tt.png
	tclsh scripts/plot.tcl worst $(SHEET)/inl_dnl_worst.png "Aitstep transfer, extracted string" \
		$(foreach corner,$(CORNERS),$(BUILD)/codes/$(corner)/codes.csv)
	cp $(SHEET)/inl_dnl_worst.png doc/img/
	for corner in tt ss_hot; do \
		signoff sim signoff/aitstep.toml step --corner $$corner --samples 0 || exit 1; \
		cp $(SIM).step/spec/step/$${corner}_vdd_3.0/step.txt $(SHEET)/step_$$corner.txt; \
	done
	tclsh scripts/plot.tcl steps $(SHEET)/steps.png "Aitstep steps, extracted string, vdd 3.0 V" \
		tt $(SHEET)/step_tt.txt ss_hot $(SHEET)/step_ss_hot.txt
	cp $(SHEET)/steps.png doc/img/
	signoff sim signoff/aitstep.toml loop_out --corner tt --samples 0
	tclsh scripts/plot.tcl loop $(SHEET)/loop_out.png "Output follower loop gain, tt" \
		$(SIM).loop_out/spec/loop_out/tt
	cp $(SHEET)/loop_out.png doc/img/
	signoff sim signoff/aitstep.toml model --corner tt --samples 0
	tclsh scripts/plot.tcl model $(SHEET)/model_inl.png "Model and transistor INL, tt" \
		$(SIM).model/spec/model/tt/model_codes.csv
	cp $(SHEET)/model_inl.png doc/img/
	$(PYTHON_EXE) layout/render.py $(GDS) doc/img/string64.png
