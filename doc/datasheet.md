# leeshift datasheet

leeshift is a hard-macro instrumentation amplifier on SKY130 with a gain of 10, for the sensor front end of an NFC tag. Its supply carries the 13.56 MHz carrier, and the macro keeps the input-referred DC shift that a 200 mV peak ripple on VDD causes below 10 mV, from 1.62 to 1.98 V and -40 to 85 C.

It is a two-op-amp instrumentation amplifier, OUT = REF + 10 (INP - INN). Both op-amps use no-capacitor feedforward compensation, so the supply ripple has no Miller path to the output. The gain is set by a count of 36 equal 20 kOhm res_high_po units, nine to each resistor. A2 is the same op-amp as A1 with a larger feedforward output ratio, for bandwidth. A beta-multiplier bias with a start-up circuit feeds both op-amps, and in power-down a switch holds OUT at REF.

- PDK: sky130A, 1.8 V devices (standard and low-threshold), res_high_po resistors and MIM capacitors
- Closed-loop bandwidth: 2.76 MHz at least (ss)
- Supply: 1.62 to 1.98 V, one domain
- Temperature: -40 to 85 C
- Supply current: 304.0 uA typical, 0.14 uA in power-down at ff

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

Each figure names one of the runs below. The op-amps are drawn, and every macro run simulates A1 and A2 from the netlists that Magic extracts from their layouts (devices and wiring capacitance, no wire resistance). The bias, the resistor array and the output hold are not drawn yet and are simulated from their schematics with estimated wire loads. signoff labels a row "on the schematic" while any block in it is a schematic, so the macro figures carry that label although the op-amps in them are extracted. The tables write this netlist as "schematic, op-amps extracted".

| Run | Date | Commit | Netlist | Gives |
|---|---|---|---|---|
| A, sign-off run of the macro in CI on a clean clone (`bash .ci/run`) | 2026-12-24 | b60b497 | schematic, op-amps extracted | every specification row and the project's own rows, the sample figures, the gain curve, the wake waveforms, and the model bench (model_agreement, noise, the model's gain and offset, PSRR at 13.56 MHz) |
| B, sign-off run of the op-amp cells in the same CI run | 2026-12-24 | b60b497 | extracted | DRC, LVS, each op-amp's phase margin in its own loop |
| C, limit-case runs (`make limit-cases`) | 2026-12-24 | 50c937d, with the limit cases' rnet variants written from the 20 kOhm array | schematic, op-amps extracted | DC shift over the input range, the bridge case's measurability and its samples at tt |
| D, datasheet runs (`make datasheet-runs`) | 2026-12-24 | 50c937d | schematic, op-amps extracted | output swing, slew rate |
| E, cm_range bench by `signoff sim` at tt, ss and ff | 2026-12-24 | 50c937d | schematic, op-amps extracted | input common-mode range |
| F, crossing runs (`make crossings`) | 2026-12-24 | b60b497 | schematic, op-amps extracted | the rows at five crossings of the supply, temperature and passive ranges |
| G, the model's sweeps (`make sweep-frequency`, `make sweep-amplitude`) | 2026-12-24 | 50c937d | model, with emi transient points on the schematic, op-amps extracted | DC shift and PSRR against frequency, DC shift against amplitude |

Between 50c937d and b60b497 no cell or layout script changed. The startup bench now holds its step to 100 ns, which no run of C, D, E or G uses, and the CMRR attempts' copies, the limit cases' rnet variants, the layout pictures and documents changed.

## Specification rows at every corner

The whole sign-off run of the macro (run A) ended SIGNOFF PASS. Every row is met on the schematic, in signoff's sense above, and the bandwidth stretch row too; the CMRR stretch row is missed and listed as open. A cell that reads "not set" is a corner at which the specification does not set the row. The stretch rows are printed and gate nothing.

