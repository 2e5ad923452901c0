* liarra standard-cell charges, one cell of each type the logic uses
.include idd_cells_setup.spice

.param load = 5f
.param edge = 200p
.param slot = 20u
.param step = {5 * slot}
.param steps = 264

* The slot is 20 us rather than tens of ns. Internal nodes of series
* stacks creep toward the rail for microseconds after an edge, still a few
* nA at 10 ns, and that tail belongs to the edge, not to the leakage read
* over the quiet half.

* shared drive
* Source k switches only at the start of slot k of a step, every 4, 6, 7, 5
* and 11 steps for s0 to s4. No half period is a multiple of another, so
* that no input's level is locked to another's edges: with half periods of
* 1 and 2 steps, the first input is low at every edge of the second.
* The edges are listed rather than made by pulse sources: when rounding
* puts the first corner of a pulse period a hair early, ngspice 45 reads it
* as the end of the period before, sets no break point at the end of the
* rise and steps over the whole edge.
vs0 s0 0 pwl(0 0
+ {3 * step} 0 {3 * step + edge} {vdd} {7 * step} {vdd} {7 * step + edge} 0
+ {11 * step} 0 {11 * step + edge} {vdd} {15 * step} {vdd} {15 * step + edge} 0
+ {19 * step} 0 {19 * step + edge} {vdd} {23 * step} {vdd} {23 * step + edge} 0
+ {27 * step} 0 {27 * step + edge} {vdd} {31 * step} {vdd} {31 * step + edge} 0
+ {35 * step} 0 {35 * step + edge} {vdd} {39 * step} {vdd} {39 * step + edge} 0
+ {43 * step} 0 {43 * step + edge} {vdd} {47 * step} {vdd} {47 * step + edge} 0
+ {51 * step} 0 {51 * step + edge} {vdd} {55 * step} {vdd} {55 * step + edge} 0
+ {59 * step} 0 {59 * step + edge} {vdd} {63 * step} {vdd} {63 * step + edge} 0
+ {67 * step} 0 {67 * step + edge} {vdd} {71 * step} {vdd} {71 * step + edge} 0
+ {75 * step} 0 {75 * step + edge} {vdd} {79 * step} {vdd} {79 * step + edge} 0
+ {83 * step} 0 {83 * step + edge} {vdd} {87 * step} {vdd} {87 * step + edge} 0
+ {91 * step} 0 {91 * step + edge} {vdd} {95 * step} {vdd} {95 * step + edge} 0
+ {99 * step} 0 {99 * step + edge} {vdd} {103 * step} {vdd} {103 * step + edge} 0
+ {107 * step} 0 {107 * step + edge} {vdd} {111 * step} {vdd} {111 * step + edge} 0
+ {115 * step} 0 {115 * step + edge} {vdd} {119 * step} {vdd} {119 * step + edge} 0
+ {123 * step} 0 {123 * step + edge} {vdd} {127 * step} {vdd} {127 * step + edge} 0
+ {131 * step} 0 {131 * step + edge} {vdd} {135 * step} {vdd} {135 * step + edge} 0
+ {139 * step} 0 {139 * step + edge} {vdd} {143 * step} {vdd} {143 * step + edge} 0
+ {147 * step} 0 {147 * step + edge} {vdd} {151 * step} {vdd} {151 * step + edge} 0
+ {155 * step} 0 {155 * step + edge} {vdd} {159 * step} {vdd} {159 * step + edge} 0
+ {163 * step} 0 {163 * step + edge} {vdd} {167 * step} {vdd} {167 * step + edge} 0
+ {171 * step} 0 {171 * step + edge} {vdd} {175 * step} {vdd} {175 * step + edge} 0
+ {179 * step} 0 {179 * step + edge} {vdd} {183 * step} {vdd} {183 * step + edge} 0
+ {187 * step} 0 {187 * step + edge} {vdd} {191 * step} {vdd} {191 * step + edge} 0
+ {195 * step} 0 {195 * step + edge} {vdd} {199 * step} {vdd} {199 * step + edge} 0
+ {203 * step} 0 {203 * step + edge} {vdd} {207 * step} {vdd} {207 * step + edge} 0
+ {211 * step} 0 {211 * step + edge} {vdd} {215 * step} {vdd} {215 * step + edge} 0
+ {219 * step} 0 {219 * step + edge} {vdd} {223 * step} {vdd} {223 * step + edge} 0
+ {227 * step} 0 {227 * step + edge} {vdd} {231 * step} {vdd} {231 * step + edge} 0
+ {235 * step} 0 {235 * step + edge} {vdd} {239 * step} {vdd} {239 * step + edge} 0
+ {243 * step} 0 {243 * step + edge} {vdd} {247 * step} {vdd} {247 * step + edge} 0
+ {251 * step} 0 {251 * step + edge} {vdd} {255 * step} {vdd} {255 * step + edge} 0
+ {259 * step} 0 {259 * step + edge} {vdd} {263 * step} {vdd} {263 * step + edge} 0
+ )

vs1 s1 0 pwl(0 0
+ {1 * step + slot} 0 {1 * step + slot + edge} {vdd} {7 * step + slot} {vdd} {7 * step + slot + edge} 0
+ {13 * step + slot} 0 {13 * step + slot + edge} {vdd} {19 * step + slot} {vdd} {19 * step + slot + edge} 0
+ {25 * step + slot} 0 {25 * step + slot + edge} {vdd} {31 * step + slot} {vdd} {31 * step + slot + edge} 0
+ {37 * step + slot} 0 {37 * step + slot + edge} {vdd} {43 * step + slot} {vdd} {43 * step + slot + edge} 0
+ {49 * step + slot} 0 {49 * step + slot + edge} {vdd} {55 * step + slot} {vdd} {55 * step + slot + edge} 0
+ {61 * step + slot} 0 {61 * step + slot + edge} {vdd} {67 * step + slot} {vdd} {67 * step + slot + edge} 0
+ {73 * step + slot} 0 {73 * step + slot + edge} {vdd} {79 * step + slot} {vdd} {79 * step + slot + edge} 0
+ {85 * step + slot} 0 {85 * step + slot + edge} {vdd} {91 * step + slot} {vdd} {91 * step + slot + edge} 0
+ {97 * step + slot} 0 {97 * step + slot + edge} {vdd} {103 * step + slot} {vdd} {103 * step + slot + edge} 0
+ {109 * step + slot} 0 {109 * step + slot + edge} {vdd} {115 * step + slot} {vdd} {115 * step + slot + edge} 0
+ {121 * step + slot} 0 {121 * step + slot + edge} {vdd} {127 * step + slot} {vdd} {127 * step + slot + edge} 0
+ {133 * step + slot} 0 {133 * step + slot + edge} {vdd} {139 * step + slot} {vdd} {139 * step + slot + edge} 0
+ {145 * step + slot} 0 {145 * step + slot + edge} {vdd} {151 * step + slot} {vdd} {151 * step + slot + edge} 0
+ {157 * step + slot} 0 {157 * step + slot + edge} {vdd} {163 * step + slot} {vdd} {163 * step + slot + edge} 0
+ {169 * step + slot} 0 {169 * step + slot + edge} {vdd} {175 * step + slot} {vdd} {175 * step + slot + edge} 0
+ {181 * step + slot} 0 {181 * step + slot + edge} {vdd} {187 * step + slot} {vdd} {187 * step + slot + edge} 0
+ {193 * step + slot} 0 {193 * step + slot + edge} {vdd} {199 * step + slot} {vdd} {199 * step + slot + edge} 0
+ {205 * step + slot} 0 {205 * step + slot + edge} {vdd} {211 * step + slot} {vdd} {211 * step + slot + edge} 0
+ {217 * step + slot} 0 {217 * step + slot + edge} {vdd} {223 * step + slot} {vdd} {223 * step + slot + edge} 0
+ {229 * step + slot} 0 {229 * step + slot + edge} {vdd} {235 * step + slot} {vdd} {235 * step + slot + edge} 0
+ {241 * step + slot} 0 {241 * step + slot + edge} {vdd} {247 * step + slot} {vdd} {247 * step + slot + edge} 0
+ {253 * step + slot} 0 {253 * step + slot + edge} {vdd} {259 * step + slot} {vdd} {259 * step + slot + edge} 0
+ )

