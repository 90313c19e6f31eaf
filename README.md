# guestrail

guestrail is a 1.8 V, 10 mA low-dropout regulator hard macro on SKY130 for
duty-cycled sensor chips. It runs from VIN = 2.2 to 3.6 V over -40 to 85 C,
regulates against a 1.2 V bench reference and drives an external 100 nF
capacitor (ESR 10 to 200 mOhm). The loop is compensated by the output pole on
that capacitor. A feed-forward path senses VOUT with a common-gate PMOS and
drives the class-AB boost of the gate driver directly, past the error
amplifier. A window comparator flags VOUT outside ±7%, and a switched 10 mA test
load serves the production test. Every device is a 5 V device of the kit
(pfet_g5v0d10v5, nfet_g5v0d10v5).

## 1 Block diagram

```
 VIN ──┬──────────┬───────────┬──────────────────┬───────────────┐
       │          │           │                  │               │
 EN ──►bias ─ib─► ea ─out──► driver ──gate────► pass ──┬─────────┴──────────┬──► VOUT
       │ bgood    ▲ vfb       ▲ upb ▲ dn ▲ replica  │ vfb │                    │
 VREF ─┼─────────►│ vref      │     │    └──────────┤     │                  100 nF
       │          └───────────┼─────┼───────────────┘     │                  + ESR
       │                      └─ ffwd ◄── 40 pF ──────────┤
       ├─ib────────────────────►─┘ (armed by uv)         ├──► window ──► PG UV OV
       │                                                 │
 LOAD_ON ───────────────────────────────────────► testload
 CLK TEST RST_N ──► sequencer ──► LOAD_ON SO BUSY      (PG UV OV in)
```

The blocks are one SPICE subcircuit each in src/. The drawn core is `core`
(`ea`, `ffwd`, `driver` and `limit`), laid out by the Magic scripts in layout/.

| Cell | File | Role |
|---|---|---|
| bias | src/bias.spice | constant-gm reference with start-up, EN level shifter, bias-good, 1 uA outputs |
| ea | src/ea.spice | folded-cascode OTA, NMOS pair, 32 dB set by RL over the bias resistor |
| ffwd | src/ffwd.spice | common-gate sense coupled to VOUT by 40 pF, trips at 7/8 and 1.06 of its rest current, arm latch, boost gates qualified by the driver's demand |
| driver | src/driver.spice | replica-diode gate driver, limit device, class-AB boost (three times the mirror current down, 210 uA up), demand qualifiers of both boosts, split diode that floors the input current at light load |
| limit | src/limit.spice | current limit: VREF over 600 kOhm into a 17 kOhm threshold resistor, compared with the sense replica's drop by a common-gate pair, off with EN low |
| core | src/core.spice | ea, ffwd, driver and limit, drawn |
| pass | src/pass.spice | 3000/0.5 um PMOS, 1/150 replica finger, limit sense finger with its drain on VOUT, 360 kOhm res_xhigh_po divider, 1 pF MIM |
| window | src/window.spice | res_high_po ladder, two comparators against VREF, VDIG outputs forced safe |
| testload | src/testload.spice | slew-limited 10 mA NMOS sink with poly degeneration |
| guestrail | src/guestrail.spice | the macro |
| guestrail_seq | rtl/guestrail_seq.sv | production-test sequencer, a separate block on sky130_fd_sc_hd |
| guestrail_behav | rtl/guestrail_behav.sv | behavioural model of the macro's PG, UV and OV response to EN and LOAD_ON |

The macro's ports, in the subcircuit's order, are listed below.

| Port | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 2.2 to 3.6 V | input supply |
| gnd | ground | 0 V | ground |
| vout | output | 1.8 V | regulated output, external 100 nF |
| vref | input | 1.2 V | bench reference, gates only |
| vdig | supply | 1.6 to 1.95 V | logic supply of EN, LOAD_ON, PG, UV and OV |
| en | input | VDIG | enable, active high |
| load_on | input | VDIG | switches the 10 mA test load on |
| pg | output | VDIG | power good, low while disabled |
| uv | output | VDIG | VOUT below 93%, high while disabled |
| ov | output | VDIG | VOUT above 107%, low while disabled |

### 1.1 Feed-forward path

