# ullchopref

ullchopref is a 0.6 V chopper-stabilized bandgap reference in IHP SG13G2 for the thermal-sensor and
droop-monitor ADCs. The core is a current-mode Banba bandgap on the 1.8 V auxiliary rail. Its error
amplifier is a frequency-selective amplifier (FSA) whose resonance is tuned to the 100 kHz chop clock
at power-up by a 5-bit SAR, so the spread of VREF is set by the npn13G2 diodes, the rppd resistors and
the mirror ratios rather than by amplifier offset. The control logic runs on the 1.2 V core rail.

```
 VDD ─┬──────────┬──────────┬────────── bias ──> FSA, integrator, comparator, clockgen
      M1         M2         M3  gates = VG
      │A         │B         ├── VREF ── R3 ── VSS
   R1a┤       R2a┤
 TAPA─┤       TAPB┤   R0          startup (release and over-current clamp) ──> VG
   R1b┤  Q1     R2b┤  Q2
      VSS x128  VSS  x128 (Nx = 8)

 TAPA,TAPB ─> chopper ─> fsa_core: Gm1 ─> V1 (bank) <─Gm2,Gm3─> V2 (bank), DC servo
                              ^ injection caps    │
                                                  ├─> Gm5 ─> chopper ─> integrator ─> VG
                                                  └─> track-and-hold ─> comparator (StrongARM)
 CLK ─> ls_up ─> clockgen (phases, modes, square wave, sample at T/46 in CAL)
 chopref_ctrl (SystemVerilog on VCORE) <── ls_down <── comparator
        └── word[4:0], modes ──> ls_up ──> fsa_core banks, clockgen
```

VREF is the core's own node, M3's current into R3 with CREF (20 pF) beside it. It is unbuffered, so
its output resistance is R3's, 129 k at tt, 141 k at slow_cold and 118 k at fast_hot (an operating
point of R3 at each corner's passives and temperature), and a DC load moves it directly. Drawing
1 uA from VREF lowers it by 129 mV at tt, and 10 nA by 1.3 mV. VREF must drive a
high-impedance input that draws no DC current, such as the gate of an ADC's reference buffer. An
ADC reference input that draws current needs a buffer of its own. The figures under Results hold
with 1 pF beside CREF, the load of the power-up bench.

The power-up runs in three states counted in clock cycles: RUN0 (cycles 0 to 40, loop closed with
word 10000), CAL (40 to 82, integrator held, two SAR passes with inverted injection whose rounded
mean is the word) and RUN (loop closed with the calibrated word, READY at cycle 120). In each
deciding cycle of CAL the comparator's gates hold V1 from td = T/46 after the injected edge, the
StrongARM decides on that sample after the falling edge, and the logic reads its SR latch at the
next rising edge.

The logic counts these cycles from the release of RST_N, which sets its counter to 2, and starts CAL
38 cycles later. RST_N must therefore be released only once VDD is up. If it comes from the core
rail's power-on reset while VDD is still off, CAL runs before the analog part is alive. With CMP
low through CAL, chopref_ctrl ends at word 10000 with CAL_ERR set (an Icarus run of the RTL), and at
slow_cold word 10000 tunes fsa_core to 0.82 fchop with the bias cell (an .ac of the extracted core),
outside fsa_peak's 0.9 to 1.1. The benches hold VCORE up, ramp VDD in 10 us and release RST_N in
cycle 2.

The logic gates of the analog part have 2 um channels and edges of about 1 ns, and the StrongARM
regenerates with a time constant of about 15 ns. This keeps the transient solver's Newton iterations from diverging on the
kit's PSP model, which has no voltage limiting (doc/failures.md), and costs nothing at a 100 kHz
clock.

