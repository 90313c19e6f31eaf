loadstep: 0.1 to 10 mA step with 100 ns edges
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
cout vout cesr 100n
resr cesr 0 {esr}
* The divider's poly resistors can give a false operating point with VOUT
* several volts off, so the transient starts from a discharged output.
.ic v(vout)=0 v(cesr)=0
iload vout 0 pwl(0 0.1m 100u 0.1m 100.1u 10m 160u 10m 160.1u 0.1m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(pg) v(vdig) v(vin) v(xdut.xcore.dn) v(xdut.xcore.upb) v(xdut.xcore.eaout)
tran 10n 260u
wrdata loadstep.txt v(vout) v(pg) v(vdig) v(vin) v(xdut.xcore.dn) v(xdut.xcore.upb) v(xdut.xcore.eaout)
.endc
.end
