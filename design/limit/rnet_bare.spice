* Written by design/limit/variants.py from cells/rnet.spice, with no C1 and no lead capacitor
.subckt rnet_bare REF FB1 V1 FB2 OUT VSS

* R1, NINE UNITS FROM REF TO FB1
* Every resistor is the same 2.85 um x 86.5 um unit, about 10.0 kOhm with its head at tt, so the gain rests on a unit count.
XR1A REF  r1_1 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR1B r1_1 r1_2 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR1C r1_2 r1_3 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR1D r1_3 r1_4 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR1E r1_4 r1_5 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR1F r1_5 r1_6 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR1G r1_6 r1_7 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR1H r1_7 r1_8 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR1I r1_8 FB1  VSS sky130_fd_pr__res_high_po w=2.85 l=86.5

* R2 AND R3, ONE UNIT EACH
XR2 FB1 V1  VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR3 V1  FB2 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5

* R4, NINE UNITS FROM FB2 TO OUT
XR4A FB2  r4_1 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR4B r4_1 r4_2 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR4C r4_2 r4_3 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR4D r4_3 r4_4 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR4E r4_4 r4_5 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR4F r4_5 r4_6 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR4G r4_6 r4_7 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR4H r4_7 r4_8 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR4I r4_8 OUT  VSS sky130_fd_pr__res_high_po w=2.85 l=86.5

* LEAD CAPACITOR ACROSS R2
* Its zero at 1/(2 pi R2 Cl), near 16 MHz, offsets the pole that A1's pair gates make at FB1 with R1 || R2,
* and adds 10 to 12 degrees to A1's margin. The bottom plate (c1) goes to V1, where A1 drives its substrate capacitance.

* C1 AT V1
* Six square plates of 28.13 um give 9.6 pF at tt. Without C1, A1 crosses over at 50 to 80 MHz with under 55 degrees.
* Every MIM capacitor in the macro keeps to square plates of at most 30 um a side.
* The bottom plate (c1) goes to VSS to keep its substrate capacitance off V1.

* WIRE LOAD ESTIMATES
CWFB1 FB1 VSS 5f  $ estimated strap to the A1 input pair
CWV1  V1  VSS 5f  $ estimated A1 output route and C1 plates
CWFB2 FB2 VSS 5f  $ estimated strap to the A2 input pair
CWR11 r1_1 VSS 2f $ estimated unit-to-unit strap
CWR12 r1_2 VSS 2f $ estimated unit-to-unit strap
CWR13 r1_3 VSS 2f $ estimated unit-to-unit strap
CWR14 r1_4 VSS 2f $ estimated unit-to-unit strap
CWR15 r1_5 VSS 2f $ estimated unit-to-unit strap
CWR16 r1_6 VSS 2f $ estimated unit-to-unit strap
CWR17 r1_7 VSS 2f $ estimated unit-to-unit strap
CWR18 r1_8 VSS 2f $ estimated unit-to-unit strap
CWR41 r4_1 VSS 2f $ estimated unit-to-unit strap
CWR42 r4_2 VSS 2f $ estimated unit-to-unit strap
CWR43 r4_3 VSS 2f $ estimated unit-to-unit strap
CWR44 r4_4 VSS 2f $ estimated unit-to-unit strap
CWR45 r4_5 VSS 2f $ estimated unit-to-unit strap
CWR46 r4_6 VSS 2f $ estimated unit-to-unit strap
CWR47 r4_7 VSS 2f $ estimated unit-to-unit strap
CWR48 r4_8 VSS 2f $ estimated unit-to-unit strap

.ends rnet_bare
