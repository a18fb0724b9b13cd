# openvaf defaults to the host cpu, so the target is pinned to generic x86-64
OPENVAF ?= openvaf
OPENVAF_FLAGS ?= --target_cpu generic
MODEL_OSDI := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: model-osdi
model-osdi: $(MODEL_OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	$(OPENVAF) $(OPENVAF_FLAGS) $< -o $@
