# refcore: power-down leakage

In power-down the bias sink stops, the PMOS diode of refcore is pulled to VDD, X is pulled to VSS and each M3 drain is cut from VDD by a pfet_01v8_hvt header. The headers matter because the wide lvt M3 devices leak several uA at 125 C with their gates on the collapsed emitters.

A 4 us transient of bias, refcore and refsel with PD held high, at ff, 1.98 V and 125 C with res and cap low, averaged over its last microsecond, gives the figures below (schematic, ngspice with the kit's ff corner files). The ipd testbench, which runs the whole macro, remains the reference.

| Block | Supply current in power-down (uA) |
|---|---|
| bias | 0.149 |
| refcore | 0.149 |
| refsel | 0.293 |

The refsel share is the leakage of its seven trim inverters, which stay on VDD because the trim pins are static. Together the three blocks take 0.59 uA of the 2.5 uA that the analog blocks may draw.
