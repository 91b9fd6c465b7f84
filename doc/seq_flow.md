# Sequencer: reset test and physical flow

The sequencer (rtl/akela_seq.sv) has two benches beside its self-checking bench seq_tb. The reset
test seq_reset looks for unknown outputs after reset, in Icarus. The flow seq_flow takes the RTL
through the stock OpenROAD flow on ihp-sg13g2 and times the routed block at the slow and the fast
corner with a 5 % derate. Both are command benches with no analog corner.

The self-checking bench also runs on the Yosys gate netlist as the bench seq_tb_gl. No row judges it,
so a whole `signoff run` leaves it out, and `signoff sim signoff/akela_rx.toml seq_tb_gl` runs it and
prints its count (failures = 0 at each of the four corners, which do not bear on it).

| figure | value | limit | run | from |
|---|---|---|---|---|
| seq_reset.unknown_outputs | 0 | at most 0 | `signoff sim signoff/akela_rx.toml seq_reset --out build/q/seqr` | RTL and gate netlist, Icarus |
| seq_flow.route_violations | 0 | at most 0 | `signoff sim signoff/akela_rx.toml seq_flow --out build/q/seqf` | routed layout |
| seq_flow.setup_slow_ns | 4.2871 | at least 0 | same run | routed layout, RCX extraction |
| seq_flow.hold_slow_ns | 0.2785 | at least 0 | same run | routed layout, RCX extraction |
| seq_flow.setup_fast_ns | 4.7012 | at least 0 | same run | routed layout, RCX extraction |
| seq_flow.hold_fast_ns | 0.1174 | at least 0 | same run | routed layout, RCX extraction |
| seq_flow.derate_pct | 5.00 | at least 5 | same run | routed layout, RCX extraction |

Under `signoff sim` the bench saw one core (nproc), and the flow took 113 s of the bench's 116 s.
From a shell on two cores (`make seq_flow`) it took 164 s on the shared machine (load average 5),
with the same figures, and 91 s in an earlier run on a quieter machine.

## Reset test

`make seq_reset` runs tb/seq_reset_tb.sv on the RTL and on the Yosys gate netlist (build/seq by
`make seq`) and prints the sum of both counts. Every scenario has its own copy of the design, so its
registers start unknown. Reset is asserted at 1 ns, after the processes have started, as the RTL's
header asks. From then on the outputs pwr_on, fast and ready are read every 2 ns, half-way between
the whole-nanosecond steps of the inputs and the clocks, and each unknown output counts once.

| scenario | clock | en | states passed |
|---|---|---|---|
| 0 | running | low in reset, raised later | reset, asleep, waking, awake, asleep |
| 1 | running | high in reset | reset, waking, awake |
| 2 | stopped low, then started | high | reset, awake without a clock, awake |
| 3 | stopped high, then started | high | reset, awake without a clock, awake |
| 4 | stopped while awake, restarted | high | awake, reset and release without a clock, awake |
| 5 | stopped while asleep, restarted in reset | raised without a clock | asleep, waking, reset, awake |

The gate netlist has one more case, with reset low from the declarations on, so that pwr_on never
falls. The kit's cells clear on levels and pass it. The RTL clears on edges and gives 160 unknown
samples there, which is the behaviour its header describes, so that case is left out of the RTL run.

A scenario that reaches a known state other than the one it was written for stops the test without
a result line, and the command fails.

## Flow

flow/run_seq_flow.sh runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish` in
build/seq_flow with NUM_CORES from nproc, at most 2. Then flow/seq_timing.tcl times 6_final.odb in one
openroad session at each corner, with only that corner's Liberty loaded, the committed SDC, the flow's
RCX extraction (6_final.spef) and propagated clocks. tools/seq_flow_report.py reads the reports and
prints the figures (tests/test_seq_flow_report.py).

- Liberty: the kit's sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C (CORNERS = slow
  fast), the typical one for synthesis.
- Floorplan: CORE_UTILIZATION = 10, because the stock power grid needs more than the 41 um of a 30 %
  core; the die is 106 um square.
- Clock tree: CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100, since the kit's Liberty allows a fanout
  of 8; HOLD_SLACK_MARGIN = 0.1.
- Routing: tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl), layer
  adjustment 0.3 (flow/fastroute.tcl), fill cells without decaps.

The routed block has 51 cells: the 24 of synthesis (7 registers, the clock gate and 16 gates), 9 port
buffers and 18 clock buffers. The gated clock's tree has 3 of them. Each divided clock has 5, three
in front of its one register and two on the branch that feeds the D pin of the bit below.

### Constraints

| item | constraint |
|---|---|
| clk | 100 MHz |
| gclk | combinational generated clock on u_cg/GCLK, master of the divided clocks |
| cnt_div2, cnt_div4, cnt_div8 | divide by 2 each, on the clock pins of the counter's bits 1, 2 and 3 |
| derate | `set_timing_derate -early 0.95` and `-late 1.05`, cells and nets, clock and data |
| en, rst_n | asynchronous: 5 ns bound with `-ignore_clock_latency`, no hold check |
| fast_cycles | false path, since it changes only while asleep |
| pwr_on, fast, ready | 5 ns bound, no hold check |
| sync2 to the clears of bits 1 to 3 | no hold (removal) check |

The divided clocks are not on the inverters after the counter's registers. The flow's CTS step
clones each clock inverter for every one of its loads, and these inverters also drive their own
bit's D pin, so the clock's pin vanished and the tree builder crashed (doc/failures.md, 50). The
removal exception is in doc/failures.md, 51: a divided clock's first edge comes two gated periods
after sync2 releases the counter.

### Figures

- Setup and hold are the least slack over every path group that report_checks lists, recovery,
  removal, clock gating and the ports' bounds included. The worst setup path at both corners is the
  5 ns bound from en through pwr_on to the clear of sync2 (a recovery check); the worst hold path
  is sync1 to sync2.
- The derate is measured, not read from the SDC. The worst register-to-register path of each kind is
  reported with the derate, and again after `unset_timing_derate`; the ratio of the two delays from
  the launching edge gives the late and the early derate. The figure is the least of the four
  (late and early, slow and fast): 4.99998 %, printed as 5.00.
- route_violations is the last violation count of detailed routing in 5_2_route.log, which must
  agree with the entries of 5_route_drc.rpt.
- Any warning or error in a timing report, any finding of `check_setup -verbose` (such as an
  unclocked register), a missing section or an unread line fails the bench.

The flow's own final report agrees: setup 4.2871 ns at the slow corner and hold 0.1174 ns at the
fast corner.

### Not run

- The flow's `make lvs`, which fails as installed, and a KLayout DRC of the merged GDS.
- RC corners: both corners are timed on the one nominal RCX extraction of the flow.
