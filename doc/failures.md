# Design failures

Each entry is a failure met while designing ullchopref, with its cause and the fix that went in.
Figures name the run that gave them and come from schematic simulations unless the entry says otherwise.

## Start-up released well below 90% of the final core current

Cause. The first start-up compared a VDD-gated PMOS pull-up against the core current sense. The
pull-up's current spread from 0.35 uA to more than 0.6 uA over the corners, against a final sense
current of about 0.5 uA, so the circuit either released early or never released at tt and ff.

Fix. The sense copy now flows into a diode (MS4) that is mirrored four times (MS3) into an rppd of
0.93 MOhm, so the threshold tracks the core resistors over the resistor corners. In the start-up
transients at tt, slow_cold and fast_hot (startup cell with the core and a bench amplifier) it
releases at a sense current of 0.29 to 0.46 uA against a final 0.5 uA, which is 60 to 84% and not
the 90% that the plan asked for. The coarse path of Gm5 covers the slewing that the plan's 90% was
meant to avoid (design review R7), and the row settle judges the result.

## Gm5 output common mode took about a millisecond to form

Cause. The integrator inputs carry 40 pF (Ci and its twin on INP), and the only current that could
lift them from 0 V at power-up was the Gm5 common-mode loop, which has about 10 nA of range. With INP
near 0 V the integrator's NMOS pair was cut off on one side and pulled VG down, so the core ran to
VREF = 1.7 V before the loop could act (whole-circuit power-up, schematic, tt).

Fix. A catch in fsa_core sources up to 2 uA into either Gm5 output while it sits 140 mV or more below VR5.
Each side has its own 16:1 pair and an excess-only mirror, so the catch is off at the settled common
mode (the fsa_cmfb bench read out_cm = 0.761 V with and without it, before VR5 moved below).

## The FSA's PMOS bias line charged for 20 us

Cause. BP carries about 40 pF of PMOS gates (Gm1's tail alone is 896 um wide), and the 1 uA diode
pulled it down at 1 uA, so VR5, the fold sinks and the catch above were late by 10 to 20 us.

Fix. A kick device pulls BP down while VR5 is below the NMOS threshold and is released by VR5. A first
version stacked the kick under a switch, and its floating middle node stopped the transient solver at
the clock edge. The kick is now one device driven by a weak pull-up.

## V1 rails left the degeneration chains floating and stopped the solver

Cause. During start-up V1 went to VDD. Every Krummenacher chain gated by V1 then turned off, its inner
nodes floated to about 2.0 V, above VDD, and ngspice reported "timestep too small" when V1 came back.

Fix. Two PMOS clamps from V1P and V1N to VSS, gated by VCM, hold V1 below about 1.3 V. They stay off
at the CAL swing (0.6 V peak), and fsa_ac moved by less than 0.3% in f0.

## The integrator drove VG the wrong way while its inputs were below their range

Cause. At power-up Ci is uncharged, so INN follows VG (about 0.9 V) while INP sits near 0 V. The
integrator reads this as a large error and pulls VG down, and the core current ran to three times its
final value before the Gm5 outputs reached their common mode.

Fix. The start-up cell now also clamps the core current: a copy of the sense current into a 0.8 MOhm
rppd turns on a PMOS that pulls VG up above about 1.5 times the final current.

## Ci started 0.16 V away from its settled voltage

Cause. With the Gm5 outputs settling near 0.76 V and VG near 0.92 V, Ci has to hold about 0.16 V in
RUN, but it starts uncharged at power-up. The loop could charge it only through Gm5, so even with the
catch and the clamp above VREF stayed near 1.07 V for more than 200 us.

Fix. VR5 is now taken one mirror VSG below VDD, from a PMOS diode at the core mirrors' current
density, so the Gm5 outputs settle at 0.88 V, about 30 mV below VG, and Ci needs almost no charge. A
CM reference that follows VDD as VG does also keeps a supply step common to both integrator inputs.

## The coarse path of Gm5 drove a limit cycle

Cause. With its threshold at 90 nA and an output of twice the excess, the coarse path moved VG at
about 5 mV/us as soon as V1 left about 0.3 V. The FSA and the demodulator answer a few microseconds
late, so VREF overshot by more than the dead zone and the path fired the other way: VREF cycled
between 560 and 640 mV with a period of about 15 us (whole-circuit run at tt, word 10000 held).

Fix. The threshold is now 110 nA and the output half the excess, so the path acts only with V1 near
its clamps and moves VG near 1 mV/us, the rate that the design review asked for.

## The whole-circuit transient costs far more CPU than the plan's budget

Cause. The plan allows 3 CPU-minutes for 40 periods and 15 for the 150-cycle power-up. The first
whole-circuit runs took about 48 CPU-s a period. Three things add up. Any XSPICE device in the deck
makes ngspice cut trtol from 7 to 1 for the whole circuit, which about doubles the time points. Each
clock edge starts about 280 steps of 50 ps through the level shifters and clockgen, and the td ramp
and its comparator add 200 more. The 576 npn13G2 units and about 500 PSP devices make each Newton
iteration cost about 6 ms, and the HBTs alone take 40% of the load time (a run with the units merged
into two m= instances, kept out of the design because it shares one mismatch draw).

Fix, in part. `set xtrtol=7` restores ngspice's analog default (spice.py for command benches, the
`[spice]` init for decks), and the power-up starts with `uic` from a discharged circuit, which skips
an operating point that failed and cost about 35 s. Larger trtol (20 and 70) was tried and stalled the
solver more often. The power-up still costs about 32 CPU-s a cycle at tt (its 150-cycle tt run
in the CI run of commit 08cebf2 took about 80 minutes on one core), so the 15-minute budget is missed
by about five times, and the mismatch, tempco and supply-step benches are not run in CI.

## The solver stalls at clock edges and at the td comparator's decision

Cause. Whole-circuit transients stop with "timestep too small" at a CLK edge or at the fire of the td
comparator (217 ns after the rising edge), with the Q1 units named as the element in trouble. The
same stop came with Q1 replaced by plain diodes, and with the XSPICE logic replaced by sources, so
neither the HBT model nor the cosimulation is the cause. Which run stops, and where, changes with the
maximum step, trtol and abstol. With the supply fed through 1 mOhm instead of 1 Ohm, the run that
stopped at 10.2 us went on.

