Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

1. Pass device with no model
----------------------------

A single pass-device instance of 3000 um stopped ngspice with "could not find a
valid modelname". The kit's pfet_g5v0d10v5 bins end near 1000 um of total width
for one instance. The pass device is now three instances of 1000 um in 50
fingers each.

2. False operating point of the divider
---------------------------------------

The first loop runs at 0.1 mA and 10 mA converged to VOUT = 3.3 V with the
feedback node at -1118 V. The res_xhigh_po model's voltage coefficient lets the
initial Newton iterations run away. The AC benches (loop, psrr) now skip those
iterations (``.option noopiter``), give node sets for the loop's nodes, and
hold the load as a resistor, which fixes the operating point.

3. Loop broken inside the driver's diode
----------------------------------------

The first loop bench broke the loop at the whole gate net, replica included. That
opened the driver's own diode loop, left its output at a high impedance, and read
76 dB of loop gain with a single pole. The replica slice now has its own gate
port, and the probe sits between the driver's diode and the pass device's gates.

4. Boost on re-enable with VOUT charged
---------------------------------------

Re-enabling after 40 us of sleep with no load drove VOUT from 1.81 V to 2.45 V,
where it stayed. In sleep the replica had pulled the filter node up to VOUT,
which the sense device read as a deep dip once UV fell and armed the stage, so
the pull-down boost stayed on for 4 us. In sleep the replica and sense sources
are now cut from VOUT and the filter node is held at ground. The rise on
re-enable fell to 21 mV (typical, no load), and what is left comes from the EA
and the driver waking at different times.

5. Current limit far below its ratio
------------------------------------

The dropout bench at typical and -40 C lost regulation below VIN = 2.7 V at
10 mA. The current limit held the driver's input device at 8 uA, where a 1 um
reference diode into a 42 um clamp was meant to give 42 uA. Narrow PMOS devices
of this kit copy far below their width ratio (15x for 42x at 27 C, 12x at
-40 C). The reference is now one 10 um finger of the clamp, and the limit was
set by simulation to 28 mA at typical (14 mA at slow and -40 C, 39 mA at fast
and 85 C).

6. Shutdown current from floating logic inputs
-----------------------------------------------

With EN low the core drew 3.3 uA from VIN at typical. With the bias off, the
feed-forward comparison nodes floated to mid-supply and the gates that read them
conducted through. Both nodes are now held at their idle rails while disabled,
and the core's shutdown current fell to 0.2 nA at typical.

7. Window ladder running away to megavolts
-------------------------------------------

At the fast corner and 85 C, VOUT climbed past VIN to 4.4 V after EN fell. At
the EN edge one transient step put a ladder unit of res_xhigh_po past 200 V,
where the model's voltage coefficient makes its resistance negative, and the
ladder ran away. Its taps drive only gates, so nothing held them. The ladder is
now res_high_po, whose model is linear, in units of 0.69 x 47 um. The
transient benches also start from a discharged output (``.ic``), since the same
model gave false operating points with VOUT several volts off.

8. Operating points that depended on the solver's path
-------------------------------------------------------

The loop bench gave two different answers at typical and 0.1 mA (76 deg or
45 deg of phase margin) depending on the operating-point options, and one of
them had the pull-up boost on, with 45 mV across the feed-forward filter
resistor and no current through it. That resistor was res_xhigh_po on a node
that drives only gates, like the window ladder. It is now res_high_po, and every
option tried since gives the same operating point, which matches the settled
transient.

9. Supply rejection at the slow corner
--------------------------------------

At slow, -40 C and 2.2 V the rejection at 10 kHz and 10 mA was 39 dB against
the specification's 45 dB. The pass device has only 0.4 V across it there, so
its output resistance is low, and the loop gain at 10 kHz was about 35 dB. A
lag section below the EA's load resistor (1.3 MOhm with 8 pF across it) adds
about 8 dB of gain at 10 kHz and leaves the 32 dB above 100 kHz. The
rejection at that corner rose to 46 dB.

10. Accuracy outliers at -40 C from the current limit
-----------------------------------------------------

The first accuracy run at -40 C read 3.9% (mean + 3 sigma) against 2%. Most
samples were within 1%, and the outliers came from two causes. At 2.2 V and
10 mA the pass device leaves saturation, needs far more replica current than at
its knee, and some samples met the start-up current limit, which pulled VOUT
1.6% low. The limit is now bypassed once UV has stayed low for about 30 us and
returns at once when UV rises. The other outliers were read 35 us after a step
from 10 to 0.1 mA, while VOUT was still discharging at 1 mV/us. The accuracy
bench now only raises the load, and ramps VIN over 20 us.

11. Phase margin lost to the limit bypass
-----------------------------------------

Bypassing the limit removed the clamp's small drop from the driver's input
device, which had acted as source degeneration. At typical and 10 mA the
crossover rose from 3.8 to 4.8 MHz and the phase margin fell to 39 degrees. An
8 kOhm source resistor now sets that gain at heavy load only, and the lag
capacitor was doubled so that its phase is spent below the 0.1 mA crossover.
The margin is 58 degrees or more at typical and at the fast corner.

12. Pull-down boost fired by a supply ramp
------------------------------------------

