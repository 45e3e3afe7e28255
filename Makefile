# ricochet-shunt build and runs

PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
PYTHON ?= python3
CORNER ?= ss_cold
CONFIG := signoff/ricochet.toml
export TMPDIR ?= /tmp
SHELL := /bin/bash

RTL := rtl/ricochet_seq.sv
BUILD := build/rtl

GDS := build/gds/refcore.gds

.PHONY: all build rtl typ wake ref core model fullscale shortfall flow logic test datasheet clean

all: build

build: rtl $(GDS)

rtl: $(BUILD)/ricochet_seq.sp $(BUILD)/ricochet_seq_event.sp

# synthesise to kit cells
$(BUILD)/ricochet_seq.json: $(RTL) rtl/synth.ys
	@mkdir -p $(BUILD)
	cp $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(BUILD)/cells.lib
	yosys -q -l $(BUILD)/synth.log rtl/synth.ys

# expand the gate netlist to the kit's transistor netlists
$(BUILD)/ricochet_seq.sp: $(BUILD)/ricochet_seq.json ricochet/gatenet.py
	$(PYTHON) -m ricochet.gatenet $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@

# write the gate netlist as XSPICE event models with the kit's typical delays
$(BUILD)/ricochet_seq_event.sp: $(BUILD)/ricochet_seq.json ricochet/eventnet.py
	$(PYTHON) -m ricochet.eventnet $< $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

# draw the reference core
$(GDS): layout/refcore.py
	$(PYTHON) layout/refcore.py $@

typ: build
	signoff sim $(CONFIG) whole --corner tt

wake:
	signoff sim $(CONFIG) wake --corner $(CORNER)

ref:
	signoff sim $(CONFIG) tc --corner tt
	signoff sim $(CONFIG) dacstep --corner tt

logic:
	$(PYTHON) -m benches.logic

model: build
	signoff sim $(CONFIG) model --corner $(CORNER)

fullscale: build
	signoff sim records/fullscale.toml fullscale --corner ss_cold --out build/fullscale

shortfall: build
	signoff sim records/shortfall.toml shortfall --corner ss_cold --out build/shortfall

core: $(GDS)
	$(PYTHON) layout/picture.py $(GDS) doc/refcore_layout.png
	signoff run signoff/refcore.toml
	signoff sim $(CONFIG) wake dacstep tc

# run the sequencer through the stock OpenROAD flow
flow:
	PDK_ROOT=$(PDK_ROOT) flow/run build/flow
	$(PYTHON) -m ricochet.flow build/flow

test: build
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff run $$config"; \
	    TIMEFORMAT="cpu time of signoff run $$config: %U s user, %S s system, %R s wall"; \
	    time signoff run $$config || exit 1; \
	done

# write doc/datasheet.md and its plots from the runs that make test leaves
SIGNOFF_RUN ?= build/signoff/ricochet
REFCORE_RUN ?= build/signoff/refcore
DATASHEET_FLAGS ?=

datasheet:
	@for run in $(SIGNOFF_RUN) $(REFCORE_RUN); do \
	    [ -f $$run/report.json ] || { echo "datasheet: $$run/report.json is missing; run make test first"; exit 1; }; \
	done
	$(PYTHON) -m ricochet.datasheet --run $(SIGNOFF_RUN) --refcore $(REFCORE_RUN) $(DATASHEET_FLAGS)

clean:
	rm -rf build
