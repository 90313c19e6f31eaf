window: power-good thresholds, and the outputs with EN low
.include ../src/guestrail.spice

.param vdd=3.3 vdig=1.8

* The window with its bias, fed by a swept VOUT in place of the regulator
xbias   vin gnd vdig en enh enhb bgood iea iffwd idrv iwin   bias
xwindow vin vsense gnd vref vdig enh bgood iwin pg uv ov    window
* the other bias outputs into the input diodes of their blocks
XMEA  iea   iea   gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFF  iffwd iffwd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDRV idrv  idrv  gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supplies and reference
vsup vin 0 {vdd}
vdigs vdig 0 {vdig}
vrefs vrefs 0 1.2
rref vrefs vref 1k

* VOUT: up through OV at 1 mV/us, down through UV, back, then EN low at 1.8 V and 2.0 V
vout vsrc 0 pwl(0 1.8 30u 1.8 230u 2.0 630u 1.6 830u 1.8 1000u 1.8 1100u 2.0 1200u 2.0)
rout vsrc vsense 10

* enable, then low from 850 us
vens ens 0 pwl(0 0 5u 0 5.1u {vdig} 850u {vdig} 850.1u 0)
ren ens en 1k

* output loads, a sequencer input each
cpg pg gnd 20f
cuv uv gnd 20f
cov ov gnd 20f

.control
set num_threads=1
save v(vsense) v(pg) v(uv) v(ov) v(vdig)
tran 100n 1200u
meas tran vdig_v find v(vdig) at=1u
meas tran t_ov when v(ov)=0.5*vdig_v rise=1 from=30u to=230u
meas tran t_uv when v(uv)=0.5*vdig_v rise=1 from=230u to=630u
meas tran v_ov find v(vsense) at=t_ov
meas tran v_uv find v(vsense) at=t_uv
let ov_threshold_pct = 100*(v_ov - 1.8)/1.8
let uv_threshold_pct = 100*(v_uv - 1.8)/1.8

* EN low must force PG = 0, UV = 1, OV = 0 inside and above the window
meas tran pg_in find v(pg) at=1000u
meas tran uv_in find v(uv) at=1000u
meas tran ov_in find v(ov) at=1000u
meas tran pg_hi find v(pg) at=1200u
meas tran uv_hi find v(uv) at=1200u
meas tran ov_hi find v(ov) at=1200u
let low = 0.2*vdig_v
let high = 0.8*vdig_v
let forced_ok = 1
if pg_in > low
  let forced_ok = 0
end
if pg_hi > low
  let forced_ok = 0
end
if ov_in > low
  let forced_ok = 0
end
if ov_hi > low
  let forced_ok = 0
end
if uv_in < high
  let forced_ok = 0
end
if uv_hi < high
  let forced_ok = 0
end
echo "uv_threshold_pct = $&uv_threshold_pct"
echo "ov_threshold_pct = $&ov_threshold_pct"
echo "en_low_forced = $&forced_ok"

* window sweep for the datasheet
set wr_singlescale
set wr_vecnames
wrdata window.txt v(vsense) v(pg) v(uv) v(ov)
.endc
.end
