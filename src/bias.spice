* ------------------------------------------------------------------------------
* bias.spice  constant-gm reference, EN level shifter, bias-good
* ------------------------------------------------------------------------------

.subckt bias vin gnd vdig en enh enhb bgood iea iffwd idrv iwin

* ------------------------------------------------------------------------------
* Enable level shifter
* ------------------------------------------------------------------------------

* en complement in the VDIG domain
XDIP   en_b       en         vdig       vdig sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ minimum, light load on en
XDIN   en_b       en         gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ minimum, light load on en

* latch
XLSN1  latch      en_b       gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ beats XLSP1 at VDIG 1.6 V, VIN 3.6 V
XLSN2  latch_b    en         gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ beats XLSP2 and the weak pull-up
XLSP1  latch      latch_b    vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=2   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ weak, loses to the NMOS side
XLSP2  latch_b    latch      vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=2   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ weak, loses to the NMOS side
XLSK   latch      latch_b    gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ holds latch low with VDIG absent

* A weak pull-up gated by en itself sets the latch low whenever en is low, even
* with VDIG absent or while VIN ramps. It leaks up to 0.2 uA into XLSN2 while
* enabled, so it is two 20 um devices in series.
XLSW1  latch_weak en         vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ longest model bin, limits static current
XLSW2  latch_b    en         latch_weak vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ longest model bin, limits static current

* output drivers
XBAP   enhb       latch      vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ drives a few pF, skewed high
XBAN   enhb       latch      gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ skewed high
* enh is driven from a lightly loaded node so that it stays low while VIN
* is still below threshold.
XBXP   latch_buf  latch      vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ skewed high
XBXN   latch_buf  latch      gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  $ long, low subthreshold leakage
XBBP   enh        latch_buf  vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ drives a few pF, skewed low
XBBN   enh        latch_buf  gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ skewed low

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------

* The PMOS diode sits in the resistor branch and the NMOS diode in the other,
* so no branch stacks two diode drops. That keeps the core working at 1.9 V.
XPA    pgate      pgate      vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58 $ mirror unit, long for matching
XPB    ngate      pgate      vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58 $ mirror unit
XM1    ngate      ngate      gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=2   ad=2.9   as=2.9   pd=20.58 ps=20.58 $ gm reference device, weak inversion at 1 uA
XM2A   pgate      ngate      core_src   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=2   ad=2.9   as=2.9   pd=20.58 ps=20.58 $ K = 4 copies of XM1
XM2B   pgate      ngate      core_src   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=2   ad=2.9   as=2.9   pd=20.58 ps=20.58 $ K = 4 copies of XM1
XM2C   pgate      ngate      core_src   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=2   ad=2.9   as=2.9   pd=20.58 ps=20.58 $ K = 4 copies of XM1
XM2D   pgate      ngate      core_src   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=2   ad=2.9   as=2.9   pd=20.58 ps=20.58 $ K = 4 copies of XM1
XRB    core_src   gnd        gnd             sky130_fd_pr__res_xhigh_po   w=1.41 l=38                                  $ R_B, about 55 kOhm, sets 1 uA at tt

* disable
XSP    pgate      enh        vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ switch, minimum
XSN    ngate      enhb       gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ switch, minimum

* ------------------------------------------------------------------------------
* Current detector and start-up
* ------------------------------------------------------------------------------

* A half-size PMOS copy is compared with two degenerated copies of XM1 on four
* times R_B. The PMOS side wins only above about half the nominal current, so
* sense marks both bias-good and the end of start-up.
XPD    sense      pgate      vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=5   l=4   ad=1.45  as=1.45  pd=10.58 ps=10.58 $ half of XPA
XMDA   sense      ngate      detect_src gnd  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=2   ad=2.9   as=2.9   pd=20.58 ps=20.58 $ copy of XM1
XMDB   sense      ngate      detect_src gnd  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=2   ad=2.9   as=2.9   pd=20.58 ps=20.58 $ copy of XM1
XRD    detect_src gnd        gnd             sky130_fd_pr__res_xhigh_po   w=1.41 l=152                                 $ 4 x R_B, trip near half current
XSD    sense      enhb       gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ switch, minimum

* start-up injects into ngate while sense is low and draws nothing once running
XSU1   kick       enhb       vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  $ limits the kick to a few uA
XSU2   ngate      sense      kick       vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  $ limits the kick to a few uA

* bias-good driver
XBCP   sense_b    sense      vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ skewed high, keeps bgood low at power-up
XBCN   sense_b    sense      gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  $ long, low subthreshold leakage
XBDP   bgood      sense_b    vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ logic load only, skewed low
XBDN   bgood      sense_b    gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ skewed low

* ------------------------------------------------------------------------------
* Output currents, 1 uA each at tt
* ------------------------------------------------------------------------------

XO1    iea        pgate      vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 1:1 with XPA
XO2    iffwd      pgate      vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 1:1 with XPA
XO3    idrv       pgate      vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 1:1 with XPA
XO4    iwin       pgate      vin        vin  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 1:1 with XPA

.ends bias
