# leeshift datasheet

leeshift is a hard-macro instrumentation amplifier on SKY130 with a gain of 10, for the sensor front end of an NFC tag. Its supply carries the 13.56 MHz carrier, and the macro keeps the input-referred DC shift that a 200 mV peak ripple on VDD causes below 10 mV, from 1.62 to 1.98 V and -40 to 85 C.

It is a two-op-amp instrumentation amplifier, OUT = REF + 10 (INP - INN). Both op-amps use no-capacitor feedforward compensation, so the supply ripple has no Miller path to the output. The gain is set by a count of 20 equal 10 kOhm res_high_po units. A beta-multiplier bias with a start-up circuit feeds both op-amps, and in power-down a switch holds OUT at REF.

- PDK: sky130A, 1.8 V devices (standard and low-threshold), res_high_po resistors and MIM capacitors
- Supply: 1.62 to 1.98 V, one domain
- Temperature: -40 to 85 C
- Supply current: 267.5 uA typical, 0.14 uA in power-down at ff

## Pins

| Pin | Type | Direction | Range | Function |
|---|---|---|---|---|
| VDD | power | inout | 1.62 to 1.98 V, with up to 200 mV peak at 13.56 MHz | supply |
| VSS | ground | inout | 0 V | ground and substrate |
| INP | signal | input | common mode near VDD/2, INP - INN within +-50 mV | non-inverting input, bridge output |
| INN | signal | input | as INP | inverting input, bridge output |
| REF | signal | input | 0.9 V | output reference |
| OUT | signal | output | REF + 10 (INP - INN), load 10 MOhm parallel 10 pF | output, held at REF while PD is high |
| PD | signal | input | 0 or VDD | power-down, active high |

## Default conditions

Every figure below was simulated in the same surroundings, the specification's bench conditions, unless its entry says otherwise.

| Condition | Display | Unit | Typical |
|---|---|---|---|
| supply, through 1 Ohm | Vdd | V | 1.8 |
| input common mode | Vcm | V | Vdd/2 |
| source resistance of each input (5 kOhm bridge) | Rs | kOhm | 2.5 |
| reference, through 100 Ohm | Vref | V | 0.9 |
| output load | Rload, Cload | MOhm, pF | 10, 10 |
| PD, through 1 kOhm | PD | V | 0 |
| process corner | Corner | | tt |
| temperature | Temp | C | 27 |

The corners are those of the specification:

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss | ss | 1.62 | -40 | high |
| ff | ff | 1.98 | 85 | low |

## Where the figures come from

Each figure names one of the runs below. The op-amp is drawn, and every macro run simulates both op-amps from the netlist that Magic extracts from its layout (devices and wiring capacitance, no wire resistance). The bias, the resistor array and the output hold are not drawn yet and are simulated from their schematics with estimated wire loads. signoff labels a row "on the schematic" while any block in it is a schematic, so the macro figures carry that label although the op-amps in them are extracted. The tables write this netlist as "schematic, op-amps extracted".

| Run | Date | Commit | Netlist | Gives |
|---|---|---|---|---|
| A, sign-off run of the macro | 2026-12-24 | e33daac | schematic, op-amps extracted | every specification row, the sample figures and the wake waveforms |
| B, sign-off run of the op-amp | 2026-12-24 | e33daac | extracted | DRC, LVS, the op-amp's phase margin in A1's loop |
| C, limit-case runs (`make limit-cases`) | 2026-12-24 | e33daac | schematic, op-amps extracted | DC shift over the input range, the application case |
| D, datasheet runs (`make datasheet-runs`) | 2026-12-24 | 1093c31, with the slew and swing decks not yet committed | schematic, op-amps extracted | output swing, slew rate |
| E, ac bench by `signoff sim` at tt, ss and ff | 2026-12-24 | 838ee77, with the gain curve written out | schematic, op-amps extracted | the gain curve |
| F, the model bench (`signoff sim signoff/leeshift.toml model --corner C`) at tt, ss and ff | 2026-12-24 | 4da5626 | model, with block runs and the macro's own runs on the schematic, op-amps extracted | model_agreement, input noise, the model's gain and offset, PSRR at 13.56 MHz |
| G, the model's sweeps (`make sweep-frequency`, `make sweep-amplitude`) | 2026-12-24 | 04bd530, model code as at 4da5626 | model, with emi transient points on the schematic, op-amps extracted | DC shift and PSRR against frequency, DC shift against amplitude |

