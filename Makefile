# tiered-bias-primitives: SKY130 bias kit.
#   make        the main job: every layout, every bench over the full corner set and Monte Carlo,
#               sign-off, datasheet.
#   make test   the short form that CI runs; last line "N passed, M failed", the unmet list just above it.
#   make release refuses while the unmet list (spec/unmet.tsv) holds a line.
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK
NPROC    ?= $(shell nproc)
export NPROC
SUITES   ?=
FIGS_NEED ?= all

.PHONY: all test check-tools setup spec demo kit iref latch ladder altlib top faults datasheet record release unmet start-all clean help

# Corner sets, from spec/coverage.tsv (what the brief asks each row to be measured over; the unmet list
# derives its "not measured" items from the same table): PROC27 for rows defined over the process corners at
# one temperature and supply (the temperature / supply sweep happens inside the bench), LATCHSET for the latch
# pattern row (every FET corner at -40 and 85 C, 1.62 V, plus tt_27_1v80 for the checker's coverage rule).
# start-up runs over the full set (135 corners; the 10 ms ramp starts from the 0.2 V DC state:
# blocks/iref/bench_startup.spice): the 18-corner subset used before missed ss 85 C, where it stuck.
PROC27   := $(shell tclsh flow/unmet.tcl set proc27)
LATCHSET := $(shell tclsh flow/unmet.tcl set latchset)
SIM      = build/sim
# The record of the main job's figures (spec/measured.tsv, committed): every block target folds in the .meas
# files it wrote (newer than its start stamp); `clean 1` only for a run started on a clean clone (no build/,
# nothing changed), which is what the unmet list's run:make item waits for.
CLEAN    := $(shell test ! -e build && test -z "$$(git status --porcelain 2>/dev/null)" && echo 1 || echo 0)
stamp     = @mkdir -p $(SIM) && touch $(SIM)/.start-$(1)
record_of = tclsh flow/unmet.tcl record -from $(SIM) -since $(SIM)/.start-$(1) -targets $(1) -clean $(CLEAN)

# START is read once, when make parses this file: `make` prints its run time at the end.
START := $(shell date +%s)

all: setup start-all kit demo iref latch ladder altlib top faults spec datasheet
	$(call record_of,all)
	@tclsh flow/summary.tcl -report build/spec/report.tsv -start $(START)
	@tclsh flow/unmet.tcl judge -meas $(SIM)

start-all:
	$(call stamp,all)

help:
	@sed -n '2,4p' Makefile

check-tools:
	@./flow/check_tools.sh

# Everything make needs beyond this machine kind's EDA tools: xschem (the datasheet suite netlists the symbols) and
# gnuplot (the datasheet plots), from Debian's packages after apt-get update when missing.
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
	$(call stamp,iref)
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
	$(call record_of,iref)

# The latch bank: layout sign-off and the short pattern tests (the latch suite), then the
# write-and-read pattern (with the over-rail D disturb) over every process corner at -40 and 85 C,
# 1.62 V on the schematic and the extracted layout, the disturb margin, the power-up state and
# the holding current.
latch: check-tools
	$(call stamp,latch)
	tclsh tests/run.tcl latch
	tclsh flow/corners.tcl -bench blocks/latch/bench_pattern.spice -set $(LATCHSET) -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/latch/bench_pattern.spice -set $(LATCHSET) -view pex -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/latch/bench_disturb.spice -set $(LATCHSET) -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/latch/bench_powerup.spice -set $(LATCHSET) -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/latch/bench_idd.spice -set short -out $(SIM)
	$(call record_of,latch)

# The ladder distributor (schematic): the ladder_sch suite (CI sets, 5-die MC), then ratio_sys over the
# full corner set, trim/drift/line over every process corner at 27 C 1.80 V, the bench with the real
# reference, the datasheet tables (build/sim/ladder_*.tsv) and the 200-die fixed-seed MC with trim search.
ladder: check-tools
	$(call stamp,ladder)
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
	$(call record_of,ladder)

# The kit's other model library (issue 15): the sign-off library is spec/modellib.tsv's `signoff` line
# (flow/simlib.tcl ::sim::signoff_lib, libs.tech/ngspice); ALTLIB names the other one (::sim::libs).
ALTLIB   := combined
ALTDIR   := build/altlib
# The other library beside the sign-off one, informative only (never signed off, never a .meas file, so neither
# the checker nor the unmet list sees it): flow/modellib.tcl measures both libraries (FET pair mismatch, resistor
# R(T) and matching, load times) into $(ALTDIR)/modellib, then the iref 200-die Monte Carlo on both views (the pex
# view needs the extraction of `make iref`, which runs before this in `all`) and the ladder's 200-die Monte Carlo
# with trim search, with -lib $(ALTLIB): same benches, corner tt_27_1v80, seed and dies as the sign-off runs of
# `make iref` / `make ladder`, written as *.mc.$(ALTLIB).tsv under $(ALTDIR) (the datasheet's "Model library").
altlib: check-tools
	tclsh flow/modellib.tcl -out $(ALTDIR)/modellib
	tclsh flow/mc.tcl -bench blocks/iref/bench_mc.spice -n 200 -seed 1 -lib $(ALTLIB) -out $(ALTDIR)
	tclsh flow/mc.tcl -bench blocks/iref/bench_mc.spice -n 200 -seed 1 -lib $(ALTLIB) -view pex -out $(ALTDIR)
	tclsh blocks/ladder/gen_ladder_netlist.tcl
	nice tclsh blocks/ladder/mc_trim.tcl -n 200 -seed 1 -jobs $(NPROC) -lib $(ALTLIB) -out $(ALTDIR)

