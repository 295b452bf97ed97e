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

The power-up runs in three states counted in clock cycles: RUN0 (cycles 0 to 40, loop closed with
word 10000), CAL (40 to 82, integrator held, two SAR passes with inverted injection whose rounded
mean is the word) and RUN (loop closed with the calibrated word, READY at cycle 120). In each
deciding cycle of CAL the comparator's gates hold V1 from td = T/46 after the injected edge, the
StrongARM decides on that sample after the falling edge, and the logic reads its SR latch at the
next rising edge.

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
Gm5 is about 14 nS (18:2 mirrors). Its current flows into both integrator inputs, and with CM equal
to Ci both halves move VG, so the loop runs at twice the gain of a single Ci. At 20 nS it rang after
the clip and after a supply step (doc/failures.md).

## Results

Every figure below comes from schematic netlists (no block is drawn yet) and names the run that made
it. The rows are those of signoff/ullchopref.limits.toml. Rows that are not met or not yet measured
are listed in signoff/pending with their reason.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| vref_typ (mV) | 594 to 606 | 600.04 | | | powerup |
| vref_corners (mV) | 585 to 615 | 600.04 | 602.70 | 597.11 | powerup |
| chop_ripple (mVpp) | at most 1 | 0.012 | 0.009 | 0.011 | powerup |
| settle (cycles) | at most 120 | 18 | 10 | 35 | powerup |
| fsa_peak (f0 over fchop at the calibrated word) | 0.9 to 1.1 | 0.995 | 0.979 | 1.013 | powerup |
| calibrated word, CAL_ERR, READY cycle | | 01100, 0, 120 | 01000, 0, 120 | 10000, 0, 120 | powerup |
| core_start (us) | at most 100 | 5.74 | 6.67 | 4.86 | powerup |
| bias_start (us) | at most 100 | 8.96 | 10.13 | 7.96 | powerup |
| idd (uA) | at most 100 | 62.50 | 52.56 | 81.05 | powerup |
| vref_sigma (mV) | at most 3.0 | 2.00 | | | mismatch |
| tc_box (ppm/C) | at most 80 | 6.49 | 16.07 | 17.17 | tempco |
| loop_ring (%) | at most 20 | 0.002 | 0.007 | 0.023 | supply_step |
| fsa_gain (dB) | at least 40 | 46.47 | 46.45 | 45.93 | fsa_ac |
| fsa_hand (%) | at most 20 | 2.10 | 1.84 | 4.10 | fsa_ac |
| cmfb_pm (deg) | at least 60 | 74.8 | 77.0 | 73.1 | fsa_cmfb |
| integrator_pm (deg) | at least 60 | 84.0 | 83.4 | 108.7 | integrator_ac |
| noise (uVrms, stretch) | at most 10 | 10.87 | 11.31 | 10.39 | noise |

Every figure in the table comes from the clean-clone CI run of commit d9764d4 at the CI settings of
the whole-circuit benches (gear, reltol 1e-3, KLU, 15 ns maximum step), and the `signoff sim` runs
of the same netlists made beforehand gave the same values where they ran. The noise figure is the .noise estimate
of the noise bench with a noiseless bench amplifier in place of the chopped loop. It misses its
stretch target because of the 1/f noise of the core mirrors M2, M3 and M1, which the chopper does not
reach.

doc/powerup_tt.png, doc/powerup_slow_cold.png and doc/powerup_fast_hot.png plot the three power-ups.
At tt the over-current clamp holds VREF near 1.0 V while the Gm5 outputs reach their common mode, V1
clips while the coarse path brings VG up, and VREF settles by cycle 18. In CAL V1 swings about
150 mV either way, the first SAR pass searches 16, 8, 12, 14, 13 and the second 16, 8, 12, 10, 11,
and the rounded mean leaves the word at 12. At slow_cold VREF settles by cycle 10 and the word is 8.
At fast_hot the start is slow: VREF stays near 925 mV through cycle 10 with V1 clipped, and settles
by cycle 35 (signoff/pending, coarse_slew). Both passes there put the zero crossing at td between
words 15 and 16, and the rounded mean is 16. In every deciding cycle at slow_cold and fast_hot the
comparator clock gave one pulse and TRK one hold, with no runt.

fsa_peak is taken from an .ac of fsa_core at the calibrated word with the bias cell in place,
because the bias current sets gm4 and so f0, and it runs from 0.82 uA at slow_cold to 1.36 uA at
fast_hot. The fsa_ac block bench biases the core from an ideal 1 uA, so its f0_ratio figures differ
from the power-up's at the same word (doc/failures.md).

