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
