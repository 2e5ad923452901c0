* liarra supply current with the logic as standard cells
.include $ROOT/spice/liarra_analog.spice
.include $ROOT/benches/drive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/liarra_logic.spice
.param sys_period={1 / 32768}

* KLU, because the sparse solver takes several times longer on the standard cells
.options klu noinit

vsupply vdd 0 {vdd}
xdrive iref coarse1 coarse0 fine3 fine2 fine1 fine0 vdd 0 liarra_drive coarse=3 fine=6
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_source en 10k
xanalog iref coarse1 coarse0 fine3 fine2 fine1 fine0 en clkout vdd 0 liarra_analog

* clocks and pins through a source resistance
vclk_sys clk_sys_source 0 pulse(0 {vdd} 0 20n 20n {sys_period / 2 - 20n} {sys_period})
rclk_sys clk_sys_source clk_sys 1k
vreset reset_source 0 pwl(0 0 40u 0 40.02u {vdd})
rreset reset_source rst_n 10k
rnsel1 vdd nsel1 10k
rnsel0 vdd nsel0 10k
rcoarse1 vdd coarse1_logic 10k
rcoarse0 vdd coarse0_logic 10k

* The opening tick is sampled at 183 us and the closing one at 275 us. With n = 4 the
* burst then runs 49 clk_sys cycles and ends with the accumulator update at 1.770 ms.
vtick tick_source 0 pwl(0 0 100u 0 100.02u {vdd} 160u {vdd} 160.02u 0 200u 0 200.02u {vdd} 260u {vdd} 260.02u 0)
rtick tick_source tick 10k

xlogic clkout clk_sys tick rst_n nsel1 nsel0 coarse1_logic coarse0_logic
+ acc71 acc70 acc69 acc68 acc67 acc66 acc65 acc64 acc63 acc62 acc61 acc60 acc59 acc58 acc57 acc56 acc55 acc54 acc53 acc52 acc51 acc50 acc49 acc48 acc47 acc46 acc45 acc44 acc43 acc42 acc41 acc40 acc39 acc38 acc37 acc36 acc35 acc34 acc33 acc32 acc31 acc30 acc29 acc28 acc27 acc26 acc25 acc24 acc23 acc22 acc21 acc20 acc19 acc18 acc17 acc16 acc15 acc14 acc13 acc12 acc11 acc10 acc9 acc8 acc7 acc6 acc5 acc4 acc3 acc2 acc1 acc0
+ count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ saturated overrun vdd 0 liarra_logic_cells

