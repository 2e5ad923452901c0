Design failures
===============

Each failure met while the design was built, with its cause and the fix that the design now carries. Figures name the run that gave them.

Divider law error from unequal drain voltages
---------------------------------------------

With M2's drain at VDD and M3's drain one pMOS diode lower, the two loop devices of L = 1 µm saw different V_DS, and drain-induced barrier lowering made I_OUT 15% low against the translinear law at -40 °C and 5% low at 85 °C (divider testbench, schematic, tt). A diode-connected hv nMOS (M2C) now sets M2's drain one V_GS below VDD, and a cascode (M3C) holds M3's drain at the same level. The law error is -0.8% at 27 °C tt and -4.7% at -40 °C ss after the fix.

Long loop devices lose V_X headroom
-----------------------------------

Single long hv nMOS devices for M1 and M4 had a threshold about 50 mV below the short loop devices M2 and M3, which cost 1.5 U_T of V_X and left the tail mirror unsaturated at COARSE = 0. M1 and M4 are now stacks of four L = 1 µm segments, whose threshold matches M2 and M3.

Apparent energy too high at the planned ΔV
------------------------------------------

The planned ΔV of 135 mV at 300 K assumed a slope factor near 1.3. The kit's lv pMOS has η of about 1.22 (1.20 at -40 °C to 1.25 at 85 °C), so 135 mV gave about 0.19 eV at code 6 and the slow corner would have needed a code below 0 (sensor testbench, schematic). The ladder's tap resistance was lowered so that code 6 gives ΔV = 114.6 mV at 27 °C tt and an I_OUT energy of 0.1725 eV. The sensor ratio I_D1/I_D2 now runs from 237 at -40 °C to 12 at 85 °C.

Sensor 2's current against its node's leakage
---------------------------------------------

The plan asks for I_D2 of at least 100 times its node's leakage everywhere. The leakage on the sensor drains is mostly the model's gate-edge junction current (about 5 pA/µm at 85 °C and 1 V reverse bias) and gate-to-drain tunnelling. Three attempts on the first release gave 43, 62 and 94 times at 27 °C tt and 4.9 to 13 times at 85 °C (sensor testbench, schematic). Its sizing (15.6/1.3 µm) reached 8.1 times at 85 °C tt and 12.4 at 85 °C ff, where MS2's drain sat about 1 V from its gate.

The second release puts hv pMOS cascodes (MC1, MC2) on both sensor drains, biased from a copy of sensor 1 in the ladder, so that MS2's drain stays 0.2 V to 0.3 V from its gate at 85 °C. The leakage that remains is the gate-edge junction current of MS2's drain, which grows almost linearly with reverse bias (58 pA/V per 10 µm of drain edge at 85 °C tt, hand run of one device). When hot, the head has collapsed and I_D2 is the sensor's own current near V_SG = 0, so the ratio is set by that current per µm of width against the junction current per µm, whatever the widths and the head. Three attempts with the cascodes (hand runs unless named, schematic):

- the first release's sensor, 15.6/1.3 µm, with the cascodes: 28 times at 85 °C tt and 52 at 85 °C ff.
- a 40/0.5 µm sensor with the first release's head: 61 and 108 times, but I_D1 rose to 0.34 µA at ss, -40 °C, where the divider's law error grew from -3.5% to -14%, and V_CAS fell to 50 mV.
- 40/0.55 µm with a head of 4800/0.55 µm: 43 and 92 times, with the divider near its first-release currents, but I_OUT's COARSE = 0 energy 2.8% under its share at ss against 2.0% for the kept 24/0.9 µm.

The kept sizing (24/0.9 µm, head 3360/0.5 µm) gives 32.5 times at 85 °C tt and 68.8 at 85 °C ff (sensor testbench, signoff sim, schematic), against 100. With sensor 2's V_SD at least U_T·ln(I_D1/I_D2) above sensor 1's 4 U_T, 100 times at 85 °C tt needs L of 0.3 µm or less at the matching target's 20 µm², which in turn needs a head of about 25,000 squares, or a divider that accepts two to three times the cold I_D1. This stays open (row sensor_leakage).

Sensor cascode bias
-------------------

The cascodes' common gate VCAS is made in the ladder. A replica of one MS1 finger (MBR) sets a bias of I_D1/4, mirrored into a diode-connected copy of one MC1 finger (MBC) under a small hv pMOS in triode (MBT), so the bias follows I_D1 over temperature, code and corner. With one VCAS and equal cascodes in weak inversion, sensor 2's V_SD lies U_T·ln(I_D1/I_D2) above sensor 1's, 2.5 U_T when hot and 5.5 U_T when cold, so sensor 1 sets the floor. The first bias aimed at a V_SD of U_T·ln(1 + S_MBC/S_MBT) from two devices in weak inversion, but MBT runs near strong inversion at the currents that fit the 0.05 µA budget, and sensor 1's V_SD came out at 9 U_T cold and 5 U_T hot. MBT was then sized for the hot end alone: 0.5/5 µm left 4.0 U_T at ss, 85 °C, 0.5/8 µm 4.6 U_T, and the kept 0.5/10 µm gives 4.74 U_T at ss, 85 °C and 5.05 U_T at 27 °C tt, with sensor 2's V_DG at 0.26 V at 85 °C ff (hand runs, then the sensor testbench, signoff sim, schematic). The bias draws twice I_D1/4, 6.5 nA at 27 °C tt (I_D1 = 12.9 nA, sensor testbench, signoff sim, schematic), against a budget of 50 nA.

Verilator ports wider than 32 bits
----------------------------------

