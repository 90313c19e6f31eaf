* ------------------------------------------------------------------------------
* ffwd.spice  feed-forward common-gate sensor with arm latch
* ------------------------------------------------------------------------------

.subckt ffwd vin gnd vout enh enhb uv ib upb dn

* bias mirrors
XMB1 ib   ib   gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA input diode
XMB3 pref ib   gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA to the PMOS references
XMB4 pref pref vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=14 l=16 nf=7 ad=4.06 as=4.06 pd=18.6 ps=18.6 $ reference diode, seven 2 um fingers of 0.14 uA
XMB5 pref enh  vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ references off in sleep

* coupling capacitor, split by layer
* The two MIM layers stay stacked in one area. The lower layer feeds the
* pull-down sense and the upper layer the pull-up sense, 20 pF each, so each
* sense node sits at the level its own loop needs.
XCCa vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCb vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCc vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCd vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCe vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCf vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCg vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCh vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCi vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCj vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCk vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCl vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCm vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCn vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCo vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCp vout sdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCDa sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDb sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDc sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDd sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDe sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDf sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDg sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDh sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDi sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDj sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDk sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDl sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDm sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDn sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDo sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDp sup vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25

* pull-down sense, NMOS common gate in a flipped follower
* A fall of VOUT draws current from sdn. The common-gate device passes it to
* ydn, and the PMOS shunt returns it to sdn, so sdn stays put and the shunt
* current grows without bound. The weak diode on ydn sets the loop gain near 19
* and keeps the ydn pole well above the loop's crossover on 20 pF.
XMN1 bn   bn   gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate bias, strong inversion, sdn near 0.3 V
XMN2 bn   pref vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=4  l=16 nf=2 ad=1.16 as=1.16 pd=6.58 ps=6.58 $ two reference fingers
XMN3 sdn  ib   gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA sink
XMN4 ydn  bn   sdn  gnd sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ common gate
XMN5 ydn  pref vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=8  l=16 nf=4 ad=2.32 as=2.32 pd=10.6 ps=10.6 $ four reference fingers, 0.57 uA
XMN6 ydn  ydn  vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ loop gain diode
* The enable ramp lifts sdn far above its level, and the sink alone would take
* some 100 us to bring it back at slow and -40 C. A diode catches it below an
* NMOS threshold, so it settles well within the arm delay.
XMN13 sdn sdn  gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ catch diode
XMN7 sdn  ydn  vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=2  l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shunt, 0.4 uA at rest

* pull-down output
* A copy of the shunt less a fixed sink leaves a few tens of nA in the diode at rest.
* The diode's source resistor makes the driver's mirror expand the signal, a
* few nA at rest and some 150 uA on the 10 mA step at typical.
XMN8 dn   ydn  vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=2  l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the shunt
XMN9 dn   ib   gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=4 ad=0.2 as=0.2 pd=2 ps=2 $ 0.35 uA taken off
XMN10 dn  dn   dns  gnd sky130_fd_pr__nfet_g5v0d10v5 w=4  l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of the driver's pull-down
XRN1 dns  gnd  gnd sky130_fd_pr__res_xhigh_po w=0.35 l=52 $ 300 kOhm
XMN11 dn  trk  gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds it off while unarmed
* The sense loses its bias at once when EN falls, ahead of the latch, so the
* enable itself also holds the drive off.
XMN12 dn  enhb gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ and while disabled

* pull-up sense, PMOS common gate in a flipped follower
* The mirror image of the pull-down sense: a rise of VOUT pushes current into
* sup, and the NMOS shunt sinks it without bound. The common gate is grounded
* and its well is on its own source.
XMP1 sup  pref vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=14 l=16 nf=7 ad=4.06 as=4.06 pd=18.6 ps=18.6 $ seven reference fingers, 1 uA
XMP2 yup  gnd  sup  sup sky130_fd_pr__pfet_g5v0d10v5 w=4  l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ common gate
XMP3 yup  ib   gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=1  l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA sink
XMP4 yup  yup  gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ loop gain diode
XMP5 sup  yup  gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=2  l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shunt, 0.47 uA at rest

* pull-up output
XMP6 upb  yup  gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=2  l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the shunt
XMP7 upb  pref vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=4  l=16 nf=2 ad=1.16 as=1.16 pd=6.58 ps=6.58 $ 0.29 uA given back
XMP8 upb  upb  ups  vin sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of the driver's pull-up
* Held at half the pull-down's resistor. The pull-up rests at some
* 0.2 uA, so a larger resistor raises its standing current into the gate
* (8 uA more of VIN current at 300 kOhm) and, at 0.1 mA, the loop's crossover.
XRP1 vin  ups  gnd sky130_fd_pr__res_xhigh_po w=0.35 l=26 $ 150 kOhm
XMP9 upb  arm  vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds it off while unarmed
XMP10 upb enh  vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ and while disabled

* arm latch
* Set while EN is low or UV is high. Cleared once UV has been low for some
* 20 us with EN high, so the stage never arms on the enable ramp or on the
* coasting after a start-up overshoot, and the sense nodes have settled after
* enable. UV rising disarms the stage, so it cannot hold back the recovery from
* a short. UV is a VDIG-level signal, so it is read by an NMOS against a weak
* source that only runs while enabled.
XM23 uvl uv gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ UV high pulls uvl low
XM24 uvl enhb uvs vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source only while enabled
XM25 uvs pref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak source, about 0.1 uA
XM26 trkb trk vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak latch inverter
XM27 trkb trk gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak latch inverter
XM28 trk trkb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak latch inverter
XM29 trk trkb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak latch inverter
XM30 trkb enhb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set while disabled
XM56 trkb uv gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ and while UV is high
XM31 trk uvl clr gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clear when UV is low
XM32 clr enh clr2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ and enabled
XM73 clr2 relaxc gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ and UV low for some 20 us
XM33 arm trk vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arm inverter, minimum size
XM34 arm trk gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arm inverter, minimum size

* arm delay
* The timer runs from UV falling, with a weak source into 2 pF, and clears the
* arm latch some 20 us later. UV rising or EN falling resets it at once.
XM39 relaxc uv gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset while UV is high
XM40 relaxc enhb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset while disabled
XM41 rlxs pref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak source, about 0.1 uA
XM42 relaxc enhb rlxs vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source only while enabled
XC2a relaxc gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2b relaxc gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2c relaxc gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2d relaxc gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends ffwd
