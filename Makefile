# botdelta: the commands a designer needs. Every figure is made by `signoff`, the project's sign-off
# tool (on this machine's PATH); only its last line SIGNOFF PASS is signed off.
#   make install   what the project needs on a fresh machine (Debian packages; the tools it checks for)
#   make run       the main job: the modulator at typical in both modes, xin = -0.5 and +0.5
#   make layout    bd_int1's layout from layout/bd_int1.tcl into build/layout (Magic)
#   make test      the layout, the short tests of the model and of the benches' measurements
#                  (tests/), then every configuration in signoff/ through `signoff run`, whole,
#                  then the pending list
#   make unit      the short tests alone
#   make plots     docs/bd_int1_layout.png from the built layout
#   make records   the model's long records (61 levels, 2^18 points) at tt and fs_hot, both modes,
#                  into build/records; their results are in docs/records.md
#   make crossings the model at the two hot 1.7 V crossings (fs and ff at 1.7 V, 85 C), both modes,
#                  into build/crossings; their results are in docs/design-notes.md, Crossings
#   make flow      bd_sinc3 through the stock OpenROAD flow into build/flow, then its four figures
#   make sim BENCH=name [CORNER=tt]   one bench at one corner while designing

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
JOBS    ?= $(shell nproc)

.PHONY: install run layout unit records crossings flow test sim plots datasheet pending clean

install:
	@bash tools/install.sh

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build && rm -f build/layout/bd_int1.gds
	$(MAGIC) layout/bd_int1.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s build/layout/bd_int1.gds

plots: layout
	$${PYTHON_EXE:-python3} layout/plot_bd_int1.py

# the README's and the datasheet's tables and the datasheet's curves, from a whole run of `make test`
RUN ?= build/signoff/botdelta
datasheet:
	@test -n "$(COMMIT)" || { echo "make datasheet COMMIT=<the commit the run was made at> [RUN=folder]"; exit 1; }
	python3 tools/results_table.py $(COMMIT) $(RUN)
	python3 tools/datasheet_plots.py $(RUN)

flow:
	$${PYTHON_EXE:-python3} flow/run.py build/flow

run: layout
	signoff sim signoff/botdelta.toml mod --corner tt -j $(JOBS) --out build/signoff/run_mod

unit:
	python3 -m unittest discover -s tests -t . -v
	@echo "=== tests/misses.txt: cases that fail as listed misses"; grep -v '^#' tests/misses.txt || true

test: layout
	@status=0; $(MAKE) --no-print-directory unit || status=1; for c in $(CONFIGS); do echo "=== signoff run $$c"; signoff run $$c -j $(JOBS) || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

RECORD_CORNERS ?= tt fs_hot

records: layout
	@for c in $(RECORD_CORNERS); do for m in 0 1; do \
	  MODEL_RECORD=long signoff sim signoff/botdelta.toml model --corner $$c --at mode=$$m -j 1 \
	    --out build/records/$${c}_mode_$$m || exit 1; done; done

# fs_hot and ff_hot at 1.7 V: the corner's process and 85 C with the supply of the cold corners;
# every run is made, and a failed one fails the target at the end
CROSSING_CORNERS ?= fs_hot ff_hot

crossings: layout
	@status=0; for c in $(CROSSING_CORNERS); do \
	  signoff sim signoff/botdelta.toml model --corner $$c --at vdd=1.7 --at mode=0,1 -j 1 \
	    --out build/crossings/$${c}_vdd_1.7 || status=1; done; exit $$status

sim: layout
	signoff sim signoff/botdelta.toml $(BENCH) --corner $(CORNER) -j $(JOBS) --out build/signoff/sim_$(BENCH)

pending:
	@echo "=== signoff/pending: what is not met or not built yet"; cat signoff/pending

clean:
	rm -rf build
