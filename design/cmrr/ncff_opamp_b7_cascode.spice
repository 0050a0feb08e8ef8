.subckt ncff_opamp_b7 VDD VSS INP INN OUT IBIAS PD PDB

* BIAS
* IBIAS is sunk into this diode, so the unit is 2.5 uA in w=4 l=2.
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIRST STAGE
* pair 160 um2 a device for offset, weak inversion
XM1 c1 INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 c2 INN tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* mirror 112 um2, long for gain
XM3 m1 m1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM4 n1 m1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM5 tail1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ 1.9 uA
* cascode on the pair's drains
XM1C n1 vcas c1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2C m1 vcas c2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CASCODE GATE
* vcas is a standard-threshold diode above the feedforward tail, which follows the input common mode as tail1 does.
* The diode's higher threshold leaves the pair about 0.2 V of drain-source voltage from the 1.42 V trough to 1.98 V with
* the bridge on the supply, where a level held against VSS has no room.
XMCB0 pb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ 0.5 uA, a fifth of MB0
XMCB1 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB2 vcas pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD vcas vcas tail3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cn1 returns to VDD so that the driver gate follows the supply.
* Three square plates of 28.6 um, under the 30 um plate limit that every MIM capacitor in the macro keeps.
XCN1A n1 VDD sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCN1B n1 VDD sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCN1C n1 VDD sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6

* OVERLOAD CLAMP
* A standard-threshold diode catches n1 a few tenths of a volt beyond its operating level when an input is driven
* to a rail, so recovery is not left to the first stage's slew. It is kept small because it leaks into n1 when OUT
* is high on a 1.62 V supply: 144/0.5 took the chord gain to 9.73 at ss and 85 C, 40/1 leaves 9.95.
XMC n1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* SECOND STAGE
* The driver is wide so that it stays near weak inversion with OUT 0.16 V under VDD at ss. Its gate adds about 3.5 pF to Cn1.
XM6 OUT n1 vddh VDD sky130_fd_pr__pfet_01v8_lvt w=640 l=2 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
XM7 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=4 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 49 uA, long for gain

* FEEDFORWARD OTA
XM11 fa INP tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM12 fb INN tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM13 tail3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 19.3 uA
XM14 fa fa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=0.75 ad=4.93 as=4.93 pd=34.58 ps=34.58
XM15 fb fb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=0.75 ad=4.93 as=4.93 pd=34.58 ps=34.58
XM16 fc fb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=0.75 ad=4.93 as=4.93 pd=34.58 ps=34.58
XM17 fc fc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* B = 7 into OUT, which puts A2's loop crossover near 1.9 MHz at ss for the bandwidth row
XM18 OUT fa vddh VDD sky130_fd_pr__pfet_01v8_lvt w=119 l=0.75 ad=34.51 as=34.51 pd=238.58 ps=238.58
XM19 OUT fc VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58

* OUTPUT HEADER
* The lvt output devices alone would leak about 1 nA a square at ff and 85 C, so a standard-threshold header opens their sources in power-down.
XMH vddh PD VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58

* POWER-DOWN CLAMPS
XMP1 n1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 m1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 fa PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 fb PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 pb PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WAKE-UP AID
* After PD falls, a diode replica of the driver at 1/23 of its size and 2.5 uA holds n1 near its operating level.
XMR1 nr nr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMR2 nr IBIAS sr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5 sr wake VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 nr wakeb n1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4 nr wake n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* window timer
* The timer runs on IBIAS rather than on an RC from PD, so the window opens when the bias arrives however late the bias cell starts. It lasts C VDD / 2 / 2.5 uA, about 2 us.
XMW0 hold PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5 hold IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
XCW1 VSS hold VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCW2 VSS hold VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCW3 VSS hold VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* slow first inverter to limit its crossing current
XMW1 wakeb hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMW2 wakeb hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMW3 wake wakeb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMW4 wake wakeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ncff_opamp_b7