CI on a clean clone at dc2114f (`bash .ci/run` on 2026-12-24) ran the whole sign-off again and ended SIGNOFF PASS for the macro and for the op-amp. Every row of run A, and model_agreement of run F, came out to the same figures there. The cells, the benches that the rows use and the drawn op-amp are the same at e33daac, 838ee77, 1093c31 and dc2114f. Run E only adds the curve's output to the ac bench, and its bandwidth figures equal those of run A. Run D uses two new benches in the same bench conditions.

## Specification rows at every corner

The whole sign-off run of the macro (run A) ended SIGNOFF OPEN, because the model row was not built then. Every other row that gates is met on the schematic, in signoff's sense above, and the model row is met at every corner in run F. A cell that reads "not set" is a corner at which the specification does not set the row. The two stretch rows are printed and gate nothing.

| Row | Conditions | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| function_tt, worst input error (mV) | after power-on and PD release, vid held at -50, -25, 0, 25 and 50 mV, abs(OUT - REF - 10 vid)/10 | at most 6.75 | 0.212 | not set | not set | met on the schematic |
| function, worst input error (mV) | as function_tt | at most 6.75 | 0.212 | 0.249 | 0.429 | met on the schematic |
| gain_low, least chord gain | (OUT(vid) - OUT(0))/vid, vid = +-10, +-25, +-50 mV | at least 9.85 | 9.957 | 9.957 | 9.928 | met on the schematic |
| gain_high, greatest chord gain | as gain_low | at most 10.15 | 9.961 | 9.961 | 9.940 | met on the schematic |
| offset, mean +- 3 sigma (mV) | vid = 0, 50 mismatch samples | within +-6 | -2.92 to 2.98 | not set | not set | met on the schematic |
| pm_a1, A1 phase margin (deg) | A1 in its own loop in the macro | at least 55 | 69.2 | 72.7 | 65.3 | met on the schematic |
| pm_a2, A2 phase margin (deg) | A2 in its own loop in the macro | at least 55 | 95.9 | 94.3 | 96.6 | met on the schematic |
| emi_dc_shift, input-referred (mV) | 200 mV peak at 13.56 MHz on the VDD pin, vid = 0 | within +-10 | 0.0039 | 0.0023 | 0.0040 | met on the schematic |
| supply_current (uA) | PD low | at most 360 | 267.5 | not set | not set | met on the schematic |
| powerdown_current (uA) | PD high | at most 1 | not set | not set | 0.138 | met on the schematic |
| wake, vid = +50 / -50 mV (us) | PD release until OUT stays within 1 % of its step | at most 20 | 3.69 / 3.82 | 5.52 / 4.94 | 3.13 / 3.64 | met on the schematic |
| startup_time, 1 us / 1 ms ramp (us) | VDD ramp from 0, PD low, vid = 50 mV, from the ramp's end | at most 20 | 3.33 / 0 | 9.67 / 0 | 2.62 / 0 | met on the schematic |
| startup_level, 1 us / 1 ms ramp (mV) | final OUT - (REF + 0.5 V) | within +-50 | -1.95 / -1.94 | -2.53 / -2.49 | -2.25 / -2.25 | met on the schematic |
| pm_a1_ff_temps (deg), the project's own row | ff process, 1.98 V, R and C low, at -40 and 85 C | at least 55 | not set | not set | 65.3 and 65.3 | met on the schematic |
| model_agreement (dB) | model against transistors, DC shift at 200 mV, 13.56 MHz | within +-3 | -0.55 | +1.04 | -0.44 | met on the schematic (run F) |
| bandwidth, stretch (MHz) | closed-loop -3 dB | at least 1 | 0.658 | 0.617 | 0.736 | missed on the schematic, stretch |
| cmrr, stretch (dB) | 100 Hz, every one of 50 mismatch samples | at least 80 | 60.3 to 72.9 | not set | not set | missed on the schematic, stretch |

