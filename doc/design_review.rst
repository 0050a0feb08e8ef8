Design review
=============

The architecture was reviewed once before design work, by reading and hand calculation, against the
specification's limits and the worst corner of each case. Each finding below has its failing case,
its severity, the fix that the architecture took in, and the test or run that covers it. Figures
are from the schematic (estimated wire loads), from the runs named in the last column.
"Not run yet" means exactly that.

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
       The run without C1 is not run yet.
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
     - dcgain at ss with +6 mV and -6 mV added at INP, outside sign-off (Verification notes, section
       Limit-case runs). emi at ss with vid = +50 mV is not run yet.
   * - R4
     - serious
     - Wake-up at ss with vstep = -50 mV: n1 starts at VDD and the first stage slews Cn1 with a
       fraction of its tail, about 23 us with the bias start.
     - n1 is preset by a diode replica of the driver for about 2 us. The window is timed by a
       current from IBIAS into a MOS capacitor, so it opens when the bias arrives.
     - wake row at tt, ss and ff with vstep = +-50 mV, printing t_n1_a1_us and t_n1_a2_us.
       The vstep sweep at ss is not run yet.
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
       The model and its unit tests are not built yet.
   * - R7
     - serious
     - emi and model at every corner: the shift is far below what the default reltol resolves.
     - reltol 1e-5 and vntol 1 uV in the emi bench.
     - Outside sign-off at tt: step halved, 100 mV and no interferer (Verification notes, section EMI
       measurability).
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
     - C1 no larger than the margin needs.
     - emi with the bridge on the VDD pin, with and without C1, is not run yet. C1 grew from
       4 to 9.7 pF, which makes this run more important.