ngspice's Verilator shim for d_cosim compiles no port wider than 32 bits, so a wrapper with one 90-bit output vector failed to build. The wrapper now has three output words of at most 32 bits, which d_cosim still lists as one vector from the top bit down.

Transient of the chain stopped by a collapsing time step
--------------------------------------------------------

Chain transients stopped with "timestep too small" on the pins en and fine3, on the bias lines of the CCO (vbnb, vbp, IIN) or on the divider's output od. Every stop that was traced began at the onset of a fast edge. The buffer's first stage b1 was crossing mid-rail, the next stages were about to turn over within nanoseconds, and the step before had been the largest step of 0.25 µs (rate testbench, ss, 1.08 V, 27 °C, mismatch samples 4 and 14, schematic). Newton failed at that step, and it failed again at every shorter step down to 1e-11 of the largest step, also with 100 iterations allowed. ngspice starts each shorter step from the last iterate of the failed one, because the PSP devices (OSDI) get no predicted start, so the node that it names is only the first one in its list that was still moving. The pins and tolerances are not the cause. A stress deck with 20 flip-flops on CLKOUT stopped in 4 of 4 mismatch samples at tt as it stood, in 4 of 4 with the pins driven by ideal sources, in 3 of 3 with abstol = 1e-12, in 3 of 4 with KLU and in 4 of 4 without the buffer's keeper.

The step must already be short when the fast edge begins. With trtol = 0.2 the truncation error of the accelerating first stage shortens the step before the later stages switch. A chain transient then takes about a third more time points and a fifth more CPU time.

.. list-table:: Stops over a set of runs (schematic, plain decks, one run a sample)
   :header-rows: 1

   * - Change
     - Testbench
     - Stops
   * - none (trtol = 1, largest step 0.25 µs)
     - rate, ss, 27 °C, samples 1 to 30
     - 2 of 30 (samples 4 and 14)
   * - largest step 1 µs
     - rate, ss, 27 °C, samples 1 to 10
     - 2 of 10
   * - largest step 1 µs, keeper of the buffer removed
     - rate, ss, 27 °C, samples 1 to 10
     - 1 of 10
   * - none
     - stress deck, tt, samples 1 to 4
     - 4 of 4
   * - trtol = 0.2
     - stress deck, tt, samples 1 and 2
     - 0 of 2
   * - trtol = 0.2
     - rate, ss, 27 °C, samples 1 to 30
     - 0 of 30

Every simulation now runs with trtol = 0.2 beside method = gear, reltol = 1e-4, abstol = 1e-15 and gmin = 1e-15. Over the 30 samples the rate moved by at most 0.014% against trtol = 1, and its spread was 9.97% (sigma over mean). The count of 30 is no proof that no run stops, and the corner runs of arrhenius, whole, modes and startup have not all been repeated with trtol = 0.2. A chain transient in a command testbench that still stops is therefore run once more with a quarter of its largest step, and each testbench prints the number of such runs as repeated_runs. The cause stays open until those runs show none.

Run time of the interval testbenches
------------------------------------

The whole circuit with d_cosim costs about 1.6 s of CPU a CCO period, about 400 time points a period at tt, 27 °C (whole deck at code 7 with a 10-cycle interval, schematic, 160.7 s for 3.75 ms). The product's 40 ms interval is about 1,100 periods at 27 °C and 3,500 at 85 °C, beyond the 30-minute limit of the whole testbench. The whole testbench therefore runs the 40 ms interval (1311 clk_sys cycles) only below 0 °C, where interval_counts is judged, and an interval of about 200 counts above (219 cycles at 27 °C, 74 at 85 °C). ``make interval`` runs the 40 ms interval at one corner and temperature outside CI. The bench's clk_sys, tick, rst_n, nsel and COARSE reach the logic as digital states from a d_source file, which removed 7% of the time points and 2% of the CPU time (157.0 s for the same deck). The modes testbench keeps three intervals of 72 cycles. With trtol = 0.2 a period costs about 2.2 s and 650 to 700 time points. The whole testbench then took 12 minutes at tt, 27 °C (trim 138 s, 219-cycle interval 567 s, 171 counts) and at ss, -40 °C (trim 300 s, 40 ms interval 405 s, 166 counts), and 20 minutes for the tt corner with its -40 °C point (144 counts), each with count_error and word_error of 0 and no repeated run (signoff sim, schematic). The ff corner at 85 °C then took 27 minutes (trim 6 minutes, 74-cycle interval 21 minutes, 180 counts at 79.7 kHz), close to its 30-minute limit, and modes took 17 minutes at tt (signoff sim, extracted core). Two changes shortened both. The first tick now comes six expected CCO periods after reset, at least 12 clk_sys cycles, in place of a fixed 40 cycles that only the cold runs need, and the ring is disabled four cycles after the last tick, once the last count's window has closed, because the burst that follows needs clk_sys alone. Modes then took 12.8 minutes at tt and the whole testbench 12.8 minutes at tt, -40 °C (194 counts), with count_error and word_error of 0 (signoff sim, extracted core).

The trim then ran the same rate decks in the Arrhenius, whole and modes testbenches of one corner, and a memo of chain frequencies was added to share them. It has since been removed (see "Trim from one DC sweep"). The rate testbench's transient is 1 ms instead of 3 ms, about 25 periods at ss, 1.08 V, 27 °C, where the spread is judged.

Standard-cell logic in ngspice
------------------------------

