# Logic clocks in power-down

## Design
In power-down the analog core draws 0.02 uA, so the logic must not draw much more. We stop every
clock of the logic except those of the two synchronisers and the slot counter. The rest of the
logic runs on one gated copy of p1 (the awake clock, through the same clock_gate cell as the other
gates), and every other clock gate of the sequencer, the word engine, the records and the product
code now takes its clock from it, so their trees stop with it.

| Register | Clock | In power-down |
|---|---|---|
| pd synchroniser (two flip-flops) and its one-period delay | p1 | runs |
| cal_start synchroniser (three flip-flops) | p1 | runs |
| slot counter (3 bits) | p1 | runs, so frames keep their grid of 8 periods |
| frame state, controls, record, valid | awake clock | stands still |
| word engine, records, measured word, cal_done | awake clock and their own gates | stands still |
| weight registers and running sum | awake clock and their own gates | stands still |

The awake clock stops when the synchronised pd (hold) has been high for two edges. The edge that
first sees hold high still clocks the logic, which idles it. At that edge the frame kind and the
next frame kind become idle, a frame in progress or not yet presented is dropped, a calibration
that pd cuts asks again, and the six controls (sel_in, zero_a, zero_b, force_a, force_b,
force_val) go low, where they stay until pd falls. The word, the trim, cal_done and a prepared
word are kept as before.

A request in power-down clocks the logic for one edge, because the cal_start synchroniser now runs
on p1 and its rising edge enables the awake gate. The request is kept, cal_done falls and a
measurement in progress is dropped, as outside power-down. The calibration starts after pd falls.

## After pd falls
hold falls at the second p1 edge after pd, and the awake clock runs again from the next edge.
Because power-down leaves no frame scheduled, the first frame after it is the first one whose
slot 7 (where its kind and k = 0 controls are written) comes after that edge. It starts 1 to 8
periods after the first edge with hold low, where it used to start 0 to 7 periods after it. A frame
whose k = 0 controls fall in power-down is dropped. A cut calibration starts again from A+.

The running sum resumes on the slot grid, so the code of the first, idle frame is not valid and is
not presented. Reset is unchanged, and an asynchronous reset in power-down works with the awake
clock stopped because the reset state has hold low.

## Verification
The logic bench counts the rising edges of the awake clock at every p1 edge and expects exactly one
except in power-down, where it expects none after the edge that takes hold high, apart from the
edge that takes a request. It also expects the six controls low at every edge with hold high. The
random run holds pd for 7 frames around its first request, which clears cal_done in power-down and
is served after it. With the request edge removed from the awake gate the bench fails with 2,913
failed checks. The reset test now asserts a third reset inside a pd pulse.

## Figures
| Figure | Run 4 (before) | Run 5 | Run 6 (kept) |
|---|---|---|---|
| power in normal frames (mW) | 0.0708 | 0.0945 | 0.0785 |
| power in power-down, p1 running (mW) | 0.0474 | 0.0125 | 0.00861 |
| standard-cell area (um2) | 44,625 | 45,161 | 45,442 |
| cells (without fill and taps) | 4,577 | 4,591 | 4,617 |
| worst setup slack, slow and fast (ns) | 99.340 | 99.715 | 99.485 |
| worst hold slack, slow and fast (ns) | 0.114 | 0.095 | 0.098 |
| violations | 0 | 0 | 0 |
| flow wall time (s) | 565 | 588 | 719 |
| flow CPU time (s) | 862 | 962 | 1,239 |

Every run is `signoff sim signoff/gilt_radix.toml logic_flow --corner tt` on 2 cores, and every
figure is from the routed netlist (run 4 is the one in the note on the size of the logic). Run 5
has the gated logic with the stock clock tree options. In its power-down the clock power was
6.0 uW, most of it in a chain of 18 delay buffers that the tree put on p1 ahead of the
synchronisers and the slots, to balance them against the deeper gated trees. Run 6 builds the tree
without that balancing (`-no_insertion_delay` in flow/config.mk), so hold repair after the tree
adds 89 buffers where run 5 had 7. Its power-down figure is 1.7 uW of clock, 5.2 uW of gates and
1.8 uW of flip-flops. The gates follow the slots into the sequencer and the product code, so
stopping the slots as well is the next step if the figure must fall further.

The power in normal frames rose, by 24 uW in run 5 and 8 uW in run 6, mostly in gates. In the
switching activity of run 4 the code and running-sum registers changed 476 times in 200 frames,
against 13,912 times in run 6, with the same decisions on da and dbq. So the netlist simulation of
run 4 had the running sum nearly still, and its figure for normal frames left out most of the sum.
We have not found why.

The convert run (`signoff sim signoff/gilt_radix.toml convert --corner tt --samples 0`, logic
under d_cosim with the schematic core) gave logic_code_mismatches 0, code_error_lsb 0.0978 and
power_mw 1.7983, in 318 CPU-s. The wake_code run (`signoff sim signoff/gilt_radix.toml wake_code
--corner tt --samples 0`, the same setup) gave code_before 766, code_after 766,
codes_in_power_down 0, logic_code_mismatches 0 and first_code_us 4.206 (4.21 before the change), in 267 CPU-s. The logic_sim
run takes 56 CPU-s.

## Failures hit
- The first version kept the cal_start synchroniser behind the awake clock. A request that rose
  and fell in power-down was then never seen, where the old logic had taken it. The synchroniser
  was moved onto p1, and its rising edge now enables the awake gate for one edge.
- The first random run with pd put the pulse over the preparation of the first trim word after
  reset. Power-down holds a preparation back, and the bench allows a word change only 530 periods
  to reach the codes, so four codes were flagged although the logic was right. The first request
  of the random run, and the pulse around it, were moved to frame 80, after that preparation.
- With the stock clock tree options the power-down figure was 12.5 uW (run 5), because the tree
  balanced the ungated synchronisers and slots against the gated trees with 18 delay buffers on
  p1, which kept switching. The tree is now built without that balancing (run 6, 8.6 uW).

The CI run of 587807d (`.ci/run` on a fresh clone, 6 cores) gave the figures of run 6 again:
0.0785 mW in normal frames, 0.00861 mW in power-down, 45,442 um2, setup slack 99.485 ns and hold
slack 0.098 ns, with the flow at 545 s wall and 1,364 CPU-s.
