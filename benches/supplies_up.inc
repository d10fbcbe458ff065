* SUPPLIES, UP FROM THE OPERATING POINT
* The supply and the reference are at their values from the operating point on, and the driver starts 5 ns
* into the run. The search, wake, sleep, rw and macro testbenches use these. Powered up as in power_up.inc,
* the search at sf_hot fell into a false state of the DAC's poly string when the code first switched, with
* two taps near -91 V and +128 V and VREF driven to 5.7 V, so the loop set VDDAR at 964 mV.
.param driver_start=5n
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 0.5

* The reference enters through 1 kohm, as from an on-chip reference buffer.
Vvref vref_source 0 {vref}
Rvref vref_source VREF 1k
Cvref VREF 0 1p

