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

From the whole sign-off runs of CI on a clean clone on 2026-12-24 at commit dc2114f (`bash .ci/run`, 201 s): `signoff run signoff/leeshift.toml` ended SIGNOFF PASS and `signoff run signoff/ncff_opamp.toml` SIGNOFF PASS. Every row other than model_agreement gave the same figures as the earlier run at e33daac, which the datasheet cites. The op-amp is drawn, so both of the macro's op-amps are simulated from the netlist that Magic extracts from its layout (devices and wiring capacitance). The bias, the resistor array rnet and out_hold are not drawn yet and are simulated from their schematics with estimated wire loads. signoff labels a row "on the schematic" while any block in it is a schematic, so every macro row below carries that label, although the op-amps in it are extracted.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, worst input error (mV) | at most 6.75 | 0.212 | | | met |
| function, worst input error (mV) | at most 6.75 | 0.212 | 0.249 | 0.429 | met |
| gain_low, least chord gain | at least 9.85 | 9.957 | 9.957 | 9.928 | met |
| gain_high, greatest chord gain | at most 10.15 | 9.961 | 9.961 | 9.940 | met |
| offset, mean +- 3 sigma of 50 samples (mV) | within +-6 | -2.92 to 2.98 | | | met |
| pm_a1, A1 phase margin (deg) | at least 55 | 69.2 | 72.7 | 65.3 | met |
| pm_a2, A2 phase margin (deg) | at least 55 | 95.9 | 94.3 | 96.6 | met |
| emi_dc_shift, input-referred (mV) | within +-10 | 0.0039 | 0.0023 | 0.0040 | met |
| supply_current (uA) | at most 360 | 267.5 | | | met |
| powerdown_current (uA) | at most 1 | | | 0.138 | met |
| wake, vstep = +-50 mV (us) | at most 20 | 3.7 to 3.8 | 4.9 to 5.5 | 3.1 to 3.6 | met |
| startup_time, 1 us and 1 ms ramps (us) | at most 20 | 3.3 and 0 | 9.7 and 0 | 2.6 and 0 | met |
| startup_level (mV) | within +-50 | -2.0 | -2.5 | -2.3 | met |
| pm_a1_ff_temps, A1 margin at ff, -40 and 85 C (deg) | at least 55 | | | 65.3 and 65.3 | met (own row) |
| model_agreement (dB) | within +-3 | -0.55 | +1.04 | -0.44 | met |
| bandwidth, stretch (MHz) | at least 1 | 0.66 | 0.62 | 0.74 | missed, stretch |
| cmrr, stretch, 50 samples (dB) | at least 80 | 60.3 to 72.9 | | | missed, stretch |

The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). The same benches at five crossings of the supply, temperature and passive ranges, and the review's limit cases, are in doc/verification.md. What is not built or not met yet is listed in signoff/pending, which CI prints. The datasheet, with every figure, its conditions and the run that made it, is [doc/datasheet.md](doc/datasheet.md).

Planted faults, each a patch in tests/faults/ that signoff applies to a copy and must see fail:

| Fault | Slip | Caught by |
|---|---|---|
| startup_never_fires | the start-up enable switch takes PD where it needs PDB | function_tt |
| lead_cap_across_r3 | the lead capacitor wired across R3 instead of R2; it also turns the model's DC shift at tt from +3.71 to -2.18 uV | pm_a1 at ff |
| cn1_bottom_plate_on_vss (drawn op-amp) | Cn1's bottom plate drawn to VSS | lvs |


## The model

model/ is a Python package (numpy, scipy) that predicts the gain error, the offset spread, the input noise and the DC shift from supply ripple, with its parameters from block simulations at the same corner. The shift is the input pairs' second-order term, dVos = gp Re{It conj(Vd)} / (2 gm), for each op-amp from its own local phasors, and the macro's as A2's less A1's. The command bench `model` in the sign-off configuration runs the block simulations through the netlist that signoff hands it (the op-amp extracted), compares the model with its own emi transient less a run without the interferer, and prints model_agreement, each op-amp's term beside its transient shift, and the gain, offset and noise figures beside the macro's own. Model notes (doc/model.md) give the equations, the parameters, the results and what the model leaves out.

