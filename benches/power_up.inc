* SUPPLIES, RAMPED UP AFTER THE OPERATING POINT
* The supply and the reference are 0 V at the operating point and rise from 20 ns to 120 ns, as at power-up,
* and the driver starts at 300 ns. The retention testbench uses these. With the supplies up at the operating
* point, its full array failed gmin and source stepping (the poly resistor model out of range), fell back to
* a transient operating point and did so again at each of XSPICE's analog and event passes, so that a run at
* tt never left the operating point within its 45 minutes.
.param driver_start=300n
Vvdd vdd_source 0 pwl(0 0 20n 0 120n {vdd})
Rvdd vdd_source VDD 0.5

* The reference enters through 1 kohm, as from an on-chip reference buffer.
Vvref vref_source 0 pwl(0 0 20n 0 120n {vref})
Rvref vref_source VREF 1k
Cvref VREF 0 1p