VOUT reaches the source of the sense PMOS through 40 pF (two stacked MIM
layers), and a fixed current feeds that source. Charge balance on the
capacitor sets the sense current to the fixed current at rest, so the
thresholds are current ratios that only the mirrors of the comparisons have to
match. A dip of VOUT cuts the sense current, and below 7/8 of its rest value the
pull-down boost adds three times the driver's mirror diode current to the
pull-down on the pass gate (some 20 uA at 10 mA, 3 mA more in the pass
device). A rise above about 1.06 of the rest value fires the pull-up boost
(210 uA into the gate). The sense gm over 40 pF is a high-pass of about 2 us,
which ends a boost once VOUT stops moving.

Each boost is also qualified by the error amplifier's demand, read from
copies of the driver's mirror diode. The copies are sized so that the
pull-down fires only while the demand is above some 2 to 4 mA of load and,
once running, holds down to about two thirds of that, and the pull-up only
while the demand is above about 1.5 mA or was within the last few us, which
covers the tail of a falling load edge. The pull-down's current follows the
demand, so it dies as soon as the error amplifier lets go. In the CI run no
boost fired at 0.1 mA in any of the 90 accuracy runs, whatever each sample's
comparators read (own row ffwd_rest_accuracy, section 2.4), and the boosts
still fire on the load step at tt and slow_cold (section 2.1). That a VOUT
pulled above its level falls back, where the first release's circuit kept
pumping it up, was shown on the schematic outside CI (doc/failures.rst,
entry 50); no row holds that case.

The stage is armed only once UV has been low for some 40 us with the sense
current between its thresholds, and UV rising disarms it, so it stays out of
start-up, re-enable and recovery from a short. The thresholds are checked at
the moment the latch clears, so a part whose comparison reads a dip or a rise
at rest stays unarmed at light load but can arm as the sense current passes
between the thresholds on a load edge. At full load the demand qualifiers
pass, and such a part then fires its boost at rest (own row ffwd_rest_heavy,
listed in signoff/pending, section 2.4).

### 1.2 Current limit

A further finger of the pass device (src/pass.spice) has its drain on VOUT, so
its share of the output current holds in saturation, in triode and into a
short. Its source reaches VIN through a 119 Ohm res_high_po resistor, whose
drop is the sense signal. The limit block (src/limit.spice, in the drawn core)
forces VREF onto a 600 kOhm res_xhigh_po resistor, and that 2 uA threshold
current drops across a 17 kOhm res_high_po resistor below VIN. A common-gate
PMOS pair compares the two drops a few tens of mV below VIN, so it works at
any VOUT. Below the limit it holds plim at ground, and the driver's limit device
is a plain switch. Above it, plim rises and starves the driver's input device.
The comparator's own bias flows through an equal resistor on each side, so it
cancels from the threshold. The limit follows the poly resistors' absolute
value (±15% over the corners) and not the bias current, and the replica's
ratio holds at any drain voltage. With EN low an NMOS switch opens the
600 kOhm resistor and a PMOS shorts its two ends, so the V-to-I stage draws no
current from VIN and neither end of the resistor is left on junctions alone.

## 2 Results

