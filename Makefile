# ------------------------------------------------------------------
# Makefile  main job and tests of hedrift
# ------------------------------------------------------------------
WORKERS ?= 2

.PHONY: all install build signoff test

all: install build signoff

install:
	bash .ci/install

build:
	bin/hedrift build -workers $(WORKERS)

signoff: build
	signoff run signoff/hedrift.toml

test: install
	tclsh tests/all.tcl
