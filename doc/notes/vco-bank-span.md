# The bank spanned more than the corners need

The first bank reached 1.5 to 9.3 GHz over the corners (band 0 at 1.90 GHz at ff, band 15 at 9.27 GHz),
where 3.0 to 5.0 GHz is needed. With 16 bands that made each step about 9.5 %, so a drift step moved the
frequency 9.5 % in one go, and the range rows passed with far more margin at one end than the other.

## What the range has to cover

Band 0 at the window's lower edge must stay under 3.0 GHz in the fastest case, and band 15 at the upper
edge must stay over 5.0 GHz in the slowest. Those cases are the corners, the crossings, and each corner's
process and supply held from -40 to 125 C, since the ramp runs the bank over the whole temperature range.
A scan of bands 0 and 15 at the window's edges with the new V-to-I showed:

- the slowest top is ss at 125 C (ss at -40 C runs 7 % faster there, because the ring's supply is low
  enough for the cold devices to be stronger);
- the fastest bottom is ff at -40 C (ff at 125 C and 0.735 V runs 5 % slower);
- band 15 spreads 1.63 times from ss 125 C to ff -40 C, band 0 only 1.32 times, because the fixed load
  and the ring's own devices weigh more at the top.

So band 15 at the top over band 0 at the bottom has to reach about 3.1 at ff -40 C, once a 7 % margin is
kept at each end. With a band span near 25 % at ff that leaves 15 steps of about 6.3 %.

## The trade

Smaller steps cut the frequency jump that a drift step makes by a third (about 15 MHz at the detector at N = 16
instead of 22 MHz), so the glide has less to do and the overlap of adjacent bands grows from about 13 % to
15 %. The cost is range, which the numbers above show is not needed. A lower Kvco per band would also
follow if the V-to-I were narrowed, but R4 holds every band to at least 18 % of its frequency over the
window, and the filter was placed for about 1.1 f per volt, so we kept the V-to-I's span (20 to 25 %) and
took the gain in overlap.

We cut the fixed load from 130 to 100 fins a phase to lift band 15 by about 6 %, and set the units to 52
down to 21 fins, about 6.6 % apart, which kept band 0 where it was.

## Results

From the vco bench on the schematics:

| Run | Commit | range_low (GHz) | range_high (GHz) | Overlap | Least span | Largest step |
|---|---|---|---|---|---|---|
| ff, old bank, window 0.25 to 0.45 V | 6a7a4e4 | 1.9035 | 9.2701 | 12.90 % | | |
| ff, old bank, new V-to-I | 0fc137c | 1.8963 | 8.9941 | 14.64 % | 25.2 % | 9.56 % |
| tt | eab8199 | 2.3857 | 6.9604 | 15.31 % | 22.6 % | 6.37 % |
| ss | eab8199 | 2.0558 | 5.3877 | 13.62 % | 20.3 % | 5.88 % |
| ff | eab8199 | 2.7229 | 9.0151 | 16.93 % | 25.0 % | 6.87 % |
| ss at -40 C | eab8199 | 2.1574 | 5.7884 | 13.33 % | 20.2 % | 6.03 % |
| ff at 125 C and 0.665 V | eab8199 | 2.2399 | 6.7999 | 13.09 % | 20.5 % | 6.64 % |
| ss with passives at 0.8 | eab8199 | 2.0091 | 5.3802 | 14.63 % | 21.4 % | 6.00 % |
| ff with passives at 1.2 | eab8199 | 2.7336 | 9.0016 | 16.55 % | 24.5 % | 6.84 % |

The tightest margins are band 0 at ff (2.72 GHz, 9 % under 3.0 GHz) and band 15 at ss (5.39 GHz, 8 % over
5.0 GHz).
