# Link simulator around the Verilator model of rx_logic

VERILATOR      ?= verilator
VERILATOR_ROOT ?= $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
LINKSIM_RTL    := $(wildcard rtl/*.sv)
VERILATED      := $(BUILD)/verilated
VL_LIBS        := $(VERILATED)/libVrx_logic.a $(VERILATED)/libverilated.a
LINKSIM_FLAGS  := $(CPPFLAGS) -Imodel/linksim -I$(VERILATED) -isystem $(VERILATOR_ROOT)/include \
                  -isystem $(VERILATOR_ROOT)/include/vltstd
LINKSIM_HDR    := $(wildcard model/linksim/*.hpp) $(wildcard model/include/jelvar/*.hpp)
LINKSIM_LIB    := $(BUILD)/lib/liblinksim.a
LINKSIM_APPS   := $(BUILD)/bin/logic_bench $(BUILD)/bin/linksim_speed

.PHONY: logic-bench linksim-speed

all: $(LINKSIM_APPS)

# one verilator run makes both libraries; the stamp keeps make from running it twice
$(VERILATED)/stamp: $(LINKSIM_RTL)
	@mkdir -p $(@D)
	$(VERILATOR) --cc --build -j 1 -O3 --top-module rx_logic -Mdir $(VERILATED) \
	  -CFLAGS "-std=c++17 -O2" $(LINKSIM_RTL)
	touch $@

$(VL_LIBS): $(VERILATED)/stamp

$(BUILD)/obj/linksim/%.o: model/linksim/%.cpp $(LINKSIM_HDR) $(VERILATED)/stamp
	@mkdir -p $(@D)
	$(CXX) $(LINKSIM_FLAGS) $(CXXFLAGS) -c $< -o $@

$(LINKSIM_LIB): $(BUILD)/obj/linksim/logic_link.o
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/bin/logic_bench $(BUILD)/bin/linksim_speed: $(BUILD)/bin/%: $(BUILD)/obj/linksim/%.o $(LINKSIM_LIB) $(VL_LIBS) $(LIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $< $(LINKSIM_LIB) $(VL_LIBS) $(LIB) -pthread -o $@

# the logic's bench as signoff runs it, without signoff
logic-bench: $(BUILD)/bin/logic_bench
	$(BUILD)/bin/logic_bench

linksim-speed: $(BUILD)/bin/linksim_speed
	$(BUILD)/bin/linksim_speed

# the model and offset benches run the logic, so they link the Verilator model too
$(BUILD)/bin/jelvar_bench $(BUILD)/bin/offset_bench: $(BUILD)/bin/%: model/app/%.cpp $(LINKSIM_LIB) $(VL_LIBS) $(LIB)
	@mkdir -p $(@D)
	$(CXX) $(LINKSIM_FLAGS) $(CXXFLAGS) $< $(LINKSIM_LIB) $(VL_LIBS) $(LIB) -pthread -o $@