The integrator is referenced to VDD. Its input pair is PMOS with the tail at VDD, CM holds the
non-inverting input to VDD and Ci runs from VG to the inverting input, so a supply step carries both
inputs and VG with it and leaves the mirrors' VSG alone. The Gm5 outputs, which feed the integrator
through the demodulator, sit at VR5, one core-mirror VSG below VDD. A catch on each output sources
or sinks up to several uA once the output is more than about 60 mV off VR5, and gives at least 2 uA
at 140 mV at every corner, because the supply ramp drags INP up through CM before anything conducts.
Gm5 is 20.0 nS at tt on the extracted core (18:2 mirrors). Its current flows into both integrator
inputs, and with CM equal to Ci both halves move VG, so the loop runs at twice the gain of a single
Ci. What sets the loop is the product of Gm5 and the FSA gain. With the schematic-only core (46.5 dB)
Gm5 was set to 14 nS, because at 20 nS the loop rang after the clip and after a supply step
(doc/failures.md). With the extracted core's 44.0 dB the product lies within 7% of that first
setting. While V1 clips, Gm5's whole output current slews VG, so its input stage keeps Gm4's 204 nA
tails, and inputs three times as wide as its chain devices bring its gm down to the 20 nS.

## Layout

The FSA core is the drawn block (doc/fsa_core_layout.png). design/layout/fsa_core.tcl places the
kit's devices through Magic's generators and wires them by its own coordinates, and
design/layout/fsa_bank.tcl draws the two capacitor arrays. `make gds` writes
build/layout/fsa_core.gds, adds the EXTBlock that Magic leaves out over the rppd bodies
(chopref/extblock.py) and runs the project's own check of two kit rules (chopref/layout_rules.py:
LU.b, N+ within 20 um of a substrate tie, and the wide-metal spacing rules of Metal1 to Metal5 and
TopMetal2). The block is 249 by 557 um (0.139 mm^2).

Each row of devices sits on its own tap strip (a substrate tie under NMOS, an NWell tie under PMOS),
and an M2 stub runs from every terminal up to one M3 track a net in the channel above the row. Gates
of one net side by side share an M1 bar. The tracks meet M4 trunks that run over the rows near the
middle of what each net joins, and VDD and VSS have 2 um trunks right of the rows. From the bottom up
the rows hold the Gm1 block, its tail, the NMOS bias, folds, the PMOS bias and cascodes, Gm4, Gm2
and Gm3 with their series stacks mirrored about each pair, the DC servo, the Gm5 output stage and
catch NMOS, Gm5's input pair, the V1 replica, the catch PMOS and, at the top, the bank switches under
their bit lines. The NMOS rows of the Gm5 outputs sit beside their PMOS rows because the demodulator
swaps OUTP and OUTN every half period, and their wiring capacitance with them. Above a pin channel lie the two bank arrays, the injection capacitors, the VCM bypass, CSA and
the VCM resistor in twelve 50 um segments.

The Gm1 block holds the input pair and its neutralization dummies in three rows of units of two
fingers. Each row is mirror-symmetric and holds four units of each input device and two of each
dummy, and a shorted unit closes each end. Each bank array is an 8 x 8 core of 2.73 um units inside
a ring of dummy units, with the units of each bit of the P and N banks placed in pairs rotated about
the centre. The resonator nodes, the Gm1 inputs, the injection nets and the gates of the output catch
and OUTP and OUTN are quiet nets: each gets a blank track beside it in every channel and an M4 trunk
between two grounded shields, and a supply track of the row lies between them and the other tracks.
Without them the extracted core's f0 sat at 0.3 fchop, V1 reached the outputs through the catch
gates, the Gm1 dummies missed 22 fF of INP's coupling to F1N, and the outputs carried 170 fF each,
40 fF between them, which made the loop ring after a supply step at fast_hot (doc/failures.md).

`make layout` runs `signoff run signoff/fsa_core.toml`: the kit's KLayout DRC deck, LVS and C-only
extraction through signoff, and fsa_ac on the extracted netlist at the three corners. `make extracted`
runs `signoff extract` and joins the fingers of each extracted device into one instance
(chopref/merge_fingers.py), which the benches of both configurations simulate. The joined netlist
gave the same fsa_ac figures as Magic's to the third digit and ran the first 40 cycles of the tt
power-up in 20.7 s a cycle, against 28.6 s for Magic's netlist and 19.0 s for the schematic
(`python3 -m chopref.powerup --cycles 40`, five runs side by side on 8 cores; first layout). The
extraction of the present layout holds 2166 wiring capacitors, 6.17 pF in all. V1P carries 191 fF
and V2P 171 fF of it, and OUTP and OUTN 113 and 107 fF.

