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
     - Divider testbench, whose V_DS margins are rows at tt, ss and ff; rows ea and ea_departure at every corner.
     - yes
   * - O2
     - The ladder head cannot hold sensor 2's current density when hot. At 85 °C ff the head needs a negative V_SG, so I_D2 rises about five times and M4 leaves weak inversion.
     - moderate
     - I_D2 is about 0.35 nA at 27 °C tt, and the divider is sized for the I_D2 range that the sensor testbench measures at 85 °C ff and -40 °C ss.
     - Sensor testbench, whose I_D1 and I_D2 are rows at tt, ss and ff; row ea.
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
     - Icarus reset test with a tick in the first cycles after reset, counting unknown outputs at every clk_sys edge; row logic_reset (logic testbench, ``make test`` and ``make logic``).
     - yes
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
     - Logic testbench cases at each coarse setting with 65535 and 65536 edges at n = 4, and accumulator saturation without wrap; row logic_bench.
     - yes
   * - B1
     - Decap fill leakage adds about 4 µA to the logic, which breaks the 6 µA supply limit.
     - serious
     - The flow fills with sg13g2_fill cells only, and idd simulates the routed netlist once the flow exists.
     - Rows idd and idd_hot on the routed netlist, and the flow's fill setting (sg13g2_fill cells only).
     - yes; idd_hot is missed at ff, 85 °C by the routed logic's own leakage and listed in the pending list
   * - B2
     - The idd testbench does not fit its CPU time. Four runs of 13,000 transistors over 5 ms exceed signoff's time-out.
     - serious
     - The burst takes at most 64 cycles. The idd testbench takes the logic's charge from each cell type's own transistor transient at the run's corner and the toggles of one 40 ms interval of the gate-level netlist, which takes about 3 minutes. The stretch row runs at tt and ff only.
     - The recorded wall time of each idd run in the results, and the comparison with the logic's windows on transistors in the design failures (``make idd-transistors``).
     - yes
   * - B3
     - The CCO buffer's crowbar current is eight times its budget, because a starved stage gives edges of about 6.7 µs into the first unstarved gate.
     - moderate
     - The buffer snaps with positive feedback, so the first unstarved gate sees edges of 100 ns or less.
     - CCO testbench, whose buffer supply current and edge time are rows at tt, ss and ff; row idd.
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

Review of the first cut
-----------------------

