=============
Design review
=============

The first-release plan was reviewed in one round before design work, by three
reviewers who held only the requirements and the plan. A second review of the
plan and the specification followed, by reading alone. Each finding below gives
the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. "signoff run" means ``signoff run signoff/crest.toml`` from
the project root, and a row that is still open names the part that is missing.

1. Serious findings of the first review
=======================================

The table below keeps the serious findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - Failing case
     - Fix
     - Covered by
   * - R1
     - A 2-site fill drawn to the first plan gave NW.e markers (the VDD stripe
       ran past the NWell) and pSD.c1 markers where the p+ stripes ended flush
       with pSD at the side edges.
     - NWell to 7.14 um and 0.24 um past each side, pSD over each p+ stripe
       0.07 um past the sides in its own band, PMOS pSD edge to edge.
     - signoff run: drc on every drawn cell between taps, and abutment on 78
       junctions in 12 rows, both with no violation. signoff routed passes
       on hs_ctrl, whose rows end on taps and hold every fill cell.
   * - R2
     - ``abc -liberty`` stops on a crest Liberty with a statetable C-element,
       and on a library of inverter and buffer alone.
     - No abc in the crest mapping. C-elements are techmapped by module name.
     - block/synth_crest.tcl maps hs_ctrl without abc (doc/hs_ctrl.rst,
       section 5), and tests/test_hs_ctrl.py checks the mapped cells. The
       kit mapping of the study is still on signoff/pending
       (plan:study:hs_ctrl).
   * - R3
     - A pipeline of behavioural C2 models stays X, and in silicon a stage can
       power up high.
     - crest_c2rn_1 with active-low reset in every pipeline stage.
     - signoff logic of crest_c2rn_1 at every corner. The hs_ctrl testbench
       passes 1,000 handshakes on the RTL and on the mapped netlist
       (tests/test_hs_ctrl.py). The kit netlist of the study is not built
       yet (plan:study:hs_ctrl).
   * - R4
     - A per-cell area goal at the kit's gate loop cannot be met on a 6.72 um
       row.
     - Area is recorded without a bound and compared at block level.
     - signoff run on 5231483: goals record crest_inv_1 and crest_inv_2 at
       12.902 um2 and the 12-site crest_c2_1 at 38.707 um2, with no bound.
   * - R5
     - Under a layout fault signoff probes only labelled nets, and zb had no
       label, so a bench on it would crash.
     - A Metal1 text label on zb. The stack and keeper nodes of crest_c2_1
       are uncontacted diffusion since the stick redraw and carry no Metal1,
       so they have no label, and a bench under a layout fault can probe only
       zb and the ports.
     - crest_c2_1 carries the label zb and its port labels only
       (tests/test_layout.py, test_c2_labels_zb_and_its_ports_only), and
       signoff run on 5231483 passes lvs and lef with them. The fault run
       itself waits for crest_c24_1.
   * - R6
     - The first fault patch also cut the keepers, two changes in one.
     - The patch replaces only the stacks. A fault the glitch row misses stays
       in as a listed miss.
     - Not run yet. The faults are on signoff/pending.
   * - R7
     - At 0.81 V the lv devices are slower cold, and a pseudo-dynamic C2 never
       switched at ss, 0.81 V, -40 C.
     - Reduced-supply slow corner at -40 C, ratio benches also at 125 C,
       overdrive row with mismatch.
     - The corner is in the locked limits. The C2 glitch rows of the project
       run at slow_0p81V_m40C at -40 C and 125 C and pass (doc/cells.rst,
       section 3). The
       overdrive row waits for crest_c2pd_1.
   * - R8
     - The feasibility deck loaded zb instead of Z and ran its ss decks at
       27 C.
     - The sizing study uses the real bench with the load on Z at every
       corner.
     - doc/sizing.rst, schematic. benches/charge_sharing_c2.sp carries one
       crest_inv_1 on Z, and signoff runs it on the extracted cell.
   * - R9
     - CI built the routed block before the views it needs.
     - The block is built after every row cell's layout and Liberty.
     - ``make block`` depends on the layouts and on lib/, and ``make test``
       builds it before the unit tests and signoff run.
   * - R10
     - The step budgets summed to 60 minutes on 8 cores.
     - Budget in core-minutes, critical charge by 10 bisection steps.
     - The closing note of each issue gives its measured core-minutes.
       Characterisation of the three cells with logic at four corners takes
       about 8 core-minutes of ngspice, held edges included
       (doc/characterisation.rst, section 8), against 60 in the plan, of
       which 31 were for crest_c24_1.

