===================
Timing and power
===================

Every cell with logic has a Liberty view at each corner of the specification and
a behavioural Verilog model. Both are generated from the netlist that
``signoff extract`` writes from the layout, which is the netlist that signoff
simulates again. The figures on this page come from the Liberty files in lib/,
which ``make views`` wrote from the sources of the same commit.

1. Views
========

The views and the commands that write them are listed below. The committed
copies in lib/ and verilog/ are held to a rebuild by signoff's rebuilt check,
the Liberty figures within 1 %.

=======================  ==========================  ==========================
View                     Written by                  Committed copy
=======================  ==========================  ==========================
Liberty, one per corner  ``python3 -m crest.char``   lib/CORNER/crest.lib
                         ``lib`` (``make lib``)
Verilog model            ``crest.char verilog``      verilog/CELL.v
                         (``make verilog``)
=======================  ==========================  ==========================

The library names follow the kit's, as in crest_typ_1p20V_25C. The corners are
those of the specification.

=================  =======  =======  ===========
Corner             Process  VDD (V)  Temperature
=================  =======  =======  ===========
typ_1p20V_25C      tt       1.20     25 C
slow_1p08V_125C    ss       1.08     125 C
typ_0p90V_25C      tt       0.90     25 C
slow_0p81V_m40C    ss       0.81     -40 C
=================  =======  =======  ===========

crest_tap_1 and the fill cells have no pins but the rails. Their Liberty
entries give the area, no leakage, dont_touch and dont_use, and the fills are
marked is_filler_cell. Their Verilog modules are empty.

Each cell's footprint names its structure, which is the cell name less its
drive (crest_inv, crest_c2, crest_tap, crest_fill). No kit cell carries one of
these footprints. The libraries set ``in_place_swap_mode : match_footprint``,
as the kit's do, and a resizer swaps only cells of one footprint. With the kit's
"inv" footprint, OpenROAD offered sg13g2_inv_1 and sg13g2_inv_2, cells of
another row height, in place of crest_inv_1. The pseudo-dynamic and resettable
C-elements will take footprints of their own (crest_c2pd, crest_c2rn), so
that a resizer cannot trade hardness for speed.

The views are read by the tools of a block flow in the tests below. Each
runs on the committed files in ``make test``.

====================================  =========================================
Tool and read                         Must hold
====================================  =========================================
Yosys, ``abc -liberty`` with the      A two-input NAND maps without error
kit's typical Liberty and this one
OpenSTA, ``report_lib_cell``          No port of direction unknown
OpenROAD, ``report_equiv_cells        Every cell lists only crest cells of its
-match_cell_footprint``, with the     own structure
kit's Liberty and LEF loaded
Icarus Verilog, every C-element       Z as the statetable gives it, x where an
model                                 input at x or z could change the state,
                                      with one input or two set in a time step
====================================  =========================================

2. Cell kinds
=============

Each cell is described once, beside its schematic in crest/netlists/sources,
by its kind, its pins and its drive. The characteriser and the view writers
read that description, and a cell of no known kind, or whose pins do not fit
its kind, is refused with its source file before any netlist is written or any
run started. The kinds and what each is given are listed below.

==========  ===============  ==============================================
Kind        Pins             Runs and Liberty
==========  ===============  ==============================================
inverter    one input, one   leakage in both states, timing on the 7 x 7
            output           grid, ``function`` "!A", negative_unate
buffer      one input, one   as an inverter, ``function`` "A",
            output           positive_unate
celement    two or more      leakage in every held state, timing, held
            inputs, one      edges, statetable with state_function "IQ",
            output, an       positive_unate; the reset clears IQ whatever
            optional reset   the other inputs are
tie         outputs HI and   one leakage run with no input, ``function``
            LO, no input     "1" and "0", cell_leakage_power only
tap, fill   rails only       no run; area, dont_touch and dont_use
==========  ===============  ==============================================

A C-element with a reset (``reset = "RN"``, active low) starts each timing
run with RN low, which clears it, and releases RN as the first edge. After the
other inputs have each risen and fallen last, they rise together and set Z,
RN falls and clears Z, and RN rises and sets Z again, because A and B are
still high. RN therefore has a rising and a falling arc, both positive_unate.
Its edges that leave Z low (RN rising with A and B not both high, RN falling
with Z already low) are held edges on RN.

