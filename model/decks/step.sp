step: regulator current after a fast step of the forced VOUT
.include @HEADER@
.include @NETLIST@

.param vin_v=@VIN@ v_rest=@VREST@ v_step=@VSTEP@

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

* VOUT held where the regulator delivers the 0.1 mA rest load, then stepped
* down in 100 ns at 60 us
vforce vout 0 pwl(0 1.85 5u 1.85 30u {v_rest} 60u {v_rest} 60.1u {v_rest - v_step})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vforce) v(xcore.dn)
tran 2n 64u 50u 10n
wrdata step.txt v(vout) i(vforce) v(xcore.dn)
.endc
.end
