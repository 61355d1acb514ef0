# Datasheet plots and result tables from a sign-off run (matplotlib is needed for the plots)

SIGNOFF_RUN ?= build/signoff/asstrim
# Extra runs for a bench's points, as BENCH=FOLDER, searched before SIGNOFF_RUN
PLOT_FROM ?=
RUN_LABEL ?= the sign-off run in $(SIGNOFF_RUN)

.PHONY: plots datasheet

plots:
	$(PYTHON) scripts/plots.py $(SIGNOFF_RUN) doc $(addprefix --from ,$(PLOT_FROM))

datasheet:
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_RUN) doc/datasheet.md --label "$(RUN_LABEL)"
