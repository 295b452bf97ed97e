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
      VSS  x64  VSS    x512

 TAPA,TAPB ─> chopper ─> fsa_core: Gm1 ─> V1 (bank) <─Gm2,Gm3─> V2 (bank), DC servo
                              ^ injection caps    │
                                                  ├─> Gm5 ─> chopper ─> integrator ─> VG
                                                  └─> comparator (StrongARM)
 CLK ─> ls_up ─> clockgen (phases, modes, square wave, comparator clock at T/46)
 chopref_ctrl (SystemVerilog on VCORE) <── ls_down <── comparator
        └── word[4:0], modes ──> ls_up ──> fsa_core banks, clockgen
```

The power-up runs in three states counted in clock cycles: RUN0 (cycles 0 to 40, loop closed with
word 10000), CAL (40 to 82, integrator held, two SAR passes with inverted injection whose rounded
mean is the word) and RUN (loop closed with the calibrated word, READY at cycle 120).

## Results

Every figure below comes from schematic netlists (no block is drawn yet) and names the bench that
made it. The rows are those of signoff/ullchopref.limits.toml. Rows that are not met or not yet
measured are listed in signoff/pending with their reason.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| fsa_gain (dB) | at least 40 | 46.47 | 46.45 | 45.93 | fsa_ac |
| fsa_hand (%) | at most 20 | 2.10 | 1.84 | 4.10 | fsa_ac |
| cmfb_pm (deg) | at least 60 | 74.8 | 77.0 | 73.1 | fsa_cmfb |
| integrator_pm (deg) | at least 60 | 84.2 | 83.4 | 103.8 | integrator_ac |
| vref_typ, vref_corners, chop_ripple, settle, fsa_peak, core_start, idd, bias_start | see the limits | not yet | not yet | not yet | powerup |
| vref_sigma, tc_box, loop_ring | see the limits | not run | not run | not run | mismatch, tempco, supply_step |
| noise (uVrms, stretch) | at most 10 | 10.78 | operating point fails | 10.31 | noise |

These figures come from the clean-clone CI run of commit 23af8b8 on the schematic netlists. The noise
figure is the .noise estimate of the noise bench with a noiseless bench amplifier in place of the
chopped loop.

The power-up bench is built (`make typ`) but is not yet part of `signoff run`, so its rows stand in
signoff/pending. No 150-cycle run with the logic has gone through yet: the runs with the logic
active stopped with "timestep too small" at a clock edge or at the td comparator's decision, after 10
to 270 us (doc/failures.md).

One clean-clone CI run of an earlier commit (08cebf2) went through all 150 cycles at tt, but with the
logic not running, because of a path bug since fixed: the word stayed at 00000, no CAL took place, and
CAL_OUT read 00000. Its figures (schematic, tt, about 80 minutes on one core) show the analog loop on
its own:

| Figure | Value | Row limit |
|---|---|---|
| vref_mv, mean of cycles 130 to 150 | 601.32 | 594 to 606 |
| ripple_mvpp | 0.0053 | at most 1 |
| settle_cycles | 19 | at most 120 |
| core_start_us | 5.75 | at most 100 |
| bias_start_us | 8.95 | at most 100 |
| idd_ua | 62.9 | at most 100 |
| peak_ratio at word 00000 | 1.405 | 0.9 to 1.1 (no calibration ran) |

A run with the logic active (tt, schematic, maximum step 45 ns) went into CAL before it stopped at
cycle 47 with "timestep too small" at the td comparator's decision. Up to there it read as planned.
HOLD rose at the edge that starts cycle 40 and held VG at 919.47 mV and VREF at 601.70 mV. With the
gates equalized and then floated, V1 swung about 153 mV either way with the injected square wave. The
first decision, in cycle 43, cleared bit 4 and the trial word went from 10000 to 01000, the right way
for an FSA that resonates at 0.914 fchop with word 10000 (fsa_ac).

doc/powerup_tt.png plots that run. The core starts as VDD ramps, the over-current clamp holds VREF
near 1.07 V while the Gm5 outputs reach their common mode, V1 clips for about 15 cycles while the coarse
path brings VG up, and VREF settles by cycle 19. The same commit's fast_hot run stopped at cycle 77
with VREF at 597.3 mV, and its slow_cold run stopped at 4.9 us.

## Using it

The project needs ngspice 45 with the IHP SG13G2 OSDI models under `$PDK_ROOT`, xschem, Icarus
Verilog 13, Python 3 with NumPy, and `signoff`, the sign-off command of this machine. Only a last line
of `SIGNOFF PASS` from `signoff run signoff/ullchopref.toml` means the design is signed off. While
items stand in signoff/pending the verdict is `SIGNOFF OPEN`.

| Command | What it does |
|---|---|
| `make typ` | builds the netlists and the cosimulation, then runs the whole reference at typical for 150 cycles (about 80 CPU-minutes) and prints VREF, start-up times, the calibrated word and its FSA peak |
| `make corners` | `signoff run` over signoff/ullchopref.toml: every bench at tt, slow_cold and fast_hot |
| `make test` | the pytest tests of the measurement helpers, then `signoff run` |
| `python3 -m chopref.plot_powerup` | plots build/run/powerup.txt into doc/powerup_tt.png |

Netlists are written from the xschem schematics under design/ by make and are not committed. Three
schematics (bias and integrator, the clocking cells, fsa_core) are typed out by the generators in
design/, which hold the reason for each size. The logic runs inside the whole-circuit benches through
ngspice's d_cosim with Icarus.

## CPU time

Each run uses one ngspice thread. The times below are the span of each run's folder in one clean-clone
CI run (`.ci/run`, 5.4 minutes in all, 13 CPU-minutes, with one unrelated ngspice run sharing the 8
cores). The planted fault reruns fsa_ac at the three corners in 92 s.

| Bench | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| fsa_ac | 36 | 100 | 41 |
| fsa_cmfb | 43 | 179 | 33 |
| integrator_ac | 5 | 14 | 9 |
| noise | 11 | 225 (its operating point fails) | 10 |

The power-up costs about 32 CPU-s a clock cycle at tt: its 150-cycle tt run in the CI run of commit
08cebf2 took about 80 minutes on one core, against the plan's 15 (doc/failures.md).

## Documents

- doc/failures.md: each design failure met so far, with its cause and fix.
- doc/design_review.rst: the findings of the plan's review and the test or run that covers each.
