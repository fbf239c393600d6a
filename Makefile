# ----------------------------------------------------------------------------
# Makefile : peel-arcs flow
# ----------------------------------------------------------------------------
# GNU make 4.4 or later: .NOTINTERMEDIATE, .NOTPARALLEL with prerequisites
KIT         ?= sky130A
BASIS_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 \
               sky130_fd_sc_hd__nor2_1
CELLS_ALL   := sky130_fd_sc_hd__a2bb2o_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_1 \
               sky130_fd_sc_hd__o311ai_4 sky130_fd_sc_hd__einvn_8 sky130_fd_sc_hd__xnor3_1 \
               $(BASIS_CELLS)
CELLS       ?= sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__a2bb2o_1 sky130_fd_sc_hd__fa_1 \
               sky130_fd_sc_hd__o311ai_4 sky130_fd_sc_hd__einvn_8 sky130_fd_sc_hd__xnor3_1 \
               $(BASIS_CELLS)
# every NLDM corner the kit ships; the main job runs at the written ones
CORNERS_ALL := ff_100C_1v65 ff_100C_1v95 ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76 ff_n40C_1v95 \
               ss_100C_1v40 ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44 \
               ss_n40C_1v60 ss_n40C_1v76 tt_025C_1v80 tt_100C_1v80
CORNERS     ?= $(sort $(patsubst lib/%/,%,$(dir $(wildcard lib/*/*.lib))))
# CI re-characterises this sample; the faulted cell is in it
CI_CELLS    := sky130_fd_sc_hd__mux2i_2
JOBS        ?= $(shell nproc)

BUILD       := build
PEEL        := $(BUILD)/cmake/peel-arcs
KIT_LIB      = $(PDK_ROOT)/$(KIT)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(1).lib
WRITTEN      = $(wildcard lib/$(1)/*.lib)
WRITTEN_CELLS := $(sort $(basename $(notdir $(wildcard lib/*/*.lib))))
# compiler cache inside the build folder, paths taken relative to the
# project, so that a copy of the project (signoff's fault build) hits it
export CCACHE_DIR     ?= $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR := $(CURDIR)
# under make -j, deps installs the packages before anything is built
DEPS_FIRST  := $(filter deps,$(MAKECMDGOALS))

.PHONY: deps all corners screen tool pending-check model-study extract discover verify charz gates merge \
        unseen path map check test rebuild-sample fault-when bench clean FORCE
.NOTINTERMEDIATE: ext/%.spice ext/%.area arcs/%.json

# ----------------------------------------------------------------------------
# Main job: default cells at the written corners
# ----------------------------------------------------------------------------
# the steps run one after another; make -j runs the work inside each step
all: extract discover verify charz gates pending-check merge unseen path map
.NOTPARALLEL: all

# every kit corner: the screen of all sixteen, then the main job at each
corners:
	$(MAKE) screen
	$(MAKE) all CORNERS="$(CORNERS_ALL)"

# Debian packages of the build; the EDA tools and the kit come with the machine
APT_PACKAGES := build-essential cmake make gawk libeigen3-dev libboost-dev libgtest-dev \
                libcli11-dev nlohmann-json3-dev libfmt-dev gnuplot-nox ccache
deps:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq > /dev/null
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES) > /dev/null
	@for tool in ngspice magic netgen sta yosys signoff; do \
	    command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# every step that runs the binary names it, so cmake runs once a make and
# rebuilds what changed
$(PEEL): FORCE | $(DEPS_FIRST)
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release -Wno-dev > /dev/null
	cmake --build $(BUILD)/cmake -j $(JOBS)

tool: $(PEEL)

# ----------------------------------------------------------------------------
# Extraction and discovery
# ----------------------------------------------------------------------------
# all six cells, or CELLS when it is set on the command line or environment
ARC_CELLS    = $(if $(filter file,$(origin CELLS)),$(CELLS_ALL),$(CELLS))
EXTRACT_FILES := extract/extract.sh extract/extract.tcl extract/lvs.tcl extract/cdl_subckt.awk \
                 extract/order_caps.awk
# Committed netlists carry checkout times, so a netlist is extracted only when
# it is missing or when extract, all, test or check is asked for; a rerun
# writes the same bytes (shell.test_extract checks it).
REEXTRACT   := $(if $(filter extract all test check,$(or $(MAKECMDGOALS),all)),FORCE)

extract: $(ARC_CELLS:%=ext/%.spice)

ext/%.spice ext/%.area: $(REEXTRACT) | $(EXTRACT_FILES) $(DEPS_FIRST)
	extract/extract.sh $(KIT) $*

discover: $(ARC_CELLS:%=arcs/%.json)

arcs/%.json: ext/%.spice $(PEEL)
	@mkdir -p $(@D)
	$(PEEL) discover $< -o $@

