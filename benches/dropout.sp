dropout: VIN - VOUT at 10 mA where VOUT has fallen 2%
.include ../src/guestrail.spice

.param vdd=3.3 vdig=1.8

xdut vin gnd vout vref vdig en load_on pg uv ov guestrail

* VIN held at 3.3 V, then ramped down to 1.8 V at 10 mV/us
vsup vsup 0 pwl(0 3.3 60u 3.3 210u 1.8)
rsup vsup vin 0.1
vdigs vdig 0 {vdig}
vrefs vrefs 0 1.2
rref vrefs vref 1k

* enable, test load off
vens ens 0 pwl(0 0 5u 0 5.1u {vdig})
ren ens en 1k
vlos los 0 0
rlo los load_on 1k

* output capacitor and 10 mA load
cout vout cesr 100n
resr cesr 0 0.1
* The divider's poly resistors can give a false operating point with VOUT
* several volts off, so the transient starts from a discharged output.
.ic v(vout)=0 v(cesr)=0
iload vout 0 10m

.control
set num_threads=1
save v(vout) v(vin)
tran 20n 210u
meas tran v_nominal avg v(vout) from=55u to=60u
meas tran t_drop when v(vout)=0.98*v_nominal fall=1 from=60u
meas tran v_in find v(vin) at=t_drop
meas tran v_out find v(vout) at=t_drop
let dropout_mv = 1000*(v_in - v_out)
echo "dropout_mv = $&dropout_mv"

* VIN sweep for the datasheet
set wr_singlescale
set wr_vecnames
wrdata dropout.txt v(vin) v(vout)
.endc
.end
