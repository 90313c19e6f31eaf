* ------------------------------------------------------------------------------
* ffwd.spice  feed-forward common-gate sensor with arm latch
* ------------------------------------------------------------------------------

.subckt ffwd vin gnd vout enh enhb uv ib upb dn limb dem recent

* bias mirrors
XMB1 ib   ib   gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA input diode
XMB3 pref ib   gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA to the PMOS references
XMB4 pref pref vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=14 l=16 nf=7 ad=4.06 as=4.06 pd=18.6 ps=18.6 $ reference diode, seven 2 um fingers of 0.14 uA
XMB5 pref enh  vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ references off in sleep

* coupled common-gate sense
* VOUT reaches the sense source through 40 pF, and the source is fed by a fixed
* 8 fingers. Charge balance on the capacitor sets the sense current to exactly
* that at rest, whatever the sense threshold, so no replica has to match it.
* The sense gm over 40 pF gives a high-pass of about 2 us, which passes a load
* edge and follows slow moves of VOUT. The capacitor is 16 units of each MIM
* stacked in one area, because 20 pF missed the slow rise after the falling
* edge at 85 C. The upper unit has its top plate on the sense source, so the two
* share the metal4 plate on VOUT. The sense well is on its own source.
XCCa vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCb vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCc vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCd vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCe vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCf vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCg vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCh vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCi vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCj vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCk vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCl vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCm vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCn vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCo vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCp vout sen sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCDa sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDb sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDc sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDd sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDe sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDf sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDg sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDh sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDi sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDj sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDk sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDl sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDm sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDn sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDo sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCDp sen vout sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XMS  sen   pref vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 nf=8 ad=4.64 as=4.64 pd=20.6 ps=20.6 $ eight fingers, 1.14 uA
XM5  sense gnd  sen  sen sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1  ad=5.8  as=5.8  pd=40.6 ps=40.6 $ weak inversion, 2% per mV at typical
XM3  sen   enhb gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sleep level
* Sleep leaves the sense source at ground. Until the stage is armed, and only
* while the sense current is under its dip threshold, a precharge brings it up
* within a few us, so a re-enable with VOUT charged can arm soon.
XM53 preq  pref vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1  ad=2.9  as=2.9  pd=20.6 ps=20.6 $ precharge, about 10 uA
XM54 prer  arm  preq vin sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only while unarmed
XM55 sen   dnx  prer vin sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ and the sense current below its dip threshold
XM6  sense sense gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8  ad=2.9  as=2.9  pd=20.6 ps=20.6 $ sense current diode, low enough for the sense drain

* threshold comparisons
* Cascodes keep the copies' drains off the comparison nodes, and each node is
* read by one small device near its threshold, so tens of nA of difference
* swing it within a few hundred ns. The dip side trips below 7/8 of the rest
* current. The rise side runs 10/8 into a clamp and trips when the clamp current
* falls under half the detector's load, near 1.06 times the rest current.
XM7  xdnc  sense gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8  ad=2.9  as=2.9  pd=20.6 ps=20.6 $ x1 of the sense current
XM7C xdn   ib    xdnc gnd sky130_fd_pr__nfet_g5v0d10v5 w=8  l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode, wide for headroom at 2.2 V
XM8  xdn   pref  vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=14 l=16 nf=7 ad=4.06 as=4.06 pd=18.6 ps=18.6 $ seven fingers
XM9  xup   sense gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8  ad=2.9  as=2.9  pd=20.6 ps=20.6 $ x1 of the sense current
XM10 xup   pref  vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=16 nf=10 ad=5.8 as=5.8 pd=24.6 ps=24.6 $ ten fingers

* detectors
XM17 dnx   xdn   gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dip detector
XM18 dnx   pref  vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=2  l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one reference finger
XM48 xup   xup   gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=4  l=6  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clamp, long for matching
XM49 upa   xup   gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=8  l=6  ad=2.32 as=2.32 pd=16.6 ps=16.6 $ rise detector, two clamps wide
XM52 upa   pref  vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=6  l=16 nf=3 ad=1.74 as=1.74 pd=8.6 ps=8.6 $ three reference fingers
XM45 dip   dnx   vin  vin sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum size
XM46 dip   dnx   gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum size

* sleep levels, which float with the bias off
XM37 xdn   enhb  gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no dip
XM50 dnx   enhb  gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reads as a dip, so the stage cannot arm
XM51 upa   enhb  gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no rise

* dn = dip and arm and demand
* The NAND's pull-down ends on dem, a copy of the driver's mirror current,
* against a weak pull-up, so the boost fires only while the error amplifier
* asks for more than some 2 to 4 mA. A coast with the pass device off, or a dip
* comparator that trips at rest at light load, then cannot fire it.
XM11 dna dip vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up, minimum size
XM12 dna arm vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up, minimum size
XM61 dna pref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ demand threshold, about 0.4 uA
XM13 dna dip dns gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-down, minimum size
XM14 dns arm dem gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-down, minimum size
XM15 dn dna vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the dn switch gate, 2x for a fast rise
XM16 dn dna gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the dn switch gate

* upb = not (rise and arm and recent)
* recent comes from the driver and is high while the error amplifier asks for
* more than some 1.5 mA or did so in the last few us, which covers the tail of
* a falling load edge. At rest at light load it is low, so a rise comparator
* that trips at rest cannot cut the pass device off there.
XM19 upb upa vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up, minimum size
XM20 upb arm vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up, minimum size
XM62 upb recent vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up, minimum size
XM21 upb upa ups gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-down, 2x to pull upb low fast
XM22 ups arm upr gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-down, 2x to pull upb low fast
XM63 upr recent gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-down, 2x to pull upb low fast

* arm latch
* Set while EN is low or UV is high. Cleared once UV has been low for some
* 40 us with EN high and the sense current between its thresholds, so the stage
* never arms on the enable ramp or on the coasting after a start-up overshoot.
* Armed on a ramp, the rise side fought a 10 mA start-up at slow and -40 C,
* and armed on the coasting at 1 mA and 3.6 V it held the boosts in a limit
* cycle. The dip flag reads as a dip in sleep, so the latch cannot clear before
* the sense has settled after enable. UV rising disarms the stage, so it cannot
* hold back the recovery from a short. UV is a VDIG-level signal, so it is read
* by an NMOS against a weak source that only runs while enabled.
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
XM47 clr2 dnx clr3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ and the sense current above its dip threshold
XM58 clr3 upn clr4 gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ and under its rise threshold
XM73 clr4 relaxc gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ and UV low for some 40 us
XM59 upn upa vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum size
XM60 upn upa gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum size
XM33 arm trk vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arm inverter, minimum size
XM34 arm trk gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arm inverter, minimum size

* arm delay
* The timer runs from UV falling, with a weak source into 2 pF, and clears the
* arm latch some 40 us later. UV rising or EN falling resets it at once. Its
* limb output drove the first release's limit bypass and now drives nothing.
* At 0.1 mA a start-up overshoot coasts down at 1 mV/us for some 25 us, which
* takes 40 nA from the sense current. Armed on that coast at -40 C, mismatch in
* the sense mirror let it reach the dip threshold, and each boost set off the
* next, so the timer waits out the coast.
XM39 relaxc uv gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset while UV is high
XM40 relaxc enhb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset while disabled
XM41 rlxs pref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak source, about 0.05 uA
XM42 relaxc enhb rlxs vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source only while enabled
XC2a relaxc gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2b relaxc gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2c relaxc gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2d relaxc gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XM43 limb relaxc vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum size
XM44 limb relaxc gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum size
.ends ffwd
