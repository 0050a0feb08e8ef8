.subckt chop_switch INP INN A B PH1 PH1B PH2 PH2B VDDF VSS

* PH1, INP TO A AND INN TO B
* Each NMOS sits in its input's tub (below), so it has no body effect. l=0.35 has a lower threshold
* than the minimum length (0.64 V against 0.75 V at ss and -40 C). The PMOS is twice as wide because it
* carries the top of the input range with its well on VDDF.
XN1 A PH1 INP INP sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 A PH1B INP VDDF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 B PH1 INN INN sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 B PH1B INN VDDF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PH2, INP TO B AND INN TO A
XN3 B PH2 INP INP sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 B PH2B INP VDDF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 A PH2 INN INN sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 A PH2B INN VDDF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT TUBS
* Each input has a deep n-well tub whose p-well and n-well ring are both tied to that input, so the p-well
* to deep n-well junction is shorted and only the tub to substrate junction is modelled. Areas and
* perimeters are floor-plan estimates until the cell is drawn.
* The kit's diodes have a series resistance near 1e-11 Ohm, so an anode away from ground gives microamps
* of false current in ngspice. The anodes are on VSS, which must be the ground node.
XDTP VSS INP sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36
XDTN VSS INN sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36

.ends chop_switch
