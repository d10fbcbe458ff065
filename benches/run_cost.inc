* RUN COST
* Each whole-loop testbench includes this at its end: the clocked cycles and time points of the run, and
* ngspice's account of its time, which benches/run_cost.py reads.
.control
let clock_high = v(clk) gt 0.9
let points = length(clock_high)
let last_point = points - 1
let before_last = points - 2
let clocked_cycles = floor(mean((clock_high[1,last_point] - clock_high[0,before_last]) gt 0.5) * last_point + 0.5)
echo clocked_cycles = $&clocked_cycles
echo time_points = $&points
rusage all
.endc
