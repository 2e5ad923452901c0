* liarra standard-cell leakage in every static input state
.include idd_leakage_setup.spice

* state sources, input k of every cell on sk
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0

* one cell of each combinational type, each on its own supply
va21o_1 supply_a21o_1 0 {vdd}
xa21o_1 out_a21o_1 s0 s1 s2 supply_a21o_1 0 sg13g2_a21o_1
va21oi_1 supply_a21oi_1 0 {vdd}
xa21oi_1 out_a21oi_1 s0 s1 s2 supply_a21oi_1 0 sg13g2_a21oi_1
va21oi_2 supply_a21oi_2 0 {vdd}
xa21oi_2 out_a21oi_2 s0 s1 s2 supply_a21oi_2 0 sg13g2_a21oi_2
va221oi_1 supply_a221oi_1 0 {vdd}
xa221oi_1 out_a221oi_1 s0 s1 s2 s3 s4 supply_a221oi_1 0 sg13g2_a221oi_1
va22oi_1 supply_a22oi_1 0 {vdd}
xa22oi_1 out_a22oi_1 s0 s1 s2 s3 supply_a22oi_1 0 sg13g2_a22oi_1
vand2_1 supply_and2_1 0 {vdd}
xand2_1 out_and2_1 s0 s1 supply_and2_1 0 sg13g2_and2_1
vbuf_1 supply_buf_1 0 {vdd}
xbuf_1 out_buf_1 s0 supply_buf_1 0 sg13g2_buf_1
vbuf_2 supply_buf_2 0 {vdd}
xbuf_2 out_buf_2 s0 supply_buf_2 0 sg13g2_buf_2
vbuf_4 supply_buf_4 0 {vdd}
xbuf_4 out_buf_4 s0 supply_buf_4 0 sg13g2_buf_4
vinv_1 supply_inv_1 0 {vdd}
xinv_1 out_inv_1 s0 supply_inv_1 0 sg13g2_inv_1
vinv_2 supply_inv_2 0 {vdd}
xinv_2 out_inv_2 s0 supply_inv_2 0 sg13g2_inv_2
vinv_4 supply_inv_4 0 {vdd}
xinv_4 out_inv_4 s0 supply_inv_4 0 sg13g2_inv_4
vinv_8 supply_inv_8 0 {vdd}
xinv_8 out_inv_8 s0 supply_inv_8 0 sg13g2_inv_8
vmux2_1 supply_mux2_1 0 {vdd}
xmux2_1 out_mux2_1 s0 s1 s2 supply_mux2_1 0 sg13g2_mux2_1
vnand2_1 supply_nand2_1 0 {vdd}
xnand2_1 out_nand2_1 s0 s1 supply_nand2_1 0 sg13g2_nand2_1
vnand2_2 supply_nand2_2 0 {vdd}
xnand2_2 out_nand2_2 s0 s1 supply_nand2_2 0 sg13g2_nand2_2
vnand2b_1 supply_nand2b_1 0 {vdd}
xnand2b_1 out_nand2b_1 s0 s1 supply_nand2b_1 0 sg13g2_nand2b_1
vnand2b_2 supply_nand2b_2 0 {vdd}
xnand2b_2 out_nand2b_2 s0 s1 supply_nand2b_2 0 sg13g2_nand2b_2
vnand3_1 supply_nand3_1 0 {vdd}
xnand3_1 out_nand3_1 s0 s1 s2 supply_nand3_1 0 sg13g2_nand3_1
vnand3b_1 supply_nand3b_1 0 {vdd}
xnand3b_1 out_nand3b_1 s0 s1 s2 supply_nand3b_1 0 sg13g2_nand3b_1
vnand4_1 supply_nand4_1 0 {vdd}
xnand4_1 out_nand4_1 s0 s1 s2 s3 supply_nand4_1 0 sg13g2_nand4_1
vnor2_1 supply_nor2_1 0 {vdd}
xnor2_1 out_nor2_1 s0 s1 supply_nor2_1 0 sg13g2_nor2_1
vnor2_2 supply_nor2_2 0 {vdd}
xnor2_2 out_nor2_2 s0 s1 supply_nor2_2 0 sg13g2_nor2_2
vnor2b_1 supply_nor2b_1 0 {vdd}
xnor2b_1 out_nor2b_1 s0 s1 supply_nor2b_1 0 sg13g2_nor2b_1
vnor2b_2 supply_nor2b_2 0 {vdd}
xnor2b_2 out_nor2b_2 s0 s1 supply_nor2b_2 0 sg13g2_nor2b_2
vnor3_1 supply_nor3_1 0 {vdd}
xnor3_1 out_nor3_1 s0 s1 s2 supply_nor3_1 0 sg13g2_nor3_1
vnor3_2 supply_nor3_2 0 {vdd}
xnor3_2 out_nor3_2 s0 s1 s2 supply_nor3_2 0 sg13g2_nor3_2
vnor4_1 supply_nor4_1 0 {vdd}
xnor4_1 out_nor4_1 s0 s1 s2 s3 supply_nor4_1 0 sg13g2_nor4_1
vo21ai_1 supply_o21ai_1 0 {vdd}
xo21ai_1 out_o21ai_1 s0 s1 s2 supply_o21ai_1 0 sg13g2_o21ai_1
vor3_1 supply_or3_1 0 {vdd}
xor3_1 out_or3_1 s0 s1 s2 supply_or3_1 0 sg13g2_or3_1
vtiehi supply_tiehi 0 {vdd}
xtiehi out_tiehi supply_tiehi 0 sg13g2_tiehi
vxnor2_1 supply_xnor2_1 0 {vdd}
xxnor2_1 out_xnor2_1 s0 s1 supply_xnor2_1 0 sg13g2_xnor2_1
vxor2_1 supply_xor2_1 0 {vdd}
xxor2_1 out_xor2_1 s0 s1 supply_xor2_1 0 sg13g2_xor2_1

