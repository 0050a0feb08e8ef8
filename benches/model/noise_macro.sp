* MACRO WITH IDEAL INPUTS AND REF, AND THE BENCH'S LOAD
* Vinp alone carries the AC input, so the input-referred noise is that of vid.
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vref ref 0 {vref}
Vinp inp 0 dc {vdd/2} ac 1
Vinn inn 0 dc {vdd/2}
Xdut vdd 0 inp inn ref out pd leeshift
Rload out 0 10meg
Cload out 0 10p
