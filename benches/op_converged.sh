#!/bin/sh
#-------------------------------------------------------------------------------
# op_converged.sh  fails a run whose operating points fell back
#-------------------------------------------------------------------------------
# Post step of the servo testbench. Its sweeps hold nodes of 1e-14 A at gmin
# 1e-18 S; where Newton fails, ngspice falls back to gmin and source stepping
# and last to a transient operating point, which settles only for the time it
# runs and is no DC solution. A run whose log shows that fallback, or has no
# log, fails, so that no figure of it is judged.
#
# Usage: op_converged.sh [LOG]   (default: $SIGNOFF_DIR/run.log)

log=${1:-${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/run.log}
if [ ! -s "$log" ]; then
    echo "op_converged: no log at $log" >&2
    exit 2
fi
if ! grep -q "Simulation executed from .control section" "$log"; then
    echo "op_converged: $log does not end its control section" >&2
    exit 2
fi
n=$(grep -c "Transient op started" "$log")
if [ "$n" -ne 0 ]; then
    echo "op_converged: $n operating points fell back to a transient in $log" >&2
    exit 1
fi
