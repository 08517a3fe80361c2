#!/bin/sh
# ------------------------------------------------------------------------
# python_env.sh  choose and set up the Python that make runs
# ------------------------------------------------------------------------
# usage: sh tools/python_env.sh HOST_PYTHON VENV
#
# Prints the interpreter to use on stdout and exits 0, or says why there
# is none on stderr and exits 1. Installer output goes to stderr. VENV is
# printed as given, so make passes it absolute and can match it.
set -u

if [ $# -ne 2 ]; then
  echo "usage: python_env.sh HOST_PYTHON VENV" >&2
  exit 2
fi
host=$1
venv=$2
packages="numpy scipy klayout pytest"
imports="import numpy, scipy, klayout, pytest"

usable() {
  "$1" -c "$imports" >/dev/null 2>&1
}

# host Python as it is, then an environment made earlier
if usable "$host"; then
  echo "$host"
  exit 0
fi
if usable "$venv/bin/python3"; then
  echo "$venv/bin/python3"
  exit 0
fi

if ! command -v "$host" >/dev/null 2>&1; then
  echo "python_env: $host is not on PATH" >&2
  exit 1
fi

# host Python with pip
refusal=$(mktemp)
if "$host" -m pip install --quiet $packages 2>"$refusal" >&2 && usable "$host"; then
  rm -f "$refusal"
  echo "$host"
  exit 0
fi
if grep -q externally-managed-environment "$refusal"; then
  echo "python_env: $host refuses pip installs (PEP 668), so the packages go to a virtual environment in $venv" >&2
else
  cat "$refusal" >&2
  echo "python_env: pip could not install into $host, so the packages go to a virtual environment in $venv" >&2
fi
rm -f "$refusal"

# virtual environment in the project
if ! "$host" -m venv "$venv" >&2; then
  echo "python_env: $host cannot make a virtual environment; install its venv module (Debian: python3-venv)" >&2
  exit 1
fi
if ! "$venv/bin/python3" -m pip install --quiet $packages >&2; then
  echo "python_env: pip could not install $packages into $venv" >&2
  exit 1
fi
if ! usable "$venv/bin/python3"; then
  echo "python_env: $venv/bin/python3 still cannot import $packages" >&2
  exit 1
fi
echo "$venv/bin/python3"
