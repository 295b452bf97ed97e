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
