# Gate library

Static CMOS gates for the digital parts of the leaf cells, drawn once and placed as symbols
({gates/NAME.sym}). Every gate has its inputs A to E, its output Y and explicit VDD and VSS pins, so that the
parent wires its rails and the netlister finds VSS for the wire loads. Sizes are parameters: nfn is the fin
count of every NMOS in the gate and nfp of every PMOS (default 1), and inv also takes its length l (default
20n). All devices are rvt. scripts/netlist.py writes each placed gate's subcircuit into the leaf's netlist.

The order of a series stack is part of the circuit, so it is fixed for each gate and given below ("next to
Y" is the device at the output end of the stack). Where a cell needs the other order, the library has a
second gate (aoi21_ctop, aoai222_dbtop) rather than a remapping of pins.

| Gate | Pins | Function | Stack order |
|---|---|---|---|
| inv | A Y | !A | |
| nand2 | A B Y | !(A&B) | A next to Y |
| nand3 | A B C Y | !(A&B&C) | A next to Y, C next to VSS |
| nand4 | A B C D Y | !(A&B&C&D) | A next to Y, D next to VSS |
| nand5 | A B C D E Y | !(A&B&C&D&E) | A next to Y, E next to VSS |
| nor2 | A B Y | !(A#B) | A next to VDD, B next to Y |
| aoi21 | A B C Y | !(A&B # C) | NMOS A next to Y. Pull-up A, B in parallel at VDD, C next to Y |
| aoi21_ctop | A B C Y | !(A&B # C) | NMOS A next to Y. Pull-up C at VDD, A, B in parallel next to Y |
| oai31 | A B C D Y | !((A#B#C)&D) | NMOS D next to Y, A, B, C in parallel at VSS. PMOS A at VDD, C next to Y |
| oai311 | A B C D E Y | !((A#B#C)&D&E) | NMOS D next to Y, then E, then A, B, C in parallel. PMOS A at VDD, C next to Y |
| oai2111 | A B C D E Y | !((A#B)&C&D&E) | NMOS C next to Y, then D, E, then A, B in parallel. PMOS A at VDD, B next to Y |
| aoai222 | A B C D E Y | !(A&(B&C # D&E # D&B)) | NMOS A next to Y, then branches B-C, D-E, D-B. Pull-up groups from VDD: B C, D E, D B |
| aoai222_dbtop | A B C D E Y | !(A&(B&C # D&E # D&B)) | as aoai222, pull-up groups from VDD: D B, B C, D E |
| tgate | A B C Y | A to Y while B is high and C low | NMOS gate B, PMOS gate C |

The divider's latches are drawn from inv and tgate, since their storage and keeper nets keep their names.

## Checks

The library's test compares each gate, placed at nfn 2 and nfp 3, with the same circuit written out flat by
netgen, and two placed NAND3 gates at different sizes with their flat circuit. A swapped stack or a size
taken from the wrong placement fails it. An ngspice operating point at tt of every logic gate in every input
combination (226 points, nfn = nfp = 2) gave outputs within 20 uV of the right rail, and a transient at tt
showed the pass gate passing (commit 6761ba6, from the schematics).
