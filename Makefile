# atrium-tiles. `make` builds every layout and runs every sign-off (the main job);
# `make check` runs the project's own tests, the XOR against the kit and the sign-offs.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK := ihp-sg13g2
export PDK
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
BUILD := build

TILE_CELLS := $(basename $(notdir $(wildcard tiles/cells/*.tcl)))
TILE_GDS := $(TILE_CELLS:%=$(BUILD)/gds/%.gds)
FILTER_CELLS := $(basename $(notdir $(filter-out %.dict.tcl %.lib.tcl,$(wildcard logfilter/cells/*.tcl))))
FILTER_GDS := $(FILTER_CELLS:%=$(BUILD)/gds/%.gds)
UNITS := $(BUILD)/gds/.units
LIB := $(wildcard tiles/lib/*.tcl) tiles/build.tcl

.PHONY: all deps layout units synth xor check-layout test test-tiles test-synth test-benches test-study check signoff signoff-tiles signoff-logfilter signoff-extracted signoff-ldo noise-study crossings mc inverter clean
.DELETE_ON_ERROR:

all: layout synth signoff

# Install what the project uses and the machine may lack: Debian's tcl (tcltest), patch and
# rsync when run as root, and the Python packages that the synthesis, benches and tests import.
PY_PACKAGES := "numpy>=2" "scipy==1.17.1" "pytest==9.2.0"
deps:
	@missing=""; for p in tcl patch rsync; do dpkg -s $$p > /dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	    echo "deps: installing$$missing"; \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@python3 -c "import numpy, scipy, pytest" 2> /dev/null || { echo "deps: installing numpy, scipy and pytest"; \
	    python3 -m pip install -q $(PY_PACKAGES); }

layout: $(TILE_GDS) $(FILTER_GDS)

units: $(UNITS)

$(UNITS): tiles/units.tcl tiles/lib/gds.tcl tiles/lib/hbt.tcl
	tclsh tiles/units.tcl $(BUILD)/gds
	touch $@

$(BUILD)/gds/%.gds: tiles/cells/%.tcl $(LIB) $(UNITS)
	$(MAGIC) tiles/build.tcl $< $(BUILD) > $(BUILD)/$*.build.log 2>&1 || { tail -5 $(BUILD)/$*.build.log; exit 1; }
	@grep '^built ' $(BUILD)/$*.build.log

# The filter's cells: the core from synth's dict (logfilter_core.dict.tcl, `make synth`), the
# sign inverters from their shared procs (neg_mirror.lib.tcl).
$(BUILD)/gds/%.gds: logfilter/cells/%.tcl $(wildcard logfilter/cells/*.dict.tcl logfilter/cells/*.lib.tcl) $(LIB) $(UNITS)
	$(MAGIC) tiles/build.tcl $< $(BUILD) > $(BUILD)/$*.build.log 2>&1 || { tail -5 $(BUILD)/$*.build.log; exit 1; }
	@grep '^built ' $(BUILD)/$*.build.log

# The block's top cell builds the core and the periphery again in its own run.
$(BUILD)/gds/logfilter.gds: $(filter-out logfilter/cells/logfilter.tcl,$(wildcard logfilter/cells/*.tcl))

# The filter's synthesis: writes logfilter/cells/logfilter_core.spice and its layout dict.
synth: deps
	python3 logfilter/synth/synth.py
	python3 logfilter/cells/sch.py

# The library's npn13G2 unit against the kit's PCell, Nx = 1, 2, 4, 8, 10.
xor: $(UNITS)
	$(KLAYOUT) -rd gds_dir=$(BUILD)/gds -rd nx="1 2 4 8 10" -r tiles/xor/xor.py

# The layout checker (tiles/check) on every built cell: labels, centroids, dummies, rings.
# The block's top cell is left out: the checker takes the arrays one level down, and the top
# cell's arrays lie two levels down, in cells it checks on their own (signoff/pending).
CHECKED_CELLS := $(TILE_CELLS:%=tiles/cells/%) $(filter-out logfilter/cells/logfilter,$(FILTER_CELLS:%=logfilter/cells/%))
check-layout: layout
	@mkdir -p $(BUILD)/check; fail=0; \
	for f in $(CHECKED_CELLS); do c=$$(basename $$f); \
	    $(MAGIC) tiles/check/check.tcl $$f.tcl $$f.spice $(BUILD)/gds/$$c.gds \
	        $(BUILD)/check/$$c > $(BUILD)/check/$$c.log 2>&1 || fail=1; \
	    grep '^check-layout:' $(BUILD)/check/$$c.log || { echo "check-layout: $$c: error: the checker printed nothing"; fail=1; }; \
	done; \
	if [ $$fail -ne 0 ]; then echo "check-layout: FAIL"; exit 1; fi; echo "check-layout: all cells pass"

test: test-tiles test-synth test-benches test-study

test-study: deps
	python3 -m pytest -q logfilter/study/tests

test-benches: deps
	python3 -m pytest -q logfilter/benches/tests logfilter/cells/tests

test-synth: deps
	python3 -m pytest -q logfilter/synth/tests

test-tiles: deps
	tclsh tiles/tests/all.tcl
	tclsh tiles/tests/check.tcl
	bash tiles/tests/xor_test.sh
	bash tiles/tests/check_test.sh

# Each sign-off ends on SIGNOFF PASS or OPEN (exit 0) or FAIL (exit 1). They run one after
# another: each spreads its own runs over the cores.
signoff: signoff-tiles signoff-logfilter signoff-ldo

signoff-tiles: layout
	signoff run signoff/tiles.toml

# The block's layout first (drc, lvs and pex of the top cell), then the whole sign-off with
# the rows on the schematic; its report is the one left in build/signoff/logfilter.
signoff-logfilter: deps layout | signoff-tiles
	signoff run signoff/logfilter.toml -D top=$(BUILD)/gds/logfilter.gds --only drc,lvs,pex
	signoff run signoff/logfilter.toml

# Every row on the block's extracted netlist, outside CI: about twenty times the schematic's
# CPU time (doc/ci-budget.md).
signoff-extracted: deps layout
	signoff run signoff/logfilter.toml -D top=$(BUILD)/gds/logfilter.gds

signoff-ldo: | signoff-logfilter
	signoff run signoff/ldo.toml

check: deps test xor check-layout signoff noise-study

# The specification's study (logfilter/study/noise.md): noise and DR predicted from .noise at
# every corner and temperature, and the transient with explicit noise sources at tt 27 C
# against it; then the table. A run that fails stops it.
noise-study: deps
	signoff sim signoff/logfilter.toml noisepred --schematic --at temp=-40,27,85 --out $(BUILD)/noise-study/pred > $(BUILD)/noise-study-pred.log 2>&1 || { tail -5 $(BUILD)/noise-study-pred.log; exit 1; }
	signoff sim signoff/logfilter.toml noisetran --schematic --corner tt --at temp=27 --out $(BUILD)/noise-study/tran > $(BUILD)/noise-study-tran.log 2>&1 || { tail -5 $(BUILD)/noise-study-tran.log; exit 1; }
	@grep '^noisetran tt.*tran_minus_pred_db=' $(BUILD)/noise-study-tran.log || { echo "noise-study: the transient gave no comparison"; tail -3 $(BUILD)/noise-study-tran.log; exit 1; }
	python3 logfilter/study/noise.py table $(BUILD)/noise-study/pred

# The DC gain over 200 mismatch samples at tt 27 C, outside CI (about 30 CPU-minutes).
mc: deps
	python3 logfilter/benches/mc.py 200

# The ac bench at the crossings, outside CI: ss at -40 C, ff at 85 C on 1.455 V, and ss with
# best-case passives and ff with worst-case ones at -40, 27 and 85 C (about 6 CPU-minutes).
crossings: deps
	signoff sim signoff/logfilter-crossings.toml ac --schematic --corner ss --at temp=-40 --samples 0 --out $(BUILD)/crossings/ss_cold
	signoff sim signoff/logfilter-crossings.toml ac --schematic --corner ff --at temp=85 --at vdd=1.455 --samples 0 --out $(BUILD)/crossings/ff_hot_low
	signoff sim signoff/logfilter-crossings.toml ac --schematic --corner ss_bcs,ff_wcs --at temp=-40,27,85 --samples 0 --out $(BUILD)/crossings/passives

# The sign inverter alone at tt, ss and ff and -40, 27 and 85 C, outside CI (about 2 CPU-minutes).
inverter: deps
	signoff sim signoff/logfilter.toml inverter --schematic --corner tt,ss,ff --at temp=-40,27,85 --out build/inverter

clean:
	rm -rf $(BUILD)
