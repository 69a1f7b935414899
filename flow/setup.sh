#!/bin/sh
# Set-up that `make` needs beyond the EDA tools of this machine kind: gnuplot (plots of the
# datasheet).  Installs from Debian's packages only when missing.
set -e
if ! command -v gnuplot >/dev/null 2>&1; then
  echo "setup: installing gnuplot-nox (plots for the datasheet)"
  if [ "$(id -u)" = 0 ]; then SUDO=""; else SUDO="sudo"; fi
  $SUDO apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq gnuplot-nox >/dev/null
fi
command -v gnuplot >/dev/null 2>&1 || { echo "setup: gnuplot still missing after apt-get install gnuplot-nox"; exit 1; }
