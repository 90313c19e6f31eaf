* ------------------------------------------------------------------------------
* ea.spice  folded-cascode error amplifier, resistor-set gain
* ------------------------------------------------------------------------------

.subckt ea vin gnd vref vfb ib out

* bias mirrors
XMB1 ib ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA input diode
XMB2 pb ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA to the PMOS side
XMB3 pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS reference diode, the folding sources' unit
XMB4 pc ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA for the cascode bias
XMB5 pc pc vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long diode, cascode gate about 0.25 V below the fold nodes
XMB6 lev ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA for the output level

* input pair
* 60/2 each: in weak inversion like the bias core's gm device (10/2 at 1 uA),
* so the gain tracks RL over the bias resistor, 120 um2 for the offset and about
* 0.3 pF of input capacitance. 4 uA each buys the gm for 32 dB on an RL low
* enough for a 10 MHz output pole.
XM1 fold1 vfb tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ feedback side
XM2 fold2 vref tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ reference side
XM3 tail ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 8 uA tail

* folding sources and cascodes
* Each folding source is six separate units of the reference diode, 12 uA, so
* it stays above the whole 8 uA tail when the pair is driven to one side. A
* single wide device copies far below its width ratio in this kit's PMOS.
XM4a fold1 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the reference
XM4b fold1 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the reference
XM4c fold1 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the reference
XM4d fold1 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the reference
XM4e fold1 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the reference
XM4f fold1 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the reference
XM5a fold2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the reference
XM5b fold2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the reference
XM5c fold2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the reference
XM5d fold2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the reference
XM5e fold2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the reference
XM5f fold2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the reference
XM6 mir pc fold1 vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode, 8 uA at balance
XM7 out pc fold2 vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode, 8 uA at balance

* output mirror, no cascode for headroom at VIN 1.9 V
XM8 mir mir gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ long for output resistance well above RL
XM9 out mir gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ long for output resistance well above RL

* output load and its VIN-referenced level
* The gain is gm x RL. The pair's gm follows the bias resistor, so the gain is a
* resistor ratio. A lag section below RL adds about 8 dB at 10 kHz for the
* supply rejection there, where the pass device has only 0.4 V across it at
* 2.2 V. The level is a copy of the driver's input device at 1 uA, its
* current near 1 mA of load, which places the balance point there.
XR1 out lag gnd sky130_fd_pr__res_xhigh_po w=0.35 l=60 $ RL, 32 dB above 100 kHz, output pole near 12 MHz
XR2 lag lev gnd sky130_fd_pr__res_xhigh_po w=0.35 l=130 $ lag resistor, about 10 dB more gain below 15 kHz
* 8 pF, lag pole near 15 kHz and zero near 48 kHz. Sixteen 16 x 16 um units,
* 64 x 64 um in all, as the kit's MIM unit stops at 30 x 30 um.
XC1a lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1b lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1c lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1d lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1e lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1f lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1g lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1h lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1i lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1j lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1k lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1l lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1m lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1n lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1o lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1p lag lev sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XM10 lev lev vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ equal to the driver's input device
.ends ea
