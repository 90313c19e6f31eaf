* ------------------------------------------------------------------------------
* driver.spice  class-AB pass-gate driver with current limit
* ------------------------------------------------------------------------------

.subckt driver vin gnd enh ib ea upb dn plim gate

* bias mirrors
XMB1 ib ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA input diode

* current limit
* The limit block drives plim. Below the limit it holds plim at ground and this
* device is a switch; above it, plim rises and starves the input device.
XM1 lim plim vin vin sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=122.9 ps=122.9 $ limit device, a switch below the limit

* input device and ground-referenced pull-down
* The input device is half the replica finger and the pull-down mirror gains 8,
* so the gate follows the EA output with a gain of one to two at every load, and
* the input device keeps headroom under the clamp at 2.2 V and -40 C. Its source
* resistor lowers the driver's gain at heavy load only, where the input device
* carries several uA.
XM2 nd ea src vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ half the replica finger
XR1 lim src gnd sky130_fd_pr__res_high_po w=0.69 l=10.6 $ 5 kOhm
XM3 nd nd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ pull-down mirror diode
XM4 gate nd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ half of the x8 pull-down into the replica
XM5 gate nd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ second half of the x8 pull-down

* class-AB boost
* Mirrors of the feed-forward stage's two diodes, whose source resistors make
* these outputs expand the sensed current. At typical the pull-up rests near
* 3.5 uA and the pull-down near zero, and the 10 mA step gives peaks of some
* 150 uA down and 26 uA up. The pull-down rests below the pull-up, so the error
* amplifier always has some of the gate current to take back.
XM6 gate dn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ pull-down, 2.5 diodes
XM8 gate upb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ pull-up, 5 diodes

* feed-forward pull-down under the limit
* The limit acts through the input device, which the feed-forward mirror
* bypasses. Once the limit device starves and lim falls a PMOS threshold below
* VIN, the detector lifts limx and the clamp holds dn at ground.
XM13 limx lim vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector
XM14 limx ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA holds limx low
XM15 dn limx gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* shutdown: gate to VIN, limit off
XM10 gate enh vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ holds the pass device off
XM11 plim enh vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the limit device
.ends driver
