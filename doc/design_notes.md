# Design notes

These notes hold the failures met while building Corvel, each with its cause, its fix or that it is
open, and the run that showed it. Figures come from the schematic netlists unless a run names the
extracted DAC. Attempts that were dropped have one line each.

## DAC core layout

`dac` (bottom-plate switches, 32 half units, top-plate switches) is drawn by `layout/dac.tcl` in
four rows of eight inside a ring of 28 dummies, p side in rows 0 and 2 and n side in rows 1 and 3,
with element k at columns k and 7 - k, so a gradient only changes the gain between the two halves of
the path. `dacdrv`, the gating, stays a schematic.

The first DAC netlist from xschem had the pfet source and drain labels swapped, because the kit's
pfet symbol puts its source at the top, unlike the nfet, so the junction areas went to the wrong
terminals. The labels now follow each symbol's own pins, and vector nets are listed from element 7
down to 0, so that instance k of every vector serves element k.

The kit generator's half unit has a met4 strip on the bottom plate that faces the next unit's top
plate, so elements 0 and 7, which face a dummy there, came out 0.11% small. The half units are drawn
layer by layer without it, which leaves 0.004%. `signoff run signoff/dac.toml -j 2` gives
element_error of 0.0039%, 0.0036% and 0.0045% at tt, ss and ff against 0.1% (extracted layout), and
SIGNOFF PASS with the planted swapped half unit caught. Extraction adds 9.4 fF to every element of a
side alike (209.4 fF against 199.9 fF at tt). The estimated summing-node loads are removed, because
the extracted array carries the straps, and settling at tt and 0 C moved from 0.877 us with them to
0.898 us on the extracted array (`signoff sim signoff/corvel.toml settling --corner tt`).

## Supply rejection of the drawn DAC

