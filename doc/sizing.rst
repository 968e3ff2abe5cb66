=======================
crest_c2_1 sizing study
=======================

The sizes of crest_c2_1 are chosen by a sweep on its schematic and confirmed on
the netlist that ``signoff extract`` writes from its layout. The schematic
carries the model's default diffusion areas and no wiring, so the extracted
cell is the one the choice rests on. The full study of the plan, with sf and
fs added for the keeper overdrive, comes with crest_c24_1 and crest_c2pd_1.

1. Circuit
==========

crest_c2_1 is the static C-gate of "Designing robust asynchronous circuit
components" (section 2), with the remedy of section 4 of the same paper. Each
switching stack is split into two stacks of half width, the second in reverse
input order, and every transistor of a stack has the same width. Z gates two
keeper stacks on each side of zb, one with A and one with B behind the Z
device, so the inputs cut the keepers during a transition and Z isolates the
keeper nodes from zb when it switches. Channel length is 0.13 um for every
device.

The devices and the size each one takes are listed below. The study reads the
topology from cells/crest_c2_1.spice, so it always sizes the drawn circuit.

=========================  ======================  =====
Devices                    Drain, gate, source     Size
=========================  ======================  =====
mna1, mnb1                 zb A n1, n1 B VSS       WNS
mnb2, mna2 (reversed)      zb B n2, n2 A VSS       WNS
mpa1, mpb1                 zb A p1, p1 B VDD       WPS
mpb2, mpa2 (reversed)      zb B p2, p2 A VDD       WPS
mnkz1, mnka                zb Z kn1, kn1 A VSS     WNK
mnkz2, mnkb                zb Z kn2, kn2 B VSS     WNK
mpkz1, mpka                zb Z kp1, kp1 A VDD     WPK
mpkz2, mpkb                zb Z kp2, kp2 B VDD     WPK
mnz, mpz                   Z zb VSS, Z zb VDD      WNZ, WPZ
=========================  ======================  =====

The layout sets the widest devices. The B and Z gates run on poly buses beside
each rail and pass under the A poly bar in the gate-contact row. A keeper's B
or Z gate sits on its bus, starts one end cap from it and ends one poly space
and one end cap short of the bar. A stack draws both its gates at the A gate's
edge, one end cap and one poly space clear of the bus, so that the stack node
has one Activ range and the 0.31 um pitch. The stack's B gate must still end
short of the A bar, which makes the stacks the narrowest devices of the row.
The output inverter's gates clear the bus in the same way and reach the
gate-contact row. The widest single finger of each size is listed below.

==========  =========  =========
Size        NMOS (um)  PMOS (um)
==========  =========  =========
WNS, WPS    0.435      1.265
WNK, WPK    0.615      1.445
WNZ, WPZ    0.64       1.47
==========  =========  =========

A wider device runs in the sweep as two fingers of the same total width, and
the cell would have to grow to draw it. A stack with its B gate on the bus
would reach 0.615 um and 1.445 um, but its node would then jog between the two
gates, which would stand 0.43 um apart. The chosen 0.30 um and 0.60 um stacks
are within the drawn limits.

2. Testbench
============

The testbench benches/charge_sharing_c2.sp replays the charge-sharing
sequences of the same paper (section 3), written for the two-input gate, with
one crest_inv_1 on Z. Inputs A and B are ideal sources. Each vector lasts
10 ns and every edge takes 50 ps. Z is set low by 00 at time zero, set high by
11 at 120 ns and set low again at 240 ns. Each held interval is split into the
sequences below, and each sequence's window runs from its first edge to the
next sequence's first edge, so every held vector and every edge in it is
measured.

===========  =====  ==================================  ===========  ===========
Sequence     State  Vectors (A B)                       Joined node  Window (ns)
===========  =====  ==================================  ===========  ===========
dip1         Z = 0  01, 00, 10                          n1           10 to 40
dip2         Z = 0  00, 10, 00, 01                      n2           40 to 80
dip_swap     Z = 0  10, 01, both edges together         n1, n2       80 to 100
dip_lead     Z = 0  10, 01, falling input 50 ps first   n1, n2       100 to 120
bump1        Z = 1  10, 11, 01                          p1           130 to 160
bump2        Z = 1  11, 01, 11, 10                      p2           160 to 200
bump_swap    Z = 1  01, 10, both edges together         p1, p2       200 to 220
bump_lead    Z = 1  01, 10, rising input 50 ps first    p1, p2       220 to 240
===========  =====  ==================================  ===========  ===========