vs2 s2 0 pwl(0 0
+ {2 * step + 2 * slot} 0 {2 * step + 2 * slot + edge} {vdd} {9 * step + 2 * slot} {vdd} {9 * step + 2 * slot + edge} 0
+ {16 * step + 2 * slot} 0 {16 * step + 2 * slot + edge} {vdd} {23 * step + 2 * slot} {vdd} {23 * step + 2 * slot + edge} 0
+ {30 * step + 2 * slot} 0 {30 * step + 2 * slot + edge} {vdd} {37 * step + 2 * slot} {vdd} {37 * step + 2 * slot + edge} 0
+ {44 * step + 2 * slot} 0 {44 * step + 2 * slot + edge} {vdd} {51 * step + 2 * slot} {vdd} {51 * step + 2 * slot + edge} 0
+ {58 * step + 2 * slot} 0 {58 * step + 2 * slot + edge} {vdd} {65 * step + 2 * slot} {vdd} {65 * step + 2 * slot + edge} 0
+ {72 * step + 2 * slot} 0 {72 * step + 2 * slot + edge} {vdd} {79 * step + 2 * slot} {vdd} {79 * step + 2 * slot + edge} 0
+ {86 * step + 2 * slot} 0 {86 * step + 2 * slot + edge} {vdd} {93 * step + 2 * slot} {vdd} {93 * step + 2 * slot + edge} 0
+ {100 * step + 2 * slot} 0 {100 * step + 2 * slot + edge} {vdd} {107 * step + 2 * slot} {vdd} {107 * step + 2 * slot + edge} 0
+ {114 * step + 2 * slot} 0 {114 * step + 2 * slot + edge} {vdd} {121 * step + 2 * slot} {vdd} {121 * step + 2 * slot + edge} 0
+ {128 * step + 2 * slot} 0 {128 * step + 2 * slot + edge} {vdd} {135 * step + 2 * slot} {vdd} {135 * step + 2 * slot + edge} 0
+ {142 * step + 2 * slot} 0 {142 * step + 2 * slot + edge} {vdd} {149 * step + 2 * slot} {vdd} {149 * step + 2 * slot + edge} 0
+ {156 * step + 2 * slot} 0 {156 * step + 2 * slot + edge} {vdd} {163 * step + 2 * slot} {vdd} {163 * step + 2 * slot + edge} 0
+ {170 * step + 2 * slot} 0 {170 * step + 2 * slot + edge} {vdd} {177 * step + 2 * slot} {vdd} {177 * step + 2 * slot + edge} 0
+ {184 * step + 2 * slot} 0 {184 * step + 2 * slot + edge} {vdd} {191 * step + 2 * slot} {vdd} {191 * step + 2 * slot + edge} 0
+ {198 * step + 2 * slot} 0 {198 * step + 2 * slot + edge} {vdd} {205 * step + 2 * slot} {vdd} {205 * step + 2 * slot + edge} 0
+ {212 * step + 2 * slot} 0 {212 * step + 2 * slot + edge} {vdd} {219 * step + 2 * slot} {vdd} {219 * step + 2 * slot + edge} 0
+ {226 * step + 2 * slot} 0 {226 * step + 2 * slot + edge} {vdd} {233 * step + 2 * slot} {vdd} {233 * step + 2 * slot + edge} 0
+ {240 * step + 2 * slot} 0 {240 * step + 2 * slot + edge} {vdd} {247 * step + 2 * slot} {vdd} {247 * step + 2 * slot + edge} 0
+ {254 * step + 2 * slot} 0 {254 * step + 2 * slot + edge} {vdd} {261 * step + 2 * slot} {vdd} {261 * step + 2 * slot + edge} 0
+ )

vs3 s3 0 pwl(0 0
+ {3 * step + 3 * slot} 0 {3 * step + 3 * slot + edge} {vdd} {8 * step + 3 * slot} {vdd} {8 * step + 3 * slot + edge} 0
+ {13 * step + 3 * slot} 0 {13 * step + 3 * slot + edge} {vdd} {18 * step + 3 * slot} {vdd} {18 * step + 3 * slot + edge} 0
+ {23 * step + 3 * slot} 0 {23 * step + 3 * slot + edge} {vdd} {28 * step + 3 * slot} {vdd} {28 * step + 3 * slot + edge} 0
+ {33 * step + 3 * slot} 0 {33 * step + 3 * slot + edge} {vdd} {38 * step + 3 * slot} {vdd} {38 * step + 3 * slot + edge} 0
+ {43 * step + 3 * slot} 0 {43 * step + 3 * slot + edge} {vdd} {48 * step + 3 * slot} {vdd} {48 * step + 3 * slot + edge} 0
+ {53 * step + 3 * slot} 0 {53 * step + 3 * slot + edge} {vdd} {58 * step + 3 * slot} {vdd} {58 * step + 3 * slot + edge} 0
+ {63 * step + 3 * slot} 0 {63 * step + 3 * slot + edge} {vdd} {68 * step + 3 * slot} {vdd} {68 * step + 3 * slot + edge} 0
+ {73 * step + 3 * slot} 0 {73 * step + 3 * slot + edge} {vdd} {78 * step + 3 * slot} {vdd} {78 * step + 3 * slot + edge} 0
+ {83 * step + 3 * slot} 0 {83 * step + 3 * slot + edge} {vdd} {88 * step + 3 * slot} {vdd} {88 * step + 3 * slot + edge} 0
+ {93 * step + 3 * slot} 0 {93 * step + 3 * slot + edge} {vdd} {98 * step + 3 * slot} {vdd} {98 * step + 3 * slot + edge} 0
+ {103 * step + 3 * slot} 0 {103 * step + 3 * slot + edge} {vdd} {108 * step + 3 * slot} {vdd} {108 * step + 3 * slot + edge} 0
+ {113 * step + 3 * slot} 0 {113 * step + 3 * slot + edge} {vdd} {118 * step + 3 * slot} {vdd} {118 * step + 3 * slot + edge} 0
+ {123 * step + 3 * slot} 0 {123 * step + 3 * slot + edge} {vdd} {128 * step + 3 * slot} {vdd} {128 * step + 3 * slot + edge} 0
+ {133 * step + 3 * slot} 0 {133 * step + 3 * slot + edge} {vdd} {138 * step + 3 * slot} {vdd} {138 * step + 3 * slot + edge} 0
+ {143 * step + 3 * slot} 0 {143 * step + 3 * slot + edge} {vdd} {148 * step + 3 * slot} {vdd} {148 * step + 3 * slot + edge} 0
+ {153 * step + 3 * slot} 0 {153 * step + 3 * slot + edge} {vdd} {158 * step + 3 * slot} {vdd} {158 * step + 3 * slot + edge} 0
+ {163 * step + 3 * slot} 0 {163 * step + 3 * slot + edge} {vdd} {168 * step + 3 * slot} {vdd} {168 * step + 3 * slot + edge} 0
+ {173 * step + 3 * slot} 0 {173 * step + 3 * slot + edge} {vdd} {178 * step + 3 * slot} {vdd} {178 * step + 3 * slot + edge} 0
+ {183 * step + 3 * slot} 0 {183 * step + 3 * slot + edge} {vdd} {188 * step + 3 * slot} {vdd} {188 * step + 3 * slot + edge} 0
+ {193 * step + 3 * slot} 0 {193 * step + 3 * slot + edge} {vdd} {198 * step + 3 * slot} {vdd} {198 * step + 3 * slot + edge} 0
+ {203 * step + 3 * slot} 0 {203 * step + 3 * slot + edge} {vdd} {208 * step + 3 * slot} {vdd} {208 * step + 3 * slot + edge} 0
+ {213 * step + 3 * slot} 0 {213 * step + 3 * slot + edge} {vdd} {218 * step + 3 * slot} {vdd} {218 * step + 3 * slot + edge} 0
+ {223 * step + 3 * slot} 0 {223 * step + 3 * slot + edge} {vdd} {228 * step + 3 * slot} {vdd} {228 * step + 3 * slot + edge} 0
+ {233 * step + 3 * slot} 0 {233 * step + 3 * slot + edge} {vdd} {238 * step + 3 * slot} {vdd} {238 * step + 3 * slot + edge} 0
+ {243 * step + 3 * slot} 0 {243 * step + 3 * slot + edge} {vdd} {248 * step + 3 * slot} {vdd} {248 * step + 3 * slot + edge} 0
+ {253 * step + 3 * slot} 0 {253 * step + 3 * slot + edge} {vdd} {258 * step + 3 * slot} {vdd} {258 * step + 3 * slot + edge} 0
+ {263 * step + 3 * slot} 0 {263 * step + 3 * slot + edge} {vdd}
+ )