2. Minor findings of the first review
=====================================

The table below keeps the minor findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - M1
     - A 0.16 um pin is narrower than the Via1 landing.
     - Pins at least 0.21 um wide.
     - The generator refuses a 0.20 um pin (tests/test_layout.py). Every drawn
       pin is 0.21 um wide. signoff routed passes on hs_ctrl.
   * - M2
     - crest_c2_1 and crest_c2pd_1 share a function, so a techmap by function
       cannot choose.
     - Techmap by module name.
     - block/map_crest.v maps each generic C-element module by name
       (doc/hs_ctrl.rst, section 5). crest_c2pd_1 is not drawn yet.
   * - M3
     - A 3-site crest_inv_1 leaves no room for a guard contact pad.
     - None. The inverter is drawn on 4 sites.
     - signoff run: drc and abutment pass on the 4-site crest_inv_1, 12.90 um2
       against 5.44 um2 for the kit's sg13g2_inv_1.
   * - M4
     - One run of the kit's rules on a 3-cell skeleton took 116 s.
     - None. DRC time is measured.
     - signoff run: drc of the six drawn cells took 15 to 25 s wall, and the
       whole run 34 s wall and 2.6 core-minutes on 8 cores.
   * - M5
     - A run of fill longer than 12 um with no guard contact breaks LU.d.
     - Every cell, fill included, contacts both guard stripes.
     - The generator refuses a cell with a guard point more than 4.8 um from a
       contact, and one with none (tests/test_layout.py). signoff run: drc and
       abutment pass on the fills.
   * - M6
     - An ngspice run that hangs is only ended by the CI time limit.
     - None. Limits are counts, and a run that prints no measure is an error.
     - crest/sizing.py fails on an empty, garbled or short log
       (tests/test_sizing.py). The characteriser fails on a missing measure,
       a garbled figure, a run that stopped before its last window and a run
       at the wrong temperature (tests/test_char.py), and every deck ends
       with a measure after its last window.
   * - M7
     - Metal1 0.10 um from each side gives 0.20 um across an abutment.
     - Metal1 keeps 0.11 um from a side edge.
     - The generator refuses a shape closer than its keep. signoff run:
       abutment passes.
   * - M8
     - Gates on adjacent 0.48 um columns break Cnt.f.
     - Gates spaced by rule, 0.51 um with a contact between them.
     - signoff run: drc passes on every drawn cell.
   * - M9
     - The horizontal tracks next to the rails are 0.10 um from the rail edge.
     - 13 of the 16 tracks are stated as free for pin access.
     - The generator refuses a pin that spans fewer than three free tracks
       (tests/test_layout.py). signoff routed passes on hs_ctrl.

3. Second review
================

The cases below were found by reading the plan and the specification. Each was
then probed by the shortest schematic simulation that could show it. The decks
are in benches/probes and run with ``bash benches/probes/run.sh``.

