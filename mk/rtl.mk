# Logic: lint, Icarus compile, Yosys synthesis, the reset test and the module testbenches

RTL_TOP   := rtl/rx_logic.sv
RTL_SRC   := rtl/rx_logic.sv rtl/rx_decode.sv rtl/prbs13q.sv rtl/offset_cal.sv rtl/thr_adapt.sv rtl/sign_search.sv \
             rtl/train_seq.sv rtl/rx_regs.sv
RTL_BUILD := $(BUILD)/logic
RTL_TB    := tb_prbs13q:rtl/prbs13q.sv \
             tb_rx_decode:rtl/rx_decode.sv,rtl/prbs13q.sv \
             tb_offset_cal:rtl/offset_cal.sv,rtl/sign_search.sv \
             tb_thr_adapt:rtl/thr_adapt.sv,rtl/sign_search.sv \
             tb_rx_logic:rtl/*.sv

.PHONY: rtl-lint reset-test rtl-bench rtl-bench-verilator

# abc hangs where TERM is unset and TMPDIR is long, so TMPDIR is set to /tmp
rtl-lint:
	@mkdir -p $(RTL_BUILD)
	$(PYTHON) rtl/prbs13q_seed.py > $(RTL_BUILD)/seed_rows.txt
	@sed -n "/function automatic logic \[12:0\] seed_row/,/endfunction/p" rtl/prbs13q.sv \
	  | sed -n "s/.*[0-9] *: return \(13'h[0-9a-f]*\);/\1/p" > $(RTL_BUILD)/seed_rows_rtl.txt
	@sed 's/[ ,]//g' $(RTL_BUILD)/seed_rows.txt | diff - $(RTL_BUILD)/seed_rows_rtl.txt \
	  || { echo "rtl-lint: seed rows in rtl/prbs13q.sv differ from rtl/prbs13q_seed.py"; exit 1; }
	verilator --lint-only -Wall -Irtl --top-module rx_logic $(RTL_TOP)
	iverilog -g2012 -o $(RTL_BUILD)/rx_logic.vvp $(RTL_SRC)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/yosys.log \
	  -p "read_slang $(RTL_SRC) --top rx_logic; synth -top rx_logic; check -assert; stat"
	@echo "rtl-lint: verilator, iverilog and yosys passed"

reset-test:
	bench/logic/reset_test.sh $(RTL_BUILD)

# each testbench closes with a line 'NAME: N passed, M failed'
rtl-bench:
	@mkdir -p $(RTL_BUILD)
	@status=0; for entry in $(RTL_TB); do \
	  bench=$${entry%%:*}; sources=$$(echo $${entry#*:} | tr ',' ' '); \
	  iverilog -g2012 -Ibench/logic -o $(RTL_BUILD)/$$bench.vvp bench/logic/$$bench.sv $$sources || { status=1; continue; }; \
	  vvp -n $(RTL_BUILD)/$$bench.vvp > $(RTL_BUILD)/$$bench.log 2>&1; run=$$?; \
	  grep -E '^[a-z0-9_]+: [0-9]+ passed, [0-9]+ failed$$' $(RTL_BUILD)/$$bench.log \
	    || { echo "$$bench: no result line"; status=1; }; \
	  grep -q ' 0 failed$$' $(RTL_BUILD)/$$bench.log || status=1; \
	  [ $$run -eq 0 ] || { echo "$$bench: exit $$run"; status=1; }; \
	done; exit $$status

# the whole-logic testbench again under Verilator, the simulator of the link model
rtl-bench-verilator:
	@mkdir -p $(RTL_BUILD)/verilator
	verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style -Irtl -Ibench/logic --top-module tb_rx_logic \
	  -Mdir $(RTL_BUILD)/verilator -o tb_rx_logic bench/logic/tb_rx_logic.sv $(RTL_SRC) > $(RTL_BUILD)/verilator/build.log
	@$(RTL_BUILD)/verilator/tb_rx_logic > $(RTL_BUILD)/tb_rx_logic_verilator.log 2>&1; run=$$?; \
	  cat $(RTL_BUILD)/tb_rx_logic_verilator.log; \
	  grep -Eq '^rx_logic: [0-9]+ passed, 0 failed$$' $(RTL_BUILD)/tb_rx_logic_verilator.log && [ $$run -eq 0 ]
