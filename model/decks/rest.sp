rest: VOUT settled in closed loop at a fixed load
.include @HEADER@
.include @NETLIST@

.param vin_v=@VIN@ iload_a=@ILOAD@

xbias vin gnd vdig en enh enhb bgood iea iffwd idrv iwin   bias
xcore vin gnd vout vref vfb enh enhb uv iea iffwd idrv gate ssen core
xpass vin gnd gate vout vfb gate gate ssen                       pass

vsup  vin 0 {vin_v}
vdigs vdig 0 {vdig}
vrefs vrefs 0 1.2
rref  vrefs vref 1k
vens  ens 0 pwl(0 0 5u 0 5.1u {vdig})
ren   ens en 1k
* UV low arms the feed-forward stage, as in regulation
vuv   uv 0 pwl(0 {vdig} 10u {vdig} 10.1u 0)

* output capacitor and load, from a discharged output
cout  vout cesr 100n
resr  cesr 0 0.01
.ic v(vout)=0 v(cesr)=0
iload vout 0 {iload_a}

.control
set num_threads=1
save v(vout)
tran 20n 80u
meas tran v_rest avg v(vout) from=70u to=80u
meas tran v_early avg v(vout) from=60u to=70u
.endc
.end
