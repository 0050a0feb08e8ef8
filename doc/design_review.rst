Design review
=============

The architecture was reviewed before design work, by reading and hand calculation, against the
specification's limits and the worst corner of each case (R1 to R12). The first whole-macro cut was
then reviewed with short runs on copies at crossings that the sign-off corners do not reach (R13 to
R18). The drawn op-amp was reviewed with runs in the application's stress cases (R19 to R25), and
the revised plan for the repairs, the stretch rows and the whole drawn macro by reading and hand
calculation (R26 to R29), and the plan of the chopper-stabilized version leeshift_chop likewise
(R30 to R38). Each finding below has its failing case, its severity, the fix that was
taken in, and the test or run that covers it.

Figures are from the runs named in the last column. A figure that names no commit is from the run
made when its finding was closed, on the design of that time, and was not repeated on today's
design; the sign-off rows named beside it are run again by CI on every change. Every block is
now drawn. Runs at commit b60b497 and before simulate both op-amp cells from their extracted
netlists with the other blocks on the schematic; runs at commit d5a32d2 simulate every block
from its own extraction (signoff/leeshift.toml) or the whole macro from one extraction
(signoff/leeshift_macro.toml), as each entry says. "Not run yet" means exactly that.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R1
     - serious
     - Phase margin of A1 at tt and ss. A1 drives about 9 kOhm, so its output pole sits near
       20 MHz while A2's sits near 0.3 MHz, and one feedforward zero cannot serve both.
     - C1 (kit MIM) from V1 to VSS in rnet. The feedforward zero is placed at or below half of
       A2's loop crossover, with Cn1 to VDD. C1 ended at 9.7 pF, because 4 pF left A1 at 44 to 47
       degrees (Design failures, section A1 phase margin with C1 = 4 pF).
     - loop bench at tt, ss and ff in sign-off (pm_a1_deg, pm_a2_deg, fc and t0 of both).
       loop without C1 on copies of rnet, extracted (``make limit-cases``, Verification notes,
       section Limit cases, commit 50c937d): A1 has 56.5, 64.4 and 49.7 degrees at tt, ss and ff
       with the lead capacitor, 11.6, 18.3 and 6.7 without it.
   * - R2
     - serious
     - Every row at ss, -40 C, at the 1.42 V ripple trough: the standard PMOS needs about
       1.1 V of source-gate voltage, so the NMOS pairs and tails leave saturation.
     - lvt PMOS in the signal path (device sweeps showed 1.21 to 1.26 V source-gate for the
       standard device at ss). Standard-threshold header on the output devices for the
       power-down leakage.
     - ``make headroom`` (Verification notes, section Headroom at the ripple trough): every judged device keeps
       at least 158 mV. powerdown_current in the supply bench at ff.
   * - R3
     - serious
     - dcgain and function at ss, 1.62 V, vid = +50 mV with +6 mV of offset: OUT must reach
       1.46 V, where the planned output devices clip near 1.42 V.
     - Driver and feedforward output PMOS sized for a saturation voltage of 0.1 V or less there.
     - dcgain at ss with +6 mV and -6 mV added at INP, extracted (``make limit-cases``,
       Verification notes, section Limit cases): gain 9.956 to 9.961, OUT reaches 1.457 V. emi at
       ss with vid = +50 mV in the same runs: -73 uV.
   * - R4
     - serious
     - Wake-up at ss with vstep = -50 mV: n1 starts at VDD and the first stage slews Cn1 with a
       fraction of its tail, about 23 us with the bias start.
     - n1 is preset by a diode replica of the driver for about 2 us. The window is timed by a
       current from IBIAS into a MOS capacitor, so it opens when the bias arrives.
     - wake row at tt, ss and ff with vstep = +-50 mV, printing t_n1_a1_us and t_n1_a2_us.
       The vstep sweep at ss from -50 to +50 mV, extracted (``make limit-cases``): at most
       5.56 us.
   * - R5
     - serious
     - offset, emi and wake with the bias at zero current: OUT sits on the resistor string near
       -1.8 mV input-referred and passes the offset and emi rows.
     - Liveness checks: VDD current within 0.5 to 1.5 times its design value in the offset, emi
       and wake measurements, the emi baseline and end-window currents within 5 %, the start-up
       branch below 1 % of the core current, and the wake final value within 50 mV of
       REF + 10 vstep.
     - Planted fault startup_never_fires, which must fail function_tt. The measurement tests
       reject a dead macro, a drifting supply current and a start-up branch that conducts.
   * - R6
     - serious
     - Model agreement: the macro's shift is dVos(A2) - dVos(A1), two similar terms.
     - The emi measurement prints each op-amp's own shift beside dc_shift_mv. The model is
       built as the difference.
     - emi at every corner prints a1_shift_mv and a2_shift_mv, whose difference is dc_shift_mv.
       Model unit tests (tests/test_model_rectification.py): equal terms give zero, swapped terms
       flip the sign, a common mode in quadrature with Vd and angle Y of 90 degrees at phi = 0 give
       zero, an exponential (tanh) pair returns gp = 1/(2 n UT) within 1 %, and signs that differ
       fail with both numbers. model_agreement in sign-off at tt, ss and ff (-0.55, +1.04 and -0.44
       dB at 4da5626, extracted op-amps, Model notes, section Results).
   * - R7
     - serious
     - emi and model at every corner: the shift is far below what the default reltol resolves.
     - reltol 1e-5 and vntol 1 uV in the emi bench and in the model bench's transients. The model
       bench subtracts a run without interferer.
     - Outside sign-off at tt on the schematic: step halved, 100 mV and no interferer (Verification
       notes, section EMI measurability). With the bridge on the VDD pin at tt, ss and ff,
       extracted: the same three runs and reltol 1e-7 (Verification notes, section Limit cases).
   * - R8
     - serious
     - startup_time with the 1 ms ramp settles before the ramp ends, and ngspice reports a
       delivered current as negative.
     - t_start_us is 0 when OUT has already settled. The supply current is read on a 0 V
       ammeter in the macro's pin alone and printed positive, and 0 or less is an error.
     - Measurement tests: settled before the ramp's end gives 0, settled 3 us after gives 3.0,
       never settled fails; a 10 kOhm resistor in place of the macro reads +180 uA.
   * - R9
     - minor
     - Gain error at ff and at ss with OUT = 1.46 V: the loop gain is lower than first claimed.
     - Budget 13/A with A of 66 dB or more at OUT = 0.4, 0.9 and 1.46 V.
     - loop bench prints t0_a1_db and t0_a2_db. dcgain at tt, ss and ff in sign-off. The
       open-loop gain of A2 reaches only 62.9 dB (ff, OUT = 0.4 V) and 64.3 dB (ss,
       OUT = 1.46 V) in the op-amp's own harness, while the gain rows hold.
   * - R10
     - minor
     - CI time: the 1 ms ramp at the emi bench's step alone takes about 17 minutes a corner.
     - Maximum step 1 us during the ramp, breakpoints at its end and 5 ns after. cmrr as an AC
       analysis.
     - Each bench timed once at tt with ``signoff sim`` (Verification notes, section Bench run times).
   * - R11
     - minor
     - Bandwidth stretch row at ss with Gm3 = 0.75 mS.
     - Gm3 of 0.85 mS.
     - ac bench at every corner. The stretch row is missed (0.70 MHz at ss).
   * - R12
     - minor
     - The application's case, with the bridge fed from the disturbed VDD: a large C1 slows A1
       at 13.56 MHz.
     - C1 no larger than the margin needs. The case became a bench with rows of the project's
       own (R19, R25).
     - emi_bridge in sign-off at every corner and under 20 mismatch samples at ss, with each
       op-amp's own shift as a row (R19, R25): the macro -0.706, -0.607 and -0.763 mV at tt, ss and ff and -0.812 to -0.275 mV over the samples (CI at commit b60b497). ``make limit-cases`` (commit 50c937d):
       20 samples at tt give -0.890 to -0.422 mV, and the figure is resolved at the sign-off
       tolerance (Verification notes, section Limit cases). The run without C1 was not made,
       because A1 needs C1 for its margin.
   * - R13
     - serious
     - pm_a1 at ff process, -40 C, 1.98 V, R and C low: 56.9 degrees, and 52.7 with 100 fF more
       at FB1 and 50 fF more at each of A1's fa, fb and fc. Drawing the op-amp adds at least that.
     - A 1.0 pF MIM lead capacitor across R2 in rnet. A1 has 69.4 degrees at that crossing, 66.1
       with the extra capacitance, and 72.5, 75.5 and 69.2 at tt, ss and ff. The lead capacitor
       was sized again against the nine-unit R2 (R27).
     - Row pm_a1_ff_temps of the project's own (loop at ff with -40 and 85 C) in sign-off. loop
       over tt, ss and ff with the passives high and low, 1.62 and 1.98 V, -40 and 85 C, outside
       sign-off (least 69.2 degrees, first cut). loop with and without C1 and the lead capacitor,
       and with the extra capacitance, on copies (Design failures, section A1 margin at ff and
       -40 C). With the op-amps extracted: 69.1, 71.4 and 66.1 degrees at tt, ss and ff and 66.6
       at ff and -40 C (CI at commit b60b497), at least 66.4 at the five crossings (``make crossings``, commit
       b60b497), and 40.0 at ff with C1 but no lead capacitor (``make limit-cases``, commit
       50c937d). ncff_opamp alone in A1's loop holds 65.2 degrees at ff (opamp_pm in
       ``signoff run signoff/ncff_opamp.toml``, CI at commit b60b497).
   * - R14
     - serious
     - model_agreement at every corner: the macro's shift is a small difference of the two
       op-amps' own shifts, so 3 dB on it needs each term right within a few percent of the other.
       With every block extracted the two terms lie within 3 % of each other at ss, and the
       input pairs' second-order form alone missed the row there by 1.9 dB.
     - Find what sets each op-amp's shift by block runs that silence one path at a time, then model
       each op-amp from its own local phasors and the macro as the difference. The lead capacitor
       moved A1's term at tt from -28.3 to -25.9 uV and the macro's from -2.35 to -4.92 uV, so the
       model must include it.
     - The model bench prints each op-amp's term beside the transient's own a1 and a2 shifts at
       every corner in sign-off (printed, not locked): 51.4 against 54.1 uV and 55.2 against 58.0
       uV at tt, and within 1.4 dB at ss and ff. The silencing runs at tt, ss and ff on the
       schematic (``make mechanism``, Supply rectification in the op-amps): the driver loop on a
       quiet supply cuts each op-amp's shift 8 to 128 times, an ideal tail raises it by 25 to 28 %,
       and OUT's ripple sets 70 to 76 % of the macro's figure. The model follows the sign from the
       schematic (-5.72 against -4.92 uV at tt) to the extracted op-amps (+3.71 against +3.95 uV).
       With every block extracted the pair form gave -1.19, -4.88 and +1.75 dB at tt, ss and ff
       (``make fault-model``, commit 1c7c456). The model now sums every MOSFET's DC current
       averaged over the carrier period at its own phasors through the macro's DC network:
       -0.15, +0.75 and +0.42 dB, with each op-amp's term within 0.8 % of its transient shift
       (CI at commit d5a32d2). The attempts are in Design failures, section Model agreement at
       ss with every block extracted. design/second_order.py found the output header adding
       +2.6 uV to A1's term and -2.5 uV to A2's at ss, a path outside the input pairs.
   * - R15
     - serious
     - Drawing the op-amp: Cn1 and C1 followed different MIM plate policies, and C1's comment cited
       a size rule that neither of the kit's decks has (capm.1 is a 1 um minimum).
     - Square plates of at most 30 um, the limit of the kit's Magic MIM generator, for every MIM
       capacitor: Cn1 three plates of 28.6 um, C1 six of 28.13 um (9.60 pF at tt, as before) and
       the lead capacitor one of 22.21 um.
     - loop at ff and -40 C with the new C1 and no lead capacitor gives the old margin (56.9
       degrees). drc of the drawn op-amp, with its three 28.6 um Cn1 plates, passes the kit's
       KLayout and Magic decks in ``signoff run signoff/ncff_opamp.toml``. C1 and the lead
       capacitor are in rnet, which is not drawn yet, so no deck has checked their plates.
   * - R16
     - minor
     - offset, emi and wake at crossings refused with "no design supply current", because the
       liveness check knew the current at tt, ss and ff only.
     - One pair of liveness bounds for every corner, 101 to 528 uA: half the least and 1.5 times
       the greatest live current over 1.62 to 1.98 V, -40 to 85 C, tt, ss and ff with the passives
       high and low (202 and 352 uA, supply bench on 24 crossings). A macro whose start-up never
       fires draws at most 43 uA there.
     - Measurement tests of offset, emi and wake at five crossing names: a live current passes, a
       dead one fails, and the bounds hold on both sides. wake at ss and 85 C, emi at ss and 85 C
       and offset at ff and 1.62 V print their figures (runs outside sign-off). emi and wake at
       the five crossings, extracted (``make crossings``, Verification notes, section Crossings,
       commit 50c937d), with supply currents from 276.8 to 360.0 uA. offset was not run at the
       crossings.
   * - R17
     - minor
     - emi at vid = 0 is the kindest input: at ss, vid = +50 mV gives -38 uV, and at ss and 85 C
       -70 uV, still far under the limit (the review's runs on copies of the first cut).
     - The datasheet gives the shift over the input range, not only at vid = 0.
     - emi at vid = -50, 0 and +50 mV at tt, ss and ff, extracted (``make limit-cases``,
       Verification notes, section Limit cases, commit 50c937d): the worst is -79.8 uV at ss
       with vid = +50 mV.
   * - R18
     - minor
     - wake at ss, vstep = +50 mV: OUT peaks at 1.480 V against a final 1.398 V about 3 us after
       release, and settles in 5.6 us.
     - Cause found, not a loop problem: the n1 preset window closes before A1's n1 reaches its
       level at ss, V1 stays low while the feedforward pole-zero pair settles, and A2 copies V1's
       error nine times into OUT. No change, because the wake row holds with 14 us to spare. A
       preset window twice as long would lower the peak to 1.442 V (copy).
     - wake at ss with vstep = +-50 mV in sign-off (5.74 and 7.78 us, CI at commit b60b497). The waveform probe is
       recorded in Design failures, section Wake overshoot at ss with vstep = +50 mV. The vstep
       sweep at ss, extracted (``make limit-cases``, commit 50c937d): 5.74 to 7.98 us.
   * - R19
     - serious
     - Bridge fed from the disturbed VDD pin: each drawn op-amp shifted by about 9.4 mV at tt,
       against 1.1 to 2.1 mV on the schematic. Every pair dummy had gate, source and drain on
       the tail, so LVS dropped them while their gates sat on tail1.
     - Each dummy on its own diffusion, 0.3 um from the pair's, with gate, source and drain on
       VSS, in both op-amp cells. One n+ implant runs across the gap (Design failures, sections
       Pair dummies on the tail and Implant gap after the broken diffusion). Extracted wiring
       capacitance of tail1 fell from 75.2 fF with four dummy gates to 49.4 fF, and of tail3
       from 53.8 to 39.8 fF; their whole load at 13.56 MHz from 980 to 726 fF and from 760 to
       652 fF (tt).
     - Rows of the project's own in sign-off, on the extracted op-amps: emi_bridge (the macro,
       within +-10 mV at every corner), emi_bridge_a1 and emi_bridge_a2 (each op-amp's own shift,
       within +-5 mV): the macro -0.706, -0.607 and -0.763 mV at tt, ss and ff, A1 0.877, 1.299 and 0.563 mV, A2 0.171, 0.692 and -0.200 mV (CI at commit b60b497). ``make crossings`` (commit b60b497): the macro -0.50 to -1.10 mV, A1 0.57 to
       1.09 mV, A2 -0.52 to 0.59 mV. The planted layout fault dummy_gates_on_tail, a patch to
       layout/ncff_opamp.py with ``build = "make -B layout"``, is checked for each op-amp's row
       (faults dummy_gates_on_tail_a1 and _a2): caught at every corner, A1 at 7.86 to 12.66 mV and A2 at 6.76 to 10.63 mV (CI at commit b60b497). The tail capacitances are in the
       Verification notes, section The drawn op-amp.
   * - R20
     - serious
     - 100 mV peak at 13.56 MHz on INP alone behind its 5 kOhm bridge arm: EMIRR 19.2 dB at ss on
       the first cut.
     - R19's repair. No further change to the tail was needed.
     - emirr bench in sign-off, the wave set by an AC run to 100 mV peak at the INP pin, with
       EMIRR of at least 30 dB as a row of the project's own: 36.9, 33.2 and 41.3 dB at tt, ss and ff (CI at commit b60b497). ``make crossings`` (commit b60b497): 34.9
       to 40.3 dB (shift 0.97 to 1.79 mV).
   * - R21
     - serious
     - INP driven to VDD for 20 us, then back to vid = +50 mV: OUT returned within 1 % in 23.1 us
       at ss on the first cut, because A2's n1 was left at 0.44 V and came back at the first
       stage's slew rate.
     - A 40/1 standard-threshold PMOS diode from VDD to n1 in both op-amp cells (XMC). The size
       is a trade against leakage into n1 with OUT high on a low supply: 144/0.5 reached 8.1 us
       at ss but took gain_low to 9.73 at ss and 85 C (Design failures, sections Overload clamp
       that leaks and Overload recovery at ss). The 10 us aim is missed.
     - overload bench in sign-off, at most 20 us as a row of the project's own: 8.81, 12.61 and 7.10 us at tt, ss and ff (CI at commit b60b497).
       ``make crossings`` (commit b60b497): 6.71 to 15.21 us, the worst at ff, 1.62 V. The clamp's size table is in
       the op-amp's design notes (schematic runs).
   * - R22
     - minor
     - Input common mode outside the bridge's range at ss: the output took the wrong sign at
       0.3 V and at 1.5 V.
     - Recorded and not mended; no change was tried for it. The bridge holds the common mode
       at VDD/2, and the reversals lie at least 0.6 V below and 0.7 V above it at every corner.
       The datasheet gives the range where the gain row holds at each corner and where the
       output takes the wrong sign.
     - cm_range bench (DC sweeps and a stepped transient, vid = +-50 mV), printed at tt, ss and
       ff and gating nothing (``signoff sim signoff/leeshift.toml cm_range --corner C``, commit
       50c937d, extracted op-amps): in the transient the chord gain holds from 0.36 to 1.62 V at
       tt, 0.45 to 1.38 V at ss and 0.35 to 1.73 V at ff. The output takes the wrong sign at and
       above 1.71, 1.54 and 1.88 V, and at and below 0.18 V at tt and 0.15 V at ff; at ss the
       transient shows no reversal at the low end and the DC sweep one at and below 0.20 V.
   * - R23
     - serious for its stretch row
     - cmrr, worst of 50 samples at tt: 58.9 dB on the first cut's schematic, with resistor
       mismatch, finite open-loop gain and the REF source against R1 in that order.
     - Three attempts, each split into resistor, op-amp and systematic parts: nine 20 kOhm units
       a resistor (adopted), an NMOS cascode on the main pairs (not adopted), and twice the
       resistor area (not adopted). 80 dB is not reached; 122 ppm of systematic error alone caps
       it near 78.3 dB, so it needs a trim.
     - cmrr in sign-off (stretch, listed in signoff/pending): 64.8 to 73.8 dB over 50 samples at tt, extracted (CI at commit b60b497). design/cmrr/run.sh on the
       schematic: 65.2, 71.7 and 72.8 dB (Verification notes, section CMRR attempts).
   * - R24
     - minor for its stretch row
     - Bandwidth at ss 0.62 MHz, extracted, on the first cut.
     - 20 kOhm units, a 1.0 pF lead capacitor sized against the nine-unit R2, and B = 7 in A2
       only, which became its own cell ncff_opamp_b7, drawn by the same script. Supply current
       at tt 304.0 uA against at most 330.
     - ac in sign-off on the extracted op-amps, with the gain at 1 MHz printed: 3.35, 2.76 and 3.64 MHz at tt, ss and ff, with the gain at 1 MHz 2.20, 2.28 and 2.14 dB under its low-frequency value (CI at commit b60b497).
       opamp_pm_a2, a row of the project's own in signoff/ncff_opamp.toml, holds ncff_opamp_b7
       in A2's loop: 81.4, 81.7 and 82.1 degrees (CI at commit b60b497).
   * - R25
     - serious
     - The application's figure is the difference of the two op-amps' shifts, and mismatch in
       that case had been run at tt only.
     - Each op-amp's own shift kept small (R19) and held by its own row. A1 and A2 are drawn as
       mirror images about the macro's vertical axis with rnet on the axis between them, so their
       feedback wiring is alike (layout/leeshift.py).
     - emi_bridge_mismatch in sign-off, 20 mismatch samples at ss, a row of the project's own:
       -0.482 to -0.056 mV with every block extracted (CI at commit d5a32d2; -0.812 to -0.275 mV
       at commit b60b497 with the leaves on the schematic). ``make limit-cases``: 20 samples at tt,
       -0.890 to -0.422 mV (commit 50c937d). On one extraction of the whole macro
       (signoff/leeshift_macro.toml, CI at commit d5a32d2): emi_bridge -0.364, -0.261 and -0.450
       mV at tt, ss and ff, A1's own shift 0.542 to 1.297 mV and A2's 0.092 to 1.036 mV. Mismatch
       was not run on the whole macro's extraction.
   * - R26
     - serious
     - A cascode gate held against VSS has no headroom at the 1.42 V trough and at 1.98 V with
       the bridge on the supply.
     - The cascode gate of the attempt is a standard-threshold diode above the feedforward tail,
       which follows the input common mode. It fitted, but the cascode was dropped, because the
       CMRR row still needs a trim with it (R23).
     - design/headroom.py on the cascode copies at ss, -40 C and ff, 85 C, at 1.42 V with the
       inputs at 0.81 V and at 1.98 V with the inputs at 0.99 and 1.09 V: the pair keeps at least
       110 mV and the cascodes 182 mV (Verification notes, section CMRR attempts; run with the
       earlier 144/0.5 clamp in the copies).
   * - R27
     - serious
     - With R2 built from nine 20 kOhm units, their parasitic capacitance lags A1's feedback
       factor near its crossover at ff, and a 0.5 pF lead capacitor would leave A1 near 55
       degrees.
     - The lead capacitor sized on the schematic against the nine-unit R2: 1.0 pF gives 69.4
       degrees at ff, -40 C (0.75 pF 64.7, none 41.7; Design failures, section Lead capacitor
       against the nine-unit R2).
     - loop at ff, -40 C on the schematic before the op-amp was redrawn: 69.4 degrees. pm_a1 and
       pm_a1_ff_temps in sign-off with every block extracted: A1 at 70.6, 72.9 and 67.7 degrees at
       tt, ss and ff, and 68.2 at ff, -40 C (CI at commit d5a32d2). a1_peaking, a row of the
       project's own on the whole macro's extraction (signoff/leeshift_macro.toml), judges A1 with
       its real top-level wiring by the peaking of V1 over INN: 1.23, 1.10 and 1.32 dB at tt, ss
       and ff against at most 2.5 dB (CI at commit d5a32d2).
   * - R28
     - serious
     - out_hold_leakage as first written could be met by a switch that never closes.
     - The locked row prints only while OUT is held within 1 mV of REF. Rows of the project's own
       give the held level, the on-resistance and the leakage from OUT to REF with PD low.
     - signoff/out_hold.toml on the extracted out_hold (CI at commit d5a32d2): out_hold_leakage
       2.6 pA at ff while OUT is held; held level -0.50 mV at ss, -40 C and -0.49 mV at ff, 85 C;
       on-resistance 5.44 kOhm at ss; OUT-to-REF leakage with PD low 0.43 and 2.3 pA at 0.34 and
       1.46 V at ff, 85 C. A switch that never closes was not planted as a fault.
   * - R29
     - serious
     - The planted circuit faults patch cells/bias.spice and cells/rnet.spice, which the benches
       stop reading once those blocks are drawn.
     - Each slip is planted in the schematic and in the layout script together, with
       ``build = "make -B leaves"``, so LVS still matches and the extraction carries the slip.
     - The faults check of signoff/leeshift.toml with every block extracted (CI at commit
       d5a32d2): startup_never_fires caught by function_tt (53.5 mV at tt), lead_cap_across_r3 by
       pm_a1 (40.9 to 47.7 degrees). signoff/bias.toml catches startup_never_fires by bias_start,
       which prints no settling time at any corner. ``make fault-model`` (commit d5a32d2, both
       cells extracted with the slip): the rnet fault turns the model's figure from -3.27 to
       -29.11 uV at tt, and the transistors' from -3.33 to -29.03 uV.
   * - R30
     - serious
     - CI time. With the logic on transistors at about 8 ms a point, the chopped rows alone would take about
       27 minutes on 8 cores against the 15 allowed.
     - The logic runs on transistors only in the short benches (supply, startup and function at tt).
       The long benches, and wake since the first CI run (Design failures, section CI time of the chopped
       configuration), co-simulate the same gate netlist in Icarus under d_cosim, with inverter outputs on
       the logic's VDD into chop_drive. Demodulated figures use the first whole periods after the core has
       settled.
     - One offset sample at tt by ``signoff sim`` before the other benches were written, logic
       co-simulated: 24.9 s of CPU for 19.5 us, 8338 time points (3.0 ms a point). The synthesised logic
       alone on the kit's SPICE view at tt: 7.8 ms a point, against 0.023 ms co-simulated
       (``make logic-check``). The whole configuration on 8 cores: its spec check took 1011 s of a 1711 s CI run on a clean clone of commit 4d5facb, within the 30 minutes of the whole CI but over the 15 that the plan gives the chopped share.
   * - R31
     - serious
     - Wake with CHOP high and DIV low: chopping that starts only at the first boundary after release
       ends the first pair at 23.7 us.
     - The synchronised release is a period boundary that loads CHOP and DIV, DIV resets low, and the first
       half after release lasts 96 cycles.
     - Logic bench (RTL, Icarus): the first PHASE edge at exactly CLK edge 98 after each of three PD
       releases. wake row: 16.660 us at every corner and both steps (CI at commit 4d5facb, logic co-simulated).
   * - R32
     - serious
     - Power-on with PD low, CHOP low and CLK absent leaves the switches in their power-up state.
     - CHOP low forces PH1 on and PH2 and PHASE low through gates after the registers, with no clock.
     - Reset test (RTL, Icarus): power-on runs with PD low, CHOP low and no clock, and with CLK held high,
       0 unknown outputs. startup_unchopped, 1 us ramp with CHOP low and CLK held low: 4.40, 8.38 and 4.03 us, final level -2.93, -3.33 and -3.96 mV at tt, ss and ff (same CI).
   * - R33
     - serious
     - PHASE that follows PH2 makes unequal windows, and an ADC sampling at a fixed rate keeps 4.3 % of
       every constant at OUT in D.
     - PHASE toggles every exactly 64 (or 128) cycles; each PHASE edge turns both pairs off and the new
       pair turns on one cycle later. measure/chop.py samples at one rate locked to CLK.
     - Logic bench: 59 halves of exactly 64 cycles and 78 of 128, counted high and low. tests/test_chop.py:
       windows of 63 and 65 cycles keep exactly 16/374 of a constant, in both orders.
   * - R34
     - minor
     - The switch NMOS with its body on VSS is in weak inversion at mid-supply at ss, -40 C, 1.62 V.
     - Each input's NMOS sits in a deep n-well tub tied to that input, with l = 0.35 um for a lower
       threshold.
     - Resistance sweep on the schematic (switch design notes): 5.35 kOhm at mid-supply at ss, at most
       7.03 kOhm over 0.6 to 1.2 V, conductance e-fold over no less than 331 mV; the reference gate with its
       body on VSS gives 10.97 kOhm. emi and emi_bridge with mismatch in chop_switch alone have not run yet;
       emi_bridge at every corner without mismatch: 0.12 and 0.044 uV at tt and ff; the ss run is stopped by ngspice at a PHASE edge and stays open.
   * - R35
     - minor
     - The plan's wording of the phase overlap could be read as a 73.7 ns overlap.
     - Each PHASE edge turns both pairs off, and the new pair turns on one CLK cycle later.
     - Logic bench: 144 gaps of exactly one cycle, PH1 and PH2 never on together. Switch drive run on the
       schematic: at least 72.9 ns with neither pair on at the switch gates at every corner.
   * - R36
     - minor
     - The logic draws about 8 uA, not 1 to 3 uA.
     - Budget 10 uA.
     - supply at tt with the logic's own current printed: 8.24 uA at tt (11.6 uA at ff) against the 10 uA budget and the estimate of about 8 uA (same CI).
   * - R37
     - minor
     - The kit's standard-cell SPICE view has no junction areas and no wiring, and the synthesised netlist
       lacks the flow's buffers.
     - The standard cells are taken from the kit's layout, extracted with capacitance (parasitics = "c").
       The routed netlist will replace the synthesised one once the flow exists.
     - tests/test_chop_config.py holds the configuration's cell list equal to the synthesised one, each
       with parasitics = "c". The logic's current at tt against R36's estimate: 8.24 uA at tt (11.6 uA at ff) against the 10 uA budget and the estimate of about 8 uA (same CI). The flow is not
       built, so the routed netlist has not run yet.
   * - R38
     - minor
     - VDDF's 2.5 us time constant leaves it low for a wake that releases PD soon after power-on.
     - A PMOS across the filter resistor, on while PD is high, holds VDDF at VDD in power-down.
     - Switch drive run on the schematic: VDDF within 1 % of VDD 1.03 and 1.08 us after the start of a 1 us ramp
       with PD high at tt and ss, and 12.2 and 12.8 us with PD low. startup at ss with VDDF printed: no overlap, D settled 15.11 us after the ramp, VDDF 0.549 V at the ramp's end and 1.613 V when D settles (same CI).