* the flip-flop walks its held states in a transient, 20 us a slot; the
* clock moves 2 us after D and RESET_B, so no edge races another
vclk clk 0 pwl(0 0 42u {0} 42.001u {vdd} 82u {vdd} 82.001u {0} 122u {0} 122.001u {vdd} 162u {vdd} 162.001u {0} 222u {0} 222.001u {vdd})
vd d 0 pwl(0 0 20u {0} 20.001u {vdd} 60u {vdd} 60.001u {0} 100u {0} 100.001u {vdd} 140u {vdd} 140.001u {0} 180u {0} 180.001u {vdd} 200u {vdd} 200.001u {0} 240u {0} 240.001u {vdd})
vreset reset_n 0 pwl(0 0 80u {0} 80.001u {vdd})
vdfrbpq_1 supply_dfrbpq_1 0 {vdd}
xdfrbpq_1 q clk d reset_n supply_dfrbpq_1 0 sg13g2_dfrbpq_1

.control
set num_threads=1
op
let supply_level = v(supply_inv_1)
set high = "$&supply_level"
echo "pins sg13g2_a21o_1 A1 A2 B1"
echo "pins sg13g2_a21oi_1 A1 A2 B1"
echo "pins sg13g2_a21oi_2 A1 A2 B1"
echo "pins sg13g2_a221oi_1 A1 A2 B1 B2 C1"
echo "pins sg13g2_a22oi_1 A1 A2 B1 B2"
echo "pins sg13g2_and2_1 A B"
echo "pins sg13g2_buf_1 A"
echo "pins sg13g2_buf_2 A"
echo "pins sg13g2_buf_4 A"
echo "pins sg13g2_inv_1 A"
echo "pins sg13g2_inv_2 A"
echo "pins sg13g2_inv_4 A"
echo "pins sg13g2_inv_8 A"
echo "pins sg13g2_mux2_1 A0 A1 S"
echo "pins sg13g2_nand2_1 A B"
echo "pins sg13g2_nand2_2 A B"
echo "pins sg13g2_nand2b_1 A_N B"
echo "pins sg13g2_nand2b_2 A_N B"
echo "pins sg13g2_nand3_1 A B C"
echo "pins sg13g2_nand3b_1 A_N B C"
echo "pins sg13g2_nand4_1 A B C D"
echo "pins sg13g2_nor2_1 A B"
echo "pins sg13g2_nor2_2 A B"
echo "pins sg13g2_nor2b_1 A B_N"
echo "pins sg13g2_nor2b_2 A B_N"
echo "pins sg13g2_nor3_1 A B C"
echo "pins sg13g2_nor3_2 A B C"
echo "pins sg13g2_nor4_1 A B C D"
echo "pins sg13g2_o21ai_1 A1 A2 B1"
echo "pins sg13g2_or3_1 A B C"
echo "pins sg13g2_tiehi"
echo "pins sg13g2_xnor2_1 A B"
echo "pins sg13g2_xor2_1 A B"
set index = 0
repeat 32
  let level = $high * (floor($index / 1) - 2 * floor($index / 2))
  alter vs0 dc = $&level
  let level = $high * (floor($index / 2) - 2 * floor($index / 4))
  alter vs1 dc = $&level
  let level = $high * (floor($index / 4) - 2 * floor($index / 8))
  alter vs2 dc = $&level
  let level = $high * (floor($index / 8) - 2 * floor($index / 16))
  alter vs3 dc = $&level
  let level = $high * (floor($index / 16) - 2 * floor($index / 32))
  alter vs4 dc = $&level
  op
  let amps = -i(va21o_1)
  echo "leak sg13g2_a21o_1 $index $&amps"
  let amps = -i(va21oi_1)
  echo "leak sg13g2_a21oi_1 $index $&amps"
  let amps = -i(va21oi_2)
  echo "leak sg13g2_a21oi_2 $index $&amps"
  let amps = -i(va221oi_1)
  echo "leak sg13g2_a221oi_1 $index $&amps"
  let amps = -i(va22oi_1)
  echo "leak sg13g2_a22oi_1 $index $&amps"
  let amps = -i(vand2_1)
  echo "leak sg13g2_and2_1 $index $&amps"
  let amps = -i(vbuf_1)
  echo "leak sg13g2_buf_1 $index $&amps"
  let amps = -i(vbuf_2)
  echo "leak sg13g2_buf_2 $index $&amps"
  let amps = -i(vbuf_4)
  echo "leak sg13g2_buf_4 $index $&amps"
  let amps = -i(vinv_1)
  echo "leak sg13g2_inv_1 $index $&amps"
  let amps = -i(vinv_2)
  echo "leak sg13g2_inv_2 $index $&amps"
  let amps = -i(vinv_4)
  echo "leak sg13g2_inv_4 $index $&amps"
  let amps = -i(vinv_8)
  echo "leak sg13g2_inv_8 $index $&amps"
  let amps = -i(vmux2_1)
  echo "leak sg13g2_mux2_1 $index $&amps"
  let amps = -i(vnand2_1)
  echo "leak sg13g2_nand2_1 $index $&amps"
  let amps = -i(vnand2_2)
  echo "leak sg13g2_nand2_2 $index $&amps"
  let amps = -i(vnand2b_1)
  echo "leak sg13g2_nand2b_1 $index $&amps"
  let amps = -i(vnand2b_2)
  echo "leak sg13g2_nand2b_2 $index $&amps"
  let amps = -i(vnand3_1)
  echo "leak sg13g2_nand3_1 $index $&amps"
  let amps = -i(vnand3b_1)
  echo "leak sg13g2_nand3b_1 $index $&amps"
  let amps = -i(vnand4_1)
  echo "leak sg13g2_nand4_1 $index $&amps"
  let amps = -i(vnor2_1)
  echo "leak sg13g2_nor2_1 $index $&amps"
  let amps = -i(vnor2_2)
  echo "leak sg13g2_nor2_2 $index $&amps"
  let amps = -i(vnor2b_1)
  echo "leak sg13g2_nor2b_1 $index $&amps"
  let amps = -i(vnor2b_2)
  echo "leak sg13g2_nor2b_2 $index $&amps"
  let amps = -i(vnor3_1)
  echo "leak sg13g2_nor3_1 $index $&amps"
  let amps = -i(vnor3_2)
  echo "leak sg13g2_nor3_2 $index $&amps"
  let amps = -i(vnor4_1)
  echo "leak sg13g2_nor4_1 $index $&amps"
  let amps = -i(vo21ai_1)
  echo "leak sg13g2_o21ai_1 $index $&amps"
  let amps = -i(vor3_1)
  echo "leak sg13g2_or3_1 $index $&amps"
  let amps = -i(vtiehi)
  echo "leak sg13g2_tiehi $index $&amps"
  let amps = -i(vxnor2_1)
  echo "leak sg13g2_xnor2_1 $index $&amps"
  let amps = -i(vxor2_1)
  echo "leak sg13g2_xor2_1 $index $&amps"
  let next = $index + 1
  set index = "$&next"