With the accuracy bench's 20 us ramp of VIN from 2.2 to 3.6 V at 0.1 mA, some
mismatch samples drove VOUT up to 3.55 V. The sense device and its replica had
their well on VIN, so the ramp raised their threshold faster than the 3 us
filter could follow. The sense device read that as a 45 mV dip, the pull-down
boost fired and, at 0.1 mA, VOUT had no way back down. Both devices now sit in a
well tied to VOUT, which removes VIN from their threshold.

13. Pull-up boost a quarter of its size
---------------------------------------

A check of the driver's boost currents found the pull-up at 76 uA at typical
where 300 uA was meant: a 100-finger PMOS copies about 0.75 of its finger count
from a 1 uA reference, and the bias current is lower again at the slow corner.
The reference is now 2 uA and the source has 400 fingers, which gives 630 uA at
typical and 350 uA at slow and -40 C. The load-step and start-up figures did
not move, because the boost rarely fires in those runs.

14. Feed-forward threshold set by a pair that cannot match
-----------------------------------------------------------

The first feed-forward stage compared the sense device with a replica of it,
both 4/1 um. A 16-seed run of that pair at typical gave 11 mV sigma between the
two, so a threshold low enough to fire on the 13 mV dip that the error
amplifier alone leaves would fire at rest in some parts. The replica and its
1 MOhm filter were replaced by a 20 pF capacitor from VOUT to the sense source,
which a fixed current feeds. Charge balance on the capacitor sets the sense
current to that current at rest, so only the current mirrors of the
comparisons are left to match.

15. Comparators too slow for a 10% overdrive
--------------------------------------------

With the coupled sense and plain current comparisons, a step of VOUT had to
exceed 12 to 16 mV before a boost fired, against 7 mV from the ratios alone.
At 1 uA a difference of a few tens of nA took microseconds to swing a
comparison node to mid-supply, while the high-pass of the coupled sense took the
difference away within about 1 us. The dip side now has a cascode on its copy
and a small NMOS detector that trips near its own threshold, and the rise side
runs 10/8 of the rest current into a diode clamp, read by a detector two clamps
wide. The steps that fire fell to 6 to 12 mV over the corners.

16. Chatter from a strong pull-down boost
-----------------------------------------

With the 100 uA pull-down boost (15 mA more in the pass device) the comparators
fired about 300 ns into the rising load edge, after the dip had turned. The
boost then overshot the new load, and the two boosts drove each other: 70
pull-down pulses after the rising edge and pull-up pulses at rest in the 10 mA
state, with the dip grown from 13.5 to 19.8 mV at typical. The pull-down boost
is now 20 uA and the pull-up about 210 uA, and each edge gives one pulse. A
50 uA pull-down gave two pulses on the rising edge.

17. Rise detector firing at rest over mismatch
----------------------------------------------

A rise detector and clamp of 4/2 and 2/2 um fired the pull-up boost at rest in
3 of 30 mismatch samples at typical, because their mismatch moved the trip
point by about the margin at rest. They are now 8/6 and 4/6 um, and no sample of
30 fires at rest.

18. Dip detector firing at rest at the slow corner
--------------------------------------------------

With a 2 um cascode on the dip side's copy, the copy sat in triode at 2.2 V and
-40 C, the comparison node rose and the pull-down boost was held on at rest. The
cascode is now 8 um wide, which leaves the copy its headroom.

19. Rise side silent at the fast corner
---------------------------------------

The sense device's current moves by about 2% per mV at typical but 1.7% at
85 C, and the overshoot at the fast corner rises slowly, so the pull-up boost
never fired there with the detector at 2.25 clamps. At two clamps wide it fires
on the falling edge at every corner, and no mismatch sample of 30 fires at rest.

20. Preset output discharged by the iq bench
--------------------------------------------

The iq bench preset both ends of the output capacitor to 1.8 V, which leaves
no charge on it, so the output started from 0 V and the bench read a start-up.
On the extracted core the start-up overshoot then coasted for longer than the
bench's settled window and voided the run. The ESR node is now preset to 0 V.

21. Boost held on at re-enable
------------------------------

With the coupled sense, re-enabling after 40 us of sleep with no load drove
VOUT 0.39 to 0.47 V high (design review F1). In sleep the dip flag read "no
dip", so the arm latch cleared as soon as UV fell, while the sense source was
still at ground and the sense current at zero, and the pull-down boost stayed
on for about 11 us. The dip flag now reads as a dip in sleep, and a precharge
brings the sense source up before the stage may arm.

22. Recovery from a short held back
-----------------------------------

After a 1 Ohm short the stage stayed armed, and the pull-up boost fired again
every few us while VOUT climbed back, so VOUT was still 0.54 V low 60 us after
the release (design review F2). UV rising now disarms the stage.

23. Boosts in a limit cycle at light load
-----------------------------------------

At slow, -40 C and 3.6 V the boosts alternated at rest with 1 mA (21 mV
peak to peak), and at 10 mA the rise side fought the end of the start-up ramp
(design review F3). With the pass device off after a start-up overshoot, VOUT
coasts down at 10 mV/us at 1 mA, which the high-pass reads as a dip. The stage
now arms only after UV has been low for some 20 us and with the sense current
between its thresholds, so it never arms on a ramp or on the coasting. A hold-off
of each boost by the other was tried first and left a limit cycle of the
pull-down boost alone.

