# leeshift

leeshift is a hard-macro instrumentation amplifier on SKY130 for the sensor front end of an NFC tag. Its supply carries the 13.56 MHz carrier, and the macro keeps the input-referred DC shift that a 200 mV peak ripple on VDD causes below 10 mV, from 1.62 to 1.98 V and -40 to 85 C. It is a two-op-amp instrumentation amplifier with a gain of 10. Both op-amps use no-capacitor feedforward (NCFF) compensation, so the supply ripple has no Miller path to the output. A beta-multiplier bias with start-up and power-down switches that hold the output at REF complete it. Every circuit is a hand-written SPICE subcircuit in cells/.

```
            R1 = 9 Ru       R2 = Ru        R3 = Ru        R4 = 9 Ru
                    +-----||-----+    lead capacitor across R2
  REF o----/\/\/\---+---/\/\/\---+---/\/\/\---+---/\/\/\---+-----o OUT
                    | fb1        | v1         | fb2        |
                    |  |\        +--||-- VSS  |  |\        |   out_hold: OUT to REF while PD is high
                    +--|- \        C1 (MIM)   +--|- \      |
                       |   >---- v1              |   >-----+
  INN o----------------|+ /  A1         INP o----|+ /  A2
                       |/                        |/
  PD o---> bias (beta multiplier, start-up, PD inverters) ---> IB1 to A1, IB2 to A2, PD and PDB to all
```

OUT = REF + 10 (INP - INN). Ru is 20 kOhm. Every resistor is nine equal res_high_po units of 2.85 x 174.35 um: R1 and R4 nine in series, R2 and R3 three in parallel by three in series. The gain rests on a unit count, and each resistance averages the mismatch of nine bodies. A1 is the cell ncff_opamp and A2 the cell ncff_opamp_b7, the same op-amp with a feedforward output ratio of 7 in place of 4 for bandwidth.

## Results

From the whole sign-off runs of CI on a clean clone on 2026-12-24 at commit b60b497 (`bash .ci/run` with an empty HOME, 627 s on 8 cores): `signoff run signoff/leeshift.toml` ended SIGNOFF PASS and `signoff run signoff/ncff_opamp.toml` SIGNOFF PASS. Both op-amp cells are drawn, so A1 and A2 are simulated from the netlists that Magic extracts from their layouts (devices and wiring capacitance). The bias, the resistor array rnet and out_hold are not drawn yet and are simulated from their schematics with estimated wire loads. signoff labels a row "on the schematic" while any block in it is a schematic, so every macro row below carries that label, although the op-amps in it are extracted.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, worst input error (mV) | at most 6.75 | 0.293 | | | met |
| function, worst input error (mV) | at most 6.75 | 0.293 | 0.333 | 0.396 | met |
| gain_low, least chord gain | at least 9.85 | 9.960 | 9.960 | 9.939 | met |
| gain_high, greatest chord gain | at most 10.15 | 9.965 | 9.963 | 9.950 | met |
| offset, mean +- 3 sigma of 50 samples (mV) | within +-6 | -4.21 to 3.46 | | | met |
| pm_a1, A1 phase margin (deg) | at least 55 | 69.1 | 71.4 | 66.1 | met |
| pm_a2, A2 phase margin (deg) | at least 55 | 78.8 | 79.1 | 79.7 | met |
| emi_dc_shift, input-referred (mV) | within +-10 | 0.0082 | 0.0067 | 0.0136 | met |
| supply_current (uA) | at most 360 | 304.0 | | | met |
| powerdown_current (uA) | at most 1 | | | 0.137 | met |
| wake, vstep = +50 / -50 mV (us) | at most 20 | 3.66 / 2.78 | 5.74 / 7.78 | 2.95 / 4.12 | met |
| startup_time, 1 us and 1 ms ramps (us) | at most 20 | 4.32 and 0 | 8.43 and 0 | 3.87 and 0 | met |
| startup_level (mV) | within +-50 | -2.93 | -3.33 | -3.96 | met |
| model_agreement (dB) | within +-3 | +0.67 | +2.13 | +0.54 | met |
| pm_a1_ff_temps, A1 margin at ff, -40 and 85 C (deg) | at least 55 | | | 66.6 and 66.1 | met (own row) |
| emi_bridge, bridge fed from the disturbed VDD (mV) | within +-10 | -0.706 | -0.607 | -0.763 | met (own row) |
| emi_bridge_mismatch, 20 samples at ss (mV) | within +-10 | | -0.812 to -0.275 | | met (own row) |
| emi_bridge_a1 / _a2, each op-amp's own shift (mV) | within +-5 | 0.877 / 0.171 | 1.299 / 0.692 | 0.563 / -0.200 | met (own rows) |
| emirr, 100 mV peak at INP alone (dB) | at least 30 | 36.9 | 33.2 | 41.3 | met (own row) |
| overload, INP at VDD for 20 us (us) | at most 20 | 8.81 | 12.61 | 7.10 | met (own row) |
| bandwidth, stretch (MHz) | at least 1 | 3.35 | 2.76 | 3.64 | met, stretch |
| cmrr, stretch, 50 samples (dB) | at least 80 | 64.8 to 73.8 | | | missed, stretch |

The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). The rows marked "own" are the project's, for the application's stress cases. The common-mode range, which no row judges, is in the datasheet. The same benches at five crossings of the supply, temperature and passive ranges, and the review's limit cases, are in doc/verification.md. What is not built or not met yet is listed in signoff/pending, which CI prints: the CMRR stretch row (best attempt 72.8 dB on the schematic; 80 dB needs a trim) and the blocks not drawn yet. The datasheet, with every figure, its conditions and the run that made it, is [doc/datasheet.md](doc/datasheet.md).

