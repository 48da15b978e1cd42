# Aitstep DAC

CORNER ?= tt
BENCH ?= step
BUILD := build
PYTHON_EXE ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIM := $(BUILD)/signoff/aitstep.sim

.PHONY: all codes bench test check signoff pending crossings offset300 layout images clean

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

# the committed pictures: the drawn string and the INL and DNL at tt
images: layout
	$(PYTHON_EXE) layout/render.py $(GDS) doc/img/string64.png
	$(MAKE) codes CORNER=tt
	cp $(BUILD)/codes/tt/inl_dnl.png doc/img/inl_dnl_tt.png

# sweep all 64 codes on transistors with the extracted string at one corner
codes: layout
	signoff sim signoff/aitstep.toml transfer --corner $(CORNER) --samples 0
	mkdir -p $(BUILD)/codes/$(CORNER)
	cp $(SIM).transfer/spec/transfer/$(CORNER)/codes.csv $(BUILD)/codes/$(CORNER)/
	tclsh scripts/plot_codes.tcl $(BUILD)/codes/$(CORNER)/codes.csv \
		$(BUILD)/codes/$(CORNER)/inl_dnl.png "Aitstep transfer, extracted string, $(CORNER)"
	@echo "table: $(BUILD)/codes/$(CORNER)/codes.csv"
	@echo "plot: $(BUILD)/codes/$(CORNER)/inl_dnl.png"

# one bench at one corner with its post script, for example BENCH=step CORNER=ss_hot
bench: layout
	signoff sim signoff/aitstep.toml $(BENCH) --corner $(CORNER) --samples 0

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
