* ------------------------------------------------------------------------------
* ffwd.spice  feed-forward common-gate sensor with track and arm
* ------------------------------------------------------------------------------

.subckt ffwd vin gnd vout enh enhb uv ib upb dn limb

* bias mirrors
XMB1 ib ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA input diode
XMB2 rep ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA replica bias
XMB3 pref ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA to the PMOS references
XMB4 pref pref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode

* replica and filter
* The replica sets the sense gate one Vsg below VOUT. The 3 us filter holds that
* gate through a load edge, so the sense device sees the edge at its source. The
* filter node drives only gates, and res_xhigh_po's voltage coefficient there gave
* operating points with 45 mV across the resistor and no current through it.
XM1 rep rep srep vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the sense device, own well on VOUT
XR1 rep filt gnd sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm, res_high_po for its linear model
XC1 filt gnd sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF, 3 us with the resistor
XM2 rep trk filt gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ track switch across the filter

* sleep
* The replica and sense sources are cut from VOUT and the filter is held at
* ground. On enable the replica charges the filter from below, quickly and with
* no current from VOUT in sleep. A filter left near VOUT would read as a deep dip
* when the stage is armed with VOUT still charged.
XM3 filt enhb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ filter to ground
XM4 rep enhb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica to ground
XM35 srep enhb vout vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica source switch, a few mV at 1 uA
XM36 ssen enhb vout vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense source switch, equal to the replica's

* common-gate sense
* The sense device and its replica sit in a well tied to VOUT. With the well on
* VIN, a 20 us VIN ramp moved their threshold faster than the filter follows,
* which read as a 45 mV dip and fired the pull-down boost.
XM5 sense filt ssen vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the replica, 1 uA at rest, own well on VOUT
XM6 sense sense gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense current diode

* threshold comparisons
* 25 mV in weak inversion is a factor of two in the sense current. The dip side
* trips when it falls below half its rest value, the rise side above twice.
XM7 xdn sense gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x2 of the sense current
XM8 xdn pref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA reference, trips at half
XM9 xup sense gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ x1 of the sense current
XM10 xup pref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA reference, trips at twice

* sleep levels of the comparison nodes, which float with the bias off
XM37 xdn enhb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds xdn low, no crowbar in the NAND
XM38 xup enh vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds xup high, no crowbar in the inverter

* dn = xdn and arm
XM11 dna xdn vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up, minimum size
XM12 dna arm vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up, minimum size
XM13 dna xdn dns gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-down, minimum size
XM14 dns arm gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-down, minimum size
XM15 dn dna vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the dn switch gate, 2x for a fast rise
XM16 dn dna gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the dn switch gate

* upb = not (not xup and arm)
XM17 upa xup vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum size
XM18 upa xup gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum size
XM19 upb upa vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up, minimum size
XM20 upb arm vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up, minimum size
XM21 upb upa ups gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-down, 2x to pull upb low fast
XM22 ups arm gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-down, 2x to pull upb low fast

* track latch
* Set while EN is low, cleared the first time UV falls with EN high. UV is a
* VDIG-level signal, so it is read by an NMOS against a weak source that only
* runs while enabled.
XM23 uvl uv gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ UV high pulls uvl low
XM24 uvl enhb uvs vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source only while enabled
XM25 uvs pref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak source, about 0.1 uA
XM26 trkb trk vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak latch inverter
XM27 trkb trk gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak latch inverter
XM28 trk trkb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak latch inverter
XM29 trk trkb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak latch inverter
XM30 trkb enhb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set while disabled
XM31 trk uvl clr gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clear when UV is low
XM32 clr enh gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ and enabled
XM33 arm trk vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arm inverter, minimum size
XM34 arm trk gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arm inverter, minimum size

* limit relaxation
* Near dropout the pass device leaves saturation and needs far more replica
* current than the start-up limit allows. Once UV has stayed low for about
* 30 us, limb falls and the driver bypasses its limit. UV rising restores the
* limit at once, so start-up and overload stay limited.
XM39 relaxc uv gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset while UV is high
XM40 relaxc enhb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset while disabled
XM41 rlxs pref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak source, about 0.1 uA
XM42 relaxc enhb rlxs vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source only while enabled
XC2 relaxc gnd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, 30 us with the weak source
XM43 limb relaxc vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum size
XM44 limb relaxc gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum size
.ends ffwd