The Yosys netlist has 1743 cells and 275 flip-flops. Its operating point took about 250 s with KLU, because the PSP noise nodes are singular there and gmin stepping starts, and each clock edge cost about 25 s of CPU in transient at reltol = 1e-3 (smoke deck, logic alone, tt). A 2.5 ms window holds about 300 edges, so the idd testbench cannot finish within 30 minutes in this form. The logic alone drew 0.67 µA over 18 µs and 0.75 µA over two clk_sys cycles at tt, against a budget line of 0.60 µA.

The idd testbench therefore adds terms from two short decks, the analog chain over four CCO periods and the logic alone over a few compressed clk_sys cycles. The analog deck ran in 26 s and gave 0.243 µA at 29.5 kHz with 2.3 ns CLKOUT edges (hand run of the schematic, tt, 27 °C, code 6), and 0.237 µA at 27.0 kHz on the present chain (signoff sim, tt, 27 °C). The logic deck, with clock buffers, has not finished. With trtol = 1 its transient stopped with "timestep too small" a few nanoseconds after a clock edge, 2 to 6 µs into the run, in every one of these attempts (schematic, tt, 27 °C, hand runs):

- the sign-off options (gear, reltol = 1e-4, abstol = 1e-15, gmin = 1e-15, trtol = 1) and pins through 10 kΩ stopped at 4.007 µs on tick, after 12.7 minutes of CPU;
- reltol = 1e-3, abstol = 1e-12 and trtol = 7 stopped at 2.009 µs on rst_n;
- pins through 1 kΩ with 20 fF stopped at 2.513 µs (trtol = 1) and 3.515 µs (trtol = 7) on rst_n;
- pins on voltage sources failed the operating point on the PSP models' singular noise nodes (four runs, two of them with rshunt = 1e14 and 1e12);
- a start from zero with a supply ramp stopped in the ramp at 67 ns with trtol = 7 or reltol = 1e-3, and at 3.510 µs, after 23 minutes, with the sign-off options;
- pins through 10 kΩ with 1 pF stopped at 4.007 µs on the static pins' node;
- with sg13g2_buf_1 leaves in the clock trees the run stopped at 6.006 µs on coarse0, after 17 minutes.

The same deck on a netlist without clock buffers ran 19 minutes of CPU without a stop and was ended unfinished.

With trtol = 0.2 in the sign-off options the operating point became the first obstacle. Dynamic and true gmin stepping and source stepping all fail on the singular noise nodes (node NOI of the PSP model, whose conductance in DC vanishes for a device without current), and ngspice then falls back to a 10 µs transient from 0 V, which had not ended after 10 minutes of CPU. Those minutes were lost before the first clock edge. The deck now starts from 0 V with ``uic`` and reset held, and the host's pins switch in 2 ns instead of 20 ns. These runs followed (schematic, tt, 27 °C, trtol = 0.2, hand runs unless named):

- 20 ns pin edges with the sign-off options: in the transient operating point after 15 minutes of CPU, ended (signoff sim);
- 2 ns pin edges with the sign-off options: in the transient operating point after 18 minutes, ended;
- gmin = 1e-12 for the operating point alone: gmin stepping failed as before, ended;
- rshunt = 1e12 for the operating point alone: the same singular noise node at the first iteration, ended;
- ``uic`` with a 100 ns supply ramp: 53 ns simulated in 5 minutes, ended;
- ``uic`` with the supply on at 0 s and the sign-off options: 1.4 ns simulated in 4 minutes, ended;
- ``uic`` with reltol = 1e-3 (abstol = 1e-15 or 1e-12 gave the same time points): past the power-up in about 4 minutes, then stopped at exactly 3.5 µs on tick, after 670 s of CPU. The step that reached the second CCO edge's breakpoint could be as long as ts / 20 = 100 ns, and Newton failed at every shorter step after it down to 1e-19 s;
- the same with a guide source that leads every clock and pin edge by 10 ns, so the step that meets an edge is at most 1 ns: passed 3.5 µs without a stop and was ended at 9.52 µs, after 29 minutes of CPU.

The same deck without the guide source ran at ff and tt, 85 °C, through signoff sim, and both runs reached the testbench's 30-minute time-out without a stop (analog deck 0.388 µA at 144 kHz at ff and 0.286 µA at 82.3 kHz at tt). One stop in one run at tt, 27 °C therefore does not show that the guide is needed.

At reltol = 1e-3 and trtol = 0.2 each clock edge costs 25 to 80 s of CPU (about 80 s for a clk_sys rising edge and 40 to 50 s for its falling edge), and the power-up about 4 minutes. The deck's 12 clk_sys cycles and 8 CCO periods are therefore estimated at about 45 minutes, above the 30-minute limit of the testbench, and the three idd runs of CI cannot fit in this form. The standard cells run at reltol = 1e-3 because the start from 0 V cost about twice the CPU time at 1e-4.

Three full runs of that deck then compared trtol alone (hand runs, schematic, tt, 27 °C, reltol = 1e-3, guide source in place):

- trtol = 0.2 stopped at 15.0 µs on rst_n with "timestep too small" after 38.4 minutes of CPU, with 6272 fC per idle clk_sys cycle and 577 fC per CCO period already measured;
- trtol = 1 stopped at 17.0 µs on rst_n after 31.5 minutes;
- trtol = 7 ran to its end in 30.8 minutes with 2109 time points and gave 5995 fC per idle clk_sys cycle, 529 fC per CCO period, 6376 fC per sampled burst cycle and 0.268 µA of leakage.

The run at trtol = 7 still cost about as much CPU as the runs that stopped, because its longer steps took more Newton iterations each. No setting brings a window of the whole netlist within the 15 minutes of the idd testbench. The deck now runs at trtol = 7 as a cross-check outside CI (``make idd-transistors``).

