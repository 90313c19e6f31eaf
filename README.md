# guestrail

guestrail is a 1.8 V, 10 mA low-dropout regulator hard macro on SKY130 for
duty-cycled sensor chips. It runs from VIN = 2.2 to 3.6 V over -40 to 85 C,
regulates against a 1.2 V bench reference and drives an external 100 nF
capacitor (ESR 10 to 200 mOhm). The loop is compensated by the output pole on
that capacitor. A feed-forward path senses VOUT with a common-gate PMOS and
drives the class-AB boost of the gate driver directly, so a fast load edge moves
the pass gate before the error amplifier has responded. A window comparator
flags VOUT outside ±7%, and a switched 10 mA test load serves the production
test. Every device is a 5 V device of the kit (pfet_g5v0d10v5, nfet_g5v0d10v5).

## 1 Block diagram

```
 VIN ──┬──────────┬───────────┬──────────────────┬───────────────┐
       │          │           │                  │               │
 EN ──►bias ─ib─► ea ─out──► driver ──gate────► pass ──┬─────────┴──────────┬──► VOUT
       │ bgood    ▲ vfb       ▲ upb ▲ dn ▲ replica  │ vfb │                    │
 VREF ─┼─────────►│ vref      │     │    └──────────┤     │                  100 nF
       │          └───────────┼─────┼───────────────┘     │                  + ESR
       │                      └─ ffwd ◄── sense ─────────┤
       ├─ib────────────────────►─┘ (armed by uv)         ├──► window ──► PG UV OV
       │                                                 │
 LOAD_ON ───────────────────────────────────────► testload
```

The blocks are one SPICE subcircuit each in src/. The drawn core is `core`
(`ea`, `ffwd` and `driver`).

| Cell | File | Role |
|---|---|---|
| bias | src/bias.spice | constant-gm reference with start-up, EN level shifter, bias-good, 1 uA outputs |
| ea | src/ea.spice | folded-cascode OTA, NMOS pair, 32 dB set by RL over the bias resistor |
| ffwd | src/ffwd.spice | common-gate sense on VOUT, 3 us replica filter, ±25 mV thresholds, track latch |
| driver | src/driver.spice | replica-diode gate driver, current limit, class-AB boost (100 uA down, 300 uA up) |
| core | src/core.spice | ea, ffwd and driver, with estimated wire loads |
| pass | src/pass.spice | 3000/0.5 um PMOS, 1/150 replica finger, 360 kOhm res_xhigh_po divider, 1 pF MIM |
| window | src/window.spice | res_high_po ladder, two comparators against VREF, VDIG outputs forced safe |
| testload | src/testload.spice | slew-limited 10 mA NMOS sink with poly degeneration |
| guestrail | src/guestrail.spice | the macro |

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

## 2 Results