Every figure in this table is from run A, on the schematic with the op-amps extracted, except model_agreement, which is from run F: the model against the bench's own emi transient, with and without the interferer, on the same netlist. The model's own figures are in Model notes, section Results. The function, loop, wake, start-up, supply and emi benches also meet their rows at five crossings of the supply, temperature and passive ranges (Verification notes, section Crossings).

## Electrical characteristics

Minimum and maximum are over tt, ss and ff, and typical is tt, unless the conditions say otherwise. Where the specification sets a limit it is in the Limit column.

| Parameter | Conditions | Limit | Min | Typ | Max | Unit | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| Chord gain | vid = +-10 to +-50 mV | 9.85 to 10.15 | 9.928 | 9.957 to 9.961 | 9.961 | V/V | schematic, op-amps extracted | A |
| Gain at 100 Hz | AC | | 19.944 | 19.965 | 19.965 | dB | schematic, op-amps extracted | A |
| Worst input error | vid = -50 to 50 mV, five levels | at most 6.75 | 0.212 | 0.212 | 0.429 | mV | schematic, op-amps extracted | A |
| Input offset, mean and sigma | vid = 0, 50 samples at tt | | | 0.031 and 0.983 | | mV | schematic, op-amps extracted | A |
| Input offset, samples | as above | | -1.87 | | 2.33 | mV | schematic, op-amps extracted | A |
| CMRR | 100 Hz, 50 samples at tt | at least 80, stretch | 60.3 | 64.4 (mean) | 72.9 | dB | schematic, op-amps extracted | A |
| -3 dB bandwidth | | at least 1, stretch | 0.617 | 0.658 | 0.736 | MHz | schematic, op-amps extracted | A |
| A1 phase margin | | at least 55 | 65.3 | 69.2 | 72.7 | deg | schematic, op-amps extracted | A |
| A1 loop crossover | | | 7.55 | 9.46 | 11.87 | MHz | schematic, op-amps extracted | A |
| A1 DC loop gain | | | 53.8 | 57.5 | 57.5 | dB | schematic, op-amps extracted | A |
| A2 phase margin | | at least 55 | 94.3 | 95.9 | 96.6 | deg | schematic, op-amps extracted | A |
| A2 loop crossover | | | 1.00 | 1.18 | 1.38 | MHz | schematic, op-amps extracted | A |
| A2 DC loop gain | | | 46.6 | 50.7 | 50.7 | dB | schematic, op-amps extracted | A |
| One op-amp in A1's loop, phase margin | own harness | at least 55 | 64.6 | 68.8 | 72.6 | deg | extracted | B |
| Supply current | PD low, at ss from the loop bench's operating point | at most 360 at tt | 210.4 | 267.5 | 341.2 | uA | schematic, op-amps extracted | A |
| Power-down current | PD high, tt and ff (ss not run) | at most 1 at ff | | 0.0037 | 0.138 | uA | schematic, op-amps extracted | A |
| Wake-up time | vid = +-50 mV | at most 20 | 3.13 | 3.69 to 3.82 | 5.52 | us | schematic, op-amps extracted | A |
| Start-up time | 1 us VDD ramp | at most 20 | 2.62 | 3.33 | 9.67 | us | schematic, op-amps extracted | A |
| Start-up level | 1 us and 1 ms ramps | within +-50 | -2.53 | -1.95 | -1.94 | mV | schematic, op-amps extracted | A |
| DC shift from VDD ripple | 200 mV peak, 13.56 MHz, vid = 0 | within +-10 | 0.0023 | 0.0039 | 0.0040 | mV | schematic, op-amps extracted | A |
| A1's own shift | as above | | 0.0415 | 0.0541 | 0.0541 | mV | schematic, op-amps extracted | A |
| A2's own shift | as above | | 0.0455 | 0.0580 | 0.0580 | mV | schematic, op-amps extracted | A |
| DC shift over the input range | as above, vid = -50, 0 and +50 mV | within +-10 | -0.0729 | 0.0002 to 0.0039 | 0.0040 | mV | schematic, op-amps extracted | C |
| DC shift, bridge fed from VDD | as above, four 5 kOhm arms on the VDD pin | within +-10 | -0.671 | -0.247 | 0.0436 | mV | schematic, op-amps extracted | C |
| Linear output range, low end | incremental gain 90 % of its mid value | | 0.060 | 0.076 | 0.119 | V | schematic, op-amps extracted | D |
| Linear output range, high end | as above | | 1.563 | 1.730 | 1.888 | V | schematic, op-amps extracted | D |
| Output slew rate, rising | steepest slope, vid -50 to +50 mV step | | 4.13 | 5.24 | 6.48 | V/us | schematic, op-amps extracted | D |
| Output slew rate, falling | as above, +50 to -50 mV | | 3.40 | 4.58 | 5.83 | V/us | schematic, op-amps extracted | D |
| Input noise density | 1 kHz, macro's .noise, ideal sources | | 86.2 | 94.4 | 99.1 | nV/rtHz | schematic, op-amps extracted | F |
| Input noise density | 10 kHz, macro's .noise | | 73.9 | 82.1 | 86.1 | nV/rtHz | schematic, op-amps extracted | F |
| Input noise, 0.1 to 10 Hz | macro's .noise | | 5.14 | 5.62 | 6.11 | uV rms | schematic, op-amps extracted | F |
| Input noise, 10 Hz to 100 kHz | macro's .noise | | 23.9 | 26.4 | 27.5 | uV rms | schematic, op-amps extracted | F |
| PSRR, input-referred | 13.56 MHz, AC probe of the macro | | 54.8 | 54.8 | 55.7 | dB | schematic, op-amps extracted | F |
| PSRR, input-referred | 1 MHz to 1 GHz | | 49.1 | | 68.4 | dB | schematic, op-amps extracted | G |
| DC shift from VDD ripple, model | 200 mV peak, 1 MHz to 1 GHz | within +-10 | -0.0203 | | 0.0041 | mV | model | G |
| Area of the drawn op-amp | 90.8 x 164.0 um | | | 14888 | | um2 | layout | B |

