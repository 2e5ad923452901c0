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

COARSE sets the analog energy and nsel the power, so the dose energy is n times the analog energy. The part is trimmed once, at 1.2 V and COARSE = 3, and the lower settings keep that code. The measured columns give the analog energy of the chain's rate fitted at -40, 0, 27 and 85 °C at each corner's own supply and trimmed code (7, 1 and 14 at tt, ss and ff), from the coarse testbench of the CI run of febb255 (schematic ladder and ring with the extracted core). The rows coarse2_scaling, coarse1_scaling and coarse0_scaling hold each lower setting within 4% of its share of the COARSE = 3 energy. COARSE = 0 at ss reads 6.7% high and stays in the pending list.

.. list-table::
   :header-rows: 1

   * - COARSE
     - Analog energy
     - tt
     - ss
     - ff
     - Dose, n = 1
     - Dose, n = 2
     - Dose, n = 4
   * - 3
     - 0.175 eV
     - 0.1744 eV
     - 0.1772 eV
     - 0.1772 eV
     - 0.175 eV
     - 0.350 eV
     - 0.700 eV
   * - 2
     - 0.150 eV
     - 0.1485 eV
     - 0.1539 eV
     - 0.1515 eV
     - 0.150 eV
     - 0.300 eV
     - 0.600 eV
   * - 1
     - 0.125 eV
     - 0.1234 eV
     - 0.1311 eV
     - 0.1263 eV
     - 0.125 eV
     - 0.250 eV
     - 0.500 eV
   * - 0
     - 0.100 eV
     - 0.0985 eV
     - 0.1081 eV
     - 0.1010 eV
     - 0.100 eV
     - 0.200 eV
     - 0.400 eV

The count is shifted right by 3 - COARSE bits before it is raised, so the accumulator lasts over 1000 days at 27 °C at every setting. A trimmed part at 27 °C counts about 970 edges in 40 ms at COARSE = 3: the Arrhenius testbench at tt and fine code 7 gave 24.21 kHz at 27 °C, 968 edges in 40 ms (``signoff sim signoff/liarra.toml arrhenius --corner tt`` of 2026-12-23 on 93963f2, schematic ladder and ring with the extracted core).

Operation
---------

The logic samples its free-running 18-bit Gray counter through a two-flop synchroniser at every clk_sys edge. Each synchronised tick closes an interval, whose count is the difference of two samples and covers the CCO edges in (E_prev - 2 T_sys, E - 2 T_sys] for the clk_sys edge E at which count updates. The shifted count is raised to n by a serial shift-and-add multiplier and added to the accumulator 1, 17 or 49 clk_sys cycles after E for n = 1, 2 or 4. A tick during that burst sets overrun and is otherwise ignored, so the next accepted tick closes a longer interval.

Each accepted tick takes nsel and COARSE for the interval that it opens. The interval opened by the first tick after reset, and an interval opened by a tick at which COARSE differs from the held setting, is discarded: its closing tick updates count but sets no flag and adds nothing to the accumulator. The divider's output node needs tens of milliseconds to settle when cold, and this keeps the unsettled interval out of the dose. A change of nsel discards nothing.

Settling after power-up and after a COARSE change
-------------------------------------------------

The settling testbenches (``make -j2 settling``) ran the first release's chain at ss, -40 °C, 1.08 V and fine code 0, then the trimmed code of that corner, once from a 10 µs ramp of VDD, IREF and the pins, and once from the settled COARSE = 2 operating point with COARSE stepped to 3 at 1 ms. The time to a rate within 1% of the settled 4.589 kHz was 105.0 ms after power-up and 21.1 ms after the COARSE step (settling_power and settling_coarse of 2026-12-22, signoff sim, schematic ladder and ring with the extracted core). After power-up the ring stalls for about 83 ms while the divider's output node charges from picoamperes.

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

The figures come from the supply runs of 2026-12-22 on the first release's circuit (signoff sim, schematic ladder and ring with the extracted core), which were not repeated for the cascoded sensor. A static rail is calibrated out with the part's rate. A rail that drifts by 10 mV moves the rate by about 1.1%, and the n = 4 dose by about 4.4%, as if the goods were about 0.6 K warmer.

.. image:: rate_supply.png

Reference current sensitivity
-----------------------------

I_REF sets ΔV through the ladder and the divider's tail, so the rate follows it with the coefficient d ln f / d ln I_REF = 1 - ln(I_D1/I_D2), which is largest when cold. The rate testbench was run with its reference source at 95 nA and 105 nA (``--at iref=...``, 1.5 GΩ in parallel) at each corner's own temperature and supply and at its trimmed code, and the coefficient is ln(f_105/f_95)/ln(105/95).

