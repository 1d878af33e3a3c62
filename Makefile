# Lyncor flash ADC

PYTHON ?= python3
KLAYOUT ?= klayout
MC ?= short
VIEW ?= c
# The rc and release runs keep trtol = 1 (doc/adc_top.md, Stops of the conversion benches).
ifneq ($(VIEW)$(MC),cshort)
TRTOL ?= 1
endif
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

BUILD := build
LAYOUT_SOURCES := $(wildcard lyncor/layout/*.py)
NETLIST_SOURCES := lyncor/netlist/write.py $(wildcard lyncor/netlist/templates/*.j2)

TAP_CAPS := tap_cap tap_cap_1 tap_cap_2
RINGS := ring_pplus ring_nwell ring_double
ROUTERS := router_4 router_16 router_64
GATES := gate_inv gate_nand2 gate_nor2 gate_nor4 gate_xor2 gate_maj3 gate_outbuf
CELLS := adc_slice adc_slice_boxed ladder $(TAP_CAPS) vin_reservoir $(RINGS) substrate_test substrate_test_c \
  $(GATES) gate_row backend clock_buffer flash_adc flash_adc_rc $(ROUTERS)
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONFIGS := flash_adc primitives

.PHONY: all layouts netlists signoff test clean floorplan

all: layouts netlists signoff

layouts: $(GDS)
netlists: $(NETLISTS)

# The kit's PCell library writes scratch files of fixed names in TMPDIR
# when it loads, so each KLayout run gets a folder of its own.
define klayout
	@mkdir -p $(@D) $(BUILD)/tmp/$(@F)
	TMPDIR=$(abspath $(BUILD)/tmp/$(@F)) $(KLAYOUT) -zz -r $(1) -rd output=$@ $(2)
endef

# comparator slice
$(BUILD)/gds/adc_slice.gds: $(LAYOUT_SOURCES) lyncor/design/adc_slice.toml
	$(call klayout,lyncor/layout/adc_slice.py)

$(BUILD)/gds/adc_slice_boxed.gds: $(LAYOUT_SOURCES) lyncor/design/adc_slice.toml
	$(call klayout,lyncor/layout/adc_slice.py,-rd boxed=1)

$(BUILD)/netlist/adc_slice.spice: $(NETLIST_SOURCES) lyncor/design/adc_slice.toml
	$(PYTHON) -m lyncor.netlist.write adc_slice -o $@

$(BUILD)/netlist/adc_slice_boxed.spice: $(NETLIST_SOURCES) lyncor/design/adc_slice.toml
	$(PYTHON) -m lyncor.netlist.write adc_slice --name adc_slice_boxed -o $@

# ladder, tap capacitors and VIN reservoir
$(BUILD)/gds/ladder.gds: $(LAYOUT_SOURCES) lyncor/design/ladder.toml
	$(call klayout,lyncor/layout/ladder.py)

$(BUILD)/netlist/ladder.spice: $(NETLIST_SOURCES) lyncor/design/ladder.toml
	$(PYTHON) -m lyncor.netlist.write ladder -o $@

$(TAP_CAPS:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: $(LAYOUT_SOURCES) lyncor/design/tap_cap.toml
	$(call klayout,lyncor/layout/tap_cap.py,-rd cell=$*)

$(TAP_CAPS:%=$(BUILD)/netlist/%.spice): $(BUILD)/netlist/%.spice: $(NETLIST_SOURCES) lyncor/design/tap_cap.toml
	$(PYTHON) -m lyncor.netlist.write tap_cap --name $* -o $@

$(BUILD)/gds/vin_reservoir.gds: $(LAYOUT_SOURCES) lyncor/design/vin_reservoir.toml
	$(call klayout,lyncor/layout/vin_reservoir.py)

$(BUILD)/netlist/vin_reservoir.spice: $(NETLIST_SOURCES) lyncor/design/vin_reservoir.toml
	$(PYTHON) -m lyncor.netlist.write vin_reservoir -o $@

# guard rings and the substrate test cell
$(RINGS:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: $(LAYOUT_SOURCES) lyncor/design/rings.toml
	$(call klayout,lyncor/layout/rings.py,-rd cell=$*)

$(RINGS:%=$(BUILD)/netlist/%.spice): $(BUILD)/netlist/%.spice: $(NETLIST_SOURCES) lyncor/design/rings.toml
	$(PYTHON) -m lyncor.netlist.write $* --sizes lyncor/design/rings.toml -o $@

$(BUILD)/gds/substrate_test.gds: $(LAYOUT_SOURCES) lyncor/design/rings.toml lyncor/design/substrate_test.toml
	$(call klayout,lyncor/layout/substrate_test.py)

$(BUILD)/gds/substrate_test_c.gds: $(LAYOUT_SOURCES) lyncor/design/rings.toml lyncor/design/substrate_test.toml
	$(call klayout,lyncor/layout/substrate_test.py,-rd cell=substrate_test_c)

$(BUILD)/netlist/substrate_test.spice: $(NETLIST_SOURCES) lyncor/design/substrate_test.toml
	$(PYTHON) -m lyncor.netlist.write substrate_test -o $@

$(BUILD)/netlist/substrate_test_c.spice: $(NETLIST_SOURCES) lyncor/design/substrate_test.toml
	$(PYTHON) -m lyncor.netlist.write substrate_test --name substrate_test_c -o $@

# gate cells, back end and clock buffer
$(GATES:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/gate_row.gds: $(BUILD)/gds/%.gds: $(LAYOUT_SOURCES) lyncor/design/gates.toml
	$(call klayout,lyncor/layout/gates.py,-rd cell=$*)

$(GATES:%=$(BUILD)/netlist/%.spice) $(BUILD)/netlist/gate_row.spice $(BUILD)/netlist/backend.spice: $(BUILD)/netlist/%.spice: $(NETLIST_SOURCES) lyncor/design/gates.toml
	$(PYTHON) -m lyncor.netlist.write $* --sizes lyncor/design/gates.toml -o $@

$(BUILD)/gds/backend.gds: $(LAYOUT_SOURCES) lyncor/design/gates.toml
	$(call klayout,lyncor/layout/backend.py)

$(BUILD)/gds/clock_buffer.gds: $(LAYOUT_SOURCES) lyncor/design/clock_buffer.toml
	$(call klayout,lyncor/layout/clock_buffer.py)

$(BUILD)/netlist/clock_buffer.spice: $(NETLIST_SOURCES) lyncor/design/clock_buffer.toml
	$(PYTHON) -m lyncor.netlist.write clock_buffer -o $@

# router test cells
$(ROUTERS:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: $(LAYOUT_SOURCES) lyncor/design/router_cells.toml
	$(call klayout,lyncor/layout/router_cells.py,-rd cell=$*)

$(ROUTERS:%=$(BUILD)/netlist/%.spice): $(BUILD)/netlist/%.spice: $(NETLIST_SOURCES) lyncor/design/router_cells.toml
	$(PYTHON) -m lyncor.netlist.write router_cells --name $* -o $@

# ADC top, drawn from the cells above
TOP_PARTS := vin_reservoir ladder $(TAP_CAPS) adc_slice clock_buffer backend

$(BUILD)/gds/flash_adc.gds: $(LAYOUT_SOURCES) lyncor/design/rings.toml $(TOP_PARTS:%=$(BUILD)/gds/%.gds)
	$(call klayout,lyncor/layout/flash_adc.py)

$(BUILD)/netlist/flash_adc.spice: $(NETLIST_SOURCES)
	$(PYTHON) -m lyncor.netlist.write flash_adc -o $@

# the same layout and schematic under another name, extracted with "rc"
$(BUILD)/gds/flash_adc_rc.gds: $(LAYOUT_SOURCES) lyncor/design/rings.toml $(TOP_PARTS:%=$(BUILD)/gds/%.gds)
	$(call klayout,lyncor/layout/flash_adc.py,-rd cell=flash_adc_rc)

$(BUILD)/netlist/flash_adc_rc.spice: $(NETLIST_SOURCES)
	$(PYTHON) -m lyncor.netlist.write flash_adc --name flash_adc_rc -o $@

# sign-off, one configuration after the other
# Only flash_adc has the Monte Carlo switch mc, the top's view and trtol in
# its [vars]: make MC=full VIEW=rc gives a release's runs, at trtol = 1.
signoff: layouts netlists
	@status=0; for config in $(CONFIGS); do \
	  defines=""; grep -q '^mc = ' signoff/$$config.toml && defines="-D mc=$(MC)"; \
	  grep -q '^view = ' signoff/$$config.toml && defines="$$defines -D view=$(VIEW)"; \
	  grep -q '^trtol = ' signoff/$$config.toml && [ -n "$(TRTOL)" ] && defines="$$defines -D trtol=$(TRTOL)"; \
	  echo "signoff run signoff/$$config.toml $$defines"; \
	  /usr/bin/time -f "%e %U %S" -o $(BUILD)/$$config.time \
	    signoff run signoff/$$config.toml $$defines || status=1; \
	  tail -n 1 $(BUILD)/$$config.time | awk -v name=$$config \
	    '{ printf "%s: %.1f minutes wall, %.1f CPU-minutes\n", name, $$1 / 60, ($$2 + $$3) / 60 }'; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

# floorplan picture of the top for doc/
floorplan: $(BUILD)/gds/flash_adc.gds
	@mkdir -p $(BUILD)/tmp/floorplan
	TMPDIR=$(abspath $(BUILD)/tmp/floorplan) $(KLAYOUT) -zz -r lyncor/layout/floorplan.py \
	  -rd gds=$< -rd cell=flash_adc -rd output=doc/flash_adc_floorplan.png -rd width=1000
