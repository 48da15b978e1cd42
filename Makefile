# Aitstep DAC

CORNER ?= tt
BUILD := build
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all codes test check signoff pending crossings clean

all: check

# sweep all 64 codes on transistors at one corner
codes:
	tclsh scripts/run_deck.tcl bench/transfer.sp $(CORNER) $(BUILD)/codes/$(CORNER)
	tclsh scripts/transfer.tcl $(BUILD)/codes/$(CORNER)
	tclsh scripts/plot_codes.tcl $(BUILD)/codes/$(CORNER)/codes.csv \
		$(BUILD)/codes/$(CORNER)/inl_dnl.png "Aitstep transfer, schematic, $(CORNER)"
	@echo "table: $(BUILD)/codes/$(CORNER)/codes.csv"
	@echo "plot: $(BUILD)/codes/$(CORNER)/inl_dnl.png"

# measurement script tests
test:
	tclsh tests/all.tcl

# every sign-off configuration, then the open items
signoff:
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
