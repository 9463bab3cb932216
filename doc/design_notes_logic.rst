Calibration logic
-----------------

cal_sar (rtl/cal_sar.sv) is one module that holds the whole calibration sequence, the comparator clock gate and the test and readback ports. Its reset is released through a two-stage synchroniser, and after a hold-off of four cycles it tries each DAC bit from the MSB for four cycles, keeping a bit while the comparator says the replica is below the reference (dec high). A last comparison with the half unit on decides range_end, and cal_done rises with it. cal_done rises on the 30th rising edge of clk after rst_n is released (2 + 4 + 5 x 4 + 4), against the specification's 40.

Two more ways start or stop a calibration, and every one of them passes a synchroniser of its own:

* A rising edge on cal_start restarts the sequence from the hold-off, also in the middle of a search. The request passes two stages and an edge detector, so cal_done rises on the 31st rising edge of clk after the cal_start edge. The edge detector starts out as if cal_start had already been seen, so a cal_start that is high when rst_n is released does not restart the search that the release began.
* While override is high, the DAC takes override_code and override_half, the search stops, the comparator clock stays off and cal_done and range_end are low. When override falls, a new calibration starts, and cal_done rises on the 31st rising edge after the fall. override_code and override_half are sampled every cycle while override is high, with no synchroniser, because they are test settings written before override is raised. If one changes while override is high, the DAC can see a mixed code for one cycle.

A reset has priority over both, and override over cal_start. The ports of cal_sar are these:

==================  =========  ==========================================================
port                direction  use
==================  =========  ==========================================================
clk                 input      50 MHz calibration clock
rst_n               input      asynchronous reset, active low, released through two stages
dec                 input      comparator decision, high while the replica is below the reference
cal_start           input      rising edge starts a calibration again
override            input      high puts override_code and override_half on the DAC
override_code[4:0]  input      forced code
override_half       input      forced half unit
code[4:0]           output     DAC code
half                output     DAC half unit
cmp_clk             output     comparator strobe, the inverted clk while a comparison is due
cal_done            output     high once the code is final
range_end           output     the reference lies beyond code 0 or 31
cal_code[4:0]       output     readback of code
status[3:0]         output     {override, busy, range_end, cal_done}
==================  =========  ==========================================================

busy is high from the first hold-off cycle to cal_done, and the override bit of status is high while the forced code is on the DAC. In the macro, code, half, cmp_clk and dec stay inside and the rest become the pins in the README's port table.

calsim runs cal_sar through rtl/cal_sar_cosim.sv, which ties cal_start, override and the forced code low and leaves the readback open, so d_cosim still has one input and one output vector. ``signoff sim signoff/quolna.toml calsim --corner typ --samples 0`` gave the same figures on the RTL before the new ports (commit 4b70f74) and after them (commit 4e2d311): 30 cycles to cal_done, code 14 with the half unit on, cal_error_pct 1.3533 %, gain 15.06 dB and 11.875 mW.

Logic benches
-------------

The logic bench (``signoff sim signoff/quolna.toml logic --corner typ``, or ``make logic``) runs two testbenches under Icarus through benches/logic.py and prints their counts.

benches/logic_tb.sv is a self-checking testbench around quolna_model, which holds cal_sar with a behavioural DAC, replica and comparator. It first forces each of the 64 codes and half-unit settings through override and reads the replica current back, which checks override on every code and gives a table of the model's DAC. Every expected code and range_end flag is then worked out from that table, so the testbench does not depend on the DAC parameters that the model is given. Each reference lies half way between two table entries, so the search never meets a tie. The sequences are:

* release of override into a calibration;
* a calibration from reset at each of the 32 codes, just above the half unit at codes 0 and 31, and below and above the range;
* 40 cal_start pulses at random times in the hold-off, the search and after cal_done, with a new reference, and one cal_start held high through a reset release;
* 40 overrides at random times with a random forced code, then released with a new reference;
* 40 resets at random times in a search, followed by a clean calibration.

Every result checks the number of cycles to cal_done (30 after reset, 31 after a restart), the code, half, range_end, status and the replica current. At every falling edge of clk it also checks that cal_code follows code, that status follows range_end and cal_done, and that busy and cal_done are never high together. Each failed check prints a FAIL line and adds to ``failures``.

benches/logic_reset_tb.sv is the reset test on cal_sar itself. It counts the output bits (19 in all, cmp_clk included) that are X or Z at any time from 0.1 ns after rst_n falls until 12 cycles after its release, once per window, into ``reset_unknowns``. The windows are a power-up with every register unknown and six resets asserted and released at different phases of clk (just after and just before each edge, with clk high and with clk low), held one to five cycles, the last one after cal_done. While rst_n is low, dec, cal_start, override and the forced code are X. Outputs that are known but not cleared add to ``failures``.

tests/rtl/cal_sar_tb.sv, which ``make test`` runs, now also restarts 60 calibrations at random times by cal_start and by override, and checks the readback on every cycle.

