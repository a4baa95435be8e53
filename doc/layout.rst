Layout
======

The ota
-------

The ota is drawn by ``layout/ota.tcl`` in three rows that are mirrored about its vertical axis (x = 0): the pmos row at the top, the nmos row below a routing channel, and the passives under the vss band. Each row is given as a table of its left half, with the centre and width of every slot and the stub column of every terminal. The right half is the mirror image of the left, with the single devices of side A swapped for those of side B (MDA1 and MDB1, M8A and M8B, RZA and RZB and so on), so every matched group is common-centroid about the axis. M1, M2, M3, M4, M5, M6 and M7 run A B | B A, and CM1 and CM2, CM4, CM5 and CM6 lie side by side on each side of the axis in the same way. Every group has a dummy of one finger of its unit at both ends, with every terminal on the well's supply.

Stubs are metal3 and run on a 1.6 um grid, the pmos row's on even multiples of 0.8 um and the nmos row's on odd ones. The B unit of a pair takes its stubs in the mirrored order of the A unit, so both halves of a pair have like neighbours. Tracks are 0.4 um wide at a 0.8 um pitch and lie on three levels, each net on one of them:

.. list-table:: Track levels
   :header-rows: 1

   * - Level
     - Metal
     - Tracks from the top
   * - channel between the rows
     - metal2
     - vss, fp, gp, gn, fn, vss, vcm, xa, xb, vs, cmo, vss
   * - p tier, over the pmos row
     - metal4
     - vbp, vcp, pd_b, clamp, vbcm, pd
   * - n tier, over the nmos row
     - metal4
     - tail, ctail, nd, vcn, cmi, vbn, da/db, vss, inp, sp, sn, inn, vss, outp, outn, vss, zp, zn, vss, rsa, rsb, vss, vs

The two halves of a differential pair lie side by side between vss shields over one span, or nest around another pair (fp gp gn fn, inp sp sn inn), so each half sees the mirror image of what its mate sees. da and db share one track with mirrored spans. Every other track spans symmetrically about the axis, and every bias and control port runs from edge to edge. The tiers start above the drain and source bars of the pmos row and below the top of the nmos ring, clear of the supply bands. The nmos row's bias nets are in the n tier. A stub that crossed the channel up to the p tier would run beside a pair's stub from the pmos row on one side of the pair only, which costs about 4 % of coupling symmetry (gp and gn to cmi and vbn). vs has a track in the channel for the cmfb and one at the bottom of the n tier for the passives, joined by CM1's gate stub. The passives reach their tracks through the vss band, and the shields join metal3 and metal4 columns at both ends that drop into the band.

xb carries the gates of CM2 (vcm) and CM6 (cmo, vdd), and xa only that of CM1 (vs). Matching stubs give xa the same coupling: xa and xb run 103.4 um beside the vcm track on one side and a vs track on the other, a cmo line of 77 um lies under xa on metal1, a metal2 plate of xa covers the dummy beside each CM4 and CM4 has a second stub on its drain.

.. list-table:: Matching of the drawn ota (matching bench of the CI run on commit 05f84c3, extracted)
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
     - 1.26 %
     - sp and sn
   * - coupling_asymmetry
     - 2 %
     - 1.40 %
     - rsa and rsb to outn and outp

The cell measures 286.05 um by 84.00 um (24,028 um2), so it fits a side column of the macro turned by 90 degrees. The pmos and nmos rows are 262 um and 266 um long and the passives 280 um, which set the length. The height is the pmos row with its band (24.3 um), the channel of 12 tracks, the nmos row with its band and the 26 um of CS3.

Supply
~~~~~~

vdd and vss each run as a 3 um band along the outer edge of their row's guard ring, from the left edge to the right edge, with a pin at both ends. The vdd band is metal2, metal3 and metal4 stacked with continuous via2 and via3. The vss band is metal2 and metal4, tied by 74 metal3 straps with via2 and via3 where no stub crosses. Each source strip reaches the ring's metal1 and a continuous via1 row, so each unit draws its current where it stands. The sheet resistances are the kit's typical values from ``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech``.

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

