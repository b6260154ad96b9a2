# erdkeep: make targets. Every simulation goes through `signoff` (the project's sign-off command);
# only its last line SIGNOFF PASS is signed off.
CONFIG  := signoff/erdkeep.toml
BENCH   ?= function
CORNER  ?= tt
PYTHON  ?= python3
SIGNOFF ?= signoff
# the layout script needs the klayout module (the environment's PYTHON_EXE has it)
PYTHON_EXE ?= python3

# benches and corners that exist, read from the configuration and the locked limits
BENCHES := $(shell $(PYTHON) tools/names.py benches $(CONFIG))
CORNERS := $(shell $(PYTHON) tools/names.py corners $(CONFIG))

.PHONY: all function bench sim sweep benches array wires layout layout-plots standby-temp signoff test pytest pending clean

all: test

## the main job: the function bench (checkerboard and inverse, 512 bits) at the typical corner
function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

## one bench at one corner: make bench BENCH=read_access CORNER=ss
bench sim:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; there are: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; there are: $(CORNERS)" >&2; exit 2;; esac
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

## the sizing technique: cell-level sweep of the bitcell's W and L, then read SNM and write margin
## under mismatch on the best few -> docs/sweep.md, docs/plots/cell_sweep.png
sweep:
	$(PYTHON) tools/cell_sweep.py benches/cell_sweep.sp
	$(PYTHON) tools/sweep_table.py --config $(CONFIG)

## generated sources (each says so in its first lines)
benches:
	$(PYTHON) tools/gen_benches.py
array:
	$(PYTHON) tools/gen_array.py cells/array.spice
wires:
	$(PYTHON) tools/gen_wires.py cells/wires.spice

## the drawn blocks: build/gds/bitcell.gds and build/gds/array.gds (never committed)
layout:
	$(PYTHON_EXE) layout/erdkeep_layout.py build/gds

## the layout pictures of the datasheet: docs/plots/bitcell_layout.png, array_layout.png
layout-plots: layout
	$(PYTHON_EXE) tools/plot_layout.py build/gds docs/plots

## the standby model against the transistors over temperature at ff 1.98 V (outside CI: five
## model runs, one macro at a time) -> docs/plots/standby_temp.png
standby-temp: layout
	$(PYTHON) tools/plot_standby.py

## the whole sign-off: every configuration in signoff/ side by side, each into its own log
## (build/logs/NAME.log), the logs printed one after another when all have ended; one failing
## configuration fails the target. Cores: six for erdkeep, one each for the drawn blocks' own
## configurations. A macro run on the extracted array holds ~2.4 GB, so six at once stay within
## the machine's 23 GB; eight beside other runs were killed for memory.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGS    := build/logs
CORES_erdkeep := 6
signoff: layout
	@mkdir -p $(LOGS); jobs=""; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); j=$$(case $$n in erdkeep) echo $(CORES_erdkeep);; *) echo 1;; esac); \
	  echo "== signoff run -j $$j $$c: started, log $(LOGS)/$$n.log"; \
	  ( s=$$(date +%s); $(SIGNOFF) run -j $$j $$c; r=$$?; echo "== $$c: exit $$r, $$(( $$(date +%s) - s )) s"; exit $$r ) \
	    > $(LOGS)/$$n.log 2>&1 & jobs="$$jobs $$!:$$n"; \
	done; \
	failed=""; for j in $$jobs; do wait $${j%%:*} || failed="$$failed $${j#*:}"; done; \
	for j in $$jobs; do echo; echo "==== $(LOGS)/$${j#*:}.log"; cat $(LOGS)/$${j#*:}.log; done; \
	echo; if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi; echo "== every configuration ended without failure"

## product code tests (measurements and tools the project writes)
pytest:
	$(PYTHON) -m pytest -q tests

## everything CI runs: the tests, then the whole sign-off
test: pytest signoff

pending:
	@cat signoff/pending

clean:
	rm -rf build
