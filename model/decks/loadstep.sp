loadstep: the 0.1 to 10 mA step on the whole macro, dip only
.include @HEADER@
.include @NETLIST@
.include @TOP@

.param vin_v=@VIN@ esr=@ESR@

xdut vin gnd vout vref vdig en load_on pg uv ov guestrail

vsup  vsup 0 {vin_v}
rsup  vsup vin 0.1
vdigs vdig 0 {vdig}
vrefs vrefs 0 1.2
rref  vrefs vref 1k
vens  ens 0 pwl(0 0 5u 0 5.1u {vdig})
ren   ens en 1k
vlos  los 0 0
rlo   los load_on 1k

cout  vout cesr 100n
resr  cesr 0 {esr}
.ic v(vout)=0 v(cesr)=0
iload vout 0 pwl(0 0.1m 70u 0.1m 70.1u 10m)

.control
set num_threads=1
save v(vout)
tran 10n 76u
meas tran v_before avg v(vout) from=65u to=70u
meas tran v_min min v(vout) from=70u to=76u
let undershoot_mv = 1000 * (v_before - v_min)
echo "undershoot_mv = $&undershoot_mv"
.endc
.end
