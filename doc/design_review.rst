Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases
through it. A second set of cases was raised later by reading the plan and the specification, without
simulation. Each row gives the failing case, its severity, the fix, and the test or run that covers it.
Where that test belongs to work not yet built, the row says so, and the item stands in signoff/pending.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Icp = N uA and Kvco proportional to f raise the loop gain 1.25 times at N = 20. At ss (R 1.2x,
       RC 1.44x) the zero at fc/4.5 and poles at 4.5 fc and 10 fc left 48.8 deg of margin, 44.7 deg with
       Kvco*Icp 15 % high.
     - blocker
     - Zero at fc/6, poles at 8 fc and 16 fc; manual CP_CODE clamped to 12 to 20. The filter is placed by
       ``model/linear.py`` from the measured Kvco and Icp.
     - phase_margin row (model bench, least over N = 12 to 20 at VT_LO, VMID and VT_HI): 66.7, 64.4 and
       64.5 deg at tt, ss and ff in the CI run at commit c6fc1b5, after R3 was halved and C3 raised; at least
       61.1 deg at the four crossings after it (model bench at commit 4738447, doc/datasheet.md); the filter was
       re-placed twice from the measured Kvco and Icp (doc/notes/filter-replacement.md,
       filter-bandwidth-at-crossings.md). The nine-point table is in model/README.md.
   * - R2
     - With one 1 uA instance per unit, one instance's current has a 26 to 40 % sigma and the offset sigma
       is 71 ps (290 ps with a single-instance mirror), so the seeded sample passes by chance.
     - blocker
     - Fixed output arrays of 64 repeated instances a side, all active at every code, CP_CODE setting
       their reference current through an arrayed NMOS-to-PMOS mirror; sigma budgeted over every device.
       The drawn pump's UP - DN spread over 40 seeds gives 27.5 ps at ss against 20 ps (pump_matching in
       signoff/pending); 256 instances a side gave 21 ps and are not in the design yet
       (doc/notes/pump-array-matching.md).
     - static_offset row at ss, seed 1 (offset bench, worst over the window: 9.2 ps in the CI run at commit
       c6fc1b5), and the offset_seeds project row over seeds 2 to 8, which misses with 94.5 ps (seed 4,
       VT_HI) in that run and stands in signoff/pending with pump_matching.
   * - R3
     - One bench for block measurements, model, loop, settle and cycles runs 40 to 55 min at tt, past the
       30 min default, so every tt figure would fail.
     - major
     - Separate benches (vco, glide, pfd_flow, divider, settle, loop, model, ramp, noise, pump, offset
       and cycles), each measuring only what its own figures need. Every bench's limit is three times its
       measured CPU.
     - The CPU table in the README. The deck grew past the plan's 750 transistors (pump arrays,
       hazard-free detector, static divider flops). At a 5 ps longest step the loop bench takes 31 minutes
       of one core at tt, and its limit of 93 minutes is three times that (finding V10).
   * - R4
     - A 13 % band span with 5 % overlap caps each step at 7.6 % and the bank at 2.42:1; a band with an
       11.1 % span beside a 7.6 % step overlaps by 3.2 %.
     - major
     - At least 18 % span per band (Kvco near 0.9 f per volt), units sized for equal frequency ratios,
       filter re-placed for the larger Kvco.
     - range_low, range_high and band_overlap rows (vco bench, every corner). After the bank was narrowed
       to steps near 6 % (doc/notes/vco-bank-span.md): 15.3, 13.6 and 16.9 % overlap at tt, ss and ff,
       least band span 20.2 %, and 13.1 % or more at the four crossings.
   * - R5
     - Ring phases swing only to VRING but feed receivers powered from VDD: 44 % duty at ss, 37 % at tt,
       and the odd-N stretch 9 to 20 ps short at N = 13.
     - major
     - Identical level-restoring receivers (ring_receiver) on all three phases.
     - vco bench (received duty at bands 0 and 15) and divider bench (duty of V at every N). The
       received duty is still 54.4 % in band 0 at tt because the ring's own waveform is uneven, and the
       divider bench is clocked from a bench pulse, so both stand open (clkout_duty and
       divider_ring_clock in signoff/pending).
   * - R6
     - At N = 15 the chain alternates /7 (two active cells) and /8 (three); a control bit settling in a
       reload window gives periods of 14 or 16, seen only as no lock at N = 15.
     - major
     - The control bit is timed clear of every reload window.
     - divider bench, N = 12 to 20 at every corner (project rows divider_count and divider_duty); N = 15
       in the whole transistor deck in the cycles bench (lock_count row) at tt, and up to commit cdcfa0e
       at ss and ff too.
   * - R7
     - With V stuck low the detector toggles states 5 and 8, and LOCK sampled on the REF edge reads 1 every
       cycle; with REF stopped the controller freezes with locked = 1.
     - major
     - Sticky LOCK-low latch within a cycle, FB_MON count check while locked, and a watchdog clocked by
       FB_MON that sets ref_lost.
     - Logic bench cases v_stuck_low, v_stuck_high and ref_stopped (logic_bench row); the unit tests
       loss_of_lock and watchdog in tests/logic_units.py.
   * - R8
     - A unit's capacitance changes over 70 to 160 mV of gate swing, so a 2 us gate slew moves the
       frequency in 0.2 to 0.46 us, and the linear loop then sees 64 to 84 deg of phase error.
     - major
     - Measure f(Vgate) on transistors and shape the gate drive (or step sub-units), for a glide of at
       least 1.5 us at ff; hold-off longer than a glide; the model uses the measured f(t).
     - glide_time row (glide bench: least glide 4.16, 8.21 and 1.95 us at tt, ss and ff), band_step_error
       row (ramp bench, the measured glide in the model: 4.92, 3.70 and 6.72 deg; both in the CI run at
       b3658e2), ramp_slips and
       ramp_unlocked; ``tests/test_ramp_cosim.py`` keeps the sudden step that slips. The controller's
       hold-off is 32.8 us, longer than the slowest measured step (about 28 us from the code change at ss,
       125 C; doc/notes/controller-glide-timing.md).
   * - R9
     - At ss with N = 20 band 15 counts 61.9 at VMID although the loop would lock at 0.40 V, so cal_fail is
       set; a binary search can stop a whole band away and lock at 0.21 or 0.49 V.
     - major
     - Finish by counting the neighbouring band and keep the nearer; accept an end band while the target
       lies inside its window.
     - Logic bench cases beyond_top, inside_top, beyond_bottom, inside_bottom and neighbour_n15
       (logic_bench row), and the [[fault]] that removes the neighbour check.
   * - R10
     - The model took the oscillator only at the corner's own temperature, so nothing moved during the
       ramp and a reversed band step would pass.
     - major
     - The ramp bench measures f(band, VTUNE, T) at -40, 27 and 125 C and the model interpolates it.
     - ramp rows (ramp bench, f(band, VTUNE, T) at five tuning levels for every band in reach and Icp(T)
       from the pump's transistors; the reach and band in use at both ends are printed), and the logic
       bench cases drift_slower and drift_faster (logic_bench row).
   * - R11
     - The printed F, G, H equations make FGH = 000 absorbing, so Lock never stays high.
     - blocker
     - Flow table rebuilt from the paper's description of the flow graph, new race-free state assignment
       and hazard-free equations, each difference listed beside the cell.
     - ``tests/test_flow_table.py`` over every transition, and the detector_transitions and
       detector_glitches rows (pfd_flow bench, every corner).

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The ramp rows rely on a frequency glide during a band step that no bench measures. If the real
       change takes 0.3 us, at N = 12 an 8.7 % step needs 22 uA into 50 pF against a 12 uA pump, so the
       loop slips while a model with an assumed glide reads no slip.
     - major
     - The ramp model takes measured f(t) of band steps in both directions on the transistor bank and its
       gate drive, at each corner and both temperature ends; glide time becomes a project row.
     - glide_time row (glide bench, both directions, the corner's temperature, -40 and 125 C) and
       band_step_error row (ramp bench, with the measured glide shape in the model).
   * - S2
     - Lock was undefined. The LOCK flag stays high across the whole +-90 deg linear range, so a pump that
       barely corrects would still read locked.
     - major
     - Lock is defined once for every lock figure: the phase error, taken at each reference edge from
       V's rise less the 90 deg lock point, enters a band of +-5 deg about its final value and stays there
       to the end of the run with no cycle slip, and LOCK is high through the last 32 reference cycles.
     - ``vesra.measure.settled`` and ``phase_errors`` with their tests; the loop bench uses them now, and
       the model and settle benches must use the same functions when they are built.

Review of the first landing
---------------------------

The landed design was read as netlists and benches, with short DC and transient runs of single blocks at
the corners and at the crossings. Each row gives the failing case, the fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss, code 16, OUT = 0.4275 V the UP array had 0.185 V across it, so UP was 14.6 uA against DN
       16.6 uA; UP - DN ran from -14.7 % to +9.4 % over the window at ss (about -62 ps of static offset).
     - blocker
     - The DN array's gate comes from a replica loop that holds a replica of the output node at OUT, so DN
       equals UP wherever OUT sits (doc/notes/pump-window-mismatch.md).
     - pump_mismatch row (pump_dc bench, codes 12, 16, 20 over the window): 0.06, 0.23 and 0.02 % at tt,
       ss and ff, at most 0.59 % at the four crossings (ss with passives at 0.8), after the pump's enable
       change (pump_dc bench at commit 5ee15f1, the corners in the CI run and the crossings in single runs); static_offset row (offset bench, ss, seed 1, worst over the window).
   * - V2
     - A unit's gate slewed from 10 to 90 % in 0.14 ns at ff, and adjacent bands are 8 to 10 % apart, so a
       band step in lock would slip a cycle.
     - blocker
     - Varactor units on one node each, slewed by a current-limited drive into 0.8 pF, and the bank
       narrowed to steps near 6 % (doc/notes/vco-band-glide.md, vco-bank-span.md).
     - glide_time row (1.93 us least, at ff), band_step_error, ramp_slips and ramp_unlocked rows;
       ``tests/test_glide.py``.
   * - V3
     - At ff, band 8, the gain at the window's lower edge was about half its mid-window value, and the
       linear model gave 4.73 MHz of bandwidth at N = 16.
     - major
     - A complementary tuning pair and a saturated l = 100 nm mirror in the V-to-I
       (doc/notes/vco-v2i-gain-at-window-edges.md).
     - vco bench kvco figures (edge over middle 0.82 to 1.29 at every corner and crossing, again after the
       V-to-I's mirror change, at commit 5ee15f1); bandwidth_low
       and bandwidth_high rows printed at VT_LO, VMID and VT_HI (model bench: 6.79 to 11.71 MHz at the four
       crossings after R3 was halved and C3 raised, commit 4738447; the corners are in the README's results).
   * - V4
     - The constant-gm core in weak inversion made Icp PTAT: Icp*R1 was 27.8 % off its tt value at ss,
       -40 C, and one ramp moved Icp 1.7 times.
     - major
     - A VSG/R share beside the kept constant-gm core, both going as 1/R (doc/notes/pump-current-temperature.md).
     - icp_r1_error row (pump_dc bench, the corner's temperature, -40 and 125 C): 1.3, 3.9 and 3.6 % at
       tt, ss and ff, at most 7.2 % at the four crossings (ss with passives at 0.8), from the same runs; the model and ramp benches read Icp at their own
       temperature.
   * - V5
     - The loop's settling time was read against the mean of the last eight cycles while the error still
       moved 0.3 deg every 16 ns, so it depended on where the run stopped (117 ns against the run's end,
       about 180 ns against the value the error was heading for).
     - minor
     - The settled value is the end of a straight line fitted to the error over the last 32 cycles, its
       slope is the drift, and lock needs a drift of at most 0.05 deg a cycle; the loop runs 360 ns closed
       (doc/notes/loop-settling-drift.md).
     - ``vesra.measure.drift`` and ``settled`` with their tests; lock_typical (loop bench) and lock_settle
       (settle bench) rows, which print the settled value and the drift.
   * - V6
     - The vco bench judged the bands at 0.25 and 0.45 V, while the monitor's thresholds are 5/14 and 9/14
       of VDD (0.2375 to 0.4275 V at ss, 0.2625 to 0.4725 V at ff).
     - minor
     - Every bench takes the window from ``vesra.monitor.window`` at the corner's supply
       (doc/notes/vco-tuning-window.md).
     - range_low, range_high and band_overlap rows; ``tests/test_monitor.py`` and
       ``tests/test_vco.py``.
   * - V7
     - The V-to-I moved more per volt of VDD than per volt of VTUNE, and no bench saw it.
     - minor
     - The new V-to-I pushes 7.76 GHz/V of VDD against a Kvco of 4.07 GHz/V at tt, band 8 (8.73 against
       4.49 before), from runs outside the benches.
     - The vco bench prints supply pushing beside Kvco at its band nearest 4 GHz, and the model bench the
       period jitter from 10 mV of supply ripple at 1, 10 and 100 MHz through the closed loop; the
       datasheet's supply table gives both at every corner (doc/notes/supply-pushing.md). In the CI run at
       fba1953: pushing 8.49, 9.25 and 7.01 MHz/mV against Kvco 4.29, 4.19 and 4.38 MHz/mV at tt, ss and
       ff (vco bench, schematic), and 11.5 ps peak-to-peak period jitter from 10 mV at 10 MHz at tt (model
       bench). No row judges them.
   * - V8
     - The jitter budget left out R3, whose thermal noise alone gives about 1.3 ps at tt.
     - major
     - The noise bench takes every resistor that reaches VTUNE from .noise at VTUNE, each with its own
       transfer to the output phase.
     - jitter row (noise bench): 2.22, 2.95 and 1.73 ps at tt, ss and ff, R3's share 0.98, 1.27 and
       0.76 ps, after the V-to-I's mirror was brought near 1:1 and R3 halved (4.13 ps at ss before);
       doc/jitter_estimate.md, doc/notes/noise-v2i-mirror-ratio.md.
   * - V9
     - Every leaf cell was drawn by a Python script under a "do not edit" banner, so no cell could be
       changed or read as a schematic without the script behind it.
     - minor
     - The .sch files are the sources. The scripts, their make target, the banner and the byte-for-byte
       test were removed; doc/notes/schematics-as-sources.md.
     - ``tests/test_schematics.py`` (every device has its size reason); the fourteen netlists built
       before and after the move were compared with ``diff`` and are identical.
   * - V10
     - The loop bench ran at a 2 ps longest step (about 60 minutes of one core) because 5 ps stopped with
       "timestep too small", and two clean-clone CI runs ended on time-outs alone.
     - blocker
     - Nodes that rest near 0 V ring by about 10 uV from one step to the next, so the decks of the whole
       loop take a 10 uV node tolerance, and the loop runs at 5 ps (31 minutes of one core at tt). The
       control sources follow the supply ramp. The settle, divider and detector runs take steps sized from
       their edges, the offset bench replays the divider's recorded V, and every bench's minutes are three
       times its measured CPU (doc/notes/loop-timestep.md, short-bench-timestep.md, bench-cpu.md).
     - The README's CPU table, from the logs of one clean-clone CI run. The device behind the stops at 5 ps
       at ff is not found, and settle, divider and cycles take 10 to 17 minutes of CPU a corner, over the
       5 minutes aimed for.

Review of the third landing
---------------------------

The landed design was read as netlists, RTL, model and benches. The controller was run in Icarus with the
divider's reset honoured, the divider on transistors with its reset low, the offset bench on further seeds
at ss, the vco bench at ss with one device moved by 20 mV, and the event-driven model with the model
bench's own figures. Each row gives the failing case, the fix and what covers it now. W2, W3, W4, W7 and
W11 are fixes not built yet, and each stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The controller held RSTB low through the whole band search and the divider took the same RSTB, so
       its first chain cell stayed in reset, FB_MON never ran, every count was 0 and every search ended in
       cal_fail with the loop open. No bench saw it because every plant ran the divider whatever its reset
       did.
     - blocker
     - The divider has its own reset, DIV_RSTB, low only in IDLE and START and high in REF_WAIT, where the
       watchdog needs FB_MON. The detector keeps RSTB. The logic bench's plant, the unit tests' plants, the
       ramp bench's plant and the settle bench's behavioural divider all stop V and FB_MON while DIV_RSTB is
       low (doc/notes/settle-divider-reset.md).
     - search_count row (transistor oscillator and divider around the RTL in d_cosim, two trials, counts
       within one of f T/(8N) at tt, ss and ff); the fifth fault, tests/faults/divider_reset_on_rstb.patch,
       which reads every count as 0 at every corner; the logic bench's power-up cases from enable on the tt,
       ss and ff tables with the band_choice and calibration_time rows; the settle bench, which sets its band
       through the registers; ``tests/test_event_controls.py`` and the divider_reset unit test.
   * - W2
     - One 20 mV draw on the V-to-I's output mirror drops fmax at ss to 4.85 GHz and lifts fmin at ff to
       3.25 GHz.
     - serious
     - Not built yet: arrays of unit devices wherever the ring's current is set, and the range judged over
       seeds.
     - range_seeds in signoff/pending.
   * - W3
     - Icp at code 16 spreads from -36 % to +43 % over seeds at ss, which would take bandwidth_low near 5 MHz.
     - serious
     - Not built yet: matched arrays in the constant-gm core, the DAC and the reference mirror, and a row on
       Icp over seeds.
     - icp_seeds in signoff/pending.
   * - W4
     - The static offset misses 60 ps on seeds 2 to 4 and on half of further seeds.
     - serious
     - Not built yet: many more units a side written as m lines, or a servo on the real arrays. The unit
       arrays are m lines now, with a draw of 20 mV/sqrt(M) (doc/notes/unit-arrays-as-m-lines.md), but
       their counts are unchanged.
     - offset_seeds (93.32 ps at ss in the CI runs at cdcfa0e and b3658e2) and pump_matching in signoff/pending.
   * - W5
     - LOCK is high in all four states of the forward sequence, so STATUS.locked meant only 64 cycles within
       +-90 deg, and a held 80 deg error kept it set.
     - serious
     - A lock window on transistors: PD averaged by two RC sections (lock_window) and compared with 5/14 and
       9/14 of VDD by a second vmon clocked by R, so WIN_HI and WIN_LO mark a lead outside 64.3 to 115.7 deg
       at every supply. The controller counts its 64 cycles only inside the window and returns to ACQUIRE
       after four cycles outside it (doc/notes/lock-window.md).
     - window_low and window_high rows (lock_window bench, each edge 15 to 45 deg from 90 at tt, ss and ff);
       logic cases window_60_deg (never locked in 2000 cycles), window_75_deg and window_105_deg (locked
       within the stated cycles), window_leave_130_deg and window_leave_50_deg (locked cleared in 13
       cycles); the settle bench, whose controller reads the transistor window.
   * - W6
     - model_agreement started the model 24 to 27 ns after the release, so with the event model standing in
       for the transistors Icp x 0.5 gave an 11.8 % gap and Kvco x 0.5 13.8 %, both inside 20 %.
     - serious
     - The model starts at the release from the preset state and the whole response is judged. Both
       whole-loop benches power the bias and the pump from their operating point, since the pump's bias was
       still settling at the release (doc/notes/bench-pump-bias-settling.md).
     - ``tests/test_loop_bench.py``: with the event model as the transistors, Icp x 0.5 and Kvco x 0.5 each
       give 32.4 %, and the unchanged loop 0 %; model_agreement (loop bench, 1.07 % at tt in the CI runs at
       cdcfa0e and b3658e2) and cycles_model_agreement.
   * - W7
     - A fast +23 mV supply step drops lock, since the V-to-I's floor current follows VDD.
     - serious
     - Not built yet: a V-to-I whose current does not follow VDD, and a supply-step row.
     - supply_step in signoff/pending.
   * - W8
     - At ff, from state 1 with R leading V by 12 ps, LOCK crossed mid-rail twice where the order of the
       edges allows one crossing.
     - minor
     - With R and V both high the table gives LOCK = !G, so the flag raced V against G's own decision: the
       !G&V terms turned on before GB fell. The LOCK terms now take V through one more minimum inverter (VD),
       which rises only after G has latched. The state logic and PD/PDB are unchanged (doc/notes/pfd-lock-race.md).
     - pfd_flow's plan, which now steps every state with either edge first by 5, 12 and 20 ps: 0 glitches and
       0 wrong transitions at tt, ss and ff (single-bench runs at ffe3eb9, schematic), against 1 glitch at ff
       before; detector_glitches and detector_transitions rows; ``tests/test_pfd_flow.py``.
   * - W9
     - BAND_FAST fell about 12 ns after the final band change, while a unit needs 45 to 196 ns even when
       fast, so the last step glided for microseconds after the loop closed, and the model applied it at once.
     - minor
     - The controller holds BAND_FAST for 64 cycles (256 ns) after the band is chosen. The model's band
       glides at the fast rate while BAND_FAST is high and goes on at the slow rate once it falls.
     - The logic bench's power-up cases (no glide left when the loop closes) and the pytest case with a
       3-cycle hold, which is still gliding 168 cycles after the loop closes.
   * - W10
     - The linear model left out the detector's update delay (a quarter reference period) and the gate
       delays, about 3 to 4 deg of phase margin.
     - minor
     - The linear model takes the update delay of Tref/4 and the receiver, divider and detector delays, which
       the model bench measures at each corner (0.09 to 0.16 ns) (doc/notes/model-loop-delay.md).
     - phase_margin, bandwidth_low and bandwidth_high rows; ``tests/test_linear.py``.
   * - W11
     - REF's duty cycle is not specified, though the lock point moves 20 ps for every 1 % of REF duty error.
     - minor
     - Not built yet: the offset and spur at 49 and 51 % REF duty, and a stated tolerance.
     - ref_duty in signoff/pending.
   * - W12
     - R8 in this table quoted band_step_error from an earlier run, and loop.py's MODEL_START comment
       described a pump start-up that no longer exists.
     - minor
     - MODEL_START is gone with the model's new start, and R8 quotes the CI run at cdcfa0e.
     - This table and benches/loop.py.
   * - W13
     - At ff the transistor loop parted from the model, most in the low bands (44.6 % at N = 12, band 0),
       because an engaged band unit's node X was held only by a current-limited driver and settled over
       microseconds, a slow second tuning input (16.7 MHz of drift at constant VTUNE in band 0 at tt).
     - serious
     - band_slice holds X at its rail once the glide has ended: a sense device lets a slow charge turn on a
       4-fin hold beside the limiter, which puts the node's time constant at 1.4 to 4.2 ns, while the glide
       stays slow (doc/notes/vco-band-unit-hold.md). The held-control drift in band 0 fell from -8.5 and
       -16.0 MHz to 0.00 and +0.03 MHz at tt and ff.
     - cycles_model_agreement row over N = 20, 15 and 12 at tt and N = 20 and 12 at ss and ff: 15.08, 12.04
       and 11.68 % in the CI run at b3658e2, each at N = 12, and 1.3 to 3.6 % at N = 20 and 15. At N = 12 the transistors take
       out more of the imposed error in ten cycles than the model (2.42 against 5.46 deg left at tt). A
       scratch whole-loop run at tt, N = 12 with the hold agreed within 11.8 %. The rest of the gap is the
       bench's: the engaged units' nodes are still settling from the supply ramp when the bench measures the
       oscillator before the release, so the deck runs about 4 MHz below the frequency the model is given. With
       those nodes held at VSS in a scratch copy of the tt deck the model agreed within 0.55 %
       (doc/notes/model-gap-at-n12.md). The bench does not yet wait for them before it trims and releases.
       Also glide_time and the glide bench's hold figure.
