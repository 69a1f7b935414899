Hand-written inputs for the "Model library" section of flow/datasheet.tcl (tests/suites/datasheet.tcl):
- sim/: the signed-off Monte Carlo figures as `make iref` / `make ladder` write them (`*.mc.meas`, first line
  `# mc dies=N seed=S corner=C`): iref_mc sch 2.32 / pex 2.52 %, ratio_mc_untrimmed / ratio_mc_trimmed n1..n3.
- altlib/: the other library's informative figures as `make altlib` writes them (`*.mc.combined.tsv`, first line
  with `lib=combined (informative: not the sign-off library)`): iref_mc sch 2.0 % (200 dies, seed 1) and the six
  ladder figures; iref_mc pex deliberately missing (its row must say "not measured (make altlib)").
  altlib/modellib/modellib.tsv: a few lines in flow/modellib.tcl's format (lib quantity point value unit).
The numbers are made up (the signed-off ones are close to the recorded ones); they are not measurements.
