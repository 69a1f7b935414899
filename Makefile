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
FIGS_NEED ?= all

.PHONY: all test check-tools setup spec demo kit iref latch ladder top faults datasheet clean help

# Corner sets for rows that are defined over process corners at one temperature and supply
# (the temperature / supply sweep happens inside the bench), and for the latch pattern row.
PROC27   = tt_27_1v80,ss_27_1v80,ff_27_1v80,sf_27_1v80,fs_27_1v80,tt-ll_27_1v80,tt-hh_27_1v80
# start-up runs over the full set (135 corners; the 10 ms ramp starts from the 0.2 V DC state:
# blocks/iref/bench_startup.spice): the 18-corner subset used before missed ss 85 C, where it stuck.
# The latch set: every process corner at -40 and 85 C, 1.62 V (the latch_pattern row), plus tt_27_1v80: the
# checker holds a corner row only with the typical corner beside the extremes (without it: coverage FAIL).
LATCHSET = tt_27_1v80,tt_m40_1v62,ss_m40_1v62,ff_m40_1v62,sf_m40_1v62,fs_m40_1v62,tt_85_1v62,ss_85_1v62,ff_85_1v62,sf_85_1v62,fs_85_1v62
SIM      = build/sim

# START is read once, when make parses this file: `make` prints its run time at the end.
START := $(shell date +%s)

all: setup kit demo iref latch ladder top faults spec datasheet
	@tclsh flow/summary.tcl -report build/spec/report.tsv -start $(START)

help:
	@sed -n '2,4p' Makefile

check-tools:
	@./flow/check_tools.sh

# Everything make needs beyond this machine kind's EDA tools (gnuplot for the datasheet plots).
setup: check-tools
	@./flow/setup.sh

test: check-tools setup
	@tclsh tests/run.tcl $(SUITES)

# Every kit primitive of kit/sweep/*.tsv generated and signed off (DRC, KLayout DRC, LVS, structure),
# plus the planted ring/dummy deletions; layouts in build/sweep/, pictures via flow/signoff/picture.tcl.
kit: check-tools
	tclsh tests/run.tcl kit_signoff kit_structure kit_errors

# The current reference: layout, sign-off and structure (the iref_layout suite), then every bench over its
# full corner set and the 200-die fixed-seed Monte Carlo, on the schematic and on the extracted (R+C) view.
iref: check-tools
	tclsh tests/run.tcl iref_layout
	tclsh flow/corners.tcl -bench blocks/iref/bench_op.spice -set full -out $(SIM)
	tclsh blocks/iref/post.tcl -dir $(SIM) -view sch
	tclsh flow/corners.tcl -bench blocks/iref/bench_temp.spice -set $(PROC27) -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/iref/bench_line.spice -set $(PROC27) -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/iref/bench_startup.spice -set full -out $(SIM)
	tclsh flow/mc.tcl -bench blocks/iref/bench_mc.spice -n 200 -seed 1 -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/iref/bench_op.spice -set full -view pex -out $(SIM)
	tclsh blocks/iref/post.tcl -dir $(SIM) -view pex
	tclsh flow/corners.tcl -bench blocks/iref/bench_temp.spice -set $(PROC27) -view pex -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/iref/bench_line.spice -set $(PROC27) -view pex -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/iref/bench_startup.spice -set full -view pex -out $(SIM)
	tclsh flow/mc.tcl -bench blocks/iref/bench_mc.spice -n 200 -seed 1 -view pex -out $(SIM)

# The latch bank: layout sign-off and the short pattern tests (the latch suite), then the
# write-and-read pattern (with the over-rail D disturb) over every process corner at -40 and 85 C,
# 1.62 V on the schematic and the extracted layout, the disturb margin, the power-up state and
# the holding current.
latch: check-tools
	tclsh tests/run.tcl latch
	tclsh flow/corners.tcl -bench blocks/latch/bench_pattern.spice -set $(LATCHSET) -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/latch/bench_pattern.spice -set $(LATCHSET) -view pex -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/latch/bench_disturb.spice -set $(LATCHSET) -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/latch/bench_powerup.spice -set $(LATCHSET) -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/latch/bench_idd.spice -set short -out $(SIM)

