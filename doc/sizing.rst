=======================
crest_c2_1 sizing study
=======================

The figures of sections 3 and 4 are schematic figures, taken on the schematic of
the drawn cell with the model's default diffusion areas and no wiring. Section
5 compares them with the extracted cell. The full sizing study of the plan, with
sf and fs added for the keeper overdrive, comes with crest_c24_1 and
crest_c2pd_1.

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
each rail, and the A gates on a poly bar in the gate-contact row, so every
other gate must clear a bus by one end cap and one poly space. That holds every
NMOS device to 0.60 um and every PMOS device to 1.45 um in a single finger. The
keepers cannot grow past that without a second finger and a wider cell.

2. Testbench
============

The testbench benches/charge_sharing_c2.sp replays the charge-sharing
sequences of the same paper (section 3), written for the two-input gate, with
one crest_inv_1 on Z. Inputs A and B are ideal sources. Each vector lasts
10 ns and every edge takes 50 ps. The four sequences run back to back in one
transient, as given below.

=========  =====  ================  ===========  =================
Sequence   State  Vectors (A B)     Joined node  Last vector (ns)
=========  =====  ================  ===========  =================
dip1       Z = 0  00, 01, 00, 10    n1           30 to 40
dip2       Z = 0  00, 10, 00, 01    n2           70 to 80
bump1      Z = 1  11, 10, 11, 01    p1           110 to 120
bump2      Z = 1  11, 01, 11, 10    p2           150 to 160
=========  =====  ================  ===========  =================

A glitch is the largest excursion of a node from its held rail towards the
other rail within the last vector, in % of VDD, as the paper measures it. The
input edge first couples zb past its rail, and the charge-sharing drop then
starts from there, so a drop measured from that overshoot would read larger.
The testbench also checks that Z holds at the end of each sequence. The
transient stops at 160 ns with a maximum step of 10 ps, because a 20 ps step
stopped ngspice on an input edge at ss, 0.81 V, -40 C.

Each candidate runs at tt 1.20 V and tt 0.90 V at -40, 25 and 125 C, and at
ss 1.08 V and ss 0.81 V at -40 and 125 C. The targets are 7 % of VDD on zb and
3 % on Z at every point, and the limit of the specification is 10 %.

3. Charge-sharing results
=========================

Widths are in um, and the total is the sum over the eighteen devices. The
worst figure of each candidate over the ten points is listed below with the
point where it occurred. keeper_n_wide cannot be drawn on this row and is kept
for comparison. Every candidate held its state at every point, and every set
and reset vector switched it.

=====================  ====  ====  ====  ====  ====  ====  =====  =====  ====  =============  ====  =============
Candidate              WNS   WPS   WNK   WPK   WNZ   WPZ   Drawn  Total  zb    at             Z     at
                                                                 width  (%)                  (%)
=====================  ====  ====  ====  ====  ====  ====  =====  =====  ====  =============  ====  =============
drawn                  0.60  0.90  0.60  1.35  0.60  1.12  yes    15.52  0.15  ss_0p81V_125C  3.26  ss_0p81V_m40C
keeper_p               0.60  0.90  0.60  1.45  0.60  1.12  yes    15.92  0.15  ss_0p81V_125C  3.34  ss_0p81V_m40C
keeper_small           0.60  0.90  0.45  0.90  0.60  1.12  yes    13.12  0.18  ss_0p81V_125C  2.79  ss_0p81V_m40C
stack_n                0.45  0.90  0.60  1.35  0.60  1.12  yes    14.92  0.18  ss_1p08V_125C  3.23  ss_0p81V_m40C
stack_p                0.60  0.60  0.60  1.35  0.60  1.12  yes    14.32  0.09  ss_0p81V_125C  3.19  ss_0p81V_m40C
stack_narrow           0.45  0.60  0.60  1.35  0.60  1.12  yes    13.72  0.10  ss_0p81V_125C  3.02  ss_0p81V_m40C
stack_narrow_keeper_p  0.45  0.60  0.60  1.45  0.60  1.12  yes    14.12  0.10  ss_0p81V_125C  3.10  ss_0p81V_m40C
inverter_p             0.60  0.90  0.60  1.35  0.60  1.45  yes    15.85  0.14  ss_0p81V_125C  3.26  ss_0p81V_m40C
inverter_small         0.60  0.90  0.60  1.35  0.45  0.75  yes    15.00  0.15  ss_0p81V_125C  3.93  ss_0p81V_m40C
keeper_n_wide          0.60  0.90  0.90  1.35  0.74  1.12  no     16.86  0.12  ss_0p81V_125C  3.33  ss_0p81V_m40C
=====================  ====  ====  ====  ====  ====  ====  =====  =====  ====  =============  ====  =============

