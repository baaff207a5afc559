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

An output of the logic can be lost in d_cosim. A dc run at tt and 0 FS with trtol 7 and the hold
capacitors (schematic, extracted DAC, 291 cycles) gave a mean code 0.21 eu off (2.9 %FS), and a
rerun of its first 205 cycles with every comparator output and element drive saved showed why.
At cycle 170 comparators 3 and 4 rose 1.2 ns apart, the logic raised the P drive of element 4
and never that of element 3, so element 3 stayed on N for 15 cycles while the codes were 4 and
5, and the first integrator took about 30 eu of wrong charge. By the code model's source,
d_cosim runs the co-simulation only on an accepted timestep, and an output that Icarus reports
more than the model's delay (1 ns by default) before the end of that step is held back and sent
during the next step by cutting it short. Icarus reports its time on ticks of its 10 ns
precision, so an output can fall up to 10 ns early and take that path. An output sent during a
step that ngspice then rejects is gone, because Icarus has already moved on and reports a bit
only when it changes. The d_cosim models now have a delay of 10 ns, one tick, so that outputs
leave from the accepted step, and four traced runs of 205 cycles afterwards (section on bubbled
codes) showed no element drive that differed from its code. The element drive still settles long
before phi2 rises, about 60 ns after the clock fall. The dc and sine benches also sample the
element drive each cycle and print drive_errors, the count of samples whose drive is not the one
that the code asks for.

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

## Integrators

The kit's nfet_01v8 model covers lengths up to 20 um only, so the 40 um folding sinks of the
OTAs and their bias replicas are two stacked 20 um devices.

Bias replicas with 2.2 um fingers carried 16% more current than the 5 um sink fingers that they
copy, a narrow-width effect. Every replica now uses 5 um fingers, stacked four high for its lower
current.

pfet_01v8 needs about 1.2 V of source-gate voltage at 1 uA, which left the PMOS cascodes too
little headroom. The cascodes and the VBPC diode are pfet_01v8_lvt.

An nfet of W = 0.42 um and L = 20 um fails the model's parameter check at ss (negative Pclm), so
the VBNC diode is W = 1 um in two stacked halves.

At ff the noise bench first settled into a state with VBN1 at 2.14 V. The ideal common-mode path
of the bench drove the CMFB node above VDD, and the off pfet's drain junction fed VBN1, which
closed a positive loop. The bench's operating-point paths are now clamped to the rails.

In transient benches, 1e12 H operating-point inductors gave a jump at t = 0, and 1e9 H stalled
the timestep at the phase edges. The settling bench uses 1 kOhm paths that open 1 ns into the
run, and the AC benches keep 1e12 H.

The OTA's folded thermal noise was 37.5 uV at tt and the total reached 48.5 uV at ff, against
50 uV. The plan's 15 uV budget for this term is too low, because it goes as kT/(beta C_L) and
the sinks and sources make the noise about 2.4 times that of the input pair alone. A 0.6 pF
capacitor across the OTA 1 outputs brought the total to 36.8 uV at tt and 40.1 uV at ff, at the
cost of settling (0.48 to 1.06 us at ss and 70 C).

OTA 2's output common mode sat 15 to 60 mV low because its PMOS replica ratio was off, and the
replica was resized (0.899 to 0.900 V after).

## Quantizer

A latch with a fast tail (W 4, L 0.5) decided at random even with 9 mV at its input, because
the difference built up in its first nanosecond was below what the solver resolves. The tail is
now slow (W 0.5, L 2), and the latch alone decides the same way at reltol 1e-3 and 1e-4.

A NAND set-reset latch wired straight to the StrongARM outputs loaded them differently in its
two states, which gave about 2.5 mV of hysteresis. Inverters now isolate a NOR latch.

With bare ladder taps every latch tripped at Y = 0, because kickback from the threshold gates
pulled the high-impedance taps together. Each tap now has 1.35 pF. With 0.35 pF, latches sharing
a tap pulled it towards the centre and shrank every trip point by about half.

The first quantizer met its trip points at tt (largest error 0.09 eu) but not at the other corners
or with mismatch. When the latch tails turn on, the input gates draw channel charge from the
floating summing node that seven latches share, so the node collapses to 0.43 of its value at
tt, 0.19 at ss and 0.66 at ff, while the taps hold, and the latch reset lifts the node's common
mode about 140 mV above the taps. With both pairs on one tail near weak inversion, that common-mode
difference steers current steeply. Trip points spread by about 3 at ss and collapse towards
zero at ff, and mismatch gives offsets of 1 to 3.8 eu. Gating the latch clock with phi1, matched
tap capacitors, a private summing network per latch, separate tails and a stronger tail did not
fix every corner. In the whole-modulator trial at tt the loop then toggled between codes 0 and 7.

## Bias start-up

With the supply ramped from 0 to 1.8 V in 10 us, the bias network first did not start. 14 us
after the start of the ramp VBP1 was still at 1.767 V and VBN1 at 0.24 V, against 0.608 V and
0.810 V at the operating point, so both OTAs stayed off and the loop sat at code 7. The pull-down
of VBPC mirrored the VBN1 replica, while the currents into the VBN1 and VBN2 replicas and into
VCMI pass through PMOS cascodes biased by VBPC. With VBN1 at VSS, VBPC stayed within 0.3 V of
VDD, the cascodes passed only subthreshold current, and VBN1 charged its tens of pF of sink gates
at about 5 mV/us. VBPC is now pulled down by a mirror of the VBNC diode, which takes its current
from IBIAS without a cascode. VBN1 and VBN2 each also have a start-up branch: a sense node pulled
up by 0.23 uA from the reference is held near VSS by a device on VBN1 (VBN2), and while that node
is high it charges VBN1 (VBN2) through a source follower and pulls VBP1 (VBP2) down through a
20 um long device. At the operating point the sense nodes sit below 35 mV and the start-up
devices pass less than 0.3 pA at every corner, so the bias outputs are unchanged within 3 mV. The
bias draws 5.09 uA at tt, against 4.63 uA before. In the dc deck cut to 36 cycles and run with
ngspice at each corner (schematic), both integrators' output common modes stay within 20 mV of
VCM from cycle 12 at tt and 13 at ss and ff.

ngspice stops at ss with 'Pclm is not positive' for pfet_01v8 of W = 1 um and L = 10 um and for
nfet_01v8 of W = 0.42 um and L = 20 um, so the bias avoids those sizes.

## Held phases in loop_ota

The first loop_ota held the wrong phase in each copy. Each phase line went through two inverters
and the first was fed the level of the complement, so the copy labelled phi1-held had phi1 low
and phi2 high, and the other copy the reverse. Every earlier phi1 figure was therefore a phi2
figure, and the phi1-held case of review R4, with integ2 and the ffsum as load, had not been
simulated. Each line is now driven straight from one of the clock generator's output cells, fed
the phase's own level. With the fix OTA 1 has the higher unity-gain frequency with phi1 held
(2.29 against 1.48 MHz at tt and 0 C), as its higher feedback factor predicts.

The benches now load the integrators with the real quantizer and take their switching phases
from the clock generator, which costs about 0.03 to 0.04 us of settling at tt.

The noise bench's leakage term reads 6.83e-11 S at every corner, which suggests that it reads
the solver's conductance floor rather than the off switches. It is printed on its own line and
added to nothing, so the noise row does not rest on it, but the figure itself is not a
measurement of the switch yet.

## Quantizer with a preamplifier per comparator

Each comparator now has its own continuous-time preamplifier in front of a small StrongARM, so
the latches no longer kick the floating summing node or the ladder taps. Each summing-node side
is paired with a tap (SUMP with T(j), T(6-j) with SUMN), so that both pairs are near balance at
the trip point and the common-mode difference between taps and summing node cancels. Pairing
SUMP with SUMN would drive both pairs 150 mV out of balance at the outer thresholds and multiply
the tail mismatch about fifteen times. The loads are res_high_po of about 1 MOhm for a gain of
about 3.8, biased from one res_high_po and diode shared by the seven cells, so that the gain
tracks the load resistors over corners. The ladder is scaled for the new summing gain of 0.80.

A decided StrongARM flipped during long timesteps. It held its decision for all of phi2 while
the timestep grew to about 8 ns, and the solver then landed on the metastable point. The latch now
resets itself about 2 ns after deciding (its clock is LATCH and PHI1 and not done), and only the
set-reset latch holds the result through phi2. The first self-timed version ended the evaluation
on set or reset alone, which at ff was shorter than the two NOR delays that the set-reset latch
needs. The done signal now waits until the latch holds the decided side.

The two latches that hold a state, the set-reset latch (q, qb) and the self-timed pair (open,
done), carry MIM capacitors of about 55 fF on q and qb and 20 fF on open and done. ngspice's
truncation-error test weighs each device charge against reltol times the larger of the charge
and chgtol (1e-14 C), and a standard cell's node holds only 1 to 4 fC of gate and junction
charge, so a step in which such a node flips by the full supply passes the test unseen. With
the capacitors a flip moves about 0.1 pC, which the test weighs. They lower the rate of flips
without ending them (section on bubbled codes). The latch delays grow by under a nanosecond,
and the quantizer bench at tt gives the same trip points (largest error 0.030 eu) and no wrong
decision in its 35 (schematic).

A StrongARM clocked by LATCH and PHI1 alone, without the self-timed reset, was tried and
dropped. It holds its decision for about 35 ns, and in the quantizer bench at tt 7 of 35
decisions were wrong, with outputs that flipped in single steps of 2 to 5 ns late in the
evaluation and across the fall of PHI1. Hold capacitors of about 10 fF on its outputs made it
worse (23 of 35), because they slow the regeneration that the truncation test must follow.

With the default trapezoidal integration, LATCH overshot by 0.16 V at ff and the NOR latches
settled wrong within one 0.37 ns step of the quantizer bench, so that bench integrates with gear.
A fast StrongARM tail (1/0.5) with preamplifier outputs at 1.3 to 1.5 V collapsed its internal
nodes in under 1 ns and decided wrongly with 11 mV at its input, so the tail is long (0.5/2).

The 41-step sweep (schematic, `signoff sim signoff/corvel.toml quantizer_sweep`)
gives trip errors of 0.04 eu at tt, 0.09 eu at ss and 0.19 eu at ff, and 0.23 eu in one
mismatch sample at tt (plain ngspice with the tt_mm models, seed 1, 21 steps). The error at ff is
almost all gain, because the preamplifiers' gate capacitance does not track the MIM capacitors
(summing gain 0.775 at ff against 0.814 at ss). The quantizer draws 10.4 uW at tt.

