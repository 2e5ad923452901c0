# Liarra

Liarra is a thermal-dose macro for IHP SG13G2. It accumulates the consumed life of temperature-sensitive goods at an apparent activation energy of up to 0.7 eV, from a 1.08 V to 1.32 V rail over -40 °C to 85 °C.

Two matched subthreshold pMOS devices whose gates differ by ΔV carry currents in the ratio exp(ΔV/ηU_T), and matched hv pMOS cascodes hold each of their drains about 0.15 V below VDD. ΔV is a reference current times an rhigh resistance, so the ratio follows an Arrhenius law near 0.175 eV, a 21-fold span over temperature. A translinear divider gives I_OUT = I_REF·I_D2/I_D1, and a current-starved ring oscillator (CCO) turns I_OUT into pulses. The logic counts the pulses of each interval, raises the count to n = 1, 2 or 4, and adds it to a 76-bit accumulator, so the dose carries n times the analog energy.

```
           IREF    COARSE[1:0] FINE[3:0]                      EN
             |          |         |                            |
        +----v----------v---------v---+ VG1,VG2,VCAS +------+  |  +-----+ CLKOUT  +-------------+
        | liarra_ladder               |------------->|sensor|  +->| CCO |-------->| liarra_logic|--> acc[75:0]
        | IREF mirrors, pMOS head,    |   ITAIL      |  +   | IOUT|     | clk_cco |  Gray count, |--> count[15:0]
        | rhigh taps, tap multiplexer |------------->|divider|---->|     |         |  power, acc  |--> saturated
        +-----------------------------+              +------+     +-----+         +-------------+--> overrun
                                                   liarra_core                      clk_sys, tick, rst_n, nsel
```

## Results

<!-- results: begin -->
Figures of the signoff run of 2026-12-23 16:26 UTC on commit cf99d93 (signoff 1.6c, verdict OPEN), written by doc/results.tcl.

| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| ea | at least 0.154, at most 0.196 | 0.17724 | eV | ss | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| ea_departure | at most 8 | 1.441 | % | ff | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| rate_sigma | at most 0.12 | 0.050103 |  | ss temp=27, sigma/mean of 30 samples | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| rate_sigma_stretch | at most 0.06 | 0.050103 |  | ss temp=27, sigma/mean of 30 samples | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic (stretch) |
| rate_oscillating | at least 1 | 1 |  | ss temp=27 sample 1 | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| startup | at most 2 | 1.3575 | periods | ss | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| idd | at most 6 | 1.1724 | uA | tt | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| idd_hot | at most 10 | 19.484 | uA | ff temp=85 | schematic liarra_ladder, liarra_cco with extracted liarra_core | missed on the schematic (stretch) |
| function | at most 0 | 0 | counts | tt | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| function_count | at most 1 | 0 | counts | tt | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| interval_counts | at least 100 | 130 | counts | ff temp=-40 | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| function_modes | at most 0 | 0 | counts | tt | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| function_modes_count | at most 1 | 0 | counts | tt | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| dose_ea | at least 0.595, at most 0.805 | 0.70593 | eV | ss temp=27 | model (schematic liarra_ladder, liarra_cco with extracted liarra_core) | met on the schematic |
| model_agreement | at most 5 | 2.127 | % | ff temp=27 | model against the chain (schematic liarra_ladder, liarra_cco with extracted liarra_core) | met on the schematic |
| logic_bench | at most 0 | 0 | failures | tt | RTL with the model in Icarus | met |
| logic_reset | at most 0 | 0 | outputs | tt | RTL in Icarus | met |
| flow_route | at most 0 | 0 | violations | tt | routed logic, stock OpenROAD flow | met |
| flow_setup | at least 0 | 17.958 | ns | tt | routed logic, stock OpenROAD flow | met |
| flow_hold | at least 0 | 0.118 | ns | tt | routed logic, stock OpenROAD flow | met |
| coarse2_scaling | at most 4 | 1.316 | % | ss | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| coarse1_scaling | at most 4 | 3.544 | % | ss | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| coarse0_scaling | at most 4 | 6.68 | % | ss | schematic liarra_ladder, liarra_cco with extracted liarra_core | missed on the schematic |
| rate_sigma_estimate | at most 12 | 4.867 | % | ss temp=27 | estimate from each device's sensitivity (schematic liarra_ladder, liarra_cco with extracted liarra_core) | met on the schematic |
| divider_m1_c3 | at least 0 | 7.4048 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_m4_c3 | at least 0 | 4.9895 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_tail_c3 | at least 0 | 6.4712 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_vx_c3 | at least 0 | 1.9967 | U_T | tt | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_od_c3 | at least 0 | 3.9748 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_m1_c2 | at least 0 | 6.8921 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_m4_c2 | at least 0 | 4.987 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_tail_c2 | at least 0 | 6.4712 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_vx_c2 | at least 0 | 1.4905 | U_T | tt | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_od_c2 | at least 0 | 4.5541 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_m1_c1 | at least 0 | 6.3818 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_m4_c1 | at least 0 | 4.9844 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_tail_c1 | at least 0 | 6.4712 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_vx_c1 | at least 0 | 0.98836 | U_T | tt | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_od_c1 | at least 0 | 5.1235 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_m1_c0 | at least 0 | 5.8746 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_m4_c0 | at least 0 | 4.9819 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_tail_c0 | at least 0 | 6.4712 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_vx_c0 | at least 0 | 0.49234 | U_T | tt | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| divider_od_c0 | at least 0 | 5.6802 | U_T | ff | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| sensor_id1 | at least 0.01 | 12.904 | nA | tt | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| sensor_id2 | at least 0.01 | 0.37055 | nA | tt | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| sensor_vsd1 | at least 0 | 0.75163 | U_T | ss temp=85 | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| sensor_vsd2 | at least 0 | 3.3334 | U_T | ss temp=85 | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| sensor_cascode1 | at least 0 | 11.162 | U_T | ss temp=-40 | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| sensor_cascode2 | at least 0 | 11.839 | U_T | ss temp=-40 | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| sensor_vdg | at most 0.3 | 0.25731 | V | ff temp=85 | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| sensor_leakage | at least 100 | 29.496 |  | tt temp=85 | schematic liarra_ladder, liarra_sensor, liarra_divider | missed on the schematic |
| sensor_ic | at most 0.05 | 0.025558 |  | ss | schematic liarra_ladder, liarra_sensor, liarra_divider | met on the schematic |
| ladder_iref_diode | at least 0 | 13.646 | U_T | ff | schematic liarra_ladder with extracted liarra_core | met on the schematic |
| ladder_tail_source | at least 0 | 2.0638 | U_T | ff | schematic liarra_ladder with extracted liarra_core | met on the schematic |
| ladder_iref_headroom | at least 0.3 | 0.32868 | V | ss | schematic liarra_ladder with extracted liarra_core | met on the schematic |
| cco_edge | at most 100 | 20 | ns | ff | schematic liarra_cco | met on the schematic |
| cco_buffer | at least 0.01 | 14.47 | nA | ss | schematic liarra_cco | met on the schematic |
| whole_settled | at most 1 | 0.003 | % | tt | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| whole_settled_cold | at most 1 | 0.004 | % | tt temp=-40 | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
| modes_settled | at most 1 | 0.003 | % | tt | schematic liarra_ladder, liarra_cco with extracted liarra_core | met on the schematic |
<!-- results: end -->