# ----------------------------------------------------------------------------
# Verification and characterisation
# ----------------------------------------------------------------------------
VERIFY_CORNER ?= tt_025C_1v80
VERIFY_CELLS ?= $(CELLS)
verify: $(VERIFY_CELLS:%=arcs/%.json) $(PEEL)
	@mkdir -p reports
	$(PEEL) verify $(foreach cell,$(VERIFY_CELLS),arcs/$(cell).json) --corner $(VERIFY_CORNER) -j $(JOBS) \
	    --report reports/verify_$(VERIFY_CORNER).txt

# ----------------------------------------------------------------------------
# Corner screen: 3x3 grid, no refinement, picks the cells characterised in full
# ----------------------------------------------------------------------------
# each corner's screen runs on few workers, so that corners share the cores
SCREEN_JOBS ?= 2
$(BUILD)/screen/%.json: $(CELLS:%=arcs/%.json) $(CELLS:%=ext/%.area) $(PEEL)
	@mkdir -p $(@D)
	$(PEEL) lib --screen $(foreach cell,$(CELLS),--cell $(cell)) --corner $* -j $(SCREEN_JOBS) \
	    > $(BUILD)/screen/$*.log
	$(PEEL) compare --kit $(call KIT_LIB,$*) --lib $(CELLS:%=$(BUILD)/cand-screen/$*/%.lib) \
	    --corner $* --report $(BUILD)/screen/$*.txt --json $@ > /dev/null

$(BUILD)/screen/%.cells: $(BUILD)/screen/%.json $(PEEL)
	$(PEEL) screen $< --picks $(BUILD)/screen --report $(BUILD)/screen/$*.picks.txt \
	    --run "screen of $*" > /dev/null

screen: $(CORNERS_ALL:%=$(BUILD)/screen/%.json) $(PEEL)
	$(PEEL) screen $(CORNERS_ALL:%=$(BUILD)/screen/%.json) --picks $(BUILD)/screen \
	    --report reports/corner_screen.txt \
	    --run "run of $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)"

# CORNER/CELL entries picked by the screen whose full run is left for later;
# gates lists them with their screened median (publish --not-run)
NOT_RUN ?=
# CORNER/CELL entries that pass the kit median but are left out because
# signoff's reference check of the corner reads over its bound with that cell
# furthest (design review DR-41, DR-77); gates lists each. xnor3_1 at
# ss_n40C_1v28 and ss_n40C_1v35, left out before, is written since the
# settled-start tables (DR-78).
SIGNOFF_LEFT_OUT ?= ss_100C_1v60/sky130_fd_sc_hd__o311ai_4
LEFT_OUT_AT = $$(for entry in $(SIGNOFF_LEFT_OUT); do case $$entry in $(1)/*) echo $${entry\#*/};; esac; done)
# CORNER/CELL=REPORT entries that pass the kit median but miss the timed-path
# gate in the path report named; gates lists each with the report's failing
# rows. None in this release: mux2i_2 at the 100 C corners, left out on path6's
# minimum before (design review DR-75), meets it with the settled-start tables
# (DR-78).
PATH_LEFT_OUT ?=
PATH_LEFT_OUT_AT = $$(for entry in $(PATH_LEFT_OUT); do case $$entry in $(1)/*) echo $${entry\#*/};; esac; done)
# cells of CELLS that the corner's screen picks, less those of NOT_RUN
NOT_RUN_AT = $$(for entry in $(NOT_RUN); do case $$entry in $(1)/*) echo $${entry\#*/};; esac; done)
PICKED = $$(for cell in $(CELLS); do grep -qx "$$cell" $(BUILD)/screen/$(1).cells && \
             ! printf '%s\n' $(call NOT_RUN_AT,$(1)) | grep -qx "$$cell" && echo $$cell; done)

charz: $(CELLS:%=arcs/%.json) $(CELLS:%=ext/%.area) $(CORNERS:%=$(BUILD)/screen/%.cells) $(PEEL)
	@for corner in $(CORNERS); do \
	    cells="$(call PICKED,$$corner)"; \
	    if [ -n "$$cells" ]; then \
	        $(PEEL) lib $$(printf -- '--cell %s ' $$cells) --corner $$corner -j $(JOBS) || exit 1; fi; \
	done

