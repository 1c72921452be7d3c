# Redraw comparison: netgen setup that never ran

The first comparison of the redrawn pfd_kikkert with its earlier netlist failed pin matching, although every
named net had the same devices on it. The only differences netgen listed were PMOS devices whose source and
drain were written the other way round: the earlier cell has the parallel PMOS of each NAND with its drain on
VDD, and the gates have it on the output.

The comparison's setup file was meant to make source and drain swappable and to compare sizes exactly, but
netgen read none of it. It has no `cell` command (the list of device classes is `cells list -all -circuit1`),
and `permute` needs the pin names (drain source), not their numbers. netgen reports errors in a setup file and
carries on, so every comparison ran with netgen's defaults, and the cells compared so far passed only because
their devices were written alike.

The setup now uses those two commands, and the comparison fails when netgen reports an error in the setup
file. Two tests were added: one that swaps a device's source and drain and must still match, and one that
feeds netgen a broken setup and must fail. Every leaf cell still matches its earlier netlist, and the tests
that change a size, a length, a flavour, a connection or split a device still fail.
