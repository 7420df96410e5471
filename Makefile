CELLS := ovs_inv_1 ovs_tap ovs_tie ovs_keepbias
CASES := island_pmos thin_input dcvs_thin
KIT := ihp-sg13g2
BUILD := build
OVGEN := $(BUILD)/cmake/ovgen
JOBS ?= $(shell nproc)
CMAKE_FLAGS ?= -DCMAKE_BUILD_TYPE=Release

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/ovs_hv.lef
CASE_VIEWS := $(CASES:%=$(BUILD)/cases/gds/%.gds) $(CASES:%=$(BUILD)/cases/lef/%.lef)

.PHONY: all tools cells views cases lef check test signoff bench clean

all: views

# TOOLS
# ovgen needs z3, toml++ and nlohmann-json from Debian's packages.
tools: $(OVGEN)

$(OVGEN): CMakeLists.txt $(shell find src tests -name '*.cpp' -o -name '*.h' -o -name CMakeLists.txt)
	@./scripts/install-packages
	cmake -S . -B $(BUILD)/cmake $(CMAKE_FLAGS)
	cmake --build $(BUILD)/cmake -j $(JOBS)
	@touch $@

# CELLS
cells: $(GDS)
views: $(GDS) $(LEF)

define cell_rule
$(BUILD)/gds/$(1).gds $(BUILD)/lef/$(1).lef &: cells/$(1)/$(1).toml cells/$(1)/$(1).spice $(OVGEN)
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	$(OVGEN) --kit $(KIT) --cell cells/$(1)/$(1).toml --gds $(BUILD)/gds/$(1).gds --lef $(BUILD)/lef/$(1).lef
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(cell))))

$(BUILD)/lef/ovs_hv.lef: $(OVGEN)
	@mkdir -p $(BUILD)/lef
	$(OVGEN) --kit $(KIT) --site-lef $@

# CASE CELLS
# Test cells from tests/cases/, judged beside the library by signoff/cases.toml.
cases: $(CASE_VIEWS)

define case_rule
$(BUILD)/cases/gds/$(1).gds $(BUILD)/cases/lef/$(1).lef &: tests/cases/$(1)/$(1).toml tests/cases/$(1)/$(1).spice $(OVGEN)
	@mkdir -p $(BUILD)/cases/gds $(BUILD)/cases/lef
	$(OVGEN) --kit $(KIT) --cell tests/cases/$(1)/$(1).toml --gds $(BUILD)/cases/gds/$(1).gds --lef $(BUILD)/cases/lef/$(1).lef
endef
$(foreach cell,$(CASES),$(eval $(call case_rule,$(cell))))

# Copies the rebuilt LEF over the committed views; commit the result.
lef: $(LEF)
	cp $(LEF) lef/

# CHECKS
test: $(OVGEN) views
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)

signoff: views
	signoff run signoff/ovshift.toml

check: test signoff

clean:
	rm -rf $(BUILD)

# BENCHMARK
BENCH_CASES := chain_2 chain_4 chain_8 chain_16 dcvs lc2_nets lc2_mended
BENCH_SIZINGS := $(BENCH_CASES) $(BENCH_CASES:%=%_resized)

bench: $(OVGEN)
	./scripts/bench --ovgen $(OVGEN) --out $(BUILD)/bench \
	    $(foreach case,$(BENCH_SIZINGS),tests/cases/bench/$(case)/$(case).toml) \
	    $(foreach case,$(CASES),tests/cases/$(case)/$(case).toml) \
	    $(foreach cell,$(CELLS),cells/$(cell)/$(cell).toml)
