Drawn core
==========

liarra_core is drawn by ``layout/liarra_core.tcl``, which Magic runs with the kit's magicrc (``make core-gds``). The script draws each transistor as fingers on shared diffusion, wires every row to horizontal Metal2 buses, and joins the buses of a net through one vertical Metal3 trunk on the left side of the block. The ports VG1, VG2, ITAIL, IOUT, VDD and VSS are labelled on Metal3 at the top ends of their trunks, and the inner nets are labelled the same way.

.. image:: liarra_core_layout.png

Placement
---------

=========================  ==========================================================================================
Devices                    Placement
=========================  ==========================================================================================
MS1, MS2                   one row A B B A, in an n-well with its own n-tap ring
M2, M3                     four rows with X as the common source, M3's finger pairs spread evenly in each row (5, 4, 4 and 5 pairs)
M1A to M1D, M4A to M4D     two rows of four cells, M1A M4A M4B M1B above M4C M1C M1D M4D, so both stacks share one centroid
MT1, MT2                   one row A B, beside M3C and M2C
MP1, MP2                   rows of MP2's fingers, MP1's two fingers in the middle of the middle row
=========================  ==========================================================================================

Every run of shared diffusion ends in a dummy finger on its own diffusion, with gate, source and drain on VSS (nMOS) or VDD (pMOS), so LVS drops it. The nMOS lie in one p-tap ring with a rung between each pair of rows, which keeps every device within about 10 µm of a tap. The hv pMOS of the output mirror and the lv pMOS of the sensor pair have separate n-wells, each inside its own n-tap ring.

Resizing
--------

The array ``size`` at the top of the script holds the finger width, length and number of fingers of each device, with one entry for a matched pair (MS for MS1 and MS2, MT for MT1 and MT2) and for the four segments of a stack (M1, M4). A resize is an edit of that line and of the schematic, followed by ``make core``. The rows, the patterns and the rings follow the new sizes. A pair with equal finger counts takes the A B B A pattern, and the smaller device of a ratio is spread evenly among the larger one. Fingers of one diffusion run must have the same width.

Figures
-------

Figures of ``make core`` on the extracted layout, with the trim at 1.2 V (signoff run of signoff/liarra_core.toml, 2026-12-22, after the mirrors were resized for the rate's mismatch).

==========  =========================  ==========
Figure      Value                      Fine code
==========  =========================  ==========
area        240.6 µm × 215.9 µm
DRC         0 errors (kit deck, KLayout)
LVS         match
core_ea tt  0.1784 eV                  7
core_ea ss  0.1704 eV                  0
core_ea ff  0.1772 eV                  14
==========  =========================  ==========

The models configuration simulates the extracted core through ``build/extracted/liarra_core_fingers.spice``, which ``make build`` writes from Magic's netlist with ``layout/merge_fingers.tcl``. Magic's netlist has 616 transistors, one for each finger and dummy, and a chain transient with that netlist ran about 5.5 times slower than with the schematic (79 s against 14 s of CPU for 0.3 ms of the rate deck at tt, by hand). The script joins fingers in parallel into one device with ``ng`` fingers and summed junction areas, and keeps every wiring capacitor, which leaves 18 transistors. With it the rate testbench at tt, code 6, tstop = 2 ms gave 29.335 kHz in 82 s of CPU, against 29.504 kHz on the schematic in 82 s (``signoff sim`` of the rate testbench, 2026-12-22).

The schematic's estimated wire loads (cparasitic) were removed from liarra_core and liarra_divider once the core was drawn, because LVS accepts no ideal element. The extracted netlist carries the wiring capacitance in their place.
