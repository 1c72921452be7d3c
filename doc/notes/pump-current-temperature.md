# Pump current follows temperature

The constant-gm core of bias_cgm runs in weak inversion, so its current is close to n*kT*ln 8/(q*RGM) and
rises in proportion to absolute temperature. IB_CP was a straight copy of it, and the pump current at
CP_CODE 16 went from 12.4 uA at -40 C to 20.9 uA at 125 C at tt. The three corners looked fine only because
ss is hot with R 20 % high and ff is cold with R 20 % low. At ss cold the current fell to 9.9 uA (11.9 uA
times rfac), and a temperature ramp moved it 1.7 times, which moves the loop bandwidth with it.

## Fix

We kept the core and built IB_CP from two shares that both go as 1/R. One MP2 instance (MCP) gives a
quarter of the core's PTAT current. The rest comes from the VSG of an lvt PMOS (MC1) across RCT = 320 kOhm
times rfac. MC1 carries a copy of the MN1 instance's current (MCS), its VSG falls with temperature, and
MC2, a slvt cascode, passes the RCT current into IB_CP. The sum is flat to a few percent over temperature,
and since both parts scale with 1/R, Icp*R1 holds over the passive spread as well. A disabled bias parks
CG high through MOFFC. The branch starts from the core: once VN rises, MCS pulls CG down and MC2 turns on,
so no second start-up circuit is needed. IB_VM is unchanged.

## Figures

From `signoff sim signoff/vesra.toml pump_dc`, on the schematic, with Icp*R1 taken against its value at tt
and 27 C (16.50 uA with R1 nominal). The "before" runs are the bench at commit 46be448 on a copy of the
tree with bias_cgm and cp_steer taken from commit e4b541f. Judged against that design's own tt value
(15.95 uA), the ss corner's worst was -25.3 % (at -40 C).

| Corner | Icp at -40 C | at the corner | at 125 C | icp_r1_error_pct |
|---|---|---|---|---|
| tt before | 12.44 | 15.95 | 20.93 | 26.8 |
| ss before | 9.93 | | 16.34 | 27.8 |
| tt | 16.69 | 16.50 | 16.32 | 1.17 |
| ss | 13.65 | | 13.15 | 4.33 |
| ff | 21.35 | | 21.07 | 3.52 |
| ss at -40 C | 13.65 | | 13.15 | 4.33 |
| ff at 125 C, 0.665 V | 20.47 | | 20.00 | 3.01 |
| ss, passives 0.8 | 20.59 | | 18.89 | 8.40 |
| ff, passives 1.2 | 14.00 | | 13.66 | 1.82 |

Currents in uA at code 16 with OUT at VDD/2. The worst case is ss with passives at 0.8 and 125 C, where
the larger current runs the pump's reference mirror short of headroom.

The start-up was checked with `python3 -m benches.blocks_dc` at ss cold (0.665 V, -40 C), tt, ss, ff and ff
hot at 0.665 V: IB_CP came up to 0.89, 1.06, 0.87, 1.36 and 1.30 uA into that script's diode load, and
the start-up node settled at 8 to 27 mV. IB_VM read 0.62, 1.00, 1.12, 0.98 and 1.70 uA, as before. The
monitor's thresholds at tt from the same script were identical before and after (0.4507 and 0.2487 V).