A tie has no input edge, so it has no timing run and no arc. Its one leakage
run checks that HI settles within 2 % of VDD and LO within 2 % of ground, as
the kit's sg13g2_tiehi and sg13g2_tielo are written but for their
``driver_type``, which is left out. Its Verilog model assigns 1'b1 and 1'b0.

No cell of the library is a buffer or a tie yet. The test file
tests/test_kinds.py runs the characteriser itself on one case cell of each
kind (tests/cases/sources_kinds: a two-inverter buffer, a cross-tied tie
and a C2 with RN), with their schematic netlists in place of extracted ones,
at typ_1p20V_25C on the first two transitions and loads of the index. It
checks the Liberty entries above, simulates the tie's model, and runs the
reset C-element's model through every held state with each input at x and at
z against the exact answer.

3. Tables
=========

Each table is 7 x 7, input transition by output load, on the kit's own index.
The loads of a cell scale with its drive but for the lightest, which is 1 fF at
every drive as in the kit's index, so crest_inv_2 and sg13g2_inv_2 share one
index.

==========================  =====================================================
Index                       Values
==========================  =====================================================
Input transition (ns)       0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
Output load, drive 1 (pF)   0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3
==========================  =====================================================

Delays are taken from 50 % of the input to 50 % of the output, and transitions
from 20 % to 80 % of the output. The input is a straight ramp from rail to rail
whose 20 % to 80 % time is the index value, and the load is a plain capacitor.
The thresholds, units and the 1 pF, 1 ns and 1 pW scales are those of the kit's
Liberty.

A run covers one grid point of one cell. From every input low, each input in
turn rises after the others and falls after the others, so that every arc is
switched once and every input also switches once with the output held. Each
edge has a window long enough for the output to settle within 2 % of its rail,
and a run whose output has not settled by the end of a window is refused. A
window holds the input ramp, 60 ns per pF of load over the drive, and 1 ns to
settle, with 1 ns more for each transistor in series past the second between a
rail and a node that both polarities drive. crest_c2rn_1, three high to VSS,
gets 2 ns, because it takes about 1 ns to switch unloaded at
slow_0p81V_m40C. The windows, the stop time and the maximum step of a deck are
fixed by its grid point, never by time.

A C-element's arcs have no ``when``, so a delay must be that of the slowest side
state. Where more than one side state sets an arc at a grid point, the slowest
one is taken, with its transition and energy. Each arc of crest_c2_1, and
each arc of crest_c2rn_1 but RN falling, has one side state, every other input
at the level that the output takes. RN falling clears Z with A B at 11, 10 or
01, and its table is taken at A = B = 1 alone.

4. Energy, capacitance and leakage
==================================

Internal energy is the supply's energy over the edge's window, less the
supply's leakage over the window and, on a rising output, less the load's
C VDD^2. It is written as rise_power and fall_power of each arc, in pJ.

An input edge that leaves the output unchanged still moves charge, and in a
four-phase handshake the first input of a C-element makes such an edge in
every phase. These held edges are written on the input pin, as the kit writes
the data pin of its latches. Each pin has one ``internal_power`` group for
each held side state, with a ``when`` that names the other inputs and the held
output, and a rise_power and fall_power by input transition alone (template
passive_energy_7). crest_c2_1 has eight held edges, four on each input. A
held edge does not depend on the output load, so it is taken at the second
load of the index and at each of the seven transitions. All held edges of a
cell at one transition are taken in one run, in a window each, with the edges
that lead from one to the next. That is seven more runs for each C-element
and corner.

The held edges of crest_c2_1 at typ_1p20V_25C and 0.0966 ns are listed below.
A rising input draws less from the supply than the leakage, because it pushes
charge back through the gate overlap of the devices that it turns on.

======  ==========  =================  =================
Input   Held state  Rise energy (fJ)   Fall energy (fJ)
======  ==========  =================  =================
A       !B & !Z     -4.457             4.654
A       B & Z       -3.172             3.488
B       !A & !Z     -3.996             4.380
B       A & Z       -3.137             3.708
======  ==========  =================  =================

In one four-phase cycle at this point (A rises, B rises and sets Z, A falls,
B falls and clears Z), the Liberty gives -4.457 + 13.473 + 3.488 + 22.819 =
35.32 fJ. Without the held edges, the two arcs alone would give 36.29 fJ.

