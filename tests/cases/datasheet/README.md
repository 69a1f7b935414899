Hand-written inputs for tests/suites/datasheet.tcl (flow/datasheet.tcl):
- spec.tsv / brief.tsv: three rows; report.tsv in the checker's format (r_pass passes at three corners in sch
  and one in pex, r_fail is out of limit at ss_m40_1v62, r_nomeas has no row).
- figs/ (used as both -sim and -figs): the I_REF-vs-temperature DATA file and synthetic ladder tables in the
  formats of blocks/ladder/post.tcl (ladder_taps.tsv, ladder_span.tsv, tt_27_1v80 only) and
  blocks/ladder/mc_trim.tcl (ladder_mc_dies.tsv: three dies; ladder_mc_summary.tsv). The start-up waveform
  files are deliberately missing (the generator must name them).
- bad_pins.sym: an iref symbol with IREF and IPTAT swapped (the pin check must catch it).
- xschemrc: the rc file of the suite's xschem runs (--rcfile): xschem's own devices library only (iopin.sym
  for the test schematics), so a user's ~/.xschem/xschemrc cannot change the run.
