# xschem rc file of the datasheet suite (tests/suites/datasheet.tcl passes it with --rcfile, so neither
# ~/.xschem/xschemrc nor a ./xschemrc changes the run). The test schematics need one library, xschem's own
# devices (iopin.sym); the block symbols are placed by absolute path. XSCHEM_SHAREDIR is where the xschem
# that runs keeps it: /usr/local/share/xschem for the build on PATH here, /usr/share/xschem for Debian's
# package (make setup); both ship xschem_library/devices/iopin.sym.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