* output loads of the host
xload_acc71 acc71 0 cparasitic c=10f
xload_acc70 acc70 0 cparasitic c=10f
xload_acc69 acc69 0 cparasitic c=10f
xload_acc68 acc68 0 cparasitic c=10f
xload_acc67 acc67 0 cparasitic c=10f
xload_acc66 acc66 0 cparasitic c=10f
xload_acc65 acc65 0 cparasitic c=10f
xload_acc64 acc64 0 cparasitic c=10f
xload_acc63 acc63 0 cparasitic c=10f
xload_acc62 acc62 0 cparasitic c=10f
xload_acc61 acc61 0 cparasitic c=10f
xload_acc60 acc60 0 cparasitic c=10f
xload_acc59 acc59 0 cparasitic c=10f
xload_acc58 acc58 0 cparasitic c=10f
xload_acc57 acc57 0 cparasitic c=10f
xload_acc56 acc56 0 cparasitic c=10f
xload_acc55 acc55 0 cparasitic c=10f
xload_acc54 acc54 0 cparasitic c=10f
xload_acc53 acc53 0 cparasitic c=10f
xload_acc52 acc52 0 cparasitic c=10f
xload_acc51 acc51 0 cparasitic c=10f
xload_acc50 acc50 0 cparasitic c=10f
xload_acc49 acc49 0 cparasitic c=10f
xload_acc48 acc48 0 cparasitic c=10f
xload_acc47 acc47 0 cparasitic c=10f
xload_acc46 acc46 0 cparasitic c=10f
xload_acc45 acc45 0 cparasitic c=10f
xload_acc44 acc44 0 cparasitic c=10f
xload_acc43 acc43 0 cparasitic c=10f
xload_acc42 acc42 0 cparasitic c=10f
xload_acc41 acc41 0 cparasitic c=10f
xload_acc40 acc40 0 cparasitic c=10f
xload_acc39 acc39 0 cparasitic c=10f
xload_acc38 acc38 0 cparasitic c=10f
xload_acc37 acc37 0 cparasitic c=10f
xload_acc36 acc36 0 cparasitic c=10f
xload_acc35 acc35 0 cparasitic c=10f
xload_acc34 acc34 0 cparasitic c=10f
xload_acc33 acc33 0 cparasitic c=10f
xload_acc32 acc32 0 cparasitic c=10f
xload_acc31 acc31 0 cparasitic c=10f
xload_acc30 acc30 0 cparasitic c=10f
xload_acc29 acc29 0 cparasitic c=10f
xload_acc28 acc28 0 cparasitic c=10f
xload_acc27 acc27 0 cparasitic c=10f
xload_acc26 acc26 0 cparasitic c=10f
xload_acc25 acc25 0 cparasitic c=10f
xload_acc24 acc24 0 cparasitic c=10f
xload_acc23 acc23 0 cparasitic c=10f
xload_acc22 acc22 0 cparasitic c=10f
xload_acc21 acc21 0 cparasitic c=10f
xload_acc20 acc20 0 cparasitic c=10f
xload_acc19 acc19 0 cparasitic c=10f
xload_acc18 acc18 0 cparasitic c=10f
xload_acc17 acc17 0 cparasitic c=10f
xload_acc16 acc16 0 cparasitic c=10f
xload_acc15 acc15 0 cparasitic c=10f
xload_acc14 acc14 0 cparasitic c=10f
xload_acc13 acc13 0 cparasitic c=10f
xload_acc12 acc12 0 cparasitic c=10f
xload_acc11 acc11 0 cparasitic c=10f
xload_acc10 acc10 0 cparasitic c=10f
xload_acc9 acc9 0 cparasitic c=10f
xload_acc8 acc8 0 cparasitic c=10f
xload_acc7 acc7 0 cparasitic c=10f
xload_acc6 acc6 0 cparasitic c=10f
xload_acc5 acc5 0 cparasitic c=10f
xload_acc4 acc4 0 cparasitic c=10f
xload_acc3 acc3 0 cparasitic c=10f
xload_acc2 acc2 0 cparasitic c=10f
xload_acc1 acc1 0 cparasitic c=10f
xload_acc0 acc0 0 cparasitic c=10f
xload_count15 count15 0 cparasitic c=10f
xload_count14 count14 0 cparasitic c=10f
xload_count13 count13 0 cparasitic c=10f
xload_count12 count12 0 cparasitic c=10f
xload_count11 count11 0 cparasitic c=10f
xload_count10 count10 0 cparasitic c=10f
xload_count9 count9 0 cparasitic c=10f
xload_count8 count8 0 cparasitic c=10f
xload_count7 count7 0 cparasitic c=10f
xload_count6 count6 0 cparasitic c=10f
xload_count5 count5 0 cparasitic c=10f
xload_count4 count4 0 cparasitic c=10f
xload_count3 count3 0 cparasitic c=10f
xload_count2 count2 0 cparasitic c=10f
xload_count1 count1 0 cparasitic c=10f
xload_count0 count0 0 cparasitic c=10f
xload_saturated saturated 0 cparasitic c=10f
xload_overrun overrun 0 cparasitic c=10f

.csparam threshold = {vdd / 2}

* the window holds the opening tick, the short first interval, the closing tick and its burst
.control
set num_threads=1
save vsupply#branch
+ v(count15) v(count14) v(count13) v(count12) v(count11) v(count10) v(count9) v(count8)
+ v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
+ v(acc23) v(acc22) v(acc21) v(acc20) v(acc19) v(acc18) v(acc17) v(acc16)
+ v(acc15) v(acc14) v(acc13) v(acc12) v(acc11) v(acc10) v(acc9) v(acc8)
+ v(acc7) v(acc6) v(acc5) v(acc4) v(acc3) v(acc2) v(acc1) v(acc0)

* the ring edges need the rate bench's largest step of 0.25 us
tran 0.1u 1.8m 0 0.25u
meas tran charge integ vsupply#branch from=0.1m to=1.8m
let idd_ua = -charge / 1.7m * 1e6

* words at the end of the window
let last = length(time) - 1
let count_word = 0
let acc_word = 0
let bit = 0
while bit < 24
  if bit < 16
    let level = v(count$&bit)
    let count_word = count_word + 2^bit * (level[last] gt threshold)
  end
  let level = v(acc$&bit)
  let acc_word = acc_word + 2^bit * (level[last] gt threshold)
  let bit = bit + 1
end
echo "count = $&count_word"
echo "acc_word = $&acc_word"

* A window without the burst's accumulator step does not bound the interval, so it prints no figure.
if count_word > 0 & acc_word = count_word^4
  echo "idd_ua = $&idd_ua"
else
  echo "idd: the burst left no accumulator step of count^4"
end
echo "cpu_s = `ps -o times= -p $$`"
.endc
.end
