# leeshift

leeshift is a hard-macro instrumentation amplifier on SKY130 for the sensor front end of an NFC tag. Its supply carries the 13.56 MHz carrier, and the macro keeps the input-referred DC shift that a 200 mV peak ripple on VDD causes below 10 mV, from 1.62 to 1.98 V and -40 to 85 C. It is a two-op-amp instrumentation amplifier with a gain of 10. Both op-amps use no-capacitor feedforward (NCFF) compensation, so the supply ripple has no Miller path to the output. A beta-multiplier bias with start-up and power-down switches that hold the output at REF complete it. Every circuit is a hand-written SPICE subcircuit in cells/.

There are two versions. leeshift is the continuous-time macro described first, drawn and signed off on its extraction. leeshift_chop is the same macro with a system chopper at its inputs and a small SystemVerilog clock block, which removes the op-amps' offset, the common-mode errors and the input pairs' supply rectification after the tag's ADC demodulates OUT. Its new blocks are a first cut on their schematics around the extracted core (section leeshift_chop, the chopper-stabilized version).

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

Every block is drawn. From the whole sign-off runs of CI on a clean clone on 2026-12-25 at commit d5a32d2 (`bash .ci/run` with an empty HOME, 820 s on 8 cores):

| Configuration | What it simulates | Verdict |
|---|---|---|
| signoff/leeshift.toml | the macro with each block from its own extraction (devices and wiring capacitance, no wire resistance) and the wiring between blocks from the top level's schematic with estimated wire loads | SIGNOFF PASS |
| signoff/leeshift_macro.toml | one extraction of the whole drawn macro, top-level wiring included | SIGNOFF PASS |
| signoff/ncff_opamp.toml, bias.toml, rnet.toml, out_hold.toml | each drawn leaf alone, from its extraction | SIGNOFF PASS each |

The specification's rows and the project's own, from the leaf extractions (signoff/leeshift.toml):

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, worst input error (mV) | at most 6.75 | 0.293 | | | met |
| function, worst input error (mV) | at most 6.75 | 0.293 | 0.333 | 0.396 | met |
| gain_low, least chord gain | at least 9.85 | 9.961 | 9.960 | 9.939 | met |
| gain_high, greatest chord gain | at most 10.15 | 9.965 | 9.963 | 9.950 | met |
| offset, mean +- 3 sigma of 50 samples (mV) | within +-6 | -3.51 to 3.39 | | | met |
| pm_a1, A1 phase margin (deg) | at least 55 | 70.6 | 72.9 | 67.7 | met |
| pm_a2, A2 phase margin (deg) | at least 55 | 77.8 | 78.2 | 78.5 | met |
| emi_dc_shift, input-referred (mV) | within +-10 | -0.0036 | -0.0039 | 0.0021 | met |
| supply_current (uA) | at most 360 | 304.5 | | | met |
| powerdown_current, VDD pin alone (uA) | at most 1 | | | 0.138 | met |
| wake, vstep = +50 / -50 mV (us) | at most 20 | 3.89 / 4.61 | 6.22 / 8.25 | 3.07 / 4.82 | met |
| startup_time, 1 us and 1 ms ramps (us) | at most 20 | 4.56 and 0 | 8.76 and 0 | 4.03 and 0 | met |
| startup_level (mV) | within +-50 | -2.93 | -3.33 | -3.96 | met |
| model_agreement (dB) | within +-3 | -0.15 | +0.75 | +0.42 | met |
| pm_a1_ff_temps, A1 margin at ff, -40 and 85 C (deg) | at least 55 | | | 68.2 and 67.7 | met (own row) |
| emi_bridge, bridge fed from the disturbed VDD (mV) | within +-10 | -0.375 | -0.276 | -0.452 | met (own row) |
| emi_bridge_mismatch, 20 samples at ss (mV) | within +-10 | | -0.482 to -0.056 | | met (own row) |
| emi_bridge_a1 / _a2, each op-amp's own shift (mV) | within +-5 | 0.839 / 0.464 | 1.262 / 0.985 | 0.524 / 0.073 | met (own rows) |
| emirr, 100 mV peak at INP alone (dB) | at least 30 | 36.7 | 33.1 | 41.0 | met (own row) |
| overload, INP at VDD for 20 us (us) | at most 20 | 8.79 | 12.59 | 7.09 | met (own row) |
| bandwidth, stretch (MHz) | at least 1 | 3.54 | 2.91 | 4.00 | met, stretch |
| cmrr, stretch, 50 samples (dB) | at least 80 | 64.8 to 72.7 | | | missed, stretch |

