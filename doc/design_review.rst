Design review findings
======================

This table holds every finding of the plan's design review: the first round
(O ordinary operation, L limits and mode changes, B budgets, and the note on
tapcell), the second round's five cases (C), the third round on the
revised TDTB timing (R), the fifth round on ERROR's load and the keeper
loop (E), the sixth round on the window across the supply (S), and
findings of the project's own benches after those rounds (K).  Each row
gives the failing case, its severity, the fix, and what covers it today.  Only a test or a run that exercises the
finding counts as cover.  Where none does yet, the row names the pending row
of ``signoff/pending`` that keeps it open.  CI runs ``make test`` and the
whole ``signoff run`` on every change, so a signoff check named below runs
in every CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 28 33

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - O1
     - The slice, signed off with ``row = false``, would have floating wells;
       a lone cell on ``zoted_site`` has no kit tap for DRC.
     - high
     - ``library.tap = "zoted__tap"``; TAP columns inside the slice at the
       template pitch.
     - Cells: signoff's drc check places every row cell between taps.
       Block: signoff's routed check on ted_reg8, whose taps OpenROAD placed
       (Magic's LU rules, LVS with every body on its rail).  Slice: open,
       ``plan:cell:zoted__slice8``.
   * - O2
     - ``n1_lvt`` may fail no row at 0.5 V, because the keeper outruns the
       leakage of an lvt N1.
     - medium
     - Faults aim at nominal rows; if none fails, ``n1_lvt`` is a listed
       miss and the design is not weakened.  The first round's claim that the
       hot quiet row catches it is withdrawn by R3.
     - tests/faults/n1_lvt.patch, a ``[[fault]]`` aimed at
       tdtb_false_errors, runs in every CI run and fails no row: a listed
       miss, ``zoted:faults:n1_lvt``, with the figures it gave at tt 25 C,
       tt -40 C, tt 100 C, ss -40 C and ss 100 C.
   * - O3
     - Under a layout fault only nets labelled in the top cell can be probed,
       so a bench reading K would void every fault run.
     - high
     - K and RP (and PULSE, R2) labelled on metal in the cell's top level.
     - The faults run on the schematic in every CI run (keeper_tg_removed
       fails tdtb_false_errors, d_clk_swapped fails tdtb_wrong_q); the
       labels and the faults on the layout: open, ``plan:cell:zoted__tdtb_1``.
   * - O4
     - Sizing to 99.9 % over 1000 samples lets CI's 200 samples fail about
       one run in five.
     - medium
     - As B4.
     - Done as B4: the accepted sizes gave no failure in 1000 samples.
   * - O5
     - The bench's own D slew and CLK-to-CLKD offset differ from those in
       the block, so PULSE may vanish or overlap the window unseen.
     - high
     - The bench drives D and makes CLKD with the real cells; an own
       OpenSTA check of the offset at every TDTB pin of the routed block;
       D's max_transition from the bench.
     - The bench makes CLK and CLKD with zoted__clkbuf_8 and the
       zoted__dly4 chain of cells/tdtb/clkd.tcl (three stages), which
       sizing/chain.tcl writes into the bench and ted_reg8 alike (a unit
       test fails when they differ), and drives D from zoted__inv_4; its
       rows pass on the schematic in every CI run. ted_reg8 holds no
       zoted__tdtb_1 yet, so there is no offset at a latch pin to time:
       open, ``plan:block:ted_reg8_latches``, ``plan:flow:clkd_offset``,
       ``plan:char:d_max_transition``.
   * - L1
     - Own pending rows keyed ``zoted:todo:`` name no check, and signoff
       fails every run.
     - high
     - The project's own rows are keyed ``plan:``.
     - Every CI run: signoff reads ``signoff/pending`` with its ``plan:`` rows
       and ends SIGNOFF OPEN.
   * - L2
     - One absolute period and fixed D times serve corners 150 times apart,
       so early and late cases swap places.
     - high
     - Each deck measures its own delays first and places its period and
       edges from them.
     - benches/tdtb_margin.sp measures the FO4 delay, t_d, PULSE and the
       RP pulse in a probe run of the same sample, then places its period
       and every D edge from them; the bench's counting refuses a run
       whose D edges do not ask what their cases want
       (tests/test_tdtb_count.tcl count-1b). Runs: the TDTB rows at tt 25
       C, tt -40 C, tt 100 C and ss -40 C in every CI run, and
       reports/tdtb_timing.md (periods from 0.33 us to 23 ms of t_d).
       benches/ring5.sp finds its own window the same way.
   * - L3
     - D at CLKD's rise is a race; no sizing moves the nominal race point.
     - high
     - A stated guard band: only a clean ERROR level and a right Q are
       required inside it.
     - The bench's guard band is PULSE's delay and width and two FO4
       delays about CLKD's rise; the on-time and early cases ask for no
       ERROR, the late case at CLKD's rise plus the guard asks for one,
       and every cycle's ERROR level is held to error_swing_pct.
       tests/test_tdtb_count.tcl count-6 to count-8 move a D edge one
       step either side of each band edge. The rows pass on the schematic
       in every CI run (error swing at least 99.99 %); the layout: open,
       ``zoted:spec:tdtb_error_swing``.
   * - L4
     - Monte-Carlo runs at tt 25 C only, while the races are widest cold.
     - medium
     - Nominal rows at tt -40 C, tt 100 C and ss; sizing accepts on CI's own
       figures.
     - The specification holds the ``_temp`` rows.  Open:
       ``zoted:spec:tdtb_false_errors_temp``,
       ``zoted:spec:tdtb_missed_errors_temp``,
       ``zoted:spec:tdtb_wrong_q_temp``,
       ``zoted:spec:tdtb_window_margin_temp``.
   * - L5
     - The specification calls N1 "clock-gated"; wired so, the lvt device
       sits on PULSE, the thesis's failing arrangement.
     - high
     - N1 (nfet_01v8, long L) on PULSE, N2 (nfet_01v8_lvt) on CLKD, as in
       the thesis's circuit.
     - Partly: cells/tdtb/zoted__tdtb_1.cdl puts N1 (nfet_01v8, L 0.25
       um) on PULSE and N2 (nfet_01v8_lvt) on CLKD. The layout, which LVS
       will hold to it, is open: ``plan:cell:zoted__tdtb_1``.
   * - B1
     - P1 (pfet_01v8_hvt) resets K in 0.3 ms at tt -40 C and over 1 ms at
       ss -40 C, past an svt delay; at ss the result depends on gmin.
     - high
     - gmin at most 1e-15 in one options file for signoff and the
       characteriser; CLKD made by hvt pull-ups that track P1.
     - gmin: tests/test_spice.tcl (the options line equals signoff's, every
       gmin of it at most 1e-15), and the driver refuses more on every run.
       Tracking: cells/dly/sizing.tcl measures zoted__dly4 against P1's
       reset at tt 25 C, tt -40 C, tt 100 C and ss -40 C, 0.40 to 0.71 of
       it (figure 1.78, best svt 5.83; reports/dly4_sizing.md,
       tests/test_dly_sizing.tcl).  RP and the TDTB: open,
       ``plan:cell:zoted__tdtb_1``.
   * - B2
     - Faults aimed at 200-sample rows take 80 to 170 minutes on 2 cores.
     - medium
     - Every fault aims at a one-run nominal row.
     - signoff/zoted.toml aims keeper_tg_removed and n1_lvt at
       tdtb_false_errors and d_clk_swapped at tdtb_wrong_q, each run at tt
       and ss in signoff's faults check in every CI run.
   * - B3
     - 1000 samples a sizing step overrun a session.
     - medium
     - One ngspice session a core looping setseed and reset; at most 200
       samples a step; a report after each step, so a stopped sweep resumes.
     - sizing/sizing.tcl (``make sizing``) runs so, keeps every finished
       sample's log for the resume and stops a step at its first failing
       sample; tests/test_sizing.tcl covers the pick, the resume and the
       session deck, and holds a session's draws to those of fresh decks
       by running ngspice.  The sweep of reports/tdtb_sizing.md (run at
       d9c1b11) took about 75 minutes on 8 cores and its acceptance run
       about 100 minutes, with other runs sharing the cores.
   * - B4
     - 99.9 % yield allows a failure that CI's seeds 1..200 may hold.
     - medium
     - Sizes accepted only with zero failures of every CI figure in the
       1000 samples that hold CI's.
     - The acceptance run gave 0 false errors, 0 missed errors and 0 wrong
       Q in 1000 samples (reports/tdtb_sizing.md, run at d9c1b11).  Zero
       in 1000 is an observed count, not a proof of 99.9 %.  The counts
       are 0 in every accepted sample, so their agreement with the sweep's
       shows nothing about the draws.  make sizing now compares t_d of
       seeds 1 to 200 with signoff's within 0.1 % (tests/test_sizing.tcl,
       sizing-accept-2); that comparison has not been run on the accepted
       sizes yet.
   * - B5
     - Serial characterisation; TDTB tables take 30 to 145 minutes a corner.
     - medium
     - One session a cell and corner, in parallel; bounded step counts; 3 x 3
       constraint tables by a fixed bisection count; time logged against 15
       minutes.
     - ``make views`` in every CI run prints the sessions' wall time against
       the budget.  TDTB tables: open, ``plan:char:tdtb_setup_hold``,
       ``plan:char:tdtb_latch_arcs``.
   * - tapcell
     - OpenROAD's ``tapcell -distance`` staggers alternate rows by the
       distance, so it must stay below the 15 um rule, not twice it.
     - medium
     - The template gives half the tap pitch (14.72 um) and the flow refuses
       a distance at or past the kit's LU rule.
     - tests/test_block.tcl (the template's distance, the rule and 0.01 um
       past it refused, taps at whole multiples); tests/test_template.tcl
       against the rule read from the kit; signoff's routed check (Magic's
       LU rules) on ted_reg8 in every CI run.
   * - C1
     - Cold, the window opens only after the adder has settled: CLKD tracks
       P1, about 235 FO4 delays at tt -40 C.
     - medium
     - None within the specified P1 device (R1): the cost is reported as
       stretch rows clkd_fo4 and reset_fo4 at every point, beside a study
       copy with P1 as pfet_01v8; the slice bench takes its period from its
       own carry path.
     - reports/tdtb_timing.md gives t_d, the RP pulse, K's reset,
       clkd_fo4 and reset_fo4 at the four points for the cell and for a
       study copy with P1 as pfet_01v8 (clkd_fo4 10.2 at tt 100 C to 1060
       at ss -40 C, against 27 and 2650 with the first aim's eight stages;
       K's reset 0.49 ms at ss -40 C with the hvt P1 and 3.9 us with the
       svt one, in the run at d3ccaa7). The stretch rows run in every CI
       run on the schematic. The slice bench: open, ``plan:bench:slice8``.
   * - C2
     - Operands launched at CLK's rise race through the open latches.
     - high
     - Operands launch at CLKD's fall; the slice bench checks bit 0 and
       bit 7.
     - Open: ``plan:bench:slice8``, ``zoted:spec:slice_carry_not_slower``.
   * - C3
     - A D change after CLK's fall but before CLKD's fall meets hold to CLK
       yet raises ERROR.
     - high
     - Hold of D to CLKD's fall in Liberty and in the block's timing check;
       an "after hold" bench case.
     - The bench's after-hold case moves D four FO4 past CLKD's fall plus
       the guard and asks for no ERROR and an unchanged Q; it passes at
       the four points and in 200 samples in every CI run. Liberty's hold
       to CLKD's fall and the block's check: open,
       ``plan:char:tdtb_setup_hold``, ``plan:flow:clkd_offset``.
   * - C4
     - The hot quiet window was as short as the hot t_d, far shorter than a
       fixed clock's.
     - medium
     - A longest CLK-high time of 50 ms (corner parameter quiet_ns), held in
       the quiet case at every point.
     - The bench's quiet case holds CLK high for quiet_ns (50 ms, the
       corner parameter of signoff/zoted.limits.toml) in a transient of
       its own and asks for no ERROR at its end; it passes at the four
       points in every CI run, and the counting refuses a quiet run whose
       CLKD was not open (count-16).
   * - C5
     - A latch that never resets ERROR, or latches a wrong Q, passed every
       row.
     - high
     - A clean cycle after each error case; ERROR judged at every cycle's
       end; a wrong_q figure with nominal and Monte-Carlo rows.
     - Each error case is followed by a clean cycle, ERROR and Q are
       judged at every cycle's end, and wrong_q is counted:
       tests/test_tdtb_bench.tcl runs the bench on stand-ins whose ERROR
       never resets (3 false errors) and whose Q never takes D (4 wrong),
       and tdtb_wrong_q, tdtb_wrong_q_temp and tdtb_wrong_q_mc pass on
       the schematic in every CI run. The layout: open,
       ``zoted:spec:tdtb_wrong_q``.
   * - R1
     - While RP is low P1 recharges K and erases a late error, so a window
       that opens before RP's end is blind.
     - high
     - The window opens after RP: t_d exceeds RP, which exceeds P1's
       reset; DLY4 tracks P1; a "late, window just open" case.
     - The RP pulse comes from a copy of P1 (four 2/0.15 um hvt fingers,
       as P1) charging five fingers of I3, and t_d from three zoted__dly4,
       the second aim of make sizing (reports/tdtb_window_sizing.md):
       window_margin_ns is positive at the four points (52 ns at tt
       100 C, the least) and the late case at CLKD's rise plus the guard
       raises ERROR, in every CI run on the schematic; K's reset takes
       0.33 to 0.42 of the RP pulse (reports/tdtb_timing.md, run at
       d3ccaa7), and a sample whose RP pulse lasted 1.4 times K's reset
       raised a false error, so the sweep keeps five fingers, not three.
       The layout: open, ``zoted:spec:tdtb_window_margin``.
   * - R2
     - The bench places edges from PULSE, which was not labelled, so every
       layout fault run would be void.
     - high
     - Every net the bench reads is labelled in the top cell; edge-placing
       measures in may_fail with nominal fallbacks.
     - The schematic names K, RP and PULSE, and the bench reads them; its
       edge-placing measures are in may_fail with fallbacks in the deck,
       and the faults keeper_tg_removed and d_clk_swapped give counted
       runs on the schematic in every CI run. The labels in the layout's
       top cell and the faults on the layout: open,
       ``plan:cell:zoted__tdtb_1``.
   * - R3
     - n1_lvt cannot fail a row at 0.5 V: lvt N1 leaks 0.87 pA at 25 C
       against a keeper of 0.14 nA.
     - medium
     - n1_lvt is an expected listed miss; the keeper is not weakened.
     - tests/faults/n1_lvt.patch runs in signoff's faults check in every CI
       run and fails no row (0 false errors, missed errors and wrong Q at
       tt 25 C, tt -40 C, tt 100 C and ss -40 C on the schematic, with the
       second aim's N1 of 1/0.25 um, in a run on a patched copy of
       d3ccaa7): listed as ``zoted:faults:n1_lvt``.
   * - R4
     - A 10 ms quiet window at a step of FO4/10 takes 370 s a sample, and a
       hot nominal run passes signoff's 30-minute limit.
     - medium
     - The quiet case is a transient of its own with a fixed point count;
       point counts logged against the budget.
     - The quiet case is a transient of its own whose steps are two FO4
       delays while the cell switches and a thousand for the rest; every
       run prints its point counts (about 4 500 at tt 25 C and 20 000 at
       ss -40 C, the longest 68 s, in the timing report's run at d3ccaa7
       on eight cores, which shared them with a sizing run;
       reports/tdtb_timing.md).
   * - R5
     - A long-L DLY4 does not track FO4 (5.9, 2.2 and 1.1 FO4 at -40, 25 and
       100 C).
     - medium
     - Superseded by R1: DLY4 tracks P1 with hvt pull-ups, and clkd_fo4 is
       reported, not bound.
     - cells/dly/sizing.tcl swept long and short gates (reports/dly4_sizing.md,
       tests/test_dly_sizing.tcl): long-L hvt pull-ups do not settle at
       ss -40 C or track at 10.03, so zoted__dly4 has L 0.15 um hvt
       pull-ups at P1's width.  clkd_fo4 is the stretch row
       tdtb_clkd_fo4 of the specification, printed in every CI run.
   * - S1
     - At 1.8 V RP's low time alone (0.25 ns) exceeds t_d (0.23 ns), so no
       change to the pulse generator alone can open the window after RP.
     - high
     - CLKD's chain gains zoted__dlyl stages after the zoted__dly4 stages:
       a long-L lvt pull-down slows CLKD's rise more, against the FO4
       delay, at 1.0 to 1.8 V than at 0.5 V.  Four variants were studied
       drawn and extracted (reports/tdtb_chain_study.md); five stages of
       zoted__dlyl at L 0.5 um clear every point.
     - The specification's supply rows (tdtb_false_errors_supply,
       tdtb_missed_errors_supply, tdtb_wrong_q_supply,
       tdtb_window_margin_supply) at 0.45, 0.6, 1.0 and 1.8 V and -40, 25
       and 100 C, in every CI run's ``signoff run``;
       reports/tdtb_supply.md sets t_d, both PULSE ends, RP's end and the
       guard side by side at each point, with t_d at 1.8 V and 25 C
       checked against a hand sum of the chain's stage delays
       (tests/test_tdtb_supply.tcl holds the report's reader).
   * - S2
     - At 1.0 V and 25 C the bench could not measure PULSE, placed its edges
       from stand-in values, and the count rows passed.
     - medium
     - The bench prints ``fallbacks``, the count of edge-placing measures
       that fell back, and rows hold it at 0.  The cause was the refining
       run's window, three t_d long, which PULSE outlasts at 1.0 and 1.8 V;
       the window is now three times the slowest of CLKD's edges, PULSE and
       RP.
     - Rows tdtb_measured, tdtb_measured_temp, tdtb_measured_supply and
       tdtb_measured_mc in every CI run; tests/test_tdtb_count.tcl fails a
       log without fallbacks, a garbled one, and one whose count disagrees
       with the flags.
   * - S3
     - svt stages sized for four zoted__dly4 stages leave every candidate
       with fewer stages failing its points, so it is never screened.
     - medium
     - Each candidate's chain takes the fewest zoted__dlyl stages that
       clear every supply point for its zoted__dly4 count, and candidates
       are screened in the order of their t_d at tt 25 C.
     - tests/test_window_sizing.tcl (window-sweep-1, -1a, -1b, -1c: the
       fewest count, counting up from none; a candidate that no count up
       to the most clears is not screened; unequal candidates screened
       earliest window first in both orders; window-points-1 holds the
       sizing's points to every point of the specification).  ``make
       stages`` sets the committed chain.  The whole second aim was not
       rerun with the chain search.
   * - E1
     - ERROR was the keeper loop's own node, so its load slowed the
       handover at RP's end and samples lost their reset.
     - high
     - Output stage I10 drives ERROR from K; I9 drives the loop's node KB,
       which only I8 reads.  Drawn within the 62 sites.
     - Rows tdtb_*_mc_ss, 200 samples at ss -40 C.
   * - E2
     - A bench loaded by the Liberty's max_capacitance proves what the last
       characterisation wrote.
     - medium
     - ERROR_LOAD (0.016 pF) is one line of the margin bench, which loads
       it; the characteriser reads it, writes it as max_capacitance and
       fails where ERROR's reset ends after CLKD's rise.
     - tests/test_error_load.tcl (both Liberties hold the constant; a
       missing, doubled, unitless, garbled or zero line fails; a load just
       past an index load fails; the slowest reset found in both orders; a
       reset just past CLKD's rise fails).
   * - E3
     - The ratio of the RP pulse to K's reset leaves the loop's own delay
       out, so it does not decide the handover.
     - medium
     - A handover figure at every point and sample; make sizing screens on
       it; failing acceptance samples kept as cases.
     - None yet: ``plan:bench:handover``, ``plan:sizing:handover_screen``
       and ``plan:sizing:acceptance_cases``.
   * - K1
     - Under mismatch at tt 100 C, I8's hvt keeper held K against N1 and
       N2 (44 of 200 samples).
     - high
     - Keeper weakened: TG2's p-device hvt, its n-devices nfet_01v8; N1
       longer, N2 wider.
     - Rows tdtb_*_mc_hot, 200 samples at tt 100 C.
   * - K2
     - min_pulse_width_high on CLK covered RP's end only, so a clock that
       met it closed the latch before CLKD rose: a D edge between was
       neither latched nor flagged.
     - high
     - The width is the later of RP's end and t_d plus the largest setup.
     - Row tdtb_clk_high_flagged at tt and ss; tests/test_clk_high.tcl.
   * - K3
     - The latch's model cleared ERROR only after CLK's 0 came as an event;
       a testbench's declared 0 gives none, so ERROR was x after the first
       rise.
     - low
     - The model reads CLK and D at time 0.
     - tests/test_verilog.tcl (verilog-start-1 to -4, Icarus Verilog).
