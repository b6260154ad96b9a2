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

.PHONY: all function bench sim sweep vret-grid hold-plot benches pin-benches pins curve-plots header-plot array wires layout layout-plots flow flow-plot standby-temp standby-supply signoff test pytest pending clean

all: test

## the main job: the function bench (checkerboard and inverse, 512 bits) at the typical corner; the
## benches simulate the drawn blocks' extraction, so the drawing is made first
function: layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt

## one bench at one corner: make bench BENCH=read_access CORNER=ss
bench sim: layout
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; there are: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; there are: $(CORNERS)" >&2; exit 2;; esac
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

## the sizing technique: cell-level sweep of the bitcell's W and L, then read SNM and write margin
## under mismatch on the best few -> docs/sweep.md, docs/plots/cell_sweep.png
sweep:
	$(PYTHON) tools/cell_sweep.py benches/cell_sweep.sp
	$(PYTHON) tools/sweep_table.py --config $(CONFIG)

## the retention supply V_ret and the data-retention voltages: hold SNM of the extracted bitcell,
## 50 mismatch samples at each corner's process at -40 and 85 C, 0.10 to 0.70 V in 50 mV steps
## (one signoff sim on three cores, build/vret) -> docs/vret.md
vret-grid: layout
	$(PYTHON) tools/vret_grid.py --run build/vret docs/vret.md

## the hold butterfly at V_ret at the corner and temperature of the least margin in docs/vret.md
## (kit sf, -40 C), nominal cell, extracted -> docs/plots/hold_butterfly_vret.png
VRET       := 0.55
VRET_WORST := sf_hot
VRET_TEMP  := -40
hold-plot: layout
	$(SIGNOFF) sim -j 1 signoff/bitcell.toml hold_snm --corner $(VRET_WORST) --samples 0 --at vdd=$(VRET) --at temp=$(VRET_TEMP) --out build/hold_plot
	$(PYTHON) tools/plot_curves.py --hold build/hold_plot/spec/hold_snm/$(VRET_WORST)_temp_$(VRET_TEMP).0_vdd_$(VRET) \
	  docs/plots/hold_butterfly_vret.png "kit sf, $(VRET_TEMP) C, V_ret $(VRET) V"

## generated sources (each says so in its first lines)
benches:
	$(PYTHON) tools/gen_benches.py
array:
	$(PYTHON) tools/gen_array.py cells/array.spice
wires:
	$(PYTHON) tools/gen_wires.py cells/wires.spice

## the pin-timing benches (setup and hold of ce, we, a and d; for the datasheet, outside CI)
pin-benches:
	$(PYTHON) tools/gen_pins.py

## run them at slow and fast: each bench and corner into its own copy of the sources under
## build/pins/ (a signoff run empties its own run folder), four at a time
PIN_RUNS := $(foreach c,ss ff,$(foreach g,a d we ce,$(g)_$(c)))
pins: layout
	@mkdir -p build/pins; for r in $(PIN_RUNS); do \
	  mkdir -p build/pins/$$r && rsync -a --exclude .git --exclude build ./ build/pins/$$r/ && \
	  mkdir -p build/pins/$$r/build && cp -r build/gds build/pins/$$r/build/; done; \
	printf '%s\n' $(PIN_RUNS) | xargs -P 4 -n 1 sh -c 'cd build/pins/$$0 && g=$${0%_*}; c=$${0##*_}; \
	  $(SIGNOFF) sim $(CONFIG) pins_$$g --corner $$c > ../$$0.log 2>&1; echo "== $$0: exit $$?"'

## the datasheet's curves: docs/plots/butterfly_sf_hot.png (from a read_snm run at sf_hot) and
## docs/plots/read_access.png (the crossings' figures typed into the script)
curve-plots: layout
	$(SIGNOFF) sim $(CONFIG) read_snm --corner sf_hot --samples 0
	$(PYTHON) tools/plot_curves.py build/signoff/erdkeep.sim.read_snm/spec/read_snm/sf_hot docs/plots

## the header's on/off sweep at ss and ff and its plot: docs/plots/header_sweep.png
header-plot:
	$(SIGNOFF) sim $(CONFIG) header_sweep --corner ss,ff
	$(PYTHON) tools/plot_header_sweep.py build/signoff/erdkeep.sim.header_sweep/spec/header_sweep docs/plots/header_sweep.png

## the drawn blocks: build/gds/bitcell.gds, array.gds, header.gds and decoder.gds (never committed)
layout:
	$(PYTHON_EXE) layout/erdkeep_layout.py build/gds

## the layout pictures of the datasheet: docs/plots/bitcell_layout.png, array_layout.png,
## header_layout.png
layout-plots: layout
	$(PYTHON_EXE) tools/plot_layout.py build/gds docs/plots

## the BIST controller through the stock OpenROAD flow (sky130hd) in build/flow, then its slack at
## the slow and the fast Liberty view (the bench bist_flow runs the same script in its own folder)
flow:
	flow/run.sh build/flow

## the routed BIST's picture for the datasheet, from the last `make flow`: docs/plots/bist_layout.png
flow-plot:
	$(PYTHON_EXE) tools/plot_bist_layout.py build/flow/flow/results/sky130hd/erdkeep_bist/base/6_final.gds docs/plots/bist_layout.png

## the standby model against the transistors over temperature at ff 1.98 V, and over the supply
## (0.4 to 1.98 V) at ff 85 C and tt 27 C with V_ret and the DRV marked (outside CI: model runs
## three at a time) -> docs/plots/standby_temp.png, docs/plots/standby_supply.png
standby-temp: layout
	$(PYTHON) tools/plot_standby.py temp
standby-supply: layout
	$(PYTHON) tools/plot_standby.py supply

## the whole sign-off: every configuration in signoff/ side by side, each into its own log
## (build/logs/NAME.log), the logs printed one after another when all have ended; one failing
## configuration fails the target. Cores: five for erdkeep, one each for the drawn blocks' own
## configurations. A macro run on the extracted array holds ~2.4 GB, and the model bench runs its
## macro reference beside its own tables and a sense_split transient (~1.6 GB), so five jobs stay
## at about six macro runs at once within the machine's 23 GB; eight beside other runs were
## killed for memory.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGS    := build/logs
CORES_erdkeep := $(shell n=$$(nproc); [ $$n -lt 5 ] && echo $$n || echo 5)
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
