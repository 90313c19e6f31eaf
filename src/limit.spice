* ------------------------------------------------------------------------------
* limit.spice  output current limit from a source-sensed replica
* ------------------------------------------------------------------------------

.subckt limit vin gnd vref enh ib ssen plim

* bias mirrors of the driver's 1 uA diode
XMB1 cg   ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, sense side of the comparator
XMB2 plim ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, holds plim low below the limit
XMB3 tail ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA tail of the V-to-I amplifier

* threshold current, VREF over R1
* An NMOS pair at the reference's common mode forces VREF onto R1 through a
* PMOS, so the threshold is a resistor-defined current, not the bias. A PMOS
* keeps its gate low enough at 2.2 V and -40 C, where an NMOS follower would
* need its gate above VIN.
XM1 d1  vfl  tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ feedback side
XM2 d2  vref tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ reference side
XM3 d1  d1   vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
XM4 d2  d1   vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output
XM5 vfl d2   thr  thr sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control device, source on the threshold resistor
XR1 vfl foot gnd sky130_fd_pr__res_xhigh_po w=0.35 l=105 $ 600 kOhm, 2 uA
* The switch opens R1 while disabled. With the bias off d2 floats, and the
* control device would otherwise pass 2 uA from VIN through RT and R1.
XM6 foot enh  gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 1 kOhm at 2.2 V, moves the threshold 0.1%
* An open switch leaves both ends of R1 on junctions alone, and a false
* operating point can then hold kilovolts across its body on the model's
* spurious branch. A PMOS shorts R1 while disabled.
XM7 foot enh  vfl  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ smallest, only holds the two ends together
* Miller capacitor across the control device. A 0.13 pF load on d2 alone left
* the d2 and vfl poles close together and the loop rang at 8.5 MHz.
XC1 d2  vfl sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, splits the d2 and vfl poles

* threshold resistor and common-gate comparator
* The replica's source drop (ssen) is compared with the threshold current's drop
* across RT. Both sit a few tens of mV below VIN, so a common-gate PMOS pair
* compares them at any VOUT, a short included.
XRT vin thr gnd sky130_fd_pr__res_high_po w=0.69 l=36 $ 17 kOhm, 30 mV at the limit
XMA plim cg  thr  thr sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ threshold side, drives plim
XRB ssen sb gnd sky130_fd_pr__res_high_po w=0.69 l=36 $ equal to RT, so the comparator's own bias cancels
XMB cg   cg  sb   sb   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ sense side diode
.ends limit
