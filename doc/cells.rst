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
     - 7.30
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
     - 0.60
     - 0.90
   * - Switching, second half (reversed)
     - zb, B, n2, A, rail
     - 0.60
     - 0.90
   * - Keeper stacks
     - zb, Z, kn1 (kp1), A, rail and zb, Z, kn2 (kp2), B, rail
     - 0.60
     - 1.35
   * - Output inverter
     - Z, zb, rail
     - 0.60
     - 1.12

The keepers are cut by the inputs during a transition, so they never fight the
switching stacks. NMOS widths are held at 0.60 um by the layout: the B and Z
gates run on poly buses under the NMOS Activ, and the other gates clear them by
one end cap and one poly space. The sizes and the reason for them are given in
doc/sizing.rst.

The charge-sharing replay of benches/charge_sharing_c2.sp, with one crest_inv_1
on Z, gives the worst figures below over the four corners, each at -40 C and
125 C.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - Limit
     - Worst
     - Where
   * - zb dip with Z low (% of VDD)
     - 10
     - 0.06
     - typ_0p90V_25C at 125 C
   * - zb bump with Z high (% of VDD)
     - 10
     - 0.11
     - typ_0p90V_25C at 125 C
   * - Z bump with Z low (% of VDD)
     - 10
     - 2.72
     - slow_0p81V_m40C at -40 C
   * - Z dip with Z high (% of VDD)
     - 10
     - 2.81
     - slow_0p81V_m40C at -40 C

Because zb moves by less than 0.2 % of VDD, the Z figures cannot come through
the output inverter. They are read as input edges coupled into Z through the
keeper devices that Z gates, which no run has separated yet. The same replay checks that Z holds low after the dips and high
after the bumps at every point.

4. Cells not drawn yet
======================

crest_buf_1, crest_tie_1, crest_c2rn_1, crest_c2pd_1, crest_c3_1 and crest_c24_1
are not drawn yet and stand on signoff/pending. The rules that the second review
set for crest_c2rn_1, crest_c2pd_1 and the bench of crest_c24_1 are in
doc/design_review.rst, section 3.
