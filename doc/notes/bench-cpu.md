# CPU of the short benches

The sign-off budget is 200 core-minutes for every bench at every corner, and each bench other than the
loop should stay under 5 minutes a corner. The table gives the CPU of one `signoff sim` of each bench
(user and system time of the bench and every ngspice run under it), on schematic netlists. The machine
was shared with other work at 2 to 8 runs on 8 cores, which inflates CPU time by up to about a third, so
small differences mean little.

| bench | corner | before (s) | after (s) | figures before | figures after |
|---|---|---|---|---|---|
| settle | tt | 895 | 648 | locked, settle 123.3 ns, final 0.197 deg | locked, settle 119.3 ns, final 0.205 deg |
| settle | ss | | 601 | | locked, settle 67.3 ns, final -0.271 deg |
| settle | ff | | 687 | | locked, settle 147.4 ns, final 0.399 deg |
| divider | tt | 782 | 549 | duty error 0.3196 %, no count or monitor errors | duty error 0.3188 %, no count or monitor errors |
| divider | ss | | 530 | | duty error 0.4082 %, no count or monitor errors |
| divider | ff | | 657 | | duty error 0.2781 %, no count or monitor errors |
| pfd_flow | tt | 136 (ngspice only) | 67 | settle 111.2 ps, no wrong states or glitches | settle 111.3 ps, no wrong states or glitches |
| pfd_flow | ss | | 69 | | settle 159.1 ps, no wrong states or glitches |
| pfd_flow | ff | 130 (ngspice only) | 61 | settle 83.0 ps, no wrong states or glitches | settle 83.1 ps, no wrong states or glitches |
| vco | tt | | 134 | | fmin 2.386 GHz, fmax 6.960 GHz, overlap 15.3 % |
| glide | tt | | 157 | | glide 4.154 us, fast step 95.7 ns |
| model | tt | | 148 | | bandwidth 7.88 to 9.28 MHz, margin 68.7 deg, lock 0.296 us |
| ramp | tt | | 194 | | no slips, band step error 4.81 deg |

The vco, glide, model and ramp benches were measured at commit 9e6a810 (later commits change documents
only). None of them uses the changed single-level runs, their oscillator steps were already sized from
each band's expected frequency, and all four were left as they are.

Before is commit 98d70bf and after is commit 61a2eac for settle, 522a019 for pfd_flow and ce1d10d for
the divider. The pfd_flow before figures come from the bench's own
deck run by hand at 1 ps. Empty cells were not run.

The settle run is now about two thirds of its former CPU, and still takes 10 to 11 minutes a corner. Its
time goes to the edges of each reference cycle, which the tight charge tolerance and the trtol of 1 that
XSPICE imposes keep at 1 to 3 ps steps. Looser settings stop with a timestep too small (see the note on
longer steps in the settle, pfd_flow and divider decks), so the rest of the saving waits on the cause of
those stops. The divider saves less than its step suggests because some of its runs stop at 2 ps and are
made again at 1 ps (one of nine at tt and ss, five of nine at ff).

The single-level oscillator runs that settle, loop and the spur bench use to find the band and fit the
tuning curve are now sized for 2.5 to 6.5 GHz instead of 1 to 10 GHz, and a band outside that is run
again. At tt each run fell from about 13 s to 4.5 s, and band 7's frequencies moved by 0.005 to 0.03 %.

## Attempts on the CI budget

CI sums every bench's CPU at every corner (`scripts/cpu_sum.py`), against 200 core-minutes.

| Attempt | CI run | Sum (core-minutes) | CI wall time (minutes) | What changed |
|---|---|---|---|---|
| 1 | cdcfa0e | 243.6 | 62 | unit arrays of the pump, monitors and bias as m lines; settle run 450 ns outside ss; shorter-step retries in cycles and divider |
| 2 | b3658e2 | 210.1 | 52 | divider judges two periods and stops sooner; cycles runs N = 20 and 12 only at ss and ff, and ff starts at 3 ps; settle at chgtol 3e-16; pfd_flow tries 5 ps first; flow placed at 50 % with cell padding; retries that always stopped start where they end; search_count ends early when FB_MON never rises |

The notes on the divider, settle, pfd_flow, flow, search_count and smaller benches' CPU give the runs behind
attempt 2. The decks cost 10 to 20 % more CPU in CI than alone, since CI keeps every core busy.

What is left is held by two things. The loop and settle benches must run until the loop's slow tail after
the phase step (about 110 ns, of the order of R1 C1 = 147 ns) lets the drift fit fall under 0.05 deg a
cycle, which takes 360 ns in the loop bench, its 1531 s being also the spec check's wall time. And every
whole-deck bench needs 1 to 5 ps steps, because the kit's BSIM-CMG has no voltage limiting (note on the
cause of the timestep stops). The note on the loop's settling tail finds no filter that shortens the drift time
reliably in the linear model: a smaller C1 loses phase margin at ff, a larger one lengthens the preset's
share of the tail, and a larger Icp costs the ff spur. It also finds that the loop bench releases with
VTUNE 1.2 mV below where it settles, which adds about 45 ns to the drift time in the model. A third attempt
would trim the loop bench's preset VTUNE on the deck's own frequency, as the cycles bench does.
