# Chopper switches and drive

chop_switch is the input chopper of leeshift_chop. Four equal lvt transmission gates connect the bridge inputs INP and INN to the core's inputs A and B, straight in PH1 (INP to A, INN to B) and crossed in PH2 (INP to B, INN to A). chop_drive makes the four gate lines on a filtered rail VDDF from the logic's PH1IN and PH2IN, and holds VDDF at VDD in power-down. Both are hand-written SPICE subcircuits, one block a file, built as the architecture describes in its section Drive and switches.

With its body on VSS, the lvt NMOS of a gate is barely above threshold at mid-supply at ss, -40 C and 1.62 V (Design review, R34). We therefore put the NMOS of each input in a deep n-well tub whose p-well and n-well ring are both tied to that input. The NMOS then have no body effect, and their threshold at that corner drops from 0.76 V to 0.64 V. The PMOS sit in an n-well on VDDF, as the architecture has them, so the supply ripple does not reach their bodies. Tying the tub to the input shorts the p-well to deep n-well junction, and only the tub to substrate junction remains. The schematic models it with the kit's ps2dn diode, whose area and perimeter are floor-plan estimates until the cell is drawn.

chop_drive filters VDD through five 100 kOhm units of res_high_po into 5.2 pF of nfet_01v8 gate capacitance. A standard-threshold PMOS across the resistor is on while PD is high and keeps VDDF at VDD in power-down (Design review, R38). Its gate comes from a small inverter on the raw VDD. Each phase has two inverters on VDDF: the first makes PHxB from PHxIN, and the second makes PHx from PHxB, so PHx follows PHxB by one inverter delay. The drivers use standard-threshold devices because their inputs swing to the raw VDD, which leaves the first PMOS with about 0.2 V of drive at the ripple's trough.

## Ports

| chop_switch | Function |
|---|---|
| INP, INN | from the bridge, 2.5 kOhm a side, common mode VDD/2 |
| A, B | to the core's INP and INN, one op-amp input each (about 0.5 pF) |
| PH1, PH2 | NMOS gates, VSS to VDDF |
| PH1B, PH2B | PMOS gates, VSS to VDDF |
| VDDF | PMOS wells |
| VSS | ground, the anode of the tub diodes |

| chop_drive | Function |
|---|---|
| VDD, VSS | raw supply |
| PD | high: bypass on, VDDF held at VDD |
| PH1IN, PH2IN | phase inputs from the logic, VSS to the raw VDD |
| PH1, PH1B, PH2, PH2B | gate lines on VDDF |
| VDDF | filtered rail, also the switches' PMOS wells |

## Sizes

| Group | Devices | W/L (um) | Reason |
|---|---|---|---|
| Switch NMOS | four nfet_01v8_lvt, body on their own input | 1/0.35 | l=0.35 has a lower threshold than l=0.15 (0.64 against 0.75 V at ss, -40 C) |
| Switch PMOS | four pfet_01v8_lvt, wells on VDDF | 2/0.35 | carries the top of the input range against its body effect |
| Tubs | two ps2dn diodes, VSS to each input | 80 um2, 36 um | floor-plan estimate |
| Filter resistor | five res_high_po in series | 0.35/100 each | 502 kOhm at tt, 537 at ss, 458 at ff |
| Filter capacitor | three nfet_01v8, gate on VDDF | 20/11 each | 5.2 pF in inversion |
| Bypass | pfet_01v8 | 2/0.5 | VDDF within 1 % of VDD 0.1 us after a 1 us ramp with PD high |
| Bypass inverter | pfet_01v8, nfet_01v8 on the raw VDD | 1/0.5, 0.42/0.5 | low off-state leakage at ff and 85 C |
| Drivers | four inverters, pfet_01v8 and nfet_01v8 on VDDF | 1/0.35, 0.42/0.15 | a w=0.84 l=0.15 pfet_01v8 leaks 37 nA at ff and 85 C, l=0.35 leaks under 1 pA |

## Results

Every figure below comes from a schematic simulation of the two cells in ngspice with the kit's models, at tt (1.80 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V, 85 C), with the corner headers of `make corners`. The run that made each table is named above it. The e-fold voltage is the input change over which a gate's conductance changes by a factor of e. A switch in weak inversion at ss changes e-fold every 28 mV or so.

### On-resistance

Run `ron` on the schematic at each corner: PH1 on through chop_drive with PD low, INP = INN swept from 0.5 to 1.3 V in 10 mV steps, A and B held 1 mV above. The reference gate has the same devices with its NMOS body on VSS.