On one extraction of the whole macro (signoff/leeshift_macro.toml), where the wiring between the blocks is drawn too:

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| emi_dc_shift, input-referred (mV) | within +-10 | 0.0052 | 0.0052 | 0.0105 | met |
| function, worst input error (mV) | at most 6.75 | 0.293 | 0.333 | 0.396 | met (own row) |
| emi_bridge (mV) | within +-10 | -0.364 | -0.261 | -0.450 | met (own row) |
| emi_bridge_a1 / _a2 (mV) | within +-5 | 0.866 / 0.502 | 1.297 / 1.036 | 0.542 / 0.092 | met (own rows) |
| a1_peaking, V1 over INN above its 1 kHz value (dB) | at most 2.5 | 1.23 | 1.10 | 1.32 | met (own row) |

The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). The rows marked "own" are the project's, for the application's stress cases. The power-down current is the VDD pin's alone. In power-down REF also supplies the op-amps' output-stage leakage, through the resistor array and the hold switch, which that figure leaves out. The start-up rows begin at the DC state with VDD at 0 V and REF and the inputs already at their levels. From a discharged macro, with every node at 0 V, the start-up takes longer at tt and ff. The common-mode range, which no row judges, is in the datasheet. The same benches at five crossings of the supply, temperature and passive ranges, and the review's limit cases, are in doc/verification.md; those runs are older and simulate the op-amps extracted and the other blocks on the schematic.

What is not built or not met yet is listed in signoff/pending, which CI prints: the CMRR stretch row (best attempt 72.8 dB on the schematic; 80 dB needs a trim), and for the chopper-stabilized version its clock block's flow, its layout, its model and its CMRR own row (section leeshift_chop). Once every block was extracted, the macro's shift (-3.6 uV at ss) became 5 % of each op-amp's own, and the input pairs' second-order model missed model_agreement at ss by 1.9 dB. The model now averages every device's current over the carrier period (Design failures, section Model agreement at ss with every block extracted). The datasheet, with every figure, its conditions and the run that made it, is [doc/datasheet.md](doc/datasheet.md).

Planted faults, each a patch in tests/faults/ that signoff applies to a copy and must see fail:

| Fault | Slip | Caught by |
|---|---|---|
| startup_never_fires (schematic and layout of bias) | the start-up enable switch takes PD where it needs PDB | function_tt; bias_start in signoff/bias.toml |
| lead_cap_across_r3 (schematic and layout of rnet) | the lead capacitor wired across R3 instead of R2; it also turns the DC shift at tt from -3.3 to -29.0 uV on transistors and from -3.3 to -29.1 uV in the model | pm_a1 |
| dummy_gates_on_tail_a1, dummy_gates_on_tail_a2 (drawn op-amp) | the input pairs' dummies drawn with gate, source and drain on the tail, as on the first cut; LVS drops them and still matches | emi_bridge_a1 and emi_bridge_a2, each op-amp's own bridge shift |
| cn1_bottom_plate_on_vss (drawn op-amp, signoff/ncff_opamp.toml) | Cn1's bottom plate drawn to VSS | lvs |
| feedback_pads_swapped (top level, signoff/leeshift_macro.toml) | A1's feedback track landed on the array's V1 pad and A1's output on FB1 | lvs of the whole macro |

