# tiered-bias-primitives: SKY130 bias kit.
#   make        the main job: every layout, every bench over the full corner set and Monte Carlo,
#               sign-off, datasheet.
#   make test   the short form that CI runs; last line "N passed, M failed".
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK
NPROC    ?= $(shell nproc)
export NPROC
SUITES   ?=

.PHONY: all test check-tools setup spec demo kit clean help

all: setup kit demo spec
	@echo "make: NOT BUILT YET: current reference (issue 4), ladder distributor (issue 5), top block and datasheet (issue 6), fault runner (issue 7)"

help:
	@sed -n '2,4p' Makefile

check-tools:
	@./flow/check_tools.sh

# Everything make needs beyond this machine kind's EDA tools (gnuplot for the datasheet plots).
setup: check-tools
	@./flow/setup.sh

test: check-tools
	@tclsh tests/run.tcl $(SUITES)

# Every kit primitive of kit/sweep/*.tsv generated and signed off (DRC, KLayout DRC, LVS, structure),
# plus the planted ring/dummy deletions; layouts in build/sweep/, pictures via flow/signoff/picture.tcl.
kit: check-tools
	tclsh tests/run.tcl kit_signoff kit_structure kit_errors

# One-transistor demo bench through the corner and Monte Carlo runners and the checker.
demo: check-tools
	tclsh flow/corners.tcl -set full -bench flow/demo/bench_nsub.spice -out build/demo
	tclsh flow/mc.tcl -n 200 -seed 1 -bench flow/demo/bench_nsub.spice -out build/demo
	tclsh spec/check.tcl -spec flow/demo/spec.tsv -brief flow/demo/brief.tsv -meas build/demo -out build/demo/spec

# Every figure measured so far against the spec; rows whose blocks do not exist yet are listed.
spec: check-tools
	@mkdir -p build/sim
	tclsh spec/check.tcl -meas build/sim -require measured -out build/spec

clean:
	rm -rf build
