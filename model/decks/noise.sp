noise: output-referred noise of the loop, VOUT forced at its 10 mA level
.include @HEADER@
.include @NETLIST@

.param vin_v=@VIN@ v_force=@VFORCE@

xbias vin gnd vdig en enh enhb bgood iea iffwd idrv iwin   bias
xcore vin gnd vout vref vfb enh enhb uv iea iffwd idrv gate ssen core
xpass vin gnd gate vout vfb gate gate ssen                       pass

vsup  vin 0 {vin_v}
vdigs vdig 0 {vdig}
vrefs vrefs 0 1.2
rref  vrefs vref 1k
vens  ens 0 {vdig}
ren   ens en 1k
* UV low arms the feed-forward stage, as in regulation
vuv   uv 0 0
vforce vout 0 dc {v_force} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point from a power-up transient, as the loop bench takes it
optran 0 0 0 100n 400u 0
op
let i_force = i(vforce)
echo "i_force = $&i_force"

* noise at the pass gate, referred to the forced VOUT
noise v(gate) vforce dec 20 10 100k
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