| Figure | tt | ss | ff |
|---|---|---|---|
| Ron at 0.5 / 0.6 V (kOhm) | 2.08 / 2.26 | 2.37 / 2.94 | 1.83 / 1.88 |
| Ron at VDD/2 (kOhm) | 2.78 | 5.35 | 2.10 |
| Ron at 1.0 / 1.2 / 1.3 V (kOhm) | 3.00 / 3.42 / 3.28 | 6.83 / 4.22 / 3.49 | 2.11 / 2.30 / 2.42 |
| Highest Ron over 0.6 to 1.2 V (kOhm, at V) | 3.42 at 1.20 | 7.03 at 0.96 | 2.30 at 1.20 |
| Lowest e-fold voltage over 0.6 to 1.2 V (mV) | 1228 | 331 | 2016 |
| NMOS / PMOS gate drive above threshold at VDD/2 (V) | 0.35 / 0.43 | 0.17 / 0.11 | 0.52 / 0.74 |
| Reference gate Ron at VDD/2, highest over 0.6 to 1.2 V (kOhm) | 3.64, 4.35 | 10.97, 12.36 | 2.50, 2.91 |
| Reference gate lowest e-fold voltage (mV) | 679 | 171 | 1283 |
| Reference NMOS gate drive above threshold at VDD/2 (V) | 0.21 | 0.05 | 0.37 |

The switch meets the 10 kOhm target at mid-supply at ss with 5.35 kOhm and stays under 7.1 kOhm over the whole input range. Both of its devices are above threshold there, and its conductance changes e-fold over no less than 331 mV. The reference gate misses the target at ss (10.97 kOhm), and its NMOS is only 49 mV above threshold. Ron of A and B agree exactly, because the four gates are the same devices in the same connection.

### Off leakage

Run `ron` on the schematic, second part: every switch off, A and B held 0.1 V above and then 0.1 V below INP = INN over 0.5 to 1.3 V, current into A. The largest is 15.8 pA at ff with A below the inputs. Every other case reads 1.8 to 3.1 pA, which is the simulator's gmin floor.

### Power-on and power-down

Run `drive` on the schematic: VDD ramps from 0 in 1 us with PD low, PH1IN and PH2IN are ideal pulses that follow VDD (4.72 us halves, a 73.7 ns gap after each boundary, 0.3 ns edges, 1 kOhm source), and the bridge arms are 2.5 kOhm to VDD/2. Run `drive pdhigh=1 release=10u tstop=14u` holds PD at VDD until 10 us.

| Figure | tt | ss | ff |
|---|---|---|---|
| VDDF at 1 / 2 / 5 / 10 us, PD low (% of VDD) | 30.5 / 54.3 / 85.5 / 97.7 | 33.6 / 55.5 / 84.8 / 97.3 | 29.2 / 54.9 / 87.1 / 98.2 |
| VDDF within 1 % of VDD, PD low (us) | 12.2 | 12.8 | 11.4 |
| Both phases driven more than 0.3 V past the input, PD low, last at (us) | 1.13 | 1.04 | 1.18 |
| VDDF at 1 us, PD high (% of VDD) | 97.2 | 88.8 | not run |
| VDDF within 1 % of VDD, PD high (us) | 1.03 | 1.08 | not run |
| Largest step of VDDF against VDD in the 3 us after PD falls (mV) | 0.71 | 0.49 | not run |

With PD low at power-on, VDDF lags VDD by the filter's time constant, and the start-up row counts that lag. During the ramp the PH2 lines float up toward the inputs, so PH2's devices are partly on together with PH1's until about 1.2 us. After that PH2 is off and PH1 conducts, mostly through its PMOS, while VDDF rises. With PD high the bypass brings VDDF within 1 % of VDD less than 0.1 us after the ramp ends, and the release of PD moves it by under 1 mV.

### Edges, dips and injection

Runs `drive` with vid = 0 and `drive vid=50m` on the schematic, the latter with INP and INN 25 mV either side of VDD/2. A phase counts as on while its NMOS gate is above 10 % of VDDF or its PMOS gate below 90 %, and the phases are checked from the time VDDF reaches half of VDD (1.69 to 1.77 us) to the end of the 40 us run. Edges, dips and injection are read on the edges after VDDF is within 1 % of VDD. The charge left on each core input as its phase turns off is read as the step of A or B over the following 60 ns times 0.5 pF.

| Figure | tt | ss | ff |
|---|---|---|---|
| Shortest time with neither phase on (ns) | 73.30 | 72.91 | 73.50 |
| Longest delay, PHxIN to PHx or PHxB at half VDDF (ns) | 0.30 | 0.42 | 0.25 |
| Longest 10 to 90 % transition (ns) | 0.22 | 0.31 | 0.20 |
| VDDF dip as a phase turns off / on (mV) | 2.08 / 2.35 | 1.32 / 2.23 | 2.95 / 2.55 |
| Largest difference between dips of one kind (mV) | 0.019 | 0.021 | 0.015 |
| Charge left on A or B as a phase turns off, vid = 0 (fC) | 0.20 | -0.55 | 0.97 |
| Spread of that charge over the four cases, vid = 0 (fC) | 0.004 | 0.006 | 0.003 |
| Spread of that charge over the four cases, vid = 50 mV (fC) | 0.24 | 0.14 | not run |
| Mean VDD current while chopping, one whole period (nA) | 5.0 | 4.1 | 6.2 |