| Figure (fsa_ac, extracted core, ideal 1 uA bias) | tt | slow_cold | fast_hot |
|---|---|---|---|
| peak_gain_db (row fsa_gain_extracted, at least 40) | 43.99 | 43.95 | 43.72 |
| f0 over fchop at words 0, 16 and 31 | 1.25, 0.94, 0.77 | 1.28, 0.94, 0.76 | 1.10, 0.85, 0.71 |
| q_run | 0.500 | 0.498 | 0.485 |
| gm5_ns, gm5_phase_deg at fchop | 20.0, -11.3 | 21.1, -2.8 | 17.6, -18.4 |
| cal_v1_mv (V1 in CAL at word 16) | 182 | 181 | 173 |

These come from `signoff run signoff/fsa_core.toml` on the layout of the commit that widens Gm5's
inputs, which ended SIGNOFF PASS with DRC, LVS, extraction, the three fsa_ac runs and the planted
layout fault caught by LVS. The schematic gives 44.05 dB at tt (`signoff sim --schematic`).
The fresh review of the plan as changed for the drawn core found the narrower tuning range and the
smaller calibration signal serious (doc/design_review.rst, L1 to L7).

The Krummenacher stages Gm2 to Gm5 use 1 um devices, with 102 nA a tail in Gm2 and Gm3 and 204 nA
in Gm4 and Gm5. Their gm per unit of current is higher than with 2 um devices at twice the current,
and they hang half the gate capacitance on V1 and V2, so the bank spans more of the node capacitance
and the tails keep 118 mV or more above VDSAT at every corner and crossing (headroom bench,
schematic). With 2 um devices the
tails left saturation at 1.62 V with bcs passives and f0 rose above the bank (doc/failures.md).

The bias cell sets gm4 and so f0, and its current runs from 0.82 uA at slow_cold to 1.40 uA at ss,
1.62 V and 100 C with bcs passives. fsa_range runs the extracted core with the bias cell in place,
as the power-up's peak_ratio does, and prints f0 at both ends of the bank. Its rows range_high and
range_low in signoff/crossings.toml hold word 31 at or below 1.1 fchop and word 0 at or above 0.9
fchop at the five crossings, so the SAR can reach fsa_peak's window there. fchop lies inside the
span by 7.7% or more at every corner and crossing.

| Corner | Process, supply, temperature, passives | f0 over fchop at word 0 | at word 31 |
|---|---|---|---|
| tt | tt, 1.8 V, 27 C, typical | 1.235 | 0.768 |
| slow_cold | ss, 1.62 V, 0 C, wcs | 1.113 | 0.664 |
| fast_hot | ff, 1.98 V, 100 C, bcs | 1.341 | 0.866 |
| slow_cold_high | ss, 1.98 V, 0 C, wcs | 1.131 | 0.674 |
| fast_hot_low | ff, 1.62 V, 100 C, bcs | 1.321 | 0.853 |
| fast_wcs | ff, 1.98 V, 100 C, wcs | 1.077 | 0.640 |
| slow_bcs | ss, 1.62 V, 0 C, bcs | 1.397 | 0.904 |
| slow_bcs_hot | ss, 1.62 V, 100 C, bcs | 1.291 | 0.836 |

The crossings come from `signoff run signoff/crossings.toml` and the three corners from `signoff sim
signoff/ullchopref.toml fsa_range`, on the layout of the commit that widens Gm5's inputs.

## Results