Supply current from cell charges
--------------------------------

The idd testbench takes the logic's charge from two parts. A deck of one cell of each of the 27 standard-cell types drives their inputs with single edges in 20 µs slots and gives, at the run's corner, each type's leakage, each pin's capacitance and each input edge's own charge, split by direction and by whether the output moved (113 s of CPU at tt, 27 °C). Icarus then runs one 40 ms interval of the gate-level netlist at n = 4 with the CCO at the analog deck's rate, and each toggle draws its pins' and the host's load and its cell's charge. The cell deck first used 20 ns slots, and the leakage then read up to 50 times high, because internal nodes of series stacks keep charging for microseconds after an edge. Its inputs first came from pulse sources, and ngspice 45 stepped over 15 of the 225 edges whole where rounding put a period's first corner a hair early, so the flip-flop missed captures at ff, 85 °C. The edges are now listed in PWL sources. A rising input returns charge to the cell's supply in 75 of the 131 rise arcs, and its fall draws it back.

At tt, 27 °C this gave 6535 fC per idle clk_sys cycle, 574 fC per CCO period and 0.273 µA of leakage, against 5995 fC, 529 fC and 0.268 µA from the whole netlist on transistors above, and 8154 fC per burst cycle with the interval's count of 1081 as multiplicand (signoff sim, schematic chain, idd testbench). The toggles come from zero-delay cell models, so glitches in the adders are not counted and the burst may read low. Two inputs of one cell that move in the same step are charged as single edges, the output's move going to the first that can make it (828 such arcs in the interval). The supply current was 0.742 µA against the 6 µA limit, with 0.237 µA in the analog chain, and the run took 3 minutes. The whole netlist's windows on transistors, combined the same way, gave 0.717 µA (``make idd-transistors``, signoff sim, 35 minutes).

At tt, 85 °C the same testbench gave 2.64 µA, with 2.08 µA of the logic's leakage. At ff, 85 °C it gave 14.91 µA against the 10 µA of the stretch row idd_hot, with 0.388 µA in the analog chain and 14.15 µA of leakage in the 1810 standard cells, about 52 times their leakage at tt, 27 °C (signoff sim, schematic chain with the extracted core). The switching charge grew only by a quarter. Meeting the stretch row needs fewer cells or a supply that is cut from the multiplier and the adder between bursts, and this stays open.

CLKOUT driving the logic's flip-flops directly
----------------------------------------------

With the standard-cell logic on CLKOUT, the whole circuit stopped with "timestep too small" on the CCO's bias node vbnb or on en after 32 to 81 µs, with either solver and any largest step tried (idd testbench and a one-minute deck with 20 flip-flops on CLKOUT, schematic, tt). CLKOUT rose in 35 ns and once crossed mid-rail five times within 40 ps, a risk of double clocking. The Yosys netlist has no clock buffer, so the bench's 20 ns clk_sys edge reaches all 255 clock pins and sets about 1.3 µA of the logic's 1.59 µA. The Yosys script now inserts a buffer tree for each clock (an sg13g2_buf_1 root and sg13g2_buf_4 leaves of at most 32 clock pins), so the pin's edge reaches one gate. The CCO's convergence stays open.

Supply node of the logic lost on a long instance line
-----------------------------------------------------

With the accumulator at 76 bits the standard-cell logic has 106 pins, and its supply came last on the instance line. The logic then drew no current and every node sat near 0 V in the operating point (smoke testbench, logic alone, tt). At the 100th node of an instance line or later, ngspice replaces a node by the parameter of the same name, so the node vdd became the value of the parameter vdd. Decks that instantiate the logic now name its supply node logic_supply, and the operating point shows 0.25 µA of leakage in reset.

Rate spread from small reference mirrors
----------------------------------------

The first cut's rate spread was 10.0% of the mean over 28 of 30 samples at ss, 1.08 V, 27 °C (rate testbench, schematic), against a target of 6%. The mismatch testbench, which perturbs each device's current factor by 1% at the operating point and weights the kit's σ(V_T) by the device's gm/I_D, gave 10.6% for the same circuit. The largest shares came from single 2/10 µm hv nMOS units: the ladder's IREF diodes and sinks (6.5% together, because a relative error of the ladder current reaches the rate about four times), the tail source MTS (4.1%), the ring's input diode (4.9%) and the divider's output diode MP1 (2.3%). The ladder units are now 2/100 µm, whose 200 µm² and moderate inversion (gm/I_D of 12.8 /V against 23) hold each at 0.6% of its current. The tail mirrors grew to 400 µm² (MT1, MT2) and 200 µm² (MPT, MPO). The output mirror's gain fell from 37 to 9 with MP1 at 80 µm², and the ring's input mirror carries the other factor of 4 from a 4/50 µm diode, so the capacitance on the output node did not grow. The mismatch testbench now predicts 4.7% at ss, 1.08 V, 27 °C.

Dummies on a signal net
-----------------------

The first drawn core ended each run of shared diffusion in a dummy finger whose gate was on the off rail and whose source and drain shared the outer strip of the last device. Such a dummy is a transistor on a signal net, and LVS of liarra_core counted 28 hv nMOS against 14 in the schematic, with extra source and drain terminals on ITAIL, IOUT and VDD (signoff extract, first layout). Every dummy then sat on its own diffusion with gate, source and drain on VSS or VDD, which LVS drops as shorted, and the layout fault of the core planted such a dummy again.

Matched fingers at the diffusion edge
-------------------------------------

