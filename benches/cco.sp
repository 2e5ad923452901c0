liarra_cco testbench: frequency, supply currents, buffer edge, ring leakage and start-up

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=0.5n
.param ten=20u
.param tstop={ten + 12*50u*0.5n/iin}
.csparam tenable={ten}

* supplies
vdd vdd 0 {vdd}
vddi vddi 0 {vdd}
vddl vddl 0 {vdd}

* input current, 100 Gohm output resistance
iin vddi inode {iin}
rin vddi inode 100g
vin inode iin 0

* enable through the driving pin
ven ensource 0 pulse(0 {vdd} {ten} 1n 1n 1 2)
ren ensource en 10k

xcco iin en clkout vdd 0 liarra_cco

* next stage: one standard-cell input on its own supply
xload out clkout vddl 0 sg13g2_inv_1
xwire clkout 0 cparasitic c=2f
xnext out 0 cparasitic c=2f

.tran 20n {tstop} 0 100n

.control
set num_threads=1
save v(vdd) v(clkout) v(xcco.y) i(vdd) i(vin)
save @n.xcco.xmns1.nsg13_hv_nmos[ids] @n.xcco.xmns2.nsg13_hv_nmos[ids] @n.xcco.xmns3.nsg13_hv_nmos[ids]
save @n.xcco.xmns4.nsg13_hv_nmos[ids] @n.xcco.xmns5.nsg13_hv_nmos[ids]
save @n.xcco.xmpq0.nsg13_hv_pmos[ids] @n.xcco.xmpq1.nsg13_hv_pmos[ids] @n.xcco.xmpq2.nsg13_hv_pmos[ids]
save @n.xcco.xmpq3.nsg13_hv_pmos[ids] @n.xcco.xmpqd.nsg13_hv_pmos[ids]
save @n.xcco.xmpb1s.nsg13_hv_pmos[ids] @n.xcco.xmpb2s.nsg13_hv_pmos[ids] @n.xcco.xmpb3s.nsg13_hv_pmos[ids]
save @n.xcco.xmpzs.nsg13_hv_pmos[ids] @n.xcco.xmpks.nsg13_hv_pmos[ids] @n.xcco.xmpd.nsg13_hv_pmos[ids]
run

let mid = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* ring pull-down devices, and every path from vdd into the buffer
let iring = @n.xcco.xmns1.nsg13_hv_nmos[ids] + @n.xcco.xmns2.nsg13_hv_nmos[ids] + @n.xcco.xmns3.nsg13_hv_nmos[ids]
let iring = iring + @n.xcco.xmns4.nsg13_hv_nmos[ids] + @n.xcco.xmns5.nsg13_hv_nmos[ids]
let ibuffer = @n.xcco.xmpq0.nsg13_hv_pmos[ids] + @n.xcco.xmpq1.nsg13_hv_pmos[ids] + @n.xcco.xmpq2.nsg13_hv_pmos[ids]
let ibuffer = ibuffer + @n.xcco.xmpq3.nsg13_hv_pmos[ids] + @n.xcco.xmpqd.nsg13_hv_pmos[ids]
let ibuffer = ibuffer + @n.xcco.xmpb1s.nsg13_hv_pmos[ids] + @n.xcco.xmpb2s.nsg13_hv_pmos[ids] + @n.xcco.xmpb3s.nsg13_hv_pmos[ids]
let ibuffer = ibuffer + @n.xcco.xmpzs.nsg13_hv_pmos[ids] + @n.xcco.xmpks.nsg13_hv_pmos[ids] + @n.xcco.xmpd.nsg13_hv_pmos[ids]

* frequency over six settled periods, start-up to the end of the first full period
meas tran tfirst when v(clkout)=$&mid rise=2
meas tran tstart when v(clkout)=$&mid rise=5
meas tran tend when v(clkout)=$&mid rise=11
let period = (tend - tstart)/6
let freq_khz = 1e-3/period
let startup_periods = (tfirst - tenable)/period

* currents over the same whole periods
meas tran qsupply integ i(vdd) from=$&tstart to=$&tend
meas tran qinput integ i(vin) from=$&tstart to=$&tend
meas tran qbuffer integ ibuffer from=$&tstart to=$&tend
let iin_na = 1e9*qinput/(tend - tstart)
let icco_na = 1e9*(qinput - qsupply)/(tend - tstart)
let ibuf_na = 1e9*qbuffer/(tend - tstart)

* 10-90% edges at the input of the clkout driver
meas tran tfall90 when v(xcco.y)=$&high fall=6
meas tran tfall10 when v(xcco.y)=$&low fall=6
meas tran trise10 when v(xcco.y)=$&low rise=6
meas tran trise90 when v(xcco.y)=$&high rise=6
let edge_ns = 1e9*max(tfall10 - tfall90, trise90 - trise10)

* ring leakage with en low, against the five starving currents
meas tran ileak avg iring from=2u to=18u
meas tran iinput avg i(vin) from=2u to=18u
let leak_pct = 100*ileak/(5*iinput)

print freq_khz iin_na icco_na ibuf_na edge_ns startup_periods leak_pct
.endc

.end