Every figure below is from the transistor-level schematic (ngspice on the
kit's combined models, junction areas and estimated wire loads), as printed in
build/signoff/guestrail/spec/table.md by the CI run of `signoff run signoff/guestrail.toml` on this
commit. No layout exists yet, so the rows that the specification holds on the
extracted core (undershoot, overshoot, startup) are schematic figures too, and
the model rows are not measured. The corners are tt (3.3 V, 27 C), slow_cold
(ss, 2.2 V, -40 C, resistors and capacitors high) and fast_hot (ff, 3.6 V,
85 C, low). The run ends SIGNOFF OPEN: every row that is not measured stands in
signoff/pending.

| Row | Limit | Worst | Unit | At | Status |
|---|---|---|---|---|---|
| dropout | at most 200 | 86.371 | mV | slow_cold temp=85 | met on the schematic |
| undershoot | at most 60 | 21.988 | mV | fast_hot esr=0.01 | met on the schematic |
| overshoot | at most 60 | 15.568 | mV | fast_hot esr=0.01 | met on the schematic |
| pg_transient | at most 0 | 0 |  | tt esr=0.01 | met on the schematic |
| phase_margin | at least 45 | 57.891 | deg | tt esr=0.01 iload=0.0001 | met on the schematic |
| startup | at most 30 | 11.964 | us | slow_cold | met on the schematic |
| accuracy_high | at least -2, at most 2 | 1.1072 | % | tt temp=85, 3sigma of 30 samples | met on the schematic |
| accuracy_low | at least -2, at most 2 | -0.88586 | % | tt temp=-40, 3sigma of 30 samples | met on the schematic |
| pg_low_threshold | at least -9, at most -5 | -8.0788 | % | tt, 3sigma of 30 samples | met on the schematic |
| pg_high_threshold | at least 5, at most 9 | 8.1516 | % | tt, 3sigma of 30 samples | met on the schematic |
| psrr | at least 45 | 46.191 | dB | slow_cold | met on the schematic |
| quiescent | at most 60 | 53.532 | uA | tt | met on the schematic |
| regulation_typ | at least -2, at most 2 | 0.22055 | % | tt | met on the schematic |
| regulation | at least -2, at most 2 | 0.71733 | % | fast_hot | met on the schematic |
| bias_start | at least 1 | 1 |  | tt | met on the schematic |
| testmode | at least 1 | - |  | - | not measured |
| model_agreement | at least -20, at most 20 | - | % | - | not measured |
| sequencer_bench | at most 0 | - |  | - | not measured |
| sequencer_reset | at most 0 | - |  | - | not measured |
| sequencer_setup_slow | at least 0 | - | ns | - | not measured |
| sequencer_hold_slow | at least 0 | - | ns | - | not measured |
| sequencer_setup_fast | at least 0 | - | ns | - | not measured |
| sequencer_hold_fast | at least 0 | - | ns | - | not measured |
| sequencer_routing | at most 0 | - |  | - | not measured |
| shutdown (stretch) | at most 1 | 0.0046096 | uA | fast_hot | met on the schematic (stretch) |
| noise (stretch) | at most 60 | - | uV | - | not measured (stretch) |
| reenable_overshoot_noload (own) | at most 60 | 48.65 | mV | fast_hot | met on the schematic |
| reenable_overshoot_1ma (own) | at most 86 | 17.97 | mV | fast_hot | met on the schematic |

The rows marked own are the project's own, added for the re-enable case of the
second design review. The benches print further figures that no row holds.
They are listed below from the same run, as worst case over the corners.

| Figure | Bench | Worst | At |
|---|---|---|---|
| start-up overshoot, 1 mA | startup | 35 mV | fast_hot |
| start-up peak above 1.8 V, no load | startup | 45 mV | fast_hot |
| peak VIN current during start-up | startup | 108 mA | fast_hot |
| settling within 5 mV after the rising load edge | loadstep | 2.2 us | slow_cold |
| settling within 5 mV after the falling load edge | loadstep | 3.8 us | tt |

The peak start-up current is a short spike as the limit loop engages, and it
exceeds the current-limit budget of 25 mA ±30% (guestrail architecture,
section 4) at typical (64 mA) and at fast_hot.
The limit itself follows the constant-gm bias current, 17 to 47 mA over the
corners.

## 3 Running it

`make typ` runs the whole regulator at the typical corner through the regulate
bench (enable start-up, a 0.1 to 10 mA load step and a line step) and prints its
figures. `make corners` runs every bench at every corner with the mismatch
samples, which is the whole sign-off run. `make test` is what CI runs: the whole
`signoff run signoff/guestrail.toml`, the list of open items in signoff/pending,
and the pytest tests of the project's own measurement code (benches/measure.py).
Both `make typ` and `make test` create what they need (a Python virtual
environment with the packages in requirements.txt) on a fresh machine.

The benches are plain ngspice decks in benches/, one per figure group, and each
prints its figures as `name = value`. The loadstep, startup and regulate benches
write their waveform into their run folder, and benches/measure.py reads it as
the bench's post step.

## 4 Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending. |
| ngspice | every bench |
| SKY130 PDK under $PDK_ROOT | device models (libs.tech/combined) |
| Python 3 with venv | measurement code and its tests (pytest) |
| GNU make | the targets above |

.ci/run installs make and Python's venv from Debian's packages and checks that
signoff, ngspice and the PDK are present. It fails when one is missing.

## 5 Documents

doc/design_review.rst holds the review of the plan, with the case, fix and
covering test of each finding. doc/failures.rst records each design failure met
while building the circuit, with its cause and fix.