The mismatch bench starts each sample from the settled typical state that `make settled` writes
(benches/settled_tt.ic, generated, with the checksum of the netlists it came from). It holds word
10000 and averages VREF over periods 30 to 40. In the CI run the 30 samples gave 2.00 mV about a
mean of 600.18 mV (VREF from 595.73 to 603.28 mV), with every drift between periods 20 to 30 and 30 to
40 below 0.03 mV, which shows that 40 periods suffice. The DC of V2 ranged from -60.1 to +33.7 mV,
against -0.95 mV without mismatch (design review R4), and a run with the MOS mismatch alone gave
-14.3 mV, so it comes mostly from the MOS.

tempco runs the whole circuit from the discharged state with word 10000 held at 0, 25, 50, 75 and
100 C for 65 cycles each and averages VREF over the last 10. At tt VREF read 599.86, 600.02, 600.02,
599.84 and 599.63 mV and at slow_cold 602.69, 603.12, 603.40, 603.52 and 603.66 mV at the five
temperatures, and at fast_hot 598.12, 598.12, 597.93, 597.56 and 597.10 mV. VREF settled by cycle 40
at tt and 100 C and by cycle 49 at slow_cold and 100 C, one cycle inside the bench's own check,
which fails a run that moves by more than 0.1 mV after cycle 50 (signoff/pending, coarse_slew).
supply_step settles the loop for 65 cycles with the word held, steps the supply by 50 mV (down at
1.8 V, toward 1.8 V at 1.62 and 1.98 V) and reads the overshoot of VDD - VG past its final value.
VDD - VG returns without crossing its final value at every corner, so ring_pct stays below 0.03%.
The step itself moves VREF far: VDD - VG takes most of the step, because the integrator holds VG
against VSS, so a 50 mV step at tt took VREF to about 436 mV before the loop brought it back within
0.1 mV in about 12 cycles. No row judges that excursion, and it is the first thing a supply-
referenced integrator would improve.

The design review's runs of this part were made outside CI on the schematic and are in
doc/design_review.rst: the power-up entering CAL with a 20 mV tap error calibrated the same word
(R4), the start-up releasing at half current settled by cycle 19 (R7), and the headroom bench finds
two tails at slow_cold below the plan's 50 mV margin (R5, signoff/pending).

The other benches printed these figures (schematic, `signoff sim`, outside CI, `make corners`):

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| td_ratio (td from the injected edge over the period) | 0.02158 (215.8 ns) | 0.02183 (218.3 ns) | 0.02177 (217.7 ns) | clockgen_td |
| injection_delay_ns (CK to the injected edge) | 25.3 | 32.0 | 24.3 | clockgen_td |
| nonoverlap_ns (chopper phases) | 61.2 | 79.0 | 57.0 | clockgen_td |
| cmpck_after_fall_ns (falling edge to CMPCK) | 12.2 | 15.9 | 11.3 | clockgen_td |
| vos_mv (comparator offset, no mismatch) | below 0.001 | below 0.001 | below 0.001 | comparator_os |
| headroom_mv (least VDS - VDSAT, core and FSA) | 52.4 | 25.3 | 52.3 | headroom |
| integrator_headroom_mv | 269.9 | 40.8 | 286.4 | headroom |

`make crossings` ran the block benches at four crossings of the ranges that the specification
allows (signoff/crossings.toml): ss at 0 C and 1.98 V, ff at 100 C and 1.62 V, ff with wcs passives
at 100 C and 1.98 V, and ss with bcs passives at 0 C and 1.62 V. Every bench ran. fsa_gain stayed
between 45.83 and 46.43 dB, cmfb_pm between 73.4 and 76.9 degrees, integrator_pm between 83.4 and
107.9 degrees, td between 213.9 and 220.1 ns, and the comparator offset below 0.006 mV. ramp_start
(30 us from the supply ramp) and clock_stress (20 periods of the clock path) went through at all
four. Two figures leave the plan's margins there: the V1 common mode of fsa_cmfb reads 0.454 V at ss,
0 C and 1.98 V and V2's reads 0.427 V with ff and wcs passives, against the 0.42 V that the plan
keeps for the PMOS Krummenacher inputs, while their loops keep 73 degrees or more. With the bias
cell in place fsa_core tunes from 1.21 to 0.56 fchop with ff and wcs passives and from 1.61 to 0.81
fchop with ss and bcs passives, so fchop stays inside the tuning range at both.