Planted faults, each a patch in tests/faults/ that signoff applies to a copy and must see fail:

| Fault | Slip | Caught by |
|---|---|---|
| startup_never_fires | the start-up enable switch takes PD where it needs PDB | function_tt |
| lead_cap_across_r3 | the lead capacitor wired across R3 instead of R2; it also turns the model's DC shift at tt from +8.9 to -18.2 uV | pm_a1 |
| dummy_gates_on_tail_a1, dummy_gates_on_tail_a2 (drawn op-amp) | the input pairs' dummies drawn with gate, source and drain on the tail, as on the first cut; LVS drops them and still matches | emi_bridge_a1 and emi_bridge_a2, each op-amp's own bridge shift |
| cn1_bottom_plate_on_vss (drawn op-amp, signoff/ncff_opamp.toml) | Cn1's bottom plate drawn to VSS | lvs |

In the same CI run: startup_never_fires gave 53.5 mV of input error at tt, lead_cap_across_r3 took A1 to 38.5 to 45.8 degrees, and dummy_gates_on_tail raised A1's own bridge shift to 7.86 to 12.66 mV and A2's to 6.76 to 10.63 mV; each was caught. cn1_bottom_plate_on_vss was caught by lvs.

## The model

model/ is a Python package (numpy, scipy) that predicts the gain error, the offset spread, the input noise and the DC shift from supply ripple, with its parameters from block simulations at the same corner. The shift is the input pairs' second-order term, dVos = gp Re{It conj(Vd)} / (2 gm), for each op-amp from its own local phasors, and the macro's as A2's less A1's. The command bench `model` in the sign-off configuration runs the block simulations through the netlist that signoff hands it (the op-amp extracted), compares the model with its own emi transient less a run without the interferer, and prints model_agreement, each op-amp's term beside its transient shift, and the gain, offset and noise figures beside the macro's own. Model notes (doc/model.md) give the equations, the parameters, the results and what the model leaves out.

The drawn op-amp: layout/ncff_opamp.py draws both cells, ncff_opamp (A1, B = 4) and ncff_opamp_b7 (A2, B = 7), each 90.8 x 163.47 um (14843 um2). The input pairs' dummies sit on their own diffusion with gate, source and drain on VSS, so none of them loads a tail. From `signoff run signoff/ncff_opamp.toml` in CI (commit b60b497):

| Check | Result |
|---|---|
| drc, the kit's KLayout and Magic decks | no violation in either cell (density and antenna rules are not run) |
| lvs, netgen against cells/ncff_opamp.spice and cells/ncff_opamp_b7.spice | 41 devices and 8 ports match in each cell |
| opamp_pm, ncff_opamp in A1's loop, at least 55 deg | 68.5, 71.2 and 65.2 deg at tt, ss and ff, extracted |
| opamp_pm_a2, ncff_opamp_b7 in A2's loop, at least 55 deg (the project's own row) | 81.4, 81.7 and 82.1 deg at tt, ss and ff, extracted |
| planted fault, Cn1's bottom plate on VSS | caught by lvs |

The rest of the macro (bias, rnet, out_hold and the top level) is not drawn yet, so the macro's area and its LEF are not known yet; each such block is listed in signoff/pending.

![ncff_opamp layout](doc/ncff_opamp_layout.png) ![ncff_opamp_b7 layout](doc/ncff_opamp_b7_layout.png)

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

The input common-mode range, which no row judges (`--corner ss` or `ff` for the other corners):

    signoff sim signoff/leeshift.toml cm_range --corner tt

The tests, which first build build/venv from requirements.txt and draw both op-amp cells into build/gds, then run the measurement code's pytest suite, the whole sign-off run of each configuration in signoff/, and print the open items:

    make test

`bash .ci/run` checks the tools, installs make and patch if they are missing, and runs `make test`, which is what CI does.

Other targets:

| Target | Does |
|---|---|
| `make layout` | draws build/gds/ncff_opamp.gds and build/gds/ncff_opamp_b7.gds with layout/ncff_opamp.py (KLayout's Python, from PYTHON_EXE) |
| `make layout-png` | renders doc/ncff_opamp_layout.png and doc/ncff_opamp_b7_layout.png from them |
| `make crossings` | function, dcgain, loop, wake, startup, supply, emi, emi_bridge, emirr and overload at five crossings of the ranges (design/crossings.toml), table in build/crossings.md |
| `make limit-cases` | the design review's limit cases (design/limit_cases.toml), table in build/limit_cases.md |
| `make headroom` | vds - vdsat of every device at the ripple trough |
| `design/cmrr/run.sh` | the CMRR attempts, each split into its resistor, op-amp and systematic parts (design/cmrr/README.md) |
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
| cells/ | one subcircuit a block: ncff_opamp, ncff_opamp_b7, bias, rnet, out_hold, and the top level leeshift |
| layout/ | the klayout.db script that draws ncff_opamp and ncff_opamp_b7, and its renderer |
| benches/ | one ngspice deck a bench, around benches/macro_fixture.inc (the bench conditions) |
| measure/ | the measurement code that the benches' post scripts run |
| model/ | the model and its command bench, with its block decks in benches/model/ |
| tests/ | its tests, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| design/ | design decks: device sweeps, block harnesses, the headroom run, the crossing and limit-case configurations, the op-amp's design notes and the CMRR attempts |
| doc/ | the design review table, design failures, verification notes, device sweeps, the layout picture |
| signoff/ | the sign-off configurations, the locked limits and the open items |
