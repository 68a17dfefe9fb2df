#!/bin/sh
# Debian packages and tool check

packages="tcl tcllib make rsync git gnuplot-nox"

# Install missing packages
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    echo "install:$missing"
    apt-get update -q && apt-get install -y -q $missing || exit 1
fi

# Check the EDA tools, which come with the machine and not from Debian
status=0
for tool in magic netgen ngspice klayout openroad signoff tclsh; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "install: $tool is not on PATH" >&2
        status=1
    fi
done
if [ -z "$PDK_ROOT" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" ]; then
    echo "install: PDK_ROOT does not hold sky130A" >&2
    status=1
fi
if [ -z "$FLOW_HOME" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "install: FLOW_HOME does not hold the OpenROAD flow scripts" >&2
    status=1
fi

# Python packages of the cross-checks, in a venv that sees the tool Python's klayout
venv=build/venv
if [ -z "$PYTHON_EXE" ]; then
    echo "install: PYTHON_EXE does not name the Python with klayout" >&2
    exit 1
fi
if ! "$venv/bin/python" -c 'import klayout.db, numpy, pytest' >/dev/null 2>&1; then
    echo "install: $venv from xcheck/requirements.txt"
    "$PYTHON_EXE" -m venv --system-site-packages "$venv" || exit 1
    "$venv/bin/python" -m pip install -q -r xcheck/requirements.txt || exit 1
fi
exit $status