This gives 6.59 mOhm/um for the vdd band and 11.4 mOhm/um for the vss band (41.7 mOhm/um for its metal2 alone). The drop was computed for a line fed at both edges at 0 V, each unit drawing half its device's current at the centre of its slot. The currents are those of the sizing table (``sizing/ota.py``), 660 uA from vdd and 659 uA into vss. M1's sources meet on the tail track and CM1's and CM2's on the ctail track, both metal4 0.4 um wide (0.12 Ohm/um), so their drop is that of the track between the two halves' stubs.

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
     - 0.129, 0.143
     - 0.014
   * - M7A, M7B
     - vdd
     - 181
     - ±118.0, ±98.4
     - 0.055, 0.085
     - 0.031
   * - CM4, CM5, CM6
     - vdd
     - 39.5
     - ±12.7, ±9.0, ±5.2
     - 0.151, 0.152, 0.153
     - 0.001
   * - M5A, M5B
     - vss
     - 59.3
     - ±84.7, ±80.3
     - 0.164, 0.170
     - 0.006 (0.022 on metal2 alone)
   * - M6A, M6B
     - vss
     - 181
     - ±113.6, ±109.2
     - 0.111, 0.123
     - 0.012 (0.044 on metal2 alone)
   * - M1A, M1B
     - tail track
     - 30
     - stubs ±39.2, ±36.0
     - 
     - 0.006
   * - CM1, CM2
     - ctail track
     - 39.5
     - stubs ±12.0, ±4.0
     - 
     - 0.019

Every group stays under the 0.25 mV budget without a strap mesh, because the bands are 3 um wide on two or three metals. The mirrored single devices (MDA and MDB, M8A and M8B, the resistors and CS1 and CS2) carry no supply current in operation, so they see no drop between halves. A difference between the potentials at the two edges only tilts the bands linearly, which the common centroid of every group cancels.

Pins
~~~~

The cell's origin is on the axis, and its outline runs from x = -143.03 um to 143.03 um and from y = -62.10 um to 21.90 um. In the macro the cell is turned by 90 degrees with its bottom edge facing rcnet. The signal pins are metal3 risers that leave the n tier over the middle of the sense resistors and end on the bottom edge, and read outp, inp, inn, outn from the left, so the two halves of the filter leave the cell mirrored. Metal3 cannot pass between the Miller capacitors, which sit 1.6 um apart, because capm.11 keeps unrelated metal3 1.34 um from a capacitor. The bias and control pins end on the right edge on the metal of their track, and vdd and vss are metal2 labels at both ends of their bands.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Position (um)
   * - outp, inp, inn, outn
     - bottom
     - metal3
     - x = -115.35, -104.71, 104.71, 115.35
   * - vdd
     - left and right
     - metal2
     - y = 21.60
   * - vbp, vcp, pd_b, clamp, vbcm, pd
     - right
     - metal4
     - y = 6.40 to 2.40, 0.80 apart
   * - vcm, cmo
     - right
     - metal2
     - y = -8.40, -11.60
   * - vcn, cmi, vbn
     - right
     - metal4
     - y = -16.40, -17.20, -18.00
   * - vss
     - left and right
     - metal2
     - y = -35.20

.. figure:: ota_layout.png

   The drawn ota, rendered from build/layout/ota.gds.

The integrator network
----------------------

rcnet is drawn by ``layout/rcnet.tcl`` as a resistor section above a capacitor array, with a band of metal3 spines along each side edge. The cell measures 210.35 um by 225.71 um (47,477 um2). The resistor section sets the width, 0.7 um more than the capacitor array needs.

Resistors
~~~~~~~~~

R1, R3 and R4 are strings of one res_high_po_0p69 unit, 0.69 um by 3.52 um, with 27 units in R1 and 29 in R3 and R4, joined on metal1 at the heads. Each resistor fills two rows of four strings, P N N P in the first row and N P P N in the second, so the centroids of its halves coincide. Every row ends in dummy units on both sides, tied to vss. The second row of a pair is flipped, so the two rows share the channel of their summing-node ends, and it sits one strip to the right, so that no stubs in that channel line up.

