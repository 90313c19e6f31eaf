core_gain: error-amplifier gain through the drawn core
.include ../src/core.spice
.include ../src/bias.spice
.include ../src/pass.spice

.param vdd=3.3 vdig=1.8

* The bias block feeds the core, so the gain follows its resistor as in the
* macro, and the pass device loads the gate. Both stay schematics here.
xbias vin gnd vdig en enh enhb bgood iea iffwd idrv iwin bias
xcore vin gnd vout vref vfb enh enhb uv iea iffwd idrv gate ssen core
xpass vin gnd gate vout vfb gate gate ssen pass
XMW   iwin iwin gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* supplies, enable and reference
vsup vin 0 {vdd}
vdigs vdig 0 {vdig}
vens ens 0 {vdig}
ren ens en 1k
vuv uv 0 0
vrefs vref 0 1.2

* The output is held at 1.8 V through 1 Ohm and the divider node is driven
* from its own 1.2 V, so the error amplifier runs open loop at its balance point.
vouts vouts 0 1.8
rout vouts vout 1
vfbs vfbs 0 dc 1.2 ac 1
rfb vfbs vfb 1k

.control
set num_threads=1

* The operating point comes from a 400 us power-up transient, as in the loop
* bench, because Newton reaches false points of the poly resistors.
optran 0 0 0 100n 400u 0
op
ac dec 20 1k 100meg
let gain_db = db(v(xcore.eaout)/v(vfb))
meas ac gain_300k_db find gain_db at=3e5
meas ac gain_1meg_db find gain_db at=1e6
meas ac gain_5meg_db find gain_db at=5e6
echo "gain_db = $&gain_300k_db"
echo "gain_5meg_db = $&gain_5meg_db"
.endc
.end