The first drawn core ended each run of shared diffusion at the outer strip of its last device and placed the dummy on its own diffusion. In the sensor run MS1 MS2 MS2 MS1 both MS1 fingers stood 0.34 µm from the diffusion edge and MS2's about 2 µm, and M4's segments had 2 of 6 fingers at an edge against 2 of 13 in M1 (design review of the first release, finding A3). The device models carry no edge distance, so no simulation could show the resulting threshold shift, and each mV of it moves the rate by 3% to 4%. Every run now ends in a dummy gate on the same diffusion. A dummy on a rail lies wholly on it, and a dummy on a signal net is gated off with both sides on that net and is drawn in the schematic, so LVS of liarra_core still matches (signoff run of signoff/liarra_core.toml, drawn checks). Magic gave the first such dummy of each net the junction area of the whole net, 917 µm² on X, and the finger merge now takes the one side that Magic records. The layout fault of the core now plants a dummy from a signal net to the off rail.

Ladder stepped by the logic's reset
-----------------------------------

With the ladder's COARSE pins driven from the logic's coarse register, reset cleared the register, so the ladder ran at COARSE = 0 until the reset synchroniser released and the register loaded the pin, 152 µs later (whole testbench, tt, 27 °C, schematic, read from its VCD). Each reset then stepped ΔV by 3/7 and restarted the divider's slow settling when cold. The ladder now sees the COARSE pin directly until the first tick, reset included, and the register only from the first tick on. The logic testbench checks coarse_out against COARSE during reset.

Start-up testbench too short for the slowest ring
-------------------------------------------------

After the mirrors were resized, the untrimmed part at ss, 1.08 V, -40 °C ran at 1.15 kHz (period 0.87 ms), and the start-up testbench's 6 ms held seven rising edges where its measure needs eight, so the row gave no figure (CI run in a clean clone, schematic ladder and ring, extracted core). The testbench now runs 9 ms, and start-up reads 1.36 nominal periods (signoff sim, ss).

Directed logic test after the discarded interval
------------------------------------------------

When the logic began to discard the interval opened by the first tick after reset or at a new coarse setting, the directed logic test failed 58 of its 500 checks (Icarus, RTL alone). Its reference still accumulated every interval after the first tick, so it expected a burst where the logic correctly took none. The test was replaced by the logic testbench, whose reference applies the same rule: the closing tick of a discarded interval updates count but sets no flag, starts no burst and leaves the accumulator alone. Its discard comes from the first tick after reset, or from a tick at which COARSE differs from the setting held for the interval that it closes. The testbench then reported 0 failures in 1725 checks (``signoff sim`` of the logic testbench, RTL with the real-number model).

Model with linear temperature terms
-----------------------------------

The first model fitted the slope factor η and the divider's gain as straight lines in temperature, and departed from the core run by up to 4.6%, because η rises faster above 27 °C and the gain climbs 4% at 85 °C. The same run took the CCO's temperature terms from the wrong point, because its table lookup compared currents with an absolute tolerance of 1e-9 and every input current lies below 1 nA. The model then ran seven times too fast at 85 °C, and model_agreement was missed at 9.5% (18.73 kHz against 17.10 kHz at code 9, model testbench, signoff sim at tt, schematic ladder and ring with the extracted core). Lookups now compare to a relative tolerance, and η and the gain are parabolas in temperature (2.4% largest departure). The next run met the row at 4.39%, too close to its limit, because the CCO's power law was a regression line that missed the reference current by 2.4%. The CCO term now passes through the measured reference current, with ln f a parabola in ln I, and model_agreement reads 2.09% at tt.

Model history testbench started cold
------------------------------------

A history that began at -40 °C gave unknown counts and an unknown accumulator from the first interval on (model testbench, Icarus, RTL logic with the fitted model). rst_n was low from its declaration, so it made no falling edge, and the logic's CCO domain was cleared only by ring edges during reset. At 3 kHz the ring gave none within the 2.25 clk_sys cycles of reset, and the Gray counter was never cleared. The testbench now drives reset low after time zero, as a power-on reset does.

Dose history through signoff's parameters
-----------------------------------------

``make dose`` first handed the history file to the model testbench as ``--at history=PATH``. signoff writes every such parameter as a .param line into each deck's header, so ngspice stopped on the ladder deck with "Formula() error", and n arrived as 2.0, which the dose reference refused. The file now goes through the environment (LIARRA_HISTORY), and the testbench takes a whole n from signoff's real number.

Output to the ladder timed as a host output
-------------------------------------------

The first run of the logic through the stock OpenROAD flow reported a worst setup slack of -6084 ns (slow corner, flow extraction of the routed logic). Every output had an output delay of a fifth of the clk_sys period, and coarse_out, which follows the COARSE pin through gates until the first tick, also had the 20 ns bound of the asynchronous inputs, so the output delay was subtracted from that bound. coarse_out drives the ladder and has no clock there. It now has a 20 ns bound alone, and only the outputs that the host reads on clk_sys have output delays. The worst setup slack is now 17.96 ns, on coarse_out at the slow corner.

Clock tree of the largest buffers
---------------------------------

With the platform's choice of clock buffers the tree of the routed logic held 94 sg13g2_buf_16 and 10 sg13g2_buf_8 (stock OpenROAD flow, 40% utilisation). Liberty gives sg13g2_buf_16 1385 pW of leakage at typical against 337 pW for sg13g2_buf_4, and the clocks run at 32.768 kHz and at most about 200 kHz, so their skew costs nothing. The tree is now built from sg13g2_buf_4 and sg13g2_buf_2 (92 and 2 of them), and the worst hold slack is 0.118 ns at the fast corner.