R2 is six res_high_po_5p73 strips of 29.68 um per half, in two tiers of eight strips with a dummy at each end. The halves alternate P N along the top tier and N P along the bottom one, and each half runs along the top tier from its o1 end and back along the bottom tier to its sum1 end. Joins within a tier are metal2 jumpers across the heads, at two heights where the halves overlap, and the join between the tiers is metal1 through the 0.9 um gap. The tiers hang so that the heads on either side of the gap lie level with the fourth row, where no channel track crosses them. The kit's model gives each strip 68.05 Ohm at its end and 56.46 Ohm per um of body, so the shorter body takes back the four heads that each half gains: six 29.68 um strips give 10.46 kOhm, as the two 91.45 um strips did. The extracted R2 is 10.51 kOhm against 10.50 kOhm with the long strips. The end term has no temperature coefficient in the model, and it is now 3.9 % of R2 instead of 1.3 %.

Channel tracks are metal2, 0.4 um wide on a 0.8 um pitch and 0.6 um from the rows. The inputs lie between the two o2 tracks in the channel they share, so each input has one o2 neighbour. The first channel and the channel under the last row have a row on one side only, so their pairs (inn and inp, o1, and sum1 from R2) change tracks halfway, one half stepping across on metal1 and the other over it on metal3. Each half then lies next to the row for half its length.

Capacitors
~~~~~~~~~~

C1P, C1N, C2P and C2N are six cap_mim_m3_1 units of 28.72 um each, in one array of four rows of six that is point-symmetric about its centre: C2 fills the outer rows, C1 the middle rows, and P and N alternate along each row. The top plate is on the summing node. Each unit's top contact and bottom-plate strap drop on metal4 into the channel next to its row. Channel A above the array and channel B below it carry C2, and channel M between the middle rows carries C1. The tracks are 1.2 um apart and keep 1.2 um from the plates, the kit's spacing of other metal3 to a bottom plate, which the stacked vias need.

Magic counts metal4 over the plate as coupling between the summing node and the bottom plate, on top of the MIM device. The top contact is therefore the narrowest that the gencell draws, and it is cut back to 2 um at the end of the strap.

Spines and pins
~~~~~~~~~~~~~~~

The spines run 1.6 um apart between two vss shields: sum1p, o1p, o1n and sum1n on the left and sum2p, o2p, o2n and sum2n on the right, from the outside in. Every signal pin on a side edge is a metal2 label level with the tracks of channel A, which keeps 5 um under the resistor section's substrate ring because its first track has no partner on that side. On the right the pins are channel A's tracks run on to the edge, and every left pin runs on to the innermost spine, so that both halves of a pair have the same length. inp and inn rise to the top edge on metal3, mirrored about the rows' centre. vss leaves the ring on metal1 at both side edges across the third row. The cell's origin is at its left edge and at the top of the first channel, and its outline runs from x = 0 to 210.35 um and from y = -223.71 um to 2.00 um.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Edge
     - Position (um)
   * - inp, inn
     - top
     - x = 127.58, 133.58
   * - sum1p, sum1n, o1p, o1n
     - left
     - y = -88.13, -89.33, -90.53, -91.73
   * - sum2p, o2p, o2n, sum2n
     - right
     - y = -88.13, -89.33, -90.53, -91.73
   * - vss
     - left and right
     - y = -31.85

Results
~~~~~~~

The figures come from ``signoff run signoff/rcnet.toml`` in the CI run on commit 05f84c3, where DRC and LVS pass. The rows are judged on the extracted layout, with bias and wake on their schematics, and each gives its worst figure over the three corners.

.. list-table:: Rows of the drawn network
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst case
   * - rcnet_centroid
     - 0.1 um
     - 0 um
     - every group
   * - cap_asymmetry
     - 2 %
     - 0.58 %
     - inp and inn
   * - coupling_asymmetry
     - 2 %
     - 1.71 %
     - sum2p and sum2n to vss
   * - rcnet_match
     - 0.1 %
     - 0.014 %
     - C1 at ff_85C_1v98
   * - sum_wiring
     - 100 fF
     - 96.7 fF
     - sum1p
   * - f3db
     - 0.75 to 1.25 MHz
     - 0.786 to 1.201 MHz
     - ss_n40C_1v62 and ff_85C_1v98

.. figure:: rcnet_layout.png

   The drawn network, rendered from build/layout/rcnet.gds.
