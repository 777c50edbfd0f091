# ------------------------------------------------------------------
# Makefile    build and check the tp cell library
# ------------------------------------------------------------------

PYTHON_312 ?= /root/.pyenv/versions/3.12.1/bin/python
VENV       := .venv
PY         := $(VENV)/bin/python
UV         := build/uv/bin/uv
export UV_CACHE_DIR := $(CURDIR)/build/cache/uv

PAD_CELLS  := tp_pad_tol25 tp_pad_conv
GDS        := $(PAD_CELLS:%=build/gds/%.gds)
LEF        := $(PAD_CELLS:%=build/lef/%.lef)

.PHONY: all setup views lef test signoff clean

all: views

# ==================================================================
# Python environment
# ==================================================================

setup: $(VENV)/.done

$(UV):
	$(PYTHON_312) -m venv build/uv
	build/uv/bin/pip install --quiet uv

$(VENV)/.done: $(UV)
	$(UV) venv --allow-existing --python $(PYTHON_312) $(VENV)
	$(UV) pip install --python $(PY) 'gdsfactory~=9.51.0' 'gplugins[sax]~=2.1.0' pdk-schema scikit-rf 'liberty-parser~=0.0.29' pytest
	$(UV) pip install --python $(PY) --no-deps ihp-gdsfactory==2.0.1
	touch $@

# ==================================================================
# Layouts and abstracts
# ==================================================================

views: $(GDS) $(LEF)

build/gds/%.gds: layout/%.py layout/kit.py layout/mos.py layout/route.py layout/frame.py layout/pad.py | setup
	$(PY) -m layout.$* -o $@

build/lef/%.lef: build/gds/%.gds cells/%.cdl tpad/lef.py | setup
	$(PY) -m tpad.lef $< --cell $* --schematic cells/$*.cdl -o $@

# committed abstracts are copies of the built ones
lef: $(LEF)
	cp $(LEF) lef/

# ==================================================================
# Tests and sign-off
# ==================================================================

test: views
	signoff extract signoff/tp.toml tp_pad_tol25
	signoff extract signoff/tp.toml tp_pad_conv
	$(PY) -m pytest tests -q
	signoff run signoff/tp.toml

clean:
	rm -rf build/gds build/lef build/signoff build/extracted