The figures below come from the clean-clone CI run of commit e8654f2, the first in which every
whole-circuit bench and every block bench that holds fsa_core simulates the extraction of the
present layout. The other cells are schematics with junction areas. The whole-circuit benches run at
gear, reltol 1e-3, KLU and a 15 ns maximum step, and the mismatch samples at 40 ns (CPU time below).
The run took 102 minutes (6124 s) on 8 cores and ended `SIGNOFF OPEN` on ullchopref, with loop_ring
at fast_hot and the model's row open in signoff/pending, and `SIGNOFF PASS` on fsa_core.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| vref_typ (mV) | 594 to 606 | 599.97 | | | powerup |
| vref_corners (mV) | 585 to 615 | 599.97 | 602.64 | 597.40 | powerup |
| chop_ripple (mVpp) | at most 1 | 0.037 | 0.030 | 0.067 | powerup |
| settle (cycles) | at most 120 | 5 | 84 | 8 | powerup |
| fsa_peak (f0 over fchop at the calibrated word) | 0.9 to 1.1 | 0.993 | 0.958 | 1.012 | powerup |
| calibrated word, CAL_ERR, READY cycle | | 01000, 0, 120 | 00101, 0, 120 | 01110, 0, 120 | powerup |
| core_start (us) | at most 100 | 5.77 | 6.70 | 8.45 | powerup |
| bias_start (us) | at most 100 | 9.24 | 10.48 | 8.23 | powerup |
| idd (uA) | at most 100 | 64.80 | 54.45 | 84.17 | powerup |
| vref_sigma (mV) | at most 3.0 | 2.00 | | | mismatch |
| vref_sigma_stretch (mV, stretch) | at most 1.5 | 2.00 | | | mismatch |
| tc_box (ppm/C) | at most 80 | 3.90 | 17.58 | 10.70 | tempco |
| loop_ring (%) | at most 20 | 1.14 | 1.02 | 21.22 (pending) | supply_step |
| vref_step (mV, project row) | at most 5 | 0.746 | 0.733 | 0.787 | supply_step |
| line_reg (mV/V, project row) | at most 2 | 0.087 | 0.109 | 1.834 | supply_step |
| settle_ring (%, project row) | at most 20 | 3.51 | 0.65 | 6.06 | supply_step |
| fsa_gain (dB) | at least 40 | 42.66 | 41.00 | 42.60 | fsa_ac |
| fsa_hand (%) | at most 20 | 3.54 | 14.43 | 2.89 | fsa_ac |
| cmfb_pm (deg) | at least 60 | 78.3 | 88.9 | 75.0 | fsa_cmfb |
| integrator_pm (deg) | at least 60 | 85.9 | 85.5 | 96.0 | integrator_ac |
| noise (uVrms, stretch) | at most 10 | 10.87 | 11.31 | 10.39 | noise |

fsa_gain_extracted in signoff/fsa_core.toml read the same 42.66, 41.00 and 42.60 dB, and the planted
layout fault was caught by LVS. The planted circuit fault gm4_tail_decimal was caught by fsa_gain.
The noise figure is the .noise estimate of the noise bench with a noiseless bench amplifier in place
of the chopped loop. It misses its stretch target because of the 1/f noise of the core mirrors M2,
M3 and M1, which the chopper does not reach.

At tt V1 clips for a few cycles while the catch and the coarse path bring the Gm5 outputs and VG to
their levels, and VREF is within 0.5% of its final mean from cycle 5. At slow_cold VREF comes up from
below and its cycle means are within 0.5% from cycle 10, but the hand-over from CAL to RUN at cycle
82 lifts them by up to 2.7 mV over cycles 82 to 84, so settle reads 84, as tt did in the run of
commit 0359fc3. The calibrated words sit low in the bank at
tt and slow_cold, because the real bias current moves f0 against the process (design review L1).
The power-up prints INP and INN of the integrator at bias start (1.63 and 0.93 V at tt, 1.59 and
0.70 V at slow_cold, 1.48 and 1.15 V at fast_hot) and the peak of VREF's cycle means during start-up
(729.2, 603.0 and 980.1 mV). doc/powerup_tt.png, doc/powerup_slow_cold.png and
doc/powerup_fast_hot.png plot the three power-ups of that run (`python3 -m chopref.plot_powerup`).

fsa_peak is taken from an .ac of fsa_core at the calibrated word with the bias cell in place,
because the bias current sets gm4 and so f0, and it runs from 0.82 uA at slow_cold to 1.36 uA at
fast_hot. The fsa_ac block bench biases the core from an ideal 1 uA, so its f0_ratio figures differ
from the power-up's at the same word (doc/failures.md).

The mismatch bench starts each sample from the settled typical state that `make settled` writes
(benches/settled_tt.ic, generated, with the checksum of the netlists it came from). It holds word
10000 and averages VREF over periods 30 to 40. The 30 samples gave 2.00 mV about a mean of 599.95 mV
(VREF from 595.64 to 602.89 mV), and no sample moved by more than 0.055 mV between periods 20 to 30
and 30 to 40. The DC of V2 lay within 52 mV of zero in 27 samples, as on the schematic core (design
review R4), but read +312.7, +241.5 and -201.4 mV in samples 19, 22 and 28 (signoff/pending,
v2_servo).