The figures below are printed in build/signoff/guestrail/spec/table.md by the
`signoff run signoff/guestrail.toml` of .ci/run on a clean clone of commit
69d4576 with an empty HOME. The commits after it change only the documents,
the datasheet's generator and the study patch of section 2.1, none of which
CI runs.
Every transistor bench simulated the extracted core (ea, ffwd, driver and
limit, with Magic's wiring capacitance) together with the schematics of bias,
pass, window and testload, on the kit's combined models with junction areas.
signoff's table words each status as "on the schematic" because those four
cells are not drawn. The model rows come from the model bench (section 2.3),
and the sequencer rows from Icarus and the OpenROAD flow (section 3). The
corners are tt (3.3 V, 27 C), slow_cold (ss, 2.2 V, -40 C, resistors and
capacitors high) and fast_hot (ff, 3.6 V, 85 C, low). The Source column
of the table names what each figure was simulated on: "extracted core" for a
bench with the drawn core in it, "schematic" for the window and bias benches,
which hold no drawn block, "model" for the model bench's estimates, and
"logic" for the sequencer's Icarus benches and its OpenROAD flow.

Every locked row is met. The own rows that miss are listed in signoff/pending
with the run's figures: the fast path's targets (ffwd_lead,
undershoot_target, overshoot_target, settle_fall), testmode_low_reference
(section 3), and two rows of the first release's feed-forward comparators,
ffwd_boost (no boost fires at fast_hot, section 2.1) and ffwd_rest_heavy
(boosts at rest at 10 mA in two samples at -40 C, section 2.4). The planted
fault sense_gate_on_pref is listed with ffwd_boost, which fails without it.
The run ended SIGNOFF OPEN, with everything that fails listed.

The whole of .ci/run took 31.5 minutes on 8 cores in that run, with the spec
group of signoff/guestrail.toml at 23 minutes (1364 s) and its faults at
5.5 minutes (332 s). Nothing else ran on the machine beyond a layout plot of
a few seconds. It misses the specification's 30-minute aim by 1.5 minutes. The 90 accuracy runs, each a
460 us transient, are the largest part.

| Row | Limit | Worst | Unit | At | Status | Source |
|---|---|---|---|---|---|---|
| dropout | at most 200 | 76.828 | mV | slow_cold temp=85 | met | extracted core |
| undershoot | at most 60 | 14.812 | mV | fast_hot esr=0.01 | met | extracted core |
| overshoot | at most 60 | 10.477 | mV | slow_cold esr=0.01 | met | extracted core |
| pg_transient | at most 0 | 0 |  | tt esr=0.01 | met | extracted core |
| phase_margin | at least 45 | 51.907 | deg | fast_hot esr=0.01 iload=0.01 | met | extracted core |
| startup | at most 30 | 11.327 | us | slow_cold | met | extracted core |
| accuracy_high | at least -2, at most 2 | 0.94793 | % | tt temp=85, 3sigma of 30 samples | met | extracted core |
| accuracy_low | at least -2, at most 2 | -0.88824 | % | tt temp=-40, 3sigma of 30 samples | met | extracted core |
| pg_low_threshold | at least -9, at most -5 | -8.0769 | % | tt, 3sigma of 30 samples | met | schematic |
| pg_high_threshold | at least 5, at most 9 | 8.1514 | % | tt, 3sigma of 30 samples | met | schematic |
| psrr | at least 45 | 46.483 | dB | slow_cold | met | extracted core |
| quiescent | at most 60 | 52.147 | uA | tt | met | extracted core |
| regulation_typ | at least -2, at most 2 | 0.1067 | % | tt | met | extracted core |
| regulation | at least -2, at most 2 | 0.27348 | % | fast_hot | met | extracted core |
| bias_start | at least 1 | 1 |  | tt | met | schematic |
| testmode | at least 1 | 1 |  | tt | met | extracted core |
| model_agreement | at least -20, at most 20 | 14.976 | % | fast_hot | met | model against extracted core |
| sequencer_bench | at most 0 | 0 |  | tt | met | logic |
| sequencer_reset | at most 0 | 0 |  | tt | met | logic |
| sequencer_setup_slow | at least 0 | 797.98 | ns | tt | met | logic |
| sequencer_hold_slow | at least 0 | 0.3956 | ns | tt | met | logic |
| sequencer_setup_fast | at least 0 | 799.23 | ns | tt | met | logic |
| sequencer_hold_fast | at least 0 | 0.1081 | ns | tt | met | logic |
| sequencer_routing | at most 0 | 0 |  | tt | met | logic |
| shutdown (stretch) | at most 1 | 0.005277 | uA | fast_hot | met | extracted core |
| noise (stretch) | at most 60 | 40.814 | uV | fast_hot | met | model |
| reenable_overshoot_noload (own) | at most 60 | 42.026 | mV | fast_hot | met | extracted core |
| reenable_overshoot_1ma (own) | at most 86 | 30.225 | mV | fast_hot | met | extracted core |
| ffwd_boost (own) | at least 1 | 0 |  | fast_hot esr=0.01 | missed, listed | extracted core |
| ffwd_rest (own) | at most 0 | 0 |  | tt esr=0.01 sample 1 | met | extracted core |
| ffwd_rest_startup (own) | at most 0 | 0 |  | tt | met | extracted core |
| ffwd_rest_accuracy (own) | at most 0 | 0 |  | tt temp=-40 sample 1 | met | extracted core |
| accuracy_hold (own) | at least -2, at most 2 | 0.74539 | % | tt temp=85 sample 17 | met | extracted core |
| ffwd_rest_heavy (own) | at most 0 | 70 |  | tt temp=-40 sample 24 | missed, listed | extracted core |
| ffwd_lead (own) | at most 0 | 1004.6 | ns | tt esr=0.2 (no boost at fast_hot) | missed, listed | extracted core |
| undershoot_target (own) | at most 10 | 14.812 | mV | fast_hot esr=0.01 | missed, listed | extracted core |
| overshoot_target (own) | at most 10 | 10.477 | mV | slow_cold esr=0.01 | missed, listed | extracted core |
| settle_rise (own) | at most 1 | 0.905 | us | fast_hot esr=0.01 | met | extracted core |
| settle_fall (own) | at most 1 | 1.915 | us | fast_hot esr=0.01 | missed, listed | extracted core |
| undershoot_mismatch (own) | at most 60 | 12.6 | mV | tt esr=0.01 sample 7 | met | extracted core |
| overshoot_mismatch (own) | at most 60 | 10.023 | mV | tt esr=0.01 sample 7 | met | extracted core |
| load_regulation (own) | at most 8 | 5.22 | mV | fast_hot | met | extracted core |
| short_recovery (own) | at least -36, at most 36 | -0.001 | mV | slow_cold | met | extracted core |
| short_current (own) | at least 17.5, at most 32.5 | 20.261 | mA | slow_cold | met | extracted core |
| testmode_low_reference (own) | at most 0 | 1 |  | tt vref=1.1 | missed, listed | extracted core |
| testmode_low_supply (own) | at most 0 | 0 |  | tt vdd=1.65 | met | extracted core |

The dropout figure is VIN - VOUT at 10 mA, read on a VIN ramp of 10 mV/us, on
which the output capacitor supplies up to 1 mA of the load. The start-up
time holds with a load of 1 mA. With no load, VOUT stays above +2% until the
divider and window ladder currents have discharged the start-up overshoot.

signoff/core.toml ended SIGNOFF PASS in the same run: zero DRC errors in both
decks, an LVS match, and the own row ea_gain met on the extracted core. The
planted layout fault of signoff/core.toml was caught. Of the three in
signoff/guestrail.toml, divider_unit_short and seq_load_wait_long were caught.
sense_gate_on_pref is aimed at ffwd_boost, which fails without it at
fast_hot, so signoff counts it as catching nothing, and it is listed in
signoff/pending (section 6).

### 2.1 The feed-forward path on the load step

The loadstep bench prints, for each edge, the number of boost pulses, the time
from the load edge to the first boost and the time to the error amplifier's
first tenth of its move, and the own row ffwd_lead takes the later of the two
differences. The table gives them from the same CI run, on the extracted core,
with the dip and rise of the step.

| Corner, ESR | Undershoot | Overshoot | Pull-down boost after the rising edge | EA output, rising edge | Pull-up boost after the falling edge | EA output, falling edge | ffwd_lead |
|---|---|---|---|---|---|---|---|
| tt, 10 mOhm | 11.86 mV | 9.12 mV | 700 ns | 75 ns | 912 ns | 75 ns | 837 ns |
| tt, 200 mOhm | 10.56 mV | 8.72 mV | 711 ns | 65 ns | 1070 ns | 65 ns | 1005 ns |
| slow_cold, 10 mOhm | 12.18 mV | 10.48 mV | 465 ns | 85 ns | 614 ns | 85 ns | 529 ns |
| slow_cold, 200 mOhm | 11.48 mV | 10.20 mV | 460 ns | 65 ns | 630 ns | 65 ns | 565 ns |
| fast_hot, 10 mOhm | 14.81 mV | 10.25 mV | none | 95 ns | none | 85 ns | none |
| fast_hot, 200 mOhm | 13.63 mV | 9.88 mV | none | 75 ns | none | 65 ns | none |

The boost fires on both edges at tt and slow_cold, after the error
amplifier's output has made a tenth of its move, so it shortens the settling
tail rather than the first dip. At fast_hot the sense current does not fall
below 7/8 of its rest value on the rising edge, and no boost fires on either
edge. The own rows ffwd_boost and ffwd_lead are listed in signoff/pending for
that, and the fast path's next attempt replaces these comparators. The
current-mode path tried earlier, and why it is held back, are in
doc/failures.rst (entries 34 to 42).

The undershoot and overshoot with the path's outputs tied off come from
studies/ffwd_removed.sh, which runs the load step on the schematic outside CI.
`make datasheet` ran it on the circuits of commit 69d4576 for the datasheet's
Figure 1. On the schematic the path leaves the dip as it is at tt and
fast_hot and trims it by 0.1 to 0.2 mV at slow_cold. It trims the rise by
0.17 mV at tt and 0.33 to 0.37 mV at slow_cold, and shortens the settling
after the rising edge at tt (0.42 against 0.75 us) and slow_cold (0.35 to
0.37 against 1.41 us) and after the falling edge at slow_cold (0 to 0.67
against 2.08 to 2.16 us). At fast_hot no boost fires, and both runs read
alike.

### 2.2 Figures without a row

The benches print further figures that no row holds. They are listed below
from the same CI run, on the extracted core, as worst case over the corners.

| Figure | Bench | Worst | At |
|---|---|---|---|
| peak VIN current as the short is applied | short | 304 mA (89 mA at slow_cold) | fast_hot |
| VOUT rise on release of the short | short | 45 mV | fast_hot |
| peak VIN current during start-up | short | 32.8 mA (26.2 at slow_cold, 29.7 at tt) | fast_hot |
| start-up overshoot, 1 mA | startup | 44 mV | fast_hot |
| start-up peak above 1.8 V, no load | startup | 49 mV | fast_hot |

The settled current into a 1 Ohm short is the own row short_current, 20.3 to
28.0 mA against 25 mA ±30%. The start-up inrush follows the same limit and
stays above the plan's 25 mA at every corner until the soft-start is built.
The peak as the short is applied comes from the charge on the pass gate
before the limit moves.

### 2.3 Model

model/guestrail_model.py holds the model and model/bench.py its command bench,
which runs at each corner on the extracted core. The bench first settles the
regulator in closed loop at 0.1 mA and 10 mA, and at 1 mA with VIN at 2.2 and
3.6 V, which gives the load and line regulation and the balance point of the
error budget. It then forces VOUT with a source at the 0.1 mA level and steps
it down by 5, 10, 15, 20 and 30 mV in 100 ns, with UV low as in regulation,
and records the regulator's current. The new current limit has no bypass, so
the steps see it as the regulator does. The path from the error to the pass
current is fitted to those records as a delay, a first-order lag towards the
settled current of each step, and a slow part that integrates the error (the
EA's lag section). The boost's extra current is the part of the smallest
firing step that the path does not explain, from the time the boost fired.
The undershoot then follows from the charge balance on the output capacitor,

    C dVc/dt = I_path + I_boost - I_load(t),   VOUT = Vc + ESR (I_path + I_boost - I_load),

for the 0.1 to 10 mA step with a 100 ns edge, and the bench runs the same
step on the extracted macro for the comparison. The output noise is the
loop's noise at the pass gate from .noise, referred to VOUT at the 10 mA
point, shaped by the closed loop of the fitted path and integrated from 10 Hz
to 100 kHz. It is an estimate from .noise.

ngspice's .noise gives the res_xhigh_po body no thermal noise, so the bench
adds the thermal noise of each such body in the loop's signal path to the
.noise density, in quadrature and before the closed-loop shaping. The
divider's Thevenin resistance at VFB and its gain to VOUT come from an
operating point of the divider at the corner (model/decks/divider.sp), and
4kTR is taken at the corner's temperature, so 80 kOhm gained by 1.5 gives
54.6 nV/√Hz at 27 C. The EA's load RL and its lag resistor are sized from the
divider's sheet resistance and reach VOUT divided by the EA's gain, taken at
the 31 dB floor of ea_gain, and together add under 3 nV/√Hz. The bias
resistor, the limit's R1 and the test load's slew resistor only carry bias or
are off in regulation, so they are left out. The random parts of the error
budget (EA offset 6 mV and divider mismatch 0.3%, both 3 sigma) are the sizes
the input pair and the divider units were drawn for, not a simulation.

The bench's figures in the same CI run, on the extracted core, are listed
below. The predicted and simulated undershoot are for ESR = 10 mOhm. The load
shift is VOUT at 0.1 mA less VOUT at 10 mA, settled, which the own row
load_regulation holds within 8 mV. The noise is given with the silent bodies
added and, in brackets, the loop's .noise alone.

| Corner | Predicted | Simulated | Model error | Path delay, lag | Boost fires after | Load shift | Noise (estimate from .noise) | Error budget, worst case / RSS |
|---|---|---|---|---|---|---|---|---|
| tt | 11.43 mV | 11.87 mV | -3.6% | 39 ns, 6 ns | 631 ns | 3.60 mV | 38.9 (34.8) uV | 1.03% / 0.82% |
| slow_cold | 12.84 mV | 12.18 mV | +5.4% | 35 ns, 12 ns | 1247 ns | 4.34 mV | 35.2 (31.1) uV | 1.18% / 0.97% |
| fast_hot | 17.04 mV | 14.82 mV | +15.0% | 40 ns, 9 ns | 586 ns | 5.22 mV | 40.8 (36.9) uV | 1.24% / 1.03% |

The silent bodies add 4.1 uVrms at tt (54.8 nV/√Hz at VOUT, almost all of it
the divider's). At tt and slow_cold the model's lowest point comes 206 to
254 ns after the edge, before the boost fires. At fast_hot no boost fires on
the extracted step, while the model's forced steps still fire one, and the
model places its lowest point 4.5 us after the edge, on the slow part of its
fitted path. The +15.0% there is within the row and was not traced further.
The model bench takes about 4 CPU minutes a corner.

tests/test_model.py checks the model's code on known answers (a first-order
dip, the charge lost in a delay, a flat noise density, a loop that cuts the
noise above its crossover, a fit that finds a known delay) and on missing or
garbled input.

### 2.4 Accuracy draws

The accuracy rows take 30 mismatch samples at -40, 27 and 85 C, each a run of
460 us: 0.1 mA from enable with VIN stepped from 2.2 to 3.6 V at 60 us, held
until 380 us, then 10 mA with VIN back at 2.2 V from 440 us. The light load
is read at 55 to 60 us and at the end of the hold, 375 to 380 us, and the bench's
post step fails a run whose stage arms less than 300 us before the load edge.
In the CI draw of the same run (seed 1, extracted core) the figures are as
follows.

| Figure | Value | At |
|---|---|---|
| accuracy_high, mean + 3 sigma | 0.948% | 85 C |
| accuracy_low, mean - 3 sigma | -0.888% | -40 C |
| highest and lowest sample | 0.745%, -0.704% | sample 17 at 85 C, sample 1 at -40 C |
| accuracy_hold, worst sample at the end of the hold | 0.745% | sample 17 at 85 C |
| boosts at 0.1 mA (ffwd_rest_accuracy) | none in any of the 90 runs | |
| arming, from the start of the run (EN rises at 5 us) | 30.9 to 53.5 us, and never at 0.1 mA in one run | sample 24 at -40 C |
| boosts at rest at 10 mA (ffwd_rest_heavy) | 70 and 18 pulses, none in the other 88 runs | samples 24 and 10 at -40 C |

Sample 24 at -40 C reads a rise at rest, so its stage does not arm at
0.1 mA. It arms in the dip of the 10 mA edge, and then fires the pull-up
boost every 0.45 us, with 29 mV peak to peak on VOUT around a mean that
stays within the rows. Sample 10 reads a dip at rest at 2.2 V and 10 mA and
fires the pull-down boost every 0.8 us (2.9 mV peak to peak). At 10 mA the
demand qualifiers pass, so they do not stop a comparator that reads at rest,
and ffwd_rest_heavy is listed in signoff/pending (doc/failures.rst,
entry 53). No further draw was run on this circuit.

## 3 Production test

The sequencer (rtl/guestrail_seq.sv) runs from the 1 MHz bench clock. PG, UV,
OV and TEST enter through two-flop synchronisers, and RST_N resets it
asynchronously and is released through two flops. On a rising TEST it samples
the window with the test load off, raises LOAD_ON for 48 cycles and samples,
lowers it for 48 cycles and samples again. It then shifts the frame below out
on SO, one bit a cycle and most significant first, and lowers BUSY.

| Bit | 0 | 1 to 3 | 4 to 6 | 7 to 9 | 10 |
|---|---|---|---|---|---|
| Content | start, 1 | PG UV OV, load off | PG UV OV, 48 cycles after the load turned on | PG UV OV, 48 cycles after it turned off | pass |

A good part reads 1 100 100 100 1. The pass bit is set when every sample reads
PG = 1, UV = 0 and OV = 0. A TEST that is already high when RST_N is released
counts as a rising edge and starts a frame.

The following benches cover the logic and the test.

| Bench | What it runs | Figures |
|---|---|---|
| sequencer | benches/seq_tb.sv in Icarus: the RTL around rtl/guestrail_behav.sv, with a good part, a dead bias, a part stuck in UV, one stuck in OV, one that sags out of the window under the load and one that overshoots past OV when the load turns off, two frames each, with the protocol checked cycle by cycle; benches/seq_reset_tb.sv counts LOAD_ON, SO and BUSY left at X or Z after reset | failures, reset_unknowns |
| flow | flow/run.sh: the stock OpenROAD flow on sky130hd at 1 MHz, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty with a 5% derate, routed; slack and violations read from the flow's own reports | setup and hold slack at each corner, route violations |
| testmode | benches/testmode.sp: the macro on transistors (core extracted) with the routed gate netlist of the flow in Icarus through d_cosim, enable at 5 us, TEST at 40 us; SO decoded from its start bit | pass |

`make flow` runs the flow into build/flow and compiles the routed gates with
the kit's cell models for the testmode bench, which CI does before sign-off.
The testmode bench also runs at typical with VREF at 1.10 V and with VIN at
1.65 V, each with VOUT about 8% low. The low supply puts the pass device in
dropout and the test reads fail (row testmode_low_supply). The low reference
reads pass at every corner, because the window compares its ladder with VREF
and its thresholds fall with it. The macro has no other reference, so the
window cannot see this case, and a tester must check VOUT against its own
standard. The row testmode_low_reference stays as a listed miss in
signoff/pending.

## 4 Crossings

doc/crossings.rst records the runs of `make crossings`, which runs each
block's shortest bench at the crossing corners outside CI, with the result of
each row there.

## 5 Layout

The core is drawn by layout/ea.tcl, layout/ffwd.tcl, layout/driver.tcl and
layout/limit.tcl, one Magic script a block, from the kit's device generators,
and placed and wired by layout/core.tcl. The drawing helpers that they share (vias, wires, tap
rings, labels and rows of transistors) are in layout/lib.tcl, which every
script sources. `make layout` draws each block in a Magic of its own and the
core from their GDS, into build/layout/. The core is 40,432 um²
(333 x 121 um), against the plan's target of 200 x 150 um. The feed-forward
block is the widest part, because its 40 pF of coupling is 16 units of each
MIM layer. The error amplifier is 138 um wide because its load resistors are
single straight bodies of 60 and 130 um, which leave no node between drawn
segments for the body model to run away on. The limit block sits above the
right end of the error amplifier, under the vin rail, and its 600 kOhm
resistor, one straight body of 105 um for the same reason, lies above the vin
rail and reaches over the feed-forward block. The driver's demand qualifiers
(the copies of its mirror diode, the hold capacitor and the inverter that
makes recent) sit in a row pair above its pull-up array, and the space above
them is free.

![Drawn core: ffwd, ea under the limit block, and driver from left to right](doc/core_layout.png)

The picture is written by layout/plot.py (`make layout-png`). The matching
that the circuit needs is drawn as follows.

- The error amplifier's input pair is common-centroid (D A B B A B A A B D)
  with shorted dummies, its folding sources are interdigitated with their
  reference diode in one row, and its output mirror sits side by side.
- The feed-forward reference fingers (2/16 um each) share one row and one
  orientation, grouped by device with the diode's fingers among the others.
  The sense mirror and each clamp and detector pair sit side by side, and the
  sense device has its own well on its source.
- The driver's bias mirrors share one row and gate bar, and the pull-up
  reference is one finger of the pull-up array.
- The limit block's threshold and sense resistors (XRT, XRB) are the middle
  bars of one array with a dummy bar at each side. Its common-gate pair (XMA,
  XMB) sits side by side in one orientation, each device in a well of its own,
  and the V-to-I pair and its mirror each sit side by side.
- Every device group has a guard ring.

signoff/core.toml holds the core alone: zero DRC errors in the kit's KLayout
deck and in Magic's full rules, an LVS match, and the own row ea_gain, the
error amplifier's gain through the extracted core at 300 kHz (31 to 33 dB).
Its bench feeds the core from the bias block and loads it with the pass
device, both as schematics.

## 6 Running it

`make typ` runs the whole regulator at the typical corner through the regulate
bench (enable start-up, 0.1, 10 and 1 mA load steps and a line step), prints
its figures (the settled error, the start-up time, the dip and rise of the load
steps and the line-step excursion) and writes a plot of VOUT to
build/typ_vout.png, which any image viewer opens. `make corners` draws the core
and runs every bench at every corner with the mismatch samples, which is the
whole sign-off run. `make layout` draws the core, and `make pex` extracts it
and reruns the load-step and start-up benches on it at every corner.
`make crossings` runs each block's shortest bench at the crossing corners
(section 4). `make flow` takes the sequencer through the OpenROAD flow and
compiles its routed gates, `make testmode` runs the production test of a good
part, a low reference and a low supply at typical and prints each SO frame with
its verdict, and `make model` runs the model bench at every corner (section
2.3). `make datasheet` reruns the benches behind the datasheet's curves at
typical, with the feed-forward study, and rewrites doc/datasheet.md and its
plots from the tables of the last sign-off run (name the run with
`RUN_NAME=...`). `make test` is what CI runs: `make layout`, `make flow`,
`signoff run signoff/core.toml`, `signoff run signoff/guestrail.toml`, the list
of open items in signoff/pending, and the pytest tests of the project's own
measurement and model code. `make typ` and `make test` create what they need (a
Python virtual environment with the packages in requirements.txt) on a fresh
machine.

Four faults are planted as patches that signoff applies to a copy, each with
the row that must catch it.

| Fault | Slip | Must fail |
|---|---|---|
| tests/faults/sense_gate_on_pref.patch | the sense device's gate on the wrong track, in the netlist and the layout | ffwd_boost (listed in signoff/pending, because the row fails without it at fast_hot) |
| tests/faults/eaout_via_missing.patch | a missing via on the error amplifier's output in the core | the core's LVS |
| tests/faults/divider_unit_short.patch | the top divider unit 64 um long in place of 84 um, VOUT about 4% low; it moves the model's balance point and error budget | regulation_typ |
| tests/faults/seq_load_wait_long.patch | the sequencer's load-on wait loaded one cycle long | sequencer_bench |

The benches are plain ngspice decks in benches/, one per figure group, and each
prints its figures as `name = value`. The loadstep, loadstep_mc, startup and
regulate benches write their waveform into their run folder, and
benches/measure.py reads it as the bench's post step.

## 7 Simulating the macro

These notes are for simulating guestrail inside a larger design.

- Start the transient from a discharged output: `.ic v(vout)=0` on the output
  node and 0 V on the capacitor's ESR node, with EN low at first. The enable
  start-up then takes the circuit to its operating point.
- For an AC analysis, take the operating point from a power-up transient
  (`optran 0 0 0 100n 400u 0` before `op`, as benches/loop.sp does) with the
  load as a resistor.
- Do not start from a plain DC operating point. With a current-source load
  and EN high at the fast corner and 85 C, ngspice settles on VOUT = 3.55 V.
  With EN low, the forced load current pulls VOUT to -0.8 V, where the
  divider's res_xhigh_po model reports a range error at the slow corner and
  voids the run. A resistive load converges at the nominal corners, but not
  reliably with mismatch: ngspice falls back to gmin stepping at two thirds
  of the points, and some of those end on a false point (VOUT up to 4.15 V)
  or on an overflow in the res_xhigh_po model.
- To preset VOUT to 1.8 V (as benches/iq.sp does), set the output node to
  1.8 V and the ESR node to 0 V, so that the capacitor holds the charge.

## 8 Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending. |
| ngspice | every bench |
| Magic | the core's layout (make layout) |
| SKY130 PDK under $PDK_ROOT | device models (libs.tech/combined) and Magic's technology |
| Icarus Verilog (iverilog, vvp) | the sequencer's benches, and its gates in the testmode bench through ngspice's d_cosim |
| Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under $FLOW_HOME | the sequencer's synthesis, place and route on sky130_fd_sc_hd (make flow) |
| Python 3 with venv | measurement code, the model (numpy, scipy) and their tests (pytest), the plots (matplotlib) |
| GNU make | the targets above |

.ci/run installs make and Python's venv from Debian's packages and checks that
signoff, ngspice, Magic, Icarus, Yosys, OpenROAD, the flow scripts and the PDK
are present. It fails when one is missing.

## 9 Documents

doc/datasheet.md is the datasheet, written by doc/datasheet.py from a sign-off
run's tables and the benches' waveforms (`make datasheet`), with the figures
of the sign-off run named at its top. doc/design_review.rst holds the review of the plan, the review of the first
circuit (C1 to C4) and the review of the feed-forward change, with the case,
fix and covering test of each finding. doc/failures.rst records each design
failure met while building the circuit, with its cause and fix.
doc/crossings.rst records the crossing runs.