vs4 s4 0 pwl(0 0
+ {3 * step + 4 * slot} 0 {3 * step + 4 * slot + edge} {vdd} {14 * step + 4 * slot} {vdd} {14 * step + 4 * slot + edge} 0
+ {25 * step + 4 * slot} 0 {25 * step + 4 * slot + edge} {vdd} {36 * step + 4 * slot} {vdd} {36 * step + 4 * slot + edge} 0
+ {47 * step + 4 * slot} 0 {47 * step + 4 * slot + edge} {vdd} {58 * step + 4 * slot} {vdd} {58 * step + 4 * slot + edge} 0
+ {69 * step + 4 * slot} 0 {69 * step + 4 * slot + edge} {vdd} {80 * step + 4 * slot} {vdd} {80 * step + 4 * slot + edge} 0
+ {91 * step + 4 * slot} 0 {91 * step + 4 * slot + edge} {vdd} {102 * step + 4 * slot} {vdd} {102 * step + 4 * slot + edge} 0
+ {113 * step + 4 * slot} 0 {113 * step + 4 * slot + edge} {vdd} {124 * step + 4 * slot} {vdd} {124 * step + 4 * slot + edge} 0
+ {135 * step + 4 * slot} 0 {135 * step + 4 * slot + edge} {vdd} {146 * step + 4 * slot} {vdd} {146 * step + 4 * slot + edge} 0
+ {157 * step + 4 * slot} 0 {157 * step + 4 * slot + edge} {vdd} {168 * step + 4 * slot} {vdd} {168 * step + 4 * slot + edge} 0
+ {179 * step + 4 * slot} 0 {179 * step + 4 * slot + edge} {vdd} {190 * step + 4 * slot} {vdd} {190 * step + 4 * slot + edge} 0
+ {201 * step + 4 * slot} 0 {201 * step + 4 * slot + edge} {vdd} {212 * step + 4 * slot} {vdd} {212 * step + 4 * slot + edge} 0
+ {223 * step + 4 * slot} 0 {223 * step + 4 * slot + edge} {vdd} {234 * step + 4 * slot} {vdd} {234 * step + 4 * slot + edge} 0
+ {245 * step + 4 * slot} 0 {245 * step + 4 * slot + edge} {vdd} {256 * step + 4 * slot} {vdd} {256 * step + 4 * slot + edge} 0
+ )

* one cell of each type: input k in the kit's pin order from sk through a
* sense source, its own supply, the output loaded; fillers have only the supply

* sg13g2_a21o_1
vdd_a21o_1 supply_a21o_1 0 {vdd}
va1_a21o_1 s0 a1_a21o_1 0
va2_a21o_1 s1 a2_a21o_1 0
vb1_a21o_1 s2 b1_a21o_1 0
xa21o_1 x_a21o_1 a1_a21o_1 a2_a21o_1 b1_a21o_1 supply_a21o_1 0 sg13g2_a21o_1
cx_a21o_1 x_a21o_1 0 {load}

* sg13g2_a21oi_1
vdd_a21oi_1 supply_a21oi_1 0 {vdd}
va1_a21oi_1 s0 a1_a21oi_1 0
va2_a21oi_1 s1 a2_a21oi_1 0
vb1_a21oi_1 s2 b1_a21oi_1 0
xa21oi_1 y_a21oi_1 a1_a21oi_1 a2_a21oi_1 b1_a21oi_1 supply_a21oi_1 0 sg13g2_a21oi_1
cy_a21oi_1 y_a21oi_1 0 {load}

* sg13g2_a21oi_2
vdd_a21oi_2 supply_a21oi_2 0 {vdd}
va1_a21oi_2 s0 a1_a21oi_2 0
va2_a21oi_2 s1 a2_a21oi_2 0
vb1_a21oi_2 s2 b1_a21oi_2 0
xa21oi_2 y_a21oi_2 a1_a21oi_2 a2_a21oi_2 b1_a21oi_2 supply_a21oi_2 0 sg13g2_a21oi_2
cy_a21oi_2 y_a21oi_2 0 {load}

* sg13g2_a221oi_1
vdd_a221oi_1 supply_a221oi_1 0 {vdd}
va1_a221oi_1 s0 a1_a221oi_1 0
va2_a221oi_1 s1 a2_a221oi_1 0
vb1_a221oi_1 s2 b1_a221oi_1 0
vb2_a221oi_1 s3 b2_a221oi_1 0
vc1_a221oi_1 s4 c1_a221oi_1 0
xa221oi_1 y_a221oi_1 a1_a221oi_1 a2_a221oi_1 b1_a221oi_1 b2_a221oi_1 c1_a221oi_1 supply_a221oi_1 0 sg13g2_a221oi_1
cy_a221oi_1 y_a221oi_1 0 {load}

* sg13g2_a22oi_1
vdd_a22oi_1 supply_a22oi_1 0 {vdd}
va1_a22oi_1 s0 a1_a22oi_1 0
va2_a22oi_1 s1 a2_a22oi_1 0
vb1_a22oi_1 s2 b1_a22oi_1 0
vb2_a22oi_1 s3 b2_a22oi_1 0
xa22oi_1 y_a22oi_1 a1_a22oi_1 a2_a22oi_1 b1_a22oi_1 b2_a22oi_1 supply_a22oi_1 0 sg13g2_a22oi_1
cy_a22oi_1 y_a22oi_1 0 {load}

* sg13g2_and2_1
vdd_and2_1 supply_and2_1 0 {vdd}
va_and2_1 s0 a_and2_1 0
vb_and2_1 s1 b_and2_1 0
xand2_1 x_and2_1 a_and2_1 b_and2_1 supply_and2_1 0 sg13g2_and2_1
cx_and2_1 x_and2_1 0 {load}

* sg13g2_and3_1
vdd_and3_1 supply_and3_1 0 {vdd}
va_and3_1 s0 a_and3_1 0
vb_and3_1 s1 b_and3_1 0
vc_and3_1 s2 c_and3_1 0
xand3_1 x_and3_1 a_and3_1 b_and3_1 c_and3_1 supply_and3_1 0 sg13g2_and3_1
cx_and3_1 x_and3_1 0 {load}

* sg13g2_and4_1
vdd_and4_1 supply_and4_1 0 {vdd}
va_and4_1 s0 a_and4_1 0
vb_and4_1 s1 b_and4_1 0
vc_and4_1 s2 c_and4_1 0
vd_and4_1 s3 d_and4_1 0
xand4_1 x_and4_1 a_and4_1 b_and4_1 c_and4_1 d_and4_1 supply_and4_1 0 sg13g2_and4_1
cx_and4_1 x_and4_1 0 {load}

* sg13g2_buf_1
vdd_buf_1 supply_buf_1 0 {vdd}
va_buf_1 s0 a_buf_1 0
xbuf_1 x_buf_1 a_buf_1 supply_buf_1 0 sg13g2_buf_1
cx_buf_1 x_buf_1 0 {load}

