#!/usr/bin/env bash
# Build step of the planted fault half_tail, run from the root of a patched copy of the project.
# The layouts are rebuilt from the patched design file. The build fails when the patch reached
# mpro_bias, whose devices are its own design entries: a bias diode made of the tail's unit would
# shrink with it and hold the current per unit, and the fault would go unseen.
set -euo pipefail

fail() { echo "half_tail_build: $*" >&2; exit 1; }

make -B layout
for cell in mpro_bias mpro_tail; do
    [ -s build/design/cells/$cell.spice ] || fail "make layout wrote no build/design/cells/$cell.spice"
done
cmp -s build/design/cells/mpro_bias.spice cells/mpro_bias.spice \
    || fail "the patched design file gives another mpro_bias than cells/mpro_bias.spice: the fault moved the bias"
# the patch marks the schematic with a comment line, so comments are left out here
cmp -s <(grep -v '^\*' build/design/cells/mpro_tail.spice) <(grep -v '^\*' cells/mpro_tail.spice) \
    || fail "the patched cells/mpro_tail.spice is not what veering netlist writes from the patched design file"
echo "half_tail_build: mpro_bias unchanged, mpro_tail as the patched design file gives it"