Supply current of the routed logic when hot
-------------------------------------------

The idd testbench now simulates the routed logic, which holds 2910 cells and 5080 fillers against 1810 cells in the Yosys netlist. The flow's own synthesis maps the RTL to 2521 cells (425 inverters against 158), and it adds 125 cells of clock tree with its dummy loads and 264 buffers for Liberty's fanout limit of 8. At tt, 27 °C the supply current was 0.939 µA against the 6 µA limit, with 0.237 µA in the analog chain and 0.372 µA of the logic's leakage (signoff sim, schematic chain with the extracted core). At ff, 85 °C it was 20.33 µA against the 10 µA of the stretch row idd_hot, with 19.42 µA of leakage, of which the 284 flip-flops draw 6.80 µA, the 92 sg13g2_buf_4 of the clock tree 1.58 µA and the 264 repair buffers 1.48 µA. The Yosys netlist had given 14.91 µA. The fillers hold no devices and add nothing. The stretch row stays open, and it needs a smaller logic or a supply that is cut from the multiplier and the adder between bursts.

One discarded interval against the cold power-up
------------------------------------------------

The logic discards one interval after reset, which the cold settling of the divider's output node was expected to cover. A VDD ramp at ss, -40 °C, 1.08 V, fine code 0 stalled the ring for about 83 ms and reached a rate within 1% of the settled 4.589 kHz only 105.0 ms after the ramp (settling_power testbench, signoff sim, schematic ladder and ring with the extracted core). A first tick soon after power-up would therefore close the discarded interval at about 40 ms and open an accumulated one that still reads low. A COARSE step from 2 to 3 settled in 21.1 ms, within the discarded interval. The datasheet now asks for rst_n to be held at least 70 ms after VDD reaches 1.08 V. Counting the discarded intervals in the logic was left for a later revision.

Model trimmed one to two codes from the chain
---------------------------------------------

The same trim on the model picked code 8 at tt, where the chain picks code 6, because the model's rate energy is about 3.5% lower at a given code (0.1664 eV at code 6 against the chain's 0.1726 eV; model testbench and Arrhenius testbench, signoff sim at tt, schematic ladder and ring with the extracted core). The model's block fits depart from their runs by at most 0.15% in the ladder and 2.4% in the core at tt, so the energy gap was not traced to one block. model_agreement compares the two at the model's code, where they agree within 2.1%, and dose_ea is met, so the gap is kept here for the next revision of the model.

Transistor windows of the logic after the discarded interval
------------------------------------------------------------

The logic's windows on transistors (``make idd-transistors``, deck ``benches/idd_logic.sp``) open the interval with the first tick after reset and close it with the second, so with the discarded interval their burst window now holds no burst. The deck was not rerun after the change. It needs a third tick before its burst window, and it stays in the pending list until then. The idd testbench's own activity run gained that tick and measures the burst.

Trims repeated by every testbench of a run
------------------------------------------

Every chain testbench of one corner trimmed the part with the same rate decks, and testbenches start together, so the memo of chain frequencies rarely held a deck when the next testbench needed it. Decks of one corner at two temperatures never matched at all, because the sign-off header's title names the temperature, so the chain left the header's comment lines out. The first to need a deck then claimed it with a lock file beside its memo, and the others waited for the memo, polling once a second for at most 7200 polls. In a test of two supply runs started together at tt, 50 °C, the second took all eight trim decks and the five supply decks from the memo. The memo, its locks and the background runs that filled it were later removed (see "Trim from one DC sweep").

CI over its 30 minutes with the model, logic and flow
-----------------------------------------------------

The first CI run with the model, the logic testbench, the flow and the routed idd passed both configurations but took 42.2 minutes of wall time in a clean clone: 3.5 minutes of build, which now holds the flow, 24.5 minutes of rows and 13 minutes of faults. The fault of the ring's small input diode reruns the 30 mismatch samples of rate_sigma at two workers, and the trim at ff ran its rate decks one after the other for 9.5 minutes before the whole circuit could start at 85 °C. The trim then ran the four temperatures of each fit at once in background runs, which were later removed (see "Trim from one DC sweep"), the interval that the logic discards in the chain testbenches is 6 clk_sys cycles instead of 16, and the diode fault runs with ``--release`` only. A fault of a fine ladder segment drawn ten times too long, which misses model_agreement at tt by 26.2% (model testbench, signoff sim on a copy, schematic ladder and ring with the extracted core), takes its place in CI.

Switching charge of the logic from its own cell deck
----------------------------------------------------

The first release took the logic's switching charge from a transient of each cell type and the interval's toggles, and it could neither attribute every output move to an input edge nor charge two inputs that moved in one step (828 such arcs in an interval), so each was substituted. The idd testbench now takes the dynamic power from OpenSTA's ``report_power`` over the interval's dump with the routed SPEF and the kit's Liberty at the corner's supply, and fails unless every one of the 9237 pins takes its activity from the dump. The clocks are declared at the interval's own rates, because with the timing constraint's 400 kHz on clk_cco OpenSTA charged the clk_cco flip-flops at that rate and read 0.94 µW of internal power in place of 0.52 µW. At tt, 27 °C and fine code 6 OpenSTA gave 0.634 µA of switching current, against 0.330 µA from the cell deck in the first release's CI run (idd testbench, signoff sim, schematic ladder and ring with the extracted core, routed logic). Most of the difference is the flip-flops' clock pins, which Liberty charges about 26 fJ an edge. The Liberty figure is kept, being the kit's own characterisation.

