Liarra thermal-dose macro
=========================

Liarra accumulates the consumed life of temperature-sensitive goods. A pair of subthreshold pMOS devices whose gates differ by ΔV carries currents in the ratio exp(ΔV/ηU_T), and a translinear divider turns that ratio into an output current I_OUT = G·I_TAIL·I_D2/I_D1 whose temperature law is Arrhenius near 0.175 eV. A current-starved ring oscillator (CCO) converts I_OUT into pulses. The logic counts the pulses of each 40 ms interval, raises the count to n = 1, 2 or 4 and adds it to a saturating 76-bit accumulator, so the dose carries n times the analog energy, up to 0.70 eV. The macro is built in IHP SG13G2 for a 1.08 V to 1.32 V rail over -40 °C to 85 °C.

.. code-block:: text

               IREF    COARSE[1:0] FINE[3:0]                      EN
                 |          |         |                            |
            +----v----------v---------v---+   VG1, VG2   +------+  |  +-----+ CLKOUT  +-------------+
            | liarra_ladder               |------------->|sensor|  +->| CCO |-------->| liarra_logic|--> acc[75:0]
            | IREF mirrors, pMOS head,    |   ITAIL      |  +   | IOUT|     | clk_cco |  Gray count, |--> count[15:0]
            | rhigh taps, tap multiplexer |------------->|divider|---->|     |         |  power, acc  |--> saturated
            +-----------------------------+              +------+     +-----+         +-------------+--> overrun
                                                       liarra_core                      clk_sys, tick, rst_n, nsel

The sensor pair, the divider and their mirrors (liarra_core) are drawn common-centroid and simulated from their extracted layout in every chain testbench. The ladder and the ring are schematics. The logic is synthesised onto sg13g2_stdcell and placed and routed by the kit's stock OpenROAD flow.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V
   * - IREF
     - in
     - reference current, 100 nA sourced from VDD, flat in temperature
   * - COARSE1, COARSE0
     - in
     - coarse energy setting, taken at each tick (3 is 0.175 eV, 2, 1 and 0 scale ΔV to 6/7, 5/7 and 4/7)
   * - FINE3 to FINE0
     - in
     - fine trim, each code 4% of ΔV above the one below, code 6 nominal
   * - EN
     - in
     - CCO enable, high runs the ring
   * - CLKOUT
     - out
     - CCO output, the logic's clk_cco
   * - clk_sys
     - in
     - logic clock, 32.768 kHz
   * - tick
     - in
     - interval tick, one rising edge every 40 ms (1311 clk_sys cycles)
   * - rst_n
     - in
     - asynchronous reset, active low, released through two flops in each clock domain
   * - nsel[1:0]
     - in
     - power n, taken at each tick: 1 for n = 1, 2 for n = 2, 3 for n = 4 (0 counts as n = 1)
   * - coarse_out[1:0]
     - out
     - the setting held for the running interval, which drives the ladder's COARSE pins
   * - acc[75:0]
     - out
     - dose accumulator, saturating
   * - count[15:0]
     - out
     - the last closed interval's count, saturating at 65535
   * - saturated, overrun
     - out
     - sticky flags: an accumulated count reached 65535, a tick came during a burst

Modes
-----

COARSE sets the analog energy and nsel the power, so the dose energy is n times the analog energy. The part is trimmed once, at 1.2 V and COARSE = 3, to the fine code whose fitted energy over -40, 0, 27 and 85 °C lies nearest 0.175 eV, and the lower settings keep that code. The measured column gives the analog energy of the trimmed rate at tt (Arrhenius testbench among the crossing runs of the design notes on crossings, which simulated an earlier revision of the schematic).

.. list-table::
   :header-rows: 1

   * - COARSE
     - Analog energy
     - Measured at tt
     - Dose, n = 1
     - Dose, n = 2
     - Dose, n = 4
   * - 3
     - 0.175 eV
     - 0.1726 eV
     - 0.175 eV
     - 0.350 eV
     - 0.700 eV
   * - 2
     - 0.150 eV
     - 0.1480 eV
     - 0.150 eV
     - 0.300 eV
     - 0.600 eV
   * - 1
     - 0.125 eV
     - 0.1235 eV
     - 0.125 eV
     - 0.250 eV
     - 0.500 eV
   * - 0
     - 0.100 eV
     - 0.0990 eV
     - 0.100 eV
     - 0.200 eV
     - 0.400 eV

