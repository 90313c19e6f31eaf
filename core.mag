magic
tech sky130A
magscale 1 2
timestamp 1798015610
<< checkpaint >>
rect -1710 -1260 57420 25540
<< metal1 >>
rect 26800 22600 56160 23000
rect 29800 14800 30200 22600
rect 35800 14800 36200 22600
rect 41800 14800 42200 22600
rect 49800 15080 50200 22600
rect 53800 15080 54200 22600
rect 26800 0 27600 400
rect 45200 0 48400 400
rect 55880 120 56040 280
<< metal2 >>
rect -450 23728 47350 23750
rect -450 23672 -428 23728
rect -372 23672 47272 23728
rect 47328 23672 47350 23728
rect -450 23650 47350 23672
rect 26650 17228 47050 17250
rect 26650 17172 46972 17228
rect 47028 17172 47050 17228
rect 26650 17150 47050 17172
rect 26650 16828 47650 16850
rect 26650 16772 47572 16828
rect 47628 16772 47650 16828
rect 26650 16750 47650 16772
rect 26650 16428 46750 16450
rect 26650 16372 46672 16428
rect 46728 16372 46750 16428
rect 26650 16350 46750 16372
rect -450 15428 150 15450
rect -450 15372 -428 15428
rect -372 15372 150 15428
rect -450 15350 150 15372
rect 20 14920 180 15080
rect 20 7900 180 8060
rect 47850 6708 47950 6730
rect 47850 6652 47872 6708
rect 47928 6652 47950 6708
rect 45050 6628 45550 6650
rect 45050 6572 45472 6628
rect 45528 6572 45550 6628
rect 45050 6550 45550 6572
rect 45050 5828 45850 5850
rect 45050 5772 45772 5828
rect 45828 5772 45850 5828
rect 45050 5750 45850 5772
rect 47850 5050 47950 6652
rect 45050 4950 47950 5050
rect 45050 4228 46150 4250
rect 45050 4172 46072 4228
rect 46128 4172 46150 4228
rect 45050 4150 46150 4172
rect 20 3500 180 3660
<< via2 >>
rect -428 23672 -372 23728
rect 47272 23672 47328 23728
rect 46972 17172 47028 17228
rect 47572 16772 47628 16828
rect 46672 16372 46728 16428
rect -428 15372 -372 15428
rect 47872 6652 47928 6708
rect 45472 6572 45528 6628
rect 45772 5772 45828 5828
rect 46072 4172 46128 4228
<< metal3 >>
rect 45420 24120 45580 24280
rect 45720 24120 45880 24280
rect 46020 24120 46180 24280
rect 46320 24120 46480 24280
rect 47220 24120 47380 24280
rect -450 23728 -350 23750
rect -450 23672 -428 23728
rect -372 23672 -350 23728
rect -450 15428 -350 23672
rect -450 15372 -428 15428
rect -372 15372 -350 15428
rect -450 15350 -350 15372
rect 45450 6628 45550 24120
rect 45450 6572 45472 6628
rect 45528 6572 45550 6628
rect 45450 6550 45550 6572
rect 45750 5828 45850 24120
rect 45750 5772 45772 5828
rect 45828 5772 45850 5828
rect 45750 5750 45850 5772
rect 46050 4228 46150 24120
rect 46350 5005 46450 24120
rect 47250 23728 47350 24120
rect 47250 23672 47272 23728
rect 47328 23672 47350 23728
rect 46950 17228 47050 17250
rect 46950 17172 46972 17228
rect 47028 17172 47050 17228
rect 46650 16428 46750 16450
rect 46650 16372 46672 16428
rect 46728 16372 46750 16428
rect 46650 5450 46750 16372
rect 46950 6250 47050 17172
rect 47250 6490 47350 23672
rect 47550 16828 47650 16850
rect 47550 16772 47572 16828
rect 47628 16772 47650 16828
rect 47550 6970 47650 16772
rect 47550 6870 48550 6970
rect 47850 6708 48550 6730
rect 47850 6652 47872 6708
rect 47928 6652 48550 6708
rect 47850 6630 48550 6652
rect 47250 6390 48550 6490
rect 46950 6150 48550 6250
rect 46650 5350 48550 5450
rect 46350 4905 48550 5005
rect 46050 4172 46072 4228
rect 46128 4172 46150 4228
rect 46050 4150 46150 4172
rect 55930 2180 56090 2340
<< metal4 >>
rect 20 22060 180 22220
use driver  xdriver
timestamp 1798015609
transform 1 0 48400 0 1 0
box 0 0 7760 15480
use ea  xea build/layout
timestamp 1798015608
transform 1 0 27600 0 1 0
box 0 0 17600 15200
use ffwd  xffwd build/layout
timestamp 1798015609
transform 1 0 0 0 1 0
box 0 0 26800 23000
<< labels >>
rlabel metal1 55880 22720 56040 22880 0 vin
port 1 nsew
rlabel metal1 55880 120 56040 280 0 gnd
port 2 nsew
rlabel metal4 20 22060 180 22220 0 vout
port 3 nsew
rlabel metal3 45720 24120 45880 24280 0 vref
port 4 nsew
rlabel metal3 45420 24120 45580 24280 0 vfb
port 5 nsew
rlabel metal3 47220 24120 47380 24280 0 enh
port 6 nsew
rlabel metal2 20 14920 180 15080 0 enhb
port 7 nsew
rlabel metal2 20 7900 180 8060 0 uv
port 8 nsew
rlabel metal3 46020 24120 46180 24280 0 iea
port 9 nsew
rlabel metal2 20 3500 180 3660 0 iffwd
port 10 nsew
rlabel metal3 46320 24120 46480 24280 0 idrv
port 11 nsew
rlabel metal3 55930 2180 56090 2340 0 gate
port 12 nsew
<< end >>
