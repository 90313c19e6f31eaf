* ------------------------------------------------------------------------------
* window.spice  power-good window comparator on VOUT
* ------------------------------------------------------------------------------

.subckt window vin vout gnd vref vdig enh bgood iwin pg uv ov

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
* 53 matched units of 0.69 x 47 um, about 23 kOhm each and 1.5 uA in all.
* Taps at 38/53 (uv) and 33/53 (ov) put 1.2 V on a tap at 1.674 V and 1.926 V.
* The tap ratio mismatch is under 0.1% at 3 sigma. The ladder is res_high_po
* because the taps only drive gates, and res_xhigh_po's voltage coefficient there
* let a transient step land past 200 V on a unit, where its model resistance
* turns negative and the ladder ran away to megavolts.

* upper segment, 15 units
XR1    vout     ladder1  gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR2    ladder1  ladder2  gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR3    ladder2  ladder3  gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR4    ladder3  ladder4  gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR5    ladder4  ladder5  gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR6    ladder5  ladder6  gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR7    ladder6  ladder7  gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR8    ladder7  ladder8  gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR9    ladder8  ladder9  gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR10   ladder9  ladder10 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR11   ladder10 ladder11 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR12   ladder11 ladder12 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR13   ladder12 ladder13 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR14   ladder13 ladder14 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR15   ladder14 tapuv    gnd sky130_fd_pr__res_high_po  w=0.69 l=47

* middle segment, 5 units
XR16   tapuv    ladder16 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR17   ladder16 ladder17 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR18   ladder17 ladder18 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR19   ladder18 ladder19 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR20   ladder19 tapov    gnd sky130_fd_pr__res_high_po  w=0.69 l=47

* lower segment, 33 units
XR21   tapov    ladder21 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR22   ladder21 ladder22 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR23   ladder22 ladder23 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR24   ladder23 ladder24 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR25   ladder24 ladder25 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR26   ladder25 ladder26 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR27   ladder26 ladder27 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR28   ladder27 ladder28 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR29   ladder28 ladder29 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR30   ladder29 ladder30 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR31   ladder30 ladder31 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR32   ladder31 ladder32 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR33   ladder32 ladder33 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR34   ladder33 ladder34 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR35   ladder34 ladder35 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR36   ladder35 ladder36 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR37   ladder36 ladder37 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR38   ladder37 ladder38 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR39   ladder38 ladder39 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR40   ladder39 ladder40 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR41   ladder40 ladder41 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR42   ladder41 ladder42 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR43   ladder42 ladder43 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR44   ladder43 ladder44 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR45   ladder44 ladder45 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR46   ladder45 ladder46 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR47   ladder46 ladder47 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR48   ladder47 ladder48 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR49   ladder48 ladder49 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR50   ladder49 ladder50 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR51   ladder50 ladder51 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR52   ladder51 ladder52 gnd sky130_fd_pr__res_high_po  w=0.69 l=47
XR53   ladder52 gnd      gnd sky130_fd_pr__res_high_po  w=0.69 l=47

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMB    iwin     iwin     gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA diode, twice the tail
XMD1   dis      enh      vin      vin   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic
XMD2   dis      enh      gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic

* ------------------------------------------------------------------------------
* Under-voltage comparator
* ------------------------------------------------------------------------------
* input pair
XMU1   udiode   vref     utail    gnd   sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 40 um2 each for about 7 mV offset at 3 sigma
XMU2   ufirst   tapuv    utail    gnd   sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ matched to the other input
XMU3   utail    iwin     gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 0.5 uA tail

* mirror load
XMU4   udiode   udiode   vin      vin   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=12   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ long for matching, short enough for VIN 1.9 V
XMU5   ufirst   udiode   vin      vin   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=12   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched to the diode

* The extra mirror current flows only while the fault is asserted,
* so release needs a few millivolts more at the tap than assertion.
XMU6   uhyst1   udiode   vin      vin   sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ stack of three for a few percent of the load
XMU7   uhyst2   udiode   uhyst1   vin   sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ stack
XMU8   uhyst3   udiode   uhyst2   vin   sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ stack
XMU9   ufirst   ufault   uhyst3   vin   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch

* The first-stage node is pulled to VIN while disabled to keep the second
* stage off, because its leakage reaches 0.1 uA at the fast hot corner.
XMU10  ufirst   enh      vin      vin   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ shutdown pull-up

* second stage, low while the fault is asserted
XMU11  ufault   ufirst   vin      vin   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=12   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same size and current as the load
XMU12  ufault   iwin     gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.25 uA, half the tail
XMU13  ufault   dis      gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ holds the node low while iwin is off

* ------------------------------------------------------------------------------
* Over-voltage comparator
* ------------------------------------------------------------------------------
* input pair
XMO1   odiode   tapov    otail    gnd   sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 40 um2 each for about 7 mV offset at 3 sigma
XMO2   ofirst   vref     otail    gnd   sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ matched to the other input
XMO3   otail    iwin     gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 0.5 uA tail

* mirror load
XMO4   odiode   odiode   vin      vin   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=12   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ long for matching, short enough for VIN 1.9 V
XMO5   ofirst   odiode   vin      vin   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=12   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched to the diode

* The extra mirror current flows only while the fault is asserted,
* so release needs a few millivolts more at the tap than assertion.
XMO6   ohyst1   odiode   vin      vin   sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ stack of three for a few percent of the load
XMO7   ohyst2   odiode   ohyst1   vin   sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ stack
XMO8   ohyst3   odiode   ohyst2   vin   sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ stack
XMO9   ofirst   ofault   ohyst3   vin   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch

* The first-stage node is pulled to VIN while disabled to keep the second
* stage off, because its leakage reaches 0.1 uA at the fast hot corner.
XMO10  ofirst   enh      vin      vin   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ shutdown pull-up

* second stage, low while the fault is asserted
XMO11  ofault   ofirst   vin      vin   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=12   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same size and current as the load
XMO12  ofault   iwin     gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.25 uA, half the tail
XMO13  ofault   dis      gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ holds the node low while iwin is off

* ------------------------------------------------------------------------------
* Output logic on VDIG
* ------------------------------------------------------------------------------
* Gates on VDIG take the VIN-level enh, bgood and fault nodes directly,
* because a high input at VIN turns the VDIG pull-up fully off.

* ok = enh and bgood
XL1    okn      enh      vdig     vdig  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic
XL2    okn      bgood    vdig     vdig  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic
XL3    okn      enh      okstack  gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic
XL4    okstack  bgood    gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic
XL5    ok       okn      vdig     vdig  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic
XL6    ok       okn      gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic

* uv = not (ufault and ok)
XL7    uv       ufault   vdig     vdig  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ output drive
XL8    uv       ok       vdig     vdig  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ output drive
XL9    uv       ufault   uvstack  gnd   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ output drive
XL10   uvstack  ok       gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ output drive

* ov = not (ofault or okn)
XL11   ovstack  ofault   vdig     vdig  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ output drive
XL12   ov       okn      ovstack  vdig  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ output drive
XL13   ov       ofault   gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ output drive
XL14   ov       okn      gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ output drive

* pg = ufault and ofault and ok
XL15   pgn      ufault   vdig     vdig  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic
XL16   pgn      ofault   vdig     vdig  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic
XL17   pgn      ok       vdig     vdig  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic
XL18   pgn      ufault   pgstack1 gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic
XL19   pgstack1 ofault   pgstack2 gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic
XL20   pgstack2 ok       gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic
XL21   pg       pgn      vdig     vdig  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ output drive
XL22   pg       pgn      gnd      gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ output drive

.ends window
