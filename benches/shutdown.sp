shutdown: VIN current with EN low
.include ../src/guestrail.spice

.param vdd=3.6 vdig=1.95

xdut vin gnd vout vref vdig en load_on pg uv ov guestrail

* supplies and reference
vsup vsup 0 {vdd}
rsup vsup vin 0.1
vdigs vdig 0 {vdig}
vrefs vrefs 0 1.2
rref vrefs vref 1k

* EN and test load held low
vens ens 0 0
ren ens en 1k
vlos los 0 0
rlo los load_on 1k

* output capacitor, discharged
cout vout cesr 100n
resr cesr 0 0.1
* The divider's poly resistors can give a false operating point with VOUT
* several volts off, so the transient starts from a discharged output.
.ic v(vout)=0 v(cesr)=0
rleak vout 0 10meg

.control
set num_threads=1
save i(vsup)
tran 100n 100u
meas tran i_off avg i(vsup) from=80u to=100u
let shutdown_ua = -1e6*i_off
echo "shutdown_ua = $&shutdown_ua"
.endc
.end
