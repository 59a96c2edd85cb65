# latch benches: signoff's header.spice shadowed cells/header.spice

What failed: the first latchsim deck included $SIGNOFF_HEADER and
$SIGNOFF_NETLIST from $SIGNOFF_DIR, then cells/aurbit.spice. ngspice stopped
with "unknown subckt: xhdr ... header": the header block was never defined.

Cause: signoff names its model file header.spice and puts it in $SIGNOFF_DIR.
ngspice resolved cells/aurbit.spice's `.include header.spice` to that file (the
folder of an earlier included file), not to cells/header.spice; hand runs with a
models file named header.spice in the deck's folder show the same, and a models
file named otherwise does not.

Fix: tools/latchsim.py runs ngspice in $SIGNOFF_DIR/latchsim/ with copies of
the two files named signoff_header.spice and signoff_cells.spice. Any command
bench that includes cells/aurbit.spice next to $SIGNOFF_HEADER meets the same
trap.
