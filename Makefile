# Myschop build and test
KIT      ?= sky130
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
FLOW_HOME ?= /opt/orfs/flow
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK_ROOT FLOW_HOME

.PHONY: all kit rtl layout pex layout-png sim test unit signoff swings logic-bench logic-reset flow plots clean crossings modulator-runs model-plots sine-record sine-window

all: rtl

kit:
	@if [ "$(KIT)" != "sky130" ]; then \
	  echo "error: unknown kit '$(KIT)'; Myschop is designed on sky130 only" >&2; exit 2; fi
	@if [ ! -d "$(PDK_ROOT)/sky130A/libs.tech/combined" ]; then \
	  echo "error: sky130A not found under PDK_ROOT=$(PDK_ROOT)" >&2; exit 2; fi

LOGIC_RTL := rtl/myschop_logic.sv rtl/chop_timing.sv rtl/sinc3.sv rtl/mux_select.sv

rtl: kit build/rtl/chop_timing.vvp build/rtl/myschop_logic.vvp

build/rtl/chop_timing.vvp: rtl/chop_timing_cosim.sv rtl/chop_timing.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/myschop_logic.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s myschop_logic -o $@ $^

# ota1 with integrator1, ota2 with integrator2, the summer and the comparator; device
# cells from Magic's generators
layout: kit build/layout/integrator1.gds build/layout/integrator2.gds build/layout/comparator.gds

build/layout/integrator1.gds: layout/integrator1.py build/layout/devices/.done
	$(PYTHON) layout/integrator1.py --devices build/layout/devices --out $@

build/layout/integrator2.gds: layout/integrator2.py layout/integrator1.py build/layout/devices/.done
	$(PYTHON) layout/integrator2.py --devices build/layout/devices --out $@

build/layout/comparator.gds: layout/comparator.py layout/integrator1.py build/layout/devices/.done
	$(PYTHON) layout/comparator.py --devices build/layout/devices --out $@

build/layout/devices/.done: layout/devices.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	DEVICES=$(abspath $(@D)) magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > $(@D)/magic.log 2>&1
	@touch $@

# extracted netlists that the benches simulate
pex: build/layout/integrator1.pex.spice build/layout/integrator2.pex.spice \
  build/layout/summer.pex.spice build/layout/comparator.pex.spice

build/layout/integrator1.pex.spice: build/layout/integrator1.gds layout/extract.tcl layout/pex.py cells/ota1.spice cells/integrator1.spice
	@mkdir -p build/layout/pex
	GDS=$(abspath $<) OUT=$(abspath build/layout/pex) magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl > build/layout/pex/magic.log 2>&1
	$(PYTHON) layout/pex.py build/layout/pex/ota1.magic.spice --cell ota1 --schematic cells/ota1.spice --out build/layout/ota1.pex.spice
	$(PYTHON) layout/pex.py build/layout/pex/integrator1.magic.spice --cell integrator1 --schematic cells/integrator1.spice --out $@

build/layout/integrator2.pex.spice: build/layout/integrator2.gds layout/extract.tcl layout/pex.py cells/ota2.spice cells/integrator2.spice
	@mkdir -p build/layout/pex2
	GDS=$(abspath $<) OUT=$(abspath build/layout/pex2) CELLS="ota2 integrator2" magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl > build/layout/pex2/magic.log 2>&1
	$(PYTHON) layout/pex.py build/layout/pex2/ota2.magic.spice --cell ota2 --schematic cells/ota2.spice --out build/layout/ota2.pex.spice
	$(PYTHON) layout/pex.py build/layout/pex2/integrator2.magic.spice --cell integrator2 --schematic cells/integrator2.spice --out $@

build/layout/summer.pex.spice build/layout/comparator.pex.spice &: build/layout/comparator.gds layout/extract.tcl layout/pex.py cells/summer.spice cells/comparator.spice
	@mkdir -p build/layout/pex_comparator
	GDS=$(abspath $<) OUT=$(abspath build/layout/pex_comparator) CELLS="summer comparator" magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl > build/layout/pex_comparator/magic.log 2>&1
	$(PYTHON) layout/pex.py build/layout/pex_comparator/summer.magic.spice --cell summer --schematic cells/summer.spice --out build/layout/summer.pex.spice
	$(PYTHON) layout/pex.py build/layout/pex_comparator/comparator.magic.spice --cell comparator --schematic cells/comparator.spice --out build/layout/comparator.pex.spice

# picture of the layout for the documents
layout-png: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/integrator1.gds -rd out=doc/integrator1_layout.png
	klayout -zz -r layout/plot.py -rd gds=build/layout/integrator2.gds -rd out=doc/integrator2_layout.png
	klayout -zz -r layout/plot.py -rd gds=build/layout/comparator.gds -rd out=doc/comparator_layout.png

# whole modulator at the typical corner, 100 mV DC input
sim: rtl pex
	signoff sim signoff/myschop.toml modulator --corner tt

unit: kit
	$(PYTHON) -m pytest -q tests

