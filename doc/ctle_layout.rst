CTLE layout
===========

The CTLE is the one drawn block of the lane. ``layout/ctle.py`` draws the whole ``ctle`` cell of
``circuits/ctle.spice`` with the termination, the common-mode reference, the cal switches and the
degeneration legs, and writes ``build/gds/ctle.gds`` in about a second (``make layout``). Every
device is a PCell of the PDK's SG13_dev library, generated through the klayout module and placed
and wired with gdstk. The script reads each device's sizes from the schematic, so a size is only
ever written in one place. The cell is 168 by 39 um, 6565.3 um2.

.. image:: ctle_layout.png

The picture is drawn from the GDS by ``layout/plot.py`` (``make layout-plot``).

Floorplan
---------

Signal flows from left to right. The P half sits above a horizontal axis and the N half mirrors
it below, so both halves see the same wiring.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column, left to right
     - Contents
   * - Termination
     - The two 50 ohm rppd halves at the left edge, beside the inp and inn labels, with their VCM
       ends meeting on the axis.
   * - VCM reference
     - The 1.35 pF MIM capacitor with the divider resistors above and below it.
   * - Cal switches
     - The series and shunt PMOS switches in one NWell tapped on the axis, the series switch on the
       input side, and the cal inverter below.
   * - Degeneration
     - XCS, then XRS and the six legs in the order of their codes, with the switches on the axis and
       the leg resistors above and below. gp and gn pass the degeneration clear of XCS, because a
       route over it would couple to sn alone.
   * - Bias
     - The tail bias unit and its reference. XMB2, XMB3 and the shift source XMBS sit in an NWell
       above. One ptap ring below holds XMB1, the shift sink XMBK and the unit XMB4, and at its top
       the replica pair, XMRP on gp above the axis and XMRN on gn mirrored below it. The two halves
       of the level shift stand upright to the right of the ring, joined at the bottom.
   * - Tails
     - The 40 tail units in a checkerboard of four rows of ten, so that each row has one XMT1 end
       and one XMT2 end.
   * - Input pair
     - Dummy, A, B, B, A, dummy halves of XM1 and XM2 on one row.
   * - Loads
     - A, B, B, A halves of XRL1 and XRL2 across the axis, vdd on the left and outn and outp leaving
       on Metal4 at the right edge.

vdd runs on Metal2 and Metal3 along the top, and vss on Metal1 and Metal2 over a ptap strip along
the bottom. Every NMOS group has its own ptap ring. The wires that carry the tail and load
currents are 0.8 to 1.4 um wide.

Ports
-----

Each port is a text label on the metal of its net in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Port
     - Edge
     - Note
   * - inp, inn
     - left
     - pads, through the channel's coupling capacitors
   * - outp, outn
     - right
     - to the limiting amplifier, Metal4
   * - ctle0 to ctle5
     - bottom
     - beside their legs
   * - cal, vbn
     - bottom
     -
   * - vdd, vss
     - top, bottom
     - rails

Checks
------

``signoff run signoff/ctle.toml`` holds the drawn cell to zero DRC errors in the PDK's KLayout
deck, an LVS match and its extraction, capacitance only. It then runs the CTLE bench on the
extracted netlist at tt, ss_hot and ff_cold with the boost span row. The bench drives the CTLE from
50 ohm through the pads and loads it with the limiting amplifier and offset DAC, as in the lane.
The planted fault ``tests/faults/layout_leg.patch`` leaves leg 2 off the sp strap and must fail
LVS.

In ``signoff/wolim.toml`` the ctle cell has the same layout, so the ctle, model, offset, lane and
code-sweep benches all simulate its extraction. Magic extracts each finger of each unit as a device
of its own, 131 MOS devices where the schematic has 24 instances. On the first layout's 127
devices an offset sample took 26 to 43 CPU-s at tt against 15 to 24 on the schematic. ``make extracted`` therefore runs
``signoff extract`` and then ``python3 -m wolim.merge``, which merges the fingers that share all four
nets and their sizes into one device with their count as m (30 devices). The kit scales its mismatch
with the square root of m times the area, so a merged device draws the spread of its fingers
together. Everything else, the wiring capacitance included, is left as extracted, and signoff
checks the merged netlist against the schematic and against Magic's capacitance. The CTLE bench at
ss_hot gives the same boost at every code to the fourth decimal on both netlists, and the lane bench
the same codes, errors and eye at all three corners. An offset sample then took 17 to 33 CPU-s at tt.
The lane transient showed no clear change on the loaded machine (415 to 625 CPU-s a corner before
the merge, 521 to 600 after).