# ----------------------------------------------------------------------------
# Gates: kit median decides what is written
# ----------------------------------------------------------------------------
# gates reads charz's candidates but does not rerun charz; all orders the two
gates: $(CORNERS:%=$(BUILD)/screen/%.cells) $(PEEL)
	@mkdir -p $(BUILD)/compare $(BUILD)/gates reports
	@for corner in $(CORNERS); do \
	    cells="$(call PICKED,$$corner)"; full=""; \
	    if [ -n "$$cells" ]; then \
	        $(PEEL) compare --kit $(call KIT_LIB,$$corner) \
	            --lib $$(printf -- "$(BUILD)/cand/$$corner/%s.lib " $$cells) \
	            --corner $$corner --report reports/kit_median_$$corner.txt \
	            --json $(BUILD)/compare/$$corner.json || exit 1; \
	        full="--compare $(BUILD)/compare/$$corner.json"; \
	    else rm -f reports/kit_median_$$corner.txt; fi; \
	    $(PEEL) publish --corner $$corner $$full --screen $(BUILD)/screen/$$corner.json \
	        $$(for cell in $(call NOT_RUN_AT,$$corner); do printf -- '--not-run %s ' $$cell; done) \
	        $$(for cell in $(call LEFT_OUT_AT,$$corner); do printf -- '--left-out %s ' $$cell; done) \
	        $$(for entry in $(call PATH_LEFT_OUT_AT,$$corner); do printf -- '--path-left-out %s ' $$entry; done) \
	        --candidates $(BUILD)/cand/$$corner --cache $(BUILD)/charz/$$corner --lib lib/$$corner \
	        --rows $(BUILD)/gates/$$corner.rows --report reports/kit_median_$$corner.txt \
	        --screen-report reports/corner_screen.txt || exit 1; \
	done