The fall energy of an inverter can be slightly negative at light loads. The
rising input pushes charge into VDD through the PMOS gate overlap, and the
falling input draws it back on the other edge, so only the sum of an arc's rise
and fall energy stands for a cycle. That sum is what signoff simulates again.

Pin capacitance is the charge that the input source delivers over an edge's
window, divided by VDD. The capacitance at the middle grid point is the one
given, rise and fall apart, and the range covers every grid point.

Leakage is the power of every source, the inputs' gate current included, at the
DC operating point of each held state. A C-element has six such states, the
two settled ones and each mixed input vector with either output. The cell's
figure is their mean.

5. C-elements
=============

A C-element is written in the kit's form for state-holding cells, as the kit
writes sg13g2_lgcp_1. It has a statetable group on the internal node IQ, an
internal pin IQ with ``direction : internal`` and ``internal_node : "IQ"``,
and ``state_function : "IQ"`` on Z. The rows of crest_c2_1 are listed below.

======  ======  ==========  =========
A       B       IQ before   IQ after
======  ======  ==========  =========
L       L       any         L
H       H       any         H
L       H       any         held
H       L       any         held
======  ======  ==========  =========

A bare ``function : "IQ"`` on Z with IQ declared nowhere is not used. abc
stops on it (``Mio_ParseFormula(): The parser cannot find var "IQ)"``), even
beside the kit's Liberty, and OpenSTA and OpenROAD list IQ as a port of
unknown direction. Yosys reads the library with ``read_liberty -lib``, and,
as with the kit's sg13g2_lgcp_1, refuses it without ``-lib``.

This form stops OpenSTA's activity propagation at a C-element output. Z has
no activity unless it is set, by ``set_power_activity -pins`` or from a VCD of
a testbench, and nothing that Z drives switches either. An OpenSTA power
figure of a block of crest cells must therefore set the activity of every
C-element output. No form was found that both abc and OpenSTA accept. The
run of benches/probes/sta_c2_activity.tcl on the views committed with crest_c2rn_1 shows
the effect for crest_c2_1 driving crest_inv_1, with an activity of 0.1 on A
and B against a 10 ns clock.

====================  ==================  ====================
Activity set on       crest_c2_1 (W)      crest_inv_1 (W)
====================  ==================  ====================
A and B               1.89e-09 internal   0 internal
A, B and Z            1.78e-07 internal   2.02e-08 internal
====================  ==================  ====================

The Verilog model holds IQ in a reg and carries no user-defined primitive.
Its always block wakes on the inputs and first works out which rows of the
statetable some value of an unknown input could select (may_clear, may_set and
may_hold). The node is cleared or set where only that row can be selected,
holds where it cannot change, and goes to x where an input at x or z could
change it. With Z low and B high, A at x gives x, and with B low Z stays low.
At power-up Z is x until a row sets it. Every wake assigns IQ with a
nonblocking assignment, from its value at the start of the time step, so
two inputs that change in one time step give the same Z in either order, also
when they reach the cell in different delta cycles.

The ``specify`` delays are the typ_1p20V_25C tables' values at the second
transition and second load of the index (0.0966 ns and 23.4 fF for a drive of
1), near a fan-out of four with some wire. The middle grid point (0.3294 ns,
64.8 fF), used at first, gave about twice the delay that OpenSTA finds for
crest_c2_1 driving crest_inv_1.

6. Figures
==========

The table below gives each cell's figures at the middle grid point of the
Liberty files committed with crest_c2rn_1. A delay is the slower of its arcs,
the energy is the larger rise plus fall of its arcs, and the capacitance is the
larger of its inputs'.

