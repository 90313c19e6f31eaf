* ------------------------------------------------------------------------------
* testload.spice  switched 10 mA production test sink
* ------------------------------------------------------------------------------

.subckt testload vin vout gnd vref vdig load_on

* ---------------------------- input inverter ----------------------------------
XINP  load_b   load_on  vdig  vdig  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58    ps=4.58     $ 2x nmos for balanced edges
XINN  load_b   load_on  gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58    ps=2.58     $ small logic device

* ---------------------------- level shifter -----------------------------------
* The pull-downs get only 1.6 V of gate drive against up to 3.6 V on the
* loads, so the loads are long and narrow to let the latch flip at ss/-40 C.
XLSN1 shift_b  load_on  gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58     $ overpowers the pmos load
XLSN2 shift    load_b   gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58     $ overpowers the pmos load
XLSP1 shift_b  shift    vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2    ad=0.29  as=0.29  pd=2.58    ps=2.58     $ weak load
XLSP2 shift    shift_b  vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2    ad=0.29  as=0.29  pd=2.58    ps=2.58     $ weak load

* ---------------------------- gate driver -------------------------------------
XDRP  drive    shift_b  vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58    ps=4.58     $ ron negligible next to XRSL
XDRN  drive    shift_b  gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58    ps=2.58     $ ron negligible next to XRSL

* ---------------------------- edge shaping ------------------------------------
* About 245 kohm into 2 pF plus the sink gate gives 10-90 % current edges of
* 180 to 700 ns over the corners.
XRSL  drive    gate     gnd   sky130_fd_pr__res_xhigh_po w=0.35 l=36                                                   $ 245 kohm slew resistor
XCSL  gate     gnd            sky130_fd_pr__cap_mim_m3_1 w=32   l=32                                                   $ 2 pF, keeps the edge less process dependent

* ---------------------------- sink --------------------------------------------
* Short high_po segments keep the head resistance, which has no temperature
* coefficient, a large share of the total and narrow the corner spread.
XRA1  vout     a1       gnd   sky130_fd_pr__res_high_po  w=5.73 l=0.82                                                 $ 3 x 112 ohm string, 5 mA
XRA2  a1       a2       gnd   sky130_fd_pr__res_high_po  w=5.73 l=0.82                                                 $ 3 x 112 ohm string, 5 mA
XRA3  a2       sink     gnd   sky130_fd_pr__res_high_po  w=5.73 l=0.82                                                 $ 3 x 112 ohm string, 5 mA
XRB1  vout     b1       gnd   sky130_fd_pr__res_high_po  w=5.73 l=0.82                                                 $ 3 x 112 ohm string, 5 mA
XRB2  b1       b2       gnd   sky130_fd_pr__res_high_po  w=5.73 l=0.82                                                 $ 3 x 112 ohm string, 5 mA
XRB3  b2       sink     gnd   sky130_fd_pr__res_high_po  w=5.73 l=0.82                                                 $ 3 x 112 ohm string, 5 mA

* L=1 cuts the off leakage at ff/85 C to about 5 nA, and W=800 holds the
* on-resistance near 10 ohm at ss/85 C with only 2.2 V of gate drive.
XSW   sink     gate     gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5 w=800  l=1    ad=232   as=232   pd=1600.6  ps=1600.6

.ends testload
