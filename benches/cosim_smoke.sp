liarra_logic cosim smoke test, Verilator model through d_cosim

.param vdd = 1.2
.param tsys = {1 / 32768}

* bench sources, 1 kohm and 50 ns edges
* Five clk_cco edges come between reset release and the opening tick,
* because the first two after release only release the counter's reset.
vclk_cco_warm cco_warm 0 pulse(0 {vdd} 120u 50n 50n 450n 1u 5)
vclk_cco_a cco_mid cco_warm pulse(0 {vdd} 300u 50n 50n 450n 1u 200)
vclk_cco_b cco_src cco_mid pulse(0 {vdd} 1.8m 50n 50n 450n 1u 150)
vclk_sys sys_src 0 pulse(0 {vdd} {tsys / 2} 50n 50n {tsys / 2 - 50n} {tsys})
vtick tick_src 0 pwl(0 0 200u 0 200.05u {vdd} 300u {vdd} 300.05u 0
+ 1.5m 0 1.50005m {vdd} 1.6m {vdd} 1.60005m 0
+ 2.4m 0 2.40005m {vdd} 2.5m {vdd} 2.50005m 0)
vrst_n rst_src 0 pwl(0 0 100u 0 100.05u {vdd})
vnsel1 nsel1_src 0 pwl(0 0 1.4m 0 1.40005m {vdd})
vnsel0 nsel0_src 0 {vdd}
vcoarse1 coarse1_src 0 {vdd}
vcoarse0 coarse0_src 0 {vdd}

rclk_cco cco_src clk_cco 1k
rclk_sys sys_src clk_sys 1k
rtick tick_src tick 1k
rrst_n rst_src rst_n 1k
rnsel1 nsel1_src nsel1 1k
rnsel0 nsel0_src nsel0 1k
rcoarse1 coarse1_src coarse1 1k
rcoarse0 coarse0_src coarse0 1k

* pin loads
cclk_cco clk_cco 0 20f
cclk_sys clk_sys 0 20f
ctick tick 0 20f
crst_n rst_n 0 20f
cnsel1 nsel1 0 20f
cnsel0 nsel0 0 20f
ccoarse1 coarse1 0 20f
ccoarse0 coarse0 0 20f

* logic, d_cosim lists each vector from its top bit down
apins [coarse1 coarse0 nsel1 nsel0 rst_n tick clk_sys clk_cco]
+ [d_coarse1 d_coarse0 d_nsel1 d_nsel0 d_rst_n d_tick d_clk_sys d_clk_cco] to_digital
.model to_digital adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2})

alogic [d_coarse1 d_coarse0 d_nsel1 d_nsel0 d_rst_n d_tick d_clk_sys d_clk_cco]
+ [
+ d_coarse_out1 d_coarse_out0 d_overrun d_saturated d_count15 d_count14 d_count13 d_count12 d_count11 d_count10
+ d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1
+ d_count0 d_acc75 d_acc74 d_acc73 d_acc72
+ d_acc71 d_acc70 d_acc69 d_acc68 d_acc67 d_acc66 d_acc65 d_acc64 d_acc63
+ d_acc62 d_acc61 d_acc60 d_acc59 d_acc58 d_acc57 d_acc56 d_acc55 d_acc54 d_acc53 d_acc52
+ d_acc51 d_acc50 d_acc49 d_acc48 d_acc47 d_acc46 d_acc45 d_acc44 d_acc43 d_acc42 d_acc41
+ d_acc40 d_acc39 d_acc38 d_acc37 d_acc36 d_acc35 d_acc34 d_acc33 d_acc32 d_acc31 d_acc30
+ d_acc29 d_acc28 d_acc27 d_acc26 d_acc25 d_acc24 d_acc23 d_acc22 d_acc21 d_acc20 d_acc19
+ d_acc18 d_acc17 d_acc16 d_acc15 d_acc14 d_acc13 d_acc12 d_acc11 d_acc10 d_acc9 d_acc8
+ d_acc7 d_acc6 d_acc5 d_acc4 d_acc3 d_acc2 d_acc1 d_acc0
+ ] liarra_logic_model
.model liarra_logic_model d_cosim simulation = "build/logic/liarra_logic_cosim.so"