The supply current at ss is the operating-point current printed by the loop bench, because the supply bench runs only at tt and ff, where the specification sets its rows.

### Offset and CMRR distributions

The offset and CMRR rows are run under mismatch with 50 fixed seeds at tt (run A). Each sample's figure is read from its own run folder.

| Figure | Samples | Least | Greatest | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|---|---|
| input offset (mV) | 50 | -1.866 | 2.332 | 0.031 | 0.983 | -2.918 | 2.980 |
| CMRR at 100 Hz (dB) | 50 | 60.27 | 72.86 | 64.38 | 3.05 | | |

The CMRR is set by the match of the resistor units, which the design does not trim or enlarge for it. The 80 dB stretch row needs about 0.1 % at 3 sigma (Design failures, section Open: CMRR stretch row).

![Offset and CMRR over 50 mismatch samples at tt, schematic with op-amps extracted, run A](leeshift_mismatch.png)

### Input noise

Input-referred, from a .noise of the whole macro driven from ideal input sources, so the bridge's own noise is not included (run F). The model beside it adds each op-amp's input-referred density, from a .noise of the op-amp block, and the resistor network's thermal noise.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| density at 1 kHz, macro / model | 94.4 / 94.4 | 86.2 / 86.3 | 99.1 / 99.2 | nV/rtHz |
| density at 10 kHz, macro / model | 82.1 / 82.2 | 73.9 / 73.9 | 86.1 / 86.1 | nV/rtHz |
| 0.1 to 10 Hz, macro / model | 5.62 / 5.63 | 5.14 / 5.14 | 6.11 / 6.11 | uV rms |
| 10 Hz to 100 kHz, macro / model | 26.4 / 26.6 | 23.9 / 24.2 | 27.5 / 27.7 | uV rms |

