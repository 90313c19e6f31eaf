iq: VIN current enabled with no load, from a preset VOUT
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
vens ens 0 pwl(0 0 2u 0 2.1u {vdig})
ren ens en 1k
vlos los 0 0
rlo los load_on 1k

* Output preset to 1.8 V, so the current is read from a settled loop and not
* from a coasting capacitor after a start-up overshoot.
cout vout cesr 100n
resr cesr 0 0.1
.ic v(vout)=1.8 v(cesr)=0

.control
set num_threads=1
save v(vout) i(vsup)
tran 100n 600u
meas tran v_start find v(vout) at=500u
meas tran v_end find v(vout) at=600u
meas tran i_on avg i(vsup) from=500u to=600u
let drift_mv = 1000*abs(v_end - v_start)
echo "drift_mv = $&drift_mv"
let iq_ua = -1e6*i_on

* An unsettled output voids the run: a missing vector is an ngspice error.
if drift_mv > 0.1
  echo "error: VOUT moved $&drift_mv mV over the last 100 us"
  print unsettled_output
else
  echo "iq_ua = $&iq_ua"
end
.endc
.end