tempco runs the whole circuit from the discharged state with word 10000 held at 0, 25, 50, 75 and
100 C for 35 cycles each and averages VREF over the last 10. At tt VREF read 599.80, 599.96, 599.97,
599.83 and 599.73 mV, at slow_cold 602.64, 603.07, 603.34, 603.49 and 603.70 mV, and at fast_hot
598.04, 598.04, 597.89, 597.61 and 597.40 mV at the five temperatures. VREF stayed within 0.1 mV of
its final mean from cycle 13, 13, 14, 15 and 17 at tt, 13, 14, 16, 17 and 18 at slow_cold and 9, 10,
11, 12 and 13 at fast_hot. The bench fails a run that moves later than cycle 20.

supply_step settles the loop for 35 cycles with the word held, steps the supply by 50 mV in 1 us
(down at 1.8 V, toward 1.8 V at 1.62 and 1.98 V) and records 30 cycles more. The integrator carries
VG with the supply, so the one-period mean of VREF moved by only 0.75, 0.73 and 0.79 mV at tt,
slow_cold and fast_hot, against 166 mV at tt when the integrator held VG against VSS (design review
R23). VDD - VG first moves by 0.182, 0.169 and 0.185 mV, and ring_pct is the overshoot past its final
value as a share of that first peak. At fast_hot it overshoots by 0.039 mV, 21.2% of the first peak,
against 9.1% on the schematic core. The demodulator switches the Gm5 outputs with their wiring every
half period, and moving and shielding them brought the figure down from 25.9% while the line
regulation fell below its limit (doc/failures.md; signoff/pending, loop_ring). In the same runs'
settling from the discharged circuit V1 leaves its clip in cycle 3, 8 and 5, and the one-period
VREF then overshoots its final value by 3.5, 0.6 and 6.1% of its distance at that moment.

The design review's runs of this part were made outside CI on the schematic and are in
doc/design_review.rst: the power-up entering CAL with a 20 mV tap error calibrated the same word
(R4), the start-up releasing at half current settled by cycle 19 (R7), and the headroom bench finds
the Gm5 output common-mode tails, the V1 fold sinks and the catch tails at slow_cold below the plan's
50 mV margin (R5, signoff/pending).

The other benches printed these figures (schematic, `signoff sim`, outside CI). clockgen_td and
comparator_os are the `make corners` runs of commit d9764d4, and the bias cell, clock path, comparator
and level shifters have not changed since. headroom ran on the netlists of the commit that widens
Gm5's inputs.

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| td_ratio (td from the injected edge over the period) | 0.02158 (215.8 ns) | 0.02183 (218.3 ns) | 0.02177 (217.7 ns) | clockgen_td |
| injection_delay_ns (CK to the injected edge) | 25.3 | 32.0 | 24.3 | clockgen_td |
| nonoverlap_ns (chopper phases) | 61.2 | 79.0 | 57.0 | clockgen_td |
| cmpck_after_fall_ns (falling edge to CMPCK) | 12.2 | 15.9 | 11.3 | clockgen_td |
| vos_mv (comparator offset, no mismatch) | below 0.001 | below 0.001 | below 0.001 | comparator_os |
| headroom_mv (least VDS - VDSAT, core and FSA) | 53.9 | 25.3 | 55.2 | headroom |
| integrator_headroom_mv (input pair tail, CM at VR5) | 146.3 | 129.9 | 185.5 | headroom |
| the same with the input CM 50 mV above and below | 112.0, 180.7 | 95.9, 164.1 | 151.3, 219.8 | headroom |
| clamp_na (start-up clamp at the settled state) | 0.039 | 0.002 | 2.96 | headroom |
| clamp share of the integrator's 511, 413 and 706 nA output current (%) | 0.008 | 0.0005 | 0.42 | headroom |