* sg13g2_buf_2
vdd_buf_2 supply_buf_2 0 {vdd}
va_buf_2 s0 a_buf_2 0
xbuf_2 x_buf_2 a_buf_2 supply_buf_2 0 sg13g2_buf_2
cx_buf_2 x_buf_2 0 {load}

* sg13g2_buf_4
vdd_buf_4 supply_buf_4 0 {vdd}
va_buf_4 s0 a_buf_4 0
xbuf_4 x_buf_4 a_buf_4 supply_buf_4 0 sg13g2_buf_4
cx_buf_4 x_buf_4 0 {load}

* sg13g2_dfrbpq_1
vdd_dfrbpq_1 supply_dfrbpq_1 0 {vdd}
vclk_dfrbpq_1 s0 clk_dfrbpq_1 0
vd_dfrbpq_1 s1 d_dfrbpq_1 0
vreset_b_dfrbpq_1 s2 reset_b_dfrbpq_1 0
xdfrbpq_1 q_dfrbpq_1 clk_dfrbpq_1 d_dfrbpq_1 reset_b_dfrbpq_1 supply_dfrbpq_1 0 sg13g2_dfrbpq_1
cq_dfrbpq_1 q_dfrbpq_1 0 {load}

* sg13g2_fill_1
vdd_fill_1 supply_fill_1 0 {vdd}
xfill_1 supply_fill_1 0 sg13g2_fill_1

* sg13g2_fill_2
vdd_fill_2 supply_fill_2 0 {vdd}
xfill_2 supply_fill_2 0 sg13g2_fill_2

* sg13g2_fill_4
vdd_fill_4 supply_fill_4 0 {vdd}
xfill_4 supply_fill_4 0 sg13g2_fill_4

* sg13g2_fill_8
vdd_fill_8 supply_fill_8 0 {vdd}
xfill_8 supply_fill_8 0 sg13g2_fill_8

* sg13g2_inv_1
vdd_inv_1 supply_inv_1 0 {vdd}
va_inv_1 s0 a_inv_1 0
xinv_1 y_inv_1 a_inv_1 supply_inv_1 0 sg13g2_inv_1
cy_inv_1 y_inv_1 0 {load}

* sg13g2_inv_2
vdd_inv_2 supply_inv_2 0 {vdd}
va_inv_2 s0 a_inv_2 0
xinv_2 y_inv_2 a_inv_2 supply_inv_2 0 sg13g2_inv_2
cy_inv_2 y_inv_2 0 {load}

* sg13g2_inv_4
vdd_inv_4 supply_inv_4 0 {vdd}
va_inv_4 s0 a_inv_4 0
xinv_4 y_inv_4 a_inv_4 supply_inv_4 0 sg13g2_inv_4
cy_inv_4 y_inv_4 0 {load}

* sg13g2_inv_8
vdd_inv_8 supply_inv_8 0 {vdd}
va_inv_8 s0 a_inv_8 0
xinv_8 y_inv_8 a_inv_8 supply_inv_8 0 sg13g2_inv_8
cy_inv_8 y_inv_8 0 {load}

* sg13g2_mux2_1
vdd_mux2_1 supply_mux2_1 0 {vdd}
va0_mux2_1 s0 a0_mux2_1 0
va1_mux2_1 s1 a1_mux2_1 0
vs_mux2_1 s2 s_mux2_1 0
xmux2_1 x_mux2_1 a0_mux2_1 a1_mux2_1 s_mux2_1 supply_mux2_1 0 sg13g2_mux2_1
cx_mux2_1 x_mux2_1 0 {load}

* sg13g2_nand2_1
vdd_nand2_1 supply_nand2_1 0 {vdd}
va_nand2_1 s0 a_nand2_1 0
vb_nand2_1 s1 b_nand2_1 0
xnand2_1 y_nand2_1 a_nand2_1 b_nand2_1 supply_nand2_1 0 sg13g2_nand2_1
cy_nand2_1 y_nand2_1 0 {load}

* sg13g2_nand2_2
vdd_nand2_2 supply_nand2_2 0 {vdd}
va_nand2_2 s0 a_nand2_2 0
vb_nand2_2 s1 b_nand2_2 0
xnand2_2 y_nand2_2 a_nand2_2 b_nand2_2 supply_nand2_2 0 sg13g2_nand2_2
cy_nand2_2 y_nand2_2 0 {load}

* sg13g2_nand2b_1
vdd_nand2b_1 supply_nand2b_1 0 {vdd}
va_n_nand2b_1 s0 a_n_nand2b_1 0
vb_nand2b_1 s1 b_nand2b_1 0
xnand2b_1 y_nand2b_1 a_n_nand2b_1 b_nand2b_1 supply_nand2b_1 0 sg13g2_nand2b_1
cy_nand2b_1 y_nand2b_1 0 {load}

* sg13g2_nand2b_2
vdd_nand2b_2 supply_nand2b_2 0 {vdd}
va_n_nand2b_2 s0 a_n_nand2b_2 0
vb_nand2b_2 s1 b_nand2b_2 0
xnand2b_2 y_nand2b_2 a_n_nand2b_2 b_nand2b_2 supply_nand2b_2 0 sg13g2_nand2b_2
cy_nand2b_2 y_nand2b_2 0 {load}

* sg13g2_nand3_1
vdd_nand3_1 supply_nand3_1 0 {vdd}
va_nand3_1 s0 a_nand3_1 0
vb_nand3_1 s1 b_nand3_1 0
vc_nand3_1 s2 c_nand3_1 0
xnand3_1 y_nand3_1 a_nand3_1 b_nand3_1 c_nand3_1 supply_nand3_1 0 sg13g2_nand3_1
cy_nand3_1 y_nand3_1 0 {load}

* sg13g2_nand3b_1
vdd_nand3b_1 supply_nand3b_1 0 {vdd}
va_n_nand3b_1 s0 a_n_nand3b_1 0
vb_nand3b_1 s1 b_nand3b_1 0
vc_nand3b_1 s2 c_nand3b_1 0
xnand3b_1 y_nand3b_1 a_n_nand3b_1 b_nand3b_1 c_nand3b_1 supply_nand3b_1 0 sg13g2_nand3b_1
cy_nand3b_1 y_nand3b_1 0 {load}

* sg13g2_nand4_1
vdd_nand4_1 supply_nand4_1 0 {vdd}
va_nand4_1 s0 a_nand4_1 0
vb_nand4_1 s1 b_nand4_1 0
vc_nand4_1 s2 c_nand4_1 0
vd_nand4_1 s3 d_nand4_1 0
xnand4_1 y_nand4_1 a_nand4_1 b_nand4_1 c_nand4_1 d_nand4_1 supply_nand4_1 0 sg13g2_nand4_1
cy_nand4_1 y_nand4_1 0 {load}

* sg13g2_nor2_1
vdd_nor2_1 supply_nor2_1 0 {vdd}
va_nor2_1 s0 a_nor2_1 0
vb_nor2_1 s1 b_nor2_1 0
xnor2_1 y_nor2_1 a_nor2_1 b_nor2_1 supply_nor2_1 0 sg13g2_nor2_1
cy_nor2_1 y_nor2_1 0 {load}

* sg13g2_nor2_2
vdd_nor2_2 supply_nor2_2 0 {vdd}
va_nor2_2 s0 a_nor2_2 0
vb_nor2_2 s1 b_nor2_2 0
xnor2_2 y_nor2_2 a_nor2_2 b_nor2_2 supply_nor2_2 0 sg13g2_nor2_2
cy_nor2_2 y_nor2_2 0 {load}

* sg13g2_nor2b_1
vdd_nor2b_1 supply_nor2b_1 0 {vdd}
va_nor2b_1 s0 a_nor2b_1 0
vb_n_nor2b_1 s1 b_n_nor2b_1 0
xnor2b_1 y_nor2b_1 a_nor2b_1 b_n_nor2b_1 supply_nor2b_1 0 sg13g2_nor2b_1
cy_nor2b_1 y_nor2b_1 0 {load}

