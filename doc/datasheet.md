# leeshift datasheet

leeshift is a hard-macro instrumentation amplifier on SKY130 with a gain of 10, for the sensor front end of an NFC tag. Its supply carries the 13.56 MHz carrier, and the macro keeps the input-referred DC shift that a 200 mV peak ripple on VDD causes below 10 mV, from 1.62 to 1.98 V and -40 to 85 C.

It is a two-op-amp instrumentation amplifier, OUT = REF + 10 (INP - INN). Both op-amps use no-capacitor feedforward compensation, so the supply ripple has no Miller path to the output. The gain is set by a count of 36 equal 20 kOhm res_high_po units, nine to each resistor. A2 is the same op-amp as A1 with a larger feedforward output ratio, for bandwidth. A beta-multiplier bias with a start-up circuit feeds both op-amps, and in power-down a switch holds OUT at REF.

- PDK: sky130A, 1.8 V devices (standard and low-threshold), res_high_po resistors and MIM capacitors
- Closed-loop bandwidth: 2.91 MHz at least (ss)
- Supply: 1.62 to 1.98 V, one domain
- Temperature: -40 to 85 C
- Supply current: 304.5 uA typical. In power-down, 0.14 uA at ff into the VDD pin alone, and REF also supplies the op-amps' output-stage leakage
- Hard macro: 369.15 x 363.815 um (0.134 mm2), pins on met4 at the edges, LEF and Verilog stub in macro/

## Pins

| Pin | Type | Direction | Range | Function |
|---|---|---|---|---|
| VDD | power | inout | 1.62 to 1.98 V, with up to 200 mV peak at 13.56 MHz | supply |
| VSS | ground | inout | 0 V | ground and substrate |
| INP | signal | input | common mode near VDD/2, INP - INN within +-50 mV | non-inverting input, bridge output |
| INN | signal | input | as INP | inverting input, bridge output |
| REF | signal | input | 0.9 V | output reference. In power-down it also supplies the op-amps' output-stage leakage, through the resistor array and the hold switch, which the power-down current leaves out |
| OUT | signal | output | REF + 10 (INP - INN), load 10 MOhm parallel at least 10 pF | output, held at REF while PD is high. The phase margins hold with the 10 pF load, and less load capacitance lowers A2's margin, so OUT needs at least 10 pF |
| PD | signal | input | 0 or VDD | power-down, active high |

The macro is 369.15 x 363.815 um. Every pin is a met4 rectangle on the macro's edge, 1 um deep, with the origin at the lower left corner. From the LEF (macro/leeshift.lef, written by layout/leeshift.py):

| Pin | Edge | Position along the edge (um) | Width (um) |
|---|---|---|---|
| VDD | left and right | y = 117.4 to 120.6 | 3.2 |
| VSS | left and right | y = 10.4 to 13.6 | 3.2 |
| INN | left | y = 21.9 to 22.9 | 1.0 |
| INP | right | y = 21.9 to 22.9 | 1.0 |
| OUT | right | y = 103.5 to 104.5 | 1.0 |
| PD | bottom | x = 196.725 to 197.725 | 1.0 |
| REF | bottom | x = 245.35 to 246.35 | 1.0 |

The LEF blocks li1 over the whole macro and met1 to met5 inside the 1 um pin strip, so no wire of the integrator's may cross it. macro/leeshift.v is a Verilog stub of the pins with the supplies, for the integrator's netlist.

## Default conditions

Every figure below was simulated in the same surroundings, the specification's bench conditions, unless its entry says otherwise.

| Condition | Display | Unit | Typical |
|---|---|---|---|
| supply, through 1 Ohm | Vdd | V | 1.8 |
| input common mode | Vcm | V | Vdd/2 |
| source resistance of each input (5 kOhm bridge) | Rs | kOhm | 2.5 |
| reference, through 100 Ohm | Vref | V | 0.9 |
| output load, Cload a minimum | Rload, Cload | MOhm, pF | 10, 10 |
| PD, through 1 kOhm | PD | V | 0 |
| process corner | Corner | | tt |
| temperature | Temp | C | 27 |

The phase margins hold with the 10 pF load. The load capacitance sets the NCFF output pole of A2, so less of it lowers A2's margin, and OUT needs at least 10 pF.

The corners are those of the specification:

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss | ss | 1.62 | -40 | high |
| ff | ff | 1.98 | 85 | low |

## Where the figures come from