=================  ============  =========  =========  ===========  ======  =========
Corner             Cell          Rise (ps)  Fall (ps)  Energy (fJ)  C (fF)  Leak (pW)
=================  ============  =========  =========  ===========  ======  =========
typ_1p20V_25C      crest_inv_1   333.8      302.6      4.63         3.90    58.0
typ_1p20V_25C      crest_inv_2   331.3      300.6      7.05         6.86    116
typ_1p20V_25C      crest_c2_1    304.6      334.8      36.4         6.19    274
typ_1p20V_25C      crest_c2rn_1  386.4      403.9      43.8         6.33    281
slow_1p08V_125C    crest_inv_1   448.9      408.7      3.81         3.78    303
slow_1p08V_125C    crest_inv_2   444.8      405.1      5.68         6.62    607
slow_1p08V_125C    crest_c2_1    439.7      490.7      29.3         6.00    1250
slow_1p08V_125C    crest_c2rn_1  571.5      569.3      35.3         6.14    1230
typ_0p90V_25C      crest_inv_1   526.3      483.5      2.65         3.83    25.0
typ_0p90V_25C      crest_inv_2   521.4      479.3      3.99         6.72    50.0
typ_0p90V_25C      crest_c2_1    546.0      608.6      20.6         6.02    106
typ_0p90V_25C      crest_c2rn_1  726.4      683.3      24.2         6.14    107
slow_0p81V_m40C    crest_inv_1   985.6      944.8      2.27         3.70    0.467
slow_0p81V_m40C    crest_inv_2   974.4      934.1      3.40         6.47    0.933
slow_0p81V_m40C    crest_c2_1    1130       1318       16.6         5.72    3.26
slow_0p81V_m40C    crest_c2rn_1  1564       1400       18.6         5.82    3.43
=================  ============  =========  =========  ===========  ======  =========

crest_c2_1 is compared with the kit's gate-loop C2 in doc/sizing.rst, from the
kit_c2 bench.

7. Against the kit's inverters
==============================

``make kit-char`` extracts sg13g2_inv_1 and sg13g2_inv_2 with ``signoff
extract`` and runs them through the same characteriser at the two corners where
the kit ships a Liberty file. Against the kit's own tables, the median
difference over the 49 points of a table is -3.15 % to -5.10 % in delay and
-1.27 % to -4.61 % in transition, and no point differs by more than 20 %. The
figures of its run on the sources of this commit, at the middle grid point,
are below, beside the crest inverters and the kit's own Liberty.

=================  ============  ============  =========  =========  ===========  ======  =========
Corner             Cell          Tables        Rise (ps)  Fall (ps)  Energy (fJ)  C (fF)  Leak (pW)
=================  ============  ============  =========  =========  ===========  ======  =========
typ_1p20V_25C      crest_inv_1   crest/char    333.8      302.6      4.63         3.90    58.0
typ_1p20V_25C      sg13g2_inv_1  crest/char    331.3      300.6      3.71         3.10    58.0
typ_1p20V_25C      sg13g2_inv_1  kit           363.3      337.2      3.41         2.87    63.0
typ_1p20V_25C      crest_inv_2   crest/char    331.3      300.6      7.05         6.86    116
typ_1p20V_25C      sg13g2_inv_2  crest/char    330.3      299.7      6.35         5.98    116
typ_1p20V_25C      sg13g2_inv_2  kit           362.5      336.5      6.07         5.68    126
slow_1p08V_125C    crest_inv_1   crest/char    448.9      408.7      3.81         3.78    304
slow_1p08V_125C    sg13g2_inv_1  crest/char    444.9      405.2      3.01         2.98    304
slow_1p08V_125C    sg13g2_inv_1  kit           488.5      460.3      2.88         2.70    307
slow_1p08V_125C    crest_inv_2   crest/char    444.8      405.1      5.68         6.62    607
slow_1p08V_125C    sg13g2_inv_2  crest/char    443.1      403.6      5.06         5.74    607
slow_1p08V_125C    sg13g2_inv_2  kit           487.4      459.4      4.90         5.34    613
=================  ============  ============  =========  =========  ===========  ======  =========

The crest inverters use the kit's device sizes. On the same characteriser they
are within 1 % of the kit's in delay and equal in leakage, and take 11 to 27 %
more energy and 15 to 27 % more input capacitance, from the longer gate and
drain wiring of the 6.72 um row.

8. Checks
=========

signoff simulates the Liberty again at each corner. Its logic check drives
every cell through each input vector and state and compares the output with the
Liberty function and the Verilog model. Its arcs check runs each delay and
transition table at one grid point and at any sharp bend, within 5 % or 2 ps,
and each pin capacitance, three leakage states and one energy within a factor of
1.35. Its liberty check reads the files with OpenSTA and Yosys.

The other grid points and energies are not simulated by signoff. ``make
char-check`` runs benches/probes/char_c2_check.sp, a hand-written deck with its
own vectors, at typ_1p20V_25C and the grid point 1.263 ns into 39 fF, and
fails when a delay or transition differs by more than 2 % or an energy by more
than 5 % from the table. It runs in ``make test``. The figures of its run on
the views committed with crest_c2rn_1 are below.

