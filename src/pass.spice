* ------------------------------------------------------------------------------
* pass.spice  PMOS pass device, replica slice, feedback divider
* ------------------------------------------------------------------------------

.subckt pass vin gnd gate vout vfb sense isense ssen

* pass device, 150 fingers of 20 um
* 3000/0.5 gives 4 Ohm at gate 0.1 V (ss, 85 C) and gm x ro = 14 at 10 mA, VSD 0.4 V (ss, -40 C)
XM1 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=145 pd=2029 ps=2029 $ 50 fingers, shared drains
XM2 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=145 pd=2029 ps=2029 $ 50 fingers, shared drains
XM3 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=145 pd=2029 ps=2029 $ 50 fingers, shared drains

* replica slice
* One finger of the pass device, 1/150 of its current. Its drain is the driver's
* diode, so the gate pole rises with the load and the current limit reads it.
* The gate has its own port so that the loop bench can break the loop between
* the driver's diode and the pass device.
XM4 isense sense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ one pass finger

* limit sense replica
* One more finger with its drain on VOUT, so its share of the current holds in
* saturation, in triode and into a short. Its source resistor gives the limit's
* sense drop, some 30 mV at 25 mA.
XM5 vout gate ssen ssen sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ one pass finger, own well
XRS vin ssen gnd sky130_fd_pr__res_high_po w=5.73 l=2.1 $ 119 Ohm sense resistor

* feedback divider, VFB = 2/3 VOUT, 360 kOhm
* Six 60 kOhm units of w = 2.85 um, two above the tap and four below, for matching.
XR1 vout r12 gnd sky130_fd_pr__res_xhigh_po w=2.85 l=84 $ unit 60 kOhm
XR2 r12 vfb gnd sky130_fd_pr__res_xhigh_po w=2.85 l=84 $ unit 60 kOhm
XR3 vfb r34 gnd sky130_fd_pr__res_xhigh_po w=2.85 l=84 $ unit 60 kOhm
XR4 r34 r45 gnd sky130_fd_pr__res_xhigh_po w=2.85 l=84 $ unit 60 kOhm
XR5 r45 r56 gnd sky130_fd_pr__res_xhigh_po w=2.85 l=84 $ unit 60 kOhm
XR6 r56 gnd gnd sky130_fd_pr__res_xhigh_po w=2.85 l=84 $ unit 60 kOhm

* feed-forward capacitor across the upper resistor
* About twice the EA input capacitance, so VFB stays 2/3 VOUT above the 4 to 8 MHz divider pole.
XC1 vout vfb sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
.ends pass