Each op-amp gives 65.6 nV/rtHz at 1 kHz at tt and the resistor network 17.3 nV/rtHz. ngspice's devices make no noise in a transient, so no transient figure stands beside these.

### Output swing

The swing bench sweeps vid from -150 to +150 mV at DC with the common mode at VDD/2 and reads the incremental gain dOUT/dvid. The linear range ends where that gain falls to 90 % of its value at vid = 0. The saturated levels are OUT at the ends of the sweep.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| gain at vid = 0 | 9.960 | 9.960 | 9.936 | V/V |
| linear range, OUT | 0.076 to 1.730 | 0.060 to 1.563 | 0.119 to 1.888 | V |
| linear range, vid | -83.0 to 83.7 | -84.5 to 67.0 | -79.1 to 99.8 | mV |
| saturated OUT | 0.017 to 1.793 | 0.011 to 1.614 | 0.025 to 1.970 | V |
| supply current at the operating point | 267.5 | 210.4 | 341.2 | uA |

The specification's input range of +-50 mV lies inside the linear range at every corner. The narrowest margin is at ss, where the linear range ends at vid = +67 mV (OUT = 1.563 V), 17 mV of input above the range's edge. With the untrimmed offset at its limit of 6 mV this leaves 11 mV. From run D.

### Slew rate

The slew bench steps vid from -50 to +50 mV at 20 us and back at 40 us, with 1 ns edges, so OUT moves by 1 V across the specification's whole input range.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| output step | 0.996 | 0.996 | 0.993 | V |
| steepest slope, rising | 5.24 | 4.13 | 6.48 | V/us |
| steepest slope, falling | 4.58 | 3.40 | 5.83 | V/us |
| 10 to 90 % time, rising | 0.696 | 0.707 | 0.641 | us |
| 10 to 90 % time, falling | 0.672 | 0.698 | 0.617 | us |
| mean slope over 10 to 90 %, rising | 1.14 | 1.13 | 1.24 | V/us |
| mean slope over 10 to 90 %, falling | 1.18 | 1.14 | 1.29 | V/us |
| settling within 1 % of the step, rising | 1.93 | 2.02 | 1.78 | us |
| settling within 1 % of the step, falling | 2.11 | 2.11 | 1.95 | us |

The edges show no stretch of constant slope. OUT is steepest within 100 ns of the input edge and then settles as a linear response, so a full-range step does not drive the macro into slewing. The slew rate above is therefore the steepest slope that such a step reaches, and the op-amps' own slewing limit was not measured. From run D.

### PSRR against frequency

From the AC probe run of the model, which gives the peak ripple at OUT and at the VDD pin for each corner and frequency, with the bench's bias tee and 50 Ohm source in place. We give it input-referred, with the nominal gain of 10:

PSRR = 20 log10(VDD ripple / (OUT ripple / 10))

At 13.56 MHz it is 54.8, 55.7 and 55.6 dB at tt, ss and ff (run F), so 200 mV on VDD leaves 3.3 to 3.6 mV peak at OUT. Over 1 MHz to 1 GHz its least is 49.1 dB, at ss near 160 MHz (run G).

![PSRR against frequency at tt, ss and ff, AC probe of the macro, schematic with op-amps extracted, run G](leeshift_psrr.png)

### DC shift against frequency and amplitude

The model's curve and the emi transient's points (run G, Model notes, section Against frequency and amplitude). The shift stays under 21 uV from 1 MHz to 1 GHz at every corner. At 1 V peak the transient run fails its own checks, because the supply current falls by 13 % under the interferer, and the plot marks it as failed.

