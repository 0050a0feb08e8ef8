# leeshift

leeshift is a hard-macro instrumentation amplifier on SKY130 for the sensor front end of an NFC tag. Its supply carries the 13.56 MHz carrier, and the macro keeps the input-referred DC shift that a 200 mV peak ripple on VDD causes below 10 mV, from 1.62 to 1.98 V and -40 to 85 C. It is a two-op-amp instrumentation amplifier with a gain of 10. Both op-amps use no-capacitor feedforward (NCFF) compensation, so the supply ripple has no Miller path to the output. A beta-multiplier bias with start-up and power-down switches that hold the output at REF complete it. Every circuit is a hand-written SPICE subcircuit in cells/.

```
            R1 = 9 Ru       R2 = Ru        R3 = Ru        R4 = 9 Ru
  REF o----/\/\/\---+---/\/\/\---+---/\/\/\---+---/\/\/\---+-----o OUT
                    | fb1        | v1         | fb2        |
                    |  |\        +--||-- VSS  |  |\        |   out_hold: OUT to REF while PD is high
                    +--|- \        C1 (MIM)   +--|- \      |
                       |   >---- v1              |   >-----+
  INN o----------------|+ /  A1         INP o----|+ /  A2
                       |/                        |/
  PD o---> bias (beta multiplier, start-up, PD inverters) ---> IB1 to A1, IB2 to A2, PD and PDB to all
```

OUT = REF + 10 (INP - INN). Ru is one 10 kOhm res_high_po unit, and all 20 units are alike, so the gain rests on a unit count.

## Results

From the last whole sign-off run, `signoff run signoff/leeshift.toml` on 2026-12-24 at commit 2e2ff4e. Every figure is from the schematic (kit devices with junction areas and estimated wire loads). No block is drawn yet, so no figure is from an extracted layout. Verdict: SIGNOFF OPEN, because the model row is not built.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, worst input error (mV) | at most 6.75 | 0.182 | | | met |
| function, worst input error (mV) | at most 6.75 | 0.182 | 0.209 | 0.366 | met |
| gain_low, least chord gain | at least 9.85 | 9.963 | 9.963 | 9.938 | met |
| gain_high, greatest chord gain | at most 10.15 | 9.967 | 9.967 | 9.950 | met |
| offset, mean +- 3 sigma of 50 samples (mV) | within +-6 | -3.20 to 3.71 | | | met |
| pm_a1, A1 phase margin (deg) | at least 55 | 61.2 | 65.2 | 57.4 | met |
| pm_a2, A2 phase margin (deg) | at least 55 | 94.3 | 92.6 | 95.0 | met |
| emi_dc_shift, input-referred (mV) | within +-10 | -0.0023 | -0.0020 | -0.0016 | met |
| supply_current (uA) | at most 360 | 266.7 | | | met |
| powerdown_current (uA) | at most 1 | | | 0.092 | met |
| wake, vstep = +-50 mV (us) | at most 20 | 3.9 to 4.1 | 5.2 to 5.5 | 3.3 to 3.8 | met |
| startup_time, 1 us and 1 ms ramps (us) | at most 20 | 3.9 and 0 | 9.3 and 0 | 2.4 and 0 | met |
| startup_level (mV) | within +-50 | -1.7 | -2.1 | -1.9 | met |
| model_agreement (dB) | within +-3 | | | | open, the model is not built |
| bandwidth, stretch (MHz) | at least 1 | 0.75 | 0.70 | 0.83 | missed, stretch |
| cmrr, stretch, 50 samples (dB) | at least 80 | 61.2 to 78.5 | | | missed, stretch |

The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). What is not built or not met yet is listed in signoff/pending, which CI prints.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, carries the 13.56 MHz ripple |
| VSS | supply | ground and substrate |
| INP, INN | input | bridge outputs, common mode near VDD/2, differential range +-50 mV |
| REF | input | output reference, 0.9 V |
| OUT | output | REF + 10 (INP - INN), 10 MOhm parallel 10 pF load; held at REF in power-down |
| PD | input | power-down, active high |

## Running it

The project needs ngspice 45, the SKY130 kit under PDK_ROOT, Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command installed on this machine. signoff runs every bench at the three corners and under mismatch and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off.

The function bench at the typical corner (the macro doing its job):

    signoff sim signoff/leeshift.toml function --corner tt

The tests (the measurement code's pytest suite, then the whole sign-off run, then the open items):

    make test

`bash .ci/run` installs the Python packages into build/venv and runs `make test`, which is what CI does.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block: ncff_opamp, bias, rnet, out_hold, and the top level leeshift |
| benches/ | one ngspice deck a bench, around benches/macro_fixture.inc (the bench conditions) |
| measure/ | the measurement code that the benches' post scripts run |
| tests/ | its tests, with inputs in tests/cases/ and the planted fault in tests/faults/ |
| design/ | design decks: device sweeps, block harnesses, the headroom run |
| doc/ | the design review table, design failures, verification notes, device sweeps |
| signoff/ | the sign-off configuration, the locked limits and the open items |