The zb glitch stays under 0.2 % of VDD for every candidate, because the keepers
refill a stack node within the 50 ps input edge. The Z glitch is larger, and it
peaks 15 ps to 35 ps into the input edge, before any drop on zb, so it is read
as the input edge coupled into Z through the keeper devices that Z gates. It
grows with the keeper width and is over the 3 % target at ss, 0.81 V, -40 C for
all but the smallest keepers.

4. Critical charge
==================

The critical charge of zb is the least charge, injected at zb as a
double-exponential current pulse (rise 5 ps, fall 50 ps), that flips the cell
or drives Z across VDD/2 while the gate holds its state. The pulse charge is
A x (50 ps - 5 ps), the integral of A x (exp(-t/50 ps) - exp(-t/5 ps)). It is
found by bisection over 0 fC to 102.4 fC in 10 steps, which resolves 0.1 fC,
for each stored state and both hold vectors, at tt 25 C. The least figure over
the hold vectors is listed below in fC. The kit's gate-loop C2 (o21ai_1 with
two nand2_1) flips at 20.8 fC at 1.2 V and 12.4 fC at 0.9 V on its weakest node.

=====================  ==========  =========  ==========  =========
Candidate              1.2 V,      1.2 V,     0.9 V,      0.9 V,
                       zb high     zb low     zb high     zb low
=====================  ==========  =========  ==========  =========
drawn                  26.7        24.5       17.5        15.2
keeper_p               28.3        24.7       18.5        15.4
keeper_small           19.3        19.1       12.9        12.0
stack_narrow           25.4        23.2       16.5        14.2
stack_narrow_keeper_p  27.0        23.5       17.4        14.4
inverter_p             26.1        25.0       17.2        15.6
keeper_n_wide          27.7        33.1       18.3        19.9
=====================  ==========  =========  ==========  =========

The weaker state is zb low, which the NMOS keepers hold. keeper_small, the only
candidate under the Z target, falls under the kit's loop at both supplies.

One figure was taken a second way. For the drawn sizes at tt 1.20 V 25 C, hold
vector 10, a linear sweep in 0.1 fC steps over 1 fC either side of the
bisection's figure first flips the cell at 26.7 fC with zb high and at 24.5 fC
with zb low, the same as the bisection.

5. Chosen sizes
===============

The chosen sizes are the drawn ones, given below in um.

====  ========  ========
Size  NMOS      PMOS
====  ========  ========
WNS   0.60
WPS             0.90
WNK   0.60
WPK             1.35
WNZ   0.60
WPZ             1.12
====  ========  ========

They meet the zb target with a wide margin and the critical-charge target at
both supplies (24.5 fC and 15.2 fC against 20.8 fC and 12.4 fC). On the
schematic they miss the 3 % Z target at ss, 0.81 V, -40 C by 0.26 % of VDD. On
the extracted cell the same testbench, run by signoff at every corner and at
-40 C and 125 C, gives 2.81 % as its worst Z figure and 0.11 % as its worst zb
figure, so the extracted cell meets both targets. The only candidate that met
the Z target on the schematic gave up the critical-charge target, which was
taken as the larger loss. Delay and energy were not part of this study, and the
sf and fs processes were not run.

6. Runs
=======

The tables of section 3 were made by the first command below, with 100 runs in
1 minute 42 seconds on 8 workers (12.9 core-minutes). The table of section 4
was made by the second, with 560 runs in 2 minutes 3 seconds (16.1
core-minutes), and the check of section 4 by the third, in 45 seconds.

.. code-block:: sh

   python3 -m crest.sizing c2 --out build/sizing/c2
   python3 -m crest.sizing qcrit-c2 --out build/sizing/qcrit_c2 --candidate \
       drawn keeper_p keeper_small stack_narrow stack_narrow_keeper_p \
       keeper_n_wide inverter_p
   python3 -m crest.sizing qcrit-check

The wrapper decks include the kit's models, the schematic subcircuits of the
candidate and the testbench as signoff runs it. For the drawn sizes at ss,
0.81 V, -40 C, ``signoff sim signoff/crest.toml charge_sharing_c2 --schematic
--corner slow_0p81V_m40C`` gives the same four figures as the sweep to every
printed digit (Z 3.2646 % and 3.2585 %, zb 0.0343 % and 0.0770 %). The extracted
figures of section 5 come from ``signoff run signoff/crest.toml``.
