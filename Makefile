# Tone IP build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := ota ota_damping ota_negative follower integrator_cap bias_source
LVS_NETLISTS := $(DRAWN:%=build/lvs/%.spice)

.PHONY: all netlists logic layout extracted layout-check run check test test-logic flow clean mismatch-300 other-seeds check-two-cores

all: netlists logic

# Netlist leaf cells, for simulation and for LVS
netlists: $(NETLISTS) $(LVS_NETLISTS)

# xschem comments out the top .subckt lines, so restore them for plain .include use.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/xschem build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/xschem/$*.spice > $@

# The LVS netlist leaves out the estimated wire loads, which carry lvs_ignore=open.
build/lvs/%.spice: cells/%.sch
	@mkdir -p build/xschem_lvs build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1' -o build/xschem_lvs -N $*.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/xschem_lvs/$*.spice > $@
	! grep -q cparasitic $@

# Layout of the drawn cells into build/gds, each script run alone with a TMPDIR of its own
# because the kit's PCell library is registered by every process that imports it. The
# filter core reads the leaf cells' GDS, so it is drawn last.
LAYOUT_SCRIPTS := $(filter-out layout/draw_bandpass.py,$(sort $(wildcard layout/draw_*.py))) layout/draw_bandpass.py
layout: netlists
	@rm -rf build/gds && mkdir -p build/gds
	@for script in $(LAYOUT_SCRIPTS); do \
	  echo "== $$script"; \
	  scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON) $$script build/gds || exit 1; \
	  rm -rf $$scratch; \
	done

# Extracted netlists of the drawn cells for the IP's benches: Magic's, as signoff extracts
# them through each cell's own configuration, with each device's fingers merged back into
# one multi-finger device
extracted: layout
	@mkdir -p build/merged
	@for cell in $(DRAWN) bandpass; do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

clean:
	rm -rf build

# Verilator model of the trim search for d_cosim
# vlnggen names the library after its first .v argument and exits 0 on failure,
# so link the wrapper under a .v name and check that the library was made.
LOGIC_SOURCES := rtl/trim_search_cosim.sv rtl/trim_search.sv
COSIM := build/logic/trim_search_cosim.so
logic: $(COSIM)

$(COSIM): $(LOGIC_SOURCES)
	@mkdir -p build/logic
	rm -rf $@ build/logic/trim_search_cosim_obj_dir
	ln -sf $(abspath rtl/trim_search_cosim.sv) build/logic/trim_search_cosim.v
	cd build/logic && ngspice vlnggen -- --top-module trim_search_cosim trim_search_cosim.v $(abspath rtl/trim_search.sv)
	test -f $@

# Logic benches in Icarus, and the stock flow
test-logic:
	benches/logic.sh

flow:
	flow/run.sh

# Main job: the whole IP with its search at typical
run: all extracted
	signoff sim signoff/tone.toml system --corner tt

# Tests of the measurement code and the logic
test: test-logic
	$(PYTHON) -m pytest -q tests

# The project's own latch-up and wide-metal spacing check of the drawn cells
layout-check: layout
	$(PYTHON) layout/rules_check.py build/gds/*.gds

# Tests, then the sign-off of every configuration
check: all layout-check extracted test
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Runs outside CI

# Spread of tracking over 300 mismatch samples of the pair bench at tt. Samples that miss
# or give no value are counted, so signoff's own verdict on them does not stop the summary.
mismatch-300: all extracted
	@mkdir -p build
	-signoff sim signoff/tone.toml pair --corner tt --samples 300 --out build/mismatch_300 > build/mismatch_300.log 2>&1
	$(PYTHON) -m tone_measure.mismatch build/mismatch_300/spec/pair 300

# Pair samples with seeds that CI never uses (90001 and on): 10 at tt and 5 each at
# ss_cold and ff_hot, each sample's track_pct or failure in build/other_seeds/CORNER/summary.txt
OTHER_SEEDS := tt:10 ss_cold:5 ff_hot:5
other-seeds: all extracted
	@mkdir -p build/other_seeds
	@for entry in $(OTHER_SEEDS); do \
	  corner=$${entry%%:*}; count=$${entry##*:}; \
	  echo "== pair at $$corner, $$count samples, seed 9"; \
	  signoff sim signoff/tone.toml pair --corner $$corner --samples $$count --seed 9 --out build/other_seeds/$$corner > build/other_seeds/$$corner.log 2>&1; \
	  $(PYTHON) -m tone_measure.mismatch build/other_seeds/$$corner/spec/pair $$count || exit 1; \
	  cp build/other_seeds/$$corner/spec/pair/summary.txt build/other_seeds/$$corner/summary.txt; \
	done

# The whole sign-off on two cores, with its wall and CPU time, against the 100 minutes that
# two cores give CI's 200 CPU-minutes
TWO_CORE_MINUTES := 100
check-two-cores:
	@mkdir -p build
	@start=$$(date +%s); taskset -c 0,1 $(MAKE) check; status=$$?; \
	seconds=$$(( $$(date +%s) - start )); \
	times > build/two_cores.times; \
	cpu=$$(awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($$i, part, "m"); total += part[1] * 60 + part[2] } printf "%.0f", total / 60 }' build/two_cores.times); \
	echo "make check on cores 0 and 1: exit $$status after $$seconds s, $$cpu CPU-minutes" | tee build/two_cores.txt; \
	if [ $$seconds -gt $$(( $(TWO_CORE_MINUTES) * 60 )) ]; then \
	  echo "over the $(TWO_CORE_MINUTES) minutes of two cores" | tee -a build/two_cores.txt; exit 1; \
	fi; \
	exit $$status