* outputs read back as voltages
aread [
+ d_coarse_out1 d_coarse_out0 d_overrun d_saturated d_count15 d_count14 d_count13 d_count12 d_count11 d_count10
+ d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1
+ d_count0 d_acc75 d_acc74 d_acc73 d_acc72
+ d_acc71 d_acc70 d_acc69 d_acc68 d_acc67 d_acc66 d_acc65 d_acc64 d_acc63
+ d_acc62 d_acc61 d_acc60 d_acc59 d_acc58 d_acc57 d_acc56 d_acc55 d_acc54 d_acc53 d_acc52
+ d_acc51 d_acc50 d_acc49 d_acc48 d_acc47 d_acc46 d_acc45 d_acc44 d_acc43 d_acc42 d_acc41
+ d_acc40 d_acc39 d_acc38 d_acc37 d_acc36 d_acc35 d_acc34 d_acc33 d_acc32 d_acc31 d_acc30
+ d_acc29 d_acc28 d_acc27 d_acc26 d_acc25 d_acc24 d_acc23 d_acc22 d_acc21 d_acc20 d_acc19
+ d_acc18 d_acc17 d_acc16 d_acc15 d_acc14 d_acc13 d_acc12 d_acc11 d_acc10 d_acc9 d_acc8
+ d_acc7 d_acc6 d_acc5 d_acc4 d_acc3 d_acc2 d_acc1 d_acc0
+ ] [
+ a_coarse_out1 a_coarse_out0 a_overrun a_saturated a_count15 a_count14 a_count13 a_count12 a_count11 a_count10
+ a_count9 a_count8 a_count7 a_count6 a_count5 a_count4 a_count3 a_count2 a_count1
+ a_count0 a_acc75 a_acc74 a_acc73 a_acc72
+ a_acc71 a_acc70 a_acc69 a_acc68 a_acc67 a_acc66 a_acc65 a_acc64 a_acc63
+ a_acc62 a_acc61 a_acc60 a_acc59 a_acc58 a_acc57 a_acc56 a_acc55 a_acc54 a_acc53 a_acc52
+ a_acc51 a_acc50 a_acc49 a_acc48 a_acc47 a_acc46 a_acc45 a_acc44 a_acc43 a_acc42 a_acc41
+ a_acc40 a_acc39 a_acc38 a_acc37 a_acc36 a_acc35 a_acc34 a_acc33 a_acc32 a_acc31 a_acc30
+ a_acc29 a_acc28 a_acc27 a_acc26 a_acc25 a_acc24 a_acc23 a_acc22 a_acc21 a_acc20 a_acc19
+ a_acc18 a_acc17 a_acc16 a_acc15 a_acc14 a_acc13 a_acc12 a_acc11 a_acc10 a_acc9 a_acc8
+ a_acc7 a_acc6 a_acc5 a_acc4 a_acc3 a_acc2 a_acc1 a_acc0
+ ] to_analog
.model to_analog dac_bridge(out_low = 0 out_high = {vdd})

.csparam vdd = {vdd}
.tran 1u 4.2m

.control
set num_threads=1
set noaskquit
run

eprvcd
+ d_clk_sys d_tick d_rst_n d_coarse_out1 d_coarse_out0 d_overrun d_saturated d_count15 d_count14 d_count13 d_count12
+ d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3
+ d_count2 d_count1 d_count0 d_acc75 d_acc74 d_acc73 d_acc72
+ d_acc71 d_acc70 d_acc69 d_acc68 d_acc67 d_acc66 d_acc65
+ d_acc64 d_acc63 d_acc62 d_acc61 d_acc60 d_acc59 d_acc58 d_acc57 d_acc56 d_acc55 d_acc54
+ d_acc53 d_acc52 d_acc51 d_acc50 d_acc49 d_acc48 d_acc47 d_acc46 d_acc45 d_acc44 d_acc43
+ d_acc42 d_acc41 d_acc40 d_acc39 d_acc38 d_acc37 d_acc36 d_acc35 d_acc34 d_acc33 d_acc32
+ d_acc31 d_acc30 d_acc29 d_acc28 d_acc27 d_acc26 d_acc25 d_acc24 d_acc23 d_acc22 d_acc21
+ d_acc20 d_acc19 d_acc18 d_acc17 d_acc16 d_acc15 d_acc14 d_acc13 d_acc12 d_acc11 d_acc10
+ d_acc9 d_acc8 d_acc7 d_acc6 d_acc5 d_acc4 d_acc3 d_acc2 d_acc1 d_acc0
+ > build/logic/cosim_smoke.vcd

* words after each burst, against the edges driven
set numdgt=15
set label = ( n1 n4 )
let count_expected = vector(2)
let acc_expected = vector(2)
let count_expected[0] = 200
let acc_expected[0] = 200
let count_expected[1] = 150
let acc_expected[1] = 200 + 150^4
let failures = 0
let k = 0
foreach at 1.8m 4.2m
  let index = mean(time lt $at) * length(time)
  let count = 0
  let acc = 0
  let i = 0
  while i < 16
    let bit = v(a_count$&i)
    let count = count + 2^i * (bit[index] gt vdd / 2)
    let i = i + 1
  end
  let i = 0
  while i < 76
    let bit = v(a_acc$&i)
    let acc = acc + 2^i * (bit[index] gt vdd / 2)
    let i = i + 1
  end
  let failures = failures + (count ne count_expected[k]) + (acc ne acc_expected[k])
  let k = k + 1
  let count_$label[$&k] = count
  let acc_$label[$&k] = acc
  print count_$label[$&k] acc_$label[$&k]
end
print failures
.endc

.end
