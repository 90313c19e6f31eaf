biasstart: the current reference starts on a slow VIN ramp with EN high
.include ../src/guestrail.spice

.param vdd=3.3 vdig=1.8

xbias vin gnd vdig en enh enhb bgood iea iffwd idrv iwin bias

* the bias outputs into the input diodes of their blocks, iea through a meter
vmeter iea ieam 0
XMEA  ieam  ieam  gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFF  iffwd iffwd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDRV idrv  idrv  gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWIN iwin  iwin  gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbgood bgood gnd 20f
cenh enh gnd 50f
cenhb enhb gnd 50f

* VIN ramps from 0 to the corner's supply in 1 ms, with EN already high
vsup vsup 0 pwl(0 0 1m {vdd} 1.2m {vdd})
rsup vsup vin 0.1
vdigs vdig 0 {vdig}
vens ens 0 {vdig}
ren ens en 1k

.control
set num_threads=1
save i(vmeter) v(bgood) v(vin)
tran 1u 1.2m
meas tran i_ea avg i(vmeter) from=1.15m to=1.2m
meas tran v_good find v(bgood) at=1.2m
meas tran v_in find v(vin) at=1.2m
let i_ea_ua = 1e6*i_ea
let started = 0
if i_ea_ua > 0.5
  if v_good > 0.8*v_in
    let started = 1
  end
end
echo "i_ea_ua = $&i_ea_ua"
echo "started = $&started"
.endc
.end