# The drawn blocks' own configurations run beside the modulator's, each with its
# log in build/logs, printed whole as soon as that run ends.
MAIN_CONFIG := signoff/myschop.toml
BESIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: rtl layout pex
	@mkdir -p build/logs; pids=""; \
	for config in $(BESIDE_CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  ( signoff run $$config > $$log 2>&1; code=$$?; \
	    printf '== signoff run %s\n%s\n' "$$config" "$$(cat $$log)"; exit $$code ) & pids="$$pids $$!"; \
	done; \
	status=0; echo "== signoff run $(MAIN_CONFIG)"; signoff run $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; exit $$status

test: rtl layout pex unit signoff
	@echo "== signoff/pending"; cat signoff/pending

# ideal loop swings at -1 dBFS and over DC inputs
swings: kit
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/model_swing.vvp tb/model_swing_tb.sv rtl/myschop_model.sv rtl/chop_timing.sv
	vvp -n build/rtl/model_swing.vvp

clean:
	rm -rf build

# logic benches in Icarus; logic-bench prints one failures figure for its three benches
LOGIC_BENCHES := logic_tb sinc3_tb mux_select_tb

logic-bench: kit
	@mkdir -p build/rtl
	@iverilog -g2012 -o build/rtl/logic_tb.vvp tb/logic_tb.sv rtl/myschop_model.sv rtl/chop_timing.sv
	@iverilog -g2012 -o build/rtl/sinc3_tb.vvp tb/sinc3_tb.sv rtl/myschop_model.sv $(LOGIC_RTL)
	@iverilog -g2012 -o build/rtl/mux_select_tb.vvp tb/mux_select_tb.sv $(LOGIC_RTL)
	@for bench in $(LOGIC_BENCHES); do vvp -n build/rtl/$$bench.vvp; done | grep -v '\$$finish' | \
	  awk -v benches=$(words $(LOGIC_BENCHES)) \
	    '/^failures = [0-9]+$$/ { total += $$3; seen++; next } { print } \
	     END { if (seen != benches) { print "error: " seen " of " benches " benches finished" > "/dev/stderr"; exit 1 } \
	           print "failures = " total }'

logic-reset: kit
	@mkdir -p build/rtl
	@iverilog -g2012 -o build/rtl/logic_reset.vvp tb/logic_reset_tb.sv $(LOGIC_RTL)
	@vvp -n build/rtl/logic_reset.vvp | grep -v '\$$finish'

# logic through the OpenROAD flow into build/flow; signoff runs it as the bench logic_flow
flow: kit
	@flow/run.sh

# datasheet plot from the typical modulator run of the last signoff run (needs matplotlib)
plots:
	$(PYTHON) doc/plot_modulator.py build/signoff/myschop/spec/modulator/tt/modulator_dout.txt doc/modulator_tt.png

# recorded runs outside CI; each writes its table into doc/
JOBS ?= 4
crossings: rtl
	$(PYTHON) benches/recorded.py crossings --jobs $(JOBS) > build/crossings.md; \
	  status=$$?; cp build/crossings.md doc/crossings.md; exit $$status

modulator-runs: rtl
	$(PYTHON) benches/recorded.py modulator --jobs $(JOBS) > build/modulator_runs.md; \
	  status=$$?; cp build/modulator_runs.md doc/modulator_runs.md; exit $$status

# The transistor sine record (8192 decisions at tt, -1 dBFS, 187.5 Hz on bin 6; about
# 4.5 hours on one core) and the model on the same record, outside CI; the plot needs
# matplotlib
RECORD_AT := --at vin_mv=0 --at sine_mv=178.2502 --at sine_period=1365.3333333333333 --at window=8033
sine-record: rtl pex
	signoff sim records/records.toml sine_record --corner tt -j 1 --out build/recorded/sine $(RECORD_AT)
	signoff sim records/records.toml model_record --corner tt -j 1 --out build/recorded/sine_model
	$(PYTHON) doc/plot_record.py build/recorded/sine/spec/sine_record/*/bits.txt \
	  build/recorded/sine_model/spec/model_record/tt/model_quiet/dout.txt 8192 6 doc/sine_record.png

# one 700-decision window of the sine record, K = 0 to 11, at CORNER (default tt)
K ?= 2
CORNER ?= tt
WINDOW_AT = --at vin_mv=0 --at sine_mv=178.2502 --at sine_period=1365.3333333333333 --at window=542 \
  --at sine_phase=$(shell python3 -c "print(-90 + 184.5703125*$(K))")
sine-window: rtl pex
	signoff sim records/records.toml sine_window --corner $(CORNER) -j 1 --out build/recorded/window_$(CORNER)_$(K) $(WINDOW_AT)

# datasheet plots of the model from the last whole signoff run (needs matplotlib)
PLOT_CORNER ?= ff_hot_temp_105
model-plots:
	$(PYTHON) doc/plot_model.py build/signoff/myschop $(PLOT_CORNER) doc