The whole chain was reviewed once more after it first ran, from its netlists, waveforms and a CI run, and the plan was reread against the specification. The same table form holds these findings (C1 to C8), with three cases from a second reading of the plan (R1 to R3).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 18 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - C1
     - Chain transients stop with "timestep too small" on en, fine3, vbnb or od. Two of 30 mismatch samples of the rate stopped, and the whole testbench at tt stopped at 3.81 ms.
     - serious
     - Every transient runs with trtol = 0.2, so the step is already short when a fast edge begins. A stop always began at such an edge after a step of the largest size, and Newton then failed at every shorter step. A chain transient in a command testbench that still stops is run once more with a quarter of its largest step, and each testbench prints the number of such runs as repeated_runs.
     - A count over the 30 mismatch samples of the rate (0 of 30 stopped with trtol = 0.2, against 2 of 30 before) and the repeated_runs figure of every whole, modes and Arrhenius run.
     - yes, with the retry still in place
   * - C2
     - A 40 ms interval costs about 40 minutes of CPU at 27 °C and two hours at 85 °C, so five whole and idd runs exceed their limit and CI took 36 minutes without them.
     - serious
     - The whole testbench runs the 40 ms interval at -40 °C, where interval_counts is judged, and about 200 counts at 27 °C and 85 °C. ``make interval`` runs the 40 ms interval at the other temperatures outside CI.
     - Rows function, function_count and interval_counts at tt, ss and ff; CI's wall time in the README.
     - yes
   * - C3
     - One continuous window of standard-cell logic costs over an hour, and the unbuffered clocks set 1.3 µA of the logic's 1.59 µA.
     - serious
     - The logic's clocks reach the flip-flops through buffers. The idd testbench adds the analog chain's average current and the logic's charge per idle cycle, per CCO period, per burst cycle and in leakage over one 40 ms interval at n = 4. The logic's charges come from a transient of each standard-cell type on transistors at the run's corner and the toggles of one interval of the gate-level netlist in Icarus, because a window of the whole netlist on transistors took 31 to 38 minutes of CPU.
     - Rows idd and idd_hot on the routed netlist with its clock tree and fillers, each term printed.
     - yes
   * - C4
     - The rate spread came from single 20 µm² mirror units. The ladder's current reaches the rate about four times, and the whole spread was 10.0% on 28 samples against a 12% limit.
     - serious
     - Each device's share of the rate's sigma is tabulated from its sensitivity, gm/I_D and the kit's σ(V_T). The ladder units are 2/100 µm, the tail mirrors 400 µm² and 200 µm², the output mirror's gain is 9 with MP1 at 80 µm², and the ring's input diode is 4/50 µm. The table predicts 4.7% at ss, 1.08 V, 27 °C.
     - Mismatch testbench (the table); rows rate_sigma, rate_sigma_stretch and rate_oscillating with 30 samples.
     - yes
   * - C5
     - At COARSE = 0, V_X sat 0.53 U_T above the tail mirror's 4 U_T at tt, and the law error reached -3.9% at tt and -5.4% at ff.
     - moderate
     - Every weak-inversion device keeps V_DS ≥ 4 U_T at every coarse setting and corner. The least V_X margin is 0.5 U_T at tt, COARSE = 0. The law error at COARSE = 0 is mostly M3's share of the tail, a near-constant factor.
     - Divider testbench, margins at COARSE = 0 to 3 as rows at tt, ss and ff; Arrhenius testbench at COARSE = 0 to 2 among the crossings.
     - yes
   * - C6
     - The rate follows the supply (29.18 kHz at 1.08 V against 25.53 kHz at 1.2 V, tt, 27 °C), so a drifting rail looks like a warmer part.
     - moderate
     - The model carries the supply and the datasheet states the coefficient.
     - Row model_agreement at tt, ss and ff; the supply testbench's sweep over VDD in the datasheet.
     - yes
   * - C7
     - The output mirror settles in tens of milliseconds when cold, longer than one interval, and every testbench starts from an operating point.
     - moderate
     - The logic discards the first interval after reset and after a COARSE change, and the datasheet gives the settling time from a VDD ramp and a COARSE step at ss, -40 °C.
     - Logic testbench cases of the discarded interval after reset and after COARSE changes; the settling testbenches (VDD ramp and COARSE step) in the datasheet. The ramp run shows 105 ms to a settled rate, so the datasheet asks for rst_n to be held 70 ms after power-up.
     - yes
   * - C8
     - The Arrhenius testbench trimmed toward 0.175 eV at every coarse setting, so the COARSE = 0 energy was never measured at the part's code.
     - moderate
     - The part is trimmed once at COARSE = 3. The lower settings keep that code and are compared with 6/7, 5/7 and 4/7 of 0.175 eV.
     - Arrhenius testbench at COARSE = 0 to 2 at tt, ss and ff among the crossings (doc/crossings.rst).
     - yes
   * - R1
     - A trimmed part whose rate is 8% high fills the 72-bit accumulator in about 770 days at 27 °C, COARSE = 3, n = 4, short of the 1000 days planned.
     - moderate
     - The accumulator is 76 bits wide, which holds twice the nominal rate at every coarse setting.
     - Logic testbench case of accumulator saturation (row logic_bench).
     - yes
   * - R2
     - No run put the extracted core into the whole circuit, so a layout shift of I_OUT would not reach the energy, count or agreement rows.
     - serious
     - liarra_core has its layout key in the models configuration, so every chain testbench simulates the extracted core.
     - Every row of the models configuration; row core_ea of the core's own configuration.
     - yes
   * - R3
     - A COARSE change reached the ladder at once but the logic's shift only at a tick, so one interval was shifted by the wrong amount (a factor of 4096 at n = 4).
     - serious
     - liarra_logic registers COARSE at the tick that opens an interval and drives the ladder from that register, so the ladder and the shift always use the same setting.
     - Logic testbench cases with COARSE and nsel changed just before and just after a tick (row logic_bench).
     - yes

Review of the first release
---------------------------