A glitch is the largest excursion of zb or Z from its held rail towards the
other rail within a window, in % of VDD. An input edge that couples a node
past its held rail is not a glitch. Each row's figure is the worst of its
state's four sequences, and every sequence's own figure is printed beside it.
The input edges stay at 50 ps at every corner, because the kit's own Liberty
files characterise inputs down to 18.6 ps. The testbench also prints, without a
limit, the A-to-Z delay of the setting edges at 120 ns and 240 ns, and the worst
glitch of a second copy of the cell whose inputs are driven through two
crest_inv_1 each.

The transient runs with a maximum step of 2 ps. On the extracted first drawing
at slow_0p81V_m40C, -40 C, the coupled peak at the end of an edge read 11.07 %
at 10 ps, 11.48 % at 2 ps and 11.50 % at 1 ps. The 2 ps figure is from
``signoff sim``, and the other two are from the deck that signoff wrote for
that run, run again by ngspice with only its maximum step changed.

Each candidate runs at tt 1.20 V and tt 0.90 V at -40, 25 and 125 C, and at
ss 1.08 V and ss 0.81 V at -40 and 125 C. The targets are 9 % of VDD on zb and
3 % on Z at every point, and the limit of the specification is 10 %.

3. Schematic sweep
==================

Widths are in um, and the total is the sum over the eighteen devices. The
worst figure of each candidate over the ten points is listed below with the
point where it occurred, and the delay is the slower of the two setting edges.
Every candidate held its state at every point, and every set vector switched
it.

The Drawn column applies the limits of section 1. Only stack_n040, stack_n035,
stack_n030 and stack_small can be drawn in single fingers. keeper_p,
stack_small_wide and keeper_n_wide exceed a keeper or inverter limit. The
other eight have NMOS stacks of 0.45 um or 0.60 um, which the drawn stack of
0.435 um cannot hold. Every device past its limit runs as two fingers, which
gives two-finger NMOS stacks to those eight and to keeper_p and keeper_n_wide,
and two-finger keepers or inverters to keeper_p, stack_small_wide and
keeper_n_wide. In the kit's model a device of two fingers carries about half
the drain diffusion of a single finger, so these candidates take less
capacitance on zb and on the stack and keeper nodes than their widths suggest.

=================  ====  ====  ====  ====  ====  ====  =====  =====  =====  ====  =====  ================
Candidate          WNS   WPS   WNK   WPK   WNZ   WPZ   Drawn  Total  zb     Z     Delay  Verdict
                                                              width  (%)    (%)   (ps)
=================  ====  ====  ====  ====  ====  ====  =====  =====  =====  ====  =====  ================
first              0.60  0.90  0.60  1.35  0.60  1.12  no     15.52  10.19  3.73  598    fails limit
keeper_p           0.60  0.90  0.60  1.45  0.60  1.12  no     15.92  10.25  3.76  581    fails limit
inverter_p         0.60  0.90  0.60  1.35  0.60  1.45  no     15.85  10.04  3.70  618    fails limit
keeper_small       0.60  0.90  0.45  0.90  0.60  1.12  no     13.12  11.14  3.20  512    fails limit
inverter_small     0.60  0.90  0.60  1.35  0.45  0.75  no     15.00  10.65  4.24  637    fails limit
stack_n            0.45  0.90  0.60  1.35  0.60  1.12  no     14.92  9.88   3.70  656    within limit
stack_p            0.60  0.60  0.60  1.35  0.60  1.12  no     14.32  9.13   3.46  761    within limit
stack_narrow       0.45  0.60  0.60  1.35  0.60  1.12  no     13.72  8.79   3.42  747    within limit
stack_n040         0.40  0.60  0.60  1.35  0.60  1.12  yes    13.52  8.81   3.43  753    within limit
stack_n035         0.35  0.60  0.60  1.35  0.60  1.12  yes    13.32  8.67   3.41  795    within limit
stack_n030         0.30  0.60  0.60  1.35  0.60  1.12  yes    13.12  8.54   3.40  888    within limit
stack_square       0.45  0.45  0.60  1.35  0.60  1.12  no     13.12  8.16   3.25  915    within limit
stack_small        0.30  0.45  0.60  1.35  0.60  1.12  yes    12.52  7.90   3.23  906    within limit
stack_small_wide   0.30  0.45  0.60  1.45  0.60  1.45  no     13.25  7.81   3.21  910    within limit
keeper_n_wide      0.60  0.90  0.90  1.35  0.74  1.12  no     16.86  10.10  3.72  608    fails limit
=================  ====  ====  ====  ====  ====  ====  =====  =====  =====  ====  =====  ================