* sg13g2_nor2b_2
vdd_nor2b_2 supply_nor2b_2 0 {vdd}
va_nor2b_2 s0 a_nor2b_2 0
vb_n_nor2b_2 s1 b_n_nor2b_2 0
xnor2b_2 y_nor2b_2 a_nor2b_2 b_n_nor2b_2 supply_nor2b_2 0 sg13g2_nor2b_2
cy_nor2b_2 y_nor2b_2 0 {load}

* sg13g2_nor3_1
vdd_nor3_1 supply_nor3_1 0 {vdd}
va_nor3_1 s0 a_nor3_1 0
vb_nor3_1 s1 b_nor3_1 0
vc_nor3_1 s2 c_nor3_1 0
xnor3_1 y_nor3_1 a_nor3_1 b_nor3_1 c_nor3_1 supply_nor3_1 0 sg13g2_nor3_1
cy_nor3_1 y_nor3_1 0 {load}

* sg13g2_nor3_2
vdd_nor3_2 supply_nor3_2 0 {vdd}
va_nor3_2 s0 a_nor3_2 0
vb_nor3_2 s1 b_nor3_2 0
vc_nor3_2 s2 c_nor3_2 0
xnor3_2 y_nor3_2 a_nor3_2 b_nor3_2 c_nor3_2 supply_nor3_2 0 sg13g2_nor3_2
cy_nor3_2 y_nor3_2 0 {load}

* sg13g2_nor4_1
vdd_nor4_1 supply_nor4_1 0 {vdd}
va_nor4_1 s0 a_nor4_1 0
vb_nor4_1 s1 b_nor4_1 0
vc_nor4_1 s2 c_nor4_1 0
vd_nor4_1 s3 d_nor4_1 0
xnor4_1 y_nor4_1 a_nor4_1 b_nor4_1 c_nor4_1 d_nor4_1 supply_nor4_1 0 sg13g2_nor4_1
cy_nor4_1 y_nor4_1 0 {load}

* sg13g2_o21ai_1
vdd_o21ai_1 supply_o21ai_1 0 {vdd}
va1_o21ai_1 s0 a1_o21ai_1 0
va2_o21ai_1 s1 a2_o21ai_1 0
vb1_o21ai_1 s2 b1_o21ai_1 0
xo21ai_1 y_o21ai_1 a1_o21ai_1 a2_o21ai_1 b1_o21ai_1 supply_o21ai_1 0 sg13g2_o21ai_1
cy_o21ai_1 y_o21ai_1 0 {load}

* sg13g2_or2_1
vdd_or2_1 supply_or2_1 0 {vdd}
va_or2_1 s0 a_or2_1 0
vb_or2_1 s1 b_or2_1 0
xor2_1 x_or2_1 a_or2_1 b_or2_1 supply_or2_1 0 sg13g2_or2_1
cx_or2_1 x_or2_1 0 {load}

* sg13g2_or3_1
vdd_or3_1 supply_or3_1 0 {vdd}
va_or3_1 s0 a_or3_1 0
vb_or3_1 s1 b_or3_1 0
vc_or3_1 s2 c_or3_1 0
xor3_1 x_or3_1 a_or3_1 b_or3_1 c_or3_1 supply_or3_1 0 sg13g2_or3_1
cx_or3_1 x_or3_1 0 {load}

* sg13g2_tiehi
vdd_tiehi supply_tiehi 0 {vdd}
xtiehi l_hi_tiehi supply_tiehi 0 sg13g2_tiehi
cl_hi_tiehi l_hi_tiehi 0 {load}

* sg13g2_xnor2_1
vdd_xnor2_1 supply_xnor2_1 0 {vdd}
va_xnor2_1 s0 a_xnor2_1 0
vb_xnor2_1 s1 b_xnor2_1 0
xxnor2_1 y_xnor2_1 a_xnor2_1 b_xnor2_1 supply_xnor2_1 0 sg13g2_xnor2_1
cy_xnor2_1 y_xnor2_1 0 {load}

* sg13g2_xor2_1
vdd_xor2_1 supply_xor2_1 0 {vdd}
va_xor2_1 s0 a_xor2_1 0
vb_xor2_1 s1 b_xor2_1 0
xxor2_1 x_xor2_1 a_xor2_1 b_xor2_1 supply_xor2_1 0 sg13g2_xor2_1
cx_xor2_1 x_xor2_1 0 {load}

.csparam half_slot = {slot / 2}
.csparam stop = {steps * step}
.csparam load = {load}

.control
set num_threads=1
save s0 s1 s2 s3 s4
+ x_a21o_1 i(vdd_a21o_1) i(va1_a21o_1) i(va2_a21o_1) i(vb1_a21o_1)
+ y_a21oi_1 i(vdd_a21oi_1) i(va1_a21oi_1) i(va2_a21oi_1) i(vb1_a21oi_1)
+ y_a21oi_2 i(vdd_a21oi_2) i(va1_a21oi_2) i(va2_a21oi_2) i(vb1_a21oi_2)
+ y_a221oi_1 i(vdd_a221oi_1) i(va1_a221oi_1) i(va2_a221oi_1) i(vb1_a221oi_1) i(vb2_a221oi_1) i(vc1_a221oi_1)
+ y_a22oi_1 i(vdd_a22oi_1) i(va1_a22oi_1) i(va2_a22oi_1) i(vb1_a22oi_1) i(vb2_a22oi_1)
+ x_and2_1 i(vdd_and2_1) i(va_and2_1) i(vb_and2_1)
+ x_and3_1 i(vdd_and3_1) i(va_and3_1) i(vb_and3_1) i(vc_and3_1)
+ x_and4_1 i(vdd_and4_1) i(va_and4_1) i(vb_and4_1) i(vc_and4_1) i(vd_and4_1)
+ x_buf_1 i(vdd_buf_1) i(va_buf_1)
+ x_buf_2 i(vdd_buf_2) i(va_buf_2)
+ x_buf_4 i(vdd_buf_4) i(va_buf_4)
+ q_dfrbpq_1 i(vdd_dfrbpq_1) i(vclk_dfrbpq_1) i(vd_dfrbpq_1) i(vreset_b_dfrbpq_1)
+ i(vdd_fill_1)
+ i(vdd_fill_2)
+ i(vdd_fill_4)
+ i(vdd_fill_8)
+ y_inv_1 i(vdd_inv_1) i(va_inv_1)
+ y_inv_2 i(vdd_inv_2) i(va_inv_2)
+ y_inv_4 i(vdd_inv_4) i(va_inv_4)
+ y_inv_8 i(vdd_inv_8) i(va_inv_8)
+ x_mux2_1 i(vdd_mux2_1) i(va0_mux2_1) i(va1_mux2_1) i(vs_mux2_1)
+ y_nand2_1 i(vdd_nand2_1) i(va_nand2_1) i(vb_nand2_1)
+ y_nand2_2 i(vdd_nand2_2) i(va_nand2_2) i(vb_nand2_2)
+ y_nand2b_1 i(vdd_nand2b_1) i(va_n_nand2b_1) i(vb_nand2b_1)
+ y_nand2b_2 i(vdd_nand2b_2) i(va_n_nand2b_2) i(vb_nand2b_2)
+ y_nand3_1 i(vdd_nand3_1) i(va_nand3_1) i(vb_nand3_1) i(vc_nand3_1)
+ y_nand3b_1 i(vdd_nand3b_1) i(va_n_nand3b_1) i(vb_nand3b_1) i(vc_nand3b_1)
+ y_nand4_1 i(vdd_nand4_1) i(va_nand4_1) i(vb_nand4_1) i(vc_nand4_1) i(vd_nand4_1)
+ y_nor2_1 i(vdd_nor2_1) i(va_nor2_1) i(vb_nor2_1)
+ y_nor2_2 i(vdd_nor2_2) i(va_nor2_2) i(vb_nor2_2)
+ y_nor2b_1 i(vdd_nor2b_1) i(va_nor2b_1) i(vb_n_nor2b_1)
+ y_nor2b_2 i(vdd_nor2b_2) i(va_nor2b_2) i(vb_n_nor2b_2)
+ y_nor3_1 i(vdd_nor3_1) i(va_nor3_1) i(vb_nor3_1) i(vc_nor3_1)
+ y_nor3_2 i(vdd_nor3_2) i(va_nor3_2) i(vb_nor3_2) i(vc_nor3_2)
+ y_nor4_1 i(vdd_nor4_1) i(va_nor4_1) i(vb_nor4_1) i(vc_nor4_1) i(vd_nor4_1)
+ y_o21ai_1 i(vdd_o21ai_1) i(va1_o21ai_1) i(va2_o21ai_1) i(vb1_o21ai_1)
+ x_or2_1 i(vdd_or2_1) i(va_or2_1) i(vb_or2_1)
+ x_or3_1 i(vdd_or3_1) i(va_or3_1) i(vb_or3_1) i(vc_or3_1)
+ l_hi_tiehi i(vdd_tiehi)
+ y_xnor2_1 i(vdd_xnor2_1) i(va_xnor2_1) i(vb_xnor2_1)
+ x_xor2_1 i(vdd_xor2_1) i(va_xor2_1) i(vb_xor2_1)
tran $&half_slot $&stop

