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

The plan asks for I_D2 of at least 100 times its node's leakage everywhere. The leakage on the sensor drains is mostly the model's gate-edge junction current (about 5 pA/µm at 85 °C and 1 V reverse bias) and gate-to-drain tunnelling. Three attempts gave 43, 62 and 94 times at 27 °C tt and 4.9 to 13 times at 85 °C (sensor testbench, schematic). The kept sizing (15.6/1.3 µm, 62 times at 27 °C tt, 8.1 at 85 °C tt, 12.4 at 85 °C ff) holds the inversion-coefficient and matching targets. The ratio scales with 1/L, and reaching 100 times at 85 °C with an lv pMOS would need L of 0.25 µm or less, which breaks the matching target. The leakage is inside every simulated figure, where it reads I_D2 about 10% high at 85 °C. This stays open.

Verilator ports wider than 32 bits
----------------------------------

ngspice's Verilator shim for d_cosim compiles no port wider than 32 bits, so a wrapper with one 90-bit output vector failed to build. The wrapper now has three output words of at most 32 bits, which d_cosim still lists as one vector from the top bit down.

Transient of the chain stopped by a collapsing time step
--------------------------------------------------------

The analog chain's transient stopped with "timestep too small" (reported on node en or on the divider's output diode) after 0.1 to 4 ms, whatever the tolerances (rate, arrhenius and modes testbenches, schematic, tt). Three changes were made. Every simulation runs with trtol = 1 beside method = gear, reltol = 1e-4, abstol = 1e-15 and gmin = 1e-15. EN carries its estimated wire load of 10 fF in liarra_analog. A chain transient that still stops is run once more with a quarter of its largest time step, and the rate testbench uses a largest step of 0.25 µs. The stop is not cured at its root, and some runs still end this way, so the rows that depend on them stay in the pending list.

Run time of the interval testbenches
------------------------------------

The analog chain costs about 0.5 s of CPU a CCO period on the schematic, with d_cosim and the bridges about three times more than the chain alone. One 40 ms interval at 27 °C tt (about 560 periods with the early CCO cut) ran 30 minutes without finishing, and 3600 periods at 85 °C ff cannot finish within signoff's 30-minute limit. The modes testbench therefore runs its three intervals at n = 1, 2 and 4 over 2.2 ms each (72 clk_sys cycles), which holds every burst, with a largest time step of 0.25 µs. The whole testbench keeps the product's 40 ms interval, and its rows stay pending until the chain simulates faster.

Standard-cell logic in ngspice
------------------------------

The Yosys netlist has 1743 cells and 275 flip-flops. Its operating point took about 250 s with KLU, because the PSP noise nodes are singular there and gmin stepping starts, and each clock edge cost about 25 s of CPU in transient at reltol = 1e-3 (smoke deck, logic alone, tt). A 2.5 ms window holds about 300 edges, so the idd testbench cannot finish within 30 minutes in this form. The logic alone drew 0.67 µA over 18 µs and 0.75 µA over two clk_sys cycles at tt, against a budget line of 0.60 µA.

The idd testbench therefore adds terms from two short decks, the analog chain over four CCO periods and the logic alone over a few compressed clk_sys cycles. The analog deck ran in 26 s and gave 0.243 µA at 29.5 kHz with 2.3 ns CLKOUT edges (hand run of the schematic, tt, 27 °C, code 6). The logic deck, with clock buffers, has not finished. Its transient stopped with "timestep too small" a few nanoseconds after a clock edge, 2 to 4 µs into the run, in every one of these attempts (schematic, tt, 27 °C, hand runs):

- the sign-off options (gear, reltol = 1e-4, abstol = 1e-15, gmin = 1e-15, trtol = 1) and pins through 10 kΩ stopped at 4.007 µs on tick, after 12.7 minutes of CPU;
- reltol = 1e-3, abstol = 1e-12 and trtol = 7 stopped at 2.009 µs on rst_n;
- pins through 1 kΩ with 20 fF stopped at 2.513 µs (trtol = 1) and 3.515 µs (trtol = 7) on rst_n;
- pins on voltage sources failed the operating point on the PSP models' singular noise nodes (four runs, two of them with rshunt = 1e14 and 1e12);
- a start from zero with a supply ramp stopped in the ramp at 67 ns with trtol = 7 or reltol = 1e-3, and at 3.510 µs, after 23 minutes, with the sign-off options;
- pins through 10 kΩ with 1 pF stopped at 4.007 µs on the static pins' node;
- with sg13g2_buf_1 leaves in the clock trees the run stopped at 6.006 µs on coarse0, after 17 minutes.

The same deck on a netlist without clock buffers ran 19 minutes of CPU without a stop and was ended unfinished, so the sharp edges of the clock trees are the first suspect. This stays open.

CLKOUT driving the logic's flip-flops directly
----------------------------------------------

With the standard-cell logic on CLKOUT, the whole circuit stopped with "timestep too small" on the CCO's bias node vbnb or on en after 32 to 81 µs, with either solver and any largest step tried (idd testbench and a one-minute deck with 20 flip-flops on CLKOUT, schematic, tt). CLKOUT rose in 35 ns and once crossed mid-rail five times within 40 ps, a risk of double clocking. The Yosys netlist has no clock buffer, so the bench's 20 ns clk_sys edge reaches all 255 clock pins and sets about 1.3 µA of the logic's 1.59 µA. The Yosys script now inserts a buffer tree for each clock (an sg13g2_buf_1 root and sg13g2_buf_4 leaves of at most 32 clock pins), so the pin's edge reaches one gate. The CCO's convergence stays open.

Supply node of the logic lost on a long instance line
-----------------------------------------------------

With the accumulator at 76 bits the standard-cell logic has 106 pins, and its supply came last on the instance line. The logic then drew no current and every node sat near 0 V in the operating point (smoke testbench, logic alone, tt). At the 100th node of an instance line or later, ngspice replaces a node by the parameter of the same name, so the node vdd became the value of the parameter vdd. Decks that instantiate the logic now name its supply node logic_supply, and the operating point shows 0.25 µA of leakage in reset.
