# Schematics as sources

The first cut drew every leaf cell from a Python script (scripts/schematics/) and kept a test that the
committed .sch files matched the scripts byte for byte, under a banner that forbade editing them in xschem.
That put the design in the scripts rather than in the schematics, and a cell could not be changed the way a
designer changes it.

Fix: the .sch files in cells/ are now the sources and are edited in xschem or by hand. The scripts, the
`make schematics` target, the byte-for-byte test and the banner are gone. The test that every device has its
size reason beside it stays. All fourteen netlists built by `make netlists` before and after the move were
compared with `diff` and are identical.