# The ladder distributor (schematic): the ladder_sch suite (CI sets, 5-die MC), then ratio_sys over the
# full corner set, trim/drift/line over every process corner at 27 C 1.80 V, the bench with the real
# reference, the datasheet tables (build/sim/ladder_*.tsv) and the 200-die fixed-seed MC with trim search.
ladder: check-tools
	tclsh tests/run.tcl ladder_sch
	tclsh blocks/ladder/gen_ladder_netlist.tcl
	tclsh flow/corners.tcl -bench blocks/ladder/bench_taps.spice -set full -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/ladder/bench_trim.spice -set $(PROC27) -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/ladder/bench_drift.spice -set $(PROC27) -out $(SIM)
	# own directory: blocks/iref/bench_line.spice writes $(SIM)/bench_line.sch.meas (same bench name)
	tclsh flow/corners.tcl -bench blocks/ladder/bench_line.spice -set $(PROC27) -out $(SIM)/ladder
	tclsh flow/corners.tcl -bench blocks/ladder/bench_compliance.spice -set short -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/ladder/bench_iref.spice -set short -out $(SIM)
	tclsh blocks/ladder/post.tcl -dir $(SIM)
	nice tclsh blocks/ladder/mc_trim.tcl -n 200 -seed 1 -jobs $(NPROC) -out $(SIM)
	# extracted (R+C) analog core of N=1: layout, extraction, bench_taps_pex over its short set (tt and the two extremes)
	tclsh blocks/ladder/layout_ladder.tcl -N 1 -part core
	tclsh blocks/ladder/layout_pex.tcl
	tclsh flow/corners.tcl -bench blocks/ladder/bench_taps_pex.spice -set short -view pex -out $(SIM)

# The whole bias block (issue 6, blocks/bias_top): the top suite (schematic generator, CI idd / ratio
# sets, layout assembled from the blocks' own generators, sign-off, area row, extraction, pex benches;
# it goes on when a case fails - area and LVS are known red, see blocks/bias_top/README.md), then idd
# and the tap ratio through the real reference over the full set, the three spacings over the process
# corners at 27 C 1.80 V, and the extracted view on the short sets.
top: check-tools
	-tclsh tests/run.tcl top
	# the area row (bounding box of the top suite's layout) for the checker and the datasheet
	mkdir -p $(SIM)/top && cp build/bias_top/layout/bias_top_area.data $(SIM)/top/bias_top_area.meas
	tclsh flow/corners.tcl -bench blocks/bias_top/bench_top_idd.spice -set full -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/bias_top/bench_top_ratio.spice -set full -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/bias_top/bench_top_ratio_all.spice -set $(PROC27) -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/bias_top/bench_top_idd.spice -set short -view pex -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/bias_top/bench_top_ratio.spice -set short -view pex -out $(SIM)

# Planted faults: every tests/faults/*.fault must be caught by its named check
# (the ladder faults edit the generated distributor netlist, generated first).
faults: check-tools
	tclsh blocks/ladder/gen_ladder_netlist.tcl
	tclsh blocks/bias_top/gen_top.tcl
	tclsh flow/faults.tcl

# One-transistor demo bench through the corner and Monte Carlo runners and the checker.
demo: check-tools
	tclsh flow/corners.tcl -set full -bench flow/demo/bench_nsub.spice -out build/demo
	tclsh flow/mc.tcl -n 200 -seed 1 -bench flow/demo/bench_nsub.spice -out build/demo
	tclsh spec/check.tcl -spec flow/demo/spec.tsv -brief flow/demo/brief.tsv -meas build/demo -out build/demo/spec

# Every figure measured so far against the spec; rows whose blocks do not exist yet are listed.
spec: check-tools
	@mkdir -p build/sim
	tclsh spec/check.tcl -meas build/sim -require measured -out build/spec

# The datasheet (docs/datasheet.md, docs/plots/): symbols from the subckt lines, the figure benches
# (flow/figs/), the checker report over build/sim (a failing row is printed as FAIL, so the checker's exit
# status does not stop it), then the generator. The ladder plots read the tables of `make ladder`.
# A figure of a group in FIGS_NEED (all = iref and ladder) that cannot be drawn fails the target (the file
# is still written); a gnuplot failure always does. `make datasheet FIGS_NEED=iref` after `make iref` alone.
datasheet: check-tools setup
	-tclsh blocks/ladder/gen_ladder_netlist.tcl
	-tclsh blocks/bias_top/gen_top.tcl
	tclsh flow/mksym.tcl -all 1
	tclsh flow/corners.tcl -bench flow/figs/fig_iref_temp.spice -set short -out build/figs
	tclsh flow/corners.tcl -bench flow/figs/fig_iref_startup.spice -set short -out build/figs
	@mkdir -p $(SIM) && rm -f build/spec/report.tsv
	-tclsh spec/check.tcl -meas $(SIM) -require measured -out build/spec
	tclsh flow/datasheet.tcl -report build/spec/report.tsv -sim $(SIM) -figs build/figs -out docs/datasheet.md -plots docs/plots -need "$(FIGS_NEED)"

clean:
	rm -rf build
