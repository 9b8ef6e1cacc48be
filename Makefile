# midac build and tests

PYTHON ?= python3
BUILD := build
STUDY := tests/fixtures/study_matrices.txt
CELLS := cap_array_6_14_centroid_correlated
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard midac/*.py)

.PHONY: all test clean

all: $(GDS)

# Install the package and its test tools
$(BUILD)/setup.stamp: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p $(BUILD) && touch $@

# Study arrays, drawn from the copied matrices
$(BUILD)/gds/cap_array_6_14_centroid_correlated.gds: $(BUILD)/setup.stamp $(SOURCES) $(STUDY) cells/cap_array_6_14_centroid_correlated.spice
	$(PYTHON) -m midac array --study $(STUDY) --pick 6/14:d --name $(basename $(notdir $@)) \
		--schematic cells/$(basename $(notdir $@)).spice --out $@

test: all
	$(PYTHON) -m pytest -q
	@status=0; for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
