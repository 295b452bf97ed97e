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

## Results

Every figure below comes from schematic netlists (no block is drawn yet) and names the run that made
it. The rows are those of signoff/ullchopref.limits.toml. Rows that are not met or not yet measured
are listed in signoff/pending with their reason.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| fsa_gain (dB) | at least 40 | 46.47 | 46.45 | 45.93 | fsa_ac |
| fsa_hand (%) | at most 20 | 2.10 | 1.84 | 4.10 | fsa_ac |
| cmfb_pm (deg) | at least 60 | 74.8 | 77.0 | 73.1 | fsa_cmfb |
| integrator_pm (deg) | at least 60 | 84.0 | 83.4 | 108.7 | integrator_ac |
| vref_typ (mV) | 594 to 606 | 600.058 | | | powerup |
| idd (uA) | at most 100 | 62.46 | | | powerup |
| vref_corners (mV) | 585 to 615 | 600.058 | 599.961 | stops at 680.23 us | powerup |
| chop_ripple (mVpp) | at most 1 | 0.006 | 26.159 | stops | powerup |
| settle (cycles) | at most 120 | 21 | 145 | stops | powerup |
| core_start (us) | at most 100 | 5.74 | 6.67 | stops | powerup |
| bias_start (us) | at most 100 | 8.95 | 10.13 | stops | powerup |
| fsa_peak (f0 over fchop at the calibrated word) | 0.9 to 1.1 | 1.003 | 1.140 | stops | powerup |
| calibrated word, CAL_ERR, READY cycle | | 01100, 0, 120 | 00111, 0, 120 | stops | powerup |
| vref_sigma, tc_box, loop_ring | see the limits | not run | not run | not run | mismatch, tempco, supply_step |
| noise (uVrms, stretch) | at most 10 | 10.86 | 627.9 (see below) | 10.38 | noise |

The power-up figures come from the clean-clone CI run of commit adb7563 (gear, reltol 1e-3, KLU,
15 ns maximum step), and so do the block rows. The noise figure is the .noise estimate of the noise
bench with a noiseless bench amplifier in place of the chopped loop. Its operating point starts from the settled core's node voltages. At slow_cold it gives 627.9 uVrms from
an operating point that converges, which has not been examined (design review R18).

The power-up goes through its 150 cycles at tt and slow_cold with the installed ngspice. The runs
used to stop at random with 'timestep too small', after one Newton solve diverged on the kit's PSP
model, which has no voltage limiting, and the retries restarted from the diverged values. The clock
path was the cause (doc/failures.md): minimum-length gates switching inside one solver step,
floating stack nodes, and latches that regenerated late in a long step. With 2 um logic, stack
capacitors, a slow StrongARM that decides after the falling edge on a sample held from td, and a
delayed CA reset, the runs at tt and slow_cold go through. At fast_hot the run still stops at a td
event in CAL (680.23 us), so the rows judged at every corner stand pending. At slow_cold the loop
does not settle in RUN0: VREF sits near 1.0 V with V1 clipped until RUN, and settles only by cycle
145, so settle and chop_ripple miss there (doc/failures.md). Its calibration lands on a word whose
peak sits at 1.140 fchop, outside the 0.9 to 1.1 of fsa_peak, which has not been examined yet.

doc/powerup_tt.png plots the tt power-up from a `signoff sim` run of the same netlists and
settings, whose figures match the CI run's: the over-current clamp holds VREF near 1.1 V while the
Gm5 outputs reach their common mode, V1 clips while the coarse path brings VG up, VREF settles by cycle
20, V1 swings about 150 mV either way in CAL, the first SAR pass searches 16, 8, 12, 14, 13 and the
second 16, 8, 12, 10, 11, and the rounded mean leaves the word at 12.

`make robust` ran the tt power-up of commit adb7563 again (outside CI). At a 37 ns maximum step it
went through in 1256 s (7.6 s a cycle in RUN) with VREF at 600.058 mV, 0.006 mVpp of ripple, settle
at 21 cycles, the same word 01100 and the same peak at 1.003 fchop. At reltol 1e-4 it went through in
2898 s (18.6 s a cycle) with VREF at 600.055 mV, 0.006 mVpp of ripple, settle at 21 cycles and the
same word and peak, so reltol 1e-3 moves the mean VREF by 0.003 mV.

