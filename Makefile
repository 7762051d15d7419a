# Olidec

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all install rtl unit chain test clean

all: chain

install:
	bash .ci/install

rtl: build/rtl/olidec_reg.vvp

build/rtl/olidec_reg.vvp: rtl/olidec_reg.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

unit: install
	tclsh tests/run.tcl

chain: install rtl
	signoff sim signoff/olidec.toml chain --corner tt

test: unit rtl
	for config in $(SIGNOFF_CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

clean:
	rm -rf build