Every worst figure falls at ss, 0.81 V, -40 C, where the keepers are weakest.
The knob that moves the zb glitch is the width of the switching stacks. An
edge at a held vector couples zb through the gate overlap of the switching
device next to zb, and that overlap scales with the stack width while the rest
of zb's capacitance does not. Wider keepers or a wider inverter move the
figure by 0.15 % of VDD at most, either way, and narrower keepers make it
worse. Every candidate with narrower stacks than first is slower than it,
because the same stack must then move zb on its own. With 0.60 um PMOS stacks
the delay grows at each step of the NMOS stack from 0.45 um (747 ps) down to
0.30 um (888 ps). No candidate meets the 3 % Z target on the schematic, so the
sweep picks none by itself, and the choice rests on the extracted cell
(section 4).

Two-finger NMOS stacks lowered the zb figures of the ten candidates that have
them by 0.13 % to 0.20 % of VDD, their Z figures by at most 0.09 % and their
delays by 11 ps to 27 ps, against the previous sweep at commit f0a251b, in
which every stack ran as one finger. stack_n went from 10.01 % to 9.88 % and
is now within the limit, and stack_narrow now reads 8.79 %, under the zb
target and below stack_n040, but its stacks cannot be drawn. The other five
rows, among them every drawable candidate, read the same as before to every
printed digit. stack_n030 therefore remains the choice.

4. Extracted cell
=================

The schematic lacks the input-to-zb wiring, which adds to the glitch, and
carries larger stack diffusions than the layout. The candidates near the zb
target were therefore drawn and extracted. Each was run at slow_0p81V_m40C,
-40 C, by ``signoff sim signoff/crest.toml charge_sharing_c2 --corner
slow_0p81V_m40C --at temp=-40`` on a copy of the tree whose stick and netlist
carried the widths below, with the A pin and zb routing of the drawn cell
(crest cells, section 3). The figures are listed below.

==========  ==========  ==========  ==========  ==========
WNS (um)    WPS (um)    zb (%)      Z (%)       Delay (ps)
==========  ==========  ==========  ==========  ==========
0.60        0.90        10.37       3.05
0.45        0.60        9.29        2.87        721
0.40        0.60        9.17        2.86        716
0.35        0.60        9.04        2.85        720
0.30        0.60        8.91        2.84        803
0.45        0.45        8.86        2.86        890
0.30        0.45        8.45        2.74        869
==========  ==========  ==========  ==========  ==========

The first row was taken before the testbench printed delays. 0.30 um and
0.60 um is the fastest pair under the 9 % target, and it is the one drawn. The
extracted figures of the narrowed stacks lie 0.36 % to 0.70 % of VDD above the
schematic figures of the same widths in section 3, and their delays lie below.
At the 0.45 um NMOS stacks the gaps, 0.50 % and 0.70 %, also include the step
from the drawn single finger to the two fingers that section 3 runs there.

The drawn cell was then run by ``signoff run signoff/crest.toml`` at every
corner, at -40 C and 125 C. The worst figures of three drawings are listed
below, all with the testbench of section 2. The first drawing has 0.60 um and
0.90 um stacks. The second has the chosen sizes with every stack and keeper
node contacted. The present one leaves those nodes uncontacted (crest cells,
section 3). The first drawing's figures come from ``signoff run
signoff/crest.toml --only spec`` with that testbench, the others from
``signoff run signoff/crest.toml``.

=========================  ======  ======  ======  ======  ======  ======
Point                      zb      zb      zb      Z       Z       Z
                           first   second  now     first   second  now
                           (%)     (%)     (%)     (%)     (%)     (%)
=========================  ======  ======  ======  ======  ======  ======
typ_1p20V_25C at -40 C     5.83    4.49    4.50    1.33    1.13    1.16
typ_1p20V_25C at 125 C     5.81    4.44    4.46    1.48    1.28    1.30
slow_1p08V_125C at -40 C   7.34    5.67    5.67    1.79    1.56    1.61
slow_1p08V_125C at 125 C   7.10    5.53    5.55    1.84    1.61    1.65
typ_0p90V_25C at -40 C     8.35    6.47    6.47    2.31    2.02    2.05
typ_0p90V_25C at 125 C     7.62    5.95    5.96    2.15    1.89    1.93
slow_0p81V_m40C at -40 C   11.48   8.91    8.97    3.15    2.84    2.86
slow_0p81V_m40C at 125 C   10.04   7.84    7.87    2.85    2.56    2.54
=========================  ======  ======  ======  ======  ======  ======

