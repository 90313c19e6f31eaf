loadstep_mc: short record of the 0.1 to 10 mA step for the mismatch samples
.include ../src/guestrail.spice

.param vdd=3.3 vdig=1.8 esr=0.01

xdut vin gnd vout vref vdig en load_on pg uv ov guestrail

* supplies and reference
vsup vsup 0 {vdd}
rsup vsup vin 0.1
vdigs vdig 0 {vdig}
vrefs vrefs 0 1.2
rref vrefs vref 1k

* enable, test load off
vens ens 0 pwl(0 0 5u 0 5.1u {vdig})
ren ens en 1k
vlos los 0 0
rlo los load_on 1k

* output capacitor and load step
* Up to the rising edge the record is that of the loadstep bench. At typical
* the stage arms near 23 us and VOUT is within a few uV of its level by 80 us,
* and the falling edge comes once the 10 mA level has settled to some 3 uV.
cout vout cesr 100n
resr cesr 0 {esr}
* The divider's poly resistors can give a false operating point with VOUT
* several volts off, so the transient starts from a discharged output.
.ic v(vout)=0 v(cesr)=0
iload vout 0 pwl(0 0.1m 85u 0.1m 85.1u 10m 110u 10m 110.1u 0.1m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(pg) v(vdig) v(vin) v(xdut.xcore.dn) v(xdut.xcore.upb) v(xdut.xcore.eaout)
tran 10n 130u
wrdata loadstep_mc.txt v(vout) v(pg) v(vdig) v(vin) v(xdut.xcore.dn) v(xdut.xcore.upb) v(xdut.xcore.eaout)
.endc
.end
