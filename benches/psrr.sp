psrr: supply rejection at 10 kHz and 10 mA
.include ../src/guestrail.spice

.param vdd=3.3 vdig=1.8

xdut vin gnd vout vref vdig en load_on pg uv ov guestrail

* supply with the AC stimulus, and reference
vsup vsup 0 dc {vdd} ac 1
rsup vsup vin 0.1
vdigs vdig 0 {vdig}
vrefs vrefs 0 1.2
rref vrefs vref 1k
vens ens 0 {vdig}
ren ens en 1k
vlos los 0 0
rlo los load_on 1k

* output capacitor, and the 10 mA load as a resistor to hold the operating point
cout vout cesr 100n
resr cesr 0 0.1
rload vout 0 180

.control
set num_threads=1

* The operating point comes from a 400 us power-up transient, the way the part
* starts. Newton and the stepping methods reached false points of the divider's
* poly resistors (hundreds of volts) or left the boost latched on.
optran 0 0 0 100n 400u 0
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
ac dec 20 100 10meg
let rejection = -db(v(vout)/v(vin))
meas ac psrr_db find rejection at=10k
meas ac psrr_100k_db find rejection at=100k
echo "psrr_db = $&psrr_db"

* rejection curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
.endc
.end
