# Design notes

Each entry is a design failure met while building the first cut, with its cause and the fix that is in the
design now.

## Controller and co-simulation

- **d_cosim could not open the compiled RTL.** ngspice lowers the case of a `sim_args` path, so Icarus found no
  file and the instance came up with no ports. The compiled file is linked into the run folder under a lowercase
  name (sign-off does this for decks, and the controller test script does it for its own run).
- **Two Icarus co-simulations in one run crashed.** libvvp runs one design per process, and a renamed copy of
  the library is still opened globally. The controller stays in Icarus and the pin driver of the testbenches
  runs under Verilator (ngspice's vlnggen script).
- **Two d_cosim instances with the same `irreversible` value crashed ngspice.** The controller uses 1 and the
  pin driver 2.
- **A Verilator controller next to an Icarus driver printed time-reversal errors.** The roles were swapped as
  above.
- **The first controller co-simulation ran at about 43 s per simulated microsecond.** A transient step of 1 ns
  capped the time step, and buffers on every input added load. The testbenches use a 10 ns step, and the inputs
  enter through the ADC bridges alone.

## Retention loop

- **A bias mirror gave half its intended current.** A W = 2 um device against a W = 1 um unit is not twice the
  current, because the kit bins its models by width. Mirrors are built from repeated unit devices.
- **The first stage of the error amplifier went into triode at code 0** (14.6 mV offset), because the second-stage
  gate needed 0.57 V against a 0.625 V tail. The second stage runs at a lower current density.
- **At code 0 with a 4 uA load the first stage railed** (loop gain 0.018). The header is eight times the load
  diode and the second stage has four units.
- **Cc returned to the first-stage mirror diode oscillated at about 800 kHz.** The Miller current reaches the
  first-stage output through a pole at gm(diode)/Cc, which sat at the unity-gain frequency gm(input)/Cc, so the
  phase lead was about 20 deg. See the regulator section of the datasheet for the compensation now in place.
- **DC solves of the closed loop fell back to gmin stepping** and the res_xhigh_po model printed range errors in
  direct Newton. The accuracy testbench steps the code in a transient instead.
- **The loop-gain bench read L = -173 at DC** with the H/(1 - H) method, because of finite CMRR. The loop gain is
  taken by cancelling the header gm instead.