# every gate row must stand on signoff/pending
pending-check:
	@status=0; for rows in $(BUILD)/gates/*.rows; do \
	    while read -r key reason; do \
	        [ -z "$$key" ] && continue; \
	        grep -q "^$$key " signoff/pending || { echo "not on signoff/pending: $$key $$reason"; status=1; }; \
	    done < $$rows; done; exit $$status

merge: $(PEEL)
	@mkdir -p $(BUILD)/lib
	@for corner in $(CORNERS); do \
	    files="$$(ls lib/$$corner/*.lib 2> /dev/null)"; \
	    if [ -n "$$files" ]; then \
	        $(PEEL) merge -o $(BUILD)/lib/peel_arcs__$$corner.lib $$files || exit 1; fi; \
	done

# unseen points and the timed path on every written corner
unseen: $(WRITTEN_CELLS:%=arcs/%.json) $(PEEL)
	@for corner in $(CORNERS); do \
	    files="$$(ls lib/$$corner/*.lib 2> /dev/null)"; \
	    if [ -n "$$files" ]; then \
	        $(PEEL) unseen $$files --corner $$corner -j $(JOBS) \
	            --report reports/unseen_$$corner.txt || exit 1; fi; \
	done

# fixed paths through the written cells; each names the corners it serves,
# and a written corner that no path serves fails
# path9 to path11 check einvn_8's stage against report_dcalc (the total-
# capacitance index, design review DR-4)
# path12 runs through map_path.v as Yosys mapped it (mux2i_2 and the basis
# cells); it joins PATHS once ss_n40C_1v60 or ss_n40C_1v76 writes the basis cells
# path6 (three mux2i_2) and path13 (three buf_1) serve the 100 C corners
PATHS       := path3 path4 path5 path6 path7 path8 path9 path10 path11 path13
# every cell of each design, as a mapped one holds cells off the path
PATH_CELLS  := $(sort $(shell grep -ho '"cell": *"[^"]*"' $(PATHS:%=tests/cases/paths/%.json) | cut -d'"' -f4) \
                      $(shell awk '/^ *sky130_fd_sc_hd__/ {print $$1}' $(PATHS:%=tests/cases/designs/%.v)))
path: $(PATH_CELLS:%=arcs/%.json) $(PEEL)
	@for corner in $(CORNERS); do \
	    if ls lib/$$corner/*.lib > /dev/null 2>&1; then \
	        $(PEEL) path --corner $$corner $(PATHS:%=--path tests/cases/paths/%.json) \
	            --run "run of $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)" \
	            || exit 1; fi; \
	done

# ----------------------------------------------------------------------------
# Mapping check: Yosys and OpenSTA on the merged corner libraries
# ----------------------------------------------------------------------------
# A corner that lacks a basis cell is not mapped (peel-arcs map exits 2) and
# must stand on signoff/pending as mapping:CORNER; any other miss fails.
MAP_DESIGNS := map_adder map_tribuf map_logic map_path
map: merge $(PEEL)
	@[ -n "$(strip $(CORNERS))" ] || { echo "map: no written corner"; exit 1; }
	@status=0; for corner in $(CORNERS); do \
	    $(PEEL) map --corner $$corner $(BASIS_CELLS:%=--basis %) \
	        $(MAP_DESIGNS:%=--design tests/cases/designs/%.v); \
	    case $$? in \
	        0) echo "mapping:$$corner pass"; \
	           ! grep -q "^mapping:$$corner " signoff/pending || \
	               { echo "passes but stands on signoff/pending: mapping:$$corner"; status=1; };; \
	        2) echo "mapping:$$corner basis cells not written"; \
	           grep -q "^mapping:$$corner " signoff/pending || \
	               { echo "not on signoff/pending: mapping:$$corner"; status=1; };; \
	        *) echo "mapping:$$corner FAIL"; status=1;; \
	    esac; \
	done; exit $$status

# the tt miss against the other model set of the kit, on the same netlists;
# nothing from it is written to lib/
STUDY_CORNER := tt_025C_1v80
STUDY_CELLS  ?= sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__a2bb2o_1
model-study: $(STUDY_CELLS:%=arcs/%.json) $(STUDY_CELLS:%=ext/%.area) $(PEEL)
	$(PEEL) lib $(foreach cell,$(STUDY_CELLS),--cell $(cell)) --corner $(STUDY_CORNER) \
	    --models ngspice -j $(JOBS)
	$(PEEL) compare --kit $(call KIT_LIB,$(STUDY_CORNER)) \
	    --lib $(foreach cell,$(STUDY_CELLS),$(BUILD)/cand-ngspice/$(STUDY_CORNER)/$(cell).lib) \
	    --corner $(STUDY_CORNER) --report reports/model_study_$(STUDY_CORNER).txt \
	    --json $(BUILD)/compare/model_study_$(STUDY_CORNER).json

# ----------------------------------------------------------------------------
# Runner benchmark
# ----------------------------------------------------------------------------
# batch decks against sessions, each cell from an empty cache; no time gates
BENCH_CELLS  := sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_1
BENCH_CORNER := ss_n40C_1v60
bench: $(BENCH_CELLS:%=arcs/%.json) $(BENCH_CELLS:%=ext/%.area) $(PEEL)
	@rm -rf $(BUILD)/bench && mkdir -p $(BUILD)/bench
	@for runner in batch session; do for cell in $(BENCH_CELLS); do \
	    $(PEEL) lib --cell $$cell --corner $(BENCH_CORNER) --runner $$runner -j $(JOBS) \
	        --cache-root $(BUILD)/bench/$$runner/charz --out $(BUILD)/bench/$$runner/lib \
	        --stats $(BUILD)/bench/$$runner/$$cell.json > $(BUILD)/bench/$$runner.$$cell.log \
	        || { tail -5 $(BUILD)/bench/$$runner.$$cell.log; exit 1; }; done; done
	$(PEEL) bench $(foreach runner,batch session,$(BENCH_CELLS:%=$(BUILD)/bench/$(runner)/%.json)) \
	    $(foreach cell,$(BENCH_CELLS),--lib $(BUILD)/bench/batch/lib/$(cell).lib \
	                                  --lib $(BUILD)/bench/session/lib/$(cell).lib) \
	    --run "run of $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD), $(JOBS) workers, $$(nproc) cores" \
	    --report reports/bench_characterisation.txt

# ----------------------------------------------------------------------------
# Tests and CI sample
# ----------------------------------------------------------------------------
# the tests read the netlists of all six cells and their discovery is part of
# the test, whatever CELLS is
test check: $(PEEL) $(CELLS_ALL:%=ext/%.spice) $(CELLS_ALL:%=arcs/%.json)
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)

# the CI sample rebuilt at every written corner, for signoff's [[rebuilt]]
rebuild-sample: $(CI_CELLS:%=arcs/%.json) $(CI_CELLS:%=ext/%.area) $(PEEL)
	@for corner in $(CORNERS); do \
	    if ls lib/$$corner/*.lib > /dev/null 2>&1; then \
	        $(PEEL) lib $(foreach cell,$(CI_CELLS),--cell $(cell)) --corner $$corner \
	            --out $(BUILD)/rebuilt/$$corner -j $(JOBS) || exit 1; fi; \
	done

# fault build: a fresh tool build in the copy (the main build's cache names
# the original folder), rediscovery, and the sample rewritten from the cache
FAULT_BUILD := $(BUILD)/cmake-fault
fault-when:
	cmake -S . -B $(FAULT_BUILD) -DCMAKE_BUILD_TYPE=Release -Wno-dev > /dev/null
	cmake --build $(FAULT_BUILD) -j $(JOBS) --target peel-arcs
	@for cell in $(CI_CELLS); do \
	    $(FAULT_BUILD)/peel-arcs discover ext/$$cell.spice -o arcs/$$cell.json || exit 1; done
	@for corner in $(CORNERS); do for cell in $(CI_CELLS); do \
	    if [ -f lib/$$corner/$$cell.lib ]; then \
	        $(FAULT_BUILD)/peel-arcs lib --cell $$cell --corner $$corner --from-cache \
	            --out lib/$$corner || exit 1; fi; \
	done; done

clean:
	rm -rf $(BUILD) arcs