The drawn op-amp (layout/ncff_opamp.py, 90.8 x 164.0 um, 14888 um2):

| Check | Result |
|---|---|
| drc, the kit's KLayout and Magic decks | no violation |
| lvs, netgen against cells/ncff_opamp.spice | 40 devices and 8 ports match |
| opamp_pm, one op-amp in A1's loop, at least 55 deg | 68.8, 72.6 and 64.6 deg at tt, ss and ff, extracted (72.1, 75.3 and 68.5 on the schematic) |
| planted fault, Cn1's bottom plate on VSS | caught by lvs |

![ncff_opamp layout](doc/ncff_opamp_layout.png)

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

The project needs ngspice 45, Magic, Netgen, KLayout's Python module, the SKY130 kit under PDK_ROOT, Python 3.11, and `signoff`, the sign-off command installed on this machine. signoff runs every bench at the three corners and under mismatch, checks the drawn op-amp with the kit's DRC decks and netgen, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off.

The function bench at the typical corner (the macro doing its job):

    signoff sim signoff/leeshift.toml function --corner tt

The tests, which first build build/venv from requirements.txt and draw the op-amp into build/gds, then run the measurement code's pytest suite, the whole sign-off run of each configuration in signoff/, and print the open items:

    make test

`bash .ci/run` checks the tools, installs make and patch if they are missing, and runs `make test`, which is what CI does.

Other targets:

| Target | Does |
|---|---|
| `make layout` | draws build/gds/ncff_opamp.gds with layout/ncff_opamp.py (KLayout's Python, from PYTHON_EXE) |
| `make layout-png` | renders doc/ncff_opamp_layout.png from it |
| `make crossings` | function, loop, wake, startup, supply and emi at five crossings of the ranges (design/crossings.toml), table in build/crossings.md |
| `make limit-cases` | the design review's limit cases (design/limit_cases.toml), table in build/limit_cases.md |
| `make headroom` | vds - vdsat of every device at the ripple trough |
| `make sweep-frequency` | the model's DC shift and PSRR from 1 MHz to 1 GHz at tt, ss and ff, emi transient points at 1, 13.56 and 100 MHz at tt, CSVs in build/model |
| `make sweep-amplitude` | the model's DC shift from 10 mV to 1 V peak at 13.56 MHz, transient points at 0.1, 0.4 and 1 V at tt |
| `make fault-model` | the model bench with and without the planted fault lead_cap_across_r3, at tt, ss and ff |
| `make mechanism` | the emi bench on schematic variants of the op-amp (quiet driver loop, ideal tail, capacitance on OUT) |
| `make datasheet-runs` | the swing and slew benches at tt, ss and ff |
| `make plots` | the datasheet's plots, from the last sign-off run and build/model |

These runs are outside CI. The crossing and limit-case runs fail if a run fails, prints no figure or misses a row. The sweeps record a transistor point that fails as failed, with its reason, and go on.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block: ncff_opamp, bias, rnet, out_hold, and the top level leeshift |
| layout/ | the klayout.db script that draws ncff_opamp, and its renderer |
| benches/ | one ngspice deck a bench, around benches/macro_fixture.inc (the bench conditions) |
| measure/ | the measurement code that the benches' post scripts run |
| model/ | the model and its command bench, with its block decks in benches/model/ |
| tests/ | its tests, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| design/ | design decks: device sweeps, block harnesses, the headroom run, the crossing and limit-case configurations |
| doc/ | the design review table, design failures, verification notes, device sweeps, the layout picture |
| signoff/ | the sign-off configurations, the locked limits and the open items |