| Row | Conditions | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| function_tt, worst input error (mV) | after power-on and PD release, vid held at -50, -25, 0, 25 and 50 mV, abs(OUT - REF - 10 vid)/10 | at most 6.75 | 0.293 | not set | not set | met on the schematic |
| function, worst input error (mV) | as function_tt | at most 6.75 | 0.293 | 0.333 | 0.396 | met on the schematic |
| gain_low, least chord gain | (OUT(vid) - OUT(0))/vid, vid = +-10, +-25, +-50 mV | at least 9.85 | 9.960 | 9.960 | 9.939 | met on the schematic |
| gain_high, greatest chord gain | as gain_low | at most 10.15 | 9.965 | 9.963 | 9.950 | met on the schematic |
| offset, mean +- 3 sigma (mV) | vid = 0, 50 mismatch samples | within +-6 | -4.21 to 3.46 | not set | not set | met on the schematic |
| pm_a1, A1 phase margin (deg) | A1 in its own loop in the macro | at least 55 | 69.1 | 71.4 | 66.1 | met on the schematic |
| pm_a2, A2 phase margin (deg) | A2 in its own loop in the macro | at least 55 | 78.8 | 79.1 | 79.7 | met on the schematic |
| emi_dc_shift, input-referred (mV) | 200 mV peak at 13.56 MHz on the VDD pin, vid = 0 | within +-10 | 0.0082 | 0.0067 | 0.0136 | met on the schematic |
| supply_current (uA) | PD low | at most 360 | 304.0 | not set | not set | met on the schematic |
| powerdown_current (uA) | PD high | at most 1 | not set | not set | 0.137 | met on the schematic |
| wake, vid = +50 / -50 mV (us) | PD release until OUT stays within 1 % of its step | at most 20 | 3.66 / 2.78 | 5.74 / 7.78 | 2.95 / 4.12 | met on the schematic |
| startup_time, 1 us / 1 ms ramp (us) | VDD ramp from 0, PD low, vid = 50 mV, from the ramp's end | at most 20 | 4.32 / 0 | 8.43 / 0 | 3.87 / 0 | met on the schematic |
| startup_level, 1 us / 1 ms ramp (mV) | final OUT - (REF + 0.5 V) | within +-50 | -2.93 / -2.93 | -3.33 / -3.33 | -3.96 / -3.96 | met on the schematic |
| model_agreement (dB) | model against transistors, DC shift at 200 mV, 13.56 MHz | within +-3 | +0.67 | +2.13 | +0.54 | met on the schematic |
| bandwidth, stretch (MHz) | closed-loop -3 dB | at least 1 | 3.35 | 2.76 | 3.64 | met on the schematic, stretch |
| cmrr, stretch (dB) | 100 Hz, every one of 50 mismatch samples | at least 80 | 64.8 to 73.8 | not set | not set | missed on the schematic, stretch |

The project's own rows, for the application's stress cases and A1's worst temperature:

| Row | Conditions | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| pm_a1_ff_temps (deg) | ff process, 1.98 V, R and C low, at -40 and 85 C | at least 55 | | | 66.6 and 66.1 | met on the schematic |
| emi_bridge (mV) | as emi_dc_shift, with the bridge (four 5 kOhm arms) fed from the disturbed VDD pin | within +-10 | -0.706 | -0.607 | -0.763 | met on the schematic |
| emi_bridge_mismatch (mV) | as emi_bridge, every one of 20 mismatch samples at ss | within +-10 | | -0.812 to -0.275 | | met on the schematic |
| emi_bridge_a1, A1's own shift (mV) | as emi_bridge | within +-5 | 0.877 | 1.299 | 0.563 | met on the schematic |
| emi_bridge_a2, A2's own shift (mV) | as emi_bridge | within +-5 | 0.171 | 0.692 | -0.200 | met on the schematic |
| emirr (dB) | 100 mV peak at 13.56 MHz at the INP pin alone, through its 5 kOhm arm | at least 30 | 36.9 | 33.2 | 41.3 | met on the schematic |
| overload (us) | INP at VDD for 20 us, then vid = +50 mV; until OUT stays within 5 mV of its final value | at most 20 | 8.81 | 12.61 | 7.10 | met on the schematic |

Every figure in these tables is from run A, on the schematic with the op-amps extracted; model_agreement is the model bench in the same run, against the bench's own emi transient with and without the interferer on the same netlist. The model's own figures are in Model notes, section Results. The rows are also met at five crossings of the supply, temperature and passive ranges (run F, Verification notes, section Crossings).

## Electrical characteristics