24. Pull-up boost missing at the fast corner
--------------------------------------------

With 20 pF of coupling the pull-up boost did not fire on the falling edge at
85 C, and missed in 7 of 30 mismatch samples at typical (design review F4). The
overshoot there rises over about 1 us, which the 1 us high-pass attenuated. A
second MIM layer stacked on the first doubles the coupling to 40 pF in the same
area.

25. Resistors lost their implant in the core's GDS
---------------------------------------------------

Drawn in one Magic session with the core, the error amplifier's xhigh_po
segments came out of the core's GDS without their urpm layer, so LVS saw generic
poly and KLayout reported urpm width errors. Each block is now drawn in a Magic
of its own, and the core reads their GDS read-only.

26. Boosts silent on the extracted core
---------------------------------------

The first extraction gave 80 to 105 fF on each of the four comparison and
detector nodes, from tracks that spanned the whole reference row, and no boost
fired at typical. The reference fingers of each device are now grouped, the
detectors sit under them and each node has one short riser, which brought the
nodes to 13 to 31 fF. The boosts fire on both edges at every corner.

27. Runaway of the error amplifier's load resistors
---------------------------------------------------

On the extracted core, one accuracy sample at -40 C and the re-enable at the
fast corner drove VOUT to VIN. At a load or enable edge the error amplifier's
output was kicked below ground, and within a few hundred ns the lag node
between its two res_xhigh_po resistors ran to hundreds of volts, where the
model's voltage coefficient turns the body resistance negative. The same decks
run with Gear integration kept every node in range and gave normal figures
(0.28% error, 53 mV re-enable rise), so every simulation now uses
`method=gear`. The kick below ground comes from the extracted wiring and is
not yet traced to one aggressor.

28. Test load held on for 49 cycles
-----------------------------------

The first sequencer loaded each wait counter with 47 and then spent one more
cycle in the sample state, so LOAD_ON stayed high for 49 cycles and each sample
came a cycle late. The self-checking bench counts the cycles that LOAD_ON is
high and caught it. Both counters are now loaded with 46. The same slip is kept
as the planted logic fault.

29. Sequencer gates silent in the co-simulation
-----------------------------------------------

The first testmode deck ran the gates through d_cosim and nothing moved. Two
causes were found. A netlist without a timescale runs in Icarus with a unit of
1 s, so the analog time never advanced the Verilog. And d_cosim binds the first
node of its list to the top bit of the Verilog port vector. The wrapper module
now sets 1 ns / 1 ps and maps the vector with clk on its top bit.

30. The production test passes a part on a low reference
---------------------------------------------------------

With VREF at 1.10 V, VOUT sits 8% low (1.62 to 1.70 V over the test) and the production
test still reads pass at every corner. The window compares its ladder taps with
VREF, so its thresholds fall with the reference and VOUT stays inside them. The
macro has no reference other than VREF, so no change of the window can see
this case. The run stays in as the own row testmode_low_reference, listed as a
miss in signoff/pending. The window does catch an output that is low against
VREF: with VIN at 1.65 V the pass device is in dropout, VOUT is about 8% low
and the test reads fail (testmode_low_supply).

31. Model fitted with the start-up limit in place
-------------------------------------------------

The first model bench stepped the forced VOUT with UV held high, to keep the
feed-forward stage out of the fit. UV high also keeps the driver's start-up
current limit in force, which clipped the slow corner's steps at 12 mA, and
the prediction there came out 27% above the extracted load step. The steps now
run with UV low, as in regulation, so the stage is armed and the limit
bypassed. Each record is read up to 30 ns before its boost fired, and the
boost's extra current is taken from the smallest step that fired.

32. Model fit stuck at its first delay
--------------------------------------

The path's delay moves the simulated answer in whole 1 ns steps, so the
fitter's default finite differences saw no change and returned its starting
40 ns. The fit now steps each parameter by 5%.

33. Deeper load-step dip at fast and 85 C
-----------------------------------------

The 0.1 to 10 mA step dipped 25.1 mV at fast_hot against 14.7 mV at tt on the
extracted core, and the model fitted a path lag of 86 ns there against 12 ns.
The loadstep bench was rerun at both corners with the error amplifier's inner
nodes saved (ESR 10 mOhm). At 0.1 mA the driver's input PMOS carries only
about 90 nA (the replica's 0.7 uA over the pull-down mirror's gain of 8), and
at ff and 85 C its threshold is so low that the EA output must sit 0.48 V
below VIN to hold it there (0.70 V at tt). The EA output was 3.123 V with its
output cascode's source at 3.207 V, so the cascode had only 84 mV across it
(265 mV at tt) and ran in triode. The amplifier's gain collapsed at the light
load, VOUT sat 14.6 mV high at 0.1 mA (4.1 mV at tt) and settled only 0.8 mV
high at 10 mA, so the static load regulation alone was 13.8 mV against 5.1 mV
at tt. After the edge the EA output first had to leave its compressed region:
75 ns after the edge it had moved 74 mV against 185 mV at tt, and the gate
started to fall some 50 ns later than at tt. Most of the extra dip is that
static shift, and the rest is the slower start. The current-mode fast path of
entries 34 to 42 took the edge into the gate ahead of most of that, and on its
schematic fast_hot's dip fell to 8.9 mV. That path is not in this release
(entry 42), so the cause stands as traced here.