The count is shifted right by 3 - COARSE bits before it is raised, so the accumulator lasts over 1000 days at 27 °C at every setting. A trimmed part at 27 °C counts about 1100 edges in 40 ms at COARSE = 3.

Operation
---------

The logic samples its free-running 18-bit Gray counter through a two-flop synchroniser at every clk_sys edge. Each synchronised tick closes an interval, whose count is the difference of two samples and covers the CCO edges in (E_prev - 2 T_sys, E - 2 T_sys] for the clk_sys edge E at which count updates. The shifted count is raised to n by a serial shift-and-add multiplier and added to the accumulator 1, 17 or 49 clk_sys cycles after E for n = 1, 2 or 4. A tick during that burst sets overrun and is otherwise ignored, so the next accepted tick closes a longer interval.

Each accepted tick takes nsel and COARSE for the interval that it opens. The interval opened by the first tick after reset, and an interval opened by a tick at which COARSE differs from the held setting, is discarded: its closing tick updates count but sets no flag and adds nothing to the accumulator. The divider's output node needs tens of milliseconds to settle when cold, and this keeps the unsettled interval out of the dose. A change of nsel discards nothing.

Settling after power-up and after a COARSE change
-------------------------------------------------

The settling testbenches (``make -j2 settling``) run the chain at ss, -40 °C, 1.08 V and fine code 0, the trimmed code of that corner, once from a 10 µs ramp of VDD, IREF and the pins, and once from the settled COARSE = 2 operating point with COARSE stepped to 3 at 1 ms. The time to a rate within 1% of the settled 4.589 kHz was 105.0 ms after power-up and 21.1 ms after the COARSE step (settling_power and settling_coarse of 2026-12-22, signoff sim, schematic ladder and ring with the extracted core). After power-up the ring stalls for about 83 ms while the divider's output node charges from picoamperes.

A COARSE change is therefore covered by the discarded interval. After power-up at -40 °C the discarded interval is not enough by itself: rst_n must stay asserted for at least 70 ms after VDD reaches 1.08 V, so that the first accumulated interval opens after the rate has settled.

.. image:: rate_settling.png

Supply sensitivity
------------------

The ring swings from rail to rail, so its frequency is close to I/(C·VDD) and the rate falls as the supply rises. The supply testbench (``make supply CORNER=...``) sweeps the trimmed chain at 27 °C from 1.08 V to 1.32 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fine code
     - Slope of ln(rate)
     - Rate at 1.08 V / rate at 1.2 V
     - Step at n = 4, same ratio
   * - tt
     - 6
     - -1.108 /V
     - 1.149
     - 1.744
   * - ss
     - 0
     - -1.005 /V
     - 1.118
     - 1.563
   * - ff
     - 13
     - -1.030 /V
     - 1.147
     - 1.728

The figures come from the supply runs of 2026-12-22 (signoff sim, schematic ladder and ring with the extracted core). A static rail is calibrated out with the part's rate. A rail that drifts by 10 mV moves the rate by about 1.1%, and the n = 4 dose by about 4.4%, as if the goods were about 0.6 K warmer.

.. image:: rate_supply.png

Supply current
--------------

The idd testbench adds the analog chain's average current on transistors, with the logic's first gate as its load, to the logic's charge over one 40 ms interval at n = 4. The logic's charges come from a transient of each of its 41 standard-cell types on transistors at the row's corner and the toggles of the routed netlist, with its clock tree and fillers, in Icarus. Terms from the idd runs of 2026-12-22 (signoff sim, schematic ladder and ring with the extracted core, routed logic):

.. list-table::
   :header-rows: 1

   * - Term
     - tt, 27 °C
     - tt, 85 °C
     - ff, 85 °C
   * - analog chain (µA)
     - 0.237
     - 0.286
     - 0.388
   * - logic leakage (µA)
     - 0.372
     - 2.871
     - 19.416
   * - logic charge per idle clk_sys cycle (fC)
     - 9429
     - 9665
     - 12101
   * - logic charge per CCO period (fC)
     - 690
     - 694
     - 856
   * - logic charge per burst cycle (fC)
     - 11363
     - 12239
     - 13273
   * - total (µA)
     - 0.939
     - 3.535
     - 20.325