![DC shift against frequency, model at tt, ss and ff and transistor points at tt, run G](leeshift_shift_frequency.png)

![DC shift against amplitude at 13.56 MHz, model at tt, ss and ff and transistor points at tt, run G](leeshift_shift_amplitude.png)

### DC shift over the input range

The emi row holds vid at 0, the kindest input. The limit-case runs (run C) repeat it with vid held at -50, 0 and +50 mV (Design review, R17). Input-referred shift in uV:

| vid | tt | ss | ff |
|---|---|---|---|
| -50 mV | 3.1 | 2.0 | 3.4 |
| 0 | 3.9 | 2.3 | 4.0 |
| +50 mV | 0.2 | -72.9 | 2.7 |

The worst, -72.9 uV at ss with vid = +50 mV, is 137 times under the specification's limit. OUT then stands at 1.40 V, only 20 mV under the ripple's trough on the 1.62 V supply (Verification notes, section Limit cases).

### Application case, bridge fed from VDD

In the tag the bridge is fed from the disturbed VDD, so each op-amp sees about half the ripple as common mode at its input. The limit-case runs (run C) place four 5 kOhm arms on the VDD pin with the 200 mV peak, 13.56 MHz ripple. Each op-amp's own input-referred shift grows to 7 to 12 mV, and the macro's figure is what is left of their difference.

| Corner | A1's shift (mV) | A2's shift (mV) | Macro's shift (mV) |
|---|---|---|---|
| tt | 9.429 | 9.182 | -0.247 |
| ss | 12.11 | 11.44 | -0.671 |
| ff | 7.147 | 7.191 | 0.0436 |

Under 20 fixed-seed mismatch samples at tt, the macro's shift spans -0.490 to +0.137 mV with a sigma of 0.168 mV. The worst over corners and samples, -0.671 mV at ss, is 15 times under the specification's limit. The figure is resolved at the sign-off tolerance within 10 % (Verification notes, section Limit cases).

### Area

The drawn op-amp is 90.8 x 164.0 um (14888 um2), with the kit's KLayout and Magic DRC decks clean and 40 devices and 8 ports matched by netgen (run B). The macro's area is not known yet, because the bias, the resistor array and the output hold are not drawn. The resistor array holds 20 res_high_po units, C1 of six 28.13 um MIM plates and a lead capacitor of one 22.21 um plate.

![ncff_opamp layout](ncff_opamp_layout.png)

## Plots

The plots are drawn by `make plots` from the last sign-off run and the model's sweeps. A plot whose input is missing or garbled is not drawn.

| Plot | Source | Netlist | Run |
|---|---|---|---|
| closed-loop gain against frequency | ac bench, tt, ss and ff | schematic, op-amps extracted | E, with the bandwidth dots from A |
| wake-up waveforms | wake bench, vid = +-50 mV | schematic, op-amps extracted | A |
| offset and CMRR distributions | 50 samples at tt | schematic, op-amps extracted | A |
| DC shift against frequency and against amplitude | the model as lines, the emi transient points as markers, failed points as crosses | model and schematic, op-amps extracted | G |
| PSRR against frequency | the model's AC probe | schematic, op-amps extracted | G |

![Closed-loop gain at tt, ss and ff, schematic with op-amps extracted, run E](leeshift_gain.png)

The gain curve of run E was written by the ac bench of the sign-off configuration through `signoff sim`, because run A predates the bench's curve output. The next whole sign-off run writes it into its own run folders, from which `make plots` draws it.

![Wake-up at tt, ss and ff with vid = +-50 mV, schematic with op-amps extracted, run A](leeshift_wake.png)

## Not measured yet

- The macro's area, because only the op-amp is drawn.
- Every macro figure with the bias, the resistor array and the output hold extracted, for the same reason.
- The supply and power-down current at ss, and offset and CMRR at ss and ff, which the specification does not set and no run has made.
- The op-amps' own slew limit, which a full-range input step does not reach.