34. Sense node held at ground while unarmed
-------------------------------------------

Entries 34 to 37 and 39 to 41 concern the current-mode fast path kept at
commit 40bdf2e, which is not in this release (entry 42).

After enable the pull-down sense node (sdn) rests on its catch diode near 1 V
at slow and -40 C, and the 1 uA sink brings it down to its level of 0.19 V
only 27 us after UV falls, so the sense wakes about 44.2 us after the start
with a drive pulse 0.3 V above its rest level, 0.8 us ahead of the quiet time
that the start-up row watches. The catch diode was turned into a switch on the
latch output, so that sdn stayed at ground until the stage armed. At the arm
(35 us) the common-gate device woke fully on, the pull-down drive jumped to
1.94 V, VOUT rose 46 mV and the start-up settling time grew from 11.1 to 30.9 us
(limit 30). The diode was restored. The wake-up still ends 0.58 us ahead of
the watched window at slow and -40 C.

35. Weaker sense loop and a wider pull-down for the dip
-------------------------------------------------------

The 0.1 to 10 mA step dipped 11.6 mV at slow and -40 C and VOUT took 2.0 us
to settle within 5 mV. Halving the loop gain of the pull-down sense (its diode
at l = 2 um instead of 4 um) lowered the shunt current, so the drive rested at
0.24 V instead of 0.65 V, deeper in weak inversion, and moved 5 ns later. The
dip did not change (11.55 mV). A pull-down mirror of 16 um instead of 10 um
left it at 11.50 mV, because the driver's gate follows the EA output within
the driver's own bandwidth and gives back the charge of the pulse. The second
half of the dip is set by the EA and the driver, so both changes were undone.
The dip is now reduced by a lower driver source resistor (5 kOhm for 8 kOhm),
which raises the driver's gain at heavy load, and a pull-down expanding
resistor of 300 kOhm.

36. Larger pull-up resistor
---------------------------

With both expanding resistors at 450 kOhm the step dipped 7.4 mV and rose
6.6 mV at slow and -40 C, but the phase margin at 0.1 mA and 10 mOhm fell to
26 deg with the crossover at 1.6 MHz. At rest the pull-up diode carries some
0.18 uA, so its source resistor raises the small-signal gain of the path, and
at light load this path carries the loop above 1 MHz. With the pull-up
resistor at 150 kOhm and the pull-down at 450 kOhm the crossover was 244 kHz
(92 deg), and with both at 300 kOhm 896 kHz (71 deg).

At 300 kOhm the pull-up still cost too much. The dip at slow and -40 C fell
from 9.5 to 8.5 mV, and VOUT settled at once, because the step removes the
pull-up's standing current from the gate, and that current had grown. The same
growth raised the quiescent current at typical from 54.2 to 62.7 uA, and at
fast and 85 C with 0.2 Ohm of ESR the pull-up drive no longer rose 0.1 V above
its raised rest level on the falling load edge (no boost pulse). The pull-up
resistor stays at 150 kOhm.

With the pull-down resistor at 450 kOhm, VOUT rose 62.3 mV on re-enable with no
load at fast and 85 C (limit 60 mV), against 40.0 mV at 150 kOhm. At 300 kOhm
it rose 52.8 mV, and the dip at slow and -40 C was 9.9 mV against 9.5 mV at
450 kOhm. The pull-down resistor is 300 kOhm.

A pull-down resistor of 900 kOhm left VOUT unsettled within 5 mV by the end of
the record at slow and -40 C and was not kept.

37. Smaller shunt devices for a faster sense
--------------------------------------------

The pull-down drive moves 6 to 8 ns after the EA output on the rising load
edge at slow and -40 C. To speed up the sense loop, the shunt and its copy were
shrunk from 2/1 um to 1/0.5 um, once with the loop diode at l = 6 um and once
with the common-gate device's bias doubled. Both made the regulator oscillate
(dips of 340 and 400 mV with the drives pulsing throughout). The cause was not
traced. A short-channel shunt need not follow the l = 4 um diode by its W/L
ratio, which would raise the local loop gain, but this was not checked. Both
were undone, and the lead is still missed.

38. Current limit's V-to-I loop ringing at 8.5 MHz
--------------------------------------------------

A review run of the loop bench's operating point (tt, 10 mA, 10 mOhm) with a
0.5 ns time step showed the limit's V-to-I loop oscillating at 8.45 MHz from
zero to a steady amplitude within 2 us, with vfl swinging 0.85 to 1.69 V and
26 mV peak to peak reaching the pass gate. The benches' 10 ns steps hid it.
The loop had two poles close together: 0.13 pF on d2 against the amplifier's
output resistance, and the 600 kOhm resistor against the stray capacitance on
vfl, with the control device's gain of about 30 between them. The capacitor now
sits from d2 to vfl as a 0.5 pF Miller capacitor, which splits the poles. The
same 0.5 ns run holds vfl within 0.1 mV at tt, and a bench of the limit block
alone is quiet at all three corners.