`make robust` ran the tt power-up of commit adb7563 again (outside CI), before the Gm5 catch and td
path changes, and has not been repeated on the present netlists. At a 37 ns maximum step it went
through in 1256 s (7.6 s a cycle in RUN) with VREF at 600.058 mV and the same word 01100, and at
reltol 1e-4 in 2898 s with VREF at 600.055 mV and the same word, so reltol 1e-3 moved the mean VREF
by 0.003 mV.

## Using it

The project needs ngspice 45 with the IHP SG13G2 OSDI models under `$PDK_ROOT`, xschem, Icarus
Verilog 13, Python 3 with NumPy, and `signoff`, the sign-off command of this machine. Only a last line
of `SIGNOFF PASS` from `signoff run` on signoff/ullchopref.toml and signoff/fsa_core.toml means the design is signed off. While
items stand in signoff/pending the verdict is `SIGNOFF OPEN`.

| Command | What it does |
|---|---|
| `make typ` | builds the netlists and the cosimulation, then runs the whole reference at typical for 150 cycles and prints VREF, start-up times, READY, CAL_ERR, the calibrated word, its FSA peak and the run's time a chop period from `rusage` (about 30 minutes on one core) |
| `make test` | the pytest tests, then `signoff run` on both configurations (the CI job) |
| `make corners` | `signoff run` on both configurations, then clockgen_td, comparator_os and headroom at the three corners through `signoff sim` |
| `make settled` | the 60-cycle typical power-up with the word held that writes benches/settled_tt.ic, the start of the mismatch bench; run it and commit the include after any change to a cell, the top or the logic |
| `make robust` | the tt power-up at a 37 ns maximum step and at reltol 1e-4, ramp_start, and clock_stress at the three corners; outside CI |
| `make crossings` | the block benches at four crossings of the supply, temperature and process ranges (signoff/crossings.toml); outside CI |
| `python3 -m chopref.plot_powerup WAVES --out PNG --vcore V` | plots a power-up record such as doc/powerup_tt.png |
| `python3 -m chopref.mismatch --group hbt` | the mismatch bench with the mismatch of one device family only (hbt, mos, res or cap), for the budget table |

Netlists are written from the xschem schematics under design/ by make and are not committed. Three
schematics (bias and integrator, the clocking cells, fsa_core) are typed out by the generators in
design/, which hold the reason for each size. The logic runs inside the whole-circuit benches through
ngspice's d_cosim with Icarus.

## CPU time

Each run uses one ngspice thread. This ngspice build's `rusage` reports elapsed time, which is the
CPU time of a run only on a core of its own, so the command benches also read their children's CPU
time from the operating system where they can. The clean-clone CI run of commit d9764d4 took
84 minutes on 8 cores (574 CPU-minutes), with up to 20 simulations at once.

| Bench | Runs | Cost in the CI run |
|---|---|---|
| powerup | 3 | 1866, 1842 and 1866 s elapsed at tt, slow_cold and fast_hot (10.7 s a cycle over cycles 100 to 150) |
| mismatch | 30 | 411 to 495 CPU-s a sample for 40 periods, 13631 CPU-s in all |
| tempco | 3 x 5 | 4032, 3977 and 4056 CPU-s for the five temperatures of tt, slow_cold and fast_hot, run side by side |
| supply_step | 3 | 1111, 1094 and 1071 CPU-s for 95 cycles at tt, slow_cold and fast_hot |
| fsa_ac, fsa_cmfb, integrator_ac, noise | 3 each | 41, 216 and 41 s (fsa_ac), 66, 485 and 59 s (fsa_cmfb), 4 s or less (integrator_ac, noise) at tt, slow_cold and fast_hot, elapsed on the loaded machine |

The plan allows 6 CPU-s a period and 20 CPU-minutes for a 150-cycle power-up. Both are missed, and
signoff/pending records three attempts: a 37 ns maximum step (7.6 s a cycle at tt, the run of
commit adb7563), a 40 ns step with the word held (8.7 s a cycle over 30 cycles from the supply ramp
at tt, no failed Newton solve), and a 100 ns step, which stopped in the supply ramp at 4.36 us when
the core came alive at VDD = 0.78 V. At 40 ns a RUN cycle at tt takes 427 steps: 220 in the 200 ns
after the two clock edges, where the phases, switch drivers and shifters switch, and 207 at the
maximum step. Each step costs about 3.5 Newton iterations of 4.8 ms, 81% of it in device load (about
670 PSP devices and 256 HBT instances), so 6 s a period needs fewer than about 360 steps a period,
which the clock edges alone nearly use up.

## Documents

- doc/failures.md: each design failure met so far, with its cause and fix.
- doc/design_review.rst: the findings of the plan's review and the test or run that covers each.