## Cost of a simulated cycle

The budget is 1 CPU second per simulated clock cycle of the whole modulator, and the first
circuit's dc deck took 5.4 CPU s on the machine where it was first measured. Machines of this
kind differ by up to three times, so `make speed` runs the deck of the first circuit (built from
git at commit 3bbb374 in its own folder) beside today's, over the same 23 cycles from the supply
ramp at tt and +0.5 FS, and prints both and their ratio.

### Where a cycle's time goes

A cycle was profiled by stopping the transient after every timepoint over the tenth to the
thirteenth cycle and reading ngspice's counts of timepoints and Newton iterations (schematic,
tt, +0.5 FS, one ngspice run alone on the machine apart from other simulations). Each region
is timed from the bench clock's edge. The phases follow it by about 1.4 ns (phi1e and phi2e
fall), 37 ns (phi1 and phi2 fall) and 60 to 70 ns (the other phase rises). The latches decide
1 to 3 ns after the clock falls, and the element drive follows.

| Region of the cycle | First deck: accepted points | iterations | Final deck: accepted points | iterations |
|---|---|---|---|---|
| clock rise, 0 to 5 ns | 13.3 | 89 | 6.9 | 33 |
| 5 to 20 ns | 11.3 | 142 | 4.7 | 14 |
| 20 to 60 ns (phi2 falls) | 24.6 | 218 | 1.6 | 32 |
| 60 to 400 ns (phi1 rises) | 27.2 | 172 | 9.3 | 99 |
| rest of phi1 | 9.3 | 29 | 7.1 | 23 |
| clock fall, 0 to 5 ns (decisions) | 57.1 | 579 | 16.4 | 274 |
| 5 to 20 ns | 21.3 | 136 | 8.2 | 52 |
| 20 to 60 ns (phi1 falls) | 28.6 | 293 | 2.7 | 34 |
| 60 to 400 ns (phi2 rises, element drive) | 16.6 | 86 | 8.9 | 61 |
| rest of phi2 | 6.0 | 17 | 6.2 | 24 |
| whole cycle | 215 | 1760 | 72 | 645 |

Matrix loads take about 80% of the analysis time, so the cost of a cycle is close to its
Newton iterations times the roughly 950 MOSFETs evaluated in each. Half of the iterations fall
in the few nanoseconds around the latches' decisions, where the StrongARMs regenerate, the
self-timed resets fire and the set-reset latches flip, at 7 to 14 iterations a point. The
logic's events cost little: the bridges saw only the expected edges (eprint of every digital
node over 11 cycles), and dropping the 25 recorded outputs of the logic changed the analysis
time by less than the spread between runs.

### Solver settings tried

Each attempt ran a 23-cycle window at tt and +0.5 FS on the schematic, and its codes were read
for bubbles as well as its time. The times are against the first deck's 256 CPU s for the same
window at the start of the work. Other simulations shared the machine throughout, so they are
good to about 20%.

| Attempt | Settings beyond the first deck's | Time | Codes |
|---|---|---|---|
| 1 | xtrtol = 7 (trtol back to its default) | 1.9 times faster | clean |
| 1 | and bypass = 1 | 2.4 times | clean |
| 1 | and xmu = 0.45 | 2.9 times (3.6 times beside the first deck in `make speed`) | every sample bubbled, codes stuck at 3 and 4 |
| 1 | itl4 = 30, gear, saving fewer vectors, chgtol = 1e-13 | no gain, or slower (gear 1.7 times) | |
| 2 | xtrtol = 7, bypass, chgtol = 1e-16 | about 1.2 times faster | clean |
| 2 | the same with xmu = 0.45 | | one bubble |
| 2 | the same with gear, or with a step forced to 0.1 ns through each decision | slower than the first deck | clean |
| 3 | xtrtol = 7, bypass, abstol and vntol back to the kit's defaults | 1.5 times | clean in 18 cycles |

The first attempt was fast and wrong. Its codes were read only after its speed had been
measured, and they show that a looser step control lets the comparators' latches settle in the
wrong state (the section on bubbled codes below). The second attempt fixed that in short windows
but cost about twice the third on the same 83-cycle window (11.7 against 5.6 CPU s a cycle under
the same load, and 13.9 without bypass). The third was clean in short windows but failed
function in whole runs at ff (the section on bubbled codes), with and without bypass, so none of
the three is used, and the decks keep the first circuit's settings.