39. Feed-forward pull-down past the current limit
-------------------------------------------------

The limit starves the driver's input device, but the feed-forward pull-down
reaches the pass gate through its own mirror. Into a 1 Ohm short at fast_hot
the pull-down held the gate near 0.4 V and the VIN current above 400 mA for
650 ns, though the limit device was off after 200 ns, and in a 40 Ohm overload
it carried 38 to 44 mA for some 3 us at slow_cold until UV disarmed the stage.
A PMOS on the limit device's drain then lifted a clamp onto dn once that drain
fell a threshold below VIN, which only happens while the limit acts, and the
VIN current into the short stayed above 50 mA for 170 ns at fast_hot. That
clamp belongs to the current-mode path and left with it (entry 42). The first
release's pull-down boost, which is in this release, sinks 20 uA from the gate,
3 mA in the pass device, and the short bench prints the peak as the short is
applied.

40. Fast path slower on the extracted core
------------------------------------------

The first drawing of the current-mode feed-forward stage put the error amplifier between
the stage and the driver, and the dn net carried 104 fF of wire. On the
extracted core at typical the pull-down drive then came 18 to 23 ns after the
error amplifier's first tenth (8 ns on the schematic), and with the pull-down
expander at 450 kOhm the loop fell into a limit cycle with VOUT near 3 V. The
dn diode rests at a few nA, so its node has an impedance of megohms and every
femtofarad of wire delays the drive. The driver now sits against the stage's
output rows, which cut the wire on dn to 33 fF, on upb from 84 to 51 fF and on
ydn from 63 to 29 fF, and the expander stays at 300 kOhm. Cutting the wire
capacitance in the extracted netlist showed that the loop settles only below
about 10 fF on dn, which the present floorplan cannot reach. The lead was still
4 to 27 ns on the extracted core (loadstep bench at the three corners, ESR 10
and 200 mOhm), and the dip with 10 mOhm of ESR was 11.8 to 13.2 mV against the
10 mV target. A faster start needs more rest
current in the dn diode, which the pull-down mirror would then put into the
gate at rest.

41. Pull-down drive still settling 70 us after enable
-----------------------------------------------------

With the current-mode path on the extracted core at typical and 10 mOhm of ESR
the loadstep bench counted one pull-down action in the 30 us of rest before the rising edge. The drive was
not a pulse: the pull-down sense node settles slowly after enable (its 1 uA
sink on 20 pF), so when the stage arms near 45 us the drive jumps to 0.515 V and
then falls to its rest level of 0.327 V over some 40 us, and VOUT moves 12 mV
peak to peak between 70 and 100 us. The window's mean is the rest level that the
bench compares with, so the drive's start in the window reads 132 mV above it.
The start-up row (2% in 30 us) was met. The model bench's own load step,
25 us after the stage armed, dipped 26 mV in the same state.

42. Current-mode fast path held back by the phase margin
--------------------------------------------------------

With the current-mode path drawn (entries 40 and 41), the loop bench on the
extracted core read 25.3 deg at tt and 20.1 deg at fast_hot at 1 mA with
10 mOhm of ESR, and 35.7 and 34.0 deg at 10 mA, against the specification's
45 deg. The schematic had given at least 51.4 deg. The pull-up diode rests at
some 0.2 uA, so its 150 kOhm source resistor gives the path small-signal gain
at rest, and the extra delay of the drawn nodes moved its phase inside the
crossover. A 75 kOhm pull-up resistor, tried on the extracted netlist, raised
tt at 1 mA to 49.3 deg and fast_hot at 10 mA only to 44.2 deg (47.2 deg at
46 kOhm), and the model bench's fit of the fall-rate path missed its own load
step by 24% at tt. With no time left to close the margin, the model and the
start after arming, the first release's feed-forward stage and driver were
restored beside the new current limit, and the current-mode path stays at
commit 40bdf2e for the next attempt. The fast path's own rows are measured on
the restored stage and listed in signoff/pending.

The path that is held back used NMOS and PMOS common-gate senses in
flipped-follower loops on two 20 pF halves of the coupling capacitor, with
copies of their shunt currents expanded by diodes with source resistors into
mirrors on the pass gate. Commit 40bdf2e keeps its src/ffwd.spice,
src/driver.spice, layout/ffwd.tcl, layout/driver.tcl and the model of its
fall-rate path. On the schematic it held the 0.1 to 10 mA step to 7.6 mV (tt),
9.9 mV (slow_cold) and 8.9 mV (fast_hot), against 11.9, 11.4 and 20.8 mV with
its outputs tied off (studies/ffwd_removed.sh on that commit). On the extracted
core its drive came 4 to 27 ns after the error amplifier's first tenth and the
dip with 10 mOhm of ESR was 11.8 to 13.2 mV.

43. Accuracy from DC operating points
-------------------------------------

