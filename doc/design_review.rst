Design review findings
======================

This table holds every finding of the plan's design review: the first round
(O ordinary operation, L limits and mode changes, B budgets, and the note on
tapcell), the second round's five cases (C) and the third round on the
revised TDTB timing (R).  Each row gives the failing case, its severity, the
fix, and what covers it today.  Only a test or a run that exercises the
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
     - Open: ``plan:fault:n1_lvt``, ``plan:cell:zoted__tdtb_1``.
   * - O3
     - Under a layout fault only nets labelled in the top cell can be probed,
       so a bench reading K would void every fault run.
     - high
     - K and RP (and PULSE, R2) labelled on metal in the cell's top level.
     - Open: ``plan:cell:zoted__tdtb_1``, ``plan:fault:keeper_tg_removed``,
       ``plan:fault:d_clk_swapped``.
   * - O4
     - Sizing to 99.9 % over 1000 samples lets CI's 200 samples fail about
       one run in five.
     - medium
     - As B4.
     - Open: ``plan:flow:sizing_acceptance``.
   * - O5
     - The bench's own D slew and CLK-to-CLKD offset differ from those in
       the block, so PULSE may vanish or overlap the window unseen.
     - high
     - The bench drives D and makes CLKD with the real cells; an own
       OpenSTA check of the offset at every TDTB pin of the routed block;
       D's max_transition from the bench.
     - Partly: ted_reg8 makes CLKD from four zoted__dly4 and a
       zoted__clkbuf_8 and passes signoff's routed check.  Open:
       ``plan:block:ted_reg8_latches``, ``plan:flow:clkd_offset``,
       ``plan:bench:tdtb_margin``, ``plan:char:d_max_transition``,
       ``zoted:spec:tdtb_window_margin``.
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
     - Partly: benches/ring5.sp widens its window until three edges fit at
       each temperature, in signoff's ring rows at tt and ss in every CI run
       (periods 44 ns to 31 us, reports/ring5.md).  Margin bench: open,
       ``plan:bench:tdtb_margin``.
   * - L3
     - D at CLKD's rise is a race; no sizing moves the nominal race point.
     - high
     - A stated guard band: only a clean ERROR level and a right Q are
       required inside it.
     - Open: ``plan:bench:tdtb_margin``, ``zoted:spec:tdtb_error_swing``.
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
     - Open: ``plan:cell:zoted__tdtb_1`` (no CDL yet; LVS will then hold the
       layout to it).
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
     - Open: ``plan:fault:n1_lvt``, ``plan:fault:keeper_tg_removed``,
       ``plan:fault:d_clk_swapped``.
   * - B3
     - 1000 samples a sizing step overrun a session.
     - medium
     - One ngspice session a core looping setseed and reset; at most 200
       samples a step; a report after each step, so a stopped sweep resumes.
     - Open: ``plan:flow:sizing``.
   * - B4
     - 99.9 % yield allows a failure that CI's seeds 1..200 may hold.
     - medium
     - Sizes accepted only with zero failures of every CI figure in the
       1000 samples that hold CI's.
     - Open: ``plan:flow:sizing_acceptance``.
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
     - Open: ``plan:bench:tdtb_margin`` (the stretch rows are not measured),
       ``plan:bench:tdtb_p1_study``, ``plan:bench:slice8``.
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
     - Open: ``plan:char:tdtb_setup_hold``, ``plan:flow:clkd_offset``,
       ``plan:bench:tdtb_margin``.
   * - C4
     - The hot quiet window was as short as the hot t_d, far shorter than a
       fixed clock's.
     - medium
     - A longest CLK-high time of 50 ms (corner parameter quiet_ns), held in
       the quiet case at every point.
     - quiet_ns is in both corners of signoff/zoted.limits.toml, which every
       CI run reads.  The case: open, ``plan:bench:tdtb_margin``.
   * - C5
     - A latch that never resets ERROR, or latches a wrong Q, passed every
       row.
     - high
     - A clean cycle after each error case; ERROR judged at every cycle's
       end; a wrong_q figure with nominal and Monte-Carlo rows.
     - Open: ``zoted:spec:tdtb_wrong_q``, ``zoted:spec:tdtb_wrong_q_temp``,
       ``zoted:spec:tdtb_wrong_q_mc``, ``plan:bench:tdtb_margin``.
   * - R1
     - While RP is low P1 recharges K and erases a late error, so a window
       that opens before RP's end is blind.
     - high
     - The window opens after RP: t_d exceeds RP, which exceeds P1's
       reset; DLY4 tracks P1; a "late, window just open" case.
     - Partly: zoted__dly4 tracks P1 within a figure of 1.78 (B1), and the
       four zoted__dly4 of ted_reg8 delay CLK by 1.6 to 2.8 of P1's reset
       times (P1 at W 1 um).  Open: ``zoted:spec:tdtb_window_margin``,
       ``plan:bench:tdtb_margin``.
   * - R2
     - The bench places edges from PULSE, which was not labelled, so every
       layout fault run would be void.
     - high
     - Every net the bench reads is labelled in the top cell; edge-placing
       measures in may_fail with nominal fallbacks.
     - Open: ``plan:cell:zoted__tdtb_1``, ``plan:bench:tdtb_margin``.
   * - R3
     - n1_lvt cannot fail a row at 0.5 V: lvt N1 leaks 0.87 pA at 25 C
       against a keeper of 0.14 nA.
     - medium
     - n1_lvt is an expected listed miss; the keeper is not weakened.
     - Open: ``plan:fault:n1_lvt``.
   * - R4
     - A 10 ms quiet window at a step of FO4/10 takes 370 s a sample, and a
       hot nominal run passes signoff's 30-minute limit.
     - medium
     - The quiet case is a transient of its own with a fixed point count;
       point counts logged against the budget.
     - Open: ``plan:bench:tdtb_margin``.
   * - R5
     - A long-L DLY4 does not track FO4 (5.9, 2.2 and 1.1 FO4 at -40, 25 and
       100 C).
     - medium
     - Superseded by R1: DLY4 tracks P1 with hvt pull-ups, and clkd_fo4 is
       reported, not bound.
     - cells/dly/sizing.tcl swept long and short gates (reports/dly4_sizing.md,
       tests/test_dly_sizing.tcl): long-L hvt pull-ups do not settle at
       ss -40 C or track at 10.03, so zoted__dly4 has L 0.15 um hvt
       pull-ups at P1's width.  clkd_fo4: open, ``plan:bench:tdtb_margin``.
