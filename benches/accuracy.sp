accuracy: untrimmed VOUT error over line and load
.include ../src/guestrail.spice

.param vdd=3.3 vdig=1.8

xdut vin gnd vout vref vdig en load_on pg uv ov guestrail

* supply: 2.2 V, up to 3.6 V from 60 us and back from 420 us, in 20 us ramps
* that disturb VOUT less than its light-load discharge can correct
vsup vsup 0 pwl(0 2.2 60u 2.2 80u 3.6 420u 3.6 440u 2.2)
rsup vsup vin 0.1
vdigs vdig 0 {vdig}
vrefs vrefs 0 1.2
rref vrefs vref 1k

* enable, test load off
vens ens 0 pwl(0 0 5u 0 5.1u {vdig})
ren ens en 1k
vlos los 0 0
rlo los load_on 1k

* output capacitor and load: 0.1 mA, then 10 mA from 380 us. The load only
* rises, because at 0.1 mA a rise of VOUT decays at just 1 mV/us. The light
* load is held for at least 300 us after the feed-forward stage arms (the
* post step fails a run that arms later than 80 us), so that a sample whose
* boosts fire at rest has time to show how far they lift VOUT. The post step
* also counts the boosts at rest at 10 mA, from 390 to 420 us at 3.6 V and
* from 445 to 460 us at 2.2 V.
cout vout cesr 100n
resr cesr 0 0.1
* The divider's poly resistors can give a false operating point with VOUT
* several volts off, so the transient starts from a discharged output.
.ic v(vout)=0 v(cesr)=0
iload vout 0 pwl(0 0.1m 380u 0.1m 380.1u 10m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The feed-forward flags and its arm latch are kept for the count of boosts at
* rest, which covers every temperature and mismatch sample at 0.1 mA. The arm
* latch is named as Magic extracts it, so the bench needs the drawn core.
save v(vout) v(vin) v(xdut.xcore.dn) v(xdut.xcore.upb) v(xdut.xcore.xffwd_arm)
* The figures are settled levels, which do not depend on the time step, so the
* step may grow to 50 ns.
tran 50n 460u
wrdata accuracy.txt v(vout) v(vin) v(xdut.xcore.dn) v(xdut.xcore.upb) v(xdut.xcore.xffwd_arm)
meas tran v_light_low  avg v(vout) from=55u  to=60u
meas tran v_light_high avg v(vout) from=375u to=380u
meas tran v_heavy_high avg v(vout) from=415u to=420u
meas tran v_heavy_low  avg v(vout) from=455u to=460u
let settled = vector(4)
let settled[0] = v_light_low
let settled[1] = v_heavy_low
let settled[2] = v_heavy_high
let settled[3] = v_light_high
let error = 100*(settled - 1.8)/1.8
let error_high_pct = vecmax(error)
let error_low_pct = vecmin(error)
echo "error_high_pct = $&error_high_pct"
echo "error_low_pct = $&error_low_pct"
let error_hold_pct = error[3]
echo "error_hold_pct = $&error_hold_pct"
.endc
.end