Each circuit fault is planted in the cell's schematic and in its layout script together, so LVS still matches and the extraction carries the slip. In the same CI run: startup_never_fires gave 53.5 mV of input error at tt and no settled bias current at any corner, lead_cap_across_r3 took A1 to 40.9 to 47.7 degrees, and dummy_gates_on_tail raised A1's own bridge shift to 7.83 to 12.63 mV and A2's to 6.88 to 10.83 mV; each was caught. cn1_bottom_plate_on_vss and feedback_pads_swapped were caught by lvs.

## The model

model/ is a Python package (numpy, scipy) that predicts the gain error, the offset spread, the input noise and the DC shift from supply ripple, with its parameters from block simulations at the same corner. The shift is the sum over every MOSFET of the macro of its DC current's change over one carrier period at its own ripple phasors, dI = < I(V + Re{v exp(j theta)}) > - I(V), each taken from a run of that device alone and fed through the macro's own DC network. The input pairs' second-order term, dVos = gp Re{It conj(Vd)} / (2 gm), is printed beside it as a check on the mechanism. The command bench `model` in the sign-off configuration runs the block simulations through the netlist that signoff hands it (every block extracted), compares the model with its own emi transient less a run without the interferer, and prints model_agreement, each op-amp's term beside its transient shift, and the gain, offset and noise figures beside the macro's own. Model notes (doc/model.md) give the equations, the parameters, the results and what the model leaves out.

## Layout

Every cell is drawn by a short klayout.db script of its own in layout/, and layout/devices.py holds the finger array, tap ring, MIM plate, via stack and poly resistor that they share. layout/leeshift.py places the leaves and writes the macro's LEF. The macro is 369.15 x 363.815 um (134302 um2). A1 and A2 sit at the left and right edges as mirror images about the macro's vertical axis, rnet lies on that axis between them with its feedback pads toward each op-amp, and the bias and out_hold sit under it. VDD and VSS run as met5 straps across the macro with via stacks into every block and met4 stubs to their pins, and every pin is a met4 rectangle on the macro's edge (pin table in the datasheet).

| Cell | Script | Size (um) | Drawn as |
|---|---|---|---|
| ncff_opamp (A1, B = 4), ncff_opamp_b7 (A2, B = 7) | layout/ncff_opamp.py | 90.8 x 163.47 | input pairs as common-centroid arrays with dummies on their own diffusion tied to VSS, so none loads a tail; Cn1 as three MIM plates |
| rnet | layout/rnet.py | 134.96 x 247.675 | 36 equal res_high_po units in one row, R1 to R4 interleaved common-centroid, a dummy at each end, each unit with the same heads and wiring; C1 and the lead capacitor as MIM plates |
| bias | layout/bias.py | 134.55 x 84.54 | the NMOS pair as a common-centroid array, the PMOS mirror interdigitated with its IB1 and IB2 outputs, the source resistor, start-up and PD inverters, in guard rings |
| out_hold | layout/out_hold.py | 12.0 x 19.96 | the transmission gate with its ties |
| leeshift | layout/leeshift.py | 369.15 x 363.815 | the top level, with macro/leeshift.lef |

From the same CI run, each on its extraction:

| Configuration | Checks | Rows |
|---|---|---|
| ncff_opamp | drc clean, lvs 41 devices and 8 ports in each cell | opamp_pm 68.5, 71.3 and 65.2 deg at tt, ss and ff; opamp_pm_a2 (own) 81.9, 82.1 and 82.6 deg |
| rnet | drc clean, lvs 43 devices and 6 ports | rnet_gain 9.991 to 10.011 over 50 mismatch samples at tt, against 9.85 to 10.15 |
| bias | drc clean, lvs 32 devices and 7 ports | bias_start 3.46, 3.89 and 3.10 us at tt, ss and ff, against 20 us and the wake budget's 5 us (own row) |
| out_hold | drc clean, lvs 2 devices and 6 ports | out_hold_leakage 2.6 pA at ff while OUT is held within 1 mV of REF; held level -0.50 and -0.49 mV at ss and ff on the switch's own bench, with A2 alone on OUT (from its schematic) and the 10 MOhm load, on-resistance 5.44 kOhm at ss, OUT-to-REF leakage with PD low 0.43 and 2.3 pA at 0.34 and 1.46 V (own rows). In the macro the op-amps' leakage through the switch moves OUT further from REF, beyond 1 mV at ff with a 1.62 V supply (macro extracted, outside CI) |
| leeshift_macro | drc clean, lvs 159 devices and 7 ports, lef (size, pins, cover) and rebuilt (the committed LEF equals the one drawn) | the whole macro's rows above |

