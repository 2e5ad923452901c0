* liarra noise of the core's output current at the ring's input
.include noise_setup.spice

vsupply vdd 0 {vdd}
xdrive iref coarse1 coarse0 fine3 fine2 fine1 fine0 vdd 0 liarra_drive coarse=3 fine={code}

* the ring is held by EN low, so the operating point is static while its
* input mirror still takes I_OUT
ven en_source 0 0
ren en_source en 10k

xladder iref coarse1 coarse0 fine3 fine2 fine1 fine0 vg1 vg2 vcas itail vdd 0 liarra_ladder
xcore vg1 vg2 vcas itail iout vdd 0 liarra_core
vprobe iout iin 0
xcco iin en clkout vdd 0 liarra_cco
xwire_vg1 vg1 0 cparasitic c=5f
xwire_vg2 vg2 0 cparasitic c=5f
xwire_vcas vcas 0 cparasitic c=5f
xwire_itail itail 0 cparasitic c=5f
xwire_iout iout 0 cparasitic c=5f
xwire_en en 0 cparasitic c=10f

* test current at the ring's input; input-referred noise is then the
* output current's own noise
itest 0 iout dc 0 ac 1

.control
set num_threads=1
op
let current = i(vprobe)
print current
noise v(iout) itest dec 10 0.1 1meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