Each figure is the worse of the Z-low and Z-high rows. The change moved the A
pin out from between the two zb straps and took zb off the A poly bars, which
cut the A-to-zb wiring capacitance from 0.41 fF to 0.24 fF, and narrowed the
switching stacks. At the worst point the layout change alone lowered the zb
figure from 11.48 % to 10.37 %, and the stacks took it to 8.91 %. Leaving the
stack nodes uncontacted moved no figure by more than 0.06 % of VDD, because the
worst figures are coupling (section 5). The extracted cell meets both targets
at every point.

5. Coupling and charge sharing
==============================

``python3 -m crest.sizing split-c2`` runs the testbench twice on the extracted
cell at slow_0p81V_m40C, -40 C. In the second run an ideal switch holds each
stack node at zb's held rail in the vector before every edge that joins it to
zb, and opens 10 ps before that edge. In a lead window the node is joined by
the second input's edge, 50 ps after the first, so the switch is held through
the leading edge. Each node is measured at its joining edge. A node no more
than 2 % of VDD from zb's held rail there meets zb at zb's own level, so what
is left of the glitch is coupling and the difference is charge sharing. A node
further from the rail is reported as not separated, and its window enters
neither column.

The windows below are the vectors that join a node, with the node's level at
its joining edge in the second run.

=========================  ======  ======  =====  =========  ======  ========  ========
Window                     Edge    Node    From   Separated  Glitch  Coupling  Charge
                           (ns)    (V)     rail              (%)     (%)       sharing
                                           (%)                                 (%)
=========================  ======  ======  =====  =========  ======  ========  ========
dip1, n1, 30 to 40 ns      30.00   0.810   0.00   yes        0.01    0.00      0.01
dip2, n2, 70 to 80 ns      70.00   0.810   0.00   yes        0.01    0.01      0.00
dip_swap, n1, 80 to 90     80.00   0.238   70.57  no         0.03
dip_swap, n2, 90 to 100    90.00   0.238   70.61  no         1.90
dip_lead, n1, 100 to 110   100.05  0.708   12.60  no         7.86
dip_lead, n2, 110 to 120   110.05  0.714   11.79  no         8.97
bump1, p1, 150 to 160      150.00  0.000   0.00   yes        0.03    0.00      0.03
bump2, p2, 190 to 200      190.00  0.000   0.00   yes        0.03    0.02      0.01
bump_swap, p1, 200 to 210  200.00  0.498   61.44  no         0.27
bump_swap, p2, 210 to 220  210.00  0.525   64.82  no         2.75
bump_lead, p1, 220 to 230  220.05  0.091   11.28  no         7.16
bump_lead, p2, 230 to 240  230.05  0.091   11.28  no         8.46
=========================  ======  ======  =====  =========  ======  ========  ========

Charge sharing adds at most 0.03 % of VDD in the four windows that separate.
The other eight do not separate, so the split gives no charge-sharing figure
for them. In a swap one edge turns the rail-side device off and the zb-side
device on, and the rail-side device still conducts while the switch is open,
so n1 and n2 fall to 0.24 V and p1 and p2 rise to 0.50 V and 0.53 V by the
edge. A switch that held the node through that edge would also hold zb, so the
swap glitches, at most 2.75 %, are given whole. In a lead window the leading
edge is still moving when the switch opens, and it couples the floating node
11 % to 13 % of VDD away from the rail. In the first run the lead peaks fall
at 100.047 ns, 110.049 ns, 220.047 ns and 230.049 ns, before each joining edge
begins, so they come from the leading edge, which joins no node that differs
from zb.

The split of the drawing with contacted stack nodes opened the swap and lead
switches while the rail-side device was still on and measured no node at its
edge. Its figures are therefore not given. The figures of this section come
from ``make split`` at commit 98277dc, which lays out the cells and runs the
last two commands of section 8, in 2 minutes 45 seconds.

The worst glitch of the cell, 8.97 % at the A fall of dip2 with B low, joins
no stack node at all and reads the same in both runs, so it is coupling alone.
The A fall turns mna1 off and mpa1 on, and both gate overlaps pull zb down
before the keepers can answer.

The coupling part was checked a second way. The small-signal gain from A to zb
at 100 GHz, where the keepers cannot answer, is the capacitive divider that an
instant A edge sees. It is 11.71 % with A high and 14.07 % with A low (12.26 %
and 14.19 % with contacted nodes), so the 8.97 % of the 50 ps edge lies
between half the lesser and the greater, as it must, and has the sense of the
edge.

6. Critical charge
==================

