Design review
=============

The architecture was reviewed once before any design work, by reading and hand calculation against the specification. Each finding below keeps its failing case, its severity, the fix that the design carries and the test or run that covers it. The last column says whether that test or run exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 18 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - O1
     - Weak-inversion diodes on long lv nMOS are not saturated. At 27 °C tt M1 sits near 2.4 U_T, so I_OUT comes out 9% low, and at 85 °C it falls to a third of the law.
     - serious
     - The divider's diodes and loop devices are high-threshold devices, and every weak-inversion diode keeps V_DS of at least 4 U_T at 85 °C ff.
     - Divider testbench (V_DS margins at 27 °C tt and 85 °C ff) in ``make test``; rows ea and ea_departure at every corner.
     - yes
   * - O2
     - The ladder head cannot hold sensor 2's current density when hot. At 85 °C ff the head needs a negative V_SG, so I_D2 rises about five times and M4 leaves weak inversion.
     - moderate
     - I_D2 is about 0.35 nA at 27 °C tt, and the divider is sized for the I_D2 range that the sensor testbench measures at 85 °C ff and -40 °C ss.
     - Sensor testbench (I_D1 and I_D2 at three corners) in ``make test``; row ea.
     - yes
   * - L1
     - Signed error figures pass when the logic counts or computes too little. n = 2 in place of 4 gives -1.7e14 and passes max 0, and a CLKOUT that never reaches the logic gives -3600.
     - serious
     - count_error and word_error are magnitudes. A run in which the deck counts no CCO edge or sees no accumulator step prints no figure and fails.
     - Rows function, function_count, function_modes and function_modes_count; unit tests of the edge counting and error code with errors of both signs and a missing edge train.
     - yes
   * - L2
     - Reset leaves the Gray counter unknown. In Icarus X + 1 stays X, and the first tick loads X into count and acc. Verilator, being two-state, hides it.
     - serious
     - rst_n clears every register, asserted asynchronously and released through a two-flop synchroniser in each clock domain.
     - Icarus reset test with a tick in the first cycles after reset, in ``make test``; row logic_reset once the logic bench exists.
     - test yes, row pending
   * - L3
     - Coarse settings move the head current and the divider's operating point. At COARSE = 0, V_X drops by 1.8 U_T and the energy comes out about 7% low.
     - moderate
     - The head current is the same at every coarse setting. The coarse code scales only the resistor current, and a bypass sink on V_G2 takes the rest.
     - Arrhenius testbench at COARSE = 0 at each corner, run outside CI among the crossings and recorded in the results.
     - pending
   * - L4
     - The accumulator saturates within a day at low coarse settings (1.1 days at COARSE = 0).
     - moderate
     - The count is shifted right by 3 - COARSE bits before it is raised.
     - Directed logic test at each coarse setting and at saturation, in ``make test``; logic bench cases once it exists.
     - test yes, bench pending
   * - B1
     - Decap fill leakage adds about 4 µA to the logic, which breaks the 6 µA supply limit.
     - serious
     - The flow fills with sg13g2_fill cells only, and idd simulates the routed netlist once the flow exists.
     - Rows idd and idd_hot on the routed netlist, and the flow script's fill setting.
     - pending (flow not built; idd runs on the synthesised netlist)
   * - B2
     - The idd testbench does not fit its CPU time. Four runs of 13,000 transistors over 5 ms exceed signoff's time-out.
     - serious
     - The burst takes at most 64 cycles, the idd window is about 2.5 ms with a short first interval, the testbench sets a measured ``minutes``, and the stretch row runs at tt and ff only.
     - The recorded CPU time of each idd run in the results.
     - no: the idd testbench does not finish within the run limit yet
   * - B3
     - The CCO buffer's crowbar current is eight times its budget, because a starved stage gives edges of about 6.7 µs into the first unstarved gate.
     - moderate
     - The buffer snaps with positive feedback, so the first unstarved gate sees edges of 100 ns or less.
     - CCO testbench (buffer supply current and edge time) in ``make test``; row idd.
     - yes
   * - B4
     - The trim range does not cover the slope factor's spread. Additive 4% steps reach 1.36 of nominal ΔV, and 1.43 is needed.
     - moderate
     - The 4% steps are geometric, with nominal code 6, for 0.79 to 1.42 of nominal ΔV.
     - The passive-against-transistor crossings run outside CI with the Arrhenius testbench and recorded.
     - pending
   * - B5
     - The modes testbench's CPU budget contradicts the whole testbench's.
     - moderate
     - The modes testbench is budgeted 12 minutes.
     - The recorded CPU time of the modes run in the results.
     - partly: modes runs 2.2 ms intervals to fit, and its time is in the signoff log
