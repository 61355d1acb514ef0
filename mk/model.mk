# Verilog-A model of VREF: the compiled model that the benches load, and its long records

OPENVAF ?= openvaf
MODEL_OSDI := build/model/asstrim.osdi

.PHONY: model model-records

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/asstrim.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# VREF against code 0 to 31 and supply 1.62 to 1.98 V over temperature, from the model fitted at tt by its bench
model-records: model rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/runs/model_records
	$(PYTHON) scripts/model_records.py build/runs/model_records doc/model-records.md