Liberty has no corner at 85 °C, and its typical corner is at 25 °C, so the leakage comes from a deck of one cell of each type at the row's corner. Every combinational cell is stepped through all its input states in operating points, and the flip-flop walks its twelve held states in a transient, because an operating point with a nodeset on Q did not hold the stored value. Each instance's leakage is weighted by its time in each state from the dump. At tt, 27 °C this gave 0.301 µA, against 0.371 µA from Liberty's state-dependent leakage at 25 °C in the same run and 0.372 µA from the first release's averaged cell deck.

Trim from one DC sweep
----------------------

The chain testbenches trimmed the part by the search on chain rate decks, about three fits of four transients each, and a memo under build/memo shared the frequencies between testbenches. The memo was keyed by the text of each deck and its included files, but not by the compiled device models or by the Tcl that turns a wave into a frequency. It was never cleared, it was copied into fault copies, and signoff's title line kept it from matching between testbenches anyway. Its background runs, which signoff did not book, put 20 ngspice on 8 cores during CI.

The memo, its locks and its background runs were removed. Each testbench now trims on its own from one ngspice run of ``benches/trim.sp``, the ladder and the core with the ring's input diode as the load, swept from -40 °C to 85 °C at each fine code. The code whose I_OUT energy fitted at -40, 0, 27 and 85 °C lies nearest 0.175 eV is the part's code, and the chain's rate fit then judges it. The sweep starts each point from the last one, because a lone operating point needs gmin stepping on this circuit, and one op at each temperature took 60% more time. The trim takes 9 s to 12 s with the merged extraction of the core in the models configuration, and about 100 s with the unmerged extraction of the core's own configuration.

.. list-table:: DC trim against the search on rate decks (signoff sim, schematic ladder and ring with the extracted core, 1.2 V, COARSE = 3)
   :header-rows: 1

   * - Corner
     - DC trim code
     - I_OUT energy
     - Rate search code
     - Rate energy at that code
     - Rate energy at the DC code
   * - tt
     - 6
     - 0.1716 eV
     - 6
     - 0.1725 eV
     - 0.1725 eV
   * - ss
     - 0
     - 0.1718 eV
     - 0
     - 0.1726 eV
     - 0.1726 eV
   * - ff
     - 14
     - 0.1768 eV
     - 13
     - 0.1721 eV
     - 0.1792 eV

The two trims agree within one code at every corner (chain_trim testbench, ``make chain-trim``). At ff the rate energy runs 1.3% above the I_OUT energy at code 14, so the search takes 13. The core's own configuration picks code 7 at tt (0.1784 eV against 0.1715 eV at code 6), because its unmerged extraction sits almost midway between the two codes.

Whole-circuit runs counted during a coarse step
-----------------------------------------------

The whole and modes decks drive the ladder's COARSE pins from the logic's coarse_out through dac_bridge and a standard-cell buffer. d_cosim holds its outputs at 0 through the operating point and runs the logic first on its first time step, so every run started at COARSE = 0 and stepped to 3 within nanoseconds, and the divider's output node then settled for milliseconds inside the counted interval. At tt, 27 °C, code 6 the ring's first period was 7.52 µs, and it had reached only 30.7 µs of the settled 37.19 µs after 1.9 ms (hand run of the whole deck of the first release with a 40-cycle interval, schematic ladder and ring with the extracted core). In the CI run of e63231f this read interval_counts 192, 210 and 178 at tt, ss and ff, -40 °C, and ``make typ`` 30.07 kHz.

A digital latch (d_dlatch) now holds the bench's COARSE setting from the operating point until 1 µs and then follows coarse_out, which equals that setting through reset and until the first tick. The first period of the same run is now 36.0 µs, the ring's own start-up after EN, and it lies within 0.1% of the settled 37.19 µs after 300 µs, ahead of the first tick. Every whole-circuit run prints the mean of the first and of the last five periods of its counted intervals, from the deck's own CLKOUT edges, and fails before any figure where they differ by more than 1%. The rows whole_settled, whole_settled_cold and modes_settled judge the same figure.

.. list-table:: Whole-circuit runs with the latch (signoff sim, schematic ladder and ring with the extracted core)
   :header-rows: 1

   * - Run
     - Code
     - Count
     - Rate
     - First and last periods
     - Change
   * - whole, tt, 27 °C
     - 6
     - 179
     - 26.78 kHz
     - 37.193 µs, 37.193 µs
     - 0.002%
   * - whole, tt, -40 °C
     - 6
     - 163
     - 4.074 kHz
     - 245.25 µs, 245.26 µs
     - 0.004%
   * - whole, ss, -40 °C
     - 0
     - 184
     - 4.599 kHz
     - 217.92 µs, 217.92 µs
     - 0.003%
   * - whole, ff, 85 °C
     - 14
     - 161
     - 71.29 kHz
     - 13.976 µs, 13.977 µs
     - 0.002%
   * - whole, ff, -40 °C
     - 14
     - 124
     - 3.099 kHz
     - 323.51 µs, 323.54 µs
     - 0.008%
   * - modes, tt, 27 °C
     - 6
     - 3 intervals
     - 
     - 37.192 µs, 37.193 µs
     - 0.003%

count_error and word_error were 0 in every run and no run was repeated. The rate is the count over its window, so it reads up to 0.6% off the settled period at 179 counts. interval_counts at ff, -40 °C falls from 178 to 124 counts, because the settled ring is slower than the stepping one and the DC trim takes code 14 where the rate search took 13.

Lower coarse settings read high at ss
-------------------------------------