The clean-clone run of commit bb15b82 missed psrr_1k on the first drawn array with 54.3 dB at ff
(sample 5), against 66.9 dB worst on the schematic DAC. The loss came from VSS and hardly varied
between samples. TOPP carried 40.37 fF to VSS and TOPN 36.91 fF, and the top plates join the summing
nodes while integrating, so a VSS ripple put 3.46 fF times the ripple as differential charge on the
1.4 pF integrating capacitors. Both rows beside the dummies held the p side, the ring was tied to
VSS only on the TOPP side, and the top dummies' tabs pointed at row 0. Extracted in turn (`signoff
extract signoff/dac.toml dac`), the difference fell to 0.96 fF with the sides alternating by row,
0.22 fF with a mirrored ring tie and 0.13 fF with the top tabs turned away. The bottom plates still
differ by 1.2 to 8.0 fF to VSS, which was left, because each is held by its switch in both phases.

Two samples a corner (`signoff sim signoff/corvel.toml psrr --corner C --samples 2 -j 2`) gave 70.8
to 78.0 dB from VSS at 1 kHz on the schematic DAC, 56.0 to 59.1 dB on the first array (commit
3b5a38f) and 72.8 to 80.4 dB on the alternating rows. The rows' own run (`signoff sim
signoff/corvel.toml psrr --corner tt,ss,ff -j 2`) gives psrr_1k at 67.0 dB worst, and psrr_1m at
43.3 dB worst misses its 45 dB stretch goal at ss in 4 of 20 samples. The rejection from VDD at
1 kHz stays about 20 dB below the schematic's on both arrays (91.7 to 95.1 dB against 109.8 to
121.5 dB), more than 35 dB above the limit. Its cause is not traced.

## Integrators

| Seen | Cause | Fix |
|---|---|---|
| 40 um folding sinks outside the model | nfet_01v8 covers lengths up to 20 um | two stacked 20 um devices |
| bias replicas with 2.2 um fingers carried 16% more than the 5 um sinks | narrow-width effect | every replica uses 5 um fingers, stacked four high |
| PMOS cascodes short of headroom | pfet_01v8 needs about 1.2 V of source-gate voltage at 1 uA | cascodes and the VBPC diode are pfet_01v8_lvt |
| 'Pclm is not positive' at ss | nfet_01v8 at W 0.42, L 20 and pfet_01v8 at W 1, L 10 fail the model check | VBNC diode W = 1 um in two stacked halves, and the bias avoids those sizes |
| noise bench at ff settled with VBN1 at 2.14 V | the ideal common-mode path drove the CMFB node above VDD and an off pfet's drain junction fed VBN1 | the bench's operating-point paths are clamped to the rails |
| jump at t = 0 with 1e12 H operating-point inductors, stalled steps with 1e9 H | inductors in a transient | the settling bench uses 1 kOhm paths that open 1 ns in, the AC benches keep 1e12 H |
| OTA 2's output common mode 15 to 60 mV low | PMOS replica ratio | replica resized (0.899 to 0.900 V) |
| total noise 48.5 uV at ff against 50 uV | the sinks and sources make the folded thermal term (37.5 uV at tt) about 2.4 times the input pair's, past the plan's 15 uV | 0.6 pF across the OTA 1 outputs, 36.8 uV at tt and 40.1 uV at ff, settling 0.48 to 1.06 us at ss and 70 C |

## Bias start-up

With the supply ramped to 1.8 V in 10 us the bias did not start. 14 us after the ramp began VBN1 was
at 0.24 V against 0.810 V at the operating point, and the loop sat at code 7. VBPC was pulled down
by a mirror of the VBN1 replica, while the currents that raise VBN1 pass through PMOS cascodes
biased by VBPC, so with VBN1 at VSS they passed only subthreshold current and VBN1 rose at about
5 mV/us. VBPC is now pulled down by a mirror of the VBNC diode, fed from IBIAS without a cascode.
VBN1 and VBN2 also each have a start-up branch, a sense node pulled up by 0.23 uA and held low by a
device on VBN1 (VBN2), which while high charges VBN1 through a source follower and pulls VBP1 down.
At the operating point the branches pass under 0.3 pA and move the bias by under 3 mV, and the bias
draws 5.09 uA at tt (4.63 uA before). The dc deck cut to 36 cycles brings both common modes within
20 mV of VCM by cycle 12 at tt and 13 at ss and ff.

## CMFB

The plan's fault, a CMFB that drives the wrong half of the folded cascode, cannot turn the loop
positive in this OTA, because raising any gate that sets a current lowers the output common mode and
the switched-capacitor CMFB does not invert. Of three slips tried at tt, the swap of the CMC and VBN
ports left all four common-mode loops below a gain of 0.005, and it is the planted fault
(tests/faults/cmfb_polarity.patch), drawn as a change of pin order, with loop gains of -47 to -60 dB
(`signoff sim signoff/corvel.toml loop_ota --corner tt` on a patched copy). scripts/loop_gain.py
stopped with an error on such a loop, which signoff counts as not measured rather than caught. It
now prints the DC loop gain and leaves out pm_cm_deg or pm_dm_deg, so the row fails.

## Quantizer

Each comparator has its own continuous-time preamplifier (res_high_po loads, gain about 3.8) in
front of a small StrongARM, with SUMP paired with T(j) and T(6-j) with SUMN, so both pairs are near
balance at the trip point. The ladder's thresholds are centred on the typical summing gain, and the
StrongARM input pairs are four times the first size. The StrongARM resets itself about 2 ns after
deciding (its clock is LATCH and PHI1 and not done), and q holds the result through phi2 as charge
on about 55 fF (see Charge-held comparator outputs). Until then a NOR set-reset latch held it, and
the rows below come from that circuit. The quantizer draws 10.5 uW at tt.

| Seen | Cause | Fix |
|---|---|---|
| latches with fast tails (W 4, L 0.5, and 1/0.5 behind the preamplifiers) decided wrongly with 9 to 11 mV at the input | the difference built up in the first nanosecond was below what the solver resolves, and the StrongARM's internal nodes collapsed in under 1 ns | slow tails (0.5/2), which decide the same at reltol 1e-3 and 1e-4 |
| 2.5 mV of hysteresis | a NAND set-reset latch loaded the StrongARM outputs differently in its two states | inverters isolate a NOR latch |
| every latch tripped at Y = 0 | kickback pulled the bare ladder taps together | 1.35 pF a tap (0.35 pF still halved the trip points) |
| the first quantizer spread its trip points about three times at ss, collapsed them at ff, gave 1 to 3.8 eu over mismatch, and the loop toggled between 0 and 7 at tt | seven latches drew charge from one floating summing node (it fell to 0.43, 0.19 and 0.66 of its value at tt, ss and ff) and their reset lifted its common mode 140 mV above the taps | a preamplifier per comparator |
| a decided StrongARM flipped during long steps | it held its decision through phi2 while steps grew to about 8 ns | the self-timed reset |
| the first self-timed version failed at ff | it ended the evaluation before the set-reset latch's two NOR delays | done waits until the latch holds the decided side |
| LATCH overshot 0.16 V at ff and the NOR latches settled wrong in one 0.37 ns step | trapezoidal integration | the quantizer bench integrates with gear |

Dropped: phi1-gated latch clocks, matched tap capacitors, a private summing network per latch,
separate tails or a stronger tail on the first quantizer (none fixed every corner), and a StrongARM
clocked by LATCH and PHI1 alone (7 of 35 decisions wrong at tt, 23 of 35 with 10 fF on its outputs).

The 41-step sweep (`signoff sim signoff/corvel.toml quantizer_sweep`) gives trip errors of 0.04,
0.09 and 0.19 eu at tt, ss and ff, and 0.23 eu in seed 1 of the tt_mm models. The error at ff is
almost all gain, because the preamplifiers' gate capacitance does not track the MIM capacitors
(summing gain 0.775 at ff against 0.814 at ss).

### Trip points by bisection

The quantizer bench moves Y against each decision by 0.5, 0.25, 0.125 and 0.0625 eu, so five
decisions bracket a trip point within 0.0625 eu and the figure lies within 0.031 eu of it, in 36.75
cycles against the sweep's 290. Its counters are node voltages, and floor() read a count of 9 solved
as 8.9999 as 8, so every count is read with half a count of margin. At ff it reads 0.218 eu against
the sweep's 0.188 eu with every bracket overlapping. A run takes 357 to 522 CPU s on a loaded
machine. Dropped to save time: a maximum step of per/10 (3% fewer iterations), the clock generator
replaced by its output cells (3.5%), `bypass` (no gain), KLU (0.76 us simulated in two minutes), and
reltol 3e-3 (41% fewer, but a trip point needs about 0.7 mV at the summing node, below the tolerance
it gives).

### Trip points with phi1 held

benches/quantizer_mismatch.sp samples the summing node once and then holds phi1 high, so the node
follows Y as in phi1. At about 134 CPU s a sample the 60 samples would add about 8,400 CPU s to CI,
so the rows stay in mc/corvel_mc.toml and run in `make mc-quantizer`.

The first held bench read trip points 5 and 6 at ff as 0.093 and 0.531 eu against 0.155 and 0.217.
At Y = 6.5 eu the self-timed pair of comparator 6 landed in its other state (open 0.09 V, done
1.54 V, decided low) in one 1.7 ns step after the latch clock rose, because the held bench reaches
each edge after a long quiet step. The latch clock's source now has corners 0.5, 1, 2, 4 and 8 ns
after each edge, whose breakpoints keep the steps short.

Without mismatch (`signoff sim signoff/corvel.toml quantizer` and `quantizer_mismatch --samples 0`)
the largest errors are 0.030 and 0.031 eu at tt, 0.093 and 0.094 at ss and 0.217 and 0.219 at ff,
clocked and held, at about a quarter of the CPU time. signoff draws mismatch in the order of
instantiation, and the clocked bench places the clock generator first, so the benches' samples
differ. Over the nominal runs and samples 1 and 2 at tt from a copy of the held deck with the idle
clock generator first, 4 of 32 trip points differ, each by one bracket and each with the held bench
nearer the threshold, so the rows' margins must allow 0.0625 eu. Why is not traced. Dropped: the
latch clock through a kit clkinv_2 without the corners (two wrong trip points at ff), gear (nearly
twice the iterations), the clock generator beside the bench (10% more), a latch clock only for the
comparator under search (no gain), and `bypass` (summing gain moved by 0.1%).

### Offsets over mismatch

Twenty samples at tt (`signoff sim signoff/corvel.toml quantizer_mismatch --corner tt --samples 20
-j 1`) miss both rows. Samples 13 and 17 put a trip point 0.344 eu from its threshold, past the
0.3 eu of quantizer_trip_mismatch, and the sigmas run from 0.093 to 0.162 eu. ss and ff have not
been run. The kit's coefficients give about 0.11 eu rms against 0.13 eu pooled, most of it from the
preamplifier input pairs (2.0 mV at the summing node) and the StrongARM pair (1.6 mV). A sigma well
under 0.1 eu needs preamplifier pairs about four times larger and more gain, and the larger gates
would lower the summing gain unless the summing capacitors grow too. That is not made, and the rows
stand in signoff/pending.

## Logic in d_cosim

Every failure of this section belongs to d_cosim and its Icarus shim, and ends with the logic
running as its Yosys gate netlist in native XSPICE digital models (see Logic as gates).

| Seen | Cause | What was done in d_cosim |
|---|---|---|
| ngspice hung in the transient | the shim moves at most 32 bits a port and its output loop never ends on a 42-bit vector | two output vectors, `drive` (17 bits) and `record` (25 bits) |
| 'Error: time reversal', 9 to 45 times in nine cycles at tt, voiding the run | the shim reports every rejection that goes back by more than one tick, and the precision was 1 ps | 10 ns precision, which also cut the nine cycles from 52.3 to 38.5 CPU s |
| mean code 0.21 eu (2.9 %FS) off in a dc run at tt and 0 FS (trtol 7, hold capacitors, extracted DAC, 291 cycles) | a logic output lost in a rejected step | outputs delayed 10 ns, and drive_errors counted in the dc and sine benches |

A rerun with every comparator output and element drive saved showed comparators 3 and 4 rising
1.2 ns apart at cycle 170, and the logic raising the P drive of element 4 and never that of element
3, which stayed on N for 15 cycles. d_cosim runs Icarus only on an accepted step. An output that
Icarus reports more than the model's delay (1 ns by default) before the step's end is sent in the
next step by cutting it short, and Icarus reports on ticks of its 10 ns precision, so an output can
come up to 10 ns early. If ngspice rejects that step the output is gone, because Icarus reports a
bit only when it changes. With the 10 ns delay four traced runs of 205 cycles had no drive error,
but other timings lost outputs again (see Charge-held comparator outputs), and a 30 ns delay (commit
d58874e) lost more, by a path not traced.

The logic's own Icarus testbench drives rst_n from X to 0, because a variable whose first value is 0
gives no falling edge at time 0, and an asynchronous reset held low from the start never acts.

## Logic as gates

The logic runs in every transistor deck as its own gate netlist. For each build (one exchange with
N = 64, and no calibration) Yosys synthesizes rtl/ to two-input gates and flip-flops with an
asynchronous set or reset, and scripts/gate_netlist.py writes them as XSPICE digital models with
delays of 0.1 ns (`make rtl`). ngspice backs up the state of these models with the analog solution
whenever it rejects a timestep, which d_cosim cannot do. The exchange build has 3,202 cells with 222
flip-flops, and the build without calibration 3,806 with 234. tests/test_gate_netlist.py runs each
netlist in ngspice beside the RTL in Icarus on seeded codes (codes of 0, bubbles and a cal_start
pulse) and compares every output twice a cycle. Three planted generator faults (set and reset
swapped, a reset inverted, a flip-flop dropped) each make it fail.

| Seen | Cause | Fix |
|---|---|---|
| a flip-flop switched 1.1 ns after its clock with a clock delay of 0.1 ns | d_dff adds its rise or fall delay (1 ns by default) to the clock, set and reset delays | all five delays 0.1 ns |
| the 23-cycle dc window at tt cost 101.7 CPU s against 76.5 s for the d_cosim deck run beside it | the element drive glitches while the seven decisions ripple through the mapping (2,456 transitions against 792 changes between samples over 160 cycles of the build without calibration), and every glitch reaches a bridge and a buf_2 | open; the glitches are the logic's own and stay |
| the exchange estimated 0.0488 eu against the 0.0993 eu built in, with cal_fail low (`signoff sim signoff/corvel.toml startup_cal --corner tt`, 520 cycles) | an inertial d_buffer of 3 ns ahead of each drive bridge, tried against the glitches, left an element without a side in 6 cycles of accumulation A (9 samples that break the exchange's mapping in its first 138 cycles, none with the filter at 0.1 ns and no inertia on the same deck, which took 807 against 677 CPU s) | filter dropped; startup_cal now counts every sample of the calibration whose drive breaks the exchange's mapping in drive_errors |

Dropped: one vector d_buffer for all drive lines, which ngspice refuses ("Scalar connection
expected").

## Benches

| Seen | Cause | Fix |
|---|---|---|
| integ1 stepped by -5.25 eu for a code of 7 and +8.75 eu for a code of 0 in the first whole-modulator run, which fits an input of 1.75 eu and not the 3.5 eu of +0.5 FS | the dc and startup_cal decks set 0.2 V a side at full scale, half of the specified 0.4 V | 0.4 V a side |
| every phi1 figure of the first loop_ota was a phi2 figure | each phase line passed two inverters, the first fed the complement's level | each line is driven from a clock generator output cell, and OTA 1 now has 2.29 against 1.48 MHz with phi1 held (tt, 0 C) |
| kT/C counted on the seven active elements only | the parked element and the top-plate switches share the top plate | the noise bench measures Ctop (1.388 pF against Cs of 1.212 pF at ff and 70 C) and takes 4kT Ctop / (Cs^2 OSR), which raises the noise row from 40.1 to 41.0 uV (`signoff sim signoff/corvel.toml noise --corner ff`) |
| the noise bench's leakage term reads 6.83e-11 S at every corner | likely the solver's conductance floor, not the off switches | open, printed on its own line and added to nothing |
| the settling bench spent its time on a 2 ns maximum step | each timepoint costs about 30 ms, because the bench holds both integrators, the DAC gating, the quantizer and the clock generator | a 20 ns step, which cuts the CPU time to less than half and moves every figure by less than 0.007 us against a tenth of the margin of at least 0.04 us (`signoff sim signoff/corvel.toml settling --corner tt,ff` and `--corner ss --at temp=70`, extracted DAC, against 5 ns on commit 3b5a38f) |

Dropped: measuring settling over the first two cycles from the operating point, because the slow
part of the tail depends on the previous cycle (1.0956 us against 1.0858 us at ss and 70 C).

## Operating points of the held-phase benches

psrr and loop_ota hold a phase and solve the operating point again for each `ac` command. Without a
first guess Newton's method failed within its 100 iterations every time, and dynamic gmin stepping
took 700 to 900 iterations and left every held set-reset latch of the quantizer metastable, with q
and qb near 0.8 V. Both decks now set `.nodeset` only on nodes whose value is known by design (phase
lines, references, bias outputs and preamplifier outputs), never on the summing and CMFB nodes. A
nodeset acts only until Newton converges, so it sets no figure. Every operating point converges
without stepping, and psrr runs fell from 29 to 48 CPU s to 13 to 19 with every figure equal to the
digits printed (`signoff sim signoff/corvel.toml psrr --corner tt,ff --samples 2` and `loop_ota
--corner tt,ff`, extracted DAC, against commit 3b5a38f). ngspice searches every node for nodesets at
each iteration, so a loop_ota operating point takes 14 to 16 CPU s, slower than stepping only at tt
and 0 C.

## The exchange on transistors

The startup_cal bench makes element 0 about 10% larger with a kit capacitor (0.0993 eu at tt). At tt
the exchange with N = 64 estimated 0.0977 eu (`signoff sim signoff/corvel.toml startup_cal --corner
tt`), and the mean output moved from 0.70 %FS low to 0.69 %FS high, because the larger element also
raises the input gain by 1.42%, which the correction rightly leaves. With the hold capacitors, trtol
7 and the extracted DAC, the clean-clone run estimated 0.0898 eu, 0.0094 eu off and just inside the
row's 0.01 eu. The move is not traced. Each accumulation ends on whatever state the integrators
hold, so the difference of the means carries an error of about that state over N.

## Bubbled codes

The first circuit's clean-clone run gave bubbled thermometer codes in steady state in the dc runs at
tt and ss and once in the sine at ss, with two or more comparators wrong at once. Traces of the
comparators' inner nodes showed the latches deciding correctly and then landing in their other state
within one long step:

| Run | Step | Node | Before | After |
|---|---|---|---|---|
| first deck, tt, 0 FS, cycle 233 | 34.1 to 36.8 ns, across the fall of PHI1 | q of latches 0 and 1 | 1.80 V | 0.01 V |
| abstol 1e-10 A, trtol 7, xmu 0.45, tt, +0.5 FS, every cycle | 1.4 to 2.0 ns after the clock fall | open of latch 3, decided low | 1.80 V | 0.04 V |

Both latches are bistable, and with a step much longer than their time constant either state meets
the step's equations, so the solver can land on the other one when the rest of the circuit moves
hard. The faults grow as the step control loosens. With trtol 7, bypass and abstol at its default
the clean-clone run stuck at code 0 from cycle 110 at ss and -0.5 FS and gave a tracking error of
57.4 %FS in the ff sine. With trtol 3 the ff sine gave a tracking error of 12.7 %FS with no bubble
at all (codes 3 and 4 where the input asked for about 1.4), which was not traced and is the first
case to read before the step control is loosened again.

With the comparators held on charge (see Charge-held comparator outputs) no run of the clean-clone
run of commit d95dee7 has a bubbled code: nine dc runs, three sine runs and the start-up run, and
the dc deck at all eight crossed corners.

### Hold capacitors

With the hold capacitors and trtol 7, a 104-cycle run at tt and +0.5 FS that had two bubbles and an
overloaded loop without them converted cleanly, and the dc at ss and -0.5 FS and the sine at ff and
ss had no bubble after start-up (extracted DAC). Four traced runs of 205 cycles at tt, ss and ff
gave one bubble, at ss in cycle 154, where comparator 0's output fell in one 40 ns step as phi2
rose, long after the decisions. That is about one flip in 800 cycles, and both thermometer rows
stand in signoff/pending.

The capacitors cannot end the flips. The truncation-error test weighs a capacitor's third divided
difference of charge against reltol times the larger of its current and its charge over the step. A
node that flips by dQ in one step h after a quiet history sets that tolerance by its own current
2 dQ/h, so the step allowed is 12 sqrt(trtol reltol) h whatever dQ is, which is 1.74 h at trtol 7
and reltol 3e-3 (accepted) and 0.66 h at trtol 1 (rejected). A latch of two cross-coupled gates has
two solutions for a long step, because the companion conductance 2C/h (under 3 uS for 55 fF and
40 ns) is far below the gates' gain, so a larger capacitor changes which solution Newton's method
finds first and not whether the test sees a wrong one.

In the clean-clone run of commit 8b1ad62 (extracted DAC, alternating rows) the start-up code at tt
read 6, 0, 3 at cycles 122 to 124 with the input shorted, which a loop at rest cannot do. The logic
took the 0 as position 1 off and raised cal_fail, so function_tt, cal_estimate and cal_fail have no
figure. The same deck with device bypass finished its calibration. Whether the 0 was a latch flip or
a lost logic output was not traced. A single comparator upset on silicon would end the calibration
the same way, and design review case D1 gives the fix, a restart of the pair of accumulations on a
code of 0 with cal_fail raised only after three restarts of one element. The same run's sine at ss
had one bubbled sample, so thermometer_sine stands in signoff/pending.

## Charge-held comparator outputs

Because hold capacitors cannot end the flips, a comparator whose state has one solution in a step
was tried. q was pulled up by a PMOS while set was high and down by an NMOS while rst was high, and
floated on its 55 fF in between. open was precharged high while LATCH was low and pulled low through
two series NMOS once q held the decided side. Pull-ups of pfet_01v8 at L 0.15 um leaked 3.7 nA at ff
and 70 C, so q and open drifted to 0.3 to 1.0 V within microseconds and the quantizer drew 315 uW
against 13.4 uW. With pfet_01v8_hvt pull-ups the quantizer bench at ff gave the same trip points and
clock gaps at 13.3 uW (`signoff sim signoff/corvel.toml quantizer --corner ff`, extracted DAC).

Whole runs (`signoff sim`, extracted DAC) had no bubbled sample, and startup_cal at tt estimated
0.0023 eu from the element error with cal_fail low. At ff they lost element outputs. The dc run at
0 FS held element 4 on P from cycle 52 (236 drive errors, mean code 30.6 %FS off), and at +0.5 FS on
N from cycle 204 (84 drive errors, 6.2 %FS).

The loss was d_cosim's and not the comparator's. In the ff run at 0 FS, repeated with eprint on the
logic's digital nodes, comparator 4 fell at 404.2999 us and comparator 3 0.15 ns later, and both
changes reached the d_cosim inputs. 10 ns later its outputs moved element 3 from P to N and left
element 4 on P, a state that no level of the logic gives, so an output was lost on its way back from
Icarus (see Logic in d_cosim). The charge-held outputs switch within about 0.1 ns of each other,
where the set-reset latches spread theirs over a nanosecond or more, which moves where the outputs
fall against the steps. The decks kept the set-reset latches until the logic ran as gates.

The comparators now hold their outputs on charge in every deck. q is pulled up by a pfet_01v8_hvt
of 4/0.5 um and down by an nfet_01v8 of 2/0.5 um onto a 5 x 5 um MIM capacitor, and open is
precharged by a pfet_01v8_hvt of 1/0.5 um onto a 3 x 3 um one and pulled down through two nfet_01v8
of 1/0.15 um in series. With hvt pull-ups of 0.5 um length (design review case D3) the quantizer
bench meets every row at tt, ss and ff, with trip errors of 0.030, 0.155 and 0.155 eu, and at all
eight crossed corners (`signoff sim signoff/corvel.toml quantizer`, schematic). No held node moves
by more than 8.0 mV over a period (ff), and measured past the rail toward the other state by no
more than 0.67 mV at any hot corner. The quantizer bench costs 233 to 265 CPU s against 459 to 609
before.

| Seen | Cause | Fix |
|---|---|---|
| q stopped at 1.42 to 1.52 V at tt with a 2 um pull-up (one comparator with the clock generator, ngspice) | the self-timed reset ends q's drive once q passes mid-supply | a 4 um pull-up, which brings q to the rail |
| the redrawn StrongARM's netlist began with VDD and VSS | the schematic's pin order sets the subcircuit line, and spice/quantizer.spice connects by position | pins in the order of the instances (commit 81abf19) |
| gap12 read -7778.8 ns on the quantizer bench with its supply ramp | the phases cross mid-supply on the ramp, so the first phi2 rise counted was the wrong one | edges measured from 8 us |
| signoff marked hold_droop not measured at ss_1v9_0c and fs_1v7_0c (0.576 mV against 20 mV) | it takes a small value in mV as a figure that lacks its prefix | `as_printed` for the figure in the crossed configuration |

Dropped: an open pull-down of 0.5 um length, which left open floating at 0.35 to 0.48 V at fs, 1.9
V, 70 C; and a q pull-down of 1 um width, which left a low q at 0.08 to 0.15 V at fs, 70 C.

Two changes were held back with them. One fitted the ladder to the summing gain at tt and made the
StrongARM input pairs four times larger (trip error 0.155 eu at ss and ff against 0.217 eu, 6 of 60
samples still past 0.3 eu). The other made VBN1 and VBN2 from replicas of one side of each OTA,
which held both common modes within 12 mV of VCM at all eleven corners. A clean-clone run of both
(commit ef28e8f, stopped after seven whole runs) lost element outputs in the dc at tt and +0.5 FS
(81 drive errors, mean code 5.7 %FS off) and the sine at tt (tracking error 12.9 %FS), and with a
30 ns output delay (commit d58874e) the sine at tt overloaded (tracking error 66.5 %FS). Those whole
runs took about a quarter less analysis time than the same runs of commit e72eef2, and which of the
two saves it was not measured.

## Common mode of the second integrator at ss

In the clean-clone run of commit bb15b82 at ss and -0.5 FS the second integrator's common mode
stepped by about 12 mV after cycle 158 and drifted to 20.5 mV below VCM, so the post script refused
the run. The loop should pull such a step back in a few cycles, so a lasting shift points at a
changed reference or at charge lost from a floating node in one long step. The clean-clone run of
commit 2f321f2 started the same deck in 12 cycles and stayed within 20 mV. The cause is not traced.

## Crossed corners

| Seen | Cause | Fix |
|---|---|---|
| one bubbled code (1111010) in the dc deck's 32-cycle window at fs, 1.7 V, 0 C and +0.5 FS (`signoff sim signoff/crossed/corvel.toml dc --corner fs_1v7_0c`, decks of commit f4b60f9) | the set-reset latches' flips of the locked corners' runs (see Bubbled codes); the quantizer bench put every trip point there within 0.031 eu | charge-held comparator outputs; the same run on them has no bubbled code |
| at fs, 1.9 V, 70 C the first integrator's common mode settled 23 to 24 mV below VCM, so start-up, judged against 20 mV, was never reached (10 to 15 mV below at the locked ff corner) | the switched-capacitor CMFB holds the output common mode as far from VCM as its control node CMC is from VBN, because each refresh capacitor carries that difference into the sense branch, and the bias's VBN1 did not follow the control voltage that the OTA needs there | VBN1 and VBN2 from replicas of one OTA side, with CMFB devices of the folding sinks' geometry; the dc deck there now starts in 22 cycles and cm_offset reads 11.2 mV at worst (sf_1v9_70c) |

doc/crossed_corners.md holds every figure at the eight crossed corners.

## Cost of a simulated cycle

The plan gave 1 CPU s per simulated cycle of the whole modulator, and the first circuit's dc deck
took 5.4 CPU s where it was first measured. This work aimed at 2.7 times faster, 2.0 CPU s. Machines
of this kind differ by up to three times, so `make speed` builds the first circuit's deck from
commit 3bbb374 and runs it beside today's over the same 23 cycles from the supply ramp at tt and
+0.5 FS.

Stopping the transient over cycles 10 to 13 (tt, +0.5 FS) gave 1,760 Newton iterations a cycle on
the first deck and 645 on the committed one, of which 579 and 274 fall in the 5 ns after the clock
fall, where the latches decide. Matrix loads take about 80% of the time. At each decision one point
fails after 100 iterations and is taken again at an eighth of the step, and ngspice raises every
Newton limit below 100 to 100, so itl4 has no effect.

### Solver settings tried

Attempts 1 to 3 ran 23 cycles at tt and +0.5 FS against the first deck's 256 CPU s on a shared
machine (good to about 20%), with their codes read for bubbles:

| Attempt | Settings beyond the first deck's | Speed | Outcome |
|---|---|---|---|
| 1 | xtrtol 7, then bypass, then xmu 0.45 | 1.9, 2.4, 2.9 times | dropped, every sample bubbled with xmu |
| 1 | itl4 30, gear, fewer saved vectors or chgtol 1e-13 | no gain or slower | dropped |
| 2 | xtrtol 7, bypass, chgtol 1e-16 | 1.2 times | dropped, clean but twice the cost of attempt 3 over 83 cycles |
| 3 | xtrtol 7, bypass, abstol and vntol at the kit's defaults | 1.5 times | dropped, failed function at ss and ff (see Bubbled codes) |
| 4 | hold capacitors, xtrtol 7, logic outputs delayed 10 ns | 2.45 times in `make speed` (4.95 against 12.15 CPU s) | kept, about one flip in 800 cycles |
| 5 | attempt 4 with bypass | 30% faster | dropped, the common-mode loops wander at ff |
| 6 | charge-held comparators and gate logic, then xmu 0.45, bypass or abstol at its default one at a time | 6%, 27% and 1% | none kept (below) |

Bypass keeps a device's last evaluation until its terminals move by reltol times their voltage plus
vntol, about 3 mV at 0.9 V, so a common-mode loop can act on a stale error. At tt it moved nothing
(`make solver-study SOLVER_SETTINGS=bypass`), but the dc run at ff and 0 FS (`signoff sim
signoff/corvel.toml dc --corner ff --at dc_input=0`) showed both common modes wandering by up to
20 mV from cycle to cycle and took 283 cycles to start against 13.

`make solver-study` puts each setting of the decks back to the kit's default in turn on 64 cycles at
tt and +0.5 FS. On the committed decks (`make solver-study JOBS=4`, extracted DAC) no setting moved
the mean code by more than 0.028 %FS, where a tenth of its margin is 0.15 %FS, and vntol and KLU
moved start-up by 2 cycles, exactly a tenth of its margin, with no bubble or drive error anywhere.
Putting back reltol, KLU or trtol 1 raised the cost from 6.21 to 10.03, 9.39 and 12.28 CPU s a
cycle, so every setting is kept. On attempt 3's decks, putting back reltol or bypass moved the mean
code by 0.14 %FS, just over a tenth of its margin.

With the comparators held on charge and the logic as gates, `make solver-study JOBS=4
SOLVER_SETTINGS="xmu bypass abstol"` (tt, +0.5 FS, 16 cycles of settling and a 64-cycle window,
extracted DAC, with five to seven other simulations on the machine) gave:

| Setting changed | mean code error (%FS) | start-up (cycles) | bubbled samples | element drive errors | CPU s a cycle |
|---|---|---|---|---|---|
| none | 0.1953 | 23 | 0 | 0 | 5.50 |
| xmu 0.45 | 0 (-0.195) | 23 | 0 | 0 | 5.16 |
| bypass | 0.0837 (-0.112) | 80 (+57) | 0 | 0 | 4.04 |
| abstol 1e-12 | 0.1674 (-0.028) | 23 | 0 | 0 | 5.47 |

No latch flipped with any of them, so the bubbles that ruled xmu out are gone. Bypass again let the
common-mode loops wander, now at tt too, and its cause is still the one given above, so it stays
out. xmu moved the mean code of this window by more than a tenth of its margin (0.13 %FS) for a gain
of 6%. Start-up now takes 23 cycles, so the first 7 cycles of the window still carried it and the
mean moved more from run to run than before. xmu was not taken further. `make solver-study` now
settles for 32 cycles before its window, and this table, made with 16, was not made again. abstol at the kit's default gains
nothing. The decks keep their settings.

### What bounds it

Both the 2.0 CPU s and the factor of 2.7 are missed again. The charge-held comparators took the
quantizer bench from about 500 to about 250 CPU s and the whole runs to 3.5 to 3.6 CPU s a cycle
with two or three runs on the machine (startup_cal at tt, 1,616 s for 456 cycles, the dc run at ff
and +0.5 FS, 1,042 s for 291), but the gate logic costs about a third more than d_cosim did,
because every glitch of the element drive reaches a bridge and a buffer, and the only filter that
removed them lost drive changes. `make speed` reads 5.32 CPU s a cycle against 8.50 for the first
deck (1.6 times), because its 23 cycles are mostly the start-up, which the bias replicas
lengthened from 13 to 23 cycles. What is left is the devices themselves, about 1,000 BSIM4
transistors evaluated at every timepoint (83 a cycle in the profile of the fifth attempt, not
measured again), and no solver setting tried here cuts that without moving a figure.

## CI time

.ci/run prints the elapsed time of each stage. Clean-clone runs on 8 cores:

| Commit | Time | Stages and result |
|---|---|---|
| bb15b82 | 4,868 s | 30 s build and test, 4,819 s `signoff run signoff/corvel.toml` with its planted fault, 19 s DAC |
| 2f321f2 | 4,716 s | 36 s build and test, 4,680 s signoff run ending SIGNOFF OPEN, 32,100 CPU s in all, on a machine 1.5 times slower in `make speed` |
| e72eef2 | 4,863 s | 28 s build and test, 4,816 s signoff run ending SIGNOFF OPEN with the CMFB fault caught, 19 s DAC ending SIGNOFF PASS |
| d95dee7 | 2,159 s | 41 s build and test, 2,109 s signoff run ending SIGNOFF OPEN with the CMFB fault caught, 9 s DAC ending SIGNOFF PASS, 13,322 CPU s in all |

The DAC stage of 2f321f2 ended in SIGNOFF ERROR, because a stopped earlier run wrote into the same
build folder. The first three runs took 78 to 81 minutes against the 45 asked for and the 30 that
the specification aims at, and a 2-core machine would have needed over four hours. The run of
d95dee7 took 36 minutes, with the comparators held on charge, the logic as gates, 64-cycle windows
for the dc runs at -0.5 and 0 FS and a 456-cycle start-up run, whose 1,947 s of analysis were the
longest single run. .ci/run now prints the CPU seconds of each stage beside its time. In the first run the nine dc
runs took 18,253 CPU s of about 34,500, because model_agreement needs three inputs at three corners
over the 256 cycles of mean_code.

## Mismatch records

`make mc` runs the psrr, quantizer and dc records that are too long for CI, with sample n on seed n.
The dc rows take their samples from mc/corvel_mc.toml, because `--samples` acts only on rows that
have samples, and 10 dc seeds cost about 440 CPU min. Two seeds at tt over 16 cycles (`make mc-dc
MC_DC_SAMPLES=2 MC_DC_AT="--at settle=4 --at window=16"`) gave mean code errors of 0 and 1.34 %FS
and one bubbled decision each, where the nominal run gave none. The cause is not found. A row with
samples and no corners list takes its samples at tt alone, so quantizer_trip and trip0_sigma to
trip6_sigma list all three corners. The dc record has not been run.