The first release was reviewed once after it signed off, from how each figure is obtained and judged, from the circuits, the drawn core and the testbenches by hand calculation, and from the ring's waveforms of the whole-circuit and start-up runs period by period.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 18 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - F1
     - The chain's frequency memo was never cleared, was keyed without the compiled models or the Tcl that reads frequencies, and its prefetch ran ngspice behind signoff's back (20 ngspice on 8 cores in CI).
     - serious
     - No memo, lock file or background process. Each testbench trims on its own from one DC temperature sweep of I_OUT a fine code, with the extracted core and the ring's input diode, and the chain's fit judges that code.
     - No file of tcl/, benches/ or the Makefile names a memo or prefetch; CI's wall and CPU time in the README.
     - yes
   * - F2
     - idd ran at fine code 6 at every corner, without the routed wiring, averaged each cell's leakage over its states, and only printed its unattributed and substituted toggles.
     - moderate
     - idd runs at the trimmed code. Its dynamic term is OpenSTA's report_power over the interval's dump with the routed SPEF, and it fails unless every pin takes its activity from the dump. Each cell's leakage at the row's corner is weighted by its time in each state.
     - Rows idd and idd_hot; the comparison with the first release's cell deck at tt in the design failures.
     - yes
   * - F3
     - The design-review script read margins from the log of a voided run, so a misspelt source in the divider testbench passed all 20 checks of a corner.
     - serious
     - The divider, sensor, ladder and ring margins are the project's own rows on those testbenches, and the script is gone.
     - Rows divider_*, sensor_*, ladder_* and cco_* at tt, ss and ff.
     - yes
   * - F4
     - ``make dose`` ran the model before the build and ignored its exit status.
     - moderate
     - ``make dose`` checks its arguments, builds, and fails on a failed simulation.
     - ``make dose`` after a schematic edit.
     - yes
   * - F5
     - The ring's input diode fault ran only with ``--release``, the Gray-counter fault was caught by the project's own command, and the README's source labels were typed in.
     - moderate
     - The diode fault is caught by the rate spread estimate of the mismatch testbench in CI. The Gray-counter fault fails logic_reset. Each row's source comes from what its testbench says it measured and from the netlists of the cells it simulated.
     - The faults check of CI; the README's table of results.
     - yes
   * - F6
     - The logic's outputs are 0 at the operating point, so every whole-circuit run started at COARSE = 0 and counted during the ring's settling (7.5 µs against 37.16 µs at tt, 27 °C).
     - serious
     - The ladder's COARSE holds the pin's value from the operating point on, and each whole-circuit run prints the ring's period at both ends of its counted interval and fails where they differ by more than 1%.
     - Rows whole_settled, whole_settled_cold and modes_settled; interval_counts, function and function_count at tt, ss and ff.
     - yes
   * - A1
     - The count follows the supply. The n = 4 step changes about 2.97 times from 1.08 V to 1.32 V, about 12 K of equivalent temperature at 0.7 eV.
     - serious
     - A ratiometric window counted on a reference ring fed from a copy of I_REF (architecture, section "Ratiometric window").
     - The count's supply coefficient rows of the next part of the second release, not built yet.
     - no
   * - A2
     - Sensor 2's thin-oxide drain saw about 1 V from its gate at 85 °C ff, and its leakage was 8% to 12% of I_D2.
     - serious
     - Matched hv pMOS cascodes on both sensor drains, biased from a copy of the ladder current, hold each sensor's V_SD near 0.15 V.
     - Row sensor_leakage at 85 °C, tt and ff, with V_DG printed; it stays open in the pending list after three recorded attempts.
     - yes
   * - A3
     - MS1's fingers ended the sensor pair's diffusion run while MS2's were inside it, and the M1 and M4 stacks had the same asymmetry.
     - moderate
     - Every run of shared diffusion in the core ends in dummy gates on the same diffusion, drawn in the schematic too.
     - LVS of the redrawn core, its layout fault and row core_ea.
     - yes
   * - A4
     - At ss the lower COARSE settings read +1.9%, +4.6% and +8.0% above 6/7, 5/7 and 4/7 of the COARSE = 3 energy, from sensor 1's inversion level when cold.
     - moderate
     - The sensor's W/L is doubled at the same I_D2, which halves its cold current density.
     - Rows coarse2_scaling, coarse1_scaling and coarse0_scaling at tt, ss and ff.
     - yes
   * - A5
     - The reference input was driven by an ideal source with 1 GΩ and unlimited compliance, and no testbench printed its headroom.
     - moderate
     - The ladder testbench prints the IREF node and the drive's headroom at ss, -40 °C, 1.08 V, and the bench source has 1.5 GΩ.
     - Rows ladder_iref_diode and ladder_iref_headroom; the compliance row of the on-chip reference, not built yet.
     - yes
