BUILD ?= build
JOBS ?= $(shell nproc)
PYTHON ?= $(or $(PYTHON_EXE),python3)
TOOLS := $(BUILD)/cmake
VENV := $(BUILD)/venv
VPYTHON := $(VENV)/bin/python
STICKS := $(sort $(wildcard cells/*.stick))
MODELS := $(sort $(wildcard verilog/*.v))
TYPICAL := lib/zarth_tt_1p20V_25C.lib

.PHONY: library tools cells liberty verilog test views header_study block signoff clean

library: cells liberty verilog

# liberty-parser for char/libreader.py, beside the packages that $(PYTHON) sees
$(VPYTHON):
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VPYTHON) -m pip install --quiet --disable-pip-version-check liberty-parser==0.0.29
	$(VPYTHON) -c 'import klayout.db, liberty.parser'

tools: $(VPYTHON)
	cmake -S . -B $(TOOLS) -DCMAKE_BUILD_TYPE=Release -DZARTH_PYTHON=$(abspath $(VPYTHON))
	cmake --build $(TOOLS) -j $(JOBS)

# the stamps are made in a second make, once the tools are built, so that make test after make library
# draws and characterises again only what changed
cells: tools
	$(MAKE) $(BUILD)/cells.stamp

$(BUILD)/cells.stamp: $(STICKS) tech/template.json rules/hardening.json $(TOOLS)/zarthgen
	$(TOOLS)/zarthgen --template tech/template.json --hardening rules/hardening.json --out $(BUILD) $(STICKS)
	touch $@

# extracts the cells with signoff extract, then characterises both corners
liberty: cells
	$(MAKE) $(BUILD)/liberty.stamp

$(BUILD)/liberty.stamp: $(BUILD)/cells.stamp char/cells.json char/corners.json signoff/zarth.toml $(TOOLS)/zarthchar
	$(TOOLS)/zarthchar --corners char/corners.json --cells char/cells.json --lef $(BUILD)/lef/zarth.lef \
	    --config signoff/zarth.toml --extracted $(BUILD)/extracted --out $(BUILD) --jobs $(JOBS)
	touch $@

# specify delays come from the committed typical Liberty
verilog: $(VPYTHON)
	$(VPYTHON) char/specify.py --lib $(TYPICAL) --out $(BUILD)/verilog $(MODELS)

test: library
	ctest --test-dir $(TOOLS) --output-on-failure -j $(JOBS)

# committed views, compared with the built ones by [[rebuilt]]
views: cells liberty
	cp $(BUILD)/lef/zarth.lef $(BUILD)/lef/zarth_site.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	$(MAKE) verilog
	cp $(BUILD)/verilog/*.v verilog/

# draws into build/study whatever BUILD is, because signoff/header_study.toml names that folder
header_study: tools
	$(PYTHON) benches/header_study/study.py --zarthgen $(TOOLS)/zarthgen --work $(BUILD)/header_study

# the block writes to build/block whatever BUILD is, because signoff/zarth.toml names that folder
block: cells
	$(MAKE) -C blocks/shiftreg16 PYTHON=$(PYTHON)

signoff: library block
	signoff run signoff/zarth.toml

clean:
	rm -rf $(BUILD)
