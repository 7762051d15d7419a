# Olidec

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_BLOCKS := spice/step_dac.spice spice/ratio_trim.spice spice/gilbert_quad.spice spice/commutator.spice

.PHONY: all install rtl model layout netlist extracted unit chain test flow datasheet level_sweep clean

all: chain

install:
	bash .ci/install

rtl: build/rtl/olidec_reg.vvp

build/rtl/olidec_reg.vvp: rtl/olidec_reg.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# The real-number model with the register and its driver
model: build/model/model.vvp

build/model/model.vvp: rtl/olidec_reg.sv model/olidec_model.sv model/model_tb.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

# Draw the datasheet's plots from the last whole sign-off run
datasheet: install
	build/venv/bin/python scripts/datasheet_plots.py build/signoff/olidec

# Sweep the model's level from +3 to -55 dBm0 with the parameters of the last sign-off run
level_sweep: model
	tclsh scripts/level_sweep.tcl build/signoff/olidec/spec/model/tt/olidec_model.params doc/notes/level_sweep.md

# The register's stock OpenROAD flow, by hand
flow:
	sh flow/run.sh build/flow

# The core's schematic joins its block files under one subcircuit file
netlist: build/spice/olidec_core.spice

build/spice/olidec_core.spice: $(CORE_BLOCKS) spice/olidec_core.spice
	mkdir -p build/spice
	{ echo "* Olidec core schematic, joined by make from the block files"; cat $^; } > $@

# Draw the core, then mark its resistors for the kit's rules
layout: build/layout/olidec_core.gds

build/layout/olidec_core.gds: $(wildcard layout/*.tcl) layout/extblock.py
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/olidec_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -f $@ || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# Extract the core, then merge its parallel units back into the schematic's devices
# The merge fails unless the quad's 64 npn13G2 stand separately, each with its own area draw.
extracted: build/extracted/olidec_core_merged.spice

build/extracted/olidec_core_merged.spice: build/layout/olidec_core.gds build/spice/olidec_core.spice scripts/merge_units.tcl
	rm -f build/extracted/olidec_core.spice
	signoff extract signoff/olidec_core.toml olidec_core
	tclsh scripts/merge_units.tcl -npn 64 build/extracted/olidec_core.spice $@

unit: install
	tclsh tests/run.tcl

chain: install rtl layout netlist extracted
	signoff sim signoff/olidec.toml chain --corner tt

test: unit rtl layout netlist extracted
	for config in $(SIGNOFF_CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

clean:
	rm -rf build
