# botdelta: the commands a designer needs. Every figure is made by `signoff`, the project's sign-off
# tool (on this machine's PATH); only its last line SIGNOFF PASS is signed off.
#   make install   what the project needs on a fresh machine (Debian packages; the tools it checks for)
#   make run       the main job: the modulator at typical in both modes, xin = -0.5 and +0.5
#   make test      every configuration in signoff/ through `signoff run`, whole, then the pending list
#   make sim BENCH=name [CORNER=tt]   one bench at one corner while designing

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
JOBS    ?= $(shell nproc)

.PHONY: install run test sim pending clean

install:
	@bash tools/install.sh

run:
	signoff sim signoff/botdelta.toml mod --corner tt -j $(JOBS) --out build/signoff/run_mod

test:
	@status=0; for c in $(CONFIGS); do echo "=== signoff run $$c"; signoff run $$c -j $(JOBS) || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

sim:
	signoff sim signoff/botdelta.toml $(BENCH) --corner $(CORNER) -j $(JOBS) --out build/signoff/sim_$(BENCH)

pending:
	@echo "=== signoff/pending: what is not met or not built yet"; cat signoff/pending

clean:
	rm -rf build