=================================  ==========  =======  ==========
Figure                             Second run  Liberty  Difference
=================================  ==========  =======  ==========
Z rise from A (ps)                 435.0       435.0    -0.01 %
Z rise transition from A (ps)      118.2       118.8    +0.46 %
Z fall from B (ps)                 445.3       445.2    -0.03 %
Z fall transition from B (ps)      123.6       123.9    +0.27 %
Z rise energy from A (fJ)          14.61       14.64    +0.19 %
Z fall energy from B (fJ)          23.77       23.66    -0.46 %
=================================  ==========  =======  ==========

The load's C VDD^2 at this point is 56 fJ, four times the rise energy, so
energy charged to the wrong edge would show at once.

signoff judges only each pin's rise plus fall energy, and a sum over a cycle
cannot see two terms exchanged. The same command therefore runs
benches/probes/char_c2_energy.sp, a second hand-written deck at 0.0966 ns into
23.4 fF. It switches the four output arcs and the eight held edges of
crest_c2_1 in another order than the characteriser, each in a 4 ns window of
its own, and takes the leakage from the last nanosecond of each window rather
than from an operating point. Each term must lie within 5 % of the Liberty's
and have the same sign. The figures of its run on the views of this commit
are below.

===================================  ==========  =======  ==========
Term (fJ)                            Second run  Liberty  Difference
===================================  ==========  =======  ==========
Z rises, A last                      13.293      13.315   +0.16 %
Z falls, A last                      22.735      22.906   +0.75 %
Z rises, B last                      13.398      13.417   +0.15 %
Z falls, B last                      22.658      22.668   +0.04 %
A rises, B low, Z held low           -4.461      -4.447   +0.32 %
A falls, B low, Z held low           4.636       4.643    +0.17 %
B rises, A low, Z held low           -4.017      -3.982   +0.88 %
B falls, A low, Z held low           4.342       4.365    +0.54 %
A rises, B high, Z held high         -3.193      -3.174   +0.60 %
A falls, B high, Z held high         3.499       3.490    -0.26 %
B rises, A high, Z held high         -3.163      -3.139   +0.76 %
B falls, A high, Z held high         3.711       3.710    -0.03 %
===================================  ==========  =======  ==========

An exchange of a rising and a falling arc (13.4 against 22.8 fJ) or of a
rising and a falling held edge (which differ in sign) is far past the limit,
and so is an exchange of the held edges of A and B with Z low (10 % apart).
The held rising edges of A and B with Z high differ by 1 %, so an exchange of
those two is within the limit and would not be seen. Their energies differ by
less than the check's own error, so such an exchange would move no figure that
a user reads by more than that.

9. Run cost
===========

``make lib`` runs every cell at every corner in one pool of ``nproc`` ngspice
runs, one thread each, with the C-elements first. A corner takes 230 runs: 49
timing runs for each cell, a leakage run for each held state (10 for
crest_c2rn_1, 6 for crest_c2_1, 2 for each inverter) and 7 held-edge runs for
each C-element. Each run
has its own folder under build/char/CORNER/CELL/, and the kit's .spiceinit, a
fixed random seed and the extracted netlist are copied into it.

The held edges were measured for their cost with ``python3 -m crest.char lib``
on this machine, 8 cores, once on the sources of 41dc47e and once on those of
this commit, each from the same extracted netlists. Core-minutes are the CPU
time of every process.

=======================  ======  ============  =======================
Sources                  Wall    Core-minutes  ngspice, each corner
=======================  ======  ============  =======================
41dc47e, no held edges   53 s    6.98          1.64 to 1.85
this commit, held edges  67 s    7.62          1.79 to 1.97
=======================  ======  ============  =======================

The held edges add 0.64 core-minutes, 9 %, all of them crest_c2_1's 28 runs.
The plan's 60 core-minutes for characterisation include crest_c24_1, about 31
of them, which is not drawn yet. In a clean-clone run of ``bash .ci/run`` on
405afd2, on this machine with an empty HOME, which builds and checks
everything from scratch, ngspice took 1.78 to 2.14 core-minutes at each corner
of the characterisation, and the whole run 5 min 10 s wall and 24.0
core-minutes. The same run on beabb1b, with crest_c2rn_1 and the routed block,
took 4.29 to 5.29 core-minutes of ngspice at each corner, and the whole run
500 s wall and 42.6 core-minutes. crest_c2rn_1 costs about twice crest_c2_1 at
a corner, from its longer input sequence and larger netlist.