Each row gives the rule that the part must follow when it is built. None of
the three cells has a layout yet, so each case also stands on signoff/pending.
The figures are schematic, with the model's default diffusion areas, which
count about twice the stack-node capacitance of a shared contacted diffusion.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Result and rule for the part
     - Covered by
   * - C1
     - crest_c2rn_1 has no charge-sharing row. With its second NMOS half
       reversed, RN sits next to zb. RN low with A = B = 1 drains the nodes
       below it, A falls, and RN rising joins them to zb, which only the
       keeper holds.
     - minor
     - The dip is real but small: 2.62 % of VDD on zb at tt 1.2 V 25 C, at
       most 2.8 % over seven more points, with no false token, because the
       reset pull-up is still partly on while RN rises. With RN at the ground
       end of both halves it is 0.0008 %. Rule: crest_c2rn_1 places RN at the
       ground end of both NMOS halves and reverses only A and B. Its bench
       replays the reset release after A falls and after B falls, under rows
       of its own at 10 %.
     - benches/probes/review2_case1_c2rn.sp. The cell and its rows are on
       signoff/pending (plan:review2:case1_c2rn_glitch).
   * - C2
     - The C2.4 sequences of the paper leave the reversed stack cut off in
       sequence 1 and leave C and D unstated in sequence 2, so a permitted
       sequence may glitch more than the rows read.
     - serious
     - Partly held. No sequence passed 10 %, but the mirrored sequence 2
       reads 7.04 % at ss 0.81 V -40 C where the paper's order reads 0.24 %,
       and the mirrored sequence 1 reads 4.80 % against 3.90 % at tt 1.2 V.
       Rule: benches/charge_sharing_c24.sp reports, for each row, the larger
       of the paper's sequence and its mirror, and runs sequence 2 with
       C = D = 0 and with C = D = 1.
     - benches/probes/review2_case2_c24.sp at tt 1.2 V 25 C and ss 0.81 V
       -40 C. The bench is on signoff/pending
       (plan:review2:case2_c24_sequences).
   * - C3
     - The overdrive row of crest_c2pd_1 runs only at tt and ss, where the
       NMOS stack and the PMOS keeper are slow together. At sf and fs one
       side is fast.
     - serious
     - Held, and worse than filed. Sized to 127 / 139 mV at ss 0.81 V -40 C,
       the gate has -56 mV at sf -40 C and -123 mV at fs -40 C, and at fs it
       never clears. The margin alone does not predict switching either.
       Rule: the overdrive bench simulates the extracted cell at the corner's
       process and at sf and fs, at -40 C and 125 C, and prints the least
       margin. A second row requires Z to switch within the vector at the
       same points, and the keeper is sized at the worst skewed point.
     - benches/probes/review2_case3_c2pd.sp at ss, sf and fs, 0.81 V, -40 C
       and 125 C. The bench is on signoff/pending
       (plan:review2:case3_c2pd_skew).

The same probe did not reproduce the figure of the plan's section 4.2, where a
stack of two 0.30/0.13 um NMOS against a 0.30/0.30 um PMOS keeper settled zb at
0.426 V at ss, 0.81 V, -40 C. This deck gives 0.083 V against a trip point of
0.409 V, and the gate sets in 1.2 ns. The sizing of crest_c2pd_1 must start from
its own run, not from that figure.

4. Review of the plan changes after the first cells
===================================================