`make solver-study` puts each solver setting of the decks back to the kit's default in turn on
one window of 64 cycles at tt, with 16 cycles of settling, and prints the moves. The row xtrtol
drops `set xtrtol=7`, which leaves trtol at the 1 that the bridges force. On the decks as
committed (hold capacitors, trtol 7, the logic's output delay of 10 ns, `make solver-study
JOBS=4`, schematic with the extracted DAC, tt, +0.5 FS, with four to seven simulations sharing
the machine):

| Setting put back | mean code error (%FS) | start-up (cycles) | largest I1 (mV) | largest I2 (mV) | bubbled samples | element drive errors | CPU s a cycle |
|---|---|---|---|---|---|---|---|
| none (the decks as they are) | 0.0558 | 12 | 221.1 | 127.4 | 0 | 0 | 6.21 |
| reltol (1e-3) | 0.0279 (-0.028) | 12 (+0) | 256.4 (+35.3) | 129.1 (+1.7) | 0 | 0 | 10.03 |
| vntol (1e-6) | 0.0837 (+0.028) | 14 (+2) | 242.6 (+21.5) | 126.5 (-0.9) | 0 | 0 | 6.11 |
| abstol (1e-12) | 0.0558 (+0) | 13 (+1) | 224.9 (+3.8) | 129.8 (+2.3) | 0 | 0 | 6.17 |
| klu (sparse) | 0.0279 (-0.028) | 14 (+2) | 234.3 (+13.2) | 122.9 (-4.6) | 0 | 0 | 9.39 |
| xtrtol (trtol 1) | 0.0279 (-0.028) | 12 (+0) | 223.9 (+2.7) | 127.9 (+0.5) | 0 | 0 | 12.28 |

A tenth of the margin is 0.15 %FS for the mean code and 2 cycles for start-up. No setting moves
the mean code by more than 0.028 %FS, a fifth of that, and vntol and KLU move start-up by
exactly a tenth of its margin, so every setting is kept. The integrator swings have no row and
are recorded only. Their largest values depend on each run's own code sequence.

The same study on the decks of the third attempt (trtol 7, bypass, abstol and vntol at their
defaults) gave:

| Setting put back | mean code error (%FS) | start-up (cycles) | largest I1 (mV) | largest I2 (mV) | bubbled samples | CPU s a cycle |
|---|---|---|---|---|---|---|
| none (the third attempt's decks) | 0.1674 | 11 | 218.9 | 195.3 | 1 | 5.42 |
| xtrtol (trtol 1) | 0.0558 (-0.112) | 13 (+2) | 245.1 (+26.3) | 125.2 (-70) | 0 (-1) | 12.6 |
| reltol (1e-3) | 0.0279 (-0.14), over a tenth of the margin | 12 (+1) | 202.5 (-16.3) | 126.3 (-68.9) | 0 (-1) | 10.3 |
| bypass (0) | 0.0279 (-0.14), over a tenth of the margin | 12 (+1) | 335.6 (+117) | 259.6 (+64.3) | 1 (+0) | 7.21 |
| klu (sparse) | 0.1674 (+0) | 13 (+2) | 236.7 (+17.8) | 181.4 (-13.9) | 0 (-1) | 10.9 |

These are schematic runs of the dc deck with the extracted DAC at tt and +0.5 FS
(`make solver-study JOBS=2`), two at a time on a machine that other simulations shared, so the
CPU times compare only roughly. A tenth of the margin is 0.13 %FS for the mean code and 2.1
cycles for start-up. The integrator swings have no row and are recorded only. Their largest
values move by up to half, because each run follows its own code sequence and the largest sample
of a 64-cycle window depends on it.

Putting back reltol or bypass moved the 64-cycle mean code by 0.14 %FS, just over a tenth of
its margin. Both moves end on the same figure, 0.028 %FS, and the deck with both carries one
bubbled sample more than the reltol run. Such a sample is a quantization error of two or more
element units, which the 64-cycle triangle does not average out. The clean-clone run of .ci/run
on the decks of the third attempt then showed what the bubbles can do: at ss and -0.5 FS the
codes stuck at 0 from cycle 110 to the end of the record, and at ff the sine run stuck at 0 for
about 50 cycles, so the run was stopped.

### Hold capacitors with trtol 7

The fourth attempt changes the circuit first. The comparators' set-reset latches and self-timed
pairs carry hold capacitors (quantizer section), the decks put trtol back to its default of 7
(`set xtrtol=7`), and the logic's outputs leave d_cosim with a delay of 10 ns (section on
d_cosim). The first deck's reltol, vntol, abstol and KLU stay. Whole runs at the corners and
inputs where the third attempt failed converted, with the rate of bubbled samples cut to about
one in 800 cycles (section on bubbled codes).

`make speed` on these decks gave 4.95 CPU s a cycle against 12.15 for the deck of the
first circuit beside it over the same 23 cycles, a factor of 2.45 (schematic with the extracted
DAC against the first circuit's schematic, tt, +0.5 FS, with one other simulation sharing the
machine). Before the logic's output delay was set, the same window gave 7.02 against 12.25
(1.74 times). The third attempt's decks without bypass had given 10.19 against 21.59 CPU s (2.12
times) with about ten other simulations sharing the machine, and this machine ran the first deck
at 11.2 CPU s a cycle with little else running, against 5.4 where it was first measured. The
same decks ran 205-cycle windows in 5.8 to 7.1 CPU s a cycle with eight
simulations on the eight cores. A 23-cycle window from the supply ramp includes the start-up,
which costs more a cycle than steady conversion.

### Device bypass with the hold capacitors

A fifth attempt profiled one timepoint at a time over five cycles from the sixteenth, on the
committed decks at tt and +0.5 FS (schematic with the extracted DAC), by stepping the transient
with `step` and reading the iteration count after each point. A cycle took 83 timepoints and
about 600 Newton iterations.

| Region of the cycle | Share of the iterations |
|---|---|
| clock fall, 0 to 5 ns (decisions) | 41% |
| clock rise, 30 to 200 ns (phi2 falls, phi1 rises) | 26% |
| clock fall, 30 to 200 ns (phi1 falls, phi2 rises, element drive) | 12% |
| clock rise, 0 to 5 ns | 9% |
| the rest | 12% |

At every decision one timepoint of about 0.5 to 1 ns fails to converge after 100 iterations
and is taken again with an eighth of the step. ngspice raises every Newton limit below 100 to
100, so itl4 has no effect: runs with itl4 = 5, 10 and 20 gave the same iteration count to the
last unit. Across the phase edges the steps stay near 20 ns, and each takes 8 to 38 iterations.
Forcing short steps there with breakpoints from a repeating PWL source made the run several
times slower, so the step control is left as it is.

Matrix loads took 136 of the 172 s of a 23-cycle window, so most of the time is spent
evaluating devices, and most devices (the element gating, the clock generator, the
comparators' gates and the logic's output buffers) sit still for most of each cycle. With
bypass, ngspice keeps the last evaluation of a device whose terminal voltages have moved by less
than the tolerances. The same window took 122 s against 172 s, with the same iteration count to
within 3%, and `make solver-study SOLVER_SETTINGS=bypass` at tt (64-cycle window at +0.5 FS)
moved neither the mean code (0.0558 %FS both ways) nor start-up (12 cycles), with no bubbled
sample or drive error either way. Whole runs with bypass at ss and -0.5 FS and of the sine at ff
were clean too.

Bypass was still dropped, because it loosens the common-mode loops. The dc run with bypass at
ff and 0 FS (`signoff sim signoff/corvel.toml dc --corner ff --at dc_input=0`) read both
integrators' output common modes at mid-phi2 wandering by up to 20 mV from one cycle to the next,
so start-up was 283 cycles against 13 in the clean-clone run without it, where the first
integrator's common mode sat 10 to 15 mV below VCM for the whole record. The crossed corners at
1.9 V and 70 C (section on crossed corners) gave 50 to 67 cycles with bypass. Each device in a
common-mode loop is left unevaluated until its terminals move by reltol times their voltage plus
vntol, about 3 mV at 0.9 V, which is the likely way in: the loop then acts on a stale error. The
solver study at tt did not show it, because there the common modes stayed within the 20 mV
that start-up is judged by.

### The held-back quantizer and bias

The quantizer and bias changes that were held back (section on charge-held comparator outputs)
also made the whole-modulator runs cheaper. In the clean-clone run of commit ef28e8f, which
carried both, the first whole runs took 1,515 to 1,605 s of analysis for the dc runs at tt and
ss and 1,106 to 1,267 s for the sine runs, against 2,013 to 2,150 s and 1,595 to 2,098 s for the
same runs of the clean-clone run of commit e72eef2 on the present circuits, with the same runs
sharing the machine in the same order. That is about a quarter less. Which of the two changes
saves the time was not measured.

### What bounds it

The budget of 2.0 CPU s and the factor of 2.7 are both missed after five attempts. What bounds
the cost is the comparators' state and the co-simulation. Half of a cycle's Newton iterations
fall in the few nanoseconds of the decisions, and every looser setting that was tried (bypass,
xmu, a larger chgtol, abstol back to its default) let long steps carry a latch into its other
state, which at ss and ff overloaded the loop. The hold capacitors make the truncation-error
test follow the latches, at the cost of more timepoints at each decision, and they still leave
a flip in about 800 cycles. A tighter chgtol (1e-16) holds every latch but costs as much as the
first deck. What would bring the cost down further is a comparator whose decision is held by
a node that the solver cannot carry across, fewer devices at the decision edges, and a logic
co-simulation that can take back a rejected step.

## The exchange on transistors

The startup_cal bench makes element 0 about 10% larger on both sides with a kit capacitor (3 um
square beside the two 6.92 um half units, 0.0993 eu at tt by the kit's capacitor model). At tt
the exchange with N = 64 estimated 0.0977 eu, within 0.0016 eu, with cal_fail low, while the
input stepped to -0.5 FS during the first accumulation and to +0.5 FS during the second. The
mean output over the last 128 cycles at +0.5 FS was 0.70 %FS low before the correction and
0.69 %FS high after it (schematic, `signoff sim signoff/corvel.toml startup_cal --corner tt`).
The two are nearly equal and opposite because the larger element also samples the input, so it
raises the input gain by 0.0993/7 (1.42%, or 0.71 %FS at +0.5 FS). The correction removes the
DAC's error term, as it should, and leaves that gain error, which is no loss of linearity.

With the hold capacitors, trtol 7 and the extracted DAC, the clean-clone run at tt estimated
0.0898 eu against 0.0993 built in, 0.0094 eu off, just inside the row's 0.01 eu, with the mean
output 0.74 %FS from ideal before the correction and 0.54 %FS after it. The estimate's move from
0.0016 eu has not been traced. The two 64-cycle accumulations each end on whatever state the
integrators hold, so the difference of their means carries an error of the order of the state
divided by the accumulation length, which the full search on the model is meant to show.

## CI time

.ci/run prints the elapsed time of each stage. One clean-clone run on this machine (8 cores,
empty HOME, commit bb15b82, nothing else running for most of it) took 4,868 s: 30 s to install,
build and test, 4,819 s for `signoff run signoff/corvel.toml` with its planted fault, and 19 s
for the DAC's own configuration. That is within the 120 minutes that CI allows but well over the
45 minutes that issue 7 asks for and the 30 that the specification aims at.

A clean-clone run of commit 2f321f2 (device bypass dropped, nodesets in psrr and loop_ota,
settling at steps of up to 20 ns, the quantizer's mismatch samples in make mc) on a machine that
ran the make speed window 1.5 times slower than the one above took 4,716 s: 36 s to install,
build and test and 4,680 s for `signoff run signoff/corvel.toml`, which ended SIGNOFF OPEN with
every failure on the pending list. Its processes used 534 CPU minutes in all (32,100 CPU s),
against about 34,500 on the faster machine before these changes, and the last of the nine dc
runs ended about 76 minutes in. Its DAC stage ended in SIGNOFF ERROR, because a `signoff run` of
an earlier clean-clone run that had been stopped by hand wrote into the same build folder; the
DAC configuration alone then ended SIGNOFF PASS in a fresh clone of the same circuits in 21 s.
The whole run is still far over the 45 minutes asked for, and a 2-core machine would need about
4.5 hours.

The clean-clone run of commit e72eef2, whose circuits and decks are those of commit 2f321f2,
gave every figure of that run again to the digits printed. It took 4,863 s on this machine (28 s
to install, build and test, 4,816 s for `signoff run signoff/corvel.toml`, which ended SIGNOFF
OPEN with every failure on the pending list and the planted CMFB fault caught, and 19 s for the
DAC's configuration, SIGNOFF PASS). Its 22 transient runs took 30,196 CPU s of analysis between
them (ngspice's own count in each run.log), and the short benches add a few thousand more. So
the run is still about 81 minutes against the 45 asked for, and a 2-core machine would need over
four hours.

The first run's stages:

| Runs | Count | CPU s (summed) |
|---|---|---|
| dc, 291 cycles each | 9 | 18,253 |
| sine, 225 cycles each | 3 | 4,748 |
| startup_cal, 362 cycles | 1 | 2,325 |
| settling | 6 | 1,645 |
| quantizer | 3 | 1,362 |
| psrr, loop_ota with the planted fault, noise (elapsed, not CPU) | 75 | about 6,200 |

The whole-modulator runs cost 6.1 to 6.6 CPU s a cycle at tt and ss and 8 to 9 at ff with eight
runs sharing the cores, and the start-up run, at 2,325 CPU s the longest, is no longer on the
critical path. The runs sum to about 34,500 CPU s, so a 2-core machine would need about 4.8
hours, more than CI allows. The dc runs are 53% of the total, because model_agreement needs the
dc deck at three inputs and three corners over the 256 cycles that mean_code is judged on.
The quantizer's 60 mismatch samples would cost about 8,400 CPU s on the held bench (130 to 150
CPU s a sample on a loaded machine), where the clocked bench would have needed about six CPU
hours, so they run in `make mc-quantizer` and not in CI. The clocked bench stays in CI for its
three nominal runs, because the clock rows need the clock generator with the quantizer as its
load.

## Supply rejection of the drawn DAC

The clean-clone run missed psrr_1k on the first drawn array: 54.3 dB at ff in sample 5, with
2 of 60 samples below 55 dB. The first circuit, on the schematic DAC, gave 66.9 dB worst, and
so does the 21-seed record in doc/mismatch.md, whose runs used the schematic netlists. Two
mismatch samples per netlist separated the rails (table below). The loss was from VSS, and it
hardly varied between samples, so it came from the drawn array's own coupling and not from
mismatch.

The extracted netlist that `signoff run signoff/dac.toml` writes
(build/signoff/dac/netlists/dac.spice) showed the cause. SUMP and SUMN carried 0.378 fF and
0.383 fF to VSS, but the top plates carried 40.37 fF (TOPP) and 36.91 fF (TOPN). The top
plates join the summing nodes through the phi2e switches in the integrating phase, so a ripple
on VSS put a differential charge of 3.46 fF times the ripple on the 1.4 pF integrating
capacitors.

Three parts of the drawing favoured the p side. Rows 0 and 3, both beside the dummy rows, held
the p side, so the n plate faced p rows at both edges while the p plate faced a dummy row (VSS)
at one. The dummy ring was tied to VSS by a met4 line down the left side only, beside the TOPP
riser. The tabs of the top dummy row pointed at row 0. Each was mended in turn and extracted
with `signoff extract signoff/dac.toml dac`:

| Layout | TOPP to VSS | TOPN to VSS | Difference |
|---|---|---|---|
| first array | 40.37 fF | 36.91 fF | 3.46 fF |
| sides alternating by row (p in rows 0 and 2, n in rows 1 and 3) | 39.12 fF | 38.16 fF | 0.96 fF |
| as above, with a mirrored tie of the ring at the right | 39.12 fF | 38.90 fF | 0.22 fF |
| as above, with the top dummy row's tabs pointing away from the array | 39.03 fF | 38.90 fF | 0.13 fF |

With the ring left floating, the last layout has 27.35 fF and 27.33 fF from the top plates to
the substrate, and the 0.12 fF that is left comes from the dummies. The summing nodes end at
0.378 fF and 0.388 fF. The bottom plates still differ between the sides by 1.2 to 8.0 fF to
VSS in their tracks and lanes, which was not traced further and was left so. Each is held by
its switch to a reference or an input in both phases, and at 1 MHz the ripple that such a
capacitance puts across a few kilohms of switch is below 1e-3 of it, before the division by
the element against the integrating capacitor.

Two mismatch samples at each corner, from `signoff sim signoff/corvel.toml psrr --corner C
--samples 2 -j 2`, on the schematic DAC (`--schematic`), on the first array (the layout of
commit 3b5a38f built in a copy) and on the array with alternating rows, in dB:

| Corner | DAC | VDD, 1 kHz | VSS, 1 kHz | VDD, 1 MHz | VSS, 1 MHz |
|---|---|---|---|---|---|
| tt | schematic | 109.8 to 120.1 | 70.8 to 76.9 | 76.0 to 76.2 | 55.5 to 56.6 |
| tt | first array, extracted | 92.9 to 93.8 | 57.3 to 57.8 | 77.4 to 79.6 | 49.9 to 50.9 |
| tt | alternating rows, extracted | 94.1 to 94.8 | 73.4 to 79.2 | 77.7 to 79.7 | 56.4 to 59.1 |
| ss | schematic | 113.3 to 116.1 | 70.8 to 76.8 | 69.6 to 74.8 | 48.6 to 53.0 |
| ss | first array, extracted | 92.6 to 93.4 | 58.4 to 59.1 | 72.7 to 75.9 | 45.1 to 54.1 |
| ss | alternating rows, extracted | 94.7 to 95.1 | 72.8 to 80.4 | 73.4 to 76.7 | 48.4 to 49.5 |
| ff | schematic | 113.0 to 121.5 | 70.9 to 78.0 | 79.3 | 58.0 to 59.7 |
| ff | first array, extracted | 91.7 to 92.1 | 56.0 to 56.3 | 80.0 to 84.9 | 49.7 to 51.2 |
| ff | alternating rows, extracted | 92.9 to 93.1 | 75.8 to 77.1 | 80.8 to 85.5 | 57.6 to 63.6 |

The rejection from VSS is back at the schematic's level at 1 kHz and 1 MHz, and it varies with
the sample again, because mismatch now sets it. The rejection from VDD at 1 kHz stays about
20 dB below the schematic's on both arrays. It is still more than 35 dB above the limit, and
its cause has not been traced.

The rows' own run, 20 samples at each corner on the array with alternating rows
(`signoff sim signoff/corvel.toml psrr --corner tt,ss,ff -j 2`), against the clean-clone run
on the first array:

| Row | tt | ss | ff | First array, worst |
|---|---|---|---|---|
| psrr_1k, worst | 67.1 dB | 67.0 dB (sample 16) | 67.4 dB | 54.3 dB (ff) |
| psrr_1m, worst | 52.4 dB | 43.3 dB (sample 10) | 53.6 dB | 41.9 dB (ss) |

psrr_1k is met with 12 dB of margin, and ff sample 5 gives 68.0 dB. psrr_1m moved up at every
corner. Its stretch goal of 45 dB is still missed at ss, in 4 of the 20 samples.

On the same array `signoff sim signoff/corvel.toml loop_ota noise -j 2` gave pm_dm 79.8 deg and
pm_cm 78.6 deg (both at ff, 0 C) and noise 41.0 uV (ff, 70 C), the clean-clone run's figures on
the first array at those digits. The dc, sine and startup_cal benches have not been run on it.

## Common mode of the second integrator at ss

In the clean-clone run at ss and -0.5 FS the second integrator's output common mode sat within
1 mV of VCM until cycle 158, stepped by about 12 mV over the next three cycles, and drifted on to
20.5 mV below VCM at the end of the record. The start-up figure judges both common modes against
20 mV to the end of the record, so the post script refused the run and thermometer_dc has no
figure there. The same deck at ss and -0.5 FS before the logic's output delay was set stayed
within 4 mV for 291 cycles, and the differential codes of the run are clean apart from one
bubbled sample. The step has not been traced. A switched-capacitor common-mode loop should pull
such a step back within a few cycles, so a lasting shift points at a changed reference, such as
the bias network's start-up branch or charge lost from a floating node within one long step.

The clean-clone run of commit 2f321f2, on the array with alternating rows, gave the same deck at
ss and -0.5 FS a figure: start-up in 12 cycles, both common modes within 20 mV to the end, and
no bubbled sample. The step was not seen there, and its cause is still not traced.

## DAC core layout

The DAC cell is split in two leaves. `dacdrv` holds the phase and element gating and stays a
schematic. `dac` holds the bottom-plate switches, the 32 half units and the four top-plate
switches, and takes the gating's outputs as ports (SIN, SINB, SCM, SCMB, SP, SPB, SN and SNB
of each element k, from 0 to 7). The split changes no device. The flattened integ1 netlist
was compared before and after it, device by device (instance path without the dac or dacdrv
level, model, every parameter, and each terminal's net under a one-to-one map of net names),
and all 466 devices matched with no net renamed beyond the level that was added.

`layout/dac.tcl` draws `dac` in Magic (`make layout`, about 1 s). The half units sit on a
10.5 um pitch in four rows of eight inside a ring of 28 dummies. Rows 0 and 2 hold the p side
and rows 1 and 3 the n side. Element k has its p-side halves at (row 0, column k) and
(row 2, column 7 - k), and its n-side halves at (1, k) and (3, 7 - k), so every element of a
side has the same centroid. The sides alternate so that each has one row beside the dummies
(see Supply rejection of the drawn DAC). The centroids of the two sides lie one row pitch
apart, so a gradient across the rows changes every p element against every n element alike.
That is a gain difference between the two halves of the differential path, as a mismatch of
the input capacitors would be, and leaves the elements of each side matched. Each dummy's top
plate is tied to its bottom plate through a via on its tab, and the ring is tied to VSS at
both lower corners, so LVS drops the dummies. The dummies of the top row have their tabs
above them, away from the array, so rows 0 and 3 face the same dummy edge.

| Part | Layers and placement |
|---|---|
| Half unit | 6.92 um square of capm, met3 bottom plate with a tab below it, met4 top plate |
| Top plates | one met5 strap over each row, all the same length, joined at the left (TOPP) and right (TOPN), the two risers mirrored about the straps' centre |
| Bottom plates | four met2 tracks under each column, the slot set by the row, each running the full height of the array |
| Track joins | one met1 lane below the array for each of the 16 bottom-plate nets |
| Switches | one slice under each column, p group left and n group right, one row per switch type |
| Top-plate switches | below the bank, p side at the left and n side at the right |

Every track passes under every row, and the two halves of an element use mirrored slots, so
every element sees the same wiring. The lanes and the switch bank lie outside the top-plate
straps, so their capacitance to the top plates is common to all elements.

The first array used the kit generator's half unit, which puts a met4 strip on the bottom
plate facing the next unit's top plate. Units in the outer columns face a dummy there, so
elements 0 and 7 came out 0.11% smaller than the others (0.092% from the mean of elements 0
to 6 at tt). The half units are now drawn layer by layer without that strip, and the spread
dropped to 0.004%.

Extraction (`signoff run signoff/dac.toml`, capacitance only) adds 9.4 fF from each element's
bottom plate to its top plate, on top of the two 100 fF devices, so an extracted element is
209.4 fF against 199.9 fF in the schematic at tt. The addition is the same for every element
of a side and raises the input and DAC weights together. With the alternating rows it is
9.43 fF on the p side and 9.38 fF on the n side (elements 1 to 6), a difference of 0.02% of
an element between the two halves.

### Element error row

The row element_error takes the largest difference of an element's capacitance from the mean
of elements 0 to 6, over both sides, from benches/dac_elements.sp. That bench drives each
element's bottom plate from VREFP through its own switch at 100 kHz, with the other elements
at VCM and the top plate held through the phi2e switch, and reads the imaginary part of the
current into the summing node. The limit is 0.1%. The start-up calibration measures every
element, so a fixed error from the layout is removed like a random one. The converter rows
assume random element errors of 1% (one sigma), and an added error of 0.1% widens that
spread by less than 0.5%.

| Corner | Largest element error (extracted layout) |
|---|---|
| tt | 0.0039% |
| ss | 0.0036% |
| ff | 0.0045% |

These come from `signoff run signoff/dac.toml -j 2`, which ends in SIGNOFF PASS (DRC clean in
KLayout and Magic, LVS matched, the planted swapped half unit caught by LVS). The whole run
took 32 s of wall time on two processes, of which the extraction took 6 s and the element row
at its three corners 27 s. The same run on the array with alternating rows gave the same
three figures to four digits and again ended in SIGNOFF PASS with the fault caught.

### Wire loads

The estimated loads on SUMP and SUMN in integ1_core are removed, because the extracted `dac`
now carries the wiring of the summing node's largest part, the top-plate straps and their
switches. The output loads of integ1 and the phase-line loads in corvel.spice stay, because
neither wire is in the drawn cell. The connection from the phi2e switches to the OTA gate and
Ci1 is not drawn yet, and it is short next to the straps.

The settling bench at tt (`signoff sim signoff/corvel.toml settling --corner tt`) gave
0.877 us at 0 C and 0.985 us at 70 C on the split schematic with the estimated loads, and
0.898 us and 0.998 us with the extracted array and without them. The step at the integrator
output grew from 0.457 V to 0.478 V, as the 4.7% larger extracted elements predict. With the
alternating rows the two top plates face each other along three row edges instead of two, and
their capacitance to each other grew from 2.9 fF to 4.2 fF. The same bench gave 0.897 us at
0 C and 0.995 us at 70 C with the same step, so that load does not show.

## Bubbled codes

The clean-clone run of the first circuit showed bubbled thermometer codes in steady state, at tt
and ss in the dc runs and once in the sine run at ss, each with two or more comparators wrong at
once. The first of them (tt, 0 FS, cycle 233, 0011000 between 1111000 and 1111110) was
reproduced exactly by the first deck with the comparators' inner nodes saved. Latches 0 and 1
decided correctly 2.9 ns after the fall of the bench clock, their set-reset latches held q high
with set and rst both low, and then in one step of 2.7 ns across the fall of PHI1 (34.1 to
36.8 ns) both q nodes went from 1.80 V to 0.01 V. Nothing in the circuit drives them there.
Both set-reset latches are bistable while set and rst are low, and with a step much longer than
their own time constant the step's equations are met by either state, so the solver can land on
the other one when the rest of the circuit moves hard in the same step.

A deck with looser step control showed the same kind of fault on every cycle. With the relaxed
abstol of 1e-10 A of the first decks, trtol back at its default and xmu = 0.45 (schematic, tt,
+0.5 FS, 23 cycles from the supply ramp) the codes were stuck at 3 and 4 with comparator 6 high
on every sample. There the self-timed reset latch of each comparator (open and done, two
cross-coupled NOR gates) was at fault. LATCH releases it as the latch clock rises, and it must
hold open high until the set-reset latch holds a decision. In one step of 0.6 ns (1.4 to 2.0 ns
after the clock fall) it landed in its other state, open low and done high, with decided still
low, so the latch clock fell before the StrongARM had decided and the set-reset latch kept its
old state.

| Run | Step | Node | Before | After |
|---|---|---|---|---|
| first deck, tt, 0 FS, cycle 233 | 34.1 to 36.8 ns | q of latches 0 and 1 | 1.80 V | 0.01 V |
| looser deck, tt, +0.5 FS, every cycle | 1.4 to 2.0 ns | open of latch 3 | 1.80 V | 0.04 V |

The comparators decide correctly in every trace that was read. The faults are the solver's, and
they grow as the truncation-error test loosens, which lets a step cover a latch's whole
transition. Two whole runs of each looser deck were made beyond the short windows of the section
on the cost of a cycle (schematic, extracted DAC, `signoff sim`):

| Deck | Run | Bubbled samples | Figure |
|---|---|---|---|
| trtol 7, abstol default, bypass | ss, 0 FS, dc | 22 of 256 | mean code 0.024 %FS |
| trtol 7, abstol default, bypass | ss, -0.5 FS, dc (clean-clone CI) | 8 | codes stuck at 0 from cycle 110, mean code -6.51 eu |
| trtol 7, abstol default, bypass | ff, sine (clean-clone CI) | 5 | tracking error 57.4 %FS |
| trtol 7, abstol default | ss, sine | 18 | tracking error 0.19 %FS |
| trtol 7, abstol default | ff, sine | 5 | tracking error 28.8 %FS |
| trtol 3, the first circuit's tolerances otherwise | ss, sine | 11 | tracking error 0.73 %FS |
| trtol 3, the first circuit's tolerances otherwise | ff, sine | 0 | tracking error 12.7 %FS |

At ss and ff a burst of wrong decisions overloads the loop, which then stays saturated for tens
of cycles, so these decks fail function, a row that the first circuit met. The run with trtol 3
failed function at ff with no bubbled sample at all, so bubbles are not the only way a looser
step control breaks the loop there, and the ff sine run with trtol 3 is the first case to read
before the step control is loosened again. The decks therefore
keep the first circuit's settings, with trtol at the 1 that the bridges force. With them the
first circuit's clean-clone run found one to five bubbled samples in a 256-cycle window at tt
and ss and one in the sine record at ss, and both thermometer rows stand in signoff/pending.
The fix belongs in the quantizer: state nodes that hold through a long step (a keeper or more
capacitance on the set-reset latch and on the self-timed reset pair), after which the looser
settings, and their lower cost, can be tried again.

### Hold capacitors

Why a long step can carry a latch across unseen follows from the truncation-error test. It
allows a step while the divided difference of each device charge stays within trtol times
reltol times the larger of that charge and chgtol (1e-14 C). A standard cell's node holds 1 to
4 fC, so even a full flip of the node stays under the test's floor, and with trtol 7 the floor
is seven times higher again. The set-reset latch and the self-timed pair of each comparator
now carry MIM hold capacitors (quantizer section), whose charge of about 0.1 pC the test
weighs. The ff sine run with trtol 3, which failed without a bubble (codes 3
and 4 in four samples where the input asked for about 1.4), was not traced. A flip of the latch
next to the true code leaves a thermometer code, and so does a lost logic output (section on
d_cosim), which holds an element on the wrong side while the loop answers with higher codes.

The same windows with trtol 7 and the first deck's other settings, from the supply ramp
(schematic, extracted DAC, ngspice on the signoff decks, four to seven runs sharing the
machine):

| Comparator | Run | Bubbled samples after start-up | Loop |
|---|---|---|---|
| self-timed, no hold capacitors | tt, +0.5 FS, 104 cycles | 2 (cycles 89 and 90) | overloaded from cycle 75, codes at 6 and 7 |
| self-timed, hold capacitors | tt, +0.5 FS, 104 cycles | 0 | converting |
| clocked by LATCH and PHI1, no hold capacitors | tt, +0.5 FS, 104 cycles | 1 (cycle 72) | converting |
| self-timed, hold capacitors | ss, -0.5 FS, dc, 291 cycles | 0 in the window | mean code error 0.047 %FS |
| self-timed, hold capacitors | tt, 0 FS, dc, 291 cycles | 0 in the window | mean code error 2.94 %FS, a lost logic output (section on d_cosim) |
| self-timed, hold capacitors | ff, sine, 225 cycles | 0 | tracking error 0.087 %FS |
| self-timed, hold capacitors | ss, sine, 225 cycles | 0 | tracking error 0.144 %FS |

Bubbled samples still occur during start-up, before the integrators' common modes settle
(cycles 2 to 6 at tt, and one at cycle 19 at ss and -0.5 FS), where no row reads the codes.
The runs at ss and -0.5 FS and the ff sine run are those that failed with the third attempt's
decks.

Four more runs of 205 cycles with the logic's output delay of 10 ns (section on d_cosim), at
tt (0 and +0.5 FS), ss (-0.5 FS) and ff (+0.5 FS), traced every comparator output and element
drive. No element drive differed from its code, and the running sum of the output stayed within
5 eu of the input's in each. One sample was bubbled after start-up: at ss and -0.5 FS, cycle
154, comparator 0 had decided high, as in the cycle before, and its output fell within one
step of 40 ns (49 to 89 ns after the clock fall, as phi2 rose), long after the decisions. The
hold capacitors therefore lower the rate of such flips to about one in 800 cycles but do not
end them, and both thermometer rows stay in signoff/pending.

The clean-clone run of commit 8b1ad62 (extracted DAC with alternating rows) showed what one such
event costs the start-up sequence. With the input shorted for an accumulation, the logic's code
at tt ran 3 and 4 for a hundred cycles and then read 6, 0, 3 at cycles 122 to 124. A second-order
loop at rest cannot move from 6 to 0 in one cycle, so the 0 is taken to be a wrong decision of
several comparators at once, which was not traced in this run. The logic reads a code of 0 as
position 1 off and ends the calibration with cal_fail, so cal_done never rose and function_tt,
cal_estimate and cal_fail have no figure. The same deck with device bypass had finished its
calibration. The same run gave one bubbled sample in the sine record at ss, so thermometer_sine
stands in signoff/pending again. A logic that ends a calibration on one code of 0 is also
fragile on silicon, where a single comparator upset would do the same, and a count of such codes
over the accumulation would serve better.

## Charge-held comparator outputs, tried

Why the hold capacitors cannot end the flips follows from the truncation-error test itself. For
a capacitor the test takes as its tolerance reltol times the larger of the capacitor's current
and its charge divided by the step, and weighs it against the third divided difference of the
charge. When a node flips within one step h after a quiet history, the flip's own current of 2
dQ/h sets the tolerance, and the step that the test then allows is h times 12 sqrt(trtol
reltol), whatever dQ is. With trtol 7 and reltol 3e-3 that is 1.74 h, so the step is accepted,
and with trtol 1 it is 0.66 h, so it is rejected. A larger capacitor therefore changes which
solution Newton's method finds first, not whether the test sees a wrong one. A latch of two
cross-coupled gates has two solutions for a long step, because a capacitor's companion
conductance 2C/h (under 3 uS for 55 fF and 40 ns) is far below the gain of the gates.

A comparator whose state has one solution at every step was therefore tried, and not kept. q was
pulled up by a PMOS while set was high and down by an NMOS while rst was high, and floated on
its 55 fF while the StrongARM was reset. open was precharged high by a PMOS while LATCH was low
and pulled low through two NMOS in series once LATCH was high and q held the decided side. The
first version used pfet_01v8 of L 0.15 um as the pull-ups, which at ff and 70 C leaks 3.7 nA
with 0.95 V across it, so q and open drifted to 0.3 to 1.0 V within microseconds and the
quantizer bench at ff drew 315 uW against 13.4 uW. With pfet_01v8_hvt pull-ups (5.5 pA there)
the quantizer bench at ff gave the same trip points and clock gaps as before at 13.3 uW, and
psrr (two samples) and loop_ota at tt gave the same figures to the digits printed (schematic
with the extracted DAC, `signoff sim signoff/corvel.toml quantizer --corner ff`, `psrr --corner
tt --samples 2` and `loop_ota --corner tt`).

Whole runs on the first quantizer and bias (schematic, extracted DAC, `signoff sim`):

| Run | Result |
|---|---|
| startup_cal, tt | cal_fail low, estimate 0.0023 eu from the element error, corrected mean 0.72 %FS |
| sine, ss | tracking error 0.333 %FS, no bubbled sample, no drive error |
| dc, tt, 0 FS | mean code error 0.009 %FS, no bubbled sample, no drive error |
| dc, ff, 0 FS | element 4 held on P from cycle 52, 236 drive errors, mean code error 30.6 %FS |
| dc, ff, +0.5 FS | element 4 held on N from cycle 204, 84 drive errors, mean code error 6.2 %FS |

No sample was bubbled in any of them. The ff run at 0 FS was made again with the logic's digital
nodes printed by eprint (same deck, same trajectory). At 404.2999 us comparator 4 fell, and
comparator 3 fell 0.15 ns later. Both changes reached the digital nodes at the inputs of the
d_cosim instance, but 10 ns later its outputs lowered P and raised N of element 3 only, and P of
element 4 stayed high to the end of the run, where the code never again asked for element 4 on
P. The logic drives element e to P when its level is above e, so no level gives element 3 on N
and element 4 on P, and an output change of the Verilog model was lost on its way back to the
digital nodes.

This is the loss of the section on d_cosim, where an output reported more than the model's delay
before the end of a step is sent through a cut step and lost if ngspice rejects it, and the 10
ns delay does not always cover the tick by which Icarus may report an output early. The
charge-held outputs switch within about 0.1 ns of each other, where the set-reset latches spread
their outputs over a nanosecond or more, which changes where the outputs fall against the steps.
The start-up run's code of 0 in the clean-clone run of commit 8b1ad62 was read from the logic's
own code outputs, so it may be such a loss too and not a latch flip, which was not traced.

The decks therefore keep the set-reset latches.

Two other changes of the same work were held back for the same reason. One fitted the ladder to
the summing gain at tt and made the StrongARM input pairs four times larger (nominal trip error
0.155 eu at ss and ff against 0.217 eu, and the mismatch rows run in CI on a held bench of four
decisions a threshold at about 86 CPU s a sample, 6 of 60 samples still past 0.3 eu). The other
made VBN1 and VBN2 from replicas of one side of each OTA, with CMFB devices of the folding
sinks' own geometry, which held both integrators' output common modes within 12 mV of VCM at all
eleven corners, start-up at fs_1v9_70c included (20 to 26 cycles). A clean-clone run of both
together (commit ef28e8f, stopped after its first seven whole runs) lost element outputs in two
of them: 81 drive errors in the dc run at tt and +0.5 FS, which moved the mean code 5.7 %FS, and
10 in the sine run at tt (tracking error 12.9 %FS), so mean_code and function failed. With the
logic's output delay raised to 30 ns the next clean-clone run (commit d58874e) lost more: the
sine run at tt held elements 0 and 1 on N from cycle 11, its loop overloaded, and the tracking
error was 66.5 %FS. So a longer delay alone does not end the loss. By the code model's source,
an output that comes within the delay of the end of the replayed step is sent directly from the
call that replays the accepted step, a path that the source itself calls unlikely, and a longer
delay sends most outputs that way, which may be why 30 ns lost more. That was not traced, and
the mechanism is not yet understood. Both changes wait on a co-simulation that no timing of the
comparators can upset, for example with every output of the logic checked against its code each
cycle in the bench and the loss traced in the code model's queue with its debug output.

## CMFB

The CMFB schematic is now drawn with wires, each output on the left through its sense capacitor
to the control node CMC on the right, with the refresh branch below it and the VCM and VBN
references between the two sides. The switches use the kit's three-pin symbols, which carry the
body net as an attribute (VSS or VDD) and netlist to the same device lines as the four-pin
symbols. The redrawn cell was checked against the previous netlist by comparing the port order
and the sorted device lines with their continuation lines joined. The two are equal word for
word, including the internal net names RPT, RPB, RNT and RNB.

The plan's fault, a CMFB that drives the wrong half of the folded cascode, cannot turn the loop
positive in this OTA. Raising any gate that sets a current in it (the folding sinks, the
PMOS sources, the tail or the CMFB's own devices) lowers the output common mode, and the
switched-capacitor CMFB passes the output common mode on to CMC with no inversion. Tying the
CMFB to a larger device only lowers its loop gain. Three slips were tried in netlists at tt and
0 C. Refreshing into VBN in phi2 raised the worst common-mode margin from 79.3 to 86.5 degrees.
Sense capacitors on VBN left both phi1 loops with a gain below 0.003 at every frequency, and
swapping the CMC and VBN ports left all four common-mode loops below 0.005. The planted fault
(tests/faults/cmfb_polarity.patch) is the port swap, made as a change of pin order in the
schematic, because the integrators connect the cell by position. At tt its four
common-mode loops have a gain of -47 to -60 dB (schematic, `signoff sim signoff/corvel.toml
loop_ota --corner tt` on a patched copy).

scripts/loop_gain.py used to stop with an error on a loop whose gain stays below one, and
signoff counts such a run as one that could not be measured, which is no catch. A loop without
gain does not regulate and has no phase margin, so the script now prints its DC loop gain and
leaves out the row figure of that mode (pm_cm_deg or pm_dm_deg), and the row fails as not
measured. A loop that starts below one and rises through it is still an error.

## Sampled kT/C of the whole top plate

The noise bench counted kT/C on the seven active elements only. The parked element's half
units share the top plate and its switches, so the charge noise left when the sampling switch
opens is kT Ctop a side and a phase, where Ctop also holds the parked element and the drains of
both top-plate switches, while the signal charge is that of Cs. The bench now measures Ctop on
a copy of one top plate (sixteen half units and two off switches of W = 2 um with their sources
at VCMI), and the post script takes 4kT Ctop / (Cs^2 OSR). At ff and 70 C Ctop is 1.388 pF
against Cs of 1.212 pF (8/7 of Cs and 0.2% of junctions), the kT/C term rises from 22.1 to
23.7 uV, and the noise row from 40.1 to 41.0 uV against 50 uV (schematic,
`signoff sim signoff/corvel.toml noise --corner ff`).

## Trip points by bisection

The quantizer bench finds each trip point by bisection, so that a mismatch sample costs about an
eighth of the 41-step sweep. Y starts at the ideal threshold and moves against each decision of
the latch under test by 0.5, 0.25, 0.125 and 0.0625 eu. Five decisions a threshold bracket the
trip point within 0.0625 eu, and the figure, the middle of the bracket, lies within 0.031 eu of
it. The search reaches 0.94 eu either side of the threshold. A trip point beyond that reach is
placed between the decisions of the neighbouring thresholds, and its wide bracket shows in
`trip_bracket_eu`. A run takes 2 warm-up cycles, 35 decisions and three quarters of a cycle,
36.75 cycles against the sweep's 290.

Each search keeps its state on a 1 F bench capacitor, which a behavioral current source charges
within a window of phi2. The counters that select the threshold and the step are node voltages,
and the first version read them with floor() directly. A count of 9 solved as 8.9999 then gave
the previous threshold one more decision, so every count is now read with half a count of margin.

The trip points of the two benches (schematic, nominal, `signoff sim signoff/corvel.toml
quantizer` and `quantizer_sweep`), as distances from the ideal thresholds in eu:

| Trip point | tt, 7 tests | tt | ss | ff | ff, sweep |
|---|---|---|---|---|---|
| 0 | -0.035 | -0.031 | +0.093 | -0.218 | -0.188 |
| 1 | -0.035 | -0.030 | +0.092 | -0.155 | -0.138 |
| 2 | -0.020 | -0.030 | +0.031 | -0.092 | -0.063 |
| 3 | -0.004 | +0.030 | +0.030 | -0.030 | +0.013 |
| 4 | +0.020 | +0.031 | -0.031 | +0.092 | +0.063 |
| 5 | +0.035 | +0.030 | -0.031 | +0.155 | +0.138 |
| 6 | +0.035 | +0.030 | -0.094 | +0.217 | +0.188 |
| summing gain | 0.796 | 0.796 | 0.814 | 0.776 | 0.775 |

The column of 7 tests comes from a first version with seven decisions a threshold, which
brackets each trip point within 0.016 eu, and every 5-test bracket holds its trip point. The
sweep at tt ran past its 60-minute limit under signoff on the loaded machine, so the sweep was
run at ff only, as plain ngspice with signoff's start-up file (3,523 CPU s, against 421 CPU s for the bisection at ff). Its steps are
0.025 eu apart, so its figures lie within 0.0125 eu of the trip points. Every bracket of the two
benches overlaps, but at ff each bisection bracket lies at the outer edge of the sweep's, so the
largest error reads 0.218 eu against 0.188 eu. Earlier sweeps gave largest errors of 0.04 eu at
tt and 0.09 eu at ss, against 0.031 and 0.094 eu here.

A cycle of this bench costs 5 to 10 CPU s, depending on the load of the machine. Over eight
cycles at tt (plain ngspice runs of the deck), ngspice took 13,330 Newton iterations at 2,781
timepoints, 24% of them rejected, nearly all at the clock and latch edges, where the seven
comparators and their self-timed reset logic switch. A nominal run took 357 CPU s at tt,
522 CPU s at ss and 421 CPU s at ff on a loaded machine, so the bench misses the aim of one
CPU minute a sample by a factor of five or more. Over the same eight cycles a maximum step of
per/10 in place of per/40 saved 3% of the iterations, the clock generator replaced by its own
output cells 3.5%, `bypass` nothing, and with KLU the run had reached only 0.76 us after two minutes. Only
reltol = 3e-3 saved much (41% of the iterations). It was not taken, because a trip point must be
resolved to about 0.7 mV at the summing node (0.03 eu at 22.9 mV/eu), which is below the
voltage tolerance that it gives.

## Operating points of the held-phase benches

psrr and loop_ota hold a phase and reach their operating point again for each `ac` command,
three times in psrr and eight times in loop_ota. Without a first guess, Newton's method failed
within its 100 iterations every time, and ngspice went on to dynamic gmin stepping. An
operating point of psrr then took 700 to 900 iterations at tt, ss and ff, and one of loop_ota
took 307 at tt and 0 C, while one of its two copies alone took 370 to 800 at ff or at 70 C, so
the operating points were most of the cost of both benches. The point that gmin stepping found
also left every held set-reset latch of the quantizer metastable, with q and qb both near
0.8 V, a state that no latch holds for long.

Both decks now give ngspice a first guess with `.nodeset`, beside the instances that it
concerns. It holds only nodes whose value is known by design: the phase lines at the rails,
the references at their sources, the bias outputs (within about 0.1 V at every corner, with the
PMOS biases counted from VDD) and the preamplifier outputs of the comparators, 0.28 to 0.36 V
below VDD at balance. Bisection over groups of nodes in the psrr deck showed that the phase
lines, the references and the bias outputs are each needed at tt, and the preamplifier outputs
at ff as well. A nodeset acts only until Newton converges with it, and the summing and CMFB
nodes keep their 1e12 H paths, so no nodeset, gmin or shunt sets them. Every operating point of the runs below
converged without stepping, and the held latches now settle in a decided state.

ngspice applies each nodeset by a search over every node of the circuit at each iteration while
nodesets hold. loop_ota holds two copies of the circuit (12,064 equations) and 76 nodesets, so
an iteration costs about 0.3 s against 0.04 s without them, and an operating point takes 14 to
16 CPU s at every corner. That is slower than gmin stepping at tt and 0 C, where stepping took
13 s, and much faster everywhere else. Dropping groups of nodesets lost direct convergence at
one corner or another, so the whole set stays.

Every figure that the two benches print is the same before and after to the digits printed:
the six figures of each psrr run, and the phase margin, unity-gain frequency and DC loop gain
of each of the eight loops of loop_ota at each corner and temperature (104 figures). The CPU
times are those of each ngspice process (user and system, by /usr/bin/time), with other
simulations sharing the machine, so they compare to about 20%. The runs before are of commit
3b5a38f, and those after of the decks as committed.

| Bench | Run | CPU s before | CPU s after | Figures before and after |
|---|---|---|---|---|
| psrr | tt, sample 1 | 29.4 | 14.5 | psrr_1k_db 57.831, psrr_1m_db 50.893 |
| psrr | tt, sample 2 | 33.6 | 15.1 | psrr_1k_db 57.277, psrr_1m_db 49.921 |
| psrr | ff, sample 1 | 42.5 | 12.9 | psrr_1k_db 56.303, psrr_1m_db 51.166 |
| psrr | ff, sample 2 | 48.2 | 18.9 | psrr_1k_db 55.963, psrr_1m_db 49.663 |
| loop_ota | tt, 0 C | 148.9 | 214.7 | pm_dm_deg 82.21, pm_cm_deg 79.306 |
| loop_ota | tt, 70 C | 374.0 | 164.3 | pm_dm_deg 81.678, pm_cm_deg 79.615 |
| loop_ota | ff, 0 C | 445.1 | 188.3 | pm_dm_deg 79.824, pm_cm_deg 78.56 |
| loop_ota | ff, 70 C | 306.9 | 176.1 | pm_dm_deg 80.101, pm_cm_deg 78.98 |
| noise | tt, 70 C | 1.3 | not changed | vn_in_uvrms 37.586 |
| noise | ff, 70 C | 1.1 | not changed | vn_in_uvrms 40.961 |

The psrr runs also print the rejection from each rail at 1 kHz and 1 MHz, which are equal
before and after as well (at ff, sample 2, 91.662 and 80.044 dB from VDD, 55.963 and 49.663 dB
from VSS). The commands were `signoff sim signoff/corvel.toml psrr --corner tt,ff --samples 2`,
`signoff sim signoff/corvel.toml loop_ota --corner tt,ff` and `signoff sim
signoff/corvel.toml noise --corner tt,ff`, with `-j 1` before and `-j 1` (psrr) or `-j 2`
(loop_ota) after (schematic with the extracted DAC). The noise bench is a single OTA with its
CMFB and costs about a second, so it was left as it is.

The planted fault of the CMFB (tests/faults/cmfb_polarity.patch) runs loop_ota at every corner
once more. On a patched copy at tt its operating points also converge without stepping, every
figure is the same as before (34 figures, among them the DC gains of the four common-mode loops,
-60.1 to -47.8 dB at 0 C), and pm_cm still gives no figure, so the row fails as it must. Its
runs took 223.5 CPU s at 0 C and 169.4 at 70 C, against 256.9 and 391.9 before (`signoff sim
signoff/corvel.toml loop_ota --corner tt` in the patched copy, one run at a time beside one
other of this work). The patched copy was not run at ss or ff.

## Trip points with phi1 held

The quantizer's mismatch rows run benches/quantizer_mismatch.sp, which finds the same seven trip
points as the clocked bench at about a quarter of its cost. At about 134 CPU s a sample, the 60
samples of the rows would still add some 8,400 CPU s to a CI run that is already over its 45
minutes, so the rows stay in mc/corvel_mc.toml and run in `make mc-quantizer`. The summing node is reset once in phi2
and sampled as phi2e, phi2 and phi1 change in the clock generator's order, from ideal sources
with 0.5 ns edges. Phi1 then stays high, so the top plates float and the summing node follows Y,
as it does in phi1 when the bottom plates take the inputs. Each threshold gets a group of six
500 ns slots, one to settle on the threshold and five that each end in a decision, with the
latch clock high for 35 ns. Between decisions Y moves by 0.5, 0.25, 0.125 and 0.0625 eu as in
the clocked bench, so each trip point is bracketed within 0.0625 eu and the figure lies within
0.031 eu of it. The post script is the clocked bench's, told that there is no warm-up
(`--warmup 0`). The clock generator is not in the bench, and the clock rows stay on the clocked
bench.

### Where the clocked bench spends its time

The profile comes from plain ngspice runs of the deck that signoff writes at tt (schematic), with
the run stopped at the edges of each region and ngspice's counts read there, on a machine that
other simulations shared. In a version of the clocked bench with a 1 us clock, a cycle took about
970 Newton iterations at 186 accepted timepoints:

| Region of a cycle, from the bench clock's edge | Iterations |
|---|---|
| clock rise, 0 to 5 ns (phi2e falls) | 94 |
| 20 to 70 ns (phi2 falls, phi1 rises) | 149 |
| 70 to 200 ns (summing node and preamplifiers settle) | 70 |
| clock fall, 0 to 5 ns (phi1e falls, the latches decide) | 241 to 284 |
| 20 to 100 ns (phi1 falls, phi2 rises) | 190 to 230 |
| the rest, 5 to 20 ns after each edge and the flat parts | about 170 |

So about half of a cycle goes to the phase edges and a quarter to the decision. The clock period
hardly matters: the whole 1 us run took 318 CPU s against 459 CPU s for the 7.8125 us bench at
tt. The bisection's behavioral sources and their floor() counters cost nothing measurable
(switching the search off left 7,036 iterations for 6,634 over six cycles). Gear took 12,453
iterations and 88.8 CPU s over the same six cycles against 6,634 and 46.8 CPU s for the
trapezoidal rule, so the held bench uses the trapezoidal rule. With the clock generator running
two cycles on its own beside the held bench, the run needed 10% more iterations, and its phase
gaps read up to 2.2 ns away from the clocked bench's (35.7 against 33.8 ns at tt), because the
quantizer's phase inputs were not its load.

Before the breakpoints of the next section were added, a decision slot of the held bench cost 470
to 580 iterations: 190 to 300 in the 4 ns of the
decision, about 110 at the fall of the latch clock, where the self-timed pairs reset, and about
100 while Y moves and the preamplifiers settle. Clocking only the comparator under search (a
copy of the quantizer level with seven latch clocks, tried and dropped) gave 18,110 iterations
against 17,760, so the six other comparators cost little. `bypass` cut the load time by about a
quarter without changing a trip point, but it moved the summing gain by 0.1% and it let latches
flip in the whole-modulator decks (section on bubbled codes), so it is not used.

### A flipped self-timed pair at ff

The first held bench read trip points 5 and 6 at ff as 0.093 and 0.531 eu against 0.155 and
0.217 eu from the clocked bench. At Y = 6.5 eu the preamplifier of comparator 6 gave -26 mV,
and in one step of 1.7 ns after the end of the latch clock's rise the self-timed pair landed in
its other state (open 0.09 V, done 1.54 V) with decided still low, so the StrongARM's clock fell
before it decided and the set-reset latch kept its low output. This is the solver fault of the
section on bubbled codes. The held bench reaches each edge after a long quiet step, and the
clocked bench does not, because the clock generator's edges come just before. The latch clock's
source now has corners 0.5, 1, 2, 4 and 8 ns after each of its edges, which are breakpoints that
keep the steps short while the latches decide and reset. Driving the latch clock through a kit
clkinv_2 without those corners still gave two wrong trip points at ff and a bubble. The corners
add about 2,400 accepted timepoints a run.

### Check against the clocked bench

Both benches without mismatch (schematic), as distances from the ideal thresholds in eu. The
clocked bench ran by `signoff sim signoff/corvel.toml quantizer` and the held one by
`signoff sim signoff/corvel.toml quantizer_mismatch --samples 0`, at each corner:

| Trip point | tt, clocked | tt, held | ss, clocked | ss, held | ff, clocked | ff, held |
|---|---|---|---|---|---|---|
| 0 | -0.030 | -0.031 | +0.093 | +0.094 | -0.217 | -0.219 |
| 1 | -0.030 | -0.031 | +0.092 | +0.031 | -0.155 | -0.156 |
| 2 | -0.030 | -0.031 | +0.031 | +0.031 | -0.092 | -0.094 |
| 3 | +0.030 | -0.031 | +0.031 | -0.031 | +0.030 | -0.031 |
| 4 | +0.030 | +0.031 | -0.031 | -0.031 | +0.092 | +0.094 |
| 5 | +0.030 | +0.031 | -0.093 | -0.031 | +0.155 | +0.156 |
| 6 | +0.030 | +0.031 | -0.093 | -0.094 | +0.217 | +0.219 |
| largest | 0.030 | 0.031 | 0.093 | 0.094 | 0.217 | 0.219 |
| summing gain | 0.7960 | 0.7960 | 0.8138 | 0.8139 | 0.7756 | 0.7756 |
| CPU s | 459 | 115 | 609 | 140 | 550 | 146 |

Every pair of figures lies within one bracket (0.0625 eu) of each other. Trip point 3 sits
exactly on its ideal threshold, so either side of it is read. At ss trip points 1
and 5 read 0.062 eu apart, which a slot of 1 us in place of 500 ns did not change, so they are
not a matter of the preamplifiers' settling. The held bench decides 0.5 to 20 us after the
summing node was sampled, where the clocked bench decides 3.9 us after, and the summing node's
common mode stayed within 1.5 mV of VCM over a held run at ff. The CPU times come from runs
with one or two other simulations of the same work and six to eight others sharing the machine.

### Mismatch samples

signoff draws the kit's mismatch parameters in the order in which the deck instantiates its
devices. The clocked bench places the clock generator and its phase loads before the quantizer
and the held bench does not, so sample n of the two benches holds different offsets. With the
idle clock generator and its loads placed first in a copy of the held deck (a check run outside
the project's configurations), its samples 1 and 2 line up with those of the clocked bench
(`signoff sim` with a sampled row on each bench, tt, schematic):

| Trip point | sample 1, clocked | sample 1, held | sample 2, clocked | sample 2, held |
|---|---|---|---|---|
| 0 | -0.092 | -0.094 | +0.155 | +0.156 |
| 1 | -0.031 | -0.031 | +0.092 | +0.094 |
| 2 | +0.092 | +0.094 | +0.031 | +0.031 |
| 3 | -0.092 | -0.031 | +0.155 | +0.156 |
| 4 | -0.030 | -0.031 | +0.092 | +0.094 |
| 5 | +0.030 | +0.031 | +0.093 | +0.094 |
| 6 | -0.217 | -0.156 | -0.218 | -0.219 |
| CPU s | 528 | 178 | 560 | 181 |

Sample 2 agrees at every trip point, and sample 1 at five. Trip points 3 and 6 of sample 1 read
one bracket (0.0625 eu) nearer their thresholds in the held bench, as trip points 1 and 5 did
at ss without mismatch. Over the 32 pairs of this table and the one above, the two benches
differ in 4, always by one bracket and always with the held bench nearer the threshold. Trip
point 3 without mismatch is not counted, because it sits exactly on its threshold at every
corner, so that each bench reads one side of it. The held bench may therefore read
a trip point up to 0.0625 eu nearer its threshold than the clocked bench, which the rows'
margins must allow for. Why the held bench decides that way has not been traced. The idle clock
generator cost about a third more CPU time in these runs, so the committed deck leaves it out,
and its samples are draws of their own.

### Cost of a sample

The twenty samples took 114 to 209 CPU s each, 138 CPU s on average, on a machine shared with
six to nine other simulations. One other run of the same work ran beside samples 1 to 14, and
samples 16 and 17, the slowest, overlapped a few minutes of eight. Sample 1 run again alone by
ngspice from the same deck, with two to four other simulations on the machine, took 134 CPU s
and gave the same figures. The bench runs 21,300 Newton iterations at 5,575 accepted timepoints
(tt, without mismatch), about 600 a decision, and three quarters of its analysis time is the
matrix load, the evaluation of some 500 MOSFETs at each iteration. One CPU minute a sample is
therefore missed by a factor of about two. What would bring it down is fewer decisions (four a
threshold save a fifth, at a bracket of 0.125 eu), `bypass` once it has been shown not to flip
latches, and a latch clock that needs no breakpoints to keep the solver's steps short.

### Offsets over mismatch

Twenty samples at tt (`signoff sim signoff/corvel.toml quantizer_mismatch --corner tt --samples
20 -j 1`, schematic) miss both rows. Samples 13 and 17 put a trip point 0.344 eu from its
threshold, past the 0.3 eu of quantizer_trip_mismatch, and six of the seven sigmas exceed
0.1 eu. The summing gain stayed between 0.7945 and 0.7970 and no decision was bubbled. The
samples at ss and ff have not been run.

| Trip point | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| sigma (eu) | 0.120 | 0.120 | 0.129 | 0.162 | 0.093 | 0.136 | 0.129 |
| mean (eu) | -0.041 | -0.009 | +0.019 | +0.038 | +0.009 | +0.031 | +0.041 |

The kit's mismatch coefficients (the threshold of nfet_01v8 varies by 3.356 mV um over the root
of the gate area, times the kit's small-device factors, and res_high_po by 2.06% um) give about
2.6 mV rms at the summing node, or 0.11 eu at 22.9 mV/eu, against 0.13 eu pooled over the seven
trip points of the record:

| Source | Devices | Offset at the summing node (rms) |
|---|---|---|
| preamplifier input pairs | four of W 6, L 2 | 2.0 mV |
| StrongARM input pair, over the preamplifier gain of 3.8 | two of W 2, L 0.5 | 1.6 mV |
| ladder, outer thresholds | res_high_po 0.35/5 | 0.6 mV |
| preamplifier loads | res_high_po 0.35/1000 | 0.1 mV |

This is a calculation and leaves out the StrongARM's other devices. It puts most of the offset
in the preamplifier's input pairs, so a sigma well under 0.1 eu needs those pairs about four
times larger in area and more preamplifier gain, to bring the StrongARM's share below a
quarter. Four times the gate area roughly quadruples the preamplifiers' load on the floating
summing node, which lowers the summing gain from 0.80 and widens the gain error over corners,
already 0.22 eu at ff because the gate capacitance does not track the MIM capacitors, so the
summing capacitors would have to grow with it. That change, with its 20 samples at each corner,
has not been made, and the rows stand in signoff/pending.

## Cost of the settling bench

The settling bench spent its time on its 2 ns maximum step. Its record held 11,989 timepoints
over three cycles, nearly all at that step, and each cost about 30 ms, because the bench holds
both integrators, the DAC gating, the quantizer and the clock generator. A 5 ns maximum step
left 4,934 to 5,011 timepoints. The figures before and after
(schematic, `signoff sim signoff/corvel.toml settling`, and the same deck with only the step
changed, on a machine loaded by other runs):

| Corner | t_settle_us at 2 ns | CPU s | t_settle_us at 5 ns | CPU s |
|---|---|---|---|---|
| tt, 0 C | 0.8769 | 406 | 0.8625 | 313 |
| tt, 70 C | 0.9742 | 406 | 0.9575 | 306 |
| ss, 70 C | 1.0755 | 626 | 1.0592 | 325 |

The 5 ns figures read 1.5 to 1.7% lower. That is within the scatter of the figure over the step
itself: in runs of the ss, 70 C deck without signoff's start-up file, steps of 1, 2 and 3 ns
gave 1.0716, 1.0900 and 1.0818 us, so the 1 ns figure lies closer to the 5 ns one than to the
2 ns one. Without that file too, a step of 10 ns at tt and 70 C read 0.3% below one of 5 ns.

Starting the record at the operating point and measuring the first two cycles (codes 2 and 6)
would save a third of the run. It was tried at ss and 70 C with the 2 ns step and moved the
figures to 1.0956 us (up) and 1.0650 us (down), against 1.0858 and 1.0900 us from the third
cycle in the same setting, because the slow part of the tail depends on the previous cycle, so
the bench keeps its three cycles.

The maximum step is now 20 ns. At tt and 0 C the record holds 1,492 timepoints against 4,995
at 5 ns (4,635 of them at the step) and 2,649 at 10 ns, and each point takes a few more Newton
iterations, so the CPU time falls to less than half. Every figure moved by less than 0.007 us,
where a tenth of the row's margin is at least 0.04 us (schematic with the extracted DAC,
`signoff sim signoff/corvel.toml settling --corner tt,ff`, two ngspice runs at a time with other
simulations sharing the machine, before on commit 3b5a38f). The figures are t_settle_up_us and
t_settle_down_us, and the row takes the larger:

| Run | 5 ns | CPU s | 10 ns | CPU s | 20 ns | CPU s |
|---|---|---|---|---|---|---|
| tt, 0 C | 0.89451, 0.89608 | 287.4 | 0.89164, 0.8925 | 192.3 | 0.89374, 0.89418 | 133.8 |
| tt, 70 C | 0.99212, 0.99526 | 303.6 | 0.99102, 0.9943 | 193.1 | 0.99, 0.99645 | 122.7 |
| ff, 0 C | 0.79845, 0.80075 | 354.7 | 0.79621, 0.80203 | 214.0 | 0.79613, 0.80058 | 132.5 |
| ff, 70 C | 0.89465, 0.89853 | 329.9 | 0.89464, 0.89783 | 196.9 | 0.90153, 0.90346 | 123.4 |
| ss, 70 C | 1.0926, 1.0942 | 280.0 | not run | | 1.0909, 1.0928 | 126.1 |

The two runs at ss and 70 C, the worst corner of the row, ran side by side on the same circuit
(`--corner ss --at temp=70`). The steps at the integrator output (step_up_v and step_down_v, 0.475 to 0.482 V)
moved by at most 0.1 mV. The largest move, 0.0069 us up at ff and 70 C, is 0.8% of the figure
and within the scatter over the step that the runs at 1 to 5 ns showed. A longer step has not
been tried, and the operating point at t = 0 is still reached by gmin stepping.

## Crossed corners

At fs, 1.7 V and 0 C the whole modulator gave one bubbled thermometer code (1111010, comparator
5 high above a low comparator 4) in the 32-cycle window of the dc deck at +0.5 FS (schematic,
`signoff sim signoff/crossed/corvel.toml dc --corner fs_1v7_0c`). The logic counts ones, so
the mean code stayed exact. The cause is not found, and the row stands in signoff/pending with
the other crossed-corner runs still to be made (doc/crossed_corners.md). The decks of commit
f4b60f9 gave one bubble there again.

At fs, 1.9 V and 70 C the first integrator's output common mode settles 23 to 24 mV below VCM
and stays there (`signoff sim signoff/crossed/corvel.toml dc --corner fs_1v9_70c`, schematic), so
start-up, judged against 20 mV, is never reached and the post script refuses the run. At the
locked ff corner the same deck sits 10 to 15 mV below VCM, and at ss_rc_low, ff_rc_high and
sf_1v9_70c start-up takes 12 or 13 cycles. In steady state the switched-capacitor CMFB holds
the output common mode's distance from VCM equal to the distance of its control node CMC from
VBN, because each refresh capacitor carries VCM - VBN into the sense branch. An offset of 23 mV
therefore means that the OTA needs CMC 23 mV below the VBN1 that the bias network gives at this
corner (CMC was not saved in the run, so this is the circuit's rule and not a reading). The fix
is a VBN1 that tracks the control voltage, from a replica of the OTA's current balance, or a
common-mode loop with gain. It has not been made or simulated.

## Mismatch records

`make mc` runs the records that are too long for CI and writes doc/mismatch.md, misses included,
by scripts/mismatch_record.py. Sample n of a record is mismatch seed n, so the first 20 samples
of the psrr record are the ones that CI runs. The quantizer's record left `make mc` when its rows
moved to CI on the held bench (section on trip points with phi1 held), and the quantizer part of
doc/mismatch.md is the record of the two samples described below. The dc record takes its rows with
samples from mc/corvel_mc.toml, which CI does not read, because `--samples` acts only on rows
that have samples. signoff takes no fewer than two samples.

The counts are set by cost. A psrr run takes about 45 CPU s and a dc run of 291 cycles about
40 CPU min on a loaded machine. The defaults (30 psrr seeds at each corner, 10 dc seeds at tt)
therefore cost about 70 and 440 CPU min, far more than the hour at two runs at once that was
aimed at, and the dc record sets the length of the whole.

The dc path was tried at tt with two seeds over a 16-cycle window (`make mc-dc MC_DC_SAMPLES=2
MC_DC_AT="--at settle=4 --at window=16"`). The samples gave mean code errors of 0 and 1.34 %FS
over that short window, start-up in 12 and 15 cycles, and one bubbled decision each, where the
nominal run of the same window gave none. With the bubble of the sine run at ss, this points at
a comparator that decides against its neighbours under mismatch. The cause is not found yet.

The committed doc/mismatch.md holds a psrr record of 21 seeds at each corner, whose worst
samples are the same as in CI's 20 (66.9 dB at 1 kHz, ff sample 18, and 42.4 dB at 1 MHz, ss
sample 9), and a quantizer record of two seeds at tt only. A row with samples and no corners list
takes its samples at tt alone, which that run showed, so quantizer_trip and trip0_sigma to
trip6_sigma now list all three corners, and the quantizer record was not run again at ss and
ff. In the two samples the trip points moved from their nominal places by 0.137 eu rms and by up
to 0.25 eu (trip point 4 of sample 1, 0.28 eu from its ideal threshold), so offsets near 0.3 eu
are to be expected at ff, where the gain error alone gives 0.22 eu. The dc record has not been
run.
