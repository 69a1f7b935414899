#!/bin/sh
# Set-up that `make` needs beyond the EDA tools of this machine kind: xschem (the datasheet suite netlists
# the block symbols with it) and gnuplot (the datasheet's plots). Each comes from Debian's packages
# (xschem, gnuplot-nox) and is installed only when its command is missing; `apt-get update` runs once,
# first. apt-get runs as it is for root, through sudo for anyone else.
# A tool still missing afterwards stops the set-up with one line naming it (exit 1): nothing downstream
# falls back to running without it.
# Tested by tests/suites/datasheet.tcl (setup_* cases, with stand-ins for apt-get, sudo and id on PATH).
need=""
command -v xschem >/dev/null 2>&1 || need="$need xschem"
command -v gnuplot >/dev/null 2>&1 || need="$need gnuplot-nox"
if [ -n "$need" ]; then
  if [ "$(id -u)" = 0 ]; then SUDO=""; else SUDO="sudo"; fi
  echo "setup: installing$need (Debian packages)"
  $SUDO apt-get update -qq
  # shellcheck disable=SC2086
  $SUDO env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $need >/dev/null
fi
left=""
command -v xschem >/dev/null 2>&1 || left="$left xschem (Debian package xschem)"
command -v gnuplot >/dev/null 2>&1 || left="$left${left:+,} gnuplot (Debian package gnuplot-nox)"
[ -z "$left" ] || { echo "setup: still missing after apt-get install:$left"; exit 1; }
exit 0