PH1 and PH2 are never on together at the switch gates from the time VDDF reaches half of VDD, while it is still rising. Each edge draws 7 to 15 fC from VDDF, estimated as the dip times 5.2 pF, and every edge of a kind dips by the same amount within 1 %. The charge left on a core input comes from the two devices' channel charges, which have opposite signs (about 1.0 fC of NMOS and 2.5 fC of PMOS at tt, from W L Cox and the gate drive), so the net moves with the corner. It is the same on all four gates at equal input voltages. With vid = 50 mV it follows the input that the node was connected to (4.9 fC/V at tt, 2.9 fC/V at ss), so the difference between A and B changes sign between the phases, as the signal does. Taken as a charge mismatch in the architecture's estimate 2 f_chop dQ R, 0.24 fC behind a 2.5 kOhm arm gives 0.13 uV at 106 kHz, and it scales with vid.

### Filter rejection

Run `ac` on the schematic: VDD to VDDF with PD low, PH1 on, the phase inputs and the bridge following VDD.

| Figure | tt | ss | ff |
|---|---|---|---|
| Corner (kHz) | 60.6 | 56.6 | 66.5 |
| Rejection at 13.56 MHz (dB) | 46.4 | 46.9 | 45.6 |

200 mV of ripple on VDD therefore leaves about 1 mV on VDDF at tt. The rejection falls short of a first-order filter's 47.0 dB at tt by 0.6 dB. On copies of chop_drive, a run without the bypass PMOS gained 0.1 dB, and six capacitor units of 20/5.5 in place of three of 20/11 gained 0.03 dB.

### Static current

Run `static` on the schematic: VDD at the corner's value, PH1IN held at VDD and PH2IN at VSS (the logic's power-down state), a 30 us transient from the operating point, current averaged over its last 10 us. The figure is for chop_drive and chop_switch together.

| Figure | tt | ff |
|---|---|---|
| VDD current, PD low (nA) | 0.017 | 0.053 |
| VDD current, PD high (nA) | 0.017 | 0.049 |
| Tub leakage drawn from the bridge (nA) | under 0.01, the gmin floor | 0.067 |

Both blocks together draw 0.05 nA at ff and 85 C in power-down, well inside their share of the 1 uA power-down budget.

## Running

`design/chop/sweeps.sh` runs every deck above at its corners, two ngspice runs at a time, and prints the figures. Waveforms and typed-out decks go to build/chop_cells/. `design/chop/run.sh DECK CORNER [param=value ...]` runs one deck into build/chop_cells/CORNER/, and `python3 design/chop/chop_figures.py KIND FOLDER` prints its figures (KIND is ron, drive, release, static or ac). The figure script's tests are tests/test_chop_figures.py.

## Core settling after PD release

The chopped wake row needs the core settled 10.2 us after PD release, because the ADC's first window opens 3 us after the first PHASE edge, which comes 96 CLK cycles (7.08 us) plus the synchroniser after the release. The unchopped wake transient at ss with vid = -50 mV dips to 0.265 V, 135 mV under its 0.401 V final, 4.0 us after release, and settles within 5 mV at 8.22 us (wake bench at ss, vstep = -50 mV, every leaf extracted, on a copy of the deck that also saved FB2, V1 and both op-amps' n1).

The cause is A2's first-stage node n1, not a loop. At release OUT is held at REF (0.9 V) by the output hold, so A2's inverting input FB2 starts near 0.9 V while its non-inverting input sits at VDD/2 - vid/2 = 0.785 V at ss. The first stage is steered hard and pulls n1 toward VDD against the preset gate, which has little overdrive at ss and -40 C. When the preset window closes, 1.9 us after the bias arrives, A2's n1 is still 66 to 94 mV above its operating level (0.963 V at 13.5 us against 0.897 V final). A2's main driver then conducts too little, the feedforward path holds the loop with FB2 up to 22 mV below INP, and OUT sits low. The error then decays as one exponential with a time constant of about 1.05 us (n1's excess falls from 20.9 to 8.5 to 3.3 mV at 15, 16 and 17 us), the slow pole-zero pair of the feedforward compensation. A1's n1 is within 1.1 mV of its level by 14 us, and V1 has settled by then. This is the same mechanism as the overshoot at vid = +50 mV in the design failures, seen in the other op-amp.

The margin is 2 us at the worst corner, so the first cut keeps the core as it is. A longer preset window (six MOS capacitors in place of three, tried on a copy of the op-amp for the +50 mV case) is the remedy if the chopped wake row needs more.

## Open points

- Neither cell is drawn. The tub areas are estimates, and two deep n-well tubs with their spacing will take more area than the 200 um2 that the architecture gives the switches.
- LVS of the tub diodes against the extraction has not been tried.
- A p-well tied to its input conducts into the drains of its off NMOS when the other input is more than about 0.6 V lower, which happens only with a broken bridge arm. The current is limited by the bridge.
- The kit's diode models have a series resistance near 1e-11 Ohm. With the anode away from ground, ngspice resolves their current only to about a microamp (a p-well to deep n-well diode at 0.99 V read 7.6 uA), and a sidewall forward-biased past 0.27 V stops the transient. Both tub diodes therefore have their anodes on VSS.
- No mismatch run has been made, and the four gates' injection will differ by their mismatch.
