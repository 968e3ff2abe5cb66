===========
crest cells
===========

The figures on this page come from ``signoff run signoff/crest.toml`` on the
sources of the same commit, which writes them to build/signoff/crest/report.json
and build/signoff/crest/spec/table.md. They are taken on the netlist that
``signoff extract`` writes from each layout.

1. Cells drawn
==============

The cells below are drawn, clean in the kit's DRC and LVS, abut in every pair
and flip, and have LEF views. Liberty and Verilog views are not written yet.

.. list-table::
   :header-rows: 1
   :widths: 18 26 10 12 14 20

   * - Cell
     - Function
     - Sites
     - Area (um2)
     - Wiring (fF)
     - Kit cell, area (um2)
   * - crest_inv_1
     - Y = !A
     - 4
     - 12.90
     - 1.61
     - sg13g2_inv_1, 5.44
   * - crest_c2_1
     - Z = C(A, B), static
     - 13
     - 41.93
     - 7.75
     - o21ai_1 with two nand2_1, 23.59
   * - crest_tap_1
     - guard stripes tied to the rails
     - 1
     - 3.23
     - 0.29
     -
   * - crest_fill_1
     - fill
     - 1
     - 3.23
     - 0.10
     -
   * - crest_fill_2
     - fill
     - 2
     - 6.45
     - 0.12
     -
   * - crest_fill_4
     - fill
     - 4
     - 12.90
     - 0.15
     -

The row is 6.72 um tall against the kit's 3.78 um, because it holds two guard
stripes and a channel of Metal1 between them. A crest cell is therefore about
twice the area of the kit cell of the same function.

2. Pins
=======

Every signal pin is a vertical Metal1 bar 0.21 um wide on a vertical track. The
LEF gives each input its gate area, from the schematic, and each output its
drain area, from the layout, for the router's antenna repair. The pins and the
internal nets that carry a text label are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - Cell
     - Inputs
     - Outputs
     - Labelled internal nets
   * - crest_inv_1
     - A
     - Y
     -
   * - crest_c2_1
     - A, B
     - Z
     - zb, n1, n2, kn1, kn2, p1, p2, kp1, kp2

3. crest_c2_1
=============

Z rises when A and B are both high, falls when both are low, and holds
otherwise. The switching network drives the state node zb, the output inverter
drives Z, and Z gates two keeper stacks on each side of zb. The transistors are
listed below. Every length is 0.13 um.

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - Group
     - Devices, drain to source
     - NMOS (um)
     - PMOS (um)
   * - Switching, first half
     - zb, A, n1, B, rail
     - 0.30
     - 0.60
   * - Switching, second half (reversed)
     - zb, B, n2, A, rail
     - 0.30
     - 0.60
   * - Keeper stacks
     - zb, Z, kn1 (kp1), A, rail and zb, Z, kn2 (kp2), B, rail
     - 0.60
     - 1.35
   * - Output inverter
     - Z, zb, rail
     - 0.60
     - 1.12

The keepers are cut by the inputs during a transition, so they never fight the
switching stacks. The layout holds every NMOS device to 0.60 um, because the B
and Z gates run on poly buses under the NMOS Activ and the other gates clear
them by one end cap and one poly space. The switching stacks are narrower than
that, because an input edge couples into zb through the gate overlap of the
switching device next to zb, and that overlap grows with the stack width. The
sizes and the reason for them are given in doc/sizing.rst.

The A pin sits at the left edge on the second vertical track, next to the B
pin, and reaches only from the NMOS to the PMOS gate-contact row. zb leaves its
two diffusion columns on Metal1 straps, which are joined between the guard
stripes and run from there to the output inverter gates. zb crosses the A poly
bars but never runs over them. The A-to-zb wiring capacitance of the netlist
that ``signoff extract`` writes is 0.24 fF, against 0.41 fF that it wrote for
the first drawing, where the A pin ran between the
two zb straps and zb ran over the A poly bars.

The charge-sharing replay of benches/charge_sharing_c2.sp, with one crest_inv_1
on Z, gives the worst figures below over the four corners, each at -40 C and
125 C. Each figure is the worst over every held vector of its state, with two
direct input swaps, at 50 ps edges.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - Limit
     - Worst
     - Where
   * - zb dip with Z held low (% of VDD)
     - 10
     - 8.91
     - slow_0p81V_m40C at -40 C
   * - zb bump with Z held high (% of VDD)
     - 10
     - 8.55
     - slow_0p81V_m40C at -40 C
   * - Z bump with Z held low (% of VDD)
     - 10
     - 2.84
     - slow_0p81V_m40C at -40 C
   * - Z dip with Z held high (% of VDD)
     - 10
     - 2.72
     - slow_0p81V_m40C at -40 C

The zb figures are input edges at a held vector, coupled into zb through the
gate overlap of the switching devices next to zb and through the input wiring.
A stack node that an edge joins to zb adds at most 1.1 % of VDD, in the swap
with Z held high whose whole glitch is 3.0 %, because the joining edge itself
pushes zb the other way (doc/sizing.rst, section 5). The same replay checks that Z is still low at the end of the held-low
interval and still high at the end of the held-high interval at every point.

The replay also prints, without a limit, the A-to-Z delay of the two setting
edges and the worst glitch with the same vectors driven through two crest_inv_1
on each input. Both are listed below for each point.

=========================  ===========  ===========  ==============  ==============
Point                      Z rise (ps)  Z fall (ps)  zb driven, low  zb driven, high
                                                     (% of VDD)      (% of VDD)
=========================  ===========  ===========  ==============  ==============
typ_1p20V_25C at -40 C     147          146          5.20            4.01
typ_1p20V_25C at 125 C     159          151          4.82            4.06
slow_1p08V_125C at -40 C   241          236          4.93            4.17
slow_1p08V_125C at 125 C   245          232          4.65            4.13
typ_0p90V_25C at -40 C     338          314          4.55            4.03
typ_0p90V_25C at 125 C     297          268          4.37            4.17
slow_0p81V_m40C at -40 C   803          706          4.05            3.69
slow_0p81V_m40C at 125 C   579          502          4.21            3.86
=========================  ===========  ===========  ==============  ==============

At typ_1p20V_25C the driven figure is larger than the 50 ps one (5.20 % against
4.49 % at -40 C). The driven A edges there take 28 ps falling and 32 ps rising
from 20 % to 80 %, close to the 30 ps of the 50 ps ramp, so the edge time alone
does not explain the difference. No run has separated its cause yet.

4. Cells not drawn yet
======================

crest_inv_2, crest_buf_1, crest_tie_1, crest_c2rn_1, crest_c2pd_1, crest_c3_1
and crest_c24_1 are not drawn yet and stand on signoff/pending. The rules that the second review
set for crest_c2rn_1, crest_c2pd_1 and the bench of crest_c24_1 are in
doc/design_review.rst, section 3.
