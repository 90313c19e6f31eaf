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

RESULTS_TABLE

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
