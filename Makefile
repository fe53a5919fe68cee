PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/leaf.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup main test pytest signoff tables rebuilt-tables switch bias layout layout-png

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole circuit at the typical corner: held error and fast settling error
main: setup
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(SIGNOFF) sim $(CONFIG) settle_fast --corner tt

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# signoff exits non-zero on SIGNOFF FAIL and SIGNOFF ERROR
signoff: rebuilt-tables layout
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

tables:
	$(PYTHON) sizing/gmid.py

# amplifier core from the kit's PCells; the GDS stays in build/
layout: setup
	$(PYTHON) layout/leaf_amp.py build/gds/leaf_amp.gds

# picture of the drawn core for the datasheet
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout HOME=$(CURDIR)/build klayout -zz \
		-rd gds=build/gds/leaf_amp.gds -rd png=doc/leaf_amp_layout.png -r layout/render.py

# fresh tables for signoff to compare with the committed ones
rebuilt-tables:
	$(PYTHON) sizing/gmid.py build/tables

# block benches without a row, one corner after another
switch bias:
	@for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) $@ --corner $$corner || exit 1; done
