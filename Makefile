# ------------------------------------------------------------------
# Makefile  main job and tests of hedrift
# ------------------------------------------------------------------
WORKERS ?= 2

.PHONY: all install build gate plots paths signoff test

all: install build gate plots paths signoff

install:
	bash .ci/install

build:
	bin/hedrift build -workers $(WORKERS)

gate:
	bin/hedrift gate

plots:
	python3 plots/histogram.py build/reports/validation_*.csv --out build/reports

paths:
	bin/hedrift paths -workers $(WORKERS)

signoff: build
	signoff run signoff/hedrift.toml

test: install
	tclsh tests/all.tcl