Minimum and maximum are over tt, ss and ff, and typical is tt, unless the conditions say otherwise. Where the specification sets a limit it is in the Limit column.

| Parameter | Conditions | Limit | Min | Typ | Max | Unit | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| Chord gain | vid = +-10 to +-50 mV | 9.85 to 10.15 | 9.939 | 9.960 to 9.965 | 9.965 | V/V | schematic, op-amps extracted | A |
| Gain at low frequency | AC | | 19.954 | 19.969 | 19.969 | dB | schematic, op-amps extracted | A |
| Worst input error | vid = -50 to 50 mV, five levels | at most 6.75 | 0.293 | 0.293 | 0.396 | mV | schematic, op-amps extracted | A |
| Input offset, mean and sigma | vid = 0, 50 samples at tt | | | -0.37 and 1.28 | | mV | schematic, op-amps extracted | A |
| Input offset, samples | as above | | -2.61 | | 2.42 | mV | schematic, op-amps extracted | A |
| CMRR | 100 Hz, 50 samples at tt | at least 80, stretch | 64.8 | 68.2 (mean) | 73.8 | dB | schematic, op-amps extracted | A |
| -3 dB bandwidth | | at least 1, stretch | 2.76 | 3.35 | 3.64 | MHz | schematic, op-amps extracted | A |
| Gain at 1 MHz, below its low-frequency value | | | 2.14 | 2.20 | 2.28 | dB | schematic, op-amps extracted | A |
| A1 phase margin | | at least 55 | 66.1 | 69.1 | 71.4 | deg | schematic, op-amps extracted | A |
| A1 loop crossover | | | 5.71 | 7.26 | 9.26 | MHz | schematic, op-amps extracted | A |
| A1 DC loop gain | | | 58.3 | 62.1 | 62.1 | dB | schematic, op-amps extracted | A |
| A2 phase margin | | at least 55 | 78.8 | 78.8 | 79.7 | deg | schematic, op-amps extracted | A |
| A2 loop crossover | | | 1.65 | 1.99 | 2.36 | MHz | schematic, op-amps extracted | A |
| A2 DC loop gain | | | 47.1 | 50.4 | 50.4 | dB | schematic, op-amps extracted | A |
| ncff_opamp alone in A1's loop, phase margin | own harness | at least 55 | 65.2 | 68.5 | 71.2 | deg | extracted | B |
| ncff_opamp_b7 alone in A2's loop, phase margin | own harness | at least 55 | 81.4 | 81.4 | 82.1 | deg | extracted | B |
| Supply current | PD low, at ss from the loop bench's operating point | at most 360 at tt | 237.7 | 304.0 | 389.1 | uA | schematic, op-amps extracted | A, D |
| Power-down current | PD high, tt and ff (ss not run) | at most 1 at ff | | 0.0030 | 0.137 | uA | schematic, op-amps extracted | A |
| Wake-up time | vid = +-50 mV | at most 20 | 2.78 | 2.78 to 3.66 | 7.78 | us | schematic, op-amps extracted | A |
| Start-up time | 1 us VDD ramp | at most 20 | 3.87 | 4.32 | 8.43 | us | schematic, op-amps extracted | A |
| Start-up level | 1 us and 1 ms ramps | within +-50 | -3.96 | -2.93 | -2.93 | mV | schematic, op-amps extracted | A |
| Overload recovery | INP at VDD for 20 us | | 7.10 | 8.81 | 12.61 | us | schematic, op-amps extracted | A |
| DC shift from VDD ripple | 200 mV peak, 13.56 MHz, vid = 0 | within +-10 | 0.0067 | 0.0082 | 0.0136 | mV | schematic, op-amps extracted | A |
| A1's own shift | as above | | 0.0633 | 0.0775 | 0.0775 | mV | schematic, op-amps extracted | A |
| A2's own shift | as above | | 0.0769 | 0.0857 | 0.0857 | mV | schematic, op-amps extracted | A |
| DC shift over the input range | as above, vid = -50, 0 and +50 mV | within +-10 | -0.0798 | 0.0037 to 0.0082 | 0.0136 | mV | schematic, op-amps extracted | C |
| DC shift, bridge fed from VDD | as above, four 5 kOhm arms on the VDD pin | within +-10 | -0.763 | -0.706 | -0.607 | mV | schematic, op-amps extracted | A |
| EMIRR, INP alone | 100 mV peak at 13.56 MHz at the INP pin | | 33.2 | 36.9 | 41.3 | dB | schematic, op-amps extracted | A |
| Input common mode where the gain holds | transient, vid = +-50 mV | | 0.45 to 1.38 (ss) | 0.36 to 1.62 | 0.35 to 1.73 (ff) | V | schematic, op-amps extracted | E |
| Linear output range, low end | incremental gain 90 % of its mid value | | 0.064 | 0.082 | 0.121 | V | schematic, op-amps extracted | D |
| Linear output range, high end | as above | | 1.550 | 1.716 | 1.874 | V | schematic, op-amps extracted | D |
| Output slew rate, rising | steepest slope, vid -50 to +50 mV step | | 6.48 | 8.32 | 10.32 | V/us | schematic, op-amps extracted | D |
| Output slew rate, falling | as above, +50 to -50 mV | | 5.36 | 7.24 | 9.24 | V/us | schematic, op-amps extracted | D |
| Input noise density | 1 kHz, macro's .noise, ideal sources | | 87.6 | 95.8 | 100.5 | nV/rtHz | schematic, op-amps extracted | A |
| Input noise density | 10 kHz, macro's .noise | | 75.5 | 83.8 | 87.7 | nV/rtHz | schematic, op-amps extracted | A |
| Input noise, 0.1 to 10 Hz | macro's .noise | | 5.13 | 5.61 | 6.10 | uV rms | schematic, op-amps extracted | A |
| Input noise, 10 Hz to 100 kHz | macro's .noise | | 24.5 | 26.9 | 28.0 | uV rms | schematic, op-amps extracted | A |
| PSRR, input-referred | 13.56 MHz, AC probe of the macro | | 46.7 | 49.0 | 53.4 | dB | schematic, op-amps extracted | G |
| PSRR, input-referred | 1 MHz to 1 GHz | | 46.1 | | 56.3 | dB | schematic, op-amps extracted | G |
| DC shift from VDD ripple, model | 200 mV peak, 1 MHz to 1 GHz | within +-10 | -0.0109 | | 0.0537 | mV | model | G |
| Area of each drawn op-amp cell | 90.8 x 163.47 um | | | 14843 | | um2 | layout | B |