Schematic and extracted CTLE at ss_hot
--------------------------------------

The figures below come from ``signoff sim signoff/wolim.toml ctle --corner ss_hot``, once with
``--schematic`` and once on the extracted netlist, on the circuit and layout with the tail reference
of the note on the CTLE's tail mirror. The schematic here is the one that LVS compares, without the
estimated wire loads that it carried before the layout. Those estimates made no difference to the
boost: the earlier schematic with them gave a 7.40 dB span at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Code
     - Boost, schematic (dB)
     - Boost, extracted (dB)
     - DC gain, schematic (dB)
     - DC gain, extracted (dB)
     - Bandwidth, schematic (GHz)
     - Bandwidth, extracted (GHz)
   * - 0
     - 3.75
     - 3.90
     - 0.14
     - 0.11
     - 3.44
     - 3.17
   * - 1
     - 4.87
     - 5.06
     - -1.00
     - -1.03
     - 3.42
     - 3.15
   * - 2
     - 6.08
     - 6.30
     - -2.18
     - -2.20
     - 3.39
     - 3.13
   * - 3
     - 7.36
     - 7.61
     - -3.38
     - -3.40
     - 3.36
     - 3.10
   * - 4
     - 8.65
     - 8.91
     - -4.57
     - -4.59
     - 3.34
     - 3.08
   * - 5
     - 9.93
     - 10.20
     - -5.74
     - -5.77
     - 3.32
     - 3.06
   * - 6
     - 11.14
     - 11.42
     - -6.86
     - -6.89
     - 3.30
     - 3.05

Boost is the gain at 1 GHz over the DC gain, and bandwidth is the highest frequency at which the
gain lies within 3 dB of its peak, both measured from the pads to the limiting amplifier's input.
From schematic to extraction the span grows from 7.39 to 7.52 dB and the smallest step from 1.12 to
1.16 dB. The bandwidth falls by about 8 %. The two runs took 32 and 67 CPU-s.

Both changes follow from the wiring capacitance. The source nodes sp and sn carry about 80 fF
each, spread over the Metal1 fingers and straps of the 40 tail units and the pair. For the
differential signal this acts as about 40 fF across the 490 fF of XCS, so the degeneration zero
moves down and the boost at 1 GHz rises by 0.14 to 0.28 dB. The outputs
and the gates carry 15 to 23 fF each where the schematic had estimated 4 to 8.5 fF, which lowers
the bandwidth.

Wiring capacitance
------------------

signoff prints the cell's wiring capacitance as ``ctle.wiring_fF``, 393.9 fF in all, against
377.7 fF on the first layout, which had no tail reference (``signoff run signoff/ctle.toml`` on
each). By net, from ``python3 -m wolim.wiring build/extracted/ctle.spice`` (a coupling capacitor
counts on both of its nets), against the estimates that the schematic carried before the layout:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Net
     - Extracted (fF)
     - First layout (fF)
     - Earlier estimate (fF)
   * - sp, sn
     - 77.9, 83.5
     - 77.5, 83.0
     - 5.5, 5.5
   * - vtail
     - 73.2
     - 72.5
     -
   * - vcm
     - 30.2
     - 30.2
     - 10
   * - gp, gn
     - 22.9, 22.6
     - 21.9, 21.7
     - 4, 4
   * - outp, outn
     - 15.4, 16.2
     - 15.4, 16.2
     - 8.5, 8.5
   * - inp, inn
     - 15.1, 15.1
     - 15.1, 15.1
     - 7, 7
   * - cal, calb
     - 8.1, 5.8
     - 8.1, 5.8
     -
   * - pmirror
     - 5.6
     -
     -
   * - top, rep
     - 3.3, 2.8
     -
     -
   * - ctle0 to ctle5
     - 2.4 to 2.9
     - 2.4 to 2.9
     -
   * - vbn
     - 2.9
     - 2.1
     -
   * - vdd, vss
     - 45.1, 267.6
     - 43.6, 256.1
     -

outn carries 0.8 fF more than outp because its strap joins the two outer load halves. The outn to
sp and outp to sn couplings are 7.9 and 8.0 fF. gp and gn each gained about 1 fF from the replica
pair's gates and their via stacks. Magic gives the bodies of the level shift's two halves nets of
their own, as it does for every rppd body, with 3.7 fF each, nearly all of it to vss.
