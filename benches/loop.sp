loop: phase margin by double injection at the pass-device gate
.include ../src/guestrail.spice

.param vdd=3.3 vdig=1.8 iload=10m esr=0.01

* The blocks of the top level, with the probe between the driver's diode and
* the pass device's gates. Every path of the regulator stays in place.
xbias     vin gnd vdig en enh enhb bgood iea iffwd idrv iwin          bias
xcore     vin gnd vout vref vfb enh enhb uv iea iffwd idrv gdrv ssen       core
xpass     vin gnd gpass vout vfb gdrv gdrv ssen                            pass
xwindow   vin vout gnd vref vdig enh bgood iwin pg uv ov              window
xtestload vin vout gnd vref vdig load_on                              testload
vprobe gpass gdrv dc 0 ac 0
iinj gnd gdrv dc 0 ac 0

* supplies and reference
vsup vin 0 {vdd}
vdigs vdig 0 {vdig}
vrefs vrefs 0 1.2
rref vrefs vref 1k
vens ens 0 {vdig}
ren ens en 1k
vlos los 0 0
rlo los load_on 1k

* output capacitor, and the load as a resistor to hold the operating point
cout vout cesr 100n
resr cesr 0 {esr}
rload vout 0 {1.8/iload}

.control
set num_threads=1

* The operating point comes from a 400 us power-up transient, the way the part
* starts. Newton and the stepping methods reached false points of the divider's
* poly resistors (hundreds of volts) or left the boost latched on.
optran 0 0 0 100n 400u 0
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"

* voltage injection, then current injection
alter vprobe ac=1
alter iinj ac=0
ac dec 40 10 100meg
alter vprobe ac=0
alter iinj ac=1
ac dec 40 10 100meg

* return ratio from the two runs
let i1 = -ac1.i(vprobe)
let v1 = ac1.v(gpass)
let v2 = ac2.v(gdrv)
let i2 = -ac2.i(vprobe)
let y_pass = i1/v1
let g_net = (i2 - 1)/v2
let y_drv = i1 - g_net*v1
let loopgain = -(g_net + y_drv)/(y_drv + y_pass)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac dc_gain_db find gain_db at=10
meas ac crossover_hz when gain_db=0 fall=1
meas ac phase_cross find phase_deg at=crossover_hz
let phase_margin_deg = 180 + phase_cross
echo "dc_gain_db = $&dc_gain_db"
echo "crossover_hz = $&crossover_hz"
echo "phase_margin_deg = $&phase_margin_deg"

* loop gain curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_db phase_deg
.endc
.end
