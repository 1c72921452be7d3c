# Noise bench: a gate's subcircuit read twice

After the detector and div_out were redrawn from gate cells, the noise bench stopped at tt with
"Error on line 21" in its first stage deck (noise_group_01, `signoff sim signoff/vesra.toml noise --corner tt`
at commit e31b631, schematic). The deck for the stage that drives H held the pass gate's two devices twice
under the same names.

The netlister writes a gate's subcircuit into every leaf that places it, so the bench's netlist carries
`.subckt tgate` once from pfd_kikkert and once from div_out. ngspice keeps the first of identical copies, but
`vesra.flatten.subcircuits()` appended the second copy's lines to the first, so each flattened pass gate
had four devices.

Fix: a subcircuit defined again is compared with the first definition and skipped, and one defined again
differently is an error (test_a_subcircuit_defined_twice_the_same_way_is_read_once). The noise bench at tt
then gave 2.2258 ps, as before the redraw within 0.001 ps, and it ran at every corner in the CI run at
commit c6fc1b5.
