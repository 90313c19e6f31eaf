short: output shorted with 1 Ohm while regulating, then released
.include ../src/guestrail.spice

.param vdd=3.3 vdig=1.8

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

* output capacitor, 1 mA load, and a 1 Ohm short from 60 us to 90 us
cout vout cesr 100n
resr cesr 0 0.1
.ic v(vout)=0 v(cesr)=0
iload vout 0 1m
vshort ctrl 0 pwl(0 0 60u 0 60.1u 1 90u 1 90.1u 0)
sshort vout short ctrl 0 shorting
vsense short 0 0
.model shorting sw vt=0.5 vh=0.1 ron=1 roff=1g

.control
set num_threads=1
save v(vout) i(vsense) i(vsup)
tran 20n 160u
meas tran v_before avg v(vout) from=50u to=60u
meas tran i_short avg i(vsense) from=80u to=90u
meas tran i_peak min i(vsup) from=60u to=90u
meas tran i_inrush min i(vsup) from=5u to=50u
meas tran v_peak max v(vout) from=90u to=160u
meas tran v_after avg v(vout) from=150u to=160u
let short_ma = 1000*i_short
let supply_peak_ma = -1000*i_peak
let inrush_peak_ma = -1000*i_inrush
let recovery_overshoot_mv = 1000*(v_peak - v_after)
let recovery_error_mv = 1000*(v_after - v_before)
echo "short_ma = $&short_ma"
echo "supply_peak_ma = $&supply_peak_ma"
echo "inrush_peak_ma = $&inrush_peak_ma"
echo "recovery_overshoot_mv = $&recovery_overshoot_mv"
echo "recovery_error_mv = $&recovery_error_mv"
.endc
.end
