# midac build and tests

PYTHON ?= python3
BUILD := build
VENV := $(BUILD)/venv
RUN := $(VENV)/bin/python
PLACEMENT := cells/cap_array_6_14.placement
ARRANGEMENTS := plain symmetric correlated centroid_correlated
CELLS := $(ARRANGEMENTS:%=cap_array_6_14_%)
LIBRARY := switch_complementary switch_complementary_bare switch_nfet inverter nand2 phase_driver \
	diff_pair mirror_tail mirror_tail_simple mirror_sinks mirror_loads ota cmfb
GDS := $(CELLS:%=$(BUILD)/gds/%.gds) $(LIBRARY:%=$(BUILD)/gds/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard midac/*.py midac/blocks/*.py)
DATASHEET := $(wildcard midac/datasheet/*.py midac/datasheet/kinds/*.py)

.PHONY: all test proof variants pictures datasheets pages clean

all: $(GDS) $(BUILD)/placements/cap_array_6_14.placement $(BUILD)/doc/placement_study.rst

# Build the project's own environment, with midac, its test tools and its plotting installed from this clone
$(BUILD)/setup.stamp: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(RUN) -m pip install --quiet --disable-pip-version-check -e '.[test,plot]'
	touch $@

# Arrays of the committed 6/14 placement
$(BUILD)/gds/cap_array_6_14_%.gds: $(BUILD)/setup.stamp $(SOURCES) $(PLACEMENT) cells/cap_array_6_14_%.spice
	$(RUN) -m midac array --placement $(PLACEMENT) --arrangement $* --name cap_array_6_14_$* \
		--schematic cells/cap_array_6_14_$*.spice --out $@

# Switches, logic cells and blocks
$(LIBRARY:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: $(BUILD)/setup.stamp $(SOURCES)
	$(RUN) -m midac cell $* --out $@

# Placement as the placer writes it now, which signoff compares with the committed one
$(BUILD)/placements/cap_array_6_14.placement: $(BUILD)/setup.stamp $(SOURCES)
	$(RUN) -m midac place 6 14 --out $@

# Placement report against the study, which signoff compares with the committed one
$(BUILD)/doc/placement_study.rst: $(BUILD)/setup.stamp $(SOURCES) $(DATASHEET) scripts/placement_study.py tests/fixtures/study_matrices.txt tests/fixtures/study_table.tsv
	$(RUN) scripts/placement_study.py --out $@

# Behavioural proof of the filter's phase table, and the null figures of its step record
proof: $(BUILD)/setup.stamp
	rm -rf $(BUILD)/filter_ideal
	mkdir -p $(BUILD)/filter_ideal
	cp benches/filter_ideal.sp $(BUILD)/filter_ideal/
	@echo "make: ngspice -b filter_ideal.sp in $(BUILD)/filter_ideal"
	@cd $(BUILD)/filter_ideal && OMP_NUM_THREADS=1 ngspice -b filter_ideal.sp > run.log 2>&1 || { \
		echo "make: ngspice failed; its log is $(BUILD)/filter_ideal/run.log"; \
		cr=$$(printf '\r'); \
		{ grep -m1 -A1 -iE 'no such command|error|not found|stopped' run.log || tail -n1 run.log; } | \
			while IFS= read -r line; do line=$${line%$$cr}; line=$${line##*$$cr}; [ -z "$$line" ] || echo "make: $$line"; done; \
		exit 1; }
	$(RUN) -m midac.analysis.null $(BUILD)/filter_ideal/run.log

# Bench variant of the filter with its top plates held, beside copies of the cells, for the null bench by hand
variants: $(BUILD)/setup.stamp
	rm -rf $(BUILD)/variants/held_top_plates
	mkdir -p $(BUILD)/variants/held_top_plates
	cp cells/*.spice $(BUILD)/variants/held_top_plates/
	$(RUN) -m midac filter --held-top-plates --out $(BUILD)/variants/held_top_plates/sc_filter_6_14.spice

# Layout pictures of the library's cells for the datasheets, drawn by KLayout under $(PYTHON_EXE)
pictures: $(GDS)
	$(RUN) scripts/cell_pictures.py

# Write every page into folder $(1) from the last signoff run of the page's configuration
define write_pages
	@for source in $(wildcard doc/source/*.rst); do \
		config=$$(sed -n 's|^\.\. datasheet:: config signoff/\(.*\)\.toml$$|\1|p' $$source); \
		[ -n "$$config" ] || { echo "make: $$source names no configuration"; exit 1; }; \
		$(RUN) -m midac datasheet $$source --run $(BUILD)/signoff/$$config --out $(1)/$$(basename $$source) || exit 1; \
	done
endef

# Datasheet pages from their sources and the last signoff run of each page's configuration
datasheets: $(BUILD)/setup.stamp
	$(call write_pages,doc)

# Pages and pictures written again into build/pages, which must equal the committed ones
pages: $(GDS)
	rm -rf $(BUILD)/pages
	mkdir -p $(BUILD)/pages
	$(RUN) scripts/cell_pictures.py --out $(BUILD)/pages/pictures
	@# Figures of runs outside CI are drawn by hand, so the pages take the committed ones
	cp -r doc/figures $(BUILD)/pages/figures
	$(call write_pages,$(BUILD)/pages)
	@status=0; for page in $(wildcard doc/source/*.rst); do \
		name=$$(basename $$page); \
		cmp -s doc/$$name $(BUILD)/pages/$$name || { \
			echo "make: doc/$$name differs from the page written from this run:"; \
			diff -u doc/$$name $(BUILD)/pages/$$name | head -n 20; status=1; }; \
	done; \
	for name in $$( (ls doc/pictures; ls $(BUILD)/pages/pictures) | sort -u); do \
		cmp -s doc/pictures/$$name $(BUILD)/pages/pictures/$$name || { \
			echo "make: doc/pictures/$$name differs from the picture drawn now"; status=1; }; \
	done; \
	[ $$status = 0 ] && echo "make: every page and picture equals the one written from this run"; \
	[ $$status = 0 ] || echo "make: run make datasheets and make pictures, and commit what they write"; \
	exit $$status

test: all
	$(RUN) -m pytest -q
	$(RUN) -m midac check-layout
	@status=0; for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "make: pages"; $(MAKE) --no-print-directory pages || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
