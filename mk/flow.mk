# Logic through the stock asap7 flow, and the routed layout's plot

FLOW_WORK := build/flow

.PHONY: flow layout-plot

flow:
	flow/run.sh

# the plot of the last flow run, which make flow must have left
layout-plot: flow
	$(PYTHON_EXE) scripts/plot_layout.py $(FLOW_WORK) doc/plots/layout.png