`make crossings` runs the block benches at five crossings of the ranges that the specification
allows (signoff/crossings.toml): ss at 0 C and 1.98 V, ff at 100 C and 1.62 V, ff with wcs passives
at 100 C and 1.98 V, and ss with bcs passives at 1.62 V, at 0 C and at 100 C. fsa_ac and fsa_cmfb
ran at all five on the extracted core of the commit that widens Gm5's inputs
(`signoff sim`, outside CI). The peak gain stayed between 43.55 and 43.93 dB with an ideal 1 uA bias
and cmfb_pm between 73.7 and 77.3 degrees. fsa_cmfb puts the V1 common mode at up to 0.461 V (ss,
0 C, 1.98 V), above the 0.42 V that the plan keeps for the PMOS Krummenacher inputs, and the
headroom bench still gives their tails 118 mV or more at every crossing. The other benches ran at
the first four crossings before the integrator was referenced to VDD and Gm5 was changed, and have
not been repeated. integrator_pm stayed between 83.4 and 107.9 degrees (the NMOS integrator then),
td between 213.9 and 220.1 ns and the comparator offset below 0.006 mV, and ramp_start (30 us from
the supply ramp) and clock_stress (20 periods of the clock path) went through at all four. The
tuning range with the bias cell at every crossing is in the table under Layout.

`make robust` ran once on the netlists of commit 557098a, outside CI. Its first run, the tt
power-up at a 37 ns maximum step, stopped with 'timestep too small' at 480.206 us, the td decision
of cycle 48, and make ended there (signoff/pending, robust_step; doc/failures.md). The netlists of
commit 6539f2f stop at the same instant. The remaining commands of the target were then run one by
one. The tt power-up at reltol 1e-4 went through in 3776 s with VREF at 599.994 mV, word 01100,
CAL_ERR 0 and READY in cycle 120, the same as at the CI setting (599.994 mV). ramp_start at tt ended
with VREF at 682.9 mV and VG at 912.9 mV after 30 us, and clock_stress ran its 20 periods at tt,
slow_cold and fast_hot.

### Logic

chopref_ctrl (rtl/chopref_ctrl.sv) counts clock cycles from reset and steps through RUN0, CAL and
RUN. It drives the mode outputs from registers and runs the two passes of the SAR during CAL. Its
testbench (benches/logic/chopref_ctrl_tb.sv) puts it beside a model of the comparator's decision on
the FSA phase (benches/logic/fsa_phase_model.sv). The model decides td after the chop edge whether
the trial word lies below a target word, with the sense inverted for the inverted injection and a
comparator offset in LSB added. Outside the decisions it toggles its output at random in half the
cases, so a logic that read the comparator without cmp_en would fail.

The testbench checks every output a quarter cycle after each rising edge, from cycle 3 to cycle 130.
It covers 12 targets from 0.2 to 31.6 LSB and 5 offsets from -2.3 to +1.7 LSB, 60 calibrations in
all, and three runs with CAL_OVR high that change CAL_IN at cycle 90. It checks HOLD, EQ, FLOAT, INJ,
POL and CMP_EN against the schedule, READY from cycle 120, each trial word of both passes, the rounded
mean from cycle 81, and CAL_ERR after a pass that ends at 00000 or 11111. The expected words come
from closed forms rather than from a second SAR: a pass ends on the largest word for which its
decision keeps the bit. No target plus or minus an offset falls on a whole word, where the
comparator's input would be zero. The reset test (benches/logic/chopref_ctrl_reset_tb.sv) asserts
reset with every input and the clock unknown, then releases it at a random point and drives random
inputs for 150 cycles, 20 times over, and counts every sample with an unknown output.

`python3 -m chopref.logic` runs both in Icarus, and signoff runs it as the bench logic. The figures
below come from `signoff sim signoff/ullchopref.toml logic` and the fault from `signoff run
signoff/ullchopref.toml --only faults`, on commit e0e6c08, which adds the testbenches.

| Figure | Value | Row |
|---|---|---|
| checks, failures | 72576, 0 | logic_bench (at most 0) |
| reset_samples, reset_unknowns | 3080, 0 | logic_reset (at most 0) |
| planted fault logic_second_pass (the second pass keeps its bit on the comparator without inverting it) | 5910 failures | caught by logic_bench |

### Logic flow

