CORNER ?= tt
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: check test signoff trim phase-offset plots blocks dvcc-block dvcc-loop ota-block bias-block buffer-block crossings offset-300 seeds-120 mismatch population startup-table clean

# the model and population tests simulate the model, so it is built first
check: model test layout signoff

test:
	$(PYTHON) -m pytest -q tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: model
model: build/model/dvcccta.osdi

build/model/dvcccta.osdi: model/dvcccta.va
	mkdir -p build/model
	openvaf model/dvcccta.va -o $@

.PHONY: layout layout-plot datasheet-plots datasheet
layout:
	mkdir -p build/layout
	rm -f build/layout/dvcccta.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dvcccta.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/dvcccta.gds || { tail -20 build/layout/magic.log; exit 1; }

# the targets that simulate the drawn core draw it first when it is missing or older than its script
GDS := build/layout/dvcccta.gds
$(GDS): layout/dvcccta.tcl
	$(MAKE) layout

# the picture is a tracked file, so only this target writes it
layout-plot: layout
	klayout -zz -r layout/plot.py

# the configurations run side by side, each into its own log, printed when all are done
signoff:
	@mkdir -p build
	@pids=""; for config in $(SIGNED); do \
		signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNED); do cat build/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

trim: $(GDS)
	signoff sim signoff/tolquad.toml trim --corner $(CORNER)

phase-offset: $(GDS)
	$(PYTHON) -m tolquad.tester.offset

blocks: dvcc-block dvcc-loop ota-block bias-block buffer-block

dvcc-block:
	signoff sim bench/blocks/dvcc.toml dvcc_block --corner $(CORNER)

dvcc-loop:
	signoff sim bench/blocks/dvcc_loop.toml dvcc_loop --corner $(CORNER)

ota-block:
	signoff sim bench/blocks/ota.toml ota_block --corner $(CORNER)

bias-block:
	signoff sim bench/blocks/bias.toml bias_block --corner $(CORNER)

buffer-block:
	signoff sim bench/blocks/buffer.toml buffer_block --corner $(CORNER)

# each block bench at the four supply and temperature crossings of every corner, outside CI
crossings:
	mkdir -p build
	rm -rf build/crossings
	signoff sim bench/blocks/crossings.toml dvcc_block dvcc_loop ota_block bias_block buffer_block \
		--corner tt,ss_cold,ff_hot,ss_passives_low,ff_passives_high \
		--at temp=-20,85 --at vdd=1.62,1.98 --out build/crossings > build/crossings.log
	$(PYTHON) -m tolquad.docs.crossings build/crossings.log doc/crossings.rst "commit $$(git rev-parse --short HEAD)"

offset-300: $(GDS)
	mkdir -p build
	rm -rf build/offset-300
	signoff sim signoff/tolquad.toml dc --corner tt --samples 300 --out build/offset-300 | tee build/offset-300.log

# q and offset with 120 seeds each, at the corner where the whole run leaves each least margin
Q_CORNER ?= ss_cold
OFFSET_CORNER ?= ff_hot

seeds-120: $(GDS)
	mkdir -p build
	rm -rf build/seeds-120
	signoff sim signoff/tolquad.toml ac --corner $(Q_CORNER) --samples 120 -j 2 --out build/seeds-120/ac \
		> build/seeds-120-ac.log || { cat build/seeds-120-ac.log; exit 1; }
	signoff sim signoff/tolquad.toml dc --corner $(OFFSET_CORNER) --samples 120 -j 2 --out build/seeds-120/dc \
		> build/seeds-120-dc.log || { cat build/seeds-120-dc.log; exit 1; }
	cat build/seeds-120-ac.log build/seeds-120-dc.log

# start-up at both ends of each trim and both input conditions, outside CI
STARTUP_CORNERS := tt,ss_cold,ff_hot

startup-table: $(GDS)
	mkdir -p build
	rm -rf build/startup-table
	signoff sim bench/startup.toml startup_table --corner $(STARTUP_CORNERS) -j 2 --out build/startup-table \
		> build/startup-table.log || { cat build/startup-table.log; exit 1; }
	cat build/startup-table.log
	$(PYTHON) -m tolquad.docs.startup build/startup-table.log doc/startup.rst \
		--command "make startup-table" --folder build/startup-table --commit "$$(git describe --always --dirty)"

# each device's share of q, f0 and offset sigma, on the schematic, outside CI
mismatch:
	$(PYTHON) -m tolquad.docs.mismatch --corner $(CORNER) --source "schematic, commit $$(git rev-parse --short HEAD)"

# the production trim on model parts drawn from the block benches under mismatch, outside CI
POPULATION_CORNERS := tt ss_cold ff_hot

population: model layout
	rm -rf build/population
	mkdir -p build/population
	for corner in $(POPULATION_CORNERS); do \
		signoff sim bench/population.toml model_blocks --corner $$corner --samples 30 -j 2 \
			--out build/population/$$corner/mismatch > build/population/$$corner-mismatch.log \
			|| { cat build/population/$$corner-mismatch.log; exit 1; }; \
		cat build/population/$$corner-mismatch.log; \
	done
	signoff sim bench/population.toml population_nominal --corner $$(echo $(POPULATION_CORNERS) | tr ' ' ,) -j 2 \
		--out build/population/nominal > build/population/nominal.log || { cat build/population/nominal.log; exit 1; }
	cat build/population/nominal.log
	$(PYTHON) -m tolquad.model.population run $(POPULATION_CORNERS)
	$(PYTHON) -m tolquad.docs.population

clean:
	rm -rf build

plots: $(GDS)
	$(PYTHON) -m tolquad.docs.plots

# each plot from its own simulation at tt, outside CI
datasheet-plots: layout
	$(PYTHON) -m tolquad.docs.datasheet_plots

# tables from the last whole run, which RUN describes; DATASHEET_OPTIONS passes --core-run,
# --signoff-dir or --no-population
datasheet:
	@test -n "$(RUN)" || { echo 'usage: make datasheet RUN="the run, in words" [DATASHEET_OPTIONS=...]'; exit 1; }
	$(PYTHON) -m tolquad.docs.datasheet --run "$(RUN)" $(DATASHEET_OPTIONS)
