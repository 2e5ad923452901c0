Drawn core
==========

liarra_core is drawn by ``layout/liarra_core.tcl``, which Magic runs with the kit's magicrc (``make core-gds``). The script draws each transistor as fingers on shared diffusion, wires every row to horizontal Metal2 buses, and joins the buses of a net through one vertical Metal3 trunk on the left side of the block. The ports VG1, VG2, VCAS, ITAIL, IOUT, VDD and VSS are labelled on Metal3 at the top ends of their trunks, and the inner nets are labelled the same way.

.. image:: liarra_core_layout.png

Placement
---------

The block holds three wells, from the bottom: the nMOS in one p-tap ring, the hv pMOS of the output mirror and of the sensor cascodes in one n-well, and the lv sensor pair in an n-well of its own. Each well lies inside its own tap ring, and the nMOS ring has a rung between each pair of rows, which keeps every device within about 10 µm of a tap. D stands for a dummy gate on the same diffusion as its neighbour.

=========================  ==========================================================================================
Devices                    Placement
=========================  ==========================================================================================
MS1, MS2                   one run D MS1 MS1 MS2 MS2 MS2 MS2 MS1 MS1 D in the lv n-well, common-centroid, ending on VDD
MC1, MC2                   top row of the hv n-well, four islands MC1 MC2 MC2 MC1, each D finger D
MP1, MP2                   five rows below the cascodes, each a run D of four fingers D ending on VDD, MP1's pair in the right half of the middle row (MP2 MP2 MP1 MP1)
M1A to M1D, M4A to M4D     two nMOS rows of four cells, M4C M1C M1D M4D above M1A M4A M4B M1B, so both stacks share one centroid, each segment a run of its own between two dummies
M2, M3                     the four lowest nMOS rows with X as the common source, M3's finger pairs spread evenly in each row (5, 4, 4 and 5 pairs), each row a run between two dummies
MT1, MT2                   top nMOS row, one run D MT1 MT2 MT2 MT1 D, common-centroid
M3C, M2C                   beside MT1 and MT2, each a run between two dummies
=========================  ==========================================================================================

No finger of a device ends a run. A dummy at the end of a run on VDD or VSS has its gate, source and drain on that rail, and LVS drops it. A dummy at the end of a run on a signal net has its gate on the off rail (VSS for nMOS, VDD for pMOS) and both sides on that net, so it has no drain-source voltage and adds no leakage path to a rail. These dummies are drawn in the schematics as well.

====================  ========  ============  =============================================
Dummies               Gate      Sides         Where
====================  ========  ============  =============================================
2, not in schematic   VDD       VDD           ends of the sensor run
10, not in schematic  VDD       VDD           ends of the MP rows
4, not in schematic   its rail  its rail      source end of M1D, both ends of M4D, drain end of M2C
MDS1, MDS2            VDD       S1, S2        cascode islands, 2 each
MDID1, MDID2          VDD       ID1, ID2      cascode islands, 2 each
MDX                   VSS       X             ends of the M2/M3 rows, 8
MDID1 (divider)       VSS       ID1           drain end of M1A
MDM1_1 to MDM1_3      VSS       m1_1 to m1_3  segment ends of M1, 2 each
MDM4_1 to MDM4_3      VSS       m4_1 to m4_3  both ends of M4A, M4B and M4C, 2 each
MDITAIL               VSS       ITAIL         ends of the tail run, 2
MDC                   VSS       C             source end of M2C
MDM3D, MDOD           VSS       M3D, OD       ends of M3C
====================  ========  ============  =============================================

The sensor pair is drawn in finger pairs, so its run ends on VDD and both devices see the same diffusion edges. With four fingers each this pattern is also common-centroid. The two cascodes share no net, so they cannot share diffusion. Each is split into two islands of the same size with a dummy at each end, and all four islands see the same edges. The tail pair keeps the pattern A B B A and ends on ITAIL, because its 20 µm gates keep every channel far from the edge, while a run in finger pairs would place the two centroids 41 µm apart. In the stacks and the loop rows the outer finger of a run now stands 1.72 µm from the diffusion edge (0.34 µm in the first release), although M4 still has two of its six fingers next to a dummy against two of thirteen in M1.

Resizing
--------

The array ``size`` at the top of the script holds the finger width, length and number of fingers of each device, with one entry for a matched pair (MS for MS1 and MS2, MC for MC1 and MC2, MT for MT1 and MT2) and for the four segments of a stack (M1, M4). A resize is an edit of that line and of the schematic, followed by ``make core``. The rows, the patterns, the dummies and the rings follow the new sizes. In the schematic, each MD dummy takes the finger size of its neighbour, so its w, l and ng change with that device, and the junction areas (as, ad, ps, pd) follow the drawing. The sensor pair and the cascode pair need an even number of fingers each. Fingers of one diffusion run must have the same width.

Figures
-------

Figures of the extracted layout of this revision (``make core-gds``, ``make core-drc`` and ``signoff run signoff/liarra_core.toml --only drawn``, 2026-12-23).

=================  ====================================
Figure             Value
=================  ====================================
area               238.7 µm × 229.3 µm
DRC                0 errors (kit deck, KLayout)
LVS                match
transistors        614 in Magic's netlist, 36 merged
=================  ====================================

core_ea was not run on this layout, because the core testbench does not yet bias VCAS. The first release's figures (0.1784 eV, 0.1704 eV and 0.1772 eV at tt, ss and ff) were measured on the previous layout and no longer apply.

The models configuration simulates the extracted core through ``build/extracted/liarra_core_fingers.spice``, which ``make build`` writes from Magic's netlist with ``layout/merge_fingers.tcl``. Magic's netlist has one transistor for each finger and dummy, and on the first release's layout a chain transient with it ran about 5.5 times slower than with the schematic (79 s against 14 s of CPU for 0.3 ms of the rate deck at tt, by hand). The script joins fingers in parallel into one device with ``ng`` fingers and summed junction areas, drops dummies that lie wholly on one net, and keeps every wiring capacitor. A dummy with both sides on a signal net is merged only with the other dummies of that net, which leaves 20 devices and 16 dummy groups. Magic records the junction of only one side of such a dummy and gives the other side the whole area of the net or nothing, so the script gives both sides the recorded area.

The schematic's estimated wire loads (cparasitic) were removed from liarra_core and liarra_divider once the core was drawn, because LVS accepts no ideal element. The extracted netlist carries the wiring capacitance in their place.
