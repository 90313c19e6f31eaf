divider: the feedback divider's operating point at the forced VOUT
.include @HEADER@
.include @NETLIST@

.param v_force=@VFORCE@

* VIN equal to VOUT and the gate at VIN leave every pass finger with no
* voltage across it, so the forced source carries the divider's current alone.
xpass vin gnd vin vout vfb vin vin ssen pass

vsup   vin 0 {v_force}
vforce vout 0 {v_force}

.control
set num_threads=1
op
let i_divider = -i(vforce)
let v_fb = v(vfb)
echo "i_divider = $&i_divider"
echo "v_fb = $&v_fb"
.endc
.end