DRC runs the kit's KLayout and Magic decks without the density and antenna rules. Extraction gives devices and wiring capacitance (5148 fF in the whole macro) and no wire resistance.

![leeshift layout](doc/leeshift_layout.png)

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, carries the 13.56 MHz ripple |
| VSS | supply | ground and substrate |
| INP, INN | input | bridge outputs, common mode near VDD/2, differential range +-50 mV |
| REF | input | output reference, 0.9 V. In power-down it also supplies the op-amps' output-stage leakage, through the resistor array and the hold switch, which the power-down current leaves out |
| OUT | output | REF + 10 (INP - INN), 10 MOhm parallel at least 10 pF load; held at REF in power-down. The phase margins hold with the 10 pF load, and less load capacitance lowers A2's margin, so OUT needs at least 10 pF |
| PD | input | power-down, active high |

## leeshift_chop, the chopper-stabilized version

leeshift_chop is the same macro with a system chopper at its inputs. Four switches between the INP and INN pins and the core's inputs swap the two inputs every half period, so OUT - REF reads +10 vid in one phase and -10 vid in the other, while the core's offset, its 1/f noise, every error that follows the input common mode and the input pairs' supply rectification keep their sign. The tag's ADC flips the sign of its samples in alternate phases, as PHASE tells it, and averages them over whole chopper periods, which removes those errors as far as the chopper is symmetric. The leeshift cell is used unchanged. This is a first cut: every new block is on transistors, and none is drawn yet.

```
                 +------------------+      +--------------------------------+
  INP o--------->| chop_switch      |--a-->| INP                            |
  INN o--------->|  PH1: INP->a,    |--b-->| INN      leeshift (unchanged)  |--o OUT
                 |       INN->b     |      | REF  PD                        |
                 |  PH2: INP->b,    |      +--------------------------------+
                 |       INN->a     |         ^    ^
                 +------------------+         |    |
                    ^ PH1 PH1B PH2 PH2B     REF o  PD o---+
                 +------------------+                     |
                 | chop_drive       |  filtered rail VDDF |
                 +------------------+                     |
                    ^ ph1 ph2                             |
                 +------------------+                     |
  CLK o--------->| chop_clock (RTL) |<--------------------+
  CHOP o-------->|  clock gate,     |
  DIV o--------->|  divider, phases |-------------------------------------o PHASE
                 +------------------+
```

