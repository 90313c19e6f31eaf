testmode: production test on transistors with the sequencer's gates
.include ../src/guestrail.spice

.param vdd=3.3 vdig=1.8 vref=1.2

xdut vin gnd vout vref vdig en load_on pg uv ov guestrail

* supplies and reference
vsup vsup 0 {vdd}
rsup vsup vin 0.1
vdigs vdig 0 {vdig}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

* output capacitor, no load besides the test load
cout vout cesr 100n
resr cesr 0 0.1
.ic v(vout)=0 v(cesr)=0

* tester: enable at 5 us, reset released at 3 us, TEST raised at 40 us once
* VOUT has settled from enable
vens ens 0 pwl(0 0 5u 0 5.1u {vdig})
ren ens en 1k
vclk clk 0 pulse(0 {vdig} 0.5u 1n 1n 499n 1u)
vrst rst_n 0 pwl(0 0 3u 0 3.001u {vdig})
vtest test 0 pwl(0 0 40u 0 40.001u {vdig})

* ---------------------------- sequencer gates ---------------------------------
* The gate-level netlist of the flow runs in Icarus. Its inputs are read at
* half VDIG, and its outputs come back as VDIG-level edges of 1 ns behind the
* output resistance of a small standard cell.
.model adc_vdig adc_bridge(in_low={vdig/2} in_high={vdig/2})
.model dac_vdig dac_bridge(out_low=0 out_high={vdig} t_rise=1n t_fall=1n)
.model seq_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/flow/testmode_gates.vvp"]

aadc  [clk rst_n test pg uv ov] [d_clk d_rst_n d_test d_pg d_uv d_ov] adc_vdig
aseq  [d_clk d_rst_n d_test d_pg d_uv d_ov] [d_load_on d_so d_busy]   seq_gates
adac  [d_load_on d_so d_busy] [load_drv so_drv busy_drv]               dac_vdig

rload load_drv load_on 500
rso   so_drv   so      500
rbusy busy_drv busy    500
cload load_on  0 20f
cso   so       0 20f
cbusy busy     0 20f
cpg   pg       0 5f
cuv   uv       0 5f
cov   ov       0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(pg) v(uv) v(ov) v(load_on) v(so) v(busy) v(vdig)
tran 10n 165u
wrdata testmode.txt v(vout) v(pg) v(uv) v(ov) v(load_on) v(so) v(busy)

* SO: the start bit's rising edge, then one bit a microsecond
meas tran vdig_v find v(vdig) at=1u
let half = vdig_v / 2
meas tran t_busy when v(busy)=$&half rise=1
meas tran t_start when v(so)=$&half rise=1
meas tran t_done when v(busy)=$&half fall=1
meas tran t_load_on when v(load_on)=$&half rise=1
meas tran t_load_off when v(load_on)=$&half fall=1
let bits = vector(11)
let k = 0
while k < 11
  let t_bit = t_start + (k + 0.5) * 1u
  set bit = "$&k"
  meas tran so_bit$bit find v(so) at=$&t_bit
  let bits[k] = so_bit$bit gt half
  let k = k + 1
end
echo "testmode: SO bits (start, pg uv ov load off, on, off again, pass) $&bits"
let pass = bits[0] * bits[10] * (t_done gt t_start)
echo "pass = $&pass"
let load_on_us = (t_load_off - t_load_on) / 1u
echo "load_on_us = $&load_on_us"
meas tran vout_min min v(vout) from=40u to=165u
meas tran vout_max max v(vout) from=40u to=165u
.endc
.end