The accuracy rows were to be read from DC operating points with resistive loads
(18 kOhm and 180 Ohm) at both line ends, to replace the 180 us transients. Run
at tt on mismatch samples 1 to 10 at -40, 27 and 85 C, 81 of the 120 points
needed gmin stepping and 10 of the 30 runs voided themselves: nine ended on a
false point with VOUT between 0 and 4.15 V (one with VFB at -559 V), and one
stopped on an overflow in the res_xhigh_po model. With gmin and source stepping
off, ngspice fell back to a short transient and returned points up to 2.4% off,
inside the 1.7 to 1.9 V window that voids a run. Node sets on some 25 inner
nodes still failed 16% of the points at -40 C. The accuracy bench therefore
stays a transient, with its time step allowed to grow to 200 ns: its figures
equal the 20 ns run's to the last printed digit at every corner and on every
sample tried, at a quarter of the CPU time. A 1 us step let sample 3 at -40 C
run away after the load edge (VFB at -1.6 V). With the new current limit, the
200 ns step let sample 24 at -40 C run away too (VOUT 235% low, in the
clean-clone CI run of commit 69c28f7), while 100, 50 and 20 ns gave the same
-0.3849%. The step is held at 50 ns, about half the CPU time of 20 ns. A
separate run of all 90 accuracy runs at 50 ns was clean, but the clean-clone CI
run of commit f3250a3 at 50 ns again had one sample at -40 C run away (-137%),
so the runaway is not a matter of the step alone. Entry 45 traces it to the
error amplifier's drawn load segments. The figures of both methods, on the
circuit of commit 79329de, are in doc/crossings.rst (run-time comparisons).

44. Shutdown current through the limit's V-to-I stage
-----------------------------------------------------

The shutdown bench read 1.79 uA at fast_hot with EN low (the stretch row's
limit is 1 uA, and the first release read 0.005 uA). With the bias off, the
limit's amplifier output d2 floats, and the control device can then pass
current from VIN through RT and the 600 kOhm R1. A PMOS that pulled d2 to VIN
while disabled brought the schematic back to 0.005 uA and was drawn, but in the
clean-clone CI run of commit fa00343 seven of the 90 accuracy runs at -40 C
stopped on an overflow in the res_xhigh_po model (ngspice "out of range for ^")
at both 50 and 20 ns steps, and the same deck without that device ran clean.
There was no time left in this change to find why, so the device was taken out
again and the shutdown current stays at 1.79 uA at fast_hot, printed as a missed
stretch row. The next attempt should cut the leak at R1 rather than hold d2.
Entry 48 does so. The overflows of commit fa00343 were not rerun, and the
segmented poly bodies of entry 45 are their likely seat.

45. Runaway in the error amplifier's drawn load segments
--------------------------------------------------------

The accuracy bench at tt and -40 C, mismatch sample 3 of the default draw, was
rerun on commit 9c97edc with signoff's settings (``signoff sim
signoff/guestrail.toml accuracy --corner tt --at temp=-40 --samples 3``, then
the same run.sp in ngspice with signoff's start-up file and every node saved).
It read error_low_pct = -236.22%, as in the clean-clone CI run. Nothing moved
before the fault: VIN had settled at 3.6 V at 80 us, the load was 0.1 mA, and
VOUT sat at 1.7974 V. In the one time step from 82.418 to 82.434 us the five
nodes between the drawn 10 um segments of RL (the error amplifier's load, six
segments of res_xhigh_po) left 2.81 V for -2.04e4, +246, +2.22e4, +1835 and
+864 V. The EA output jumped from 2.83 to 4.83 V, above VIN, the lag node fell
from 2.80 to -2.31 V and the level node from 2.58 to 0.30 V. The nodes of the
lag resistor's segments followed over the next steps to -67 to -788 V. By
100 us the inner nodes of RL stood at up to 3e7 V and grew to 1.6e8 V at the
end of the run. VOUT still regulated, because the driver's input device was
simply cut off by an EA output above VIN and the pass gate held its charge at
0.1 mA, so VOUT read 1.8068 V at 100 us. The 10 mA load edge at 100 us then
found no driver, and VOUT fell through 1.43 V at 105 us to -2.45 V at 180 us.
The divider, the limit's R1 and every other node of the macro stayed at their
levels, so the entry 43 attribution to the divider was wrong.

The cause is the res_xhigh_po body model, whose resistance falls with the
voltage across it and turns negative above about 130 V across a 10 um segment.
An inner node between two segments has nothing but the two bodies and about
1 fF of wire, so one Newton step that lands far off can settle on the model's
spurious branch, where the pair of segments then holds any voltage. A node on
a device terminal or a capacitor of some size cannot jump that way in one step.

46. Dip comparator firing at rest at -40 C
------------------------------------------

With the boosts at rest counted in every accuracy run (own row
ffwd_rest_accuracy), the default draw on the circuit with the unbroken EA load
(commit 69b4356) fired the pull-down boost after arming in 6 of the 30 samples
at -40 C (samples 2, 4, 7, 13, 14 and 30, one to four pulses each), and in none
at 27 or 85 C. Sample 7 fired at 34.6, 40.2, 45.6 and 51.2 us, at VIN = 2.2 V
and 0.1 mA. A nominal probe on the schematic at tt and -40 C read a sense
current of 0.824 uA against 0.741 uA in the seven reference fingers of the dip
comparison. The fingers carry 0.899 of the feed rather than 7/8, because the
comparison node rests low and gives them some 1.3 V more source-drain voltage
than the feed fingers, so the rest margin is about 10% before mismatch.