| Block | File | Content |
|---|---|---|
| chop_switch | cells/chop_switch.spice | four equal lvt transmission gates; each input's NMOS sit in a deep n-well tub tied to that input, the PMOS in an n-well on VDDF |
| chop_drive | cells/chop_drive.spice | 502 kOhm of res_high_po into 5.2 pF of MOS capacitance making VDDF, a PMOS that holds VDDF at VDD while PD is high, and four inverter drivers on VDDF |
| chop_clock | rtl/chop_clock.sv | clock gate (the kit's dlclkp), PD synchroniser, CHOP and DIV synchronisers, the 7-bit divider and the registered PH1, PH2 and PHASE; 18 flops and 55 cells of sky130_fd_sc_hd after synthesis (design/chop_clock.tcl) |
| leeshift_chop | cells/leeshift_chop.spice | the top level |

The pins are leeshift's, and four more:

| Pin | Direction | Function |
|---|---|---|
| CLK | input | 13.56 MHz from the tag's clock recovery, locked to the carrier and to the ADC; needed while PD is low and CHOP is high |
| CHOP | input | high: chopping. Low: PH1 held on with or without CLK, so the macro is leeshift with a switch in series with each input |
| DIV | input | low: f_chop = CLK/128 (105.9 kHz, halves of 64 cycles, 4.72 us). High: CLK/256 (halves of 128 cycles) |
| PHASE | output | low in PH1, high in PH2, registered on CLK |

| Mode | PH1 | PH2 | PHASE |
|---|---|---|---|
| PD high | on | off | low; CLK is stopped by the clock gate |
| PD low, CHOP low | on | off | low, with or without CLK |
| PD low, CHOP high | on for 63 (or 127) cycles of PHASE's low half | on for 63 (or 127) cycles of its high half | halves of exactly 64 (or 128) CLK cycles; both switch pairs are off for the first cycle of each half |

After PD falls, the first half lasts 96 cycles and the first PHASE edge comes 98 CLK cycles after PD, so that the ADC's first window opens once the core has settled. A change of DIV, and a rise of CHOP, act at the next period boundary. A fall of CHOP ends the current half at once, and the ADC drops that period.

The ADC's contract, which measure/chop.py implements as the benches' demodulator:

| Item | Value |
|---|---|
| Sample window | from t_blank = 3 us after each PHASE edge to the next PHASE edge, samples at one fixed rate locked to CLK (8 a CLK cycle in the benches) |
| Demodulation | each sample of OUT - REF times +1 with PHASE low and -1 with PHASE high, averaged over whole chopper periods |
| Result D | 10 vid; the shortest valid average is one pair of adjacent half periods, from the first PHASE edge after PD release |
| Clock | the ADC and CLK come from the same carrier clock |

The logic runs on transistors (the synthesised gates typed out by design/gate_spice.py, each standard cell taken from the kit's layout with its junctions and wiring) in the supply, startup and typical-corner function benches. The other benches run the same gate netlist in Icarus under ngspice's d_cosim, compiled with the kit's cell models and a 1 ns time precision, with inverter outputs on the logic's own VDD (Design failures, sections One analysis a run with the co-simulated logic, Steps taken back by ngspice under the co-simulation, Timestep too small at a PHASE edge under the co-simulation and CI time of the chopped configuration). The function bench is a command bench (measure/chop_run.py) that picks the view by corner. The RTL's own benches (benches/chop/logic/) run in Icarus.

Results of the chopped configuration, signoff/leeshift_chop.toml, from the CI run on a clean clone of commit 4d5facb (the leeshift core from its leaf extractions, chop_switch, chop_drive and the top level from their schematics). Its spec check took 1011 s of the run's 1711 s on 8 cores.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, worst input error, logic on transistors (mV) | at most 6.75 | 0.402 | | | met |
| function, worst input error (mV) | at most 6.75 | 0.402 | 0.417 | 0.439 | met |
| gain_low / gain_high, demodulated chord gain | 9.85 to 10.15 | 9.912 to 9.933 over the three corners | | | met |
| offset, abs(mean) + 3 sigma of 20 samples (mV) | within +-6 | 0.00041 | | | met |
| emi_dc_shift, clkphase 0 / 0.25 (uV) | within +-10000 | 0.123 / 0.117 | -1.607 / -1.580 | 0.108 / 0.092 | met |
| supply_current (uA) | at most 360 | 312.8 (logic 8.24) | | | met |
| powerdown_current, VDD pin alone, CLK running (uA) | at most 1 | | | 0.432 | met |
| wake, vstep = +-50 mV (us) | at most 20 | 16.660 | 16.660 | 16.660 | met |
| logic_bench, logic_reset (count) | 0 | 0, 0 | | | met |
| flow rows | | | | | not built (pending) |
| cmrr, stretch, 20 samples (dB) | at least 80 | 96.56 to 116.91 | | | met, stretch |
| offset_chopped (uV) | within +-25 | 0.41 | | | met (own row) |
| cmrr_chopped, 20 samples (dB) | at least 100 | 96.56, 3 of 20 under; floor 102.9 in that sample | | | missed (own row, pending) |
| emi_chopped, clkphase 0 / 0.25 (uV) | within +-5 | 0.123 / 0.117 | -1.607 / -1.580 | 0.108 / 0.092 | met (own row) |
| emi_bridge, bridge on the disturbed VDD (uV) | within +-100 | 0.120 | not measured | 0.044 | open (own row, pending): ngspice stops at ss |
| emirr (dB) | at least 30 | 33.12 | 31.73 | 34.72 | met (own row) |
| unchopped, CHOP low (mV) | at most 6.75 | 0.293 | 0.333 | 0.396 | met (own row) |
| startup_chop_overlap / _time / _level, 1 us ramp | 0, at most 20 us, within +-50 mV | | 0, 15.11 us, -4.68 mV | | met (own rows) |
| startup_unchopped_time / _level, CHOP low, CLK held low | at most 20 us, within +-50 mV | 4.40 us, -2.93 mV | 8.38 us, -3.33 mV | 4.03 us, -3.96 mV | met (own rows) |

Chopping takes the input pairs' rectification out of D. The emi shift is 0.1 to 1.6 uV against the unchopped macro's 2 to 4 uV, and with the bridge fed from the disturbed VDD it is 0.04 to 0.12 uV against 276 to 452 uV. The offset falls from +-3.5 mV to a fraction of a microvolt, and CMRR from 65 dB to 96.6 dB or better. EMIRR does not improve, as expected for a wave that is chopped like the signal. The demodulated gain is 0.7 to 0.9 % under 10 because the core's slow settling tail is still in the ADC's 1.7 us window at DIV low. The logic draws 8.24 uA at tt (11.6 uA at ff), inside the 10 uA budget at tt. The first PHASE edge comes 98 CLK cycles after PD falls, so the first valid pair ends 16.66 us after the release at every corner.

What stays open for the chopped macro, in signoff/pending: the clock block's OpenROAD flow (its five locked rows), the layout of the new blocks, the model's switch term, the CMRR own row, and the emi_bridge run at ss, which ngspice stops at a PHASE edge (Design failures, section Timestep too small at a PHASE edge under the co-simulation). Not run yet: emi and emi_bridge with mismatch in chop_switch alone (R34), function on transistors at ss and ff, and the datasheet's chopped figures (gain against t_blank, DIV high, noise).

## Running it

The project needs ngspice 45 (with its Icarus co-simulation, ivlng), Magic, Netgen, KLayout's Python module, Icarus Verilog, Yosys, the SKY130 kit under PDK_ROOT, Python 3.11, and `signoff`, the sign-off command installed on this machine. signoff runs every bench at the three corners and under mismatch, checks every drawn cell and the whole macro with the kit's DRC decks and netgen, checks the committed LEF, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off.

The function bench at the typical corner (the macro doing its job):

    signoff sim signoff/leeshift.toml function --corner tt

The input common-mode range, which no row judges (`--corner ss` or `ff` for the other corners):

    signoff sim signoff/leeshift.toml cm_range --corner tt

The chopped macro's function at the typical corner, with the logic on transistors, and the clock block's own Icarus benches:

    signoff sim signoff/leeshift_chop.toml function --corner tt --at vid=50m
    signoff sim signoff/leeshift_chop.toml logic

The tests, which first build build/venv from requirements.txt and draw every cell and the top level into build/gds, build the clock block's gates and co-simulation (`make logic`), then run the measurement code's pytest suite, the whole sign-off run of each configuration in signoff/, and print the open items:

    make test

`bash .ci/run` checks the tools, installs make and patch if they are missing, and runs `make test`, which is what CI does.

Other targets:

| Target | Does |
|---|---|
| `make layout` | draws every leaf and the top level into build/gds with the scripts in layout/ (KLayout's Python, from PYTHON_EXE), and the macro's LEF into build/lef |
| `make logic` | synthesises rtl/chop_clock.sv to the kit's cells (build/chop/chop_clock_gates.v), types the gates out as a SPICE subcircuit (build/chop/chop_clock.spice) and compiles the co-simulation (build/chop/chop_clock_cosim.vvp) |
| `make logic-check` | PHASE after PD release at tt, co-simulated and on the kit's SPICE view of the cells |
| `design/chop/sweeps.sh` | the chopper switch's resistance, the drive's power-on, edges and rejection, on the schematic (switch design notes, doc/chop_design.md) |
| `make lef` | copies the LEF just drawn over macro/leeshift.lef, the committed view that the leeshift_macro configuration holds equal to it |
| `make layout-png` | renders doc/leeshift_layout.png, doc/ncff_opamp_layout.png and doc/ncff_opamp_b7_layout.png |
| `make crossings` | function, dcgain, loop, wake, startup, supply, emi, emi_bridge, emirr and overload at five crossings of the ranges (design/crossings.toml), table in build/crossings.md |
| `make limit-cases` | the design review's limit cases (design/limit_cases.toml), table in build/limit_cases.md |
| `make headroom` | vds - vdsat of every device at the ripple trough |
| `design/cmrr/run.sh` | the CMRR attempts, each split into its resistor, op-amp and systematic parts (design/cmrr/README.md) |
| `make sweep-frequency` | the model's DC shift and PSRR from 1 MHz to 1 GHz at tt, ss and ff, emi transient points at 1, 13.56 and 100 MHz at tt, CSVs in build/model |
| `make sweep-amplitude` | the model's DC shift from 10 mV to 1 V peak at 13.56 MHz, transient points at 0.1, 0.4 and 1 V at tt |
| `make fault-model` | the model bench with and without the planted fault lead_cap_across_r3, at tt, ss and ff |
| `PYTHONPATH=. python3 design/second_order.py RUN` | the second-order term alone of every MOSFET's supply rectification, fed through the macro's DC network, from the model bench's run folder at one corner |
| `make mechanism` | the emi bench on schematic variants of the op-amp (quiet driver loop, ideal tail, capacitance on OUT) |
| `make datasheet-runs` | the swing and slew benches at tt, ss and ff |
| `make plots` | the datasheet's plots, from the last sign-off run and build/model |

These runs are outside CI. The crossing and limit-case runs fail if a run fails, prints no figure or misses a row. The sweeps record a transistor point that fails as failed, with its reason, and go on.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block: ncff_opamp, ncff_opamp_b7, bias, rnet, out_hold, chop_switch, chop_drive, and the top levels leeshift and leeshift_chop |
| rtl/ | chop_clock.sv, the chopped macro's clock block |
| layout/ | one klayout.db script a cell (ncff_opamp.py draws both op-amps, rnet.py, bias.py, out_hold.py, and leeshift.py the top level with its LEF), the shared device helpers in devices.py, and the renderer |
| macro/ | the macro's integration views: leeshift.lef, written by layout/leeshift.py, and the Verilog stub leeshift.v |
| benches/ | one ngspice deck a bench, around benches/macro_fixture.inc (the bench conditions); the chopped macro's in benches/chop/, around benches/chop/fixture.inc, with the co-simulated view of the clock block and its Icarus benches in benches/chop/logic/ |
| measure/ | the measurement code that the benches' post scripts run |
| model/ | the model and its command bench, with its block decks in benches/model/ |
| tests/ | its tests, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| design/ | design decks: device sweeps, block harnesses, the headroom run, the crossing and limit-case configurations, the op-amp's design notes and the CMRR attempts |
| doc/ | the datasheet, the design review table, design failures, verification notes, model notes, device sweeps, the layout pictures |
| signoff/ | the sign-off configurations, the locked limits and the open items |
