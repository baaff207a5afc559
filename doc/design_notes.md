# Design notes

Each design failure met while building Corvel, with its cause and its fix, and the figures that
the work rests on. Figures name the run that made them and whether they come from the
schematic or the model.

## DAC element gating

The first DAC netlist came out of xschem with the pfet source and drain labels swapped, because
the pfet symbol of the kit puts its source at the top, unlike the nfet. The circuit still worked,
since the devices are symmetric, but the junction areas were assigned to the wrong terminals. The
labels now follow each symbol's own pins.

With vector instances the index of an instance follows the order of the net list, so the nets are
listed from element 7 down to element 0, and instance k of every vector serves element k.

## Logic in d_cosim

ngspice hung in the transient when the logic's wrapper had one 42-bit output vector. The Icarus
shim of d_cosim moves at most 32 bits a port, and its output loop never ends on the bits above.
The wrapper now has two output vectors, `drive` (17 bits to the modulator) and `record` (25 bits
that the benches measure). The shim keeps the order of declaration, and takes each vector most
significant bit first, which is the order in which spice/logic.spice lists the bridges.

An Icarus variable whose first value is 0 gives no falling edge at time 0, so an asynchronous
reset held low from the start never takes effect in a testbench that starts it at 0. The logic's
testbench drives rst_n from X to 0. In d_cosim the shim writes every input at the start, and the
reset takes effect there.

Each build of the logic is its own compiled image (one exchange with N = 64, and one with no
calibration), because the d_cosim model names its file. A second d_cosim instance in one run has
not been tried, because the shim keeps one static context, so each deck holds one.

## Time reversal in the Icarus shim

Without a maximum timestep, ngspice rejects a timestep now and then after the logic has already
advanced, and the d_cosim shim prints 'Error: time reversal' for every rejection that goes back
by more than one tick of the Verilog precision. The logic was written with a 1 ps precision, so
rejections of 0.3 to 1 ns were reported as errors (9 to 45 in a nine-cycle run at tt) and voided
the run. The precision is now 10 ns, which is far below the 7.8 us clock period and still leaves
the combinational element mapping well inside the 20 ns gap between phi1 and phi2, and the same
run reports none. It is also faster (38.5 against 52.3 CPU s for nine cycles), because the logic's
output events no longer fall between timesteps that ngspice has already taken.

## Input scale of the DC benches

The first dc and startup_cal decks set each input side 0.2 V from VCM at full scale, which is
half of the specified 0.4 V. The whole-modulator trial at tt showed it from the loop equations:
integ1 stepped by -5.25 eu for a code of 7 and by +8.75 eu for a code of 0, which fits a1 = 1
and an input of 1.75 eu, not the 3.5 eu of +0.5 FS. The decks now set 0.4 V a side at full scale.