end

* held states of the flip-flop, the second half of each slot
tran 0.1u 260u
echo "pins sg13g2_dfrbpq_1 CLK D RESET_B Q"
meas tran amps avg i(vdfrbpq_1) from=10u to=20u
meas tran held find v(q) at=19u
let state = 0 + 0 * 2 + 0 * 4 + 8 * floor(held / $high + 0.5)
let amps = -amps
echo "leak sg13g2_dfrbpq_1 $&state $&amps"
meas tran amps avg i(vdfrbpq_1) from=30u to=40u
meas tran held find v(q) at=39u
let state = 0 + 1 * 2 + 0 * 4 + 8 * floor(held / $high + 0.5)
let amps = -amps
echo "leak sg13g2_dfrbpq_1 $&state $&amps"
meas tran amps avg i(vdfrbpq_1) from=50u to=60u
meas tran held find v(q) at=59u
let state = 1 + 1 * 2 + 0 * 4 + 8 * floor(held / $high + 0.5)
let amps = -amps
echo "leak sg13g2_dfrbpq_1 $&state $&amps"
meas tran amps avg i(vdfrbpq_1) from=70u to=80u
meas tran held find v(q) at=79u
let state = 1 + 0 * 2 + 0 * 4 + 8 * floor(held / $high + 0.5)
let amps = -amps
echo "leak sg13g2_dfrbpq_1 $&state $&amps"
meas tran amps avg i(vdfrbpq_1) from=90u to=100u
meas tran held find v(q) at=99u
let state = 0 + 0 * 2 + 1 * 4 + 8 * floor(held / $high + 0.5)
let amps = -amps
echo "leak sg13g2_dfrbpq_1 $&state $&amps"
meas tran amps avg i(vdfrbpq_1) from=110u to=120u
meas tran held find v(q) at=119u
let state = 0 + 1 * 2 + 1 * 4 + 8 * floor(held / $high + 0.5)
let amps = -amps
echo "leak sg13g2_dfrbpq_1 $&state $&amps"
meas tran amps avg i(vdfrbpq_1) from=130u to=140u
meas tran held find v(q) at=139u
let state = 1 + 1 * 2 + 1 * 4 + 8 * floor(held / $high + 0.5)
let amps = -amps
echo "leak sg13g2_dfrbpq_1 $&state $&amps"
meas tran amps avg i(vdfrbpq_1) from=150u to=160u
meas tran held find v(q) at=159u
let state = 1 + 0 * 2 + 1 * 4 + 8 * floor(held / $high + 0.5)
let amps = -amps
echo "leak sg13g2_dfrbpq_1 $&state $&amps"
meas tran amps avg i(vdfrbpq_1) from=170u to=180u
meas tran held find v(q) at=179u
let state = 0 + 0 * 2 + 1 * 4 + 8 * floor(held / $high + 0.5)
let amps = -amps
echo "leak sg13g2_dfrbpq_1 $&state $&amps"
meas tran amps avg i(vdfrbpq_1) from=190u to=200u
meas tran held find v(q) at=199u
let state = 0 + 1 * 2 + 1 * 4 + 8 * floor(held / $high + 0.5)
let amps = -amps
echo "leak sg13g2_dfrbpq_1 $&state $&amps"
meas tran amps avg i(vdfrbpq_1) from=210u to=220u
meas tran held find v(q) at=219u
let state = 0 + 0 * 2 + 1 * 4 + 8 * floor(held / $high + 0.5)
let amps = -amps
echo "leak sg13g2_dfrbpq_1 $&state $&amps"
meas tran amps avg i(vdfrbpq_1) from=230u to=240u
meas tran held find v(q) at=239u
let state = 1 + 0 * 2 + 1 * 4 + 8 * floor(held / $high + 0.5)
let amps = -amps
echo "leak sg13g2_dfrbpq_1 $&state $&amps"
meas tran amps avg i(vdfrbpq_1) from=250u to=260u
meas tran held find v(q) at=259u
let state = 1 + 1 * 2 + 1 * 4 + 8 * floor(held / $high + 0.5)
let amps = -amps
echo "leak sg13g2_dfrbpq_1 $&state $&amps"
.endc
.end
