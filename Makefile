# ------------------------------------------------------------------
# Makefile  main job and tests of hedrift
# ------------------------------------------------------------------
WORKERS ?= 2

.PHONY: all install build gate plots paths sense project inverse derate signoff test

all: install build gate plots paths sense project inverse derate signoff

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

# the sense sweep and the projection on the 11-stage clkinv_8 ring
sense:
	bin/hedrift sense -ring rings/ring_clkinv_8.tcl -corner tt_025C_1v80 -dvth_p 0.05 -dvth_n 0.02 -workers $(WORKERS)

project:
	bin/hedrift project -ring rings/ring_clkinv_8.tcl -corner tt_025C_1v80 -law tests/cases/law_projection.txt \
	    -schedule "constant V 125 10000" -voltages "2.0 2.1 2.2 2.3" -nominal 1.8 -workers $(WORKERS)
	python3 plots/sense.py --sweep build/reports/sense_ring_clkinv_8.csv \
	    --projection build/reports/projection_ring_clkinv_8.csv --out build/reports

# the six planted pairs of the inverse at 1.4 V and the pair aged
# uniformly but labelled duty, on the tables of both stress modes
inverse:
	bin/hedrift inverse -planted fixed -law tests/cases/law_example.txt -workers $(WORKERS)

# derates at tt_025C_1v80: the design form on the adder and parity
# tree mapped on the fresh library at ten years, with -check of its
# file, and the whole grid at one year, both at 1.8 V and 25 C; a
# left-out edge must stand on signoff/pending with its derate
DERATE = bin/hedrift derate -law tests/cases/law_example.txt -corner tt_025C_1v80 \
	-pending signoff/pending -workers $(WORKERS)
MAPPED = build/synth/hedrift_tt_025C_1v80/adder_parity.v
DESIGN = -design $(MAPPED) -top adder_parity -sdc designs/adder_parity.sdc

derate:
	mkdir -p build/reports
	bin/hedrift map -corner tt_025C_1v80
	$(DERATE) -schedule "constant 1.8 25 3.15576e8" $(DESIGN) -out build/derate/derate_10y_adder_parity.sdc \
	    > build/reports/derate_10y.txt || { cat build/reports/derate_10y.txt; exit 1; }
	bin/hedrift derate -check build/derate/derate_10y_adder_parity.sdc $(DESIGN) >> build/reports/derate_10y.txt \
	    || { cat build/reports/derate_10y.txt; exit 1; }
	cat build/reports/derate_10y.txt
	$(DERATE) -schedule "constant 1.8 25 3.15576e7" > build/reports/derate_1y.txt || { cat build/reports/derate_1y.txt; exit 1; }
	cat build/reports/derate_1y.txt
	cat build/reports/derate_10y.txt build/reports/derate_1y.txt > build/reports/derate.txt

signoff: build
	signoff run signoff/hedrift.toml

test: install
	tclsh tests/all.tcl
