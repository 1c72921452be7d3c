# The search's count no longer names one band

The band search now counts FB_MON over 256 reference cycles against a target of 32, where it counted over
512 against 64. A count over a fixed window is the floor or the ceiling of the true rate, so it resolves
one rise in 32 (3.1 %). The vco bench's bands lie about 6 % apart (1.9 counts), so in most cases the band
nearest the target and one of its neighbours can measure the same distance from 32. The controller then
keeps the lower band. At ss and N = 16, for example, band 11 counts 32.5 and band 10 counts 30.9. When
band 11 counts 33 and band 10 counts 31, both are one count away and the search ends in band 10.

We first typed the logic bench's expected bands as the nearest band at VMID, as the 512-cycle search
allowed, and lock_n20 and reset_in_lock failed with "locked in band 10, expected 11" on the tt table.
Nothing is wrong in the circuit. Neighbouring bands overlap by at least 13.6 % of their span (band_overlap
at ss), so each of two tied bands holds the target inside the tuning window. In the logic bench the loop
locked in band 10 at ss, N = 16, at VTUNE = 0.369 V.

Fix: the bench's cases name the band that the search takes in their plant, and tests/test_logic_bench.py
checks that it is the nearest band or a neighbour that a count's resolution can tie with it, and that it
holds N fREF between VT_LO and VT_HI. The power-up cases at ss and ff name no band and count a band whose
window misses the target in band_errors. The unit tests' band search leaves out the targets where the
resolution decides, which leaves 30 searches of the 45 it tries.

Note that the model bench's calibrated_band picks the nearest band by frequency, so at ss and N = 16 it
models band 11 where the controller can end in band 10.

The logic bench's drift cases were slowed for the same table, before they were run on it. Their drift
coordinate ran at 0.25 % a us, which moved a band of the old geometric table (9 %) in 36 us. On the vco
bench's tt table a band is about 6.3 %, so the same rate would move a band in 25 us, faster than the
tracker can step (8208 cycles, 32.8 us). They now run at 0.17 % a us, a band in about 37 us.