That run is CI's run in a clean clone of cf99d93 with an empty HOME, which took 54.7 minutes of wall time and about 292 minutes of CPU on 8 cores: about 4 minutes of build and tests, 41.8 minutes of rows and 5.8 minutes of faults, then about 3 minutes for the core's configuration. That is 24.7 minutes over the 30-minute target (pending row ci-time). The run of 96c8e73, on the same circuit and with the same figures, took 30.3 minutes with 21.7 minutes of rows; the cause of the difference was not found. The longest testbenches now run close to 20 minutes each (whole at ff 21.2 minutes), and their time-outs are 45 minutes (design failures, section on testbench time-outs). The core's configuration, `signoff/liarra_core.toml`, ended SIGNOFF PASS with DRC, LVS and core_ea on the extracted layout. The models configuration ended SIGNOFF OPEN, with two rows open in `signoff/pending`: sensor_leakage (29.5 at 85 °C tt against at least 100, after three recorded attempts) and coarse0_scaling (6.68% at ss against at most 4%). Every locked row was met. No chain transient was repeated (repeated_runs = 0 in all 22 command logs that print it).

A row's source names what its testbench measured and the netlists of the cells that it simulated, as `doc/results.tcl` reads them from the configuration and the testbench's output. The chain testbenches simulate the schematic ladder and ring with the extracted core. Each trims the part on its own from one DC temperature sweep of I_OUT a fine code, which picked codes 7, 1 and 14 at tt, ss and ff, and the chain's rate fit judges that code. The model rows come from the real-number model fitted to block runs at each corner. The supply current takes the routed logic's switching power from OpenSTA over one interval's dump with the routed SPEF, and each cell's leakage from a cell deck at the row's corner weighted by its time in each state. At ff, 85 °C the logic's leakage of 18.3 µA misses the stretch row idd_hot.

