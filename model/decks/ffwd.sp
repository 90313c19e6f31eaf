ffwd: feed-forward current for a ramp of the forced VOUT, error amplifier held
.include @HEADER@
.include @NETLIST@

.param vin_v=@VIN@ v_rest=@VREST@ v_step=@VSTEP@ vfb_rest=@VFBREST@

* The core's feedback input is held at its rest level, so the error amplifier
* does not answer and the regulator's current is the feed-forward path's alone.
xbias vin gnd vdig en enh enhb bgood iea iffwd idrv iwin   bias
xcore vin gnd vout vref vfbh enh enhb uv iea iffwd idrv gate ssen core
xpass vin gnd gate vout vfb gate gate ssen                       pass
vfbs  vfbh 0 {vfb_rest}

vsup  vin 0 {vin_v}
vdigs vdig 0 {vdig}
vrefs vrefs 0 1.2
rref  vrefs vref 1k
vens  ens 0 pwl(0 0 5u 0 5.1u {vdig})
ren   ens en 1k

* UV low arms the stage some 20 us on, as in regulation
vuv   uv 0 pwl(0 {vdig} 10u {vdig} 10.1u 0)

* VOUT held at the 0.1 mA rest level, then ramped down over 300 ns at 60 us
vforce vout 0 pwl(0 1.85 5u 1.85 30u {v_rest} 60u {v_rest} 60.3u {v_rest - v_step})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vforce)
tran 2n 62u 50u 10n
wrdata ffwd.txt v(vout) i(vforce)
.endc
.end
