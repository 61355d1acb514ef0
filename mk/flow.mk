# The logic through the stock OpenROAD flow on sky130hd, in build/flow

.PHONY: flow

flow:
	bash flow/run.sh