# The whole bias block (issue 6, blocks/bias_top): the top suite (schematic generator, CI idd / ratio
# sets, layout assembled from the blocks' own generators, sign-off, area row, extraction, pex benches;
# a failing case stops the target: the area, out of limit, is an item of the unmet list, not a failing case),
# then idd and the tap ratio through the real reference over the full set, the three spacings over the
# process corners at 27 C 1.80 V, and the extracted view on the short sets.
top: check-tools
	$(call stamp,top)
	tclsh tests/run.tcl top
	# the area row (bounding box of the top suite's layout, view pex) for the checker and the datasheet
	mkdir -p $(SIM)/top && grep -v '^#' build/bias_top/layout/bias_top_area.data > $(SIM)/top/bias_top_area.meas
	tclsh flow/corners.tcl -bench blocks/bias_top/bench_top_idd.spice -set full -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/bias_top/bench_top_ratio.spice -set full -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/bias_top/bench_top_ratio_all.spice -set $(PROC27) -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/bias_top/bench_top_idd.spice -set short -view pex -out $(SIM)
	tclsh flow/corners.tcl -bench blocks/bias_top/bench_top_ratio.spice -set short -view pex -out $(SIM)
	$(call record_of,top)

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

# Every figure measured against the spec: a row/view the brief asks for and not measured, or a figure out of
# limit, fails unless it is an item of the unmet list (spec/unmet.tsv); then the list itself, judged.
spec: check-tools
	@mkdir -p build/sim
	tclsh spec/check.tcl -meas build/sim -require measured -unmet spec/unmet.tsv -out build/spec

# The unmet list (flow/unmet.tcl) held against the figures under build/sim and the record.
unmet: check-tools
	tclsh flow/unmet.tcl judge -meas $(SIM)

# A release is cut only when the unmet list is empty: this target prints the list and refuses while it holds
# a line.
release: check-tools
	tclsh flow/unmet.tcl release

# Fold every .meas file under build/sim into the record by hand (RECORD_TARGETS names what ran).
RECORD_TARGETS ?=
record: check-tools
	@test -n "$(RECORD_TARGETS)" || { echo "record: parameter RECORD_TARGETS is empty: legal one or more of kit demo iref latch ladder top faults all"; exit 2; }
	tclsh flow/unmet.tcl record -from $(SIM) -targets "$(RECORD_TARGETS)" -clean 0

# The datasheet (docs/datasheet.md, docs/plots/): symbols from the subckt lines, the figure benches
# (flow/figs/), the checker report over build/sim (-verdict 0: a failing row is printed as FAIL in the
# datasheet; the gate is `make spec`, and a malformed input still stops it), then the generator. The ladder plots read the tables of `make ladder`; its "Model library" section sets
# the other library's Monte Carlo figures of `make altlib` ($(ALTDIR)) beside the signed-off ones ("not measured" without them).
# A figure of a group in FIGS_NEED (all = iref and ladder) that cannot be drawn fails the target (the file
# is still written); a gnuplot failure always does. `make datasheet FIGS_NEED=iref` after `make iref` alone.
datasheet: check-tools setup
	tclsh blocks/ladder/gen_ladder_netlist.tcl
	tclsh blocks/bias_top/gen_top.tcl
	tclsh flow/mksym.tcl -all 1
	tclsh flow/corners.tcl -bench flow/figs/fig_iref_temp.spice -set short -out build/figs
	tclsh flow/corners.tcl -bench flow/figs/fig_iref_startup.spice -set short -out build/figs
	@mkdir -p $(SIM) && rm -f build/spec/report.tsv
	tclsh spec/check.tcl -meas $(SIM) -require measured -unmet spec/unmet.tsv -verdict 0 -out build/spec
	tclsh flow/unmet.tcl print -meas $(SIM) -out build/spec/unmet.txt
	tclsh flow/datasheet.tcl -unmet build/spec/unmet.txt -report build/spec/report.tsv -sim $(SIM) -altlib $(ALTDIR) -figs build/figs -out docs/datasheet.md -plots docs/plots -need "$(FIGS_NEED)"

clean:
	rm -rf build