.. list-table::
   :header-rows: 1

   * - Corner
     - Fine code
     - Rate at 95 nA
     - Rate at 105 nA
     - d ln f / d ln I_REF
   * - tt, 27 °C, 1.2 V
     - 7
     - 27.621 kHz
     - 21.010 kHz
     - -2.73
   * - ss, -40 °C, 1.08 V
     - 1
     - 4.791 kHz
     - 3.038 kHz
     - -4.55
   * - ff, 85 °C, 1.32 V
     - 14
     - 75.971 kHz
     - 64.843 kHz
     - -1.58

The figures come from six runs of ``signoff sim signoff/liarra.toml rate --samples 0`` on febb255 (schematic ladder and ring with the extracted core). The IREF input sits at 0.75 V at ss, -40 °C, 1.08 V, which leaves 0.33 V to the source that drives it (row ladder_iref_headroom, at least 0.3 V). With 1.5 GΩ of output resistance a 100 mV supply step moves the reference current by 0.067% and the rate by at most 0.3% at -40 °C.

Sensor at 85 °C
---------------

Matched hv pMOS cascodes (MC1, MC2) hold the sensor drains, so neither thin-oxide drain sees the divider's diode voltage. Their common gate VCAS comes from the ladder, where a replica of one MS1 finger sets a bias of I_D1/4, so each sensor's V_SD follows I_D1 over temperature, code and corner. The bias draws 6.5 nA at 27 °C tt. Figures of the sensor testbench at 85 °C, at the fine code that puts ΔV on the typical sheet (CI run of febb255, schematic ladder with the extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - I_D2 against its node's leakage (target at least 100)
     - 29.5
     - 15.9
     - 63.7
   * - Sensor 2's V_DG (target at most 0.3 V)
     - 0.224 V
     - 0.198 V
     - 0.257 V
   * - Sensor 1's V_SD above 4 U_T
     - 1.05 U_T
     - 0.75 U_T
     - 1.87 U_T
   * - Sensor 2's V_SD above 4 U_T
     - 3.58 U_T
     - 3.33 U_T
     - 4.43 U_T

The first release gave 8.1 and 12.4 times at 85 °C tt and ff. The leakage that remains is the gate-edge junction current of MS2's drain, and the ratio misses its target of 100 (row sensor_leakage, pending after three recorded attempts in the design notes on failures). Sensor 1's inversion coefficient at ss, -40 °C, COARSE = 3 is 0.026, against at most 0.05 (row sensor_ic).

Supply current
--------------

The idd testbench adds three terms at the trimmed code over one 40 ms interval at n = 4. The analog chain's average current comes from a transient on transistors with the logic's first gate as its load. The routed logic, with its clock tree and fillers, runs the interval in Icarus with the CCO at the chain's rate, and OpenSTA's ``report_power`` gives its switching and internal power from that dump, the routed SPEF and the kit's Liberty at the corner's supply, with every pin's activity taken from the dump. The kit's Liberty has no corner at 85 °C, so each cell's leakage comes from a deck of one cell of each type at the row's corner, in every static state, weighted by each instance's time in each state over the interval. Terms from the CI run of febb255 (signoff run, schematic ladder and ring with the extracted core, routed logic):

.. list-table::
   :header-rows: 1

   * - Term
     - tt, 27 °C
     - tt, 85 °C
     - ff, 85 °C
   * - fine code
     - 7
     - 7
     - 14
   * - analog chain (µA)
     - 0.244
     - 0.294
     - 0.379
   * - logic leakage, cell deck by time in state (µA)
     - 0.300
     - 2.775
     - 18.322
   * - logic switching and internal, OpenSTA (µA)
     - 0.628
     - 0.707
     - 0.783
   * - total (µA)
     - 1.172
     - 3.775
     - 19.484

OpenSTA charges the flip-flops' clock pins about 26 fJ an edge, so its switching term is about twice what the first release took from its own cell deck. Liberty's state-dependent leakage at 25 °C gave 0.371 µA in the tt run, where the cell deck gives 0.300 µA at 27 °C. The hot leakage of the routed logic's 2910 cells misses the 10 µA stretch row at ff, 85 °C.

Logic implementation
--------------------

The logic goes through the kit's stock OpenROAD flow (``make routed``) at the slow and fast corners with a 5% derate, at 40% utilisation, with a clock tree of sg13g2_buf_2 and sg13g2_buf_4 and sg13g2_fill cells only, because decap cells leak. The routed block holds 2910 cells and 5080 fillers. clk_sys is constrained at 32.768 kHz and clk_cco at 400 kHz, twice the fastest rate, and the Gray counter's crossing into clk_sys is bounded by one clk_cco period. The route's violations and the slack at both corners are rows flow_route, flow_setup and flow_hold in the table of figures.

Rate and activation energy
--------------------------

.. image:: rate_arrhenius.png

The plot shows the trimmed rate at -40, 0, 27 and 85 °C at each process corner with its Arrhenius fit, from the Arrhenius testbench of the CI run of 85a9083 on the first release's circuit (schematic ladder and ring with the extracted core). It was not redrawn for the cascoded sensor, whose fitted energies are the rows ea and ea_departure in the table of figures.

Mismatch
--------

Shares of the untrimmed rate's sigma at ss, 1.08 V, 27 °C, fine code 6, with the extracted core (mismatch testbench in the CI run of febb255). Each transistor's share is its rate sensitivity times the kit's σ(V_T) weighted by its gm/I_D and its current-factor mismatch, and each rhigh segment's is its sensitivity times the kit's sheet, width and length mismatch for its size.

===========================================  =============
Group                                        Share of σ/μ
===========================================  =============
Ladder current (IREF diodes, sinks, head)    1.29%
Ladder rhigh segments                        1.55%
Tail (MTS, MPT, MPO, MT1, MT2)               1.61%
Sensor pair (MS1, MS2)                       2.10%
Divider loop (M1 to M4, M2C, M3C)            2.67%
Output mirror (MP1, MP2)                     1.31%
Ring input mirror and starving devices       1.93%
Total, in quadrature                         4.87%
===========================================  =============

The total is the row rate_sigma_estimate, whose limit is that of rate_sigma. The Monte Carlo of 30 fixed-seed samples at the same corner gives the row rate_sigma in the table of figures below. The derivation is in the design notes on mismatch.

Count noise
-----------

ngspice has no periodic noise analysis, so the count noise of one interval is an estimate. The noise testbench (``make noise``) holds the ring with EN low, runs ``.noise`` of the core's output current into the ring's input diode from 0.1 Hz to 1 MHz, and averages the density over one interval with the weight sinc²(πfT), T = 40 ms. At tt, 27 °C and fine code 6, I_OUT is 0.486 nA with 1.43e-13 A/√Hz at 1 Hz, and the relative spread of one interval's mean current is 723 ppm, about 0.78 counts of 1080 (noise run of 2026-12-22 on the first release's circuit, signoff sim, schematic ladder and ring with the extracted core). The estimate leaves out the ring's own jitter, the ±1 count of quantisation and flicker noise below 0.1 Hz, and rhigh contributes its thermal noise, which a check deck showed in ``.noise``.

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

