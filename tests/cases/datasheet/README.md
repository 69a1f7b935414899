Hand-written inputs for tests/suites/datasheet.tcl (flow/datasheet.tcl): spec.tsv/brief.tsv with three rows,
report.tsv in the checker's format (r_pass passes at three corners in sch and one in pex, r_fail is out of
limit at ss_m40_1v62, r_nomeas has no row), figs/ with only the I_REF-vs-temperature DATA file
(start-up waveform, ladder and Monte Carlo inputs deliberately missing). bad_pins.sym: an iref symbol
with IREF and IPTAT swapped (the pin check must catch it).
ladmc/: a synthetic three-die ladder Monte Carlo in the format of blocks/ladder/mc_trim.tcl (mc/bench_mc.sch.mc.tsv:
die, seed, r<N><l><k>_<code>, ratio; mc_summary.tsv with the per-die trimmed codes), for the histograms.