* cumulative charges into each cell's supply and input pins
let q:sg13g2_a21o_1:vdd = -integ(i(vdd_a21o_1))
let q:sg13g2_a21o_1:a1:s0 = integ(i(va1_a21o_1))
let q:sg13g2_a21o_1:a2:s1 = integ(i(va2_a21o_1))
let q:sg13g2_a21o_1:b1:s2 = integ(i(vb1_a21o_1))
let v:sg13g2_a21o_1:x = v(x_a21o_1)
let q:sg13g2_a21oi_1:vdd = -integ(i(vdd_a21oi_1))
let q:sg13g2_a21oi_1:a1:s0 = integ(i(va1_a21oi_1))
let q:sg13g2_a21oi_1:a2:s1 = integ(i(va2_a21oi_1))
let q:sg13g2_a21oi_1:b1:s2 = integ(i(vb1_a21oi_1))
let v:sg13g2_a21oi_1:y = v(y_a21oi_1)
let q:sg13g2_a21oi_2:vdd = -integ(i(vdd_a21oi_2))
let q:sg13g2_a21oi_2:a1:s0 = integ(i(va1_a21oi_2))
let q:sg13g2_a21oi_2:a2:s1 = integ(i(va2_a21oi_2))
let q:sg13g2_a21oi_2:b1:s2 = integ(i(vb1_a21oi_2))
let v:sg13g2_a21oi_2:y = v(y_a21oi_2)
let q:sg13g2_a221oi_1:vdd = -integ(i(vdd_a221oi_1))
let q:sg13g2_a221oi_1:a1:s0 = integ(i(va1_a221oi_1))
let q:sg13g2_a221oi_1:a2:s1 = integ(i(va2_a221oi_1))
let q:sg13g2_a221oi_1:b1:s2 = integ(i(vb1_a221oi_1))
let q:sg13g2_a221oi_1:b2:s3 = integ(i(vb2_a221oi_1))
let q:sg13g2_a221oi_1:c1:s4 = integ(i(vc1_a221oi_1))
let v:sg13g2_a221oi_1:y = v(y_a221oi_1)
let q:sg13g2_a22oi_1:vdd = -integ(i(vdd_a22oi_1))
let q:sg13g2_a22oi_1:a1:s0 = integ(i(va1_a22oi_1))
let q:sg13g2_a22oi_1:a2:s1 = integ(i(va2_a22oi_1))
let q:sg13g2_a22oi_1:b1:s2 = integ(i(vb1_a22oi_1))
let q:sg13g2_a22oi_1:b2:s3 = integ(i(vb2_a22oi_1))
let v:sg13g2_a22oi_1:y = v(y_a22oi_1)
let q:sg13g2_and2_1:vdd = -integ(i(vdd_and2_1))
let q:sg13g2_and2_1:a:s0 = integ(i(va_and2_1))
let q:sg13g2_and2_1:b:s1 = integ(i(vb_and2_1))
let v:sg13g2_and2_1:x = v(x_and2_1)
let q:sg13g2_and3_1:vdd = -integ(i(vdd_and3_1))
let q:sg13g2_and3_1:a:s0 = integ(i(va_and3_1))
let q:sg13g2_and3_1:b:s1 = integ(i(vb_and3_1))
let q:sg13g2_and3_1:c:s2 = integ(i(vc_and3_1))
let v:sg13g2_and3_1:x = v(x_and3_1)
let q:sg13g2_and4_1:vdd = -integ(i(vdd_and4_1))
let q:sg13g2_and4_1:a:s0 = integ(i(va_and4_1))
let q:sg13g2_and4_1:b:s1 = integ(i(vb_and4_1))
let q:sg13g2_and4_1:c:s2 = integ(i(vc_and4_1))
let q:sg13g2_and4_1:d:s3 = integ(i(vd_and4_1))
let v:sg13g2_and4_1:x = v(x_and4_1)
let q:sg13g2_buf_1:vdd = -integ(i(vdd_buf_1))
let q:sg13g2_buf_1:a:s0 = integ(i(va_buf_1))
let v:sg13g2_buf_1:x = v(x_buf_1)
let q:sg13g2_buf_2:vdd = -integ(i(vdd_buf_2))
let q:sg13g2_buf_2:a:s0 = integ(i(va_buf_2))
let v:sg13g2_buf_2:x = v(x_buf_2)
let q:sg13g2_buf_4:vdd = -integ(i(vdd_buf_4))
let q:sg13g2_buf_4:a:s0 = integ(i(va_buf_4))
let v:sg13g2_buf_4:x = v(x_buf_4)
let q:sg13g2_dfrbpq_1:vdd = -integ(i(vdd_dfrbpq_1))
let q:sg13g2_dfrbpq_1:clk:s0 = integ(i(vclk_dfrbpq_1))
let q:sg13g2_dfrbpq_1:d:s1 = integ(i(vd_dfrbpq_1))
let q:sg13g2_dfrbpq_1:reset_b:s2 = integ(i(vreset_b_dfrbpq_1))
let v:sg13g2_dfrbpq_1:q = v(q_dfrbpq_1)
let q:sg13g2_fill_1:vdd = -integ(i(vdd_fill_1))
let q:sg13g2_fill_2:vdd = -integ(i(vdd_fill_2))
let q:sg13g2_fill_4:vdd = -integ(i(vdd_fill_4))
let q:sg13g2_fill_8:vdd = -integ(i(vdd_fill_8))
let q:sg13g2_inv_1:vdd = -integ(i(vdd_inv_1))
let q:sg13g2_inv_1:a:s0 = integ(i(va_inv_1))
let v:sg13g2_inv_1:y = v(y_inv_1)
let q:sg13g2_inv_2:vdd = -integ(i(vdd_inv_2))
let q:sg13g2_inv_2:a:s0 = integ(i(va_inv_2))
let v:sg13g2_inv_2:y = v(y_inv_2)
let q:sg13g2_inv_4:vdd = -integ(i(vdd_inv_4))
let q:sg13g2_inv_4:a:s0 = integ(i(va_inv_4))
let v:sg13g2_inv_4:y = v(y_inv_4)
let q:sg13g2_inv_8:vdd = -integ(i(vdd_inv_8))
let q:sg13g2_inv_8:a:s0 = integ(i(va_inv_8))
let v:sg13g2_inv_8:y = v(y_inv_8)
let q:sg13g2_mux2_1:vdd = -integ(i(vdd_mux2_1))
let q:sg13g2_mux2_1:a0:s0 = integ(i(va0_mux2_1))
let q:sg13g2_mux2_1:a1:s1 = integ(i(va1_mux2_1))
let q:sg13g2_mux2_1:s:s2 = integ(i(vs_mux2_1))
let v:sg13g2_mux2_1:x = v(x_mux2_1)
let q:sg13g2_nand2_1:vdd = -integ(i(vdd_nand2_1))
let q:sg13g2_nand2_1:a:s0 = integ(i(va_nand2_1))
let q:sg13g2_nand2_1:b:s1 = integ(i(vb_nand2_1))
let v:sg13g2_nand2_1:y = v(y_nand2_1)
let q:sg13g2_nand2_2:vdd = -integ(i(vdd_nand2_2))
let q:sg13g2_nand2_2:a:s0 = integ(i(va_nand2_2))
let q:sg13g2_nand2_2:b:s1 = integ(i(vb_nand2_2))
let v:sg13g2_nand2_2:y = v(y_nand2_2)
let q:sg13g2_nand2b_1:vdd = -integ(i(vdd_nand2b_1))
let q:sg13g2_nand2b_1:a_n:s0 = integ(i(va_n_nand2b_1))
let q:sg13g2_nand2b_1:b:s1 = integ(i(vb_nand2b_1))
let v:sg13g2_nand2b_1:y = v(y_nand2b_1)
let q:sg13g2_nand2b_2:vdd = -integ(i(vdd_nand2b_2))
let q:sg13g2_nand2b_2:a_n:s0 = integ(i(va_n_nand2b_2))
let q:sg13g2_nand2b_2:b:s1 = integ(i(vb_nand2b_2))
let v:sg13g2_nand2b_2:y = v(y_nand2b_2)
let q:sg13g2_nand3_1:vdd = -integ(i(vdd_nand3_1))
let q:sg13g2_nand3_1:a:s0 = integ(i(va_nand3_1))
let q:sg13g2_nand3_1:b:s1 = integ(i(vb_nand3_1))
let q:sg13g2_nand3_1:c:s2 = integ(i(vc_nand3_1))
let v:sg13g2_nand3_1:y = v(y_nand3_1)
let q:sg13g2_nand3b_1:vdd = -integ(i(vdd_nand3b_1))
let q:sg13g2_nand3b_1:a_n:s0 = integ(i(va_n_nand3b_1))
let q:sg13g2_nand3b_1:b:s1 = integ(i(vb_nand3b_1))
let q:sg13g2_nand3b_1:c:s2 = integ(i(vc_nand3b_1))
let v:sg13g2_nand3b_1:y = v(y_nand3b_1)
let q:sg13g2_nand4_1:vdd = -integ(i(vdd_nand4_1))
let q:sg13g2_nand4_1:a:s0 = integ(i(va_nand4_1))
let q:sg13g2_nand4_1:b:s1 = integ(i(vb_nand4_1))
let q:sg13g2_nand4_1:c:s2 = integ(i(vc_nand4_1))
let q:sg13g2_nand4_1:d:s3 = integ(i(vd_nand4_1))
let v:sg13g2_nand4_1:y = v(y_nand4_1)
let q:sg13g2_nor2_1:vdd = -integ(i(vdd_nor2_1))
let q:sg13g2_nor2_1:a:s0 = integ(i(va_nor2_1))
let q:sg13g2_nor2_1:b:s1 = integ(i(vb_nor2_1))
let v:sg13g2_nor2_1:y = v(y_nor2_1)
let q:sg13g2_nor2_2:vdd = -integ(i(vdd_nor2_2))
let q:sg13g2_nor2_2:a:s0 = integ(i(va_nor2_2))
let q:sg13g2_nor2_2:b:s1 = integ(i(vb_nor2_2))
let v:sg13g2_nor2_2:y = v(y_nor2_2)
let q:sg13g2_nor2b_1:vdd = -integ(i(vdd_nor2b_1))
let q:sg13g2_nor2b_1:a:s0 = integ(i(va_nor2b_1))
let q:sg13g2_nor2b_1:b_n:s1 = integ(i(vb_n_nor2b_1))
let v:sg13g2_nor2b_1:y = v(y_nor2b_1)
let q:sg13g2_nor2b_2:vdd = -integ(i(vdd_nor2b_2))
let q:sg13g2_nor2b_2:a:s0 = integ(i(va_nor2b_2))
let q:sg13g2_nor2b_2:b_n:s1 = integ(i(vb_n_nor2b_2))
let v:sg13g2_nor2b_2:y = v(y_nor2b_2)
let q:sg13g2_nor3_1:vdd = -integ(i(vdd_nor3_1))
let q:sg13g2_nor3_1:a:s0 = integ(i(va_nor3_1))
let q:sg13g2_nor3_1:b:s1 = integ(i(vb_nor3_1))
let q:sg13g2_nor3_1:c:s2 = integ(i(vc_nor3_1))
let v:sg13g2_nor3_1:y = v(y_nor3_1)
let q:sg13g2_nor3_2:vdd = -integ(i(vdd_nor3_2))
let q:sg13g2_nor3_2:a:s0 = integ(i(va_nor3_2))
let q:sg13g2_nor3_2:b:s1 = integ(i(vb_nor3_2))
let q:sg13g2_nor3_2:c:s2 = integ(i(vc_nor3_2))
let v:sg13g2_nor3_2:y = v(y_nor3_2)
let q:sg13g2_nor4_1:vdd = -integ(i(vdd_nor4_1))
let q:sg13g2_nor4_1:a:s0 = integ(i(va_nor4_1))
let q:sg13g2_nor4_1:b:s1 = integ(i(vb_nor4_1))
let q:sg13g2_nor4_1:c:s2 = integ(i(vc_nor4_1))
let q:sg13g2_nor4_1:d:s3 = integ(i(vd_nor4_1))
let v:sg13g2_nor4_1:y = v(y_nor4_1)
let q:sg13g2_o21ai_1:vdd = -integ(i(vdd_o21ai_1))
let q:sg13g2_o21ai_1:a1:s0 = integ(i(va1_o21ai_1))
let q:sg13g2_o21ai_1:a2:s1 = integ(i(va2_o21ai_1))
let q:sg13g2_o21ai_1:b1:s2 = integ(i(vb1_o21ai_1))
let v:sg13g2_o21ai_1:y = v(y_o21ai_1)
let q:sg13g2_or2_1:vdd = -integ(i(vdd_or2_1))
let q:sg13g2_or2_1:a:s0 = integ(i(va_or2_1))
let q:sg13g2_or2_1:b:s1 = integ(i(vb_or2_1))
let v:sg13g2_or2_1:x = v(x_or2_1)
let q:sg13g2_or3_1:vdd = -integ(i(vdd_or3_1))
let q:sg13g2_or3_1:a:s0 = integ(i(va_or3_1))
let q:sg13g2_or3_1:b:s1 = integ(i(vb_or3_1))
let q:sg13g2_or3_1:c:s2 = integ(i(vc_or3_1))
let v:sg13g2_or3_1:x = v(x_or3_1)
let q:sg13g2_tiehi:vdd = -integ(i(vdd_tiehi))
let v:sg13g2_tiehi:l_hi = v(l_hi_tiehi)
let q:sg13g2_xnor2_1:vdd = -integ(i(vdd_xnor2_1))
let q:sg13g2_xnor2_1:a:s0 = integ(i(va_xnor2_1))
let q:sg13g2_xnor2_1:b:s1 = integ(i(vb_xnor2_1))
let v:sg13g2_xnor2_1:y = v(y_xnor2_1)
let q:sg13g2_xor2_1:vdd = -integ(i(vdd_xor2_1))
let q:sg13g2_xor2_1:a:s0 = integ(i(va_xor2_1))
let q:sg13g2_xor2_1:b:s1 = integ(i(vb_xor2_1))
let v:sg13g2_xor2_1:x = v(x_xor2_1)

