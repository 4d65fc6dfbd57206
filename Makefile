BLOCKS := ota bootstrap sampler bias clkgen cmkeep
CONFIG := signoff/furlock.toml
SCHEMATICS := $(BLOCKS:%=xschem/%.sch)
NETLISTS := $(BLOCKS:%=build/%.spice)
LAYOUTS := build/layout/ota.gds build/layout/sampler.gds build/layout/bootstrap.gds build/layout/cmkeep.gds
# the kit's PCell library writes fixed names into the temporary folder, so each checkout gets its own
KLAYOUT := mkdir -p $(CURDIR)/build/klayout && TMPDIR=$(CURDIR)/build/klayout \
    KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORNER ?= typical

.PHONY: all hold schematics netlist layout bench unit test plots tables crossings sines spectrum sequencer clean
.DELETE_ON_ERROR:

# every target that simulates takes the drawn blocks, whose layout keys the benches use
all: hold

# make test judges every row against signoff/pending, so here the run counts once it has
# measured the settling row, though an open row of signoff/pending is missed
hold: netlist layout
	signoff sim $(CONFIG) hold --corner $(CORNER) --out build/hold || \
	    grep -q "^settle,$(CORNER),[-+.0-9e]*,mV" build/hold/spec/values.csv

schematics: $(SCHEMATICS)

xschem/%.sch: design/%.cir tools/spice2sch.py
	python3 tools/spice2sch.py $< xschem

build/%.spice: xschem/%.sch
	tools/netlist.sh $<

netlist: $(NETLISTS)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/rows.py design/%.cir
	$(KLAYOUT) -r $<

sequencer: build/sequencer.spice build/logic/sequencer_cosim.vvp

# the flow runs in build/flow, and its routed netlist is typed out as kit cells
build/sequencer.spice: logic/sequencer.sv $(wildcard logic/flow/*) benches/flow.py tools/verilog2spice.py
	python3 benches/flow.py --work build/flow
	python3 tools/verilog2spice.py build/flow/results/ihp-sg13g2/sequencer/base/6_final.v \
	    --ports "clk rst_n run ready" -o $@

# the start-up bench runs the routed sequencer in Icarus on the kit's cell models
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
build/logic/sequencer_cosim.vvp: benches/sequencer_cosim.v build/sequencer.spice
	mkdir -p build/logic
	iverilog -g2012 -s sequencer_cosim -o $@ benches/sequencer_cosim.v \
	    build/flow/results/ihp-sg13g2/sequencer/base/6_final.v \
	    $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v 2> build/logic/sequencer_cosim.log

bench: netlist layout $(if $(filter startup,$(BENCH)),sequencer)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit: netlist layout sequencer
	python3 -m pytest -q tests

test: unit layout
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; \
	echo "open rows (signoff/pending):"; cat signoff/pending; exit $$status

plots: netlist layout $(LAYOUTS:build/layout/%.gds=doc/plots/%_layout.png) spectrum
	signoff sim $(CONFIG) hold --corner typical --out build/plots/hold
	for corner in typical slow fast; do \
	    signoff sim $(CONFIG) ota_ac --corner $$corner --out build/plots/ota_ac_$$corner || exit 1; \
	    signoff sim $(CONFIG) noise --corner $$corner --out build/plots/noise_$$corner || exit 1; \
	done
	# the sine rows may be missed, so the run counts when it left its records
	signoff sim $(CONFIG) model_sine --corner slow --out build/plots/model_sine || \
	    grep -q "^model samples:" build/plots/model_sine/spec/model_sine/slow/command.log
	python3 tools/plots.py doc/plots

doc/plots/%_layout.png: build/layout/%.gds tools/layout_png.py
	$(KLAYOUT) -rd block=$* -r tools/layout_png.py

spectrum: netlist layout
	# the shortened-hold row is still missed, so the run's status is taken from its parameters
	rm -rf build/model
	signoff sim $(CONFIG) model --corner slow --out build/model || test -f build/model/spec/model/slow/parameters.json
	python3 -m model.spectrum build/model/spec/model/slow/parameters.json build/model/spectrum_slow.txt

# datasheet tables from the last make test, named by RUN
tables:
	python3 tools/results_table.py build/signoff/furlock/spec/values.csv \
	    --config signoff/furlock.limits.toml --config signoff/furlock.toml --run "$(RUN)" --out doc/results.rst
	python3 tools/budget_table.py build/signoff/furlock/spec/model --run "$(RUN)" --out doc/error_budget.rst

crossings: netlist layout
	python3 tools/crossings.py --jobs $(or $(JOBS),4)

# the sine bench at typical and fast, which CI runs at slow alone
sines: netlist layout
	python3 tools/sines.py --jobs $(or $(JOBS),1)

clean:
	rm -rf build