The first drawn cells showed that the C2 testbench measured only the last
vector of each sequence, that the set-up stopped where python3 is 3.13, and
that the stick format could not draw stepped stacks, fingers or the C2.4. The
plan was changed and reviewed again by one reviewer who held only the
requirements and the plan. The findings of that review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Stacked gates at 0.31 um with a width step between them gave one
       Act.c marker in the kit's deck, so the stepped-stack fault would be
       drawn illegally and with less node diffusion than a legal step.
     - serious
     - Gates at a stepped or jogged uncontacted node stand 0.43 um apart,
       derived in crest/row.py. Each device's Activ runs Act.c past its gate
       and the step stands Gat.d from the narrower gate.
     - tests/test_layout.py: a stepped strip in both orders builds at
       0.43 um, and placed at 0.42 um it is refused with Gat.d and Act.c
       named, as is a jogged strip. signoff run, drc: the keeper nodes kn1
       and kp1 of crest_c2_1 are jogged nodes at 0.43 um. The stepped-stack
       fault copy comes with crest_c24_1 (signoff/pending,
       plan:faults:c24_single_stepped_stack).
   * - S2
     - Measured over every held vector (signoff run, spec group, with the new
       testbench), the drawn crest_c2_1 read 11.48 % of VDD on zb at
       slow_0p81V_m40C, -40 C, and 10.04 % at 125 C. In the last
       vector alone the old testbench had read 0.04 % at the same point. An
       A edge at a held vector couples zb through the A gate overlaps and
       0.41 fF of A-to-zb wiring. Moving the A pin out from between the two
       zb straps and taking zb off the A poly bars cut that wiring to
       0.24 fF. The rest is the zb straps beside and across the A gates.
     - serious
     - The testbench measures every held vector and two input swaps (section
       2 of doc/sizing.rst). The A pin moved to the left edge, zb was
       rerouted between the guard stripes to the inverter gates, which cut
       the A-to-zb wiring, and the switching stacks narrowed to
       0.30 um (NMOS) and 0.60 um (PMOS). Edges stay at 50 ps, and the figure
       with inputs driven through crest_inv_1 is printed beside it.
     - signoff run on 5231483: glitch_c2_seq1_zb and glitch_c2_seq2_zb at
       every corner, at -40 C and 125 C, worst 8.9663 % (zb dip) and
       8.4633 % (zb bump) at slow_0p81V_m40C, -40 C.
       ``python3 -m crest.sizing split-c2`` for coupling against charge
       sharing (doc/sizing.rst, section 5).
   * - S3
     - The routed check wants every row cell placed, and the techmap sends
       every inverter to crest_inv_1, so crest_inv_2 could never be placed.
     - serious
     - A cell that synthesis would not choose is instantiated through a named
       module with its own techmap rule.
     - hs_ctrl places crest_inv_2 through the named module inv_drive2, on
       RN's fan-out (doc/hs_ctrl.rst, section 4), and signoff routed passes
       with every row cell placed.
   * - S4
     - The fallback netlist path could never match the committed netlists
       byte for byte, because the two writers differ.
     - serious
     - One writer for both paths, a klayout.db writer delegate that emits X
       lines with w, l, ng and m. The fallback elaborates the same cell
       sources into klayout.db circuits.
     - signoff run, rebuilt: cells/*.spice against build/netlists/*.spice,
       on the hdl21 path in CI and on the fallback on a machine with Python
       3.13 only. tests/test_netlists.py compares the fallback's circuits
       with the committed netlists, and in CI the two paths with each other,
       each with a case of one changed width that must be found.
   * - S5
     - Critical charge is asked per node, and a floating stack node is
       exactly where a strike lifts zb.
     - serious
     - The critical-charge bench injects at every internal node by its
       schematic name.
     - Not built yet. Comes with the critical-charge bench (signoff/pending,
       plan:bench:critical_charge).
   * - s1
     - "Excursion from the held rail" no longer said towards the other rail,
       and the C2 overshoots past VDD on an input edge.
     - minor
     - Only the excursion towards the other rail counts. An overshoot is not
       a glitch.
     - benches/charge_sharing_c2.sp measures each figure towards the other
       rail. tests/test_sizing.py holds the figures either side of the limit
       and the target.
   * - s2
     - Schematic netlists carry no junction areas, so the schematic sweep
       overstates charge sharing.
     - minor
     - None. Every pick is confirmed on the extracted cell.
     - crest_c2_1: doc/sizing.rst, section 4, schematic against extracted.
   * - s3
     - A row's figure may come from a mirrored or preparation vector, not
       from the sequence its description names.
     - minor
     - The testbench prints each sequence's figure beside the row's worst.
     - benches/charge_sharing_c2.sp prints every sequence. The C2.4 testbench
       is not built yet (signoff/pending, plan:review3:s3_c24_variants).

5. Review of the own checks after the stick redraw
==================================================

The change after the stick redraw was reviewed by removing or weakening the
project's own checks one at a time on a copy of the tree and running every
test after each. 26 of 27 such changes left every test passing. The same
review added a cell by the README and the documents alone. The findings are
listed below. "Mutation run" means one check changed on a copy of the tree and
the test files named run there, and each check named below failed at least one
test in that run on this issue's commits.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The stick parser's refusals of an Activ break before a net, a device
       after a device, a size of zero or less, two nets in a row and a strip
       that starts on no net, and its finger comparison of gate and anchor,
       could each be removed with every test passing.
     - serious
     - A case file for each, refused with its file and line, and a case on
       the other side where a limit exists (a width of 0.005 um is read).
     - tests/test_layout.py, test_stick_refused and test_least_width_is_read.
       Mutation run on tests/test_layout.py: each of the seven removals fails
       at least one case.
   * - T2
     - The generator's PMOS band check, common-Activ check, contact-room
       check, gate-inside-Activ check, Manhattan check, guard-gap reach and
       the m of the finger count could each be removed or weakened with
       every test passing. The check that a device has a right-hand diffusion
       could not fail, because the parser already refuses such a strip.
     - serious
     - A case at each limit and one grid step past it: PMOS of 1.78 and
       1.79 um, anchored at 6.03 and 6.04 um, a jog sharing 0.15 and 0.12 um,
       a contacted device of 0.30 and 0.295 um, a gate taken to its Activ edge
       and 0.01 um inside, guard contacts 9.60 and 9.62 um apart, and a
       schematic with m = 2. The right-hand diffusion check was deleted.
     - tests/test_layout.py, test_layout_refusal_names_its_line,
       test_layout_at_its_limit_builds, test_guard_contact_reach,
       test_guard_reach_names_the_widest_stretch and test_finger_count_takes_m.
       Mutation run: each weakening fails at least one case.
   * - T3
     - The LEF writer's gate area without m, its refusals of a missing cell,
       a missing prBoundary, a wrong height, a pin shape with two labels, a
       pin spelled two ways and an extra pin could each be removed with every
       test passing. A boundary away from the origin and a cell placed inside
       another cell were accepted.
     - serious
     - A case for each, built in the test from klayout.db shapes, with the
       accepted case beside each refused one. The writer now refuses a
       boundary that does not start at the origin and a cell that is not a
       top cell.
     - tests/test_lef.py. Mutation run on tests/test_lef.py: each of the nine
       removals fails at least one case.
   * - T4
     - The sizing study's least charge over the hold vectors, its '>' marker,
       its two refusals of a Z level before the pulse and its refusal of a
       zero divider could each be removed with every test passing. The '>'
       marker was printed when one hold vector flipped and the other did not.
     - serious
     - The summary is a function that takes the least over the vectors that
       flipped and gives '>' only when none did, tested with two vectors in
       either order and one that never flipped. Each refusal has a case on
       each side.
     - tests/test_sizing.py. Mutation run on tests/test_sizing.py: each of the
       five changes fails at least one case.
   * - T5
     - The coupling split opened its preset switch while the rail-side device
       of a swap or lead window was still on, so in 8 of 12 windows the node
       had left zb's rail by the joining edge (n2 at 0.238 V of 0.81 V), and
       the split reported their charge sharing as coupling.
     - serious
     - Each joined node is measured at its joining edge in the preset run. A
       node more than 2 % of VDD from zb's held rail is reported as not
       separated and enters neither column. In a lead window the switch is
       held through the leading edge. The swap windows cannot be separated by
       a switch on the node, because the same edge joins it to zb, and are
       given whole.
     - ``make split`` on 98277dc prints every window's node level at its
       edge and whether it separated (crest_c2_1 sizing study, section 5).
       tests/test_sizing.py holds the 2 % limit on each rail either side, a
       missing measure and the switch timing.
   * - T6
     - R4 gave crest_c2_1 as 41.93 um2 and S2 gave 8.91 %, R5 said the stack
       and keeper nodes carry labels, the cells datasheet said the cells abut
       in every pair, and the sizing study said every stack B gate sits on its
       bus with a 0.615 um stack limit.
     - minor
     - Each row was rewritten from signoff run on 5231483 (38.707 um2,
       8.9663 %, labels zb and the ports). The abutment sentence gives what
       signoff's check places. The stack limit is the drawn one, 0.435 um and
       1.265 um.
     - Rows R4, R5 and S2 above, the cells datasheet, section 1, and the
       crest_c2_1 sizing study, sections 1 and 3.
   * - T7
     - A strap, poly contact, poly path or pin on a net the schematic lacks
       was drawn and passed every check, and the generator's refusals named
       the stick but not its line.
     - serious
     - Every net on a poly, pc, m1, pin or label line must be a net of the
       schematic, and a pin must name a port. Every refusal of the parser and
       the generator gives the stick's file and line. A refusal with no line
       of its own (a device not drawn, a stripe with no contact) names the
       cell line, and an edge or poly refusal names the line of the shape
       nearest the edge or off its band.
     - tests/test_layout.py, test_schematic_refusal_names_its_line,
       test_layout_refusal_names_its_line and
       test_edge_refusal_names_the_nearest_shape, each with the accepted case
       beside it.
   * - T8
     - A new cell was named in four lists, nothing wrote lef/ from the build,
       and neither the stick docstring nor the row datasheet gave X0, the
       contact pads or the default wire widths.
     - minor
     - The cell list is [library] cells of signoff/crest.toml. The Makefile
       reads it, and the netlist writer refuses a listed cell with no source
       and a source that is not listed. Cell sources are found by scanning
       crest/netlists/sources/. ``make views`` refreshes cells/ and lef/. The
       README has a section on adding a cell, and the stick docstring and the
       crest row datasheet, section 3, give X0, the pads and the widths from
       crest/row.py.
     - tests/test_netlists.py, the library-list cases. signoff run, rebuilt,
       holds cells/ and lef/ to the build.

6. Review of the plan changes after the C2 resize
=================================================

A review measurement ran the extracted crest_c2_1 of cce36ca beside the
extracted kit gate-loop C2 (sg13g2_nand2_1 on A and B, sg13g2_o21ai_1 on A, B
and Z, sg13g2_nand2_1 on the two) at tt 1.2 V 25 C, with 50 ps edges and one
sg13g2_inv_1 on Z. crest_c2_1's rising edge took 149.9 ps against 90.2 ps and
its falling edge 147.5 ps against 149.3 ps, so a worst-edge figure read a tie.
The plan was changed (its review, section 4), and the rows below keep that
finding as U1 and the plan review's own numbers T2 to T4. Section 5 of this
document has rows of the same names for another review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - Nothing measured crest_c2_1 against the kit's gate loop, so its
       rising edge at 0.60 of the kit's speed and its input capacitance 11 %
       over the kit's stood on no list.
     - serious
     - benches/kit_c2.sp, generated by crest/kitloop.py, runs the extracted
       cell and the extracted kit loop in one deck with one and four
       sg13g2_inv_1 at every corner, and signoff prints each ratio as a
       stretch row. The sizing sweep added two-finger output inverters and
       keepers, runs the bench for every candidate under the 9 % zb target,
       and crest_c2_1 was redrawn at the point with the smallest worst
       shortfall. The targets it still misses stand on signoff/pending under
       plan:sizing: keys.
     - signoff run, the kit_c2 stretch rows. The crest_c2_1 sizing study,
       sections 3 and 7, with the run that made each figure.
   * - U2
     - The widest stack of the row, 0.435 um, centres its one contact 0.2175
       um up the Activ, off the 5 nm grid. The generator drew it and only the
       kit's DRC refused it, while the sizing study counted 0.435 um as
       drawable.
     - serious
     - The generator refuses any shape off the 5 nm grid, naming the stick
       line. The study's limits are rounded down to whole 10 nm (0.43 um and
       1.26 um for the stacks), and the sweep ran at 0.43 um.
     - tests/test_layout.py, stick_offgrid_0305 refused with its line and
       stick_ongrid_031 built. tests/test_sizing.py, the limits either side
       and the rounding.
   * - T2
     - Comparing every C-element with the C2 loop gives crest_c24_1 a
       negative delay or a failed measure, because that loop has already
       switched on B when D rises last.
     - serious
     - A loop in crest/kitloop.py names its cell, inputs, falling inputs and
       first gate, and the vectors let every input rise last and every
       falling input fall last. The C2.4's loop takes sg13g2_nand4_1 as its
       first gate and is written when the cell is drawn (signoff/pending,
       plan:cells:crest_c24_1).
     - tests/test_kitloop.py builds the C2.4's loop and checks that each
       setting edge falls where a C-element of its function switches, for
       both loops. A delay that is not positive fails the post step.
   * - T3
     - A worst-edge ratio hides the rising edge behind the kit's slow
       falling edge.
     - serious
     - One ratio per edge and per load, and the rise-plus-fall cycle beside
       them, each a stretch row. The sweep scores the worse of the rise and
       fall ratios.
     - signoff run, the kit_c2 rise, fall and cycle rows.
       tests/test_kitloop.py and tests/test_sizing.py hold the edge pick
       with the two ratios in either order.
   * - T4
     - An unmeasured stretch row is only a note, so a crashed comparison
       left CI green, and an unmet target written as a crest:spec row would
       fail CI with nothing failing under it.
     - serious
     - ``make test`` runs ``python3 -m crest.study check`` after signoff. It
       fails when any kit comparison row has no value at a corner or stands
       in a note as not measured. Unmet targets stand under plan:sizing:
       keys.
     - tests/test_study.py, with a report missing one value, a row noted as
       not measured, a row absent, a garbled value and a missing report.

7. Review of the view changes after characterisation
====================================================

The Liberty and Verilog views of 41dc47e were read as a library user reads
them, with Yosys and abc, OpenSTA, OpenROAD and Icarus Verilog. signoff passed
every model check, yet abc refused the library, OpenROAD offered the kit's
inverters in place of crest_inv_1, the energy of input edges that leave Z
unchanged was missing, and the C2 model held Z at 0 with A at x and B high.
The plan was changed (its review, section 5), and the rows below keep that
review's findings V1 to V5 with the tests and runs that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - In the kit's form for state-holding cells OpenSTA gives every
       C-element output no activity, so crest_c2_1's internal power and
       that of everything downstream read near 0 in ``report_power``.
     - serious
     - The form stays, because abc needs it. doc/characterisation.rst,
       section 4, says that an OpenSTA power figure must set the activity
       of every C-element output, with the run of
       benches/probes/sta_c2_activity.tcl beside it (1.89e-09 W against
       1.79e-07 W for crest_c2_1).
     - The block's power script does not exist yet, so the test that it
       leaves no C-element output without activity stands on
       signoff/pending (plan:review4:V1_power_activity).
   * - V2
     - A check of one cycle's energy cannot see two terms exchanged.
       Swapping crest_c2_1's 13.47 and 22.82 fJ arcs, or its -4.45 and
       +3.50 fJ held edges, leaves the sum as it was.
     - serious
     - Held edges are written on each input pin, one ``internal_power``
       group for each held side state. benches/probes/char_c2_energy.sp
       compares each of the twelve terms of crest_c2_1 with its own window
       in one run, within 5 % and of the same sign.
     - ``make char-check`` in ``make test``. tests/test_char.py,
       test_energy_check_fails_on_two_exchanged_terms (arcs, held edges by
       edge, held edges by side state) and the limit either side of 5 %
       in both signs.
   * - V3
     - A footprint shared by two structures lets a resizer swap them. With
       the kit's "inv", OpenROAD offered sg13g2_inv_1 and sg13g2_inv_2 for
       crest_inv_1.
     - serious
     - Footprints of the library's own, naming the structure (crest_inv,
       crest_c2, crest_c2rn, crest_tap, crest_fill). dont_touch on the C-elements,
       crest_buf_1 and crest_inv_2 of a block goes in the block scripts.
     - tests/test_readers.py runs ``report_equiv_cells
       -match_cell_footprint`` on every crest cell with the kit's Liberty
       and LEF loaded. tests/test_pnr.py reads the dont_touch flag back
       from the routed database of hs_ctrl, on every C-element and
       crest_inv_2.
   * - V4
     - abc beside the kit's Liberty was the reason for the abc read, but
       kit cells cannot be placed on crest rows, and abc cannot map onto the
       crest Liberty alone.
     - serious
     - Crest blocks are crest-only, and the crest mapping refuses any cell
       besides C-elements, inverters, buffers and the row cells. The abc
       read stays as a reader test.
     - tests/test_readers.py maps a two-input NAND with the kit's and the
       committed crest Liberty, and refuses a case in the earlier form.
       tests/test_hs_ctrl.py, test_mapping_refuses_other_cells, maps
       copies of hs_ctrl that hold an AND gate, a kit cell and other
       cells, and each must stop the mapping.
   * - V5
     - Held edges were not budgeted. crest_c24_1 has 96 of them, against 8
       for crest_c2_1.
     - minor
     - A held edge is taken at the seven input transitions and one load,
       and all held edges of a cell at one transition share one run, so a
       C-element costs seven more runs at each corner.
     - ``make lib`` before and after, doc/characterisation.rst, section 8.
   * - V6
     - Two inputs set in one time step, one to x, gave Z at 0 or 1 where x
       was due.
     - minor
     - The always block wakes on the inputs and assigns IQ without blocking.
     - tests/test_readers.py, two-input tour, both orders.
