# cp_steer

The pump's current comes from IB_CP (about 1 uA from bias_cgm). MIB, a diode of 8 units, sets 1/8 uA a unit,
and the binary DAC (MDAC0 to MDAC4, 1 to 16 units) copies it into the reference diode MREF through the code
switches MCODE0 to MCODE4. MREF has 8 units like the UP array's unit, so the 64-unit UP array MUP carries
CP_CODE times about 1 uA (16.5 uA at code 16). The DN array MDN takes its gate from a replica loop rather
than a diode. MPM, a copy of MUP, sources through MRU (a held-on copy of the UP switch) into node X, and MND,
a copy of MDN, sinks from X through MRD. The amplifier compares X with OUT and drives NBIAS until the two
are equal, so the replica DN carries the replica UP current with every device at the voltages of the output
path, and MDN, on the same NBIAS, matches MUP wherever OUT sits in the tuning window.

The four switches steer each array's current either into OUT or into DUMMY, which cp_buffer holds at OUT's
level, so the array drains never move and the arrays never turn off. With PD high MUO sends UP into OUT and
MDD takes DN from DUMMY. With PD low MUD and MDO conduct instead. Each switch has its own gate, a NAND or NOR
of PD or PDB with the enable:

| Switch | Current | Gate | With CP_EN low |
|---|---|---|---|
| MUO | UP into OUT | GUO = NAND(PD, EN) | high, off |
| MUD | UP into DUMMY | GUD = NOR(PDB, ENB) | low, on |
| MDO | DN out of OUT | GDO = NOR(PD, ENB) | low, off |
| MDD | DN out of DUMMY | GDD = NAND(PDB, EN) | high, on |

With CP_EN low both currents go into DUMMY, so OUT sees almost no charge while the bias, the arrays and the
replica loop keep running. The pump then carries its full current from the first cycle after CP_EN rises.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| PD, PDB | in | detector outputs, PD high sources current into OUT |
| EN | in | CP_EN, low steers both currents into DUMMY |
| CP_CODE_4 to CP_CODE_0 | in | pump code, Icp is about CP_CODE times 1 uA |
| IB_CP | in | reference current from bias_cgm |
| OUT | inout | pump output, to the loop filter |
| DUMMY | inout | dump node, held at OUT by cp_buffer |
| NBIAS, PBIAS | out | array gate voltages, also the tails of cp_buffer |

## Sizing

- The arrays are 64 unit devices with long channels (l = 1 um PMOS, 2 um NMOS) for low gm/Id, which sets
  their matching. Each array is one instance with m = 64 (MUP, MDN, MPM, MND), so its unit size and
  count can be changed in one place, and it costs one device in simulation. The replica and output arrays must stay alike.
- MND and MDN are nmos_slvt. With lvt devices NBIAS sat about 70 mV higher, which cost the PMOS side
  drain voltage and put UP 1.7 % above DN at tt.
- The switches are slvt with 4 fins. 8 fins improved the worst mismatch only from 0.58 to 0.57 % and would
  couple more of each PD edge onto OUT.
- The amplifier has slvt inputs (MAX, MAO, 4 units a side) and low-VSG loads (l = 200 nm), so its inputs
  stay saturated from 0.2375 V at ss cold to 0.4725 V at ff. Its NMOS mirror (MANM, MANO) uses the DN array's
  device type, so AM sits near NBIAS and the systematic offset stays near 1 mV.
- CMILLER (150 fF) sets the replica loop's crossover. The response from OUT to X peaks by at most 0.3 dB
  (ff, code 12). 50 fF peaked by 4.8 dB.
- In the gate logic PD and PDB drive the device at the rail end of each series stack and the enable the one
  next to the output. The other order stopped the offset bench at ss with a time step too small.

## Operating point at tt

From a DC deck of bias_cgm, cp_steer and cp_buffer on the netlist (outside the benches, the pump_dc deck with node
and device prints, commits 7e0e65d and 8c3cc5c give the same values), code 16, OUT held at 0.350 V,
CP_EN high and PD high.

| Quantity | Value |
|---|---|
| Icp into OUT (PD high), out of OUT (PD low) | 16.52 uA, 16.52 uA |
| IB_CP | 1.07 uA |
| PBIAS, I(MREF) | 0.286 V, 2.12 uA |
| NBIAS | 0.354 V |
| X against OUT | 0.3505 V against 0.350 V |
| AT, I(MAT) | 0.239 V, 1.05 uA |
| LX, LO, AM | 0.492 V, 0.493 V, 0.305 V |
| RU, RD | 0.403 V, 0.316 V |
| UPD, DND | 0.403 V, 0.256 V |
| D4 | 0.277 V |
| Supply current of the cell | about 37 uA (MUP 16.5, MPM 16.5, MREF 2.1, amplifier 2.2) |

The gate logic is static in this state (ENB 0 V, GUO 0 V, GUD 0.70 V, GDO 0 V, GDD 0.70 V). With PD held high,
DUMMY sits at 0.284 V because the buffer then sinks the whole DN current. In lock PD toggles at 500 MHz and
DUMMY follows OUT on average.

## Figures

pump_dc, schematic, with cp_buffer and bias_cgm:

| Run | pump_mismatch | icp_r1_error |
|---|---|---|
| CI at 5ee15f1, tt | 0.0607 % | 1.275 % |
| CI at 5ee15f1, ss | 0.2282 % | 3.904 % |
| CI at 5ee15f1, ff | 0.0228 % | 3.638 % |
| tt at 7e0e65d (before the drawing) | 0.0607 % | 1.2753 % |
| tt at 8c3cc5c (after the drawing) | 0.0613 % | 1.2754 % |

The 0.0006 % step at tt is numerical. The circuit and its wire loads are the same before and after, and only
the names of unlabelled nets changed. The UP and DN currents at code 16 agree within 1 nA (16.803 and
16.800 uA at VT_LO, 15.82 and 15.817 uA at VT_HI).

The pump bench's reference spur is -45.13 dBc at tt, -52.23 dBc at ss and -36.6 dBc at ff (CI at 5ee15f1), and
-45.13 dBc at tt both before (7e0e65d) and after the drawing (8c3cc5c).

## Open

The random matching of the four arrays and the amplifier's offset give an offset sigma of 23 ps at ss against
a 20 ps budget, and the offset over mismatch seeds 2 to 8 misses its row. Longer array devices or more
instances a side are the next step.