Each figure names one of the runs below. Every block is drawn. Run A simulates each block from the netlist that Magic extracts from its own layout (devices and wiring capacitance, no wire resistance), with the wiring between the blocks from the top level's schematic and its estimated wire loads (benches/top_wire_loads.spice). Run I simulates one extraction of the whole macro, so the wiring between the blocks is drawn and extracted too. The tables write these netlists as "leaves extracted" and "macro extracted". The older runs C to G were made before the bias, rnet and out_hold were drawn, and simulate the op-amps extracted and the other blocks on the schematic with estimated wire loads ("schematic, op-amps extracted"). Between those runs and run A the cells lost only their wire-load estimates (the top level's move into the benches' copy of it), and the layouts of the other blocks were drawn.

| Run | Date | Commit | Netlist | Gives |
|---|---|---|---|---|
| A, sign-off run of the macro in CI on a clean clone (`bash .ci/run`) | 2026-12-25 | d5a32d2 | leaves extracted | every specification row and the project's own rows, the sample figures, and the model bench (model_agreement, noise, the model's gain and offset) |
| B, sign-off run of the op-amp cells in the same CI run | 2026-12-25 | d5a32d2 | extracted | DRC, LVS, each op-amp's phase margin in its own loop |
| H, sign-off runs of bias, rnet and out_hold in the same CI run | 2026-12-25 | d5a32d2 | extracted | DRC, LVS, the bias start-up time, the array's gain under mismatch, the output hold's leakage and on-resistance |
| I, sign-off run of the whole drawn macro in the same CI run (signoff/leeshift_macro.toml) | 2026-12-25 | d5a32d2 | macro extracted | DRC, LVS, the LEF, the locked emi row and the project's own rows on the whole macro |
| C, limit-case runs (`make limit-cases`) | 2026-12-24 | 50c937d, with the limit cases' rnet variants written from the 20 kOhm array | schematic, op-amps extracted | DC shift over the input range, the bridge case's measurability and its samples at tt |
| D, datasheet runs (`make datasheet-runs`) | 2026-12-24 | 50c937d | schematic, op-amps extracted | output swing, slew rate |
| E, cm_range bench by `signoff sim` at tt, ss and ff | 2026-12-24 | 50c937d | schematic, op-amps extracted | input common-mode range |
| F, crossing runs (`make crossings`) | 2026-12-24 | b60b497 | schematic, op-amps extracted | the rows at five crossings of the supply, temperature and passive ranges |
| G, the model's sweeps (`make sweep-frequency`, `make sweep-amplitude`) | 2026-12-24 | 50c937d | model, with emi transient points on the schematic, op-amps extracted | DC shift and PSRR against frequency, DC shift against amplitude |

The plots are from the sign-off run at commit b60b497 and from run G, on the schematic with the op-amps extracted, and were not drawn again on run A.

## Specification rows at every corner

The whole sign-off run of the macro (run A) ended SIGNOFF PASS. Every row is met on the leaf extractions. The bandwidth stretch row is met, and the CMRR stretch row is missed and listed as open. A cell that reads "not set" is a corner at which the specification does not set the row. The stretch rows are printed and gate nothing.

| Row | Conditions | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| function_tt, worst input error (mV) | after power-on and PD release, vid held at -50, -25, 0, 25 and 50 mV, abs(OUT - REF - 10 vid)/10 | at most 6.75 | 0.293 | not set | not set | met |
| function, worst input error (mV) | as function_tt | at most 6.75 | 0.293 | 0.333 | 0.396 | met |
| gain_low, least chord gain | (OUT(vid) - OUT(0))/vid, vid = +-10, +-25, +-50 mV | at least 9.85 | 9.961 | 9.960 | 9.939 | met |
| gain_high, greatest chord gain | as gain_low | at most 10.15 | 9.965 | 9.963 | 9.950 | met |
| offset, mean +- 3 sigma (mV) | vid = 0, 50 mismatch samples | within +-6 | -3.51 to 3.39 | not set | not set | met |
| pm_a1, A1 phase margin (deg) | A1 in its own loop in the macro | at least 55 | 70.6 | 72.9 | 67.7 | met |
| pm_a2, A2 phase margin (deg) | A2 in its own loop in the macro | at least 55 | 77.8 | 78.2 | 78.5 | met |
| emi_dc_shift, input-referred (mV) | 200 mV peak at 13.56 MHz on the VDD pin, vid = 0 | within +-10 | -0.0036 | -0.0039 | 0.0021 | met |
| supply_current (uA) | PD low | at most 360 | 304.5 | not set | not set | met |
| powerdown_current (uA) | PD high, current into the VDD pin alone, without the output-stage leakage that REF supplies | at most 1 | not set | not set | 0.138 | met |
| wake, vid = +50 / -50 mV (us) | PD release until OUT stays within 1 % of its step | at most 20 | 3.89 / 4.61 | 6.22 / 8.25 | 3.07 / 4.82 | met |
| startup_time, 1 us / 1 ms ramp (us) | VDD ramp from 0, PD low, vid = 50 mV, from the ramp's end, starting from the DC state with VDD at 0 V and REF and the inputs already at their levels. From a discharged macro it takes longer at tt and ff | at most 20 | 4.56 / 0 | 8.76 / 0 | 4.03 / 0 | met |
| startup_level, 1 us / 1 ms ramp (mV) | final OUT - (REF + 0.5 V) | within +-50 | -2.93 / -2.93 | -3.33 / -3.33 | -3.96 / -3.96 | met |
| model_agreement (dB) | model against transistors, DC shift at 200 mV, 13.56 MHz | within +-3 | -0.15 | +0.75 | +0.42 | met |
| bandwidth, stretch (MHz) | closed-loop -3 dB | at least 1 | 3.54 | 2.91 | 4.00 | met, stretch |
| cmrr, stretch (dB) | 100 Hz, every one of 50 mismatch samples | at least 80 | 64.8 to 72.7 | not set | not set | missed, stretch |