The supply current at ss is the operating-point current printed by the loop bench (and the swing bench of run D), because the supply bench runs only at tt and ff, where the specification sets its rows.

### Offset and CMRR distributions

The offset and CMRR rows are run under mismatch with 50 fixed seeds at tt (run A). Each sample's figure is read from its own run folder.

| Figure | Samples | Least | Greatest | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|---|---|
| input offset (mV) | 50 | -2.610 | 2.425 | -0.372 | 1.278 | -4.207 | 3.462 |
| CMRR at 100 Hz (dB) | 50 | 64.84 | 73.80 | 68.20 | 2.05 | | |

The model of the offset gives a sigma of 1.24 mV at tt (Model notes, section Offset). The CMRR is set by the resistor units' match, the op-amps' finite first-stage gain and the 100 Ohm REF source against R1. Three attempts on the schematic reached 72.8 dB at best, and the 80 dB stretch row needs a trim (Verification notes, section CMRR attempts).

![Offset and CMRR over 50 mismatch samples at tt, schematic with op-amps extracted, run A](leeshift_mismatch.png)

### Input noise

Input-referred, from a .noise of the whole macro driven from ideal input sources, so the bridge's own noise is not included (model bench in run A). The model beside it adds each op-amp's input-referred density, from a .noise of the op-amp block, and the resistor network's thermal noise.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| density at 1 kHz, macro / model | 95.8 / 95.9 | 87.6 / 87.6 | 100.5 / 100.6 | nV/rtHz |
| density at 10 kHz, macro / model | 83.8 / 83.9 | 75.5 / 75.6 | 87.7 / 87.8 | nV/rtHz |
| 0.1 to 10 Hz, macro / model | 5.61 / 5.61 | 5.13 / 5.13 | 6.10 / 6.10 | uV rms |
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
| tt | 0.877 | 0.171 | -0.706 |
| ss | 1.299 | 0.692 | -0.607 |
| ff | 0.563 | -0.200 | -0.763 |

