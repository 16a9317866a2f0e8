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

.PHONY: all unit lane test phase-sweep clean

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
	  passed=$$(sed -n 's/^\[  PASSED  \] \([0-9]*\) test.*/\1/p' $(BUILD)/unit.log); \
	  failed=$$(sed -n 's/^\[  FAILED  \] \([0-9]*\) test.*/\1/p' $(BUILD)/unit.log); \
	  echo "unit: $${passed:-0} passed, $${failed:-0} failed"; exit $$status

lane: all
	signoff sim $(CONFIG) lane --corner tt

# whole sign-off; SIGNOFF FAIL and ERROR exit non-zero
test: all unit rtl-lint rtl-bench
	@echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

# R6: the transistor lane at tt with the clock 0.1 UI either side of the model's phase
phase-sweep: all
	@for offset in -0.1 0 0.1; do \
	  JELVAR_PHASE_OFFSET_UI=$$offset signoff sim $(CONFIG) lane --corner tt \
	    --out $(BUILD)/phase_sweep/$$offset | sed -n 1p; \
	done

clean:
	rm -rf build
-include mk/rtl.mk
-include mk/linksim.mk