On the whole macro's extraction (run I) the locked emi row gives 0.0052, 0.0052 and 0.0105 mV at tt, ss and ff, within +-10 mV.

The project's own rows, for the application's stress cases and A1's worst temperature (run A, leaves extracted):

| Row | Conditions | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| pm_a1_ff_temps (deg) | ff process, 1.98 V, R and C low, at -40 and 85 C | at least 55 | | | 68.2 and 67.7 | met |
| emi_bridge (mV) | as emi_dc_shift, with the bridge (four 5 kOhm arms) fed from the disturbed VDD pin | within +-10 | -0.375 | -0.276 | -0.452 | met |
| emi_bridge_mismatch (mV) | as emi_bridge, every one of 20 mismatch samples at ss | within +-10 | | -0.482 to -0.056 | | met |
| emi_bridge_a1, A1's own shift (mV) | as emi_bridge | within +-5 | 0.839 | 1.262 | 0.524 | met |
| emi_bridge_a2, A2's own shift (mV) | as emi_bridge | within +-5 | 0.464 | 0.985 | 0.073 | met |
| emirr (dB) | 100 mV peak at 13.56 MHz at the INP pin alone, through its 5 kOhm arm | at least 30 | 36.7 | 33.1 | 41.0 | met |
| overload (us) | INP at VDD for 20 us, then vid = +50 mV; until OUT stays within 5 mV of its final value | at most 20 | 8.79 | 12.59 | 7.09 | met |

And on the whole macro's extraction (run I):

| Row | Conditions | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| function (mV) | as function | at most 6.75 | 0.293 | 0.333 | 0.396 | met |
| emi_bridge (mV) | as emi_bridge | within +-10 | -0.364 | -0.261 | -0.450 | met |
| emi_bridge_a1 / _a2 (mV) | as emi_bridge | within +-5 | 0.866 / 0.502 | 1.297 / 1.036 | 0.542 / 0.092 | met |
| a1_peaking (dB) | greatest gain of V1 over the INN pin above its 1 kHz value, AC | at most 2.5 | 1.23 | 1.10 | 1.32 | met |

The flat extraction makes A1's output and V1 one net, so A1's loop cannot be broken there, and a1_peaking judges A1 with its real top-level wiring instead. On the leaf configuration A1 peaks 1.1 to 1.4 dB with 66 to 71 degrees of margin, and 4.5 dB at ff with 40 degrees once the lead capacitor is removed.

model_agreement is the model bench in run A, against the bench's own emi transient with and without the interferer on the same netlist. The model's own figures are in Model notes, section Results. The rows were also met at five crossings of the supply, temperature and passive ranges in run F, before the leaves were drawn (Verification notes, section Crossings).

## Electrical characteristics

Minimum and maximum are over tt, ss and ff, and typical is tt, unless the conditions say otherwise. Where the specification sets a limit it is in the Limit column.