The coarse testbench trims the part at COARSE = 3 and fits the rate at the same code at each lower setting. At ss, 1.08 V, code 0 the energies were 0.17474, 0.15287, 0.13092 and 0.10838 eV at COARSE 3, 2, 1 and 0, so COARSE 2, 1 and 0 read 2.07%, 4.89% and 8.55% above 6/7, 5/7 and 4/7 of the COARSE = 3 energy, against at most 4% (coarse testbench, signoff sim, schematic ladder and ring with the extracted core). At tt the errors were 0.00%, 0.25% and 0.60%, and at ff 0.17%, 0.44% and 0.53%. Sensor 1 runs at an inversion coefficient of 0.04 to 0.06 at ss, -40 °C, which compresses I_D1, and the trim at COARSE = 3 folds that compression into the code, while at COARSE 0 it is gone and the raised ΔV stays. The fix is the sensor's cold current density halved, a change of the circuit. coarse0_scaling and coarse1_scaling stay in the pending list until then.

With the sensor's W/L doubled at the same I_D2, which halves its cold current density, and the hv cascodes on its drains, ss trimmed to code 1 and read 0.17724, 0.15392, 0.13109 and 0.10805 eV at COARSE 3, 2, 1 and 0, so the errors fell to 1.32%, 3.54% and 6.68% (coarse testbench, signoff sim at ss, schematic ladder and ring with the extracted core). COARSE 2 and 1 now hold their rows, and COARSE 0 stays in the pending list. A DC fit of I_OUT alone over -40, 0, 27 and 85 °C, which needs no ring, put the new core's COARSE = 0 energy 2.0% under its share at ss, 1.8% at tt and 0.7% at ff, and the first release's 0.2% under at every corner (hand runs, schematic). The cause is the ring. At ss its kHz per nA at a fixed current is 57.9 at 0.09 nA and 53.8 at 0.8 nA at -40 °C, and 60.3 at 0.09 nA and 65.2 at 4.2 nA at 85 °C (cco testbench, hand runs), so from -40 °C to 85 °C the ring adds 21% to the rate of a COARSE = 0 part, which runs 0.8 nA cold, and only 8% to that of a COARSE = 3 part, which runs 0.09 nA cold. At -40 °C and 1.08 V each stage's hv pMOS switch needs 0.68 V of V_SG before the next stage turns, so the slow falling edge covers two thirds of the rail, and its length grows with the current. Ring variants, judged by the COARSE = 0 error that their ring alone adds at ss (hand runs of the cco deck at the chain's four currents, which predicted +8.9% for the first release's ring):

- hv switches 4/1 µm: +4.8%, with the ring 2.3 times slower; 8/1 µm: +3.2%, 4.6 times slower.
- hv switches 2/0.5 µm: +7.8%. Capacitors of 4/4 µm: +6.6%. Pull-up at four times the input current: +7.7%. Stages at 2.4 times the current: +10.7%. 20 pF on every bias line: +8.6%.
- lv pMOS pull-up switches, 1/1 µm: +1.1% at ss, +1.3% at tt, +0.7% at ff.

A ring with lv pMOS pull-up switches of 0.5/2 µm, long against their off current at 85 °C, and capacitors of 1.7/1.7 µm, which would keep the ring at 51 kHz per nA at 27 °C tt against 55 before (+0.4% at ss in the same estimate). The chain then read COARSE = 0 2.3% under its share at ss, code 0 (COARSE = 3 0.1648 eV, COARSE = 0 0.0920 eV), 1.4% under at tt, code 6 (0.1634 eV, 0.0920 eV) and 0.2% under at ff, code 13 (0.1619 eV, 0.0923 eV), each at the first release's trimmed code (same fit, schematic, 11.5, 9.4 and 8.7 minutes of CPU). COARSE = 1 and 2 were not run. The COARSE = 3 energies at those codes are 5% to 7% under the first release's, so the trim would move up by one to two codes, and ff, which trimmed to 13, would land at 15, the top of the fine range. A string 2% longer, half a fine step, would keep the codes at ss and ff about one step from either end. The lv switches cost two things. Their gate tunnelling (about 75 pA per µm² at 1.2 V) reaches the ring nodes, so with EN low the starving devices carry 6% of the input current at 27 °C tt and 35% at 85 °C ff (cco testbench, leak_pct), against 0.002% before. The rate also rises 19% from 1.2 V to 1.08 V at 27 °C tt against 15% before (ring alone at 0.5 nA, hand runs). That ring, with the longer string, was not taken into this revision, because it was not run through the whole sign-off in time and it worsens the ring's supply sensitivity, which the ratiometric window of the next part must match between two rings. coarse0_scaling stays in the pending list with it as the candidate fix.

Testbench time-outs at the edge of a slower CI
----------------------------------------------

The project's CI of 31b4054 failed after 53 minutes: the core's configuration passed and the models configuration ended in failure. Only the last lines of that run's output were available, so the failed item was not seen. The clean-clone CI run of a5104e0, on the same circuit and benches, took 277 minutes of CPU against 148 for 96c8e73, and its longest testbenches ran close to their time-outs with eight at once: whole at ff 18.9 minutes, modes 17.8 and coarse at tt 16.5 against 20, arrhenius at ff 10.3 against 15. A run a few percent slower than that one times out and fails its rows. The time-outs of those four testbenches are now about 2.5 times those runs: 45 minutes for whole, modes and coarse and 30 for arrhenius. The next clean-clone CI run, of cf99d93, took whole at ff 21.2 minutes and at tt 20.1, past the old 20, and modes 19.7, and its models configuration ended OPEN with the same two pending rows. The cause of the doubled CPU time was not found; the ci-time row holds it.
