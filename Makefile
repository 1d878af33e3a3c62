# Lyncor flash ADC

PYTHON ?= python3
KLAYOUT ?= klayout
MC ?= short
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

BUILD := build
LAYOUT_SOURCES := $(wildcard lyncor/layout/*.py)
NETLIST_SOURCES := lyncor/netlist/write.py $(wildcard lyncor/netlist/templates/*.j2)

GDS := $(BUILD)/gds/adc_slice.gds $(BUILD)/gds/adc_slice_boxed.gds
NETLISTS := $(BUILD)/netlist/adc_slice.spice $(BUILD)/netlist/adc_slice_boxed.spice
CONFIGS := flash_adc

.PHONY: all layouts netlists signoff test clean

all: layouts netlists signoff

layouts: $(GDS)
netlists: $(NETLISTS)

# layouts
$(BUILD)/gds/adc_slice.gds: $(LAYOUT_SOURCES) lyncor/design/adc_slice.toml
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r lyncor/layout/adc_slice.py -rd output=$@

$(BUILD)/gds/adc_slice_boxed.gds: $(LAYOUT_SOURCES) lyncor/design/adc_slice.toml
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r lyncor/layout/adc_slice.py -rd output=$@ -rd boxed=1

# netlists
$(BUILD)/netlist/adc_slice.spice: $(NETLIST_SOURCES) lyncor/design/adc_slice.toml
	$(PYTHON) -m lyncor.netlist.write adc_slice -o $@

$(BUILD)/netlist/adc_slice_boxed.spice: $(NETLIST_SOURCES) lyncor/design/adc_slice.toml
	$(PYTHON) -m lyncor.netlist.write adc_slice --name adc_slice_boxed -o $@

# sign-off, one configuration after the other
signoff: layouts netlists
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run signoff/$$config.toml -D mc=$(MC)"; \
	  /usr/bin/time -f "%e %U %S" -o $(BUILD)/$$config.time \
	    signoff run signoff/$$config.toml -D mc=$(MC) || status=1; \
	  tail -n 1 $(BUILD)/$$config.time | awk -v name=$$config \
	    '{ printf "%s: %.1f minutes wall, %.1f CPU-minutes\n", name, $$1 / 60, ($$2 + $$3) / 60 }'; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