chopref_ctrl goes through the kit's stock OpenROAD flow for ihp-sg13g2 with the settings in
flow/chopref_ctrl/. The flow loads the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell libraries
together and repairs timing at both, and the SDC derates every cell and net by 5% (late +5%, early
-5%), which both corners read. The core is 105.6 by 105.8 um because the power ring needs 100 um or
more, and the cells take 33% of it. Fill cells go in before detailed routing, so the router's count
covers the filled rows. The figures below are from the bench flow (`signoff sim`), which runs
`python3 -m chopref.flow`.

| Figure | slow | fast |
|---|---|---|
| setup_slack_ns (row flow_setup, at least 0) | 98.53 | 99.43 |
| hold_slack_ns (row flow_hold, at least 0) | 0.384 | 0.130 |
| worst clocked setup path (cmp to word[3]) | 3996.6 ns | 3998.5 ns |

The router ends with no violation (row flow_drc), and the block holds 264 cells in 3741 um^2. The
setup figure is set by the reset's bound of 100 ns to the clear pins, and the clocked paths have
about 4 us to spare. Hold is closest on cal_err, which feeds itself back at the fast corner.

## Using it

The project needs ngspice 45 with the IHP SG13G2 OSDI models under `$PDK_ROOT`, xschem, Magic, Icarus
Verilog 13, OpenROAD-flow-scripts with Yosys and OpenROAD (under /opt/orfs/flow, or `$FLOW_HOME`),
Python 3 with NumPy and the klayout module (and matplotlib for the plots), and `signoff`, the
sign-off command of this machine. Only a last line
of `SIGNOFF PASS` from `signoff run` on signoff/ullchopref.toml, signoff/fsa_core.toml and signoff/crossings.toml means the design is signed off. While
items stand in signoff/pending the verdict is `SIGNOFF OPEN`.

| Command | What it does |
|---|---|
| `make gds` | draws the FSA core with Magic (build/layout/fsa_core.gds) and runs the project's check of LU.b and the wide-metal spacing rules on it |
| `make extracted` | `signoff extract` of the drawn core, with its fingers joined into one instance a device (build/extracted/fsa_core_merged.spice), the netlist that every bench simulates |
| `make layout` | the above, then `signoff run signoff/fsa_core.toml`: the kit's DRC deck, LVS, extraction and fsa_ac on the extracted core at the three corners |
| `make typ` | builds the netlists and the cosimulation, then runs the whole reference at typical for 150 cycles and prints VREF, start-up times, READY, CAL_ERR, the calibrated word, its FSA peak and the run's time a chop period from `rusage`, with a line every 10 cycles on the terminal that gives the cycle, VREF and the state (RUN0, CAL, RUN) while it runs (about 30 minutes on one core) |
| `make flow` | takes chopref_ctrl through the kit's stock OpenROAD flow in build/flow and prints the worst setup and hold slack over the slow and fast corners and the detailed router's violation count (about 3 minutes on one thread) |
| `make test` | the pytest tests, then `signoff run` on the three configurations (the CI job) |
| `make corners` | `signoff run` on the three configurations, then clockgen_td, comparator_os, headroom and fsa_range at the three corners through `signoff sim` |
| `make settled` | the 60-cycle typical power-up with the word held that writes benches/settled_tt.ic, the start of the mismatch bench, run through `signoff sim` so that it has the mismatch bench's netlist with the extracted core; run it and commit the include after any change to a cell, the layout, the top or the logic |
| `make robust` | the tt power-up at a 37 ns maximum step and at reltol 1e-4, ramp_start, and clock_stress at the three corners; outside CI |
| `make crossings` | the block benches at five crossings of the supply, temperature and process ranges (signoff/crossings.toml); outside CI |
| `python3 -m chopref.plot_powerup WAVES --out PNG --vcore V` | plots a power-up record such as doc/powerup_tt.png |
| `python3 -m chopref.mismatch --group hbt` | the mismatch bench with the mismatch of one device family only (hbt, mos, res or cap), for the budget table |

Netlists are written from the xschem schematics under design/ by make and are not committed. Three
schematics (bias and integrator, the clocking cells, fsa_core) are typed out by the generators in
design/, which hold the reason for each size. The logic runs inside the whole-circuit benches through
ngspice's d_cosim with Icarus.

## CPU time

