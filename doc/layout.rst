Layout
======

The ota
-------

The ota is drawn by ``layout/ota.tcl`` in three rows that are mirrored about its vertical axis (x = 0): the pmos row at the top, the nmos row below the upper routing channel, and the passives under the lower routing channel. Each row is given as a table of its left half, with the centre and width of every slot and the stub column of every terminal. The right half is the mirror image of the left, with the single devices of side A swapped for those of side B (MDA1 and MDB1, M8A and M8B, RZA and RZB and so on), so every matched group is common-centroid about the axis. M1, M2, M3, M4, M5, M6 and M7 run A B | B A, and CM1 and CM2, CM4, CM5 and CM6 lie side by side on each side of the axis in the same way. Every group has a dummy of one finger of its unit at both ends, with every terminal on the well's supply.

Stubs are metal3 and run on a 1.6 um grid, the pmos row's on even multiples of 0.8 um and the nmos row's on odd ones. The B unit of a pair takes its stubs in the mirrored order of the A unit, so both halves of a pair have like neighbours. Channel tracks are metal2, 0.4 um wide at a 0.8 um pitch. The two halves of a differential pair lie side by side between vss shields over one span, every other track spans symmetrically about the axis, and every port track runs from edge to edge. The fold nodes fp and fn run next to the pmos row, where two of their three stubs on each side start.

xb carries the gates of CM2 (vcm) and CM6 (cmo, vdd), and xa only that of CM1 (vs). Matching stubs give xa the same coupling: xa and xb run 120 um beside the vcm track on one side and a vs track on the other, a cmo line of 77 um lies under xa on metal1, a metal2 plate of xa covers the dummy beside each CM4 and CM4 has a second stub on its drain.

.. list-table:: Matching of the drawn ota (``signoff sim signoff/ota.toml matching``, extracted)
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst case
   * - centroid
     - 0.1 um
     - 0 um
     - every group
   * - cap_asymmetry
     - 2 %
     - 0.52 %
     - fp and fn
   * - coupling_asymmetry
     - 2 %
     - 1.34 %
     - gp and gn to cmi and vbn

The cell measures 290.5 um by 117.2 um (34,041 um2). The pmos and nmos rows are 262 um and 266 um long and the passives 280 um, which set the width.

Supply
~~~~~~

vdd and vss each run as a 3 um band along the outer edge of their row's guard ring, from the left edge to the right edge, with a pin at both ends. The vdd band is metal2, metal3 and metal4 stacked with continuous via2 and via3. The vss band is metal2 and metal4, tied by 69 metal3 straps with via2 and via3 where no stub crosses. Each source strip reaches the ring's metal1 and a continuous via1 row, so each unit draws its current where it stands. The sheet resistances are the kit's typical values from ``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech``.

.. list-table:: Sheet resistance (typical)
   :header-rows: 1

   * - Layer
     - mOhm/sq
   * - metal1
     - 125
   * - metal2
     - 125
   * - metal3
     - 47
   * - metal4
     - 47

This gives 6.59 mOhm/um for the vdd band and 11.4 mOhm/um for the vss band (41.7 mOhm/um for its metal2 alone). The drop was computed for a line fed at both edges at 0 V, each unit drawing half its device's current at the centre of its slot. The currents are those of the sizing table (``sizing/ota.py``), 660 uA from vdd and 659 uA into vss. M1's sources meet on the tail track and CM1's and CM2's on the ctail track, both metal2 0.4 um wide (0.31 Ohm/um), so their drop is that of the track between the two halves' stubs.

.. list-table:: Drop between the halves of each matched group
   :header-rows: 1

   * - Group
     - Supply
     - Current per device (uA)
     - Units at x (um)
     - Drop at the units (mV)
     - Between halves (mV)
   * - M2A, M2B
     - vdd
     - 89.5
     - ±53.9, ±33.0
     - 0.134, 0.148
     - 0.014
   * - M7A, M7B
     - vdd
     - 181
     - ±118.0, ±98.4
     - 0.059, 0.090
     - 0.031
   * - CM4, CM5, CM6
     - vdd
     - 39.5
     - ±12.7, ±9.0, ±5.2
     - 0.156, 0.157, 0.157
     - 0.001
   * - M5A, M5B
     - vss
     - 59.3
     - ±84.7, ±80.3
     - 0.172, 0.178
     - 0.006 (0.022 on metal2 alone)
   * - M6A, M6B
     - vss
     - 181
     - ±113.6, ±109.2
     - 0.119, 0.131
     - 0.012 (0.044 on metal2 alone)
   * - M1A, M1B
     - tail track
     - 30
     - stubs ±39.2, ±36.0
     - 
     - 0.015
   * - CM1, CM2
     - ctail track
     - 39.5
     - stubs ±12.0, ±4.0
     - 
     - 0.049

Every group stays under the 0.25 mV budget without a strap mesh, because the bands are 3 um wide on two or three metals. The mirrored single devices (MDA and MDB, M8A and M8B, the resistors and CS1 and CS2) carry no supply current in operation, so they see no drop between halves. A difference between the potentials at the two edges only tilts the bands linearly, which the common centroid of every group cancels.

Pins
~~~~

Every pin is a metal2 label on the cell's outline. The cell's origin is on the axis, and its outline runs from x = -147.43 um to 143.03 um and from y = -95.30 um to 21.90 um. The right edge faces rcnet in the macro, and the signal pins read outp, inp, inn, outn from the top, so the two halves of the filter leave the cell mirrored. outn steps down past the input tracks on metal3 at the right edge to reach its place.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Edge
     - y (um)
   * - vdd
     - left and right
     - 21.60
   * - vbp, vcp
     - right
     - -3.60, -4.40
   * - pd_b, clamp, vcm
     - right
     - -8.40, -9.20, -10.00
   * - cmo, cmi, vcn, vbn, vbcm, pd
     - right
     - -14.00 to -18.00, 0.80 apart
   * - outp
     - right
     - -22.00
   * - inp, inn
     - right
     - -30.80, -31.60
   * - outn
     - right
     - -33.20
   * - vss
     - left and right
     - -55.20