Under 20 fixed-seed mismatch samples at ss, the macro's shift spans -0.812 to -0.275 mV (sigma 0.151 mV, run A), and at tt -0.890 to -0.422 mV (run C). The worst over corners and samples, -0.890 mV, is 11 times under the specification's limit. The figures are resolved at the sign-off tolerance: a step halved or reltol = 1e-7 moves the macro's figure by at most 0.3 % (run C, Verification notes, section Limit cases). On the first cut, whose pair dummies loaded the tails, each op-amp shifted by 7 to 12 mV in this case.

### RF at one input

An interferer picked up by the bridge wiring can reach one input alone. The emirr bench drives 13.56 MHz at INP behind its 5 kOhm arm, set by an AC run to 100 mV peak at the INP pin, with VDD quiet and vid = 0, and gives EMIRR = 20 log10(100 mV / abs(shift)) (run A):

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| input-referred shift | 1.43 | 2.19 | 0.86 | mV |
| EMIRR | 36.9 | 33.2 | 41.3 | dB |

The project's own row asks for at least 30 dB. At the five crossings EMIRR lies between 34.9 and 40.3 dB (run F). The first cut gave 19.2 dB at ss.

### Overload recovery

An open bridge arm drives an input to a rail. The overload bench holds INP at VDD for 20 us and then returns it to vid = +50 mV, and gives the time from the release until OUT stays within 5 mV (1 % of the 0.5 V step) of its final value: 8.81, 12.61 and 7.10 us at tt, ss and ff (run A), and 6.71 to 15.21 us at the five crossings, the longest at ff with 1.62 V (run F). The project's own row asks for at most 20 us. A standard-threshold diode from VDD to n1 in each op-amp catches n1 a few tenths of a volt beyond its level during the overload; without it the first cut took 23.7 us at ss. An aim of 10 us at every corner was not reached, because a diode large enough for it leaks into n1 and costs the gain row at ss and 85 C (Design failures, section Overload recovery at ss).

### Area

Each drawn op-amp cell is 90.8 x 163.47 um (14843 um2), with the kit's KLayout and Magic DRC decks clean and 41 devices and 8 ports matched by netgen (run B). The macro's area is not known yet, because the bias, the resistor array, the output hold and the top level are not drawn. The resistor array holds 36 res_high_po units of 2.85 x 174.35 um, C1 of six 28.13 um MIM plates and a lead capacitor of one 22.21 um plate.

![ncff_opamp layout](ncff_opamp_layout.png) ![ncff_opamp_b7 layout](ncff_opamp_b7_layout.png)

## Plots

The plots are drawn by `make plots` from the last sign-off run and the model's sweeps. A plot whose input is missing or garbled is not drawn. The plots below were drawn from run A's run folders and run G's CSVs.

| Plot | Source | Netlist | Run |
|---|---|---|---|
| closed-loop gain against frequency | ac bench, tt, ss and ff | schematic, op-amps extracted | A |
| wake-up waveforms | wake bench, vid = +-50 mV | schematic, op-amps extracted | A |
| offset and CMRR distributions | 50 samples at tt | schematic, op-amps extracted | A |
| DC shift against frequency and against amplitude | the model as lines, the emi transient points as markers, failed points as crosses | model and schematic, op-amps extracted | G |
| PSRR against frequency | the model's AC probe | schematic, op-amps extracted | G |

![Closed-loop gain at tt, ss and ff, schematic with op-amps extracted, run A](leeshift_gain.png)

![Wake-up at tt, ss and ff with vid = +-50 mV, schematic with op-amps extracted, run A](leeshift_wake.png)

## Not measured yet

- The macro's area and its LEF, because only the op-amp cells are drawn.
- Every macro figure with the bias, the resistor array, the output hold and the top level extracted, for the same reason, and the bias start-up, resistor-array gain and output-hold leakage rows of those blocks.
- The supply and power-down current at ss, and offset and CMRR at ss and ff, which the specification does not set and no run has made.
- The op-amps' own slew limit, which a full-range input step does not reach.
- The common-mode range under mismatch, and the bridge case with mismatch at ff.