Figures of the signoff run of 2026-12-23 16:26 UTC on commit cf99d93 (signoff 1.6c, verdict OPEN), written by doc/results.tcl.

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
     - 0.17715
     - eV
     - ff
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - ea
     - at least 0.154, at most 0.196
     - 0.17724
     - eV
     - ss
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - ea
     - at least 0.154, at most 0.196
     - 0.17444
     - eV
     - tt
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - ea_departure
     - at most 8
     - 1.441
     - %
     - ff
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - ea_departure
     - at most 8
     - 1.266
     - %
     - ss
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - ea_departure
     - at most 8
     - 1.381
     - %
     - tt
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - rate_sigma
     - at most 0.12
     - 0.050103
     - 
     - ss temp=27, sigma/mean of 30 samples
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - rate_sigma_stretch
     - at most 0.06
     - 0.050103
     - 
     - ss temp=27, sigma/mean of 30 samples
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - rate_oscillating
     - at least 1
     - 30 samples, 1 to 1
     - 
     - ss temp=27
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - startup
     - at most 2
     - 1.3575
     - periods
     - ss
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - idd
     - at most 6
     - 1.1724
     - uA
     - tt
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - idd_hot
     - at most 10
     - 19.484
     - uA
     - ff temp=85
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - idd_hot
     - at most 10
     - 3.7754
     - uA
     - tt temp=85
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - function
     - at most 0
     - 0
     - counts
     - ff
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - function
     - at most 0
     - 0
     - counts
     - ss
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - function
     - at most 0
     - 0
     - counts
     - tt
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - function_count
     - at most 1
     - 0
     - counts
     - ff
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - function_count
     - at most 1
     - 0
     - counts
     - ss
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - function_count
     - at most 1
     - 0
     - counts
     - tt
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - interval_counts
     - at least 100
     - 130
     - counts
     - ff temp=-40
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - interval_counts
     - at least 100
     - 153
     - counts
     - ss temp=-40
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - interval_counts
     - at least 100
     - 137
     - counts
     - tt temp=-40
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - function_modes
     - at most 0
     - 0
     - counts
     - tt
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - function_modes_count
     - at most 1
     - 0
     - counts
     - tt
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - dose_ea
     - at least 0.595, at most 0.805
     - 0.69743
     - eV
     - ff temp=27
     - model (schematic liarra_ladder, liarra_cco with extracted liarra_core)
   * - dose_ea
     - at least 0.595, at most 0.805
     - 0.70593
     - eV
     - ss temp=27
     - model (schematic liarra_ladder, liarra_cco with extracted liarra_core)
   * - dose_ea
     - at least 0.595, at most 0.805
     - 0.70214
     - eV
     - tt temp=27
     - model (schematic liarra_ladder, liarra_cco with extracted liarra_core)
   * - model_agreement
     - at most 5
     - 2.127
     - %
     - ff temp=27
     - model against the chain (schematic liarra_ladder, liarra_cco with extracted liarra_core)
   * - model_agreement
     - at most 5
     - 1.02
     - %
     - ss temp=27
     - model against the chain (schematic liarra_ladder, liarra_cco with extracted liarra_core)
   * - model_agreement
     - at most 5
     - 1.029
     - %
     - tt temp=27
     - model against the chain (schematic liarra_ladder, liarra_cco with extracted liarra_core)
   * - logic_bench
     - at most 0
     - 0
     - failures
     - tt
     - RTL with the model in Icarus
   * - logic_reset
     - at most 0
     - 0
     - outputs
     - tt
     - RTL in Icarus
   * - flow_route
     - at most 0
     - 0
     - violations
     - tt
     - routed logic, stock OpenROAD flow
   * - flow_setup
     - at least 0
     - 17.958
     - ns
     - tt
     - routed logic, stock OpenROAD flow
   * - flow_hold
     - at least 0
     - 0.118
     - ns
     - tt
     - routed logic, stock OpenROAD flow
   * - coarse2_scaling
     - at most 4
     - 0.229
     - %
     - ff
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - coarse2_scaling
     - at most 4
     - 1.316
     - %
     - ss
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - coarse2_scaling
     - at most 4
     - 0.678
     - %
     - tt
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - coarse1_scaling
     - at most 4
     - 0.177
     - %
     - ff
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - coarse1_scaling
     - at most 4
     - 3.544
     - %
     - ss
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - coarse1_scaling
     - at most 4
     - 0.986
     - %
     - tt
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - coarse0_scaling
     - at most 4
     - 0.236
     - %
     - ff
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - coarse0_scaling
     - at most 4
     - 6.68
     - %
     - ss
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - coarse0_scaling
     - at most 4
     - 1.171
     - %
     - tt
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - rate_sigma_estimate
     - at most 12
     - 4.867
     - %
     - ss temp=27
     - estimate from each device's sensitivity (schematic liarra_ladder, liarra_cco with extracted liarra_core)
   * - divider_m1_c3
     - at least 0
     - 7.4048
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m1_c3
     - at least 0
     - 27.227
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m1_c3
     - at least 0
     - 12.814
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m4_c3
     - at least 0
     - 4.9895
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m4_c3
     - at least 0
     - 20.902
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m4_c3
     - at least 0
     - 9.0825
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_tail_c3
     - at least 0
     - 6.4712
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_tail_c3
     - at least 0
     - 24.925
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_tail_c3
     - at least 0
     - 13.493
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_vx_c3
     - at least 0
     - 3.3407
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_vx_c3
     - at least 0
     - 4.0495
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_vx_c3
     - at least 0
     - 1.9967
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_od_c3
     - at least 0
     - 3.9748
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_od_c3
     - at least 0
     - 21.543
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_od_c3
     - at least 0
     - 10.813
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m1_c2
     - at least 0
     - 6.8921
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m1_c2
     - at least 0
     - 26.163
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m1_c2
     - at least 0
     - 12.13
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m4_c2
     - at least 0
     - 4.987
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m4_c2
     - at least 0
     - 20.9
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m4_c2
     - at least 0
     - 9.0811
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_tail_c2
     - at least 0
     - 6.4712
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_tail_c2
     - at least 0
     - 24.925
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_tail_c2
     - at least 0
     - 13.493
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_vx_c2
     - at least 0
     - 2.9714
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_vx_c2
     - at least 0
     - 3.2374
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_vx_c2
     - at least 0
     - 1.4905
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_od_c2
     - at least 0
     - 4.5541
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_od_c2
     - at least 0
     - 22.779
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_od_c2
     - at least 0
     - 11.595
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m1_c1
     - at least 0
     - 6.3818
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m1_c1
     - at least 0
     - 25.108
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m1_c1
     - at least 0
     - 11.445
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m4_c1
     - at least 0
     - 4.9844
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m4_c1
     - at least 0
     - 20.898
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m4_c1
     - at least 0
     - 9.0797
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_tail_c1
     - at least 0
     - 6.4712
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_tail_c1
     - at least 0
     - 24.925
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_tail_c1
     - at least 0
     - 13.493
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_vx_c1
     - at least 0
     - 2.6077
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_vx_c1
     - at least 0
     - 2.4347
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_vx_c1
     - at least 0
     - 0.98836
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_od_c1
     - at least 0
     - 5.1235
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_od_c1
     - at least 0
     - 23.998
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_od_c1
     - at least 0
     - 12.369
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m1_c0
     - at least 0
     - 5.8746
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m1_c0
     - at least 0
     - 24.057
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m1_c0
     - at least 0
     - 10.761
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m4_c0
     - at least 0
     - 4.9819
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m4_c0
     - at least 0
     - 20.896
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_m4_c0
     - at least 0
     - 9.0779
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_tail_c0
     - at least 0
     - 6.4712
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_tail_c0
     - at least 0
     - 24.925
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_tail_c0
     - at least 0
     - 13.493
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_vx_c0
     - at least 0
     - 2.2516
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_vx_c0
     - at least 0
     - 1.6394
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_vx_c0
     - at least 0
     - 0.49234
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_od_c0
     - at least 0
     - 5.6802
     - U_T
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_od_c0
     - at least 0
     - 25.203
     - U_T
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - divider_od_c0
     - at least 0
     - 13.131
     - U_T
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_id1
     - at least 0.01
     - 48.302
     - nA
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_id1
     - at least 0.01
     - 100.1
     - nA
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_id1
     - at least 0.01
     - 12.904
     - nA
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_id2
     - at least 0.01
     - 3.8297
     - nA
     - ff
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_id2
     - at least 0.01
     - 0.38533
     - nA
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_id2
     - at least 0.01
     - 0.37055
     - nA
     - tt
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd1
     - at least 0
     - 2.9469
     - U_T
     - ff temp=-40
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd1
     - at least 0
     - 1.2428
     - U_T
     - ff temp=27
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd1
     - at least 0
     - 1.8728
     - U_T
     - ff temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd1
     - at least 0
     - 3.3663
     - U_T
     - ss temp=-40
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd1
     - at least 0
     - 0.99765
     - U_T
     - ss temp=27
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd1
     - at least 0
     - 0.75163
     - U_T
     - ss temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd1
     - at least 0
     - 3.0356
     - U_T
     - tt temp=-40
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd1
     - at least 0
     - 1.0195
     - U_T
     - tt temp=27
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd1
     - at least 0
     - 1.0491
     - U_T
     - tt temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd2
     - at least 0
     - 8.3228
     - U_T
     - ff temp=-40
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd2
     - at least 0
     - 4.7511
     - U_T
     - ff temp=27
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd2
     - at least 0
     - 4.4321
     - U_T
     - ff temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd2
     - at least 0
     - 9.0136
     - U_T
     - ss temp=-40
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd2
     - at least 0
     - 4.6705
     - U_T
     - ss temp=27
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd2
     - at least 0
     - 3.3334
     - U_T
     - ss temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd2
     - at least 0
     - 8.499
     - U_T
     - tt temp=-40
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd2
     - at least 0
     - 4.5797
     - U_T
     - tt temp=27
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vsd2
     - at least 0
     - 3.5795
     - U_T
     - tt temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode1
     - at least 0
     - 28.578
     - U_T
     - ff temp=-40
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode1
     - at least 0
     - 26.385
     - U_T
     - ff temp=27
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode1
     - at least 0
     - 21.492
     - U_T
     - ff temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode1
     - at least 0
     - 11.162
     - U_T
     - ss temp=-40
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode1
     - at least 0
     - 14.107
     - U_T
     - ss temp=27
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode1
     - at least 0
     - 14.406
     - U_T
     - ss temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode1
     - at least 0
     - 20.014
     - U_T
     - tt temp=-40
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode1
     - at least 0
     - 20.561
     - U_T
     - tt temp=27
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode1
     - at least 0
     - 18.452
     - U_T
     - tt temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode2
     - at least 0
     - 29.127
     - U_T
     - ff temp=-40
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode2
     - at least 0
     - 26.514
     - U_T
     - ff temp=27
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode2
     - at least 0
     - 21.348
     - U_T
     - ff temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode2
     - at least 0
     - 11.839
     - U_T
     - ss temp=-40
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode2
     - at least 0
     - 14.334
     - U_T
     - ss temp=27
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode2
     - at least 0
     - 14.332
     - U_T
     - ss temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode2
     - at least 0
     - 20.615
     - U_T
     - tt temp=-40
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode2
     - at least 0
     - 20.733
     - U_T
     - tt temp=27
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_cascode2
     - at least 0
     - 18.335
     - U_T
     - tt temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vdg
     - at most 0.3
     - 0.25731
     - V
     - ff temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vdg
     - at most 0.3
     - 0.19832
     - V
     - ss temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_vdg
     - at most 0.3
     - 0.22418
     - V
     - tt temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_leakage
     - at least 100
     - 63.711
     - 
     - ff temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_leakage
     - at least 100
     - 29.496
     - 
     - tt temp=85
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - sensor_ic
     - at most 0.05
     - 0.025558
     - 
     - ss
     - schematic liarra_ladder, liarra_sensor, liarra_divider
   * - ladder_iref_diode
     - at least 0
     - 13.646
     - U_T
     - ff
     - schematic liarra_ladder with extracted liarra_core
   * - ladder_iref_diode
     - at least 0
     - 33.395
     - U_T
     - ss
     - schematic liarra_ladder with extracted liarra_core
   * - ladder_iref_diode
     - at least 0
     - 21.06
     - U_T
     - tt
     - schematic liarra_ladder with extracted liarra_core
   * - ladder_tail_source
     - at least 0
     - 2.0638
     - U_T
     - ff
     - schematic liarra_ladder with extracted liarra_core
   * - ladder_tail_source
     - at least 0
     - 15.162
     - U_T
     - ss
     - schematic liarra_ladder with extracted liarra_core
   * - ladder_tail_source
     - at least 0
     - 7.1665
     - U_T
     - tt
     - schematic liarra_ladder with extracted liarra_core
   * - ladder_iref_headroom
     - at least 0.3
     - 0.32868
     - V
     - ss
     - schematic liarra_ladder with extracted liarra_core
   * - cco_edge
     - at most 100
     - 20
     - ns
     - ff
     - schematic liarra_cco
   * - cco_edge
     - at most 100
     - 16.8
     - ns
     - ss
     - schematic liarra_cco
   * - cco_edge
     - at most 100
     - 13.4
     - ns
     - tt
     - schematic liarra_cco
   * - cco_buffer
     - at least 0.01
     - 23.597
     - nA
     - ff
     - schematic liarra_cco
   * - cco_buffer
     - at least 0.01
     - 14.47
     - nA
     - ss
     - schematic liarra_cco
   * - cco_buffer
     - at least 0.01
     - 17.182
     - nA
     - tt
     - schematic liarra_cco
   * - whole_settled
     - at most 1
     - 0.002
     - %
     - ff
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - whole_settled
     - at most 1
     - 0.003
     - %
     - ss
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - whole_settled
     - at most 1
     - 0.003
     - %
     - tt
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - whole_settled_cold
     - at most 1
     - 0.004
     - %
     - ff temp=-40
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - whole_settled_cold
     - at most 1
     - 0.003
     - %
     - ss temp=-40
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - whole_settled_cold
     - at most 1
     - 0.004
     - %
     - tt temp=-40
     - schematic liarra_ladder, liarra_cco with extracted liarra_core
   * - modes_settled
     - at most 1
     - 0.003
     - %
     - tt
     - schematic liarra_ladder, liarra_cco with extracted liarra_core

.. results: end

Layout
------

.. image:: liarra_core_layout.png

The drawn core, with the sensor pair, its cascodes and the divider loop in common centroid, and a dummy gate at each end of every run. The core's own configuration holds I_OUT's energy on the extracted layout (row core_ea).

.. image:: liarra_logic_routed.png

The logic after the stock OpenROAD flow, filled with sg13g2_fill cells only.