The hot leakage of the routed logic's 2910 cells misses the 10 µA stretch row at ff, 85 °C. The flip-flops draw 6.80 µA of it, the clock tree's buffers 1.58 µA and the buffers for Liberty's fanout limit 1.48 µA.

Logic implementation
--------------------

The logic goes through the kit's stock OpenROAD flow (``make routed``) at the slow and fast corners with a 5% derate, at 40% utilisation, with a clock tree of sg13g2_buf_2 and sg13g2_buf_4 and sg13g2_fill cells only, because decap cells leak. The routed block holds 2910 cells and 5080 fillers. clk_sys is constrained at 32.768 kHz and clk_cco at 400 kHz, twice the fastest rate, and the Gray counter's crossing into clk_sys is bounded by one clk_cco period. The route's violations and the slack at both corners are rows flow_route, flow_setup and flow_hold in the table of figures.

Rate and activation energy
--------------------------

.. image:: rate_arrhenius.png

The plot shows the trimmed rate at -40, 0, 27 and 85 °C at each process corner with its Arrhenius fit, from the Arrhenius testbench of the last whole sign-off run (schematic ladder and ring with the extracted core).

Mismatch
--------

Shares of the untrimmed rate's sigma at ss, 1.08 V, 27 °C, fine code 6, with the extracted core (mismatch testbench of 2026-12-22):

===========================================  =============
Group                                        Share of σ/μ
===========================================  =============
Ladder current (IREF diodes, sinks, head)    1.30%
Tail (MTS, MPT, MPO, MT1, MT2)               1.61%
Sensor pair (MS1, MS2)                       2.18%
Divider loop (M1 to M4, M2C, M3C)            2.68%
Output mirror (MP1, MP2)                     1.31%
Ring input mirror and starving devices       1.89%
Total, in quadrature                         4.63%
===========================================  =============

The Monte Carlo of 30 fixed-seed samples at the same corner gives the row rate_sigma in the table of figures below. The derivation is in the design notes on mismatch.

Count noise
-----------

ngspice has no periodic noise analysis, so the count noise of one interval is an estimate. The noise testbench (``make noise``) holds the ring with EN low, runs ``.noise`` of the core's output current into the ring's input diode from 0.1 Hz to 1 MHz, and averages the density over one interval with the weight sinc²(πfT), T = 40 ms. At tt, 27 °C and fine code 6, I_OUT is 0.486 nA with 1.43e-13 A/√Hz at 1 Hz, and the relative spread of one interval's mean current is 723 ppm, about 0.78 counts of 1080 (noise run of 2026-12-22, signoff sim, schematic ladder and ring with the extracted core). The estimate leaves out the ring's own jitter, the ±1 count of quantisation and flicker noise below 0.1 Hz, and rhigh contributes its thermal noise, which a check deck showed in ``.noise``.

Model
-----

The real-number SystemVerilog model (``model/liarra_model.sv``) follows the chain's equations:

- ladder: ΔV = ΔV0 · (1 - u·(3 - COARSE)) · s^FINE · (1 + TC1·ΔT + TC2·ΔT²),
- sensor: I_D1/I_D2 = exp(ΔV/(η U_T)), with η a parabola in temperature,
- divider: I_OUT = G·I_TAIL·I_D2/I_D1, with G a parabola in temperature and a linear supply term,
- CCO: f = I/(C·(VDD - V_off)), with ln f a parabola in ln I and a small temperature term.

The ring's phase is kept across changes of temperature, supply and setting. The model testbench fits these parameters at each corner from block runs of the ladder, the extracted core and the ring, each alone, writes them as an include for the model, trims the model with the chain's procedure, runs a stepped temperature history at n = 4 through the real logic in Icarus, and compares the model's rate at 27 °C with the transistor chain at the same code. ``make dose N=4`` runs the history (``benches/model_history.txt``, lines of ``intervals temp_c`` and a final ``end``) and prints the dose and its effective energy.

The model's rate energy is about 3% below the chain's at the same code at tt, so the model trims one to two codes higher than the chain (code 8 against 6 at tt in the model run of 2026-12-22). The frequency comparison uses the model's code.

.. image:: dose_history.png

Figures
-------

Each row of the specification at each corner, from the last whole sign-off run. Source says whether the figure comes from the model, the schematic or the extracted layout. The rows on the schematic simulate the schematic ladder and ring with the extracted core, which signoff labels as the schematic because not every block is drawn.

