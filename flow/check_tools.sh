#!/bin/sh
# Stop with one line naming what is missing: the tools and the process kit every target needs.
missing=""
for t in magic netgen ngspice klayout tclsh; do
  command -v "$t" >/dev/null 2>&1 || missing="$missing $t"
done
[ -n "$missing" ] && { echo "check-tools: missing on PATH:$missing (this kit needs magic, netgen, ngspice, klayout and tclsh)"; exit 1; }
# PDK (exported by the Makefile, default sky130A): the scripts are written for sky130A only (flow/pdk.tcl)
[ "${PDK:-sky130A}" = sky130A ] || { echo "check-tools: PDK=$PDK out of range: legal PDK=sky130A (the only kit these scripts are written for)"; exit 1; }
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || { echo "check-tools: \$PDK_ROOT/sky130A not found (PDK_ROOT='${PDK_ROOT:-}')"; exit 1; }
[ -f ../shared/spec/brief.tsv ] || { echo "check-tools: ../shared/spec/brief.tsv not found (the brief must sit beside the checkout)"; exit 1; }
exit 0