A threshold of 3/4 (eight diode fingers, six in the comparison) left all 30
samples at -40 C quiet, but the pull-down boost then fired on no load edge at
any corner or ESR end, which broke the own row ffwd_boost, so it was not kept.
The edge takes the sense current only a little beyond 7/8, and any change that
lowers the trip point spends the same margin.

Sample 2 at -40 C, rerun in ngspice with more nodes saved, showed that the
pulses were not fired at a flat rest. The start-up overshoot put VOUT at
1.828 V at 16 us, and at 0.1 mA it coasted down at 1.05 mV/us until about
39 us. Through the 40 pF that coast took some 40 nA (5%) from the sense current.
The stage armed at 32.5 us, in the middle of the coast, and in the samples whose
sense mirror sat low the coast crossed the dip threshold. Each boost lifted VOUT
and started a new coast, which is why sample 7 fired every 5.5 us. The arm
timer's weak source (XM41) was made twice as long (l = 16 um), so the stage now
arms some 40 us after UV falls, after the coast, as the arm latch was meant to.
With it the 30 samples at -40 C read no boost at rest and armed at 39.9 to
54.6 us (``signoff sim signoff/guestrail.toml accuracy --corner tt --at
temp=-40``, extracted core).

47. Guard-ring contacts of two unbroken bodies
----------------------------------------------

The EA's RL (60 um) and lag resistor (130 um), drawn as one body each for
entry 45, were first placed at the meander's 1.48 um pitch with their guard
rings sharing a side. Magic's full rules reported 191 contact spacing and
partial-overlap errors (licon.2), because bodies of different length get their
ring contacts at different places along the side. RL is now generated with no
contacts on that side, and its ring joins the lag resistor's through the
shared tap.

48. Shutdown leak cut at R1, and a false point with R1 open
-----------------------------------------------------------

The leak of entry 44 is cut at R1: an NMOS switch on enh (w = 4 um, under
1 kOhm at 2.2 V, which moves the threshold by about 0.1%) opens R1's lower end
while disabled, and R1 is drawn as one body of l = 105 um. The first extracted
shutdown run at slow_cold then read 292 uA, from an operating point with R1's
lower end at +460 V and the upper at -2046 V. The open switch left both ends
of R1 on reverse-biased junctions alone, and the solver found the body model's
spurious branch. A minimum PMOS on enh now shorts R1's ends while disabled.
The shutdown bench reads 0.0055 uA at fast_hot, 0.0007 uA at tt and 0.0003 uA
at slow_cold (``signoff sim signoff/guestrail.toml shutdown``, extracted core).

The start-up inrush, which no row holds yet, rose by 2 to 5 mA (29.7, 26.2 and
31.5 mA at tt, slow_cold and fast_hot, against 24.8, 21.4 and 29.3 mA). While
disabled, the limit's amplifier output now floats higher, the 0.5 pF Miller
capacitor holds about 1.9 V in place of 1 V, and the V-to-I loop recovers
while the pass device turns on, so the threshold drop peaks near 40 mV against
35.5 mV settled. Tying d2 to vfl or holding d2 at VIN while disabled was tried
on the extracted netlist and gave 37.6 and 34.9 mA at fast_hot, so neither was
kept. The soft-start bounds the inrush in its own right.

49. A fixed floor under the driver's input current
--------------------------------------------------

To give the EA's output cascode its headroom at 0.1 mA and fast_hot (entry
33), a fixed 1 uA sink was first put on the driver's mirror node, so that the
input device could never carry less than 1 uA. The EA output moved down as
intended, but the input device's gm at light load rose about tenfold while the
mirror into the gate still saw the whole change, so the driver's gain at
0.1 mA rose with it and the loop bench read 18.2 deg of phase margin at
fast_hot, 0.1 mA and 10 mOhm (extracted core). The sink was replaced by a split
diode beside the mirror diode, 22 times its W/L and capped at 3 uA by a
current source. At light load the input device carries some 2 uA, of which
the mirror sees one part in 23, so the driver's gain is as before, and above
about 3 uA of input current the split adds nothing. The worst phase margin
then read 55.1 deg at fast_hot and 10 mA, the settled shift from 0.1 to 10 mA
5.3 mV at fast_hot against 14.0 mV, and the load step's dip there 14.4 mV
against 25.3 mV (model bench, extracted core).

50. Pull-down boost pumping VOUT up at light load
-------------------------------------------------

