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
regenerates over a few ns. This keeps the transient solver's Newton iterations from diverging on the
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
| vref_typ, vref_corners, chop_ripple, settle, fsa_peak, core_start, idd, bias_start | see the limits | stops in CAL | stops in CAL | stops in CAL | powerup |
| vref_sigma, tc_box, loop_ring | see the limits | not run | not run | not run | mismatch, tempco, supply_step |
| noise (uVrms, stretch) | at most 10 | 10.86 | 627.9 (see below) | 10.38 | noise |

The block rows come from the clean-clone CI run of commit c3bbf11. The noise figure is the .noise
estimate of the noise bench with a noiseless bench amplifier in place of the chopped loop. Its
operating point now starts from the settled core's node voltages; from VG alone it failed at tt and
the transient fallback found the state with the mirrors off (0.15 uVrms in the CI run of commit
1599756). At slow_cold it gives 627.9 uVrms from an operating point that converges, which has not
been examined (design review R18).

The power-up bench runs in `signoff run` at the three corners, and with the installed ngspice none of
its runs reaches cycle 150. At the setting it uses (gear, reltol 1e-3, KLU, 15 ns maximum step) the
runs since the fixes in doc/failures.md go through the supply ramp and stop with 'timestep too small',
mostly in CAL at a td crossing and sometimes at a clock edge. The CI runs of commits 1599756 and
c3bbf11 both stopped at 480.2 us at tt, in the second decision cycle, at 450.2 us at slow_cold at a td
crossing, and at 350.0 us at fast_hot at a clock edge in RUN0. An ngspice-45 copy built with
per-iteration prints showed that each stop is one diverged Newton attempt that the retries then restart
from (doc/failures.md). Up to the stop the runs read as planned.
One run outside CI with the trapezoidal method and a 10 ns step (tt, installed ngspice, 2758 s)
reached cycle 150 with VREF at 600.06 mV, 0.004 mVpp of ripple and settle at 20 cycles, but its first
StrongARM decision was resolved inside one time step to the wrong state and the calibration railed
(CAL_ERR = 1, word 11110, peak at 0.698 fchop, doc/failures.md).
Over cycles 30 to 40 (RUN0, word 10000, tt) VREF is 600.05 mV with 0.010 mVpp of chop ripple and IDD is
62.3 uA (schematic, runs outside CI at reltol 1e-3 and 1e-4, trap and gear).

The same netlists went through all 150 cycles with that ngspice copy changed to restore the last
accepted solution before each retry. Those runs are diagnostics, not sign-off, since the simulator is
not the installed one (gear, reltol 1e-3, KLU, 50 ns step, 355 to 459 restores a run):

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| vref_mv, mean of cycles 130 to 150 | 594 to 606 (tt), 585 to 615 | 600.05 | 599.92 | 597.03 |
| ripple_mvpp | at most 1 | 0.004 | 26.5 | 0.013 |
| settle_cycles | at most 120 | 20 | 143 | 24 |
| core_start_us | at most 100 | 5.74 | 6.67 | 4.86 |
| bias_start_us | at most 100 | 8.95 | 10.14 | 7.96 |
| idd_ua | at most 100 (tt) | 62.3 | 51.2 | 80.8 |
| READY cycle, CAL_ERR | | 120, 0 | 120, 0 | 120, 0 |
| calibrated word | | 01111 | 01000 | 01001 |
| peak_ratio at that word | 0.9 to 1.1 | 0.935 | 1.110 | 0.999 |

At slow_cold the loop did not settle in RUN0 and VREF sat near 1.0 V until RUN (doc/failures.md), so
settle and ripple miss there. doc/powerup_tt.png plots the tt run: the over-current clamp holds VREF
near 1.1 V while the Gm5 outputs reach their common mode, V1 clips while the coarse path brings VG up,
VREF settles by cycle 20, V1 swings about 150 mV either way in CAL, the first pass searches down from
16 to 13 and the second up to 17, and the word ends at 15.

The other benches printed these figures (schematic, `signoff sim`, outside CI):

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| td_ratio (td over the period) | 0.02193 (219.3 ns) | 0.02219 (221.9 ns) | 0.02195 (219.5 ns) | clockgen_td |
| td_first_ratio (first enabled cycle) | 0.02189 | 0.02204 | 0.02193 | clockgen_td |
| vos_mv (comparator offset, no mismatch) | -0.005 | -0.001 | -0.015 | comparator_os |

## Using it

The project needs ngspice 45 with the IHP SG13G2 OSDI models under `$PDK_ROOT`, xschem, Icarus
Verilog 13, Python 3 with NumPy, and `signoff`, the sign-off command of this machine. Only a last line
of `SIGNOFF PASS` from `signoff run` on signoff/ullchopref.toml and signoff/fsa_core.toml means the design is signed off. While
items stand in signoff/pending the verdict is `SIGNOFF OPEN`.

| Command | What it does |
|---|---|
| `make typ` | builds the netlists and the cosimulation, then runs the whole reference at typical for 150 cycles and prints VREF, start-up times, READY, CAL_ERR, the calibrated word, its FSA peak and the run's time a chop period from `rusage`; with the installed ngspice it stops in CAL (above) |
| `make corners` | `signoff run` on both configurations in signoff/, then clockgen_td and comparator_os at the three corners through `signoff sim` |
| `make robust` | the tt power-up at a 37 ns maximum step and at reltol 1e-4, and the short start-up deck ramp_start; outside CI, not yet run on these netlists |
| `make test` | the pytest tests of the measurement helpers, then `signoff run` on both configurations |
| `python3 -m chopref.plot_powerup` | plots build/run/powerup.txt into doc/powerup_tt.png |

Netlists are written from the xschem schematics under design/ by make and are not committed. Three
schematics (bias and integrator, the clocking cells, fsa_core) are typed out by the generators in
design/, which hold the reason for each size. The logic runs inside the whole-circuit benches through
ngspice's d_cosim with Icarus.

## CPU time

Each run uses one ngspice thread. The times below are the span of each run's folder in the
clean-clone CI run of commit c3bbf11 (14.4 minutes in all on 8 cores, with two unrelated ngspice runs
sharing the machine).

| Bench | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| fsa_ac | 31 | 106 | 26 |
| fsa_cmfb | 33 | 170 | 25 |
| integrator_ac | 2 | 6 | 4 |
| noise | 1 | 1 | 1 |
| powerup (to its stop) | 671 | 626 | 491 |

The planted fault reran fsa_ac at the three corners in 92 s.

The power-up deck prints its cost from ngspice's `rusage` once it reaches its end (this ngspice build
reports elapsed time, which for one thread on a core of its own is its CPU time). Up to its stop the
tt run spent 585.8 s of analysis time on 48 cycles in the CI run of commit 1599756, 12.2 s a cycle with
the ramp and CAL included (663.3 s in the shared run of c3bbf11, 10.9 s a cycle outside CI), against 6 CPU-s a period and 20 CPU-minutes a run that the plan
allows. With the trapezoidal method and a 50 ns step
it took 5.6 CPU-s a cycle (245 s for 44 cycles), and the diagnostic 150-cycle runs above took 1027 to
1064 s each. The short start-up deck ramp_start (30 us from the ramp, no logic) goes through at tt.

## Documents

- doc/failures.md: each design failure met so far, with its cause and fix.
- doc/design_review.rst: the findings of the plan's review and the test or run that covers each.
