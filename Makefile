BUILD ?= build/release
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
CORNER ?= tt_025C_1v80
SAMPLE_CELLS ?= sky130_fd_sc_hd__dfrtp_1
LIB ?= build/lib/extracted/$(CORNER)/ebbage_hd_seq__$(CORNER).lib
AGED_CORNER ?= ten_year_tt_125C_1v62
KIT_LIB = build/kit/extracted/$(CORNER)/ebbage_hd_seq__$(CORNER).lib
KIT_REFERENCE = build/signoff/hd_seq_rc_kit/models/reference.$(CORNER).csv
KIT_MEDIAN_BOUND = 10
PLAIN_LIB = build/lib/plain/$(CORNER)/ebbage_hd_seq__$(CORNER).lib
PLAIN_LEFT_OUT = the plain constraint median misses its bound of 25 %, as signoff/pending records
SCENARIO ?= scenarios/ten_year.xml
EBBAGE = $(BUILD)/ebbage

PACKAGES = build-essential cmake ninja-build ccache libeigen3-dev libgtest-dev libgmock-dev \
	libtomlplusplus-dev libcli11-dev libfmt-dev libxxhash-dev nlohmann-json3-dev libpugixml-dev \
	gnuplot-nox rsync

# the base directory is always this copy's root, so that a copy of the project hits the same cache
export CCACHE_DIR ?= $(CURDIR)/build/ccache
export CCACHE_BASEDIR := $(CURDIR)
export OMP_NUM_THREADS = 1

# Magic crashes without a HOME, and ccache and ngspice want one they can write, so a folder under
# build/ stands in where the shell gives none or one that cannot be written.
ifneq ($(shell test -n '$(HOME)' && test -d '$(HOME)' && test -w '$(HOME)' && echo writable),writable)
override export HOME := $(CURDIR)/build/home
$(shell mkdir -p '$(CURDIR)/build/home')
endif

# a missing input is named with the target that writes it
need = test -f $(1) || { echo "make $@: $(1) is missing; $(2) writes it" >&2; exit 1; }

.PHONY: all deps configure build test sense sample aged plain plain-constraints devices extract signoff sta-checks \
	lists pulse-lines aged-report history-study clean

all: deps build sample

deps:
	@missing=$$(for p in $(PACKAGES); do dpkg-query -W -f='$${Status}\n' $$p 2>/dev/null | grep -q 'install ok installed' || echo $$p; done); \
	if [ -n "$$missing" ]; then \
		echo "installing $$missing"; \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing; \
	fi

configure:
	cmake -S . -B $(BUILD) -G Ninja -DCMAKE_BUILD_TYPE=Release > /dev/null

build: configure
	cmake --build $(BUILD) -j $(JOBS)

test: build
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