The critical charge of zb is the least charge, injected at zb as a
double-exponential current pulse (rise 5 ps, fall 50 ps), that flips the cell
or drives Z across VDD/2 while the gate holds its state. The pulse charge is
A x (50 ps - 5 ps), the integral of A x (exp(-t/50 ps) - exp(-t/5 ps)). It is
found by bisection over 0 fC to 102.4 fC in 10 steps, which resolves 0.1 fC,
for each stored state and both hold vectors, at tt 25 C, on the schematic.
first and stack_narrow run their NMOS stacks as two fingers, as in section 3.
The least figure over the hold vectors is listed below in fC. The kit's
gate-loop C2 (o21ai_1 with two nand2_1) flips at 20.8 fC at 1.2 V and 12.4 fC
at 0.9 V on its weakest node.

=================  ==========  =========  ==========  =========
Candidate          1.2 V,      1.2 V,     0.9 V,      0.9 V,
                   zb high     zb low     zb high     zb low
=================  ==========  =========  ==========  =========
first              26.4        24.1       17.2        14.9
stack_narrow       25.2        23.0       16.3        14.0
stack_n035         25.2        22.9       16.2        14.0
stack_n030         25.0        22.7       16.1        13.8
stack_small        24.6        22.3       15.8        13.5
=================  ==========  =========  ==========  =========

The weaker state is zb low, which the NMOS keepers hold. Narrower stacks take
capacitance off zb, so the chosen sizes lose 1.4 fC at 1.2 V and 1.1 fC at
0.9 V against the first ones, and still clear the kit's loop at both supplies
(22.7 fC and 13.8 fC against 20.8 fC and 12.4 fC).

One figure was taken a second way. For the chosen sizes at tt 1.20 V 25 C,
hold vector 10, a linear sweep in 0.1 fC steps over 1 fC either side of the
bisection's figure first flips the cell at 25.0 fC with zb high and at 22.7 fC
with zb low, the same as the bisection.

7. Chosen sizes
===============

The chosen sizes are listed below in um.

====  ========  ========
Size  NMOS      PMOS
====  ========  ========
WNS   0.30
WPS             0.60
WNK   0.60
WPK             1.35
WNZ   0.60
WPZ             1.12
====  ========  ========

They meet the zb and Z targets at every point on the extracted cell, with
8.97 % and 2.86 % as the worst figures. They cost delay: the slower edge at
ss, 0.81 V, -40 C takes 776 ps on the extracted cell (803 ps with contacted
stack nodes). Energy and input
capacitance were not part of this study, and the sf and fs processes were not
run.

8. Runs
=======

The table of section 3 is made by the first command below, which
``make sizing`` runs. The table of section 6 is made by the second and its
check by the third. Section 5 comes from the last two, which ``make split``
also runs, with four runs in about 2 minutes.

.. code-block:: sh

   python3 -m crest.sizing c2 --out build/sizing/c2
   python3 -m crest.sizing qcrit-c2 --out build/sizing/qcrit_c2 --candidate \
       first stack_narrow stack_n035 stack_n030 stack_small
   python3 -m crest.sizing qcrit-check
   signoff extract signoff/crest.toml crest_c2_1 crest_inv_1
   python3 -m crest.sizing split-c2 --out build/sizing/split_c2

The tables of sections 3 and 6 were made with the limits of section 1, so the
wrapper gave two fingers to every stack of more than 0.435 um (NMOS) or
1.265 um (PMOS). ``make sizing`` ran the first command at commit 98277dc, with
150 runs in 46 minutes 56 seconds on 8 workers, while a ``signoff run`` of
another tree shared the cores for about 6 minutes of that time. The second
command, with the five candidates of section 6, then ran at commit 7d496bc,
with 400 runs in 1 minute 23 seconds. Between the two commits only the layout
generator, its tests and other documents changed, so both runs used the same
sizing code, schematics and testbench. The check of section 6 was not run
again. It was made at commit e378168, in 24 seconds, on stack_n030, whose
stacks are one finger under both the old and the present limits.

The wrapper decks include the kit's models, the schematic subcircuits of the
candidate and the testbench as signoff runs it. For stack_n030 at ss, 0.81 V,
-40 C, ``signoff sim signoff/crest.toml charge_sharing_c2 --schematic --corner
slow_0p81V_m40C --at temp=-40`` gives the same figures as the sweep to every
printed digit (zb 8.5389 % and 7.5156 %, Z 3.3966 % and 3.0914 %, delays
888.47 ps and 740.59 ps). The figures of section 4 after the change come from
``signoff run signoff/crest.toml``.