* columns, every half slot
set columns = ( v(s0) v(s1) v(s2) v(s3) v(s4)
+ q:sg13g2_a21o_1:vdd q:sg13g2_a21o_1:a1:s0 q:sg13g2_a21o_1:a2:s1 q:sg13g2_a21o_1:b1:s2 v:sg13g2_a21o_1:x
+ q:sg13g2_a21oi_1:vdd q:sg13g2_a21oi_1:a1:s0 q:sg13g2_a21oi_1:a2:s1 q:sg13g2_a21oi_1:b1:s2 v:sg13g2_a21oi_1:y
+ q:sg13g2_a21oi_2:vdd q:sg13g2_a21oi_2:a1:s0 q:sg13g2_a21oi_2:a2:s1 q:sg13g2_a21oi_2:b1:s2 v:sg13g2_a21oi_2:y
+ q:sg13g2_a221oi_1:vdd q:sg13g2_a221oi_1:a1:s0 q:sg13g2_a221oi_1:a2:s1 q:sg13g2_a221oi_1:b1:s2 q:sg13g2_a221oi_1:b2:s3 q:sg13g2_a221oi_1:c1:s4 v:sg13g2_a221oi_1:y
+ q:sg13g2_a22oi_1:vdd q:sg13g2_a22oi_1:a1:s0 q:sg13g2_a22oi_1:a2:s1 q:sg13g2_a22oi_1:b1:s2 q:sg13g2_a22oi_1:b2:s3 v:sg13g2_a22oi_1:y
+ q:sg13g2_and2_1:vdd q:sg13g2_and2_1:a:s0 q:sg13g2_and2_1:b:s1 v:sg13g2_and2_1:x
+ q:sg13g2_and3_1:vdd q:sg13g2_and3_1:a:s0 q:sg13g2_and3_1:b:s1 q:sg13g2_and3_1:c:s2 v:sg13g2_and3_1:x
+ q:sg13g2_and4_1:vdd q:sg13g2_and4_1:a:s0 q:sg13g2_and4_1:b:s1 q:sg13g2_and4_1:c:s2 q:sg13g2_and4_1:d:s3 v:sg13g2_and4_1:x
+ q:sg13g2_buf_1:vdd q:sg13g2_buf_1:a:s0 v:sg13g2_buf_1:x
+ q:sg13g2_buf_2:vdd q:sg13g2_buf_2:a:s0 v:sg13g2_buf_2:x
+ q:sg13g2_buf_4:vdd q:sg13g2_buf_4:a:s0 v:sg13g2_buf_4:x
+ q:sg13g2_dfrbpq_1:vdd q:sg13g2_dfrbpq_1:clk:s0 q:sg13g2_dfrbpq_1:d:s1 q:sg13g2_dfrbpq_1:reset_b:s2 v:sg13g2_dfrbpq_1:q
+ q:sg13g2_fill_1:vdd
+ q:sg13g2_fill_2:vdd
+ q:sg13g2_fill_4:vdd
+ q:sg13g2_fill_8:vdd
+ q:sg13g2_inv_1:vdd q:sg13g2_inv_1:a:s0 v:sg13g2_inv_1:y
+ q:sg13g2_inv_2:vdd q:sg13g2_inv_2:a:s0 v:sg13g2_inv_2:y
+ q:sg13g2_inv_4:vdd q:sg13g2_inv_4:a:s0 v:sg13g2_inv_4:y
+ q:sg13g2_inv_8:vdd q:sg13g2_inv_8:a:s0 v:sg13g2_inv_8:y
+ q:sg13g2_mux2_1:vdd q:sg13g2_mux2_1:a0:s0 q:sg13g2_mux2_1:a1:s1 q:sg13g2_mux2_1:s:s2 v:sg13g2_mux2_1:x
+ q:sg13g2_nand2_1:vdd q:sg13g2_nand2_1:a:s0 q:sg13g2_nand2_1:b:s1 v:sg13g2_nand2_1:y
+ q:sg13g2_nand2_2:vdd q:sg13g2_nand2_2:a:s0 q:sg13g2_nand2_2:b:s1 v:sg13g2_nand2_2:y
+ q:sg13g2_nand2b_1:vdd q:sg13g2_nand2b_1:a_n:s0 q:sg13g2_nand2b_1:b:s1 v:sg13g2_nand2b_1:y
+ q:sg13g2_nand2b_2:vdd q:sg13g2_nand2b_2:a_n:s0 q:sg13g2_nand2b_2:b:s1 v:sg13g2_nand2b_2:y
+ q:sg13g2_nand3_1:vdd q:sg13g2_nand3_1:a:s0 q:sg13g2_nand3_1:b:s1 q:sg13g2_nand3_1:c:s2 v:sg13g2_nand3_1:y
+ q:sg13g2_nand3b_1:vdd q:sg13g2_nand3b_1:a_n:s0 q:sg13g2_nand3b_1:b:s1 q:sg13g2_nand3b_1:c:s2 v:sg13g2_nand3b_1:y
+ q:sg13g2_nand4_1:vdd q:sg13g2_nand4_1:a:s0 q:sg13g2_nand4_1:b:s1 q:sg13g2_nand4_1:c:s2 q:sg13g2_nand4_1:d:s3 v:sg13g2_nand4_1:y
+ q:sg13g2_nor2_1:vdd q:sg13g2_nor2_1:a:s0 q:sg13g2_nor2_1:b:s1 v:sg13g2_nor2_1:y
+ q:sg13g2_nor2_2:vdd q:sg13g2_nor2_2:a:s0 q:sg13g2_nor2_2:b:s1 v:sg13g2_nor2_2:y
+ q:sg13g2_nor2b_1:vdd q:sg13g2_nor2b_1:a:s0 q:sg13g2_nor2b_1:b_n:s1 v:sg13g2_nor2b_1:y
+ q:sg13g2_nor2b_2:vdd q:sg13g2_nor2b_2:a:s0 q:sg13g2_nor2b_2:b_n:s1 v:sg13g2_nor2b_2:y
+ q:sg13g2_nor3_1:vdd q:sg13g2_nor3_1:a:s0 q:sg13g2_nor3_1:b:s1 q:sg13g2_nor3_1:c:s2 v:sg13g2_nor3_1:y
+ q:sg13g2_nor3_2:vdd q:sg13g2_nor3_2:a:s0 q:sg13g2_nor3_2:b:s1 q:sg13g2_nor3_2:c:s2 v:sg13g2_nor3_2:y
+ q:sg13g2_nor4_1:vdd q:sg13g2_nor4_1:a:s0 q:sg13g2_nor4_1:b:s1 q:sg13g2_nor4_1:c:s2 q:sg13g2_nor4_1:d:s3 v:sg13g2_nor4_1:y
+ q:sg13g2_o21ai_1:vdd q:sg13g2_o21ai_1:a1:s0 q:sg13g2_o21ai_1:a2:s1 q:sg13g2_o21ai_1:b1:s2 v:sg13g2_o21ai_1:y
+ q:sg13g2_or2_1:vdd q:sg13g2_or2_1:a:s0 q:sg13g2_or2_1:b:s1 v:sg13g2_or2_1:x
+ q:sg13g2_or3_1:vdd q:sg13g2_or3_1:a:s0 q:sg13g2_or3_1:b:s1 q:sg13g2_or3_1:c:s2 v:sg13g2_or3_1:x
+ q:sg13g2_tiehi:vdd v:sg13g2_tiehi:l_hi
+ q:sg13g2_xnor2_1:vdd q:sg13g2_xnor2_1:a:s0 q:sg13g2_xnor2_1:b:s1 v:sg13g2_xnor2_1:y
+ q:sg13g2_xor2_1:vdd q:sg13g2_xor2_1:a:s0 q:sg13g2_xor2_1:b:s1 v:sg13g2_xor2_1:x
+ )

* a run cut short writes no table
let last = length(time) - 1
if time[last] ge stop * (1 - 1e-9)
  linearize $columns
  set wr_singlescale
  set wr_vecnames
  wrdata idd_cells.txt $columns
  echo "cell_load_f = $&load"
else
  echo "Error: the transient stopped before the last slot, no table written"
end
.endc
.end