| Parameter | Conditions | Limit | Min | Typ | Max | Unit | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| Chord gain | vid = +-10 to +-50 mV | 9.85 to 10.15 | 9.939 | 9.961 to 9.965 | 9.965 | V/V | leaves extracted | A |
| Gain at low frequency | AC | | 19.954 | 19.969 | 19.969 | dB | leaves extracted | A |
| Gain set by the resistor array alone | (1 + R4/R3 + (R4/R3)(1 + R2/R1))/2, 50 samples at tt | 9.85 to 10.15 | 9.991 | | 10.011 | V/V | extracted | H |
| Worst input error | vid = -50 to 50 mV, five levels | at most 6.75 | 0.293 | 0.293 | 0.396 | mV | leaves extracted | A |
| Worst input error, whole macro | as above | at most 6.75 | 0.293 | 0.293 | 0.396 | mV | macro extracted | I |
| Input offset, mean and sigma | vid = 0, 50 samples at tt | | | -0.06 and 1.15 | | mV | leaves extracted | A |
| Input offset, samples | as above | | -3.19 | | 2.28 | mV | leaves extracted | A |
| CMRR | 100 Hz, 50 samples at tt | at least 80, stretch | 64.8 | 67.8 (mean) | 72.7 | dB | leaves extracted | A |
| -3 dB bandwidth | | at least 1, stretch | 2.91 | 3.54 | 4.00 | MHz | leaves extracted | A |
| Gain at 1 MHz, below its low-frequency value | | | 2.07 | 2.12 | 2.18 | dB | leaves extracted | A |
| A1 phase margin | | at least 55 | 67.7 | 70.6 | 72.9 | deg | leaves extracted | A |
| A1 loop crossover | | | 5.56 | 7.07 | 9.00 | MHz | leaves extracted | A |
| A1 DC loop gain | | | 58.3 | 62.1 | 62.1 | dB | leaves extracted | A |
| A1 peaking, V1 over INN | AC, whole macro | | 1.10 | 1.23 | 1.32 | dB | macro extracted | I |
| A2 phase margin | | at least 55 | 77.8 | 77.8 | 78.5 | deg | leaves extracted | A |
| A2 loop crossover | | | 1.63 | 1.96 | 2.32 | MHz | leaves extracted | A |
| A2 DC loop gain | | | 47.1 | 50.4 | 50.4 | dB | leaves extracted | A |
| ncff_opamp alone in A1's loop, phase margin | own harness | at least 55 | 65.2 | 68.5 | 71.3 | deg | extracted | B |
| ncff_opamp_b7 alone in A2's loop, phase margin | own harness | at least 55 | 81.9 | 81.9 | 82.6 | deg | extracted | B |
| Supply current | PD low, at ss from the loop bench's operating point | at most 360 at tt | 237.9 | 304.5 | 389.9 | uA | leaves extracted | A |
| Power-down current | PD high, tt and ff (ss not run), into the VDD pin alone. REF also supplies the op-amps' output-stage leakage through the resistor array and the hold switch, which this figure leaves out | at most 1 at ff | | 0.0030 | 0.138 | uA | leaves extracted | A |
| Bias start-up | PD release until IB1 and IB2 stay within 2 % of final, bias alone | at most 20, 5 own | 3.10 | 3.46 | 3.89 | us | extracted | H |
| Wake-up time | vid = +-50 mV | at most 20 | 3.07 | 3.89 to 4.61 | 8.25 | us | leaves extracted | A |
| Start-up time | 1 us VDD ramp, from the DC state with VDD at 0 V and REF and the inputs at their levels. From a discharged macro it takes longer at tt and ff | at most 20 | 4.03 | 4.56 | 8.76 | us | leaves extracted | A |
| Start-up level | 1 us and 1 ms ramps | within +-50 | -3.96 | -2.93 | -2.93 | mV | leaves extracted | A |
| Overload recovery | INP at VDD for 20 us | | 7.09 | 8.79 | 12.59 | us | leaves extracted | A |
| Output held in power-down | OUT - REF on the hold switch's own bench, with A2 alone on OUT (from its schematic) and the 10 MOhm load, ss -40 C and ff 85 C. In the macro the op-amps' leakage through the switch moves OUT further from REF, beyond 1 mV at ff with a 1.62 V supply (macro extracted, outside CI) | within +-1 | -0.50 | | -0.49 | mV | extracted | H |
| Output hold switch on-resistance | ss | at most 10, own | | 5.44 | | kOhm | extracted | H |
| Output hold leakage into VDD | power-down, ff, while OUT is held | at most 1 uA | | 2.6 | | pA | extracted | H |
| Output hold leakage, OUT to REF | PD low, ff 85 C, OUT at 0.34 and 1.46 V | at most 10 nA, own | 0.43 | | 2.3 | pA | extracted | H |
| DC shift from VDD ripple | 200 mV peak, 13.56 MHz, vid = 0 | within +-10 | -0.0039 | -0.0036 | 0.0021 | mV | leaves extracted | A |
| DC shift from VDD ripple, whole macro | as above | within +-10 | 0.0052 | 0.0052 | 0.0105 | mV | macro extracted | I |
| A1's own shift | as above | | 0.0652 | 0.0794 | 0.0794 | mV | leaves extracted | A |
| A2's own shift | as above | | 0.0673 | 0.0758 | 0.0758 | mV | leaves extracted | A |
| DC shift over the input range | as above, vid = -50, 0 and +50 mV | within +-10 | -0.0798 | 0.0037 to 0.0082 | 0.0136 | mV | schematic, op-amps extracted | C |
| DC shift, bridge fed from VDD | as above, four 5 kOhm arms on the VDD pin | within +-10 | -0.452 | -0.375 | -0.276 | mV | leaves extracted | A |
| DC shift, bridge fed from VDD, whole macro | as above | within +-10 | -0.450 | -0.364 | -0.261 | mV | macro extracted | I |
| EMIRR, INP alone | 100 mV peak at 13.56 MHz at the INP pin | | 33.1 | 36.7 | 41.0 | dB | leaves extracted | A |
| Input common mode where the gain holds | transient, vid = +-50 mV | | 0.45 to 1.38 (ss) | 0.36 to 1.62 | 0.35 to 1.73 (ff) | V | schematic, op-amps extracted | E |
| Linear output range, low end | incremental gain 90 % of its mid value | | 0.064 | 0.082 | 0.121 | V | schematic, op-amps extracted | D |
| Linear output range, high end | as above | | 1.550 | 1.716 | 1.874 | V | schematic, op-amps extracted | D |
| Output slew rate, rising | steepest slope, vid -50 to +50 mV step | | 6.48 | 8.32 | 10.32 | V/us | schematic, op-amps extracted | D |
| Output slew rate, falling | as above, +50 to -50 mV | | 5.36 | 7.24 | 9.24 | V/us | schematic, op-amps extracted | D |
| Input noise density | 1 kHz, macro's .noise, ideal sources | | 87.6 | 95.8 | 100.5 | nV/rtHz | leaves extracted | A |
| Input noise density | 10 kHz, macro's .noise | | 75.5 | 83.8 | 87.7 | nV/rtHz | leaves extracted | A |
| Input noise, 0.1 to 10 Hz | macro's .noise | | 5.13 | 5.62 | 6.10 | uV rms | leaves extracted | A |
| Input noise, 10 Hz to 100 kHz | macro's .noise | | 24.5 | 26.9 | 28.0 | uV rms | leaves extracted | A |
| PSRR, input-referred | 13.56 MHz, AC probe of the macro | | 46.7 | 49.0 | 53.4 | dB | schematic, op-amps extracted | G |
| PSRR, input-referred | 1 MHz to 1 GHz | | 46.1 | | 56.3 | dB | schematic, op-amps extracted | G |
| DC shift from VDD ripple, model (input pairs' form) | 200 mV peak, 1 MHz to 1 GHz | within +-10 | -0.0109 | | 0.0537 | mV | model | G |
| Area of the macro | 369.15 x 363.815 um | | | 134302 | | um2 | layout | I |

The supply current at ss is the operating-point current printed by the loop bench, because the supply bench runs only at tt and ff, where the specification sets its rows.

### Offset and CMRR distributions

The offset and CMRR rows are run under mismatch with 50 fixed seeds at tt (run A, leaves extracted). Each sample's figure is read from its own run folder.

| Figure | Samples | Least | Greatest | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|---|---|
| input offset (mV) | 50 | -3.194 | 2.285 | -0.058 | 1.150 | -3.507 | 3.391 |
| CMRR at 100 Hz (dB) | 50 | 64.80 | 72.65 | 67.79 | 1.58 | | |

The model of the offset gives a sigma of 1.24 mV at tt, 0.7 dB above the samples' sigma (Model notes, section Offset). The CMRR is set by the resistor units' match, the op-amps' finite first-stage gain and the 100 Ohm REF source against R1. Three attempts on the schematic reached 72.8 dB at best, and the 80 dB stretch row needs a trim (Verification notes, section CMRR attempts).

![Offset and CMRR over 50 mismatch samples at tt, schematic with op-amps extracted, sign-off run at commit b60b497](leeshift_mismatch.png)

### Input noise

Input-referred, from a .noise of the whole macro driven from ideal input sources, so the bridge's own noise is not included (model bench in run A). The model beside it adds each op-amp's input-referred density, from a .noise of the op-amp block, and the resistor network's thermal noise.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| density at 1 kHz, macro / model | 95.8 / 95.8 | 87.6 / 87.6 | 100.5 / 100.5 | nV/rtHz |
| density at 10 kHz, macro / model | 83.8 / 83.8 | 75.5 / 75.5 | 87.7 / 87.7 | nV/rtHz |
| 0.1 to 10 Hz, macro / model | 5.62 / 5.62 | 5.13 / 5.13 | 6.10 / 6.10 | uV rms |
| 10 Hz to 100 kHz, macro / model | 26.9 / 27.1 | 24.5 / 24.7 | 28.0 / 28.2 | uV rms |

Each op-amp gives 65.6 nV/rtHz at 1 kHz at tt and the resistor network 24.4 nV/rtHz. ngspice's devices make no noise in a transient, so no transient figure stands beside these.

### Output swing

The swing bench sweeps vid from -150 to +150 mV at DC with the common mode at VDD/2 and reads the incremental gain dOUT/dvid. The linear range ends where that gain falls to 90 % of its value at vid = 0. The saturated levels are OUT at the ends of the sweep.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| gain at vid = 0 | 9.964 | 9.963 | 9.947 | V/V |
| linear range, OUT | 0.082 to 1.716 | 0.064 to 1.550 | 0.121 to 1.874 | V |
| linear range, vid | -82.3 to 82.4 | -84.0 to 65.7 | -78.6 to 98.5 | mV |
| saturated OUT | 0.015 to 1.785 | 0.009 to 1.611 | 0.023 to 1.956 | V |
| supply current at the operating point | 304.1 | 237.7 | 389.1 | uA |

The specification's input range of +-50 mV lies inside the linear range at every corner. The narrowest margin is at ss, where the linear range ends at vid = +65.7 mV (OUT = 1.550 V), 15.7 mV of input above the range's edge. With the untrimmed offset at its limit of 6 mV this leaves 9.7 mV. From run D.

### Slew rate

The slew bench steps vid from -50 to +50 mV at 20 us and back at 40 us, with 1 ns edges, so OUT moves by 1 V across the specification's whole input range.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| output step | 0.996 | 0.996 | 0.995 | V |
| steepest slope, rising | 8.32 | 6.48 | 10.32 | V/us |
| steepest slope, falling | 7.24 | 5.36 | 9.24 | V/us |
| 10 to 90 % time, rising | 0.683 | 0.711 | 0.617 | us |
| 10 to 90 % time, falling | 0.605 | 0.638 | 0.550 | us |
| mean slope over 10 to 90 %, rising | 1.17 | 1.12 | 1.29 | V/us |
| mean slope over 10 to 90 %, falling | 1.32 | 1.25 | 1.45 | V/us |
| settling within 1 % of the step, rising | 2.39 | 2.43 | 2.25 | us |
| settling within 1 % of the step, falling | 2.67 | 2.66 | 2.48 | us |

The edges show no stretch of constant slope. OUT is steepest just after the input edge and then settles as a linear response, so a full-range step does not drive the macro into slewing. The slew rate above is therefore the steepest slope that such a step reaches, and the op-amps' own slewing limit was not measured. From run D.

### PSRR against frequency

From the AC probe run of the model, which gives the peak ripple at OUT and at the VDD pin for each corner and frequency, with the bench's bias tee and 50 Ohm source in place. We give it input-referred, with the nominal gain of 10:

PSRR = 20 log10(VDD ripple / (OUT ripple / 10))

At 13.56 MHz it is 49.0, 53.4 and 46.7 dB at tt, ss and ff, so 200 mV on VDD leaves 7.1, 4.3 and 9.2 mV peak at OUT. Over 1 MHz to 1 GHz its least is 46.1 dB, at ss near 4 MHz (run G). It is 2 to 9 dB lower at 13.56 MHz than on the first cut (54.8, 55.7 and 55.6 dB); which of this revision's changes costs it was not isolated. The DC shift that the ripple causes is still more than 700 times under its limit.

![PSRR against frequency at tt, ss and ff, AC probe of the macro, schematic with op-amps extracted, run G](leeshift_psrr.png)

### DC shift against frequency and amplitude

The model's curve and the emi transient's points (run G, Model notes, section Against frequency and amplitude). The shift stays under 54 uV from 1 MHz to 1 GHz at every corner. At 1 V peak the transient run fails its own checks, because the supply current falls by 14 % under the interferer, and the plot marks it as failed.

![DC shift against frequency, model at tt, ss and ff and transistor points at tt, run G](leeshift_shift_frequency.png)

![DC shift against amplitude at 13.56 MHz, model at tt, ss and ff and transistor points at tt, run G](leeshift_shift_amplitude.png)

### DC shift over the input range

The emi row holds vid at 0. The limit-case runs (run C) repeat it with vid held at -50, 0 and +50 mV (Design review, R17). Input-referred shift in uV:

| vid | tt | ss | ff |
|---|---|---|---|
| -50 mV | 6.3 | 5.4 | 11.0 |
| 0 | 8.2 | 6.7 | 13.6 |
| +50 mV | 3.7 | -79.8 | 12.6 |

The worst, -79.8 uV at ss with vid = +50 mV, is 125 times under the specification's limit. OUT then stands at 1.40 V, only 20 mV under the ripple's trough on the 1.62 V supply (Verification notes, section Limit cases).

### Input common-mode range

The cm_range bench (run E) walks the input common mode from VDD/2 down to VSS, up to VDD and back, in steps of VDD/40 (45, 40.5 and 49.5 mV at tt, ss and ff), with vid = +50 mV and -50 mV in two runs. The transient holds each level for 20 us after a 1 us edge; the DC sweeps walk down and up from VDD/2. At each level the chord gain is read from the two runs, and the gain holds where it lies within 10 +- 1.5 %, as gain_low and gain_high, with OUT settled. The output takes the wrong sign where OUT - REF for vid = +50 mV is negative or for vid = -50 mV is positive. No row judges this bench.

| Figure | tt (1.80 V) | ss (1.62 V) | ff (1.98 V) |
|---|---|---|---|
| gain holds, transient | 0.36 to 1.62 V | 0.45 to 1.38 V | 0.35 to 1.73 V |
| gain holds, DC sweeps | 0.27 to 1.62 V | 0.36 to 1.38 V | 0.35 to 1.78 V |
| wrong sign at the low end, transient | 0.18 V and below | none | 0.15 V and below |
| wrong sign at the low end, DC sweeps | 0.09 V and below | 0.20 V and below | 0.10 V and below |
| wrong sign at the high end, both | 1.71 V and above | 1.54 V and above | 1.88 V and above |

Each edge is resolved to one step. The bridge holds the common mode at VDD/2 (0.81 to 0.99 V), and with the bridge on the disturbed supply it moves by about 100 mV peak, so the application stays at least 0.25 V inside the range where the gain holds at every corner (at ss, 0.71 V against 0.45 V). At the low end the input pairs run out of headroom. At the high end A1's output, V1 = INN + (INN - REF) R2/R1, reaches the top of its swing first. The DC sweeps and the transient reach different states outside the range, because the macro is then not a linear amplifier. The reversals were recorded and not mended (Design review, R22).

### Application case, bridge fed from VDD

In the tag the bridge is fed from the disturbed VDD, so each op-amp sees about half the ripple as common mode at its input. The emi_bridge bench places four 5 kOhm arms on the VDD pin with the 200 mV peak, 13.56 MHz ripple, and the project's own rows hold the macro within +-10 mV and each op-amp's own shift within +-5 mV, so the figure does not rest on A1 and A2 cancelling (run A):

| Corner | A1's shift (mV) | A2's shift (mV) | Macro's shift (mV) |
|---|---|---|---|
| tt | 0.839 | 0.464 | -0.375 |
| ss | 1.262 | 0.985 | -0.276 |
| ff | 0.524 | 0.073 | -0.452 |

Under 20 fixed-seed mismatch samples at ss, the macro's shift spans -0.482 to -0.056 mV (sigma 0.126 mV, run A). On the whole macro's extraction (run I) the macro's shift is -0.364, -0.261 and -0.450 mV and each op-amp's own shift at most 1.297 mV. Before the leaves were drawn, 20 samples at tt spanned -0.890 to -0.422 mV (run C, schematic with op-amps extracted), the worst figure of any run, 11 times under the specification's limit. The figures are resolved at the sign-off tolerance: a step halved or reltol = 1e-7 moves the macro's figure by at most 0.3 % (run C, Verification notes, section Limit cases). On the first cut, whose pair dummies loaded the tails, each op-amp shifted by 7 to 12 mV in this case.

### RF at one input

An interferer picked up by the bridge wiring can reach one input alone. The emirr bench drives 13.56 MHz at INP behind its 5 kOhm arm, set by an AC run to 100 mV peak at the INP pin, with VDD quiet and vid = 0, and gives EMIRR = 20 log10(100 mV / abs(shift)) (run A):

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| input-referred shift | 1.46 | 2.22 | 0.89 | mV |
| EMIRR | 36.7 | 33.1 | 41.0 | dB |

The project's own row asks for at least 30 dB. At the five crossings EMIRR lies between 34.9 and 40.3 dB (run F). The first cut gave 19.2 dB at ss.

### Overload recovery

An open bridge arm drives an input to a rail. The overload bench holds INP at VDD for 20 us and then returns it to vid = +50 mV, and gives the time from the release until OUT stays within 5 mV (1 % of the 0.5 V step) of its final value: 8.79, 12.59 and 7.09 us at tt, ss and ff (run A), and 6.71 to 15.21 us at the five crossings, the longest at ff with 1.62 V (run F). The project's own row asks for at most 20 us. A standard-threshold diode from VDD to n1 in each op-amp catches n1 a few tenths of a volt beyond its level during the overload; without it the first cut took 23.7 us at ss. An aim of 10 us at every corner was not reached, because a diode large enough for it leaks into n1 and costs the gain row at ss and 85 C (Design failures, section Overload recovery at ss).

### Area

The macro is 369.15 x 363.815 um (0.134 mm2), drawn by layout/leeshift.py from the drawn leaves. Each leaf passes the kit's KLayout and Magic DRC decks and matches its schematic in netgen on its own (runs B and H), and so does the whole macro (run I).

| Cell | Size (um) | Area (um2) | Holds |
|---|---|---|---|
| leeshift | 369.15 x 363.815 | 134302 | the top level |
| ncff_opamp (A1), ncff_opamp_b7 (A2) | 90.8 x 163.47 each | 14843 each | the op-amps, mirror images about the macro's vertical axis |
| rnet | 134.96 x 247.675 | 33426 | 36 res_high_po units of 2.85 x 174.35 um in one row with a dummy at each end, C1 of six 28.13 um MIM plates, the lead capacitor of one 22.21 um plate |
| bias | 134.55 x 84.54 | 11375 | the beta multiplier, its start-up and the PD inverters, in guard rings |
| out_hold | 12.0 x 19.96 | 240 | the output hold switch with its ties |

The leaves take 56 % of the macro. The rest is the wiring channels between A1, rnet and A2, the VDD and VSS straps on met5 with via stacks into every block, and the pin tracks. rnet sits on the vertical axis between the op-amps, so the feedback wiring of A1 and A2 is alike.

![leeshift layout, the whole macro](leeshift_layout.png)

![ncff_opamp layout](ncff_opamp_layout.png) ![ncff_opamp_b7 layout](ncff_opamp_b7_layout.png)

## Plots

The plots are drawn by `make plots` from the last sign-off run and the model's sweeps. A plot whose input is missing or garbled is not drawn. The plots below were drawn from the run folders of the sign-off run in CI at commit b60b497, before the leaves were drawn, and from run G's CSVs. They were not drawn again on run A; its figures at tt, ss and ff are in the tables above. The layout pictures are rendered by `make layout-png` from the GDS of run I's commit.

| Plot | Source | Netlist | Run |
|---|---|---|---|
| closed-loop gain against frequency | ac bench, tt, ss and ff | schematic, op-amps extracted | sign-off at b60b497 |
| wake-up waveforms | wake bench, vid = +-50 mV | schematic, op-amps extracted | sign-off at b60b497 |
| offset and CMRR distributions | 50 samples at tt | schematic, op-amps extracted | sign-off at b60b497 |
| DC shift against frequency and against amplitude | the model as lines, the emi transient points as markers, failed points as crosses | model and schematic, op-amps extracted | G |
| PSRR against frequency | the model's AC probe | schematic, op-amps extracted | G |

![Closed-loop gain at tt, ss and ff, schematic with op-amps extracted, sign-off run at commit b60b497](leeshift_gain.png)

![Wake-up at tt, ss and ff with vid = +-50 mV, schematic with op-amps extracted, sign-off run at commit b60b497](leeshift_wake.png)

## Not measured yet

- The rows of the whole macro's extraction other than those of run I: offset, gain, phase margins, wake, start-up and the sample runs, which run on the leaf extractions (run A).
- The crossing, limit-case, swing, slew, common-mode and sweep runs (C to G) and the plots on the leaf extractions.
- The supply and power-down current at ss, and offset and CMRR at ss and ff, which the specification does not set and no run has made.
- The op-amps' own slew limit, which a full-range input step does not reach.
- The common-mode range under mismatch, and the bridge case with mismatch at ff.