Fix, in part. Most stops came at the td comparator's decision, when FIRED resets CA (4.7 pF of
cap_cmim) to VDD. The reset PMOS was 1u/0.4u and pulled a spike of a few hundred microamps through
the supply. It is now 0.5u/4u, about 20 uA, which still resets CA within about 120 ns, long before the
falling edge, and leaves td at 217.5 ns (clockgen_td at tt). The Newton current tolerance is 100 pA
(abstol), far below the 2 nA that Gm5 delivers at most in its linear range, because the per-unit
currents of the 64 Q1 diodes otherwise had to converge to a few picoamperes. With both, the run that
stopped at 10.2 us ran through 40 us.

## The logic did not run in checkouts whose path has capitals

Cause. ngspice lowercases the d_cosim model line, so sim_args named /tmp/cA/... as /tmp/ca/..., Icarus
could not open the compiled logic, and d_cosim ran with no inputs and no outputs ("mismatched
XSPICE/co-simulator input counts: 9/0"). The word stayed at 00000 and CAL never began, while VREF
still settled (597.3 mV at cycle 76 in a fast_hot run, schematic).

Fix. The power-up bench copies the compiled logic beside its deck and names it without a path.

## The settled-loop benches could not find their starting point

Cause. The mismatch, tempco and supply-step decks start from an operating point with VG set by .ic.
For the whole circuit that operating point fails: gmin stepping, source stepping and the transient
operating point all give up ("Transient op failed, timestep too small", whole circuit at tt, VDD held
at 1.8 V).

Fix. None yet. The three benches stay out of `signoff run` and their rows stand in signoff/pending.
They need a start from a saved settled state, or the power-up's own start from a discharged circuit.

## ngspice and the cosimulated logic deadlocked once

Cause. In one CI run the fast_hot power-up sat for nine minutes with 3 s of CPU, both of its threads
waiting on a futex. The d_cosim thread that runs Icarus and ngspice's own thread had locked each other
at the start of the run.

Fix. The runner in chopref/spice.py kills a run whose CPU time has not moved for 300 s and starts it
once more. The deck is the same, so a run that goes through gives the same result.

## VCORE inverters forward-biased their n-well while VDD ramped

Cause. The input inverter of ls_up and both inverters of ls_down run from VCORE, but their PMOS bulks
were tied to VDD. VCORE is up before VDD, so for most of the 10 us supply ramp each of these
source junctions was forward-biased by up to 1.2 V, and VCORE fed the VDD rail through twelve
junctions.

Fix. Those PMOS sit in an n-well of their own tied to VCORE. The ls_up input PMOS went from 2 to
1 um, since its threshold no longer carries the 0.6 V of back bias. On its own this did not remove the
stop at 3.51 us of the short deck in the next entry.

## The comparator's SR latch resolved on its own while VDD ramped

Cause. The NAND latch behind the StrongARM holds its state between decisions and had no reset, and
the fire latch of the td circuit was only cleared while CK was low. A short deck of the whole
circuit without the logic (word 10000, reltol 1e-3, first step 1 ns) stopped with 'timestep too
small' at 3.51 us, at VDD = 0.63 V, with Q and QB both near 0.35 V: the latch was metastable and
snapped as the supply rose. Removing the comparator from that deck let it pass 12 us, and so did
removing clockgen or the integrator.

Fix. The latch's second NAND takes a third input, EN, driven by FLOAT, so Q is held at 0 outside
the calibration and while VDD ramps. In clockgen the fire latch and the ramp comparator's enable
are cleared by FLOATB, and two PMOS hold CA and CB at VDD while FLOAT is low. The td ramp, its
comparator and the fire latch therefore run only from the cycle after the gates are equalized to
the end of CAL, and RUN0 and RUN have no td events (design review R20). The same deck then passed
12 us, and clockgen_td reads td = 217.9 ns (T/45.9) in steady state and 217.3 ns in the first
enabled cycle (schematic, tt, run outside CI).

## Fewer HBT instances did not make the whole-circuit run cheaper

Cause. The plan expected the 576 npn13G2 units to cost 45% of each Newton iteration. Measured here
on the power-up deck (tt, 4 cycles from the ramp, reltol 1e-4, Sparse), the load time per Newton
iteration was 5.45 ms with 576 units and 5.69 ms with the 256 units of the new core, and a profile
of the deck (perf, 12 us, KLU) put 46% of the CPU in the PSP model's evaluation and about 11% in
libm calls, with the VBIC code a small share. The circuit has about 640 PSP devices.

Fix. None in the core: the 128 + 128 split stays for its matching (design review R16). The cost is
set by the PSP device count, the Newton iterations a time point (about five) and the time points a
period, so the work went into the number of time points (design review R13).

## The core's resistors were derived against a bench amplifier with an offset

Cause. The first derivation of R1 and R3 for the 128 + 128 core closed the loop with a voltage-
controlled source of gain 1000 from the taps to VG. Its output had to sit at VG, about 0.92 V,
so the taps stood 0.92 mV apart, and with the tap-to-VREF gain of about 12 that bench read 11 mV
above the chopped loop: 599.9 mV against 588.9 mV from the whole circuit without the logic (tt,
cycles 22 to 25, reltol 1e-4). For the first cut's core the same bench read 612.4 mV, against the
601.3 mV of its whole-circuit run.

Fix. The core is now solved by sweeping VG as a source at each temperature and taking VREF where
the taps cross, which agreed with the whole circuit within 0.3 mV at tt and fast_hot. R1 and R2 went
from 2471.7 to 2595 um (+5.0%) for the least worst-case box TC, and R3 from 2859.8 to 2982.6 um
(+4.3%) for 600 mV at tt. The sweep gives 600.0 mV and 3.4 ppm/C at tt, 602.7 mV at slow_cold
(17.8 ppm/C over 0 to 100 C) and 597.4 mV at fast_hot (12.0 ppm/C), schematic core alone.

## Whole-circuit stops are one diverged Newton attempt that the retries cannot leave

Cause. A copy of ngspice-45 built outside the project with per-iteration prints (same configure
options as the installed one, same stop times, byte-identical waveforms with the prints off) was run
on four short decks that stop: at 10.0018 us (end of the supply ramp and a clock edge), 9.82 us (no
logic and no HBTs), and 2.82 us (logic, supply at 0.5 V). In every case one Newton attempt diverged:
node voltages alternated in sign from one iteration to the next and grew to between 1e3 and 1e9 V
before turning into NaN, starting on PSP internal nodes (#GP, #BP, #BI, #SI, #DI) of clockgen or of
the FSA's degeneration chains, with VDD usually the first node to fail its test. No stop was a
truncation-error rejection. After the diverged attempt every retry, down to a step of about 1e-19 s,
started from NaN, because the OSDI devices evaluate at the previous iterate (ngspice's osdiload.c
takes CKTrhsOld), which still held the diverged values, while ngspice forces at least 100 iterations
an attempt. The device that the stop message names (Q1's last unit, a node, or 'cause unrecorded')
is the last one whose test failed before the NaN and is not the cause.

Fix, in part. The circuit causes above (VCORE wells, latches during the ramp, td events outside CAL)
removed the stops during the ramp at reltol 1e-4, with the trapezoidal method at 1e-3, and with gear
at 1e-3 and a step of 20 ns or less. The self-timed td events in CAL remained the most frequent place
of a diverged attempt (the entries below), and clock edges the next. A second instrumented copy that
restores the last accepted solution before each retry took the same netlists through all 150 cycles
at the three corners with 355 to 459 retries a run, each recovering at its first smaller step (README,
diagnostic runs). The retry path is ngspice's and is not changed in the project, so the power-up
rows stand pending; the clean-clone CI run stopped at 480.2 us at tt, 450.2 us at slow_cold and
350.0 us at fast_hot.

## The td fire latch regenerated inside one time step

Cause. After the changes above, whole power-up runs went through the supply ramp and RUN0 and then
stopped in CAL, at 165 to 215 ns after a rising edge, which is the td comparator's crossing (tt, ss
and ff, reltol 1e-4 and 1e-3, gear and trap; eleven runs between cycles 42 and 48). The crossing is
a slow ramp on CB meeting the voltage held on CA, so the solver comes to it with steps of 20 to 50 ns,
and the NOR latch behind the comparator then flipped inside one step.

Fix. The latch is gone. Once CB has crossed CA, the reset of CA only widens the difference, so the
comparator's output stays low without a latch until CK falls, and the comparator is enabled by CK and
FLOAT alone. With one gate less in the path, td fell to 203 ns, and CA went from 26.3 to 24.4 units
for 218.4 ns (T/45.8) in steady state and 218.1 ns in the first enabled cycle (clockgen_td, tt,
outside CI). The stops in CAL remained (the next entry).

## The StrongARM decided again after td

Cause. CMPCK stayed high from td to the falling edge. During CAL, V1 swings about 150 mV either way,
which turns one side of the comparator's input pair off, and the regenerated but undriven output
then flipped back: in a run that went through CAL (tt, schematic, with the instrumented ngspice of
the entry above, which restores the last accepted solution after a diverged attempt), Q was right at
td in the first decision (V1 = -8.8 mV, Q = 0) and flipped to 1 at 5.0 us, and in the third decision
it toggled four times between 4.0 and 4.2 us. The logic takes Q at the next rising edge, so it read
the sign of V1 near the falling edge. The first pass ended at 10110 and the second at 01011 for an
FSA whose peak sits at 0.914 fchop at word 10000, and the word 10001 put the peak at 0.895 fchop
(fsa_core .ac at tt).

Fix. CMPCK is now a pulse of about 24 ns from the crossing (a weak inverter with 180 fF delays
FIRE into a NAND3 with FIRE and CMPEN), and the SR latch holds the decision from there. clockgen_td
reads td = 219.3 ns (T/45.6) and the pulse ends 24.5 ns later (tt, outside CI).

## At slow_cold the loop did not settle in RUN0

Cause. The Gm5 output catch compared each output with VR5 through an NMOS pair. VR5 follows VG and
sits near 0.70 V at slow_cold, where the pair needed about 0.66 V of VGS, so its tail kept 40 mV and
carried 0.10 instead of 0.25 uA. The catch never fired. With V1 clipped in RUN0 the clipped side of
Gm5 sank more than the CMFB can source there (6.3 nA), so both Gm5 outputs and the integrator inputs
fell to 0.05 and 0.55 V, the integrator's tail node sat at 20 mV, and VG moved 15 mV in 20 cycles.
VREF stayed near 1.1 V through RUN0, and RUN settled only at cycle 145 (25-cycle runs from the
supply ramp, schematic, outside CI, and the CI run of commit adb7563).

Fix. The catch compares through a PMOS pair (1u/1u on the output, 16u/1u on VR5, 0.25 uA tail),
whose sources sit near 1.45 V at slow_cold, and mirrors the output side's excess over 187 nA into
the output at 32 times. At slow_cold VREF then reached 618 mV by cycle 6, and the `signoff sim`
power-up gave 602.7 mV, 0.009 mVpp of ripple and settle 10 cycles (schematic).

## A StrongARM decision resolved inside one time step took the wrong state

Cause. One power-up run with the installed ngspice went through all 150 cycles at tt, with the
trapezoidal method, reltol 1e-3, KLU and a 10 ns maximum step (final netlists, outside CI, 2758 s,
18.4 s a cycle): VREF 600.06 mV, ripple 0.004 mVpp, settle 20 cycles, core_start 5.74 us,
bias_start 8.95 us, IDD 62.3 uA, READY in cycle 120. Its calibration failed. In the first decision
CMPCK rose and the comparator resolved within the same 10 ns step, with V1 at -11.0 mV, to Q = 1,
the state for a positive V1, and Q then rang by 50 mV from point to point. Later decisions resolved
over several steps and followed V1. Both passes railed (11101 and 11111), CAL_ERR rose, and the word
11110 puts the peak at 0.698 fchop. A bistable latch integrated over one step far longer than its
regeneration can land in either state whatever its input, so the decision was the solver's.

Fix. None yet. Every decision has to be resolved at steps well below the StrongARM's regeneration
time; with the gear runs at 15 ns the decisions followed V1 but the runs stopped (the entries above).

## Fast logic and late regenerations made the Newton solves diverge

Cause. A reduced deck (clockgen, comparator, level shifters and bias, with V1 from two sine sources
through 100 k and 0.24 pF, reltol 1e-3, KLU, gear, 15 ns step, 20 periods, benches/clock_stress.sp
in its first form) reproduced the stops of the whole circuit in 2 minutes instead of 40. An
instrumented ngspice that prints every failed Newton solve (outside the repo) counted one at nearly
every rising edge, 4.8 ns into the 5 ns clock edge at a 2.2 ns step, and one at most td events. Four
separate causes showed up one after another:

- Minimum-length gates. The whole path from the CLK level shifter through the phase, square-wave
  and gating logic switched inside one 1 to 2 ns step. The kit's PSP model has no voltage limiting,
  so a gate whose input moved by a few hundred mV got a Newton update of several volts on its
  output, and the next gate amplified it (a dangling inverter output in ls_up reached 7.8 V in the
  first iteration).
- Stack nodes. The node between two series devices has well under 1 fF of its own, and its updates
  grew to volts when both devices were off. 5 fF on each stack node alone took the edge failures of
  clockgen to zero, 2 fF did not.
- Regeneration late in a long step. With 2 um pull-downs the CLK level shifter flipped 38 ns after
  the edge at slow_cold, when the steps had grown to 8 ns. The StrongARM regenerated at td inside a
  5 to 15 ns step, and so did the loop through the CA reset (FIRE reset CA, which pushed the ramp
  comparator further).
- LTE rejections. A step that converged across a switching event but was then rejected for its
  truncation error restarted from the rejected, later state, and the smaller step failed from
  there.

Fix. The logic gates use 2 um channels (edges of about 1 ns), every stack node has a 6 fF MIM
capacitor, the CLK shifter's pull-downs are 64 times its loads and flip within the clock edge, the
StrongARM runs from a 1 um by 20 um tail with 100 fF on each output so it regenerates over a few ns
(300 fF since the last entry below), its decision moved to just after the falling edge on a sample
held from td, and the CA reset waits for FIRE through a 10 ns delay. With these and the 1 um td path
of the next entry, the reduced deck ran 20 periods at tt, ss and 0 C, ff and 100 C, and both crossings of the supply at 1.62 and 1.98 V, with no failed solve in 9 of 10 runs
(V1 crossing zero 70 ns before td and at td) and 7 in the tenth (ss, 0 C, 1.98 V), all recovered.

## The td path with 2 um gates moved td by 13 ns

Cause. With every gate at 2 um the path from the ramp comparator to the track-and-hold added about
30 ns, and clockgen_td read td = 247.6, 260.6 and 246.8 ns at tt, slow_cold and fast_hot, a spread
of 13.8 ns against the 5 ns that the calibration budget gives td. With minimum channels on that path
the reduced deck failed a Newton solve at every td event at ff, 100 C and 1.62 V.

Fix. The inverter on the ramp comparator's output and the two gates to TRK have 1 um channels, and
td from the rising edge of CK read 217.7, 223.3 and 219.1 ns at tt, slow_cold and fast_hot. The
square-wave driver, now of 2 um gates, puts the injected edge 24 to 31 ns after CK, and the FSA sees
only that edge in CAL, so clockgen_td now measures td from the injected edge. CA went from 24.4 to
23.3 units, and td reads 216.4, 214.9 and 219.8 ns (T/46.2, T/46.5 and T/45.5) at tt, slow_cold and
fast_hot, outside CI.

## Whole power-up runs after the clock-path fixes

Cause. With the fixes above, whole power-up runs (schematic, gear, reltol 1e-3, KLU, outside CI, the
instrumented ngspice counting failed solves) went through RUN0 and CAL at tt and fast_hot at a 15 ns
step and at tt at reltol 1e-4. Two runs stopped. At tt with a 37 ns step the StrongARM's
regeneration, with 100 fF on each output and a time constant of about 5 ns, fell inside one 37 ns
step in the decision of cycle 52 (525.3 us). At slow_cold with a 15 ns step the run stopped in RUN0
at 140.11 us, 110 ns after a rising edge: the non-overlap delay let P1 rise that late, when the steps
had grown to 8.7 ns, and the gating NANDs and switch drivers behind P1 (2 um gates, about 3 ns each at
ss and 0 C) switched inside one step, with the output chopper's gate drive overshooting to -5.5 V in
the third iteration.

Fix. The StrongARM's output capacitors went from 100 to 300 fF, for a time constant of about 15 ns.
With them the 37 ns run passed every decision and stopped at a td event of cycle 77 (770.2 us), and
on the final netlists (CA of 23.3 units) the `signoff sim` runs at the CI settings went through 150
cycles at tt and at slow_cold, where the late phase edge did not stop it this time, and stopped at
fast_hot at a td event of cycle 68 (680.23 us). The td path's 1 um gates switch inside one step
there. They were 2 um until the td spread called for shorter ones (the entry above), so the td path
needs a faster comparator output that still switches over several steps. Not fixed yet. On the
final netlists the tt run also went through at a 37 ns step (make robust).


## The td path switched inside one solver step at fast_hot

Cause. The 1 um gates from the ramp comparator to TRK switched in well under a nanosecond at ff and
100 C, inside one step, and the fast_hot power-up stopped at a td event of cycle 68 (CI run of
commit adb7563). They were 1 um because four 2 um gates added 30 ns to td and moved it by 13 ns over
the corners when td was taken from the clock edge.

Fix. The four gates are 2 um again, the same count and length as the square-wave driver after CKI,
so their corner shifts cancel in td taken from the injected edge. CA went from 23.3 to 24.6 units,
and clockgen_td reads td = 215.8, 218.3 and 217.7 ns (a spread of 2.5 ns, against 4.9 ns with the
1 um path) at tt, slow_cold and fast_hot (`signoff sim`, schematic). The fast_hot power-up then went
through 150 cycles (`signoff sim` and the CI run of commit d9764d4).

## The peak after calibration was judged at the wrong bias

Cause. The powerup bench's .ac at the calibrated word biased fsa_core from an ideal 1 uA, while the
bias cell gives it 0.82 uA at slow_cold and 1.36 uA at fast_hot, and gm4, so f0, follows that
current. The calibration had found the right word in the whole circuit. At fast_hot both passes
put the zero crossing at td between words 15 and 16, and fsa_core with the bias cell peaks at
1.013 fchop at word 16, but the bench read 0.853. At slow_cold word 8 read 1.108 against 0.979
(.ac runs of the powerup bench's own function on the `signoff sim` netlists, schematic).

Fix. The .ac of the powerup bench instantiates the bias cell, with its other two outputs into
diodes of the sizes that receive them. The fsa_ac block bench keeps its ideal 1 uA.

## The mismatch bench could not start with uic from the settled state

Cause. The settled include holds the netlist nodes only, so with uic every device-internal node
started at zero, and the first step dragged the level shifters, the logic and the core off the
stored state. Of three samples at tt, two stopped at the first time point and the third ran its 40
periods with VREF at 1283 mV.

Fix. The bench keeps the .ic include and drops uic, so ngspice solves the operating point with
every stored node held and only the internal nodes free, and the transient starts from there. The
bench fails when ngspice falls back to a transient operating point or when a level-shifted control
moves by more than half its rail. Without mismatch it reproduced the stored 600.062 mV with a drift
of 0.0002 mV.

## Held-word runs settle more slowly when hot

Cause. The tempco and supply_step benches start from the discharged circuit with the word held.
Their first runs at 45 cycles failed their own settling check at 75 and 100 C, where VREF settled
only by cycle 35 and 41, because the coarse path slews VG far slower than planned when hot
(signoff/pending, coarse_slew).

Fix. Both benches run 65 cycles before their averaging window or supply step, and still fail
when VREF moves by more than 0.1 mV within 5 cycles of the window.

## Side-by-side tempco runs lost their models

Cause. tempco runs its five temperatures side by side in one folder, and every run rewrote the
folder's .spiceinit as it started. A run that read the file while another was writing it loaded no
OSDI models, and ngspice stopped on the unknown PSP model (one temperature at each corner).

Fix. The .spiceinit is written to a temporary file and renamed into place, so a starting run always
reads a whole file.

## The settled include would have gone stale in any other checkout

Cause. The checksum of the settled include covered the netlists' bytes, and xschem writes the
schematic's absolute path into a comment at the top of each netlist, so a clone at another path
computed another checksum and the mismatch bench would have failed every sample as stale in CI.

Fix. The checksum leaves out the comment and blank lines of the SPICE files, and a test checks that
such a comment leaves it alone. A fresh clone under another path then passed the check, and so did
the 30 samples of the CI run of commit d9764d4.

## The integrator held VG against VSS, so a supply step moved VREF by up to 244 mV

Cause. CM ran from the integrator's non-inverting input to VSS, so Ci held VG against VSS while the
core mirrors set their current from VDD - VG. A 50 mV step in 1 us took the one-period mean of
VREF to 433.9 mV at tt and to 847.1 mV at slow_cold (clean-clone CI run of commit 6539f2f).

Fix. CM now runs from INP to VDD, and the integrator has a PMOS input pair with its tail at VDD,
so the input common mode, INN and, through Ci, VG follow the supply. The tail keeps 96 mV or more
above VDSAT with the input common mode 50 mV either side of VR5 at every corner (headroom bench).

## Referenced to VDD, the integrator inputs started far apart and fought the start-up

Cause. CM carries INP up with the supply ramp while nothing conducts, and INN rides VG, which the
start-up pull-down holds low. At bias start INP read 1.61 V and INN 0.82 V at tt. The source-only
Gm5 catch could not pull INP down, and with its 16:1 reference pair and a threshold at 75% of its
tail it gave only 0.45 to 0.95 uA at 140 mV off VR5 at tt and 17 to 47 nA at fast_hot, where the
NMOS threshold mirror runs high against the PMOS tail.

Fix. The catch sinks as well as sources, its pairs are 4:1 with 2 um wide threshold devices at
60% of the tail, and its output mirrors are 128:1. It now gives 2.7 to 6.8 uA at 140 mV off VR5
at every corner and stays off within 60 mV of it (DC sweep of fsa_core with the bias cell).

## The catch's source mirror kept sourcing for tens of cycles after it let go

Cause. Once the excess stopped, the gate of the 128:1 PMOS mirror (0.6 pF) discharged only
through its own diode, which carries no current, so the mirror's current decayed like 1/t. The
Gm5 output common mode then drifted by 1 to 2 mV a cycle for 20 cycles, and VREF drifted with
it by 0.5 mV at tt and 0.9 mV at fast_hot (25-cycle runs from the supply ramp, schematic).

Fix. A 31 nA bleed (MPQG) pulls the mirror gate to VDD, and the threshold sink gives up the same
31 nA. The common mode then settles within a few cycles and VREF holds within 0.01 mV from cycle 11
at tt and cycle 14 at fast_hot in the same runs.

## The Gm5 outputs came down from the catch at 3 mV a cycle

Cause. The output common-mode feedback can only cut the PMOS sources, so the outputs were pulled
down by the 14.5 nA of the Gm5 mirrors alone, 3 mV a cycle on the 40 pF of the integrator inputs.

Fix. Two 62.5 nA sinks (MNB5A/B) hold the outputs, and the PMOS sources are 11:3 of the common-mode
diode. Their mismatch lands before the demodulator, so it is chopped. The common-mode loop's
crossover rose from 0.9 to 6 kHz with 89 degrees of margin (fsa_cmfb).

## A stronger coarse path kept the loop in a limit cycle

Cause. The coarse path's threshold was moved from 90% to 60% of its side's full-clip current
and its output from half to the whole excess, to speed the slew. It then acted inside the loop's
linear range, and VREF kept swinging by about 20 mV from cycle to cycle at tt and slow_cold
(25-cycle runs from the supply ramp).

Fix. The coarse path stays as it was: 110 nA threshold and half the excess.

## A weaker start-up pull-down let the saturated integrator hold VG up at slow_cold

Cause. MS1 was made 1u/2u to cut its leakage at fast_hot. While INP sat above INN after the ramp,
the integrator sourced its full 0.5 uA into VG, and the weaker MS1 let VG settle 70 mV too high at
slow_cold. The core stayed at half its current, and core_start read 78.9 us against the 100 us
limit (full power-up, schematic).

Fix. MS1 is 2u/1u again. Only the clamp MC is 1u/2u, which cut its current at the settled state of
fast_hot from 53 nA to 3 nA (0.42% of the integrator's output current).

## VREF stayed at 925 mV for cycles at fast_hot

Cause. In a 15-cycle run of the netlists of commit 6539f2f at fast_hot, the integrator's INN sat
200 mV above INP after the supply ramp. Nothing could sink the Gm5 outputs back, the NMOS
integrator sank its full output current, and the start-up clamp MC, then 8u/1u, sourced 1.39 uA
into VG, which held VREF at 925 mV. This was what the plan's coarse-slew figure had been reading.

Fix. The two-sided Gm5 output catch brings both inputs to VR5 from the ramp on, and MC is 1u/2u.
Held-word runs at fast_hot settle by cycle 15 (tempco and supply_step in the CI run of commit
557098a), and the clamp carries 2.96 nA at the settled state (headroom bench).

## The demodulator's 1 um switches kept the integrator saturated at slow_cold

Cause. The demodulator after the FSA used the chopper cell, whose 1 um switches were sized for the
core's taps. With them the integrator stayed saturated for several cycles longer at slow_cold than
with 8 um switches in the same place (runs from the supply ramp, schematic); the switches' drive of
the Gm5 inputs at slow_cold was the part that differed.

Fix. The demodulator is its own cell, chopper_out, with 8 um switches; the input chopper keeps
its 1 um switches.

## The loop rang with Gm5 at 20 nS

Cause. The plan sized Gm5 for a crossover near 8 kHz from a loop gain of 50 Gm5/(s Ci). The Gm5
current flows into both integrator inputs, and with CM equal to Ci both halves move VG, so the loop
ran at twice that. An .ac of the integrator at tt, with a current pushed into INP and the same
pulled from INN, reads VG = 2 i/(s Ci) to within 1% up to 10 kHz. With Gm5 at 20 nS (13:2 mirrors)
the one-period VREF overshot its final value by 50.4% of its distance when V1 left its clip at tt
and 41.5% at slow_cold, and after the 50 mV supply step VDD - VG overshot by 51.2% of its first peak
at fast_hot (supply_step at 65 cycles, schematic).

Fix. Three other ratios were run through supply_step at the corners with everything else the same.
At 13:1 (10 nS) every ring figure fell below 3%, but slow_cold settled only by cycle 24 and the
line regulation at fast_hot rose to 1.88 mV/V. At 16:2 (16 nS) fast_hot still rang by 22.3% and tt
settled with 18.6%. At 18:2 (14 nS) the ring figures are 0.3, 0.5 and 10.6% and the settling ones
13.4, 1.7 and 0.9% at tt, slow_cold and fast_hot, and slow_cold settles by cycle 20 (16 to 20 in
tempco over 0 to 100 C), so Gm5 is 18:2. Tying the servo capacitor CSA to VCM instead of VSS, so
that V3 starts near its balance, did not settle slow_cold any sooner and raised the settling
overshoot at tt to 20.2%, so CSA stays on VSS.

## The typical power-up stops at a 37 ns maximum step at a td decision

Cause, as far as found. `make robust` on the present netlists stopped at 480.206 us, the td decision
of cycle 48 in CAL, with 'timestep too small'. The netlists of commit 6539f2f, with the old
integrator and Gm5 stage, stop at the same instant, so the hazard lies in the clock path. The
solver's steps had grown to 24 ns ahead of the decision, and the next step crossed the fall of the
td comparator's output RO and the switching of the gates that drive TRK. That Newton solve failed
and no shorter step recovered. A breakpoint 5 or 10 ns after the last good point let the same deck
through, so the state reached was sound. The clock generator alone with its bias (60 periods) and
clock_stress at 30, 37 and 45 ns, and with 20 mV of supply ripple, went through, so no short deck
reproduces it.

Not fixed. A 2 fF wire estimate on the comparator's tail node TT let tt through at 37 ns, but
slow_cold then stopped at 720.221 us at the td decision of cycle 72, where the netlists without it
ran through. A 6 fF MIM on TT let both through, and was not run further. Both change the step
pattern ahead of the decision rather than the edge itself, so neither is taken. A comparator output
that switches over several steps at any step size is the fix to try. The item stands in
signoff/pending (robust_step).

## The drawn core resonated at 0.3 to 0.6 fchop

Cause. The first layout wired every net on M3 tracks that ran from its devices to a column of M4
trunks right of the rows, and kept the bank switches in a row of their own far below the arrays. The
C-only extraction then put 740 fF of wiring on V1P (236 fF of it to V1N) and 457 fF on V2P, and the
bit lines held 170 to 240 fF each, which stay in series with their units when a switch is off. The
extracted fsa_ac at tt read f0 at 0.34, 0.31 and 0.29 fchop at words 0, 16 and 31, against 1.42,
0.92 and 0.69 on the schematic, and the 74 fF from INJP and INJN to INP swamped the 1.12 fF net
injection.

Fix. Each trunk now runs over the rows near the middle of what it joins, so a track only spans its
own devices. The resonator and input nets get a blank track beside them in every channel and a free
column on either side of their trunk, gates of one net side by side share an M1 bar and one stub,
and the switches sit in the top row under their bank pins. The V1 fixed capacitors went, and the
Krummenacher tails of Gm2 to Gm5 carry 2.17 times their former current, so gm2, gm3 and gm4 rise with
the capacitance that the wiring adds (about 150 fF a node) and gm4^2 = 4 gm2 gm3 still holds. The
extracted fsa_ac at tt now reads f0 at 1.12, 0.93 and 0.81 fchop at words 0, 16 and 31 and a peak gain
of 42.6 dB (`signoff run signoff/fsa_core.toml`, at the commit that adds the layout). The
schematic's peak gain fell from 46.5 to 42.7 dB with it, because gm1 did not change.

## V1 reached the outputs through the catch gates

Cause. With the trunks over the rows, V1N's trunk ran 3 um from QXB's and V1P's 2 um from OUTP's for
about 300 um. The extraction gave 6.2 fF from V1N to QXA and 9 fF from V1P to OUTP, and the catch's
128 um output devices turned the first into current: fsa_ac read Gm5 at 112 nS and +67 degrees at
fchop on the extracted core against 22.8 nS and a few degrees on the schematic. Removing only the
capacitors from V1 to the catch gates brought it back to 27.5 nS.

Fix. The catch gates QX, QY and QZ are quiet nets like V1 and V2, and every quiet trunk runs between
two M4 shields in its free columns, tied by via3 to the supply tracks that they cross. fsa_ac on the
extracted core then read 19.1 nS at -18 degrees at tt.

## The injection capacitors were too small to draw

Cause. The schematic sized the injection pair at 1.42 and 1.14 um sides for a net 1.12 fF. The kit's
DRC refuses a MIM below 1.30 um^2 (MIM.f) and a TopVia1 that the MIM does not enclose (MIM.h), which
Magic's cap_cmim cannot meet below 2 um sides.

Fix. The pair is 2.26 and 2.0 um (8.02 and 6.32 fF). Its net 1.7 fF is half again the former
1.12 fF, because the drawn core's gain is 3.8 dB lower (design review L2), and fsa_ac on the
extracted core reads 197 mV at V1 in CAL at tt. The larger pair adds about 10 fF to each Gm1 gate,
which already holds several pF.

## The 24 um common-mode pairs of Gm5 broke LU.b

Cause. The project's rule check found N+ of MNO5AS, MNO5AR, MNO5BS and MNO5BR up to 24.8 um from the
row's substrate tie, above the 20 um of LU.b, because each was drawn as one 24 um finger.

Fix. Each is drawn as two 12 um fingers. LVS merges them back to the schematic's single device.

## The whole circuit with the drawn core seemed to cost 1.6 times as much a cycle

Cause. The machine, not the core. The tt power-up on the extracted core took 3083 s for 150 cycles
and 17.5 s a cycle over cycles 100 to 150 (`signoff sim`, four runs on 8 cores), against 10.0 to
10.2 s a cycle for the schematic core in runs of five on 8 cores made weeks before. Compared side by
side on the same machine, 30 cycles from the supply ramp with the word held at tt took 499 and 521 s
on the schematic core, 505 s on the schematic from before the core was drawn and 543 s on the first
drawn core's joined extraction (four runs on 8 cores, 828 time points a cycle in each). The drawn
core adds 4 to 9%; the rest of the difference came from the machine. Magic's netlist with every
finger an instance cost 28.6 s a cycle over the first 40 cycles against 20.7 s joined, so the fingers
are joined (make extracted).

Fix. The CI run of commit f758f9e took 6827 s, more than the 100 minutes that CI may take. Half of
its CPU time went to the 30 mismatch samples. They start from the settled state with the word held,
so no td decision and no slewing falls in them, and they now run at a 40 ns maximum step: sample 27
of the clean-clone run of commit 0359fc3 gave 597.12716 mV against 597.12719 mV at 15 ns, the same
drift (77.70 uV) and ripple (486.8 uV), in 500 s against 755 s. A 30-cycle tt run with the word held
from the supply ramp (schematic core) gave the same means over cycles 20 to 30 to 0.3 uV and the same
ripple at 40 ns in 371 s against 499 to 521 s. The CI run of commit e8654f2 then took 102 minutes,
with the samples at 539 to 623 CPU-s each. tempco runs at 40 ns as well: at all three corners its 15
runs gave the VREF means of that CI run to 2 uV, tc_box at 3.902, 17.578 and 10.709 ppm/C against
3.902, 17.585 and 10.705, and the same settling cycles but one (16 against 17 at tt and 100 C), in
2259 to 2312 CPU-s a corner against 3546 to 3561 (`signoff sim`, 15 runs on 8 cores). supply_step
stays at 15 ns: at 40 ns the fast_hot supply step gave the same ring (26.04 against 26.02%) and line
figures, but the settling figure settle_ring moved from 12.5 to 19.3%, because its denominator is
VREF's distance from its final value at the moment V1 leaves its clip, where VREF moves fast, so the
start from the discharged circuit is not resolved well enough at 40 ns (signoff/pending, ci_time).

## The Gm1 neutralization saw 22 fF more from INP than from INN

Cause. In each channel the quiet nets took the tracks nearest the row and the other nets followed in
name order, so the INP track lay 1 um from the F1N track and INN 2 um from it. The extraction put
33.3 fF from INP to F1N against 11.7 fF from INN to F1N, so the dummies no longer cancelled the Gm1
gate-drain coupling on that side.

Fix. A supply track of the row comes next after the quiet nets, which shields them from the tracks
above: INP and INN now see 10.7 and 11.0 fF to F1N and 11.2 and 10.8 fF to F1P. Balancing the
coupling in a copy of the first extraction did not move the fast_hot supply step (26.2% ring and
2.36 mV/V), so this was not the cause of the next failure.

## The loop rang and the line regulation rose at fast_hot with the drawn core

Cause. In the CI run of commit f758f9e, the first with the drawn core in every bench, the 50 mV
supply step at fast_hot gave loop_ring 25.9% (limit 20) and line_reg 2.33 mV/V (limit 2), against
9.1% and 1.35 mV/V for the schematic core and 10.6% and 1.36 mV/V for the schematic from before the
core was drawn (bare supply_step runs at fast_hot with the logic supply at 1.2 V; the first drawn
core gave 26.0% and 2.36 mV/V in the same set-up, within 0.5% of the CI run's 1.32 V). The
demodulator swaps OUTP and OUTN every half period, and their wiring with them, so every femtofarad
on them is switched at 200 kHz. The first layout ran them from the Gm5 output and catch NMOS rows,
ten rows below the Gm5 load and catch PMOS, and put 168 and 176 fF on them, 40 fF between them and
45 fF from OUTN to the bias lines BP and IB. Holding word 01100, the word fast_hot calibrates, instead
of 10000 gave 27.7% and 2.33 mV/V, so the word is not the cause. Removing the couplings to BP and IB
and trimming OUTP to VSS to OUTN's 29.6 fF in a copy of the extraction gave 21.5% and 2.16 mV/V.

Fix, in part. The Gm5 output-stage and catch NMOS rows sit next to the Gm5 rows, and OUTP and OUTN
are quiet nets with blank tracks and shielded trunks. They now carry 115 and 110 fF, 14.8 fF between
them and none to a bias line, and the fast_hot supply step gives 21.3% and 1.85 mV/V (bare run of
the layout of commit e8654f2 at a 40 ns step; 21.2% and 1.83 mV/V in the clean-clone CI run of that
commit). With the rows moved but the outputs routed as before, 153 and 160 fF, it gave 16.2% and
2.25 mV/V. fsa_ac reads Gm5 at fchop as 22.7, 29.4 and 20.7 nS at tt, slow_cold and fast_hot against
19.1, 29.3 and 17.2 nS before, so the lighter outputs raised the loop product, which helps the line
figure and hurts the ring. loop_ring at fast_hot stands in signoff/pending with the three attempts
recorded here.

## At 1.62 V with bcs passives every word tuned above the bank's reach

Cause. To keep f0 in place against the drawn core's wiring, the Krummenacher tails of Gm2 to Gm5
carried 2.17 times their schematic current, 204 nA a unit with 2 um devices. That raised the input
pairs' VSG and the tails' VDSAT, and the fold sinks were left as they were, so the common-mode loops
held V1 about 100 mV and V2 about 165 mV above VCM at tt. With bcs resistors the bias cell gives the
core 1.11 uA at 0 C and 1.40 uA at 100 C, and at ss and 1.62 V the tails then sat 22 to 35 mV below
VDSAT at 0 C and 50 to 110 mV below it at 100 C (operating point of the schematic core). A tail in
triode shunts its pair's degeneration, so gm2 to gm4 rose, and on the extracted core with the bias
cell word 31 tuned to 1.236 fchop at 0 C and 1.358 at 100 C (fsa_range, `signoff sim`). Both SAR
passes would end at 11111 with CAL_ERR set. fsa_peak is judged at tt, slow_cold and fast_hot only,
and fsa_ac biases the core from an ideal 1 uA, so neither saw it.

Runs toward the fix, each on a copy of the extracted netlist with the sizes edited, f0 from the
fsa_range deck and margins from an operating point of the schematic with the same edits:

1. Fold sinks scaled to the raised currents alone (MNF1 2% wider, MNF2 1.5 times): V1 and V2 came
   back near VCM, the tails kept 24 mV at 0 C and -11 mV at 100 C, and word 31 gave 0.943 and 0.973
   fchop. The hot crossing was still in triode and fchop 2.7% inside the range.
2. The Krummenacher inputs and chains at L = 1 um with half the tail current: the tails kept 108 mV
   or more at every corner and crossing, and f0 stayed in place, because gm per unit of current rose
   and the stages' gate capacitance on V1 and V2 halved. V1 lost more of it than V2, so Q fell to
   0.45 to 0.47 until the fixed capacitors on V2 went from 9.96 to 6 um.
3. The bank then spanned 1.51:1 at tt, and fchop lay only 0.5% inside word 31 at ss, 1.62 V, 0 C
   and bcs passives, and 11.5% inside word 0 with ff, 100 C and wcs passives. Bank units of 2.73 um
   in place of 2.49 um (a fifth more capacitance) widen the span to 1.61:1 and leave fchop 8 to
   10% from either end at those two crossings.

Fix. The three steps together are drawn: Gm2 to Gm5 at 1 um with 102 nA tails (204 nA for Gm4),
MNF2 3 um wide, CF2 6 um and bank units of 2.73 um. Gm5 then needed its own change (next entry). On
the extracted core with the bias cell word 31 gives 0.904 fchop at ss, 1.62 V, 0 C and bcs passives
and 0.836 at 100 C, and word 0 gives 1.077 with ff, 1.98 V, 100 C and wcs passives (`signoff run
signoff/crossings.toml`, rows range_high and range_low, on the layout of the commit that widens
Gm5's inputs). The tails keep 118 mV or more above VDSAT at every corner and crossing (headroom
bench). fsa_ac on the extracted core reads 43.99, 43.95 and 43.72 dB at tt, slow_cold and fast_hot,
against 42.66, 41.00 and 42.60 dB before.

## Gm5 at half its tail current slowed the held-word start at slow_cold

Cause. The first version of the fix above made Gm5's input stage a Gm2 unit at 102 nA a tail, so
that Gm5 followed gm4 and the loop's product of Gm5 and the FSA gain stayed within 3%. While V1
clips, though, VG slews at Gm5's whole output current, which fell from 22.7 to 11.3 nA. In the
clean-clone CI run of commit 2a59028 V1 left its clip in cycle 14
instead of 8 at slow_cold, and the held-word runs there settled only by cycle 22 at 0 C, so tempco and
supply_step failed their own check of cycle 20 and tc_box, vref_step, line_reg, settle_ring and
loop_ring had no figure at slow_cold.

Runs, each the tempco deck at slow_cold and 0 C for 35 cycles on an edited copy of the extracted
netlist (settling cycle, Gm5 at tt and its phase at fchop and fast_hot from fsa_ac):

1. Gm5 with 204 nA tails and the 18:2 mirrors: cycle 13, but 30.5 nS.
2. The same with 25:2 mirrors: 22.0 nS, 16.3 nA of output, cycle 18.
3. Chains of narrower devices for more degeneration, 0.2 and 0.25 um (18.7 and 20.7 nS) and
   sixteen of 0.4 um: the kit's DRC deck finds the Metal1 of devices under 0.5 um too small for
   their Via1 (M1.d and V1.c1 among the faults).
4. Chains of 20 devices of 0.5 um: 20.4 nS and cycle 14, but -25.7 degrees at fast_hot and f0 3.3%
   lower, because the longer chains add their gate capacitance to V1.

Fix. Gm5 keeps 204 nA tails and 12 chain devices of 0.5 um, and its inputs are 1.5 um wide, three
times the chain devices, so the degeneration brings Gm5 back to 20.0, 21.1 and 17.6 nS at tt,
slow_cold and fast_hot (-11.3, -2.8 and -18.4 degrees) with 22.7 nA of output. The held-word runs
on this layout settle by cycle 13 at slow_cold and 0 C, 19 at slow_cold and 100 C and 16 at tt and
100 C, against 22, 18 and 19 with the Gm2-unit Gm5. At 100 C the last cycles are a slow approach of
the Gm5 output common mode and of the DC servo, which the Gm5 current does not speed up.
