# Jelvar build, lane and sign-off

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic
CPPFLAGS += -Imodel/include
PYTHON   ?= /usr/bin/python3
CONFIG   := signoff/jelvar.toml

BUILD    ?= build
LIB_SRC  := $(wildcard model/src/*.cpp)
APP_SRC  := $(wildcard model/app/*.cpp)
TEST_SRC := $(wildcard model/test/*.cpp)
LIB_OBJ  := $(LIB_SRC:model/src/%.cpp=$(BUILD)/obj/src/%.o)
TEST_OBJ := $(TEST_SRC:model/test/%.cpp=$(BUILD)/obj/test/%.o)
APPS     := $(APP_SRC:model/app/%.cpp=$(BUILD)/bin/%)
LIB      := $(BUILD)/lib/libjelvar.a

.PHONY: all unit lane test test-steps packages-lane packages-test phase-sweep wire-doubling wire-doubling-test clean FORCE

# Debian packages that the lane and the whole test build from
PACKAGES_LANE := g++
PACKAGES_TEST := $(PACKAGES_LANE) libgtest-dev python3

all: $(APPS) $(BUILD)/bin/unit_tests

$(BUILD)/obj/src/%.o: model/src/%.cpp $(wildcard model/include/jelvar/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

$(BUILD)/obj/test/%.o: model/test/%.cpp $(wildcard model/include/jelvar/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

$(LIB): $(LIB_OBJ)
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/bin/%: model/app/%.cpp $(LIB)
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) $< $(LIB) -o $@

$(BUILD)/bin/unit_tests: $(TEST_OBJ) $(LIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(TEST_OBJ) $(LIB) -lgtest -lgtest_main -pthread -o $@

# unit tests, closing with a plain count line
unit: $(BUILD)/bin/unit_tests
	@$(BUILD)/bin/unit_tests --gtest_brief=1 > $(BUILD)/unit.log 2>&1; status=$$?; cat $(BUILD)/unit.log; \
	  ran=$$(sed -n 's/^\[==========\] \([0-9]*\) tests\{0,1\} from .* ran\..*/\1/p' $(BUILD)/unit.log); \
	  passed=$$(sed -n 's/^\[  PASSED  \] \([0-9]*\) test.*/\1/p' $(BUILD)/unit.log); \
	  echo "unit: $${passed:-0} passed, $$(( $${ran:-0} - $${passed:-0} )) failed of $${ran:-0}"; \
	  [ -n "$$ran" ] || status=1; exit $$status

packages-lane:
	sh scripts/install_packages.sh $(PACKAGES_LANE)

packages-test:
	sh scripts/install_packages.sh $(PACKAGES_TEST)

# the lane needs only its bench driver, so it builds without the unit tests
lane: packages-lane
	$(MAKE) $(BUILD)/bin/jelvar_bench
	signoff sim $(CONFIG) lane --corner tt

# whole sign-off; SIGNOFF FAIL and ERROR exit non-zero
test: packages-test
	$(MAKE) test-steps

test-steps: all unit wire-doubling-test rtl-lint rtl-bench
	@echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

# The transistor lane with the bench clock 0.1 UI either side of the model's phase, at each
# corner of PHASE_CORNERS, one run a target so that make -j runs them side by side. The offset
# goes in as the configuration's phase_offset_ui, and wire=1 keeps each run to the lane's plain
# case (the doubled-wire rows would add a second lane at ss_cold). Each run stays in
# build/phase_sweep/CORNER/OFFSET with its log beside it, and its figures are read from the
# bench's own output there, because signoff's summary line shortens a long list. A run that
# prints no symbol count (the bench failed), another phase offset than asked for, or a symbol
# error fails the target. signoff's exit status is not used, because a row missed elsewhere sets
# it too.
PHASE_CORNERS ?= tt ss_hot ss_cold ff_cold
PHASE_RUNS    := $(foreach corner,$(PHASE_CORNERS),$(foreach offset,-0.1 0.1,$(BUILD)/phase_sweep/$(corner)/$(offset).result))

phase-sweep: $(PHASE_RUNS)
	@cat $^
	@! grep -q FAILED $^

$(BUILD)/phase_sweep/%.result: all FORCE
	@mkdir -p $(@D)
	@out=$(BUILD)/phase_sweep/$*; \
	signoff sim $(CONFIG) lane --corner $(*D) --at wire=1 -D phase_offset_ui=$(*F) --out $$out > $$out.log 2>&1; \
	figures=$$out/spec/lane/$(*D)_wire_1.0/command.log; \
	offset=$$(sed -n 's/^phase_offset_ui = \([-0-9.eE+]*\)$$/\1/p' $$figures 2>/dev/null | head -1); \
	errors=$$(sed -n 's/^symbol_errors = \([0-9][0-9]*\)$$/\1/p' $$figures 2>/dev/null | head -1); \
	compared=$$(sed -n 's/^symbols_compared = \([0-9][0-9]*\)$$/\1/p' $$figures 2>/dev/null | head -1); \
	if [ -n "$$errors" ] && [ -n "$$compared" ] && [ "$$errors" -eq 0 ] && \
	   $(PYTHON) -c "import sys; sys.exit(abs(float(sys.argv[1]) - float(sys.argv[2])) > 1e-9)" "$$offset" "$(*F)" 2>/dev/null; then \
	  echo "phase-sweep $(*D) $(*F) UI: $$errors errors in $$compared symbols" > $@; \
	else \
	  echo "phase-sweep $(*D) $(*F) UI: FAILED ('$$errors' errors in '$$compared' symbols at '$$offset' UI), see $$out.log" > $@; \
	fi

# Every block bench and the lane at wire 1 and wire 2, at each corner of WIRE_CORNERS where the
# bench has a row, one run a target so that make -j runs them side by side. Each run stays in
# WIRE_DIR/BENCH/CORNER/wireN with its log beside it. Both runs set wire with --at, because
# signoff sim also runs every case of the bench's rows with `at`, and a plain run would repeat the
# wire-2 case of the rows kept at doubled wire loads. -j 1 keeps each target to one ngspice.
# signoff's exit status is not used, because a row missed at wire 2 sets it too: a run fails when
# a row of it was not measured or the bench printed no cpu_s. scripts/wire_doubling.py then
# writes doc/wire_doubling.rst from the runs' own output, failed runs included, before the
# target fails.
WIRE_CORNERS ?= tt ss_hot ss_cold ff_cold
WIRE_BENCHES ?=
WIRE_DIR     ?= $(BUILD)/wire_doubling
ifneq ($(filter wire-doubling,$(MAKECMDGOALS)),)
WIRE_LIST    := $(shell $(PYTHON) scripts/wire_doubling.py runs --config $(CONFIG) --corners "$(WIRE_CORNERS)" --benches "$(WIRE_BENCHES)" || echo LISTFAILED)
ifneq ($(filter LISTFAILED,$(WIRE_LIST)),)
$(error wire-doubling: scripts/wire_doubling.py could not list the runs)
endif
ifeq ($(WIRE_LIST),)
$(error wire-doubling: no bench has a row at $(WIRE_CORNERS))
endif
endif
WIRE_RUNS    := $(foreach run,$(WIRE_LIST),$(WIRE_DIR)/$(run)/wire1.result $(WIRE_DIR)/$(run)/wire2.result)
WIRE_COMMAND := $(strip make wire-doubling $(foreach name,WIRE_CORNERS WIRE_BENCHES WIRE_DIR,$(if $(filter command line,$(origin $(name))),$(name)="$($(name))")))

wire-doubling: $(WIRE_RUNS)
	@cat $^
	$(PYTHON) scripts/wire_doubling.py report --config $(CONFIG) --corners "$(WIRE_CORNERS)" --benches "$(WIRE_BENCHES)" \
	  --runs $(WIRE_DIR) --out doc/wire_doubling.rst --command '$(WIRE_COMMAND)'
	@! grep -q FAILED $^

$(WIRE_DIR)/%.result: all FORCE
	@mkdir -p $(@D); rm -f $@
	@out=$(WIRE_DIR)/$*; bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	case $(*F) in wire1) wire=1;; wire2) wire=2;; *) echo "wire-doubling: no wire in $*"; exit 1;; esac; \
	rm -rf $$out; signoff sim $(CONFIG) $$bench --corner $$corner --at wire=$$wire -j 1 --out $$out > $$out.log 2>&1; \
	case_dir=$$out/spec/$$bench/$${corner}_wire_$$wire.0; \
	cpu=$$(sed -n 's/^cpu_s = \([0-9.eE+-]*\)$$/\1/p' $$case_dir/post.log $$case_dir/command.log 2>/dev/null | tail -1); \
	if [ -n "$$cpu" ] && ! grep -q "not measured" $$out.log; then \
	  echo "wire-doubling $$bench $$corner $(*F): ran, cpu_s $$cpu" > $@; \
	else \
	  echo "wire-doubling $$bench $$corner $(*F): FAILED, see $$out.log" > $@; \
	fi

wire-doubling-test:
	$(PYTHON) scripts/test_wire_doubling.py

FORCE:

clean:
	rm -rf build
-include mk/rtl.mk
-include mk/linksim.mk
-include mk/flow.mk
