#!/bin/sh
# Check every tool the build and the sign-off need; install klayout-pex into .venv.
# Stops with a message naming what is missing.
fail() { echo "MISSING: $*" >&2; exit 1; }
[ -n "$PDK_ROOT" ] || PDK_ROOT=/opt/pdk
[ -d "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc" ] || fail "the IHP SG13G2 kit at \$PDK_ROOT/ihp-sg13g2 (PDK_ROOT=$PDK_ROOT)"
for t in magic klayout xschem ngspice netgen tclsh yosys openroad sta iverilog; do
    command -v $t >/dev/null 2>&1 || fail "$t (not on PATH)"
done
[ -n "$PYTHON_EXE" ] && [ -x "$PYTHON_EXE" ] || fail "PYTHON_EXE (a Python with klayout, pandas, docopt for the kit's run_drc.py/run_lvs.py)"
"$PYTHON_EXE" -c "import klayout.db, docopt" 2>/dev/null || fail "python modules klayout and docopt in $PYTHON_EXE"
if [ ! -x .venv/bin/kpex ]; then
    PY312=""
    for p in python3.12 /root/.pyenv/versions/3.12.*/bin/python; do
        if "$p" -c "import sys; assert sys.version_info[:2]==(3,12)" 2>/dev/null; then PY312=$p; break; fi
    done
    [ -n "$PY312" ] || fail "Python 3.12 (klayout-pex needs it)"
    echo "installing klayout-pex into .venv (Python 3.12: $PY312)"
    "$PY312" -m venv .venv || fail "a Python 3.12 venv"
    .venv/bin/pip install -q klayout-pex || fail "klayout-pex from PyPI"
fi
.venv/bin/kpex --version >/dev/null 2>&1 || fail "a working kpex in .venv (rm -rf .venv and retry)"
echo "tools ok"
