startup: EN rising to VOUT within 2%, overshoot, inrush and re-enable
.include ../src/guestrail.spice

.param vdd=3.3 vdig=1.8 iout=1m

xdut vin gnd vout vref vdig en load_on pg uv ov guestrail

* supplies and reference
vsup vsup 0 {vdd}
rsup vsup vin 0.1
vdigs vdig 0 {vdig}
vrefs vrefs 0 1.2
rref vrefs vref 1k

* Enable at 5 us. EN falls at 90 us and rises again at 130 us, so the second
* start finds VOUT still charged and the feed-forward filter at its sleep level.
vens ens 0 pwl(0 0 5u 0 5.1u {vdig} 90u {vdig} 90.1u 0 130u 0 130.1u {vdig})
ren ens en 1k
vlos los 0 0
rlo los load_on 1k

* output capacitor and load
cout vout cesr 100n
resr cesr 0 0.1
* The divider's poly resistors can give a false operating point with VOUT
* several volts off, so the transient starts from a discharged output.
.ic v(vout)=0 v(cesr)=0
iload vout 0 {iout}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vsup) v(vin) v(xdut.xcore.dn) v(xdut.xcore.upb)

* start-up with 1 mA
tran 10n 200u
wrdata startup.txt v(vout) v(vin) v(xdut.xcore.dn) v(xdut.xcore.upb)
wrdata supply.txt v(vout) i(vsup)
meas tran v_final avg v(vout) from=80u to=90u
meas tran v_peak max v(vout) from=5u to=90u
meas tran i_peak min i(vsup) from=5u to=90u
let overshoot_1ma_mv = 1000*(v_peak - v_final)
let inrush_ma = -1000*i_peak
meas tran v_again max v(vout) from=130u to=200u
let reenable_overshoot_1ma_mv = 1000*(v_again - v_final)
echo "overshoot_1ma_mv = $&overshoot_1ma_mv"
echo "inrush_ma = $&inrush_ma"
echo "reenable_overshoot_1ma_mv = $&reenable_overshoot_1ma_mv"

* Start-up and re-enable with no load. Only the internal load discharges VOUT,
* so it has not settled by 90 us, and both rises are read from 1.8 V.
alterparam iout=0
reset
tran 10n 200u
meas tran v_peak0 max v(vout) from=5u to=90u
meas tran v_again0 max v(vout) from=130u to=200u
let overshoot_noload_mv = 1000*(v_peak0 - 1.8)
let reenable_overshoot_noload_mv = 1000*(v_again0 - 1.8)
echo "overshoot_noload_mv = $&overshoot_noload_mv"
echo "reenable_overshoot_noload_mv = $&reenable_overshoot_noload_mv"
.endc
.end
