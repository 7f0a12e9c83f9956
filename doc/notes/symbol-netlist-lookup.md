# Symbol test netlisted no instance

The first run of tests/symbol_test.tcl placed xschem/noaquad.sym in a
schematic written to a temporary folder, with a copy of the symbol beside it,
and called xschem from the project's root. The netlist held the comment
`x1 - noaquad IS MISSING !!!!` and no instance line, and xschem exited
without an error.

xschem resolves a symbol given by a bare file name against its working
folder and the library paths of the kit's xschemrc, not against the folder
of the schematic. The kit's paths hold no noaquad.sym, so the instance was
dropped.

Fix: the test runs xschem from the temporary folder. A symbol that is
missing still ends the test with "no instance x1", which the test checks
with a path that does not exist.