On commit 4e2d311, and again on b0f11f2 with the model's later DAC and replica law (``signoff sim signoff/quolna.toml logic --corner typ``), the logic bench made 16,410 checks with 0 failures and 0 reset unknowns, in about 0.2 s. On b0f11f2 the planted fault below, applied to a copy by hand, still gave 24 failures.

Planted logic fault
-------------------

tests/faults/range_end_low_sense.patch takes the range_end flag at code 0 on the same comparator sense as at code 31. A reference below the range is then not flagged, and one just above the half unit at code 0 is. Its build is ``make rtl``. In signoff's fault run on the tree of commit 33af9e8 (``signoff run signoff/quolna.toml --only faults``, stopped after this fault had been judged), the patched copy gave 24 failures on the logic_bench row, each a range_end or status check on a calibration that ended at code 0.

OpenROAD flow
-------------

flow/run.sh runs cal_sar through the stock OpenROAD flow scripts on sg13g2_stdcell, with its work in build/flow, then times the routed design with OpenSTA at each Liberty corner in a session of its own, and reads the figures from the reports with python/flow_figures.py. ``make flow`` and the flow bench both run it. Any failed step, missing report or line it cannot read stops it with a non-zero exit.

The die is 140 um square with a 100 um core 20 um inside it, which the power ring needs. The flow repairs both Liberty corners (CORNERS = slow fast) with a hold and setup margin of 0.2 ns. CTS_CLUSTER_SIZE is 8 because of the cells' fanout limit, CTS_BUF_DISTANCE is 100 um, fill cells are placed without decaps, and flow/make_tracks.tcl and flow/fastroute.tcl put the routing tracks on the cells' 0.48 um by 0.42 um grid with a layer adjustment of 0.3.

The constraints (flow/constraint.sdc) are:

* clk at 20 ns with 0.1 ns of uncertainty;
* cmp_clk declared as a combinational, inverted copy of clk at its port, because it is clk gated by a latch and an AND gate;
* dec arriving 5 ns after the cmp_clk edge that started the comparison (0.5 ns at the earliest), which gives the StrongARM and its latch 5 ns of the half cycle;
* false paths from rst_n, cal_start and override, which pass synchronisers, and from the forced code;
* 4 ns of output delay on the DAC code and the readback, and 10 fF on every output;
* a derate of 0.95 on early and 1.05 on late paths, which flow/sta.tcl sets again before its reports.

The enable latch of the comparator clock gate is transparent while clk is high and is fed from registers that change on the rising edge, so it always borrows time. OpenSTA reports such a path with a slack of zero and hands the borrowed time on to the gate. For these paths python/flow_figures.py takes the borrow left (maximum borrow less actual borrow, 9.12 ns at the slow corner) as the margin. The repair step of the flow reports the same latch path as a setup violation it cannot repair (RSZ-0062), though its slack is zero. The endpoints left unconstrained are the first stages of the cal_start and override synchronisers and the cmp_clk port.

From ``signoff sim signoff/quolna.toml flow --corner typ`` on commit 4e2d311 (about 1.5 minutes on one core):

======================================  =================================  ==============
figure                                  value                              specification
======================================  =================================  ==============
detailed-route and antenna violations   0                                  0
worst setup slack, slow corner          3.114 ns (dec to range_end)        at least 0
worst hold slack, slow corner           0.614 ns                           at least 0
worst setup slack, fast corner          4.164 ns (dec to range_end)        at least 0
worst hold slack, fast corner           0.196 ns                           at least 0
======================================  =================================  ==============

The slow corner is sg13g2_stdcell at 1.08 V and 125 C, the fast one at 1.32 V and -40 C, both with the 5 % derate and the parasitics that OpenRCX extracted from the routed design. Synthesis gave 158 cells (2,531 um2, 28 flip-flops and one latch). After placement, clock tree and repair the netlist holds 226 cells and 3,371 um2, or 36 % of the core. 31 of them are delay cells that meet the 0.2 ns hold margin at the fast corner.

tests/test_flow_figures.py checks the report reader on reports cut from this run (tests/cases/flow_*): the worst path first and last, a violated path, a hold report, the latch borrow, a setup report read as hold, a garbled slack line and an empty report, and route logs that are clean, end with three violations, have antenna nets, did not finish, or disagree with the DRC report.

Failures met
------------

Restart counted from the old calibration
   The first restart cases in tests/rtl/cal_sar_tb.sv failed when cal_start came after cal_done or a cycle or two before it. The testbench took the old calibration's cal_done, already high or rising while the request was still in the synchroniser, for the end of the restarted one. Both testbenches now wait for a rising cal_done and ignore one in the first three cycles after a restart request.

Open inputs hidden by X-optimism
   After the merge, the model's own testbench (benches/model_tb.sv) left cal_start and override unconnected, so they were Z in Icarus and their synchronisers held X. An ``if`` on X takes its else branch, so the calibration still ran and the testbench passed while status was X. The testbench now ties the new inputs low.
