.subckt rnet REF FB1 V1 FB2 OUT VSS

* Every resistor is nine of one 2.85 um x 174.35 um unit, 20.0 kOhm with its head at tt, so the gain rests on a unit count
* and each resistance averages the mismatch of nine bodies.

* R1, NINE UNITS IN SERIES FROM REF TO FB1
XR1A REF  r1_1 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR1B r1_1 r1_2 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR1C r1_2 r1_3 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR1D r1_3 r1_4 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR1E r1_4 r1_5 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR1F r1_5 r1_6 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR1G r1_6 r1_7 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR1H r1_7 r1_8 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR1I r1_8 FB1  VSS sky130_fd_pr__res_high_po w=2.85 l=174.35

* R2, THREE IN PARALLEL BY THREE IN SERIES FROM FB1 TO V1
XR21A FB1  r2_1 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR21B FB1  r2_1 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR21C FB1  r2_1 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR22A r2_1 r2_2 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR22B r2_1 r2_2 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR22C r2_1 r2_2 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR23A r2_2 V1   VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR23B r2_2 V1   VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR23C r2_2 V1   VSS sky130_fd_pr__res_high_po w=2.85 l=174.35

* R3, THREE IN PARALLEL BY THREE IN SERIES FROM V1 TO FB2
XR31A V1   r3_1 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR31B V1   r3_1 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR31C V1   r3_1 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR32A r3_1 r3_2 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR32B r3_1 r3_2 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR32C r3_1 r3_2 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR33A r3_2 FB2  VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR33B r3_2 FB2  VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR33C r3_2 FB2  VSS sky130_fd_pr__res_high_po w=2.85 l=174.35

* R4, NINE UNITS IN SERIES FROM FB2 TO OUT
XR4A FB2  r4_1 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR4B r4_1 r4_2 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR4C r4_2 r4_3 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR4D r4_3 r4_4 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR4E r4_4 r4_5 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR4F r4_5 r4_6 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR4G r4_6 r4_7 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR4H r4_7 r4_8 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35
XR4I r4_8 OUT  VSS sky130_fd_pr__res_high_po w=2.85 l=174.35

* LEAD CAPACITOR ACROSS R2
* R2's two inner nodes carry about 0.2 pF of the units' own parasitics each, which lags A1's feedback factor by
* nearly 30 degrees near its 10 MHz crossover at ff. The zero at 1/(2 pi R2 Cl), near 8 MHz, takes most of that back.
* The bottom plate (c1) goes to V1, where A1 drives its substrate capacitance.
XCL FB1 V1 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1.0 pF

* C1 AT V1
* Six square plates of 28.13 um give 9.6 pF at tt. Without C1, A1 crosses over at 50 to 80 MHz with under 55 degrees.
* Every MIM capacitor in the macro keeps to square plates of at most 30 um a side.
* The bottom plate (c1) goes to VSS to keep its substrate capacitance off V1.
XC1A V1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13
XC1B V1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13
XC1C V1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13
XC1D V1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13
XC1E V1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13
XC1F V1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13

.ends rnet