The other benches printed these figures (schematic, `signoff sim`, outside CI):

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| td_ratio (td from the injected edge over the period) | 0.02164 (216.4 ns) | 0.02149 (214.9 ns) | 0.02198 (219.8 ns) | clockgen_td |
| td_first_ratio (first enabled cycle) | 0.02161 | 0.02136 | 0.02196 | clockgen_td |
| injection_delay_ns (CK to the injected edge) | 24.8 | 31.4 | 23.9 | clockgen_td |
| nonoverlap_ns (chopper phases) | 61.2 | 79.0 | 57.1 | clockgen_td |
| cmpck_after_fall_ns (falling edge to CMPCK) | 12.2 | 15.9 | 11.3 | clockgen_td |
| vos_mv (comparator offset, no mismatch) | below 0.001 | below 0.001 | below 0.001 | comparator_os |

## Using it

The project needs ngspice 45 with the IHP SG13G2 OSDI models under `$PDK_ROOT`, xschem, Icarus
Verilog 13, Python 3 with NumPy, and `signoff`, the sign-off command of this machine. Only a last line
of `SIGNOFF PASS` from `signoff run` on signoff/ullchopref.toml and signoff/fsa_core.toml means the design is signed off. While
items stand in signoff/pending the verdict is `SIGNOFF OPEN`.

| Command | What it does |
|---|---|
| `make typ` | builds the netlists and the cosimulation, then runs the whole reference at typical for 150 cycles and prints VREF, start-up times, READY, CAL_ERR, the calibrated word, its FSA peak and the run's time a chop period from `rusage` (about 30 minutes on one core) |
| `make corners` | `signoff run` on both configurations in signoff/, then clockgen_td and comparator_os at the three corners through `signoff sim` |
| `make robust` | the tt power-up at a 37 ns maximum step and at reltol 1e-4, the short start-up deck ramp_start, and clock_stress (clockgen, comparator and shifters for 20 periods) at the three corners; outside CI |
| `make test` | the pytest tests of the measurement helpers, then `signoff run` on both configurations |
| `python3 -m chopref.plot_powerup` | plots build/run/powerup.txt into doc/powerup_tt.png |

Netlists are written from the xschem schematics under design/ by make and are not committed. Three
schematics (bias and integrator, the clocking cells, fsa_core) are typed out by the generators in
design/, which hold the reason for each size. The logic runs inside the whole-circuit benches through
ngspice's d_cosim with Icarus.

## CPU time

Each run uses one ngspice thread. The times below are the span of each run's folder in the
clean-clone CI run of commit adb7563 (33 minutes in all on 8 cores, with two power-up runs of
`make robust` sharing the machine).

| Bench | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| fsa_ac | 26 | 91 | 31 |
| fsa_cmfb | 31 | 168 | 23 |
| integrator_ac | 1 | 4 | 3 |
| noise | 1 | 1 | 0 |
| powerup | 1813 | 1822 | 831 (to its stop) |

The planted fault reran fsa_ac at the three corners in 86 s.

The power-up deck prints its cost from ngspice's `rusage` (this ngspice build reports elapsed time,
which for one thread on a core of its own is its CPU time). In the `signoff sim` runs of the committed
netlists the tt run took 1794 s for 150 cycles, 10.4 s a cycle over cycles 100 to 150, slow_cold
took 1733 s (11.3 s a cycle), and fast_hot 819 s to its stop at 680.23 us. In the CI run of commit
adb7563 they printed 1804 s (11.7 s a cycle) at tt and 1799 s (11.6 s a cycle) at slow_cold. The
plan allows 6 CPU-s a period and 20 CPU-minutes a run, so the cost stays pending. On the same
netlists the short decks go through (`signoff sim`, outside CI): ramp_start (30 us from the ramp,
no logic) at tt, and clock_stress (clockgen, comparator and shifters for 20 periods) at the three
corners.

## Documents

- doc/failures.md: each design failure met so far, with its cause and fix.
- doc/design_review.rst: the findings of the plan's review and the test or run that covers each.