.. results: begin

Figures of the signoff run of 2026-12-22 22:44 UTC on commit 85a9083 (signoff 1.6c, verdict PASS), written by doc/results.tcl.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Where
     - Source
   * - ea
     - at least 0.154, at most 0.196
     - 0.17431
     - eV
     - ff
     - schematic
   * - ea
     - at least 0.154, at most 0.196
     - 0.17474
     - eV
     - ss
     - schematic
   * - ea
     - at least 0.154, at most 0.196
     - 0.17248
     - eV
     - tt
     - schematic
   * - ea_departure
     - at most 8
     - 1.455
     - %
     - ff
     - schematic
   * - ea_departure
     - at most 8
     - 2.499
     - %
     - ss
     - schematic
   * - ea_departure
     - at most 8
     - 1.97
     - %
     - tt
     - schematic
   * - rate_sigma
     - at most 0.12
     - 0.049443
     - 
     - ss temp=27, sigma/mean of 30 samples
     - schematic
   * - rate_sigma_stretch
     - at most 0.06
     - 0.049443
     - 
     - ss temp=27, sigma/mean of 30 samples
     - schematic
   * - rate_oscillating
     - at least 1
     - 30 samples, 1 to 1
     - 
     - ss temp=27
     - schematic
   * - startup
     - at most 2
     - 1.3581
     - periods
     - ss
     - schematic
   * - idd
     - at most 6
     - 0.939
     - uA
     - tt
     - schematic
   * - idd_hot
     - at most 10
     - 20.325
     - uA
     - ff temp=85
     - schematic
   * - idd_hot
     - at most 10
     - 3.5346
     - uA
     - tt temp=85
     - schematic
   * - function
     - at most 0
     - 0
     - counts
     - ff
     - schematic
   * - function
     - at most 0
     - 0
     - counts
     - ss
     - schematic
   * - function
     - at most 0
     - 0
     - counts
     - tt
     - schematic
   * - function_count
     - at most 1
     - 0
     - counts
     - ff
     - schematic
   * - function_count
     - at most 1
     - 0
     - counts
     - ss
     - schematic
   * - function_count
     - at most 1
     - 0
     - counts
     - tt
     - schematic
   * - interval_counts
     - at least 100
     - 178
     - counts
     - ff temp=-40
     - schematic
   * - interval_counts
     - at least 100
     - 210
     - counts
     - ss temp=-40
     - schematic
   * - interval_counts
     - at least 100
     - 192
     - counts
     - tt temp=-40
     - schematic
   * - function_modes
     - at most 0
     - 0
     - counts
     - tt
     - schematic
   * - function_modes_count
     - at most 1
     - 0
     - counts
     - tt
     - schematic
   * - dose_ea
     - at least 0.595, at most 0.805
     - 0.68874
     - eV
     - ff temp=27
     - model
   * - dose_ea
     - at least 0.595, at most 0.805
     - 0.69802
     - eV
     - ss temp=27
     - model
   * - dose_ea
     - at least 0.595, at most 0.805
     - 0.71106
     - eV
     - tt temp=27
     - model
   * - model_agreement
     - at most 5
     - 1.612
     - %
     - ff temp=27
     - model and schematic
   * - model_agreement
     - at most 5
     - 0.334
     - %
     - ss temp=27
     - model and schematic
   * - model_agreement
     - at most 5
     - 2.09
     - %
     - tt temp=27
     - model and schematic
   * - logic_bench
     - at most 0
     - 0
     - failures
     - tt
     - RTL with the model
   * - logic_reset
     - at most 0
     - 0
     - outputs
     - tt
     - RTL
   * - flow_route
     - at most 0
     - 0
     - violations
     - tt
     - routed logic
   * - flow_setup
     - at least 0
     - 17.958
     - ns
     - tt
     - routed logic
   * - flow_hold
     - at least 0
     - 0.118
     - ns
     - tt
     - routed logic

.. results: end

Layout
------

.. image:: liarra_core_layout.png

The drawn core, with the sensor pair, its cascodes and the divider loop in common centroid, and a dummy gate at each end of every run. The core's own configuration holds I_OUT's energy on the extracted layout (row core_ea).

.. image:: liarra_logic_routed.png

The logic after the stock OpenROAD flow, filled with sg13g2_fill cells only.