Each run uses one ngspice thread. This ngspice build's `rusage` reports elapsed time, which is the
CPU time of a run only on a core of its own, so the command benches also read their children's CPU
time from the operating system where they can. The clean-clone CI run of commit e8654f2 took
102 minutes (6124 s) on 8 cores, more than the 100 minutes that CI may take (signoff/pending,
ci_time). Its spec check took 5864 s with up to 20 simulations at once, and the logic flow bench ran
beside it for part of the time. The same machine ran the schematic-core CI of commit b185494 in 68
minutes, and 30 held-word cycles at tt cost the same within 4 to 9% on the schematic and extracted
cores when run side by side (doc/failures.md), so most of the rise comes from the load on the
machine. The mismatch samples, which start settled with the word held, run at a 40 ns maximum step,
which gives the same figures, and tempco does too from the commit after that run, where its 15 runs
cost 2259 to 2312 CPU-s a corner with the same figures (doc/failures.md).

| Bench | Runs | Cost in the CI run of commit e8654f2 |
|---|---|---|
| powerup | 3 | 3236, 3346 and 3237 s elapsed at tt, slow_cold and fast_hot (19.5, 20.5 and 19.7 s a cycle over cycles 100 to 150 on the loaded machine) |
| mismatch | 30 | 539 to 623 CPU-s a sample for 40 periods at a 40 ns step, 17475 CPU-s in all (843 to 1067 s a sample at 15 ns in the run of commit 0359fc3) |
| tempco | 3 x 5 | 3561, 3560 and 3546 CPU-s for the five temperatures of tt, slow_cold and fast_hot at 35 cycles each and 15 ns, run side by side (about 1700 s elapsed a run) |
| supply_step | 3 | 1146, 1129 and 1120 CPU-s for 65 cycles at tt, slow_cold and fast_hot |
| fsa_ac, fsa_cmfb, integrator_ac, noise | 3 each | not timed one by one in this run; 46, 256 and 46 s (fsa_ac) and 59, 541 and 69 s (fsa_cmfb) elapsed at tt, slow_cold and fast_hot in the run of commit 557098a |
| faults | 1 and 1 | 114 s (ullchopref) and 14 s (fsa_core) |
| logic | 1 | under 2 s (Icarus), not yet in a CI run |

The flow bench runs Yosys and OpenROAD on one thread. Two runs through `signoff sim`, beside a CI
run on the same 8 cores, took 2.1 and 2.8 CPU-minutes in 2.2 and 2.9 minutes elapsed. Detailed
routing takes about half of that time.

The plan allows 6 CPU-s a period and 20 CPU-minutes for a 150-cycle power-up. Both are missed, and
signoff/pending records three attempts: a 37 ns maximum step (7.6 s a cycle at tt, the run of commit
adb7563, which the present netlists no longer pass, signoff/pending robust_step), a 40 ns step with
the word held (8.7 s a cycle over 30 cycles from the supply ramp at tt, no failed Newton solve), and
a 100 ns step, which stopped in the supply ramp at 4.36 us when the core came alive at VDD = 0.78 V.
At 40 ns a RUN cycle at tt takes 427 steps: 220 in the 200 ns after the two clock edges, where the
phases, switch drivers and shifters switch, and 207 at the maximum step. Each step costs about 3.5
Newton iterations of 4.8 ms, 81% of it in device load (about 670 PSP devices and 256 HBT instances),
so 6 s a period needs fewer than about 360 steps a period, which the clock edges alone nearly use
up.

## Documents

- doc/failures.md: each design failure met so far, with its cause and fix.
- doc/vref_temperature.png, doc/vref_mismatch.png and doc/fsa_calibrated.png: VREF over temperature
  at the three corners (tempco, word 10000 held), the 30 mismatch samples, and the FSA's .ac at the
  word that each corner calibrated (powerup), all from the clean-clone CI run of commit e8654f2
  through `python3 -m chopref.plot_datasheet build/signoff/ullchopref/spec`.
- doc/fsa_core_layout.png: the drawn FSA core, from `python3 -m chopref.plot_layout build/layout/fsa_core.gds --out doc/fsa_core_layout.png --width 400`.
- doc/design_review.rst: the findings of the plan's review and the test or run that covers each.