The accuracy bench read its 0.1 mA windows within 60 us of the feed-forward
stage's arming and then stepped to 10 mA, where the error amplifier absorbs a
boost. With the light load held for 300 us after arming, the circuit of
commit a941aa9 (``signoff sim signoff/guestrail.toml accuracy --corner tt
--at temp=-40``, extracted core) read +21.99% at the end of the hold in
sample 10, which fired 108 pull-down pulses, and accuracy_high read 12.85% as
mean + 3 sigma. The dip comparison trips when the sense current falls 7/8 of
its rest value. Current ramps into the sense source of the macro gave rest
margins of 73 to 120 nA over 15 samples at -40 C, and sample 10 read a dip at
rest. A coast with the pass device off takes C dV/dt from the sense current,
40 nA at 0.1 mA and 400 nA at 1 mA. Each pulse put some 3 mA more into the
pass device, the error amplifier was already at its top, and only UV disarmed
the stage, so the pulses went on with OV high. With no mismatch the schematic
did the same once VOUT was pulled toward VIN through 100 Ohm for 20 us and
released with 1 mA, and stood at 2.68 V 280 us later.

The pull-down boost now sinks three times the driver's mirror diode current,
so it dies with the error amplifier's demand, and it fires only while that
demand is above some 2 to 4 mA of load, from a copy of the same diode at the
foot of the NAND that makes dn. The pull-up boost fired at rest too (sample 28
at -40 C read a rise at rest at 2.2 V and gave 26 pulses), so it fires only
while the demand is above about 1.5 mA or was within the last few us. The
same pulled-up case then fell back to 1.800 V within 130 us at 1 mA, and a
copy whose dip comparison reads a dip at rest (its sense copy 10% narrow) read
1.800 to 1.803 V through the hold, where the old circuit climbed to 2.37 V
(schematic, tt, -40 C).

51. Qualified boost held part on
--------------------------------

The first qualifier compared a copy of the mirror diode with a fixed
threshold and left the 20 uA boost as it was. The boost takes 2.5 uA off the
diode, so with the dip comparison forced on the loop settled between about 2
and 5 mA with the boost part on, and the NAND then acted as an amplifier in
the loop. The loop bench read -59 deg at 2 mA, tt and 10 mOhm, against 67 deg
(schematic). A second copy switched in by dn did not help, because that
switch carries a fraction of a uA and is fully on before the boost switch
starts. A copy of the replica's current in place of the demand let the
boost's own 20 uA hold it on with no demand at all, and a w = 1 um copy does
not scale with the replica (0.36 uA at 0.1 mA, 6.1 uA at 10 mA). With the
boost proportional to the demand, both switches carry copies of the diode
and switch together, and the forced case reads 58.5 deg at worst over the
corners and from 1.5 to 10 mA (schematic).

52. Error amplifier on a false operating point in sleep
-------------------------------------------------------

The first accuracy run of the change at -40 C had sample 29 start with VOUT
rising to VIN and staying there (+100%). The transient's operating point, with
EN low and the bias off, put the error amplifier's lag node at 872 V, its level
node above VIN and its output at -1.03 V, and the output stayed there. Those
nodes hang on res_xhigh_po bodies while the bias is off. Diodes to both rails
on the lag node moved the false point rather than removing it (VOUT regulated
3.3% high). A PMOS in the driver now holds the EA output at VIN while EN is
low, and the same run then started from VIN on all three nodes and settled at
1.800 V.

53. Boosts at rest at full load, and a timer reset that lost the pull-up
------------------------------------------------------------------------

The first clean-clone run of the demand-qualified boosts (commit eeb9085)
failed its accuracy post step on sample 24 at -40 C, whose stage had not
armed by the load edge. Its rise comparison read a rise at rest, so the arm
latch never saw the sense current between its thresholds at 0.1 mA. In the
dip of the 10 mA edge the sense current passed through the window, the
latch, whose timer had long run out, cleared at once, and the pull-up boost
then fired every 0.45 us at rest (VOUT 29 mV peak to peak). Sample 10 read a
dip at rest at 2.2 V and 10 mA and fired the pull-down every 0.8 us (2.9 mV).
At 10 mA the demand qualifiers pass, so they cannot stop this. The post step
now reads a stage that has not armed as armed = 0 and counts the boosts at
rest at 10 mA (own row ffwd_rest_heavy, listed in signoff/pending).

Resetting the arm timer on the dip and rise flags, so that the stage arms
only after 40 us between the thresholds, kept sample 24 unarmed. But the
reset device on the rise detector's node, whose drain swings with the 2 pF
timer node, cost the pull-up boost on the falling edge at tt (extracted
core, loadstep bench), where it fires 910 ns into the edge with little to
spare; with that device removed the boost came back. A buffered rise flag
needs an inverter and new tracks and risers through the feed-forward
block's logic rows, which were not drawn in this change, and the reset was
taken out again. A shorter boost sink (w = 7.5 um, l = 0.5 um)
to unload the driver's mirror node moved settle_rise at tt past 1 us and was
also taken out.

The boost sink and the copies of the mirror diode that qualify the boosts
add 21 um2 of gate and 11 fF of wiring to the driver's mirror node. Against
the first release's circuit the dip of the load step grew by about 0.5 mV,
the rise at fast_hot by 0.17 mV, and the worst phase margin fell from 55.0 to
51.9 deg (fast_hot, 10 mA); that load is the likely cause, but it was not
isolated. The rise at fast_hot and 10 mOhm now peaks 5.07 mV above its settled
level against a 5 mV band, where it peaked 4.90 mV before, so settle_fall
there reads 1.92 us in place of 0.015 us.
