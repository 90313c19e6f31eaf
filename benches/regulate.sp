regulate: enable start-up, load step and line step
.include ../src/guestrail.spice

.param vdd=3.3 vdig=1.8
.param vline={vdd > 2.6 ? vdd - 0.4 : vdd + 0.4}

xdut vin gnd vout vref vdig en load_on pg uv ov guestrail

* supplies and reference
vsup vsup 0 pwl(0 {vdd} 160u {vdd} 161u {vline})
rsup vsup vin 0.1
vdigs vdig 0 {vdig}
vrefs vrefs 0 1.2
rref vrefs vref 1k

* enable, test load off
vens ens 0 pwl(0 0 5u 0 5.1u {vdig})
ren ens en 1k
vlos los 0 0
rlo los load_on 1k

* output capacitor and load: 1 mA, 0.1 mA, 10 mA, 1 mA
cout vout cesr 100n
resr cesr 0 0.1
* The divider's poly resistors can give a false operating point with VOUT
* several volts off, so the transient starts from a discharged output.
.ic v(vout)=0 v(cesr)=0
iload vout 0 pwl(0 1m 60u 1m 60.1u 0.1m 90u 0.1m 90.1u 10m 120u 10m 120.1u 1m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 20n 220u
wrdata regulate.txt v(vout)
.endc
.end
