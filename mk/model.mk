# the model fitted at one corner, for the calibration sweep and the datasheet
MODEL_CONFIG ?= signoff/sibling_ota.toml
MODEL_DIR := build/model
MODEL_RUN = $(MODEL_DIR)/run/spec/model_fit/$(CORNER)

.PHONY: model

# the fit is kept when its row misses, and the target still fails
model: check-corner layout
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)
	status=0; \
	signoff sim $(MODEL_CONFIG) model_fit --corner $(CORNER) --out $(MODEL_DIR)/run \
	    > $(MODEL_DIR)/signoff.log 2>&1 || status=$$?; \
	cat $(MODEL_DIR)/signoff.log; \
	cp $(MODEL_RUN)/ota_model.spice $(MODEL_RUN)/ota_model.osdi $(MODEL_DIR)/ || exit 1; \
	cp $(MODEL_RUN)/command.log $(MODEL_DIR)/figures.txt || exit 1; \
	exit $$status
