# ------------------------------------------------------------------
# Makefile    build and check the tp cell library
# ------------------------------------------------------------------

PYTHON_312 ?= /root/.pyenv/versions/3.12.1/bin/python
VENV       := .venv
PY         := $(VENV)/bin/python
UV         := build/uv/bin/uv
export UV_CACHE_DIR := $(CURDIR)/build/cache/uv

PAD_CELLS  := tp_pad_tol25 tp_pad_conv
ROW_CELLS  := tp_dfrq_1 tp_xor2_1 tp_mux2_1 tp_inv_1 tp_clkbuf_4 tp_fill_1 tp_fill_2
CELLS      := $(PAD_CELLS) $(ROW_CELLS)
SAMPLES    := build/prbs/txd.txt
CORNERS    := tt ss ff
GDS        := $(CELLS:%=build/gds/%.gds)
LEF        := $(CELLS:%=build/lef/%.lef)
EXTRACTED  := $(CELLS:%=build/extracted/%.spice)
LIBS       := $(CORNERS:%=build/lib/tp_%.lib)
MODELS     := $(CELLS:%=build/verilog/%.v)
LAYOUT_LIB := $(filter-out layout/tp_%.py,$(wildcard layout/*.py))
RING       := build/gds/tp_ring_seg.gds

.PHONY: all setup views lef models lib compare prbs platform slice picture test signoff clean

all: views slice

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

views: $(GDS) $(LEF) $(RING)

build/gds/%.gds: layout/%.py $(LAYOUT_LIB) | setup
	$(PY) -m layout.$* -o $@

build/lef/%.lef: build/gds/%.gds cells/%.cdl tpad/lef.py | setup
	$(PY) -m tpad.lef $< --cell $* --schematic cells/$*.cdl $(if $(filter $*,$(ROW_CELLS)),--site CoreSite) -o $@

# the ring segment reads the kit's I/O cells from its GDS as it builds
$(RING): layout/tp_ring_seg.py build/gds/tp_pad_tol25.gds build/lef/tp_pad_tol25.lef layout/kit.py layout/kitlef.py layout/frame.py | setup
	$(PY) -m layout.tp_ring_seg --pad build/gds/tp_pad_tol25.gds --pad-lef build/lef/tp_pad_tol25.lef -o $@

# committed abstracts are copies of the built ones
lef: $(LEF)
	cp $(LEF) lef/

# ==================================================================
# Extraction, Liberty and Verilog models
# ==================================================================

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract signoff/tp.toml $*

# a row cell's schematic as ngspice reads it, for characterising before its layout exists
build/schematic/%.spice: cells/%.cdl
	mkdir -p build/schematic
	sed -e 's/^[Mm]/X&/' $< > $@

# The corners share one pool of runs on every core that the process may
# use, so that no core waits for the last runs of a corner.
$(LIBS) &: $(EXTRACTED) $(wildcard tpad/char/*.py) tpad/cells.toml signoff/tp.toml signoff/tp.limits.toml | setup
	$(PY) -m tpad.char --config signoff/tp.toml --cells tpad/cells.toml --corner $(CORNERS) \
	    --netlist 'build/extracted/{cell}.spice' --folder build/char -o 'build/lib/tp_{corner}.lib'

build/verilog/%.v: build/lib/tp_tt.lib tpad/verilog.py tpad/cells.toml | setup
	$(PY) -m tpad.verilog --cells tpad/cells.toml --liberty $< --folder build/verilog --only $*

models: $(LIBS) $(MODELS)

# committed Liberty and models are copies of the built ones
lib: models
	cp $(LIBS) lib/
	cp $(MODELS) verilog/

# the datasheet's table of the row cells beside the kit's, from the committed typical Liberty
KIT_TT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

compare: | setup
	$(PY) -m tpad.compare --ours lib/tp_tt.lib --kit $(KIT_TT) --slew-ns 0.1 --load-pf 0.01 -o doc/row_compare.rst

# ==================================================================
# PRBS slice against the LFSR model
# ==================================================================

build/prbs/tb_prbs_slice.vvp: rtl/tp_prbs_slice.v tests/tb_prbs_slice.v
	mkdir -p build/prbs
	iverilog -g2012 -Wall -o $@ $^

# TXD from reset, one sample a bit, must equal x^7 + x^6 + 1 from 7'b0000001
prbs: build/prbs/tb_prbs_slice.vvp | setup
	rm -f $(SAMPLES)
	vvp -n $< +samples=$(SAMPLES)
	$(PY) -m tpad.prbs --samples $(SAMPLES) --polynomial 7,6 --reset 0000001 --latency 1 --bits 254

# ==================================================================
# ORFS platform of the row cells
# ==================================================================

# the kit's technology files beside this library's cells
KIT_PLATFORM   := $(FLOW_HOME)/platforms/ihp-sg13g2
PLATFORM_DIR   := build/flow/platform
KIT_FILES      := lef/sg13g2_tech.lef make_tracks.tcl setRC.tcl fastroute.tcl rcx_patterns.rules \
                  sg13g2.lyt sg13g2.lyp sg13g2.map fill.json drc/sg13g2_minimal.lydrc drc/sg13g2_maximal.lydrc
OWN_FILES      := config.mk pdn.tcl tapcell.tcl cells_map.v cts.tcl resize.tcl
PLATFORM_FILES := $(KIT_FILES:%=$(PLATFORM_DIR)/%) $(OWN_FILES:%=$(PLATFORM_DIR)/%) \
                  $(PLATFORM_DIR)/lef/tp_row.lef $(PLATFORM_DIR)/cdl/tp_row.cdl \
                  $(ROW_CELLS:%=$(PLATFORM_DIR)/gds/%.gds) $(CORNERS:%=$(PLATFORM_DIR)/lib/tp_%.lib)

platform: $(PLATFORM_FILES)

$(KIT_FILES:%=$(PLATFORM_DIR)/%): $(PLATFORM_DIR)/%: $(KIT_PLATFORM)/%
	mkdir -p $(@D)
	cp $< $@

$(OWN_FILES:%=$(PLATFORM_DIR)/%): $(PLATFORM_DIR)/%: flow/platform/%
	mkdir -p $(@D)
	cp $< $@

$(PLATFORM_DIR)/gds/%.gds: build/gds/%.gds
	mkdir -p $(@D)
	cp $< $@

$(PLATFORM_DIR)/lib/%.lib: lib/%.lib
	mkdir -p $(@D)
	cp $< $@

# One LEF of the row cells' macros. It starts with the kit's CoreSite,
# which the kit defines in its cell LEF and not in its tech LEF.
$(PLATFORM_DIR)/lef/tp_row.lef: $(KIT_PLATFORM)/lef/sg13g2_stdcell.lef $(ROW_CELLS:%=lef/%.lef)
	mkdir -p $(@D)
	printf 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n' > $@
	sed -n '/^SITE *CoreSite/,/^END *CoreSite/p' $< >> $@
	for lef in $(filter-out $<,$^); do echo; sed -n '/^MACRO /,/^END /p' $$lef; done >> $@
	printf '\nEND LIBRARY\n' >> $@

$(PLATFORM_DIR)/cdl/tp_row.cdl: $(ROW_CELLS:%=cells/%.cdl)
	mkdir -p $(@D)
	cat $^ > $@

# ==================================================================
# PRBS slice, placed and routed by ORFS
# ==================================================================

SLICE_RESULTS := build/flow/results/ihp-sg13g2/tp_prbs_slice/base
SLICE_LOGS    := build/flow/logs/ihp-sg13g2/tp_prbs_slice/base
SLICE_STAGES  := synth floorplan place cts route finish
ORFS          := TMPDIR=$(CURDIR)/build/flow/tmp HOME=$(CURDIR)/build/flow/home $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
                 DESIGN_CONFIG=$(CURDIR)/flow/tp_prbs_slice/config.mk NUM_CORES=2 \
                 OPENROAD_EXE=$$(command -v openroad) YOSYS_EXE=$$(command -v yosys)

slice: $(SLICE_RESULTS)/6_final.gds

# Every run starts clean, because ORFS does not follow its configuration.
# Its tools' scratch files and settings go to build/flow, not /tmp and HOME.
# Timing is not repaired on this library, so the final slack is checked.
$(SLICE_RESULTS)/6_final.gds: $(PLATFORM_FILES) $(wildcard flow/tp_prbs_slice/*) rtl/tp_prbs_slice.v lef/tp_pad_tol25.lef tpad/slack.py | setup
	rm -rf build/flow/logs build/flow/objects build/flow/reports build/flow/results build/flow/tmp
	mkdir -p build/flow/tmp build/flow/home
	for stage in $(SLICE_STAGES); do $(ORFS) $$stage || exit 1; done
	$(ORFS) elapsed
	$(PY) -m tpad.slack $(SLICE_LOGS)/6_report.json || { rm -f $@; exit 1; }

# the routed layout as a picture, not part of CI
picture: build/flow/tp_prbs_slice.png

build/flow/tp_prbs_slice.png: $(SLICE_RESULTS)/6_final.gds flow/picture.py
	mkdir -p build/flow/home
	QT_QPA_PLATFORM=offscreen HOME=$(CURDIR)/build/flow/home klayout -z -r flow/picture.py -rd gds=$< -rd layers=$(PLATFORM_DIR)/sg13g2.lyp -rd out=$@

# ==================================================================
# Tests and sign-off
# ==================================================================

test: views models prbs slice
	$(PY) -m pytest tests -q
	signoff run signoff/tp.toml

clean:
	rm -rf build/gds build/lef build/signoff build/extracted build/char build/lib build/verilog build/prbs build/flow
