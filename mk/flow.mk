# Logic through the stock asap7 flow, and the routed layout's plot

FLOW_WORK := build/flow

.PHONY: flow layout-plot times-test

flow:
	flow/run.sh

# the routed layout of a fresh run
layout-plot: flow
	$(PYTHON_EXE) scripts/plot_layout.py $(FLOW_WORK) doc/plots/layout.png

# the parse of bash's times that flow/run.sh and .ci/run share, part of make test
times-test:
	sh scripts/test_times_cpu.sh

test-steps: times-test
