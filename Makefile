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

.PHONY: all unit lane test phase-sweep clean FORCE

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

lane: all
	signoff sim $(CONFIG) lane --corner tt

# whole sign-off; SIGNOFF FAIL and ERROR exit non-zero
test: all unit rtl-lint rtl-bench
	@echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

# The transistor lane with the bench clock 0.1 UI either side of the model's phase, at each
# corner of PHASE_CORNERS, one run a target so that make -j runs them side by side. Each run
# stays in build/phase_sweep/CORNER/OFFSET with its log beside it, and its figures are read from
# the bench's own output there, because signoff's summary line shortens a long list. A run that
# prints no symbol count (the bench failed) or has a symbol error fails the target. signoff's exit status is
# not used, because a row missed elsewhere sets it too.
PHASE_CORNERS ?= tt ss_hot ss_cold ff_cold
PHASE_RUNS    := $(foreach corner,$(PHASE_CORNERS),$(foreach offset,-0.1 0.1,$(BUILD)/phase_sweep/$(corner)/$(offset).result))

phase-sweep: $(PHASE_RUNS)
	@cat $^
	@! grep -q FAILED $^

$(BUILD)/phase_sweep/%.result: all FORCE
	@mkdir -p $(@D)
	@out=$(BUILD)/phase_sweep/$*; \
	JELVAR_PHASE_OFFSET_UI=$(*F) signoff sim $(CONFIG) lane --corner $(*D) --out $$out > $$out.log 2>&1; \
	figures=$$out/spec/lane/$(*D)/command.log; \
	errors=$$(sed -n 's/^symbol_errors = \([0-9][0-9]*\)$$/\1/p' $$figures 2>/dev/null | head -1); \
	compared=$$(sed -n 's/^symbols_compared = \([0-9][0-9]*\)$$/\1/p' $$figures 2>/dev/null | head -1); \
	if [ -n "$$errors" ] && [ -n "$$compared" ] && [ "$$errors" -eq 0 ]; then \
	  echo "phase-sweep $(*D) $(*F) UI: $$errors errors in $$compared symbols" > $@; \
	else \
	  echo "phase-sweep $(*D) $(*F) UI: FAILED ('$$errors' errors in '$$compared' symbols), see $$out.log" > $@; \
	fi

FORCE:

clean:
	rm -rf build
-include mk/rtl.mk
-include mk/linksim.mk
