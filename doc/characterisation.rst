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

2. Tables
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
and a run whose output has not settled by the end of a window is refused. The
windows, the stop time and the maximum step of a deck are fixed by its grid
point, never by time.

A C-element's arcs have no ``when``, so a delay must be that of the slowest side
state. Where more than one side state sets an arc at a grid point, the slowest
one is taken, with its transition and energy. For the C-elements of this
release each arc has one side state, every other input at the level that the
output takes.

3. Energy, capacitance and leakage
==================================

Internal energy is the supply's energy over the edge's window, less the
supply's leakage over the window and, on a rising output, less the load's
C VDD^2. It is written as rise_power and fall_power of each arc, in pJ. The
energy of an input edge that leaves the output unchanged is not written, as in
the kit's combinational cells.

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

4. C-elements
=============

A C-element is written with a statetable group and the internal node IQ, and
the function of Z is IQ. The rows of crest_c2_1 are listed below.

======  ======  ==========  =========
A       B       IQ before   IQ after
======  ======  ==========  =========
L       L       any         L
H       H       any         H
L       H       any         held
H       L       any         held
======  ======  ==========  =========

The Verilog model holds IQ in a reg that an always block sets when every input
agrees, and carries no user-defined primitive. Its ``specify`` delays are the
typ_1p20V_25C tables' values at the middle grid point (0.3294 ns, 0.0648 pF for
a drive of 1).

5. Figures
==========

The table below gives each cell's figures at the middle grid point. A delay is
the slower of its arcs, the energy is the larger rise plus fall of its arcs, and
the capacitance is the larger of its inputs'.

=================  ============  =========  =========  ===========  ======  =========
Corner             Cell          Rise (ps)  Fall (ps)  Energy (fJ)  C (fF)  Leak (pW)
=================  ============  =========  =========  ===========  ======  =========
typ_1p20V_25C      crest_inv_1   333.8      302.6      4.63         3.90    58.0
typ_1p20V_25C      crest_inv_2   331.3      300.6      7.05         6.86    116
typ_1p20V_25C      crest_c2_1    305.8      336.4      36.7         6.21    274
slow_1p08V_125C    crest_inv_1   448.9      408.7      3.81         3.78    304
slow_1p08V_125C    crest_inv_2   444.8      405.1      5.68         6.62    607
slow_1p08V_125C    crest_c2_1    441.4      492.9      29.5         6.02    1245
typ_0p90V_25C      crest_inv_1   526.3      483.5      2.66         3.83    25.0
typ_0p90V_25C      crest_inv_2   521.4      479.3      3.99         6.72    50.0
typ_0p90V_25C      crest_c2_1    548.1      611.5      20.7         6.03    106
slow_0p81V_m40C    crest_inv_1   985.6      944.8      2.27         3.70    0.467
slow_0p81V_m40C    crest_inv_2   974.4      934.1      3.40         6.47    0.933
slow_0p81V_m40C    crest_c2_1    1136       1325       16.7         5.74    3.26
=================  ============  =========  =========  ===========  ======  =========

crest_c2_1 is compared with the kit's gate-loop C2 in doc/sizing.rst, from the
kit_c2 bench.

6. Against the kit's inverters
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

7. Checks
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
the views of this commit are below.

=================================  ==========  =======  ==========
Figure                             Second run  Liberty  Difference
=================================  ==========  =======  ==========
Z rise from A (ps)                 437.1       437.1    -0.01 %
Z rise transition from A (ps)      118.4       118.8    +0.35 %
Z fall from B (ps)                 448.0       447.8    -0.04 %
Z fall transition from B (ps)      123.8       124.2    +0.30 %
Z rise energy from A (fJ)          14.66       14.69    +0.19 %
Z fall energy from B (fJ)          23.92       23.81    -0.45 %
=================================  ==========  =======  ==========

The load's C VDD^2 at this point is 56 fJ, four times the rise energy, so
energy charged to the wrong edge would show at once.

8. Run cost
===========

``make lib`` runs every cell at every corner in one pool of ``nproc`` ngspice
runs, one thread each, with the C-elements first. A corner takes 157 runs,
49 timing runs for each cell and a leakage run for each held state (6 for
crest_c2_1, 2 for each inverter). Each run has its own folder
under build/char/CORNER/CELL/, and the kit's .spiceinit, a fixed random seed
and the extracted netlist are copied into it.

The cost of characterisation and of signoff's own runs was measured on this
machine, 8 cores, with nothing else running, on the sources of the commit
that added the characteriser. Core-minutes are the CPU time of every process.

====================================  ==========  ============  =================
Step                                  Wall        Core-minutes  Plan, core-minutes
====================================  ==========  ============  =================
``make lib``, four corners            1 min 14 s  9.7           60
ngspice alone, each corner                        2.3 to 2.6
``signoff run signoff/crest.toml``    4 min 6 s   29.7          80
====================================  ==========  ============  =================

The plan's 60 core-minutes include crest_c24_1, about 31 of them, which is not
drawn yet. In the clean-clone CI run of 10b0387, which builds and checks
everything from scratch, ngspice took 2.65 to 2.69 core-minutes at each corner
of the characterisation, and the whole run 8 min 41 s wall and 46.5
core-minutes.
