# Cells named as schematic netlists

Every deck bench's row at a plain corner stopped in a full `signoff run` with "X has no
schematic", and so did the pfd and pump faults, although `signoff sim` of the same benches
worked. [library] named the cells under `netlist`, which signoff includes as it is; a full
run, a row with `at = {vdd}` and a fault copy look for the cell's schematic instead. The
fix names build/netlist/{cell}.spice (what `make netlists` builds from cells/*.sch) under
`schematic`. A run of the ten block benches then met all 54 of their rows, and both circuit
faults were caught in single-bench runs.

The same trial run stopped the loop bench at tt at once on a missing `import os` for its
priority call. The import is in place; the whole deck has not run to its end in CI since.
