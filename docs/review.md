# zoted — review table

The design review asks the project to keep this table: one line for each
of its findings and for its tapcell note. Each line names the test or run
that now covers the finding, or the pending row that keeps it open. It was
written on 2026-12-20 by reading the plan, the design review and the
repository's tests. "Covered" means that a named test or run in this
repository exercises the finding today. A fix written into the plan
counts for nothing until that is true. "Partly" means some of the finding
is covered and the rest is kept open by the rows named. Rows `plan:...`
stand in signoff/pending. Rows `zoted:spec:...` are signoff's own rows
for configured rows whose bench does not exist yet.

Summary: 2 covered (L1, the tapcell note), 3 partly (O1, B1, B5), 11 open.
Most findings concern the TDTB, its margin bench, sizing, the block and the
slice. The library holds zoted__inv_4, zoted__clkbuf_8, zoted__xor2_2,
zoted__dly4, zoted__tiehi, zoted__tielo, zoted__fill1, zoted__fill2 and
zoted__tap, and the routed block ted_reg8 uses all of them; the TDTB and
its bench are not built.

| id | finding (design review) | status | covered by, or kept open by |
|---|---|---|---|
| O1 | slice wells float under row = false; per-cell DRC needs a tap on a non-kit site | partly | Per cell: `library.tap = "zoted__tap"` is set in the configuration, and signoff's drc check places each row cell between taps on every `make signoff` (CI). tests/test_template.tcl tpl-9, tpl-10 and tests/test_lu_rule.tcl hold the tap pitch to LU.2/LU.3. In a block: signoff's routed check passes on ted_reg8, whose taps OpenROAD placed with zoted__tap (Magic's LU rules and LVS with the wells on their rails). Slice: open, `plan:cell:zoted__slice8`. |
| O2 | `n1_lvt` may fail no row at 0.5 V | open | `plan:fault:n1_lvt`, `plan:cell:zoted__tdtb_1`. The hot quiet-window row (tdtb_false_errors_hot, tt 100 C) is configured but has no bench yet (`zoted:spec:tdtb_false_errors_hot`). |
| O3 | K cannot be probed under a layout fault | open | `plan:cell:zoted__tdtb_1` (K and RP labels); the faults check runs once `plan:fault:*` exist. |
| O4 | 99.9 % sizing vs all 200 CI samples | open | Same as B4: `plan:flow:sizing_acceptance`. |
| O5 | real D slew and CLK-to-CLKD offset not in the bench | open | The routed block ted_reg8 (block/, `make block`, signoff's routed check in CI) makes CLKD from four zoted__dly4 and a zoted__clkbuf_8, but it holds no zoted__tdtb_1 yet, so there is no CLK-to-CLKD offset at a latch pin to time: `plan:block:ted_reg8_latches`, `plan:flow:clkd_offset`. D's slew in the bench: `plan:bench:tdtb_margin`, `plan:char:d_max_transition`. tdtb_window_margin is configured at tt and ss (`zoted:spec:tdtb_window_margin`). |
| L1 | own rows keyed `zoted:todo:` break every run | covered | signoff/pending holds no `zoted:todo` row; the project's own rows are `plan:` rows, and CI's `make signoff` reads the file with them (a clean-clone CI run on this date ended SIGNOFF OPEN). |
| L2 | one absolute period serves corners 150x apart | open | `plan:bench:tdtb_margin` (measure t_CLK->CLKD and PULSE, then place the period and D edges). |
| L3 | D at CLKD's edge is a race; a guard band is needed | open | `plan:bench:tdtb_margin`, `plan:row:tdtb_swing` (no row yet for the clean-level requirement inside the band). |
| L4 | Monte-Carlo at tt 25 C only | open | `plan:row:tdtb_nominal_cold`, `plan:row:tdtb_missed_errors_hot`, `plan:flow:sizing_acceptance`. The configured rows are at tt 25 C, ss and tt 100 C only; no configured row runs at tt -40 C. |
| L5 | N1/N2 gate assignment (PULSE on N1, CLKD on lvt N2) | open | `plan:cell:zoted__tdtb_1`: no CDL yet. Once the CDL exists, LVS will hold the layout to it. No test checks the CDL against architecture, section 3. |
| B1 | P1 reset slow at ss; result depends on gmin | partly | gmin: tests/test_spice.tcl spice-opt-1..4 hold tech/spice_options equal to signoff's [spice] options, with every gmin of the line at most 1e-15; spice/ngspice.tcl refuses gmin above 1e-15 on every `make lib`. CLKD tracking P1: zoted__dly4 has hvt pull-ups at P1's own size; cells/dly/sizing.tcl measures its delay over P1's reset time (pfet_01v8_hvt 1/0.15 charging 4 fF) at tt 25 C, tt -40 C, tt 100 C and ss -40 C: 0.40 to 0.71, a tracking figure of 1.78, against 5.83 for the best svt pull-up (reports/dly4_sizing.md); ted_reg8 makes CLKD from four of them. The P1 of the sized TDTB, the RP pulse and the margin rows: open, `plan:cell:zoted__tdtb_1`, `plan:bench:tdtb_margin`. |
| B2 | faults aimed at 200-sample rows overrun CI | open | `plan:fault:n1_lvt`, `plan:fault:keeper_tg_removed`, `plan:fault:d_clk_swapped`, `plan:row:tdtb_nominal_cold`. |
| B3 | 1000 samples per sizing step overruns a session | open | `plan:flow:sizing`. |
| B4 | accept on CI's own seeds, zero failures in 1000 | open | `plan:flow:sizing_acceptance`. |
| B5 | characterisation serial; TDTB tables take too long | partly | `make lib` runs one ngspice session per cell and corner, in parallel, with a bounded step count (14 sessions for 7 cells at tt and ss, 89 s of wall time on 8 jobs in the clean-clone CI run of commit c7a0524); each session's time is logged to build/char/times.txt and the wall time is printed against the 15-minute budget. TDTB tables: `plan:char:tdtb_setup_hold`, `plan:char:tdtb_latch_arcs`. |
| tapcell | `tapcell -distance` must stay below 15 um, not 30 | covered | block/tapcell.tcl gives OpenROAD `tapcell -distance` from the template (14.72 um, half the even tap pitch), and block/flow.tcl refuses a distance at or past the LU rule read from the kit: tests/test_block.tcl (the template's distance, lu_um + 0.01 and lu_um refused, taps at whole multiples of the distance). signoff's routed check runs Magic's full DRC (LU.2 and LU.3) and KLayout's deck on the routed ted_reg8 in every CI run, and passes. tests/test_template.tcl tpl-9, tpl-10 and tests/test_lu_rule.tcl hold the pitch and the 15.0 um rule. |
