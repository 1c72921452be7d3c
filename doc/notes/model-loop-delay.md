# Delays in the linear model

The model bench's phase margin and bandwidth left out every delay in the loop. The design review (finding
W10) put the cost at 3 to 4 degrees of margin against the 0.9 degree that the model README stated.

We now put two delays into the open loop of `model/linear.py`. The detector's update delay is a quarter of
the reference period, 1 ns at 250 MHz (the derivation is in the model README, section Linear part). The gate
delays run from the ring's edge to PD, and the model bench measures them at the corner by tracing each stage
in the noise bench's divider and detector runs: CK0's receiver, the divider from CK0 to V, and the detector
from V to PD, the last two as the mean over V's rising and falling edges. The pump's own switching after PD
is not counted.

| Corner | Receiver (ps) | Divider (ps) | Detector (ps) | Loop delay (ns) |
|---|---|---|---|---|
| tt | 20.5 | 32.4 | 65.4 | 1.118 |
| ss | 24.8 | 44.3 | 86.7 | 1.156 |
| ff | 16.9 | 24.5 | 50.8 | 1.092 |

The gates give 0.09 to 0.16 ns, not the 0.3 ns assumed before, so the update delay is most of the loss. The
rows now take the margin and bandwidth with the whole loop delay:

| Corner | phase_margin before (deg) | phase_margin now (deg) | bandwidth before (MHz) | bandwidth now (MHz) |
|---|---|---|---|---|
| tt | 66.71 | 63.50 | 8.026 to 9.533 | 8.458 to 10.158 |
| ss | 64.37 | 61.48 | 7.188 to 9.226 | 7.550 to 9.802 |
| ff | 64.47 | 62.60 | 8.482 to 9.876 | 8.909 to 10.489 |

Before is the CI run at commit fba1953 and now is the model bench on commit def07b1 at tt and af78f71 at ss
and ff (model, fed by schematic runs at the corner). The least margin is at N = 20, VMID at tt and ss and
at N = 12, VT_HI at ff, as before. The loss there is 3.2, 2.9 and 1.9 degrees, which is 360 fc tau at the
crossovers of 8.0, 7.0 and 4.8 MHz.
The delay also lifts the closed loop's peaking, so the bandwidth rises by about 5 %.

The event-driven lock runs of the model bench now carry the gate delays between the divider and the
detector. The longest lock stayed 0.292 us at tt, 0.472 us at ss and 0.252 us at ff.