# Signoff deletes a cell's netlist before it extracts the cell again, so each earlier netlist is
# copied aside first and put back when the extraction fails. Without SAMPLE_CELLS signoff extracts
# every cell that has a layout, and every earlier netlist is kept.
EXTRACTED = build/extracted
EXTRACTED_KEPT = build/extracted.kept
EXTRACTED_NETLISTS = $(if $(strip $(SAMPLE_CELLS)),$(SAMPLE_CELLS:%=$(EXTRACTED)/%.spice),$(wildcard $(EXTRACTED)/*.spice))
extract:
	@mkdir -p $(EXTRACTED_KEPT)
	@for netlist in $(EXTRACTED_NETLISTS); do \
		if [ -f $$netlist ]; then cp -p $$netlist $(EXTRACTED_KEPT)/ || exit 1; fi; \
	done
	@echo signoff extract signoff/hd_seq_rc.toml $(SAMPLE_CELLS)
	@signoff extract signoff/hd_seq_rc.toml $(SAMPLE_CELLS) || { \
		for netlist in $(EXTRACTED_NETLISTS); do \
			kept=$(EXTRACTED_KEPT)/$$(basename $$netlist); \
			if [ -f $$kept ]; then mv -f $$kept $$netlist && echo "make extract: put the earlier $$netlist back" >&2; fi; \
		done; \
		rmdir $(EXTRACTED_KEPT) 2>/dev/null; \
		exit 1; \
	}
	@rm -f $(EXTRACTED_NETLISTS:$(EXTRACTED)/%=$(EXTRACTED_KEPT)/%)
	@rmdir $(EXTRACTED_KEPT) 2>/dev/null || true

# The whole library goes to build/kit/, where signoff compares it with the kit and simulates its
# tables again. The second run, whose points all come from the cache, makes it again and writes the
# library without the constraint tables of each cell whose own median misses the bound.
sample: build extract
	$(EBBAGE) characterise --netlist extracted --corner $(CORNER) --jobs $(JOBS) $(addprefix --cell ,$(SAMPLE_CELLS)) \
		--output $(KIT_LIB)
	signoff run signoff/hd_seq_rc_kit.toml --only reference,liberty,arcs
	$(EBBAGE) characterise --netlist extracted --corner $(CORNER) --jobs $(JOBS) $(addprefix --cell ,$(SAMPLE_CELLS)) \
		--kit-library $(KIT_LIB) --kit-reference $(KIT_REFERENCE) --kit-median-bound $(KIT_MEDIAN_BOUND)

# The final state of the scenario, on the degraded extracted netlists, started from the fresh
# sample. AGED_LEFT_OUT names constraint kinds to leave out, for a CI sample that two cores cannot
# hold within 60 minutes; by default every table is built.
AGED_LEFT_OUT ?=
AGED_LEFT_OUT_REASON = left out of the aged corner by AGED_LEFT_OUT; make aged AGED_LEFT_OUT= characterises it
aged: build
	$(EBBAGE) characterise --netlist extracted --scenario $(SCENARIO) --fresh build/reports/extracted/$(CORNER) \
		--jobs $(JOBS) $(addprefix --cell ,$(SAMPLE_CELLS)) $(addprefix --leave-out ,$(AGED_LEFT_OUT)) \
		$(if $(strip $(AGED_LEFT_OUT)),--leave-out-reason "$(AGED_LEFT_OUT_REASON)")

sense: configure
	cmake --build $(BUILD) -j $(JOBS) --target measure_tests
	$(BUILD)/measure_tests --gtest_filter='Aged.*'

devices: configure
	cmake --build $(BUILD) -j $(JOBS) --target ebbage
	$(EBBAGE) devices --jobs $(JOBS) $(addprefix --cell ,$(SAMPLE_CELLS))

# the plain library holds delay arcs and pin capacitances; its constraint tables are left out
plain: build
	$(EBBAGE) characterise --netlist plain --corner $(CORNER) --jobs $(JOBS) \
		--leave-out-constraints "$(PLAIN_LEFT_OUT)" $(addprefix --cell ,$(SAMPLE_CELLS))

# every plain table, with the constraint median that keeps them out of the plain library
plain-constraints: build
	$(EBBAGE) characterise --netlist plain --corner $(CORNER) --jobs $(JOBS) \
		--output build/plain-constraints/lib/$(CORNER)/ebbage_hd_seq__$(CORNER).lib \
		--reports build/plain-constraints/reports $(addprefix --cell ,$(SAMPLE_CELLS))
	( echo '# written by make plain-constraints from signoff/hd_seq.toml'; \
	  sed -e '/^#/d' -e 's|build/lib/plain/|build/plain-constraints/lib/|' -e '/^\[\[rebuilt\]\]/,$$d' \
		signoff/hd_seq.toml ) > build/plain-constraints/hd_seq_constraints.toml
	printf '[[goal]]\nfigure = "kit_median_error_$(CORNER)_constraints_pct"\nmax = 25\n' \
		>> build/plain-constraints/hd_seq_constraints.toml
	signoff run build/plain-constraints/hd_seq_constraints.toml || true

# every left-out item stands in signoff/pending, and each constraint goal stands with a constraint table
lists:
	@$(call need,$(PLAIN_LIB),make plain)
	@$(call need,$(LIB),make sample)
	@ls build/reports/*/*/*.json > /dev/null 2>&1 || \
		{ echo "make lists: build/reports/ holds no report; make sample, make aged and make plain write them" >&2; exit 1; }
	@$(MAKE) -s configure
	cmake --build $(BUILD) -j $(JOBS) --target ebbage
	$(EBBAGE) pending --pending signoff/pending build/reports/*/*/*.json
	$(EBBAGE) goals --configuration signoff/hd_seq.toml $(PLAIN_LIB)
	$(EBBAGE) goals --configuration signoff/hd_seq_rc.toml $(LIB)

signoff:
	signoff run signoff/hd_seq.toml
	signoff run signoff/hd_seq_rc.toml

# a pulse-width table is exact between two ramp-limited starting slews, so it gains no line there
pulse-lines:
	python3 scripts/check/pulse_lines.py build/reports/*/*/*.json

# the whole fresh library that signoff compared with the kit, which holds recovery and removal
# whatever the kit step leaves out of the written one
sta-checks:
	LIBERTY=$(KIT_LIB) sta -no_init -no_splash -exit scripts/sta/recovery_removal.tcl

# fresh and aged values side by side in Markdown on standard output, for reports/; RUN names the run
AGED_REPORT_CELL = sky130_fd_sc_hd__dfrtp_1
FRESH_REPORT = build/reports/extracted/$(CORNER)/$(AGED_REPORT_CELL).json
FRESH_LIB = build/lib/extracted/$(CORNER)/ebbage_hd_seq__$(CORNER).lib
AGED_REPORT = build/reports/extracted/$(AGED_CORNER)/$(AGED_REPORT_CELL).json
AGED_LIB = build/lib/extracted/$(AGED_CORNER)/ebbage_hd_seq__$(AGED_CORNER).lib
AGED_SHIFTS = build/reports/extracted/$(AGED_CORNER)/$(AGED_REPORT_CELL).shifts.md
UNSHIFTED_REPORT = build/reports/extracted/$(UNSHIFTED)/$(AGED_REPORT_CELL).json
UNSHIFTED_LIB = build/lib/extracted/$(UNSHIFTED)/ebbage_hd_seq__$(UNSHIFTED).lib
UNSHIFTED_MAKER = make aged with the SCENARIO whose final state is $(UNSHIFTED)
aged-report:
	@test -n "$(RUN)" || { echo "make aged-report needs RUN=..., the run that the report names" >&2; exit 2; }
	@$(call need,$(FRESH_REPORT),make sample)
	@$(call need,$(FRESH_LIB),make sample)
	@$(call need,$(AGED_REPORT),make aged)
	@$(call need,$(AGED_LIB),make aged)
	@$(call need,$(AGED_SHIFTS),make aged)
	@$(if $(UNSHIFTED),$(call need,$(UNSHIFTED_REPORT),$(UNSHIFTED_MAKER)))
	@$(if $(UNSHIFTED),$(call need,$(UNSHIFTED_LIB),$(UNSHIFTED_MAKER)))
	@python3 scripts/report/aged.py --fresh $(FRESH_REPORT) --aged $(AGED_REPORT) \
		--fresh-lib $(FRESH_LIB) --aged-lib $(AGED_LIB) --shifts $(AGED_SHIFTS) \
		$(if $(UNSHIFTED),--unshifted $(UNSHIFTED_REPORT) --unshifted-lib $(UNSHIFTED_LIB)) \
		--run "$(RUN)"

# every history of the study template at the corners of the starting grid and two pairs between,
# in Markdown on standard output, for reports/history_study.md; RUN names the run
HISTORY_PAIRS ?= 0.01,0.01 0.01,1.5 1.5,0.01 1.5,1.5 0.1,0.1 0.5,0.5
history-study:
	@test -n "$(RUN)" || { echo "make history-study needs RUN=..., the run that the report names" >&2; exit 2; }
	@$(MAKE) -s build >&2
	@$(EBBAGE) history --study cells/studies/$(firstword $(SAMPLE_CELLS)).history.toml \
		$(addprefix --pair ,$(HISTORY_PAIRS)) --jobs $(JOBS) --run "$(RUN)"

clean:
	rm -rf build
