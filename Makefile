# vanquad build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DESIGNS := design/iq_downconverter.toml design/variants.toml
CONFIG := signoff/iq_downconverter.toml
BLOCK := iq_downconverter
REDUCED := build/reduced/$(BLOCK).spice
# Keep VDD's wiring, because shorting it raised the gain of the stand-in block by 0.03 dB at tt
BLOCK_DC_NETS := VSS IBIAS TG VREF IBI IBQ \
	xi_xtail_n1 xi_xtail_n2 xi_bias xi_xloop_t xi_xloop_x xi_xloop_y \
	xq_xtail_n1 xq_xtail_n2 xq_bias xq_xloop_t xq_xloop_x xq_xloop_y
BLOCK_JOINED_NETS := xi_tail xq_tail

.PHONY: all venv views netlists pictures rules reduced signoff parasitics test clean

all: signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# Draw every cell into build/
views: venv
	rm -rf build/gds build/netlists
	for design in $(DESIGNS); do \
		$(PY) -m vanquad.views $$design --gds build/gds --netlists build/netlists || exit 1; \
	done

# Refresh the committed netlists from the build
netlists: views
	rm -f netlists/*.spice
	cp build/netlists/*.spice netlists/

pictures: views
	$(PY) -m vanquad.picture build/gds/diff_pair.gds build/gds/switching_quad.gds \
		build/gds/diff_pair_pmos.gds build/gds/bleeder.gds build/gds/tail_mirror.gds \
		build/gds/if_load.gds build/gds/bleeder_loop.gds build/gds/gilbert.gds \
		build/gds/polyphase.gds build/gds/rf_coupler.gds build/gds/vref_divider.gds \
		build/gds/iq_downconverter.gds --out doc/pictures

# Check the project's own layout rules on every built cell
rules: views
	$(PY) -m vanquad.rules $(DESIGNS) --gds build/gds --netlists build/netlists

# Extract the block and collapse its DC nets, once the configuration signs off on the reduced netlist
reduced: views
	@if grep -q '$(REDUCED)' $(CONFIG); then \
		signoff extract -D reduced= $(CONFIG) $(BLOCK) || exit 1; \
		$(PY) -m vanquad.reduce build/extracted/$(BLOCK).spice $(REDUCED) --nets $(BLOCK_DC_NETS) \
			--join $(BLOCK_JOINED_NETS) || exit 1; \
	else \
		echo "reduced: $(CONFIG) does not name $(REDUCED), so nothing is reduced"; \
	fi

signoff: reduced
	signoff run $(CONFIG)

# Report the wiring capacitance of every port net from the last signoff run
parasitics: venv
	$(PY) -m vanquad.parasitics $(CONFIG) --out runs/parasitics.md

test: venv
	$(PY) -m pytest

clean:
	rm -rf build