Four planted faults of the models configuration were caught in the same run: an unreset Gray counter (logic_reset, 93 unknown outputs), the ring's input diode drawn at 1/178 of its area (rate_sigma_estimate, 18.71% against 12%), a fine ladder segment ten times too long (model_agreement, up to 31.7% at ff) and coarse selects swapped in the ladder (dose_ea, down to 0.410 eV at ff). The core's layout fault, a dummy from a signal net to a rail, was caught by LVS. The datasheet (`doc/datasheet.rst`) holds every row at every corner, the modes, supply current, sensor, reference-current and mismatch figures, and the plots.

The product's 40 ms interval (1311 clk_sys cycles) at 27 °C and 85 °C runs outside CI with `make interval`. In the runs of 2026-12-22 on the first release's circuit at tt, 1.2 V and fine code 6, the logic counted 1106 CCO edges at 27.64 kHz at 27 °C in 48 minutes, and 3273 edges at 81.81 kHz at 85 °C in 129 minutes, each with count_error and word_error of 0 and no repeated run (signoff sim, schematic ladder and ring with the extracted core).

## Set-up

The tools are the ones on the chip design machine: ngspice 45, xschem, Verilator, Icarus Verilog 13, Yosys, OpenROAD with the stock OpenROAD flow under `$FLOW_HOME` (platform ihp-sg13g2), Magic, KLayout (with its Python module under `$PYTHON_EXE`), netgen and Tcl, with the IHP SG13G2 kit under `$PDK_ROOT`. `make plots` alone installs a package, matplotlib, into a private environment under `build/`. The project also needs the sign-off command `signoff`, which judges every figure against the locked limits in `signoff/liarra.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off.

```
make typ     # whole circuit at tt, 1.2 V, 27 °C: CCO frequency and accumulator word after one interval
make test    # measurement code tests and logic tests in Icarus
```

The test command that CI runs is `make -j4 check`. It builds every netlist, the logic's simulation views, the routed logic and the drawn core with its extraction from source, runs `make test`, runs `signoff run` whole on `signoff/liarra.toml` and on `signoff/liarra_core.toml`, and prints `signoff/pending`.

## Commands

| Command | What it runs |
|---|---|
| `make typ` | whole circuit at the typical corner after the trim, one interval of about 200 counts at n = 4, with the ring's period at both ends of the counted interval |
| `make rate CORNER=ss VDD=1.08 TEMP=-40 CODE=7` | one rate point of the analog chain |
| `make arrhenius CODE=7` | activation-energy fit over -40, 0, 27 and 85 °C; without CODE the trim picks the code |
| `make coarse CORNER=ss` | rate energy at COARSE 0, 1 and 2 at the code trimmed at COARSE = 3, against 4/7, 5/7 and 6/7 of the COARSE = 3 energy |
| `make chain-trim CORNER=tt` | the first release's trim, a search on the chain's rate decks, against the DC trim, outside CI |
| `make mc CORNER=ss VDD=1.08` | rate spread at 27 °C over 30 fixed-seed mismatch samples |
| `make interval CORNER=tt TEMP=27` | whole circuit over the product's 40 ms interval at one temperature, outside CI (up to two hours at 85 °C) |
| `make idd CORNER=tt TEMP=27` | supply current at the trimmed code: the analog chain on transistors, the routed logic's dynamic power from OpenSTA over one interval's dump, and each cell's leakage by its time in each state |
| `make idd-transistors` | the logic's idle, CCO and burst windows with the whole netlist on transistors, outside CI (about 35 minutes) |
| `make test` | tests of the measurement code and Icarus logic tests; the block margins are rows of `signoff run` |
| `make signoff` | `signoff run` on both configurations, then the pending list |
| `make core` | draws liarra_core, runs the kit's KLayout DRC on it, then `signoff run` on `signoff/liarra_core.toml` |
| `make core-picture` | redraws `doc/liarra_core_layout.png` from the core's GDS |
| `make dose N=4 CORNER=tt` | the model's block runs at one corner, then a stepped temperature history (HISTORY, default `benches/model_history.txt`) through the logic; prints the dose and its effective energy |
| `make logic` | the logic's self-checking testbench around the model and the reset test in Icarus, then the flow's figures |
| `make routed`, `make flow` | the stock OpenROAD flow on the logic (part of the build, about 3 minutes), and its figures |
| `make -j2 settling` | rate settling at ss, -40 °C, 1.08 V after power-up and after a COARSE step, outside CI (about 20 minutes each) |
| `make supply CORNER=tt` | the trimmed rate at 27 °C from 1.08 V to 1.32 V |
| `make noise` | `.noise` of the core's output current and the count noise of one interval, an estimate |
| `make plots` | the datasheet's plots from the last whole run and the runs above (installs matplotlib under build/) |
| `make flow-picture` | redraws `doc/liarra_logic_routed.png` from the flow's GDS |

CORNER is one of tt, ss and ff. CODE is a fine code from 0 to 15. VDD and TEMP must be numbers. N is 1, 2 or 4, and HISTORY names a readable history file. A rate point below 0 °C runs 12 ms instead of 1 ms, because the CCO is slow there.

## Operation

The bench supplies IREF (100 nA from VDD), clk_sys (32.768 kHz) and the interval tick (40 ms). The ladder holds its pMOS head current at every coarse setting and sets ΔV = V_G2 - V_G1 by the fine tap, each code 4% above the one below, with code 6 nominal. The fine code is chosen once for each process corner at 1.2 V and COARSE = 3, as the code whose fitted I_OUT energy over -40, 0, 27 and 85 °C lies nearest 0.175 eV (procedure `::liarra::chain::trim`). The trim sweeps the temperature at each fine code in one DC run of the ladder and the core with the ring's input diode as the load (`benches/trim.sp`), and each chain testbench trims on its own in about 10 s before it judges that code on the ring's rate.

The logic samples its Gray counter through a two-flop synchroniser on every clk_sys edge. Each synchronised tick closes an interval. The count updates on the clk_sys edge E and covers the CCO edges in (E_prev - 2 T_sys, E - 2 T_sys]. It saturates at 65535. The count is shifted right by 3 - COARSE bits, raised to n by a serial shift-and-add multiplier, and added into the saturating 76-bit accumulator, which is updated 1, 17 or 49 cycles after E for n = 1, 2 or 4. A tick during a burst sets overrun and is otherwise ignored.

Each accepted tick takes nsel and COARSE for the interval that it opens, and the closed interval's count is shifted and raised with the values taken at its own opening tick. The logic drives the ladder's COARSE pins from the same register (coarse_out), so the ladder and the shift use one setting for a whole interval. During reset and until the first tick, coarse_out is the COARSE pin itself, so a reset never steps the ladder. The divider's output node takes tens of milliseconds to settle when cold, so the interval opened by the first tick after reset, and one opened at a new COARSE setting, is discarded: its closing tick updates count but adds nothing to the accumulator and sets no flag. After power-up at -40 °C, rst_n must stay asserted for at least 70 ms, as the datasheet (`doc/datasheet.rst`) explains.

A typical trimmed part at 27 °C counts about 970 edges in 40 ms at COARSE = 3, and the shift keeps lower settings below this. That is the 24.21 kHz at 27 °C of the Arrhenius testbench at tt and fine code 7 (`signoff sim` of 2026-12-23 on 93963f2, schematic ladder and ring with the extracted core). A part whose trim leaves its rate 8% high counts about 1050. At n = 4 that fast part fills the accumulator after about 29,000 days (2^76 / 1050^4 intervals of 40 ms), and a part running at twice the typical rate after about 2500 days. A full accumulator holds its maximum. rst_n clears every register and is released through two flops in each clock domain, so the first two CCO edges after its release are not counted.

| Pin | Direction | Function |
|---|---|---|
| IREF | in | reference current, 100 nA sourced from VDD |
| COARSE1, COARSE0 | in | coarse energy setting, 3 is 0.175 eV, 2, 1 and 0 scale ΔV to 6/7, 5/7 and 4/7, taken at each tick |
| FINE3 to FINE0 | in | fine trim, 4% of ΔV a step, code 6 nominal |
| EN | in | CCO enable, high runs the ring |
| CLKOUT | out | CCO output, clk_cco of the logic |
| clk_sys, tick, rst_n | in | logic clock, interval tick, asynchronous reset (active low) |
| nsel[1:0] | in | power n: 1 for n = 1, 2 for n = 2, 3 for n = 4 (0 counts as n = 1) |
| acc[75:0], count[15:0] | out | dose accumulator and the last interval's count |
| saturated, overrun | out | sticky flags: a count reached 65535, a tick came during a burst |

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: liarra_ladder, liarra_sensor, liarra_divider, liarra_cco |
| `spice/` | liarra_core and liarra_analog, hand-written |
| `rtl/` | liarra_logic and the wrapper for ngspice's d_cosim |
| `model/` | real-number model of the analog chain and its Icarus testbenches |
| `logic/` | Yosys script onto sg13g2_stdcell, the Verilator build, the stock flow's configuration, make rules |
| `layout/` | Magic script of liarra_core, its make rules, the layout picture script |
| `benches/` | ngspice testbenches and the Tcl command testbenches |
| `tcl/` | Arrhenius fit, DC trim and trim search, waveform readers, error figures |
| `tests/` | tests of the Tcl code and logic tests |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | datasheet and its plots, design-review table, design failures, crossings, mismatch table, drawn core, results script |
