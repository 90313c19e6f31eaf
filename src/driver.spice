* ------------------------------------------------------------------------------
* driver.spice  class-AB pass-gate driver with current limit
* ------------------------------------------------------------------------------

.subckt driver vin gnd enh ib ea upb dn plim gate dem recent

* bias mirrors
XMB1 ib ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA input diode
XMB4 pup ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA to the pull-up reference
XMB5 pup pup vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pull-up reference diode, one 4 um finger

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
XR1 lim src gnd sky130_fd_pr__res_high_po w=0.69 l=17 $ 8 kOhm, holds the 10 mA crossover near 3 MHz
XM3 nd nd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ pull-down mirror diode
* XM12 beside the mirror diode takes about 22 parts of the input current for its
* one, up to the 3 uA of XM13, so at 0.1 mA the input device carries some 2 uA
* in place of 90 nA and holds the EA output low enough for the EA's output
* cascode at ff and 85 C. The split leaves the driver's gain at light load as it
* was. A fixed sink of 1 uA on nd raised it tenfold and left 21 deg of phase
* margin at 0.1 mA.
XM12 nd nd split gnd sky130_fd_pr__nfet_g5v0d10v5 w=55 l=0.5 nf=5 ad=9.57 as=9.57 pd=67.7 ps=67.7 $ split diode, 22 times the W/L of XM3
XM13 split ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 uA cap on the split, so heavy load adds little
XM4 gate nd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ half of the x8 pull-down into the replica
XM5 gate nd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ second half of the x8 pull-down

* class-AB boost
* dn adds three times the mirror diode's current to the pull-down, some 20 uA
* at 10 mA (3 mA more in the pass device), and upb sources about 210 uA. The
* pull-down scales with the error amplifier's demand, so it dies with it and
* cannot hold the pass device on against a VOUT above its level. The
* feed-forward comparators fire a few hundred ns into a load edge, after the
* error amplifier has started to move, so a stronger pull-down chattered after
* the rising edge (a fixed 100 uA gave 70 pulses at typical). A fingered PMOS copies about 0.75 of its finger count here, so the
* source has 140 fingers for a 2 uA reference.
XM6 dnb nd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.6 ps=30.6 $ three times the mirror diode, some 20 uA at 10 mA
XM7 gate dn dnb gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ dn switch
XM8a upp pup vin vin sky130_fd_pr__pfet_g5v0d10v5 w=280 l=0.5 nf=70 ad=40.6 as=40.6 pd=300 ps=300 $ 70 fingers of the reference
XM8b upp pup vin vin sky130_fd_pr__pfet_g5v0d10v5 w=280 l=0.5 nf=70 ad=40.6 as=40.6 pd=300 ps=300 $ 70 fingers of the reference
XM9 gate upb upp vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ upb switch

* demand for the pull-down boost
* dem is the foot of the feed-forward NAND that fires the pull-down boost. It
* sinks a copy of the mirror diode's current, so the boost fires only while
* the error amplifier asks for more than about 2 uA there (some 3 mA of load).
* XM21 doubles the copy while the boost runs, so the boost starts and stops
* cleanly and never sits part on.
XM14 dem  nd gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a fifth of the mirror diode
XM21 demh nd gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a fifth more while the boost runs
XM22 dem  dn demh gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold switch

* demand for the pull-up boost
* held falls while the pull-down mirror carries more than about 1.2 uA (some
* 1.5 mA of load) and recharges over a few us once it stops, so recent stays
* high through the tail of a falling load edge and is low at light load.
XM15 held nd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a twentieth of the mirror diode
XM16 held pup vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharge, about 60 nA
XM17 vin held vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ hold capacitor, inverted over the whole swing
XM20 held enh vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held high in sleep, so the inverter draws nothing
XM18 recent held vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum size
XM19 recent held gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum size

* shutdown: gate to VIN, limit off, EA output to VIN
* The EA's output, lag and level nodes hang on res_xhigh_po bodies while the
* bias is off. Without XM23 the operating point of one mismatch sample put the
* lag node at 872 V and the EA output at -1 V, and VOUT never regulated.
XM23 ea enh vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EA output at VIN in sleep
XM10 gate enh vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ holds the pass device off
XM11 plim enh vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the limit device
.ends driver
