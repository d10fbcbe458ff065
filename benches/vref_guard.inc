* VREF GUARD
* Each whole-loop testbench includes this between two of its control sections, once `finished` is set. A run
* whose VREF left 1.15 to 1.25 V after the power-up ramp (the reference is 1.2 V at every corner) counts as
* unfinished: a poly string in a false state of the kit's resistor model drove it there (design notes).
.control
meas tran vref_low min v(vref) from=200n
meas tran vref_high max v(vref) from=200n
let vref_min_mv = vref_low * 1000
let vref_max_mv = vref_high * 1000
let finished = finished * (vref_min_mv gt 1150) * (vref_max_mv lt 1250)
echo vref_min_mv = $&vref_min_mv
echo vref_max_mv = $&vref_max_mv
.endc
