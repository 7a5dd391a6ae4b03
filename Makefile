# ------------------------------------------------------------------
# Makefile  main job and tests of hedrift
# ------------------------------------------------------------------
WORKERS ?= 2

.PHONY: all install build gate plots signoff test

all: install build gate plots signoff

install:
	bash .ci/install

build:
	bin/hedrift build -workers $(WORKERS)

gate:
	bin/hedrift gate

plots:
	python3 plots/histogram.py build/reports/validation_*.csv --out build/reports

signoff: build
	signoff run signoff/hedrift.toml

test: install
	tclsh tests/all.tcl
