# vanquad build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DESIGNS := design/iq_downconverter.toml design/variants.toml
CONFIG := signoff/iq_downconverter.toml
# Cells whose rows are judged on a reduced extraction, and the nets that each reduction collapses or joins
REDUCED := iq_downconverter gilbert
# Keep VDD's and the IF nets' wiring, because shorting either raised the laid-out block's gain by 0.12 to 0.13 dB
# at tt; the coupler common modes rfcm and locm left every figure within 0.0001 dB and 0.001 degree
DC_NETS_iq_downconverter := VSS IBIAS tg vref ibi ibq pd rt ls rfcm locm \
	xi_xtail_n2 xi_bias xi_xloop_t xi_xloop_x xi_xloop_y \
	xq_xtail_n2 xq_bias xq_xloop_t xq_xloop_x xq_xloop_y
JOINED_NETS_iq_downconverter := xi_tail xq_tail
DC_NETS_gilbert := VSS IBIAS TG VREF IB xtail_n1 xtail_n2 bias xloop_t xloop_x xloop_y
JOINED_NETS_gilbert := tail

.PHONY: all venv views netlists pictures rules reduced signoff parasitics loop-search test clean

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

# Extract the reduced cells with Magic, emptying the variables that name the reduced netlists so that
# signoff extract does not read the files being rebuilt, and collapse their DC nets
reduced: views
	signoff extract -D reduced_block= -D reduced_gilbert= $(CONFIG) $(REDUCED)
	mkdir -p build/reduced
	for cell in $(REDUCED); do \
		$(MAKE) --no-print-directory reduce-$$cell || exit 1; \
	done

reduce-%:
	$(PY) -m vanquad.reduce build/extracted/$*.spice build/reduced/$*.spice --nets $(DC_NETS_$*) \
		--join $(JOINED_NETS_$*)

signoff: reduced
	signoff run $(CONFIG)

# Report the wiring capacitance of every port net from the last signoff run
parasitics: venv
	$(PY) -m vanquad.parasitics $(CONFIG) --out runs/parasitics.md

# Size the common-mode loop: a fixed draw of trials, then the design's own loop on more mismatch samples
loop-search: venv
	$(PY) -m vanquad.loop_search --trials 24 --samples 6 --seed 2026 --out runs/loop_search.csv
	$(PY) -m vanquad.loop_search --trial sense_w=6 --samples 40 --out runs/loop_chosen.csv

test: venv
	$(PY) -m pytest

clean:
	rm -rf build
