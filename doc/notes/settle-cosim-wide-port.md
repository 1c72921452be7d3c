# Settle run hung on the controller's 38-bit output

The first settle deck with the controller in d_cosim put vesra_ctrl_cosim itself under Icarus, with
in_bits[17:0] as the input vector and out_bits[37:0] as the output vector. ngspice never got past the
operating point. A deck with only the controller, a reference source and LOCK tied high did not finish a
0.3 ns transient either, and the same controller behind a wrapper that passes only out_bits[31:0] ran
100 ns in half a second.

ngspice's Icarus shim (ivlng) keeps each port's value in one 32-bit word, both when it reads an output's
change from Icarus and when it hands the changed bits to XSPICE, so a port wider than 32 bits cannot pass
through it. We did not trace where exactly it loops, since a narrower port is the fix either way.

We put the controller under vesra_ctrl_ivlng (rtl/vesra_ctrl_ivlng.sv), which splits out_bits into
out_high[5:0] and out_low[31:0]. The shim numbers the bits of each port from its most significant one and
places the ports in declaration order, so the XSPICE output list still reads out_bits[37] down to
out_bits[0], and the input list reads in_bits[17] down to in_bits[0]. With that wrapper the controller-only
deck runs 420 ns in under a second, and tests/test_settle.py keeps that deck as a test of the port order
and the release timing.

The shim also advances Icarus in whole time units, and Icarus takes 1 s as its unit when no timescale is
given, so the bench compiles the RTL with +timescale+1ps/1ps in an iverilog command file.

A controller image that Icarus cannot load shows up in the ngspice log as a mismatch between the XSPICE and
co-simulator input counts, and the bench fails on that line. In one of three such runs ngspice instead
waited forever after the load failed, so no test runs that case. A hung run ends at the bench's time limit,
which signoff reports as a failure.
