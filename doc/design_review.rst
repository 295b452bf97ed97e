Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
Each finding R1 to R12 came with a failing case worked through by hand calculation, and the plan was
fixed before any circuit was drawn. A second review measured the first cut's whole-circuit run and
read the revised plan (R13 to R22). A third review read the plan with the comparator behind a
track-and-hold and 2 um logic (C1 and C2). A fourth review read the netlists and waveforms of the
clean-clone CI run of commit 6539f2f, and a fresh reviewer then read the revised plan (R23 to R30).
Once the FSA core was drawn, a fresh reviewer read the plan as changed for the extracted core (L1 to
L7), and a run of the drawn core at the crossings found X1. The last column names the bench figure, test or run that
covers the finding and what it gave. Where that run belongs to a later part of the work, the entry says so,
and the item stands in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - VREF sigma at tt: with all three mirrors and the R1a/R1b against R2a/R2b ratio counted, the budget
       came to 2.89 mV, so 30 samples exceed 3 mV about one time in three.
     - serious
     - Q1 64 and Q2 512 separate npn13G2 units, mirrors of about 3000 um2 at 0.3 V overdrive, core rppd
       at w = 6 um. Budget 2.16 mV, now 2.02 mV with the split of R16.
     - Row vref_sigma (mismatch bench, 30 seeds in CI). ``python3 -m chopref.mismatch --group
       hbt|mos|res|cap`` keeps the kit's mismatch sections of one device family only. One sample of
       each (seed 1, tt, outside CI, schematic) gave 600.745 mV with the HBTs alone, 599.501 mV with
       the MOS alone and 600.194 mV with the resistors alone, against 600.062 mV without mismatch.
       A 30-sample sigma of each group, to set beside the budget, has not been run.
   * - R2
     - Every corner: 0.25 pF a node at gm4 = 0.15 uS resonates at 48 kHz at the smallest word, so the SAR
       rails.
     - serious
     - gm4 = 0.3 uS and 0.24 pF a node at resonance, parasitics included; hand model uses w0 = gm4/(2C).
     - fsa_ac figures f0_ratio_w0, f0_ratio_w16 and f0_ratio_w31 at every corner; row fsa_peak.
   * - R3
     - Floating Gm1 gates: Cgd feedback halves Q during CAL, the zero crossing moves from 207 to 165 ns
       and the search lands near 0.87 fchop.
     - serious
     - Cross-coupled dummy PMOS of Gm1's size neutralize Cgd; td is derived from the CAL-state .ac.
     - fsa_ac figure q_cal (must stay above 0.4); row fsa_peak.
   * - R4
     - Power-up at slow_cold or fast_hot: CAL froze a few mV of tap error, the gyrator's DC gain clipped
       V2 and every decision took one sign.
     - serious
     - Gates joined to TAPA for one cycle before floating, slow differential DC servo on V1 and V2, RUN0
       until cycle 40.
     - mismatch bench figure v2_dc_mv. The tt power-up of commit 9ec3ae7 with a 20 mV source in
       series with TAPA at the input chopper from cycle 39.9 to 82.1 (outside CI, schematic) calibrated
       the same word 01100 as without it, with CAL_ERR low. VREF moved by 1.9 mV while VG was held and
       reached 606.6 mV in cycle 84 as RUN took over; the run stopped at cycle 86, so its settling
       was not followed.
   * - R5
     - slow_cold: Gm1 at an inversion coefficient of 36 leaves its tail 0.1 V.
     - serious
     - Gm1 near an inversion coefficient of 8 at about 14 uA a side, 0.28 V for the tail.
     - The headroom bench (``make corners``, outside CI) prints the least VDS - VDSAT over the core
       and FSA devices from two operating points, the core loop closed by a bench amplifier and the
       FSA, bias and integrator at its taps and VG. On commit edf19dd, whose exclusions follow the
       PMOS catch, it reads 52.4, 25.3 and 52.3 mV at tt, slow_cold and fast_hot. At slow_cold the tails
       of the Gm5 output common-mode pairs (MNTO5A/B, 25.3 mV) and the integrator's tail (MNT,
       40.8 mV) stay saturated but miss the plan's 50 mV, because their pairs' gates sit at VR5, 0.70 V
       there. Open (signoff/pending).
   * - R6
     - fast_hot: a td from rppd current into cmim runs 19 to 34% short, so the search lands at 1.12 to
       1.14 fchop. The window around the old 205 ns target was not symmetric.
     - serious
     - td = 217 ns, the middle of the window, made in clockgen as 1/46 of the period from a capacitor
       ratio.
     - clockgen_td bench figure td_ratio at every corner; row fsa_peak.
   * - R7
     - A start-up that releases at half current, held from cycle 12 to 54, slews VREF about 3 mV a cycle
       and settles between cycles 124 and 152.
     - serious
     - Start-up releases well above half the final current, RUN0 until cycle 40, and Gm5 has a coarse
       path that moves VG at 1 mV/us or faster while V1 clips.
     - Row settle. The tt power-up of commit 9ec3ae7 with the start-up's release resistor doubled, so
       that it lets go at about half the final current (outside CI, schematic), settled at cycle 19
       against 18 without the change, with VREF at 600.038 mV, word 01100 and CAL_ERR low. The
       first whole-circuit runs showed that the coarse path at 5 mV/us drove a limit cycle, so it now
       moves VG near 1 mV/us (doc/failures.md).
   * - R8
     - Every corner in RUN: Gm5 on V2 demodulates to -0.018 of the wanted gain, with the wrong sign.
     - serious
     - Gm5 senses V1, the bandpass output.
     - fsa_ac figure gm5_phase_deg (within 20 degrees of zero); the powerup rows.
   * - R9
     - tt, vref_sigma: an .op with the chopper frozen leaves about 130 mV at VREF, which takes about 41
       periods to remove.
     - serious
     - Each sample starts from the operating point with VG set by .ic to the typical settled value.
     - mismatch bench figure drift_mv for every sample (below 0.1 mV).
   * - R10
     - fast_hot with a 30 mV comparator offset: one pass clips at 31, the mean puts f0 at 1.12 fchop.
     - moderate
     - StrongARM sized for sigma(Vos) below 3 mV; a pass ending at 00000 or 11111 sets CAL_ERR.
     - comparator_os bench: -0.005, -0.001 and -0.015 mV without mismatch at tt, slow_cold and fast_hot
       (outside CI); the 30-sample run and the logic bench case in which one pass rails belong to later
       parts and are not built.
   * - R11
     - The CPU budgets contradicted each other: 150 cycles at 4.5 s a period exceed 10 minutes.
     - moderate
     - selft=0 on the core npn13G2 units, calibration .ac inside the powerup bench, 15 CPU-minutes for
       the power-up.
     - The README's CPU times, taken from the CI run. The power-up cost 12.2 CPU-s a cycle at tt up to
       its stop in CI, and no 150-cycle run goes through with the installed ngspice (R13, R14).
   * - R12
     - A separate calibration bench runs its own search, so a fault in the power-up's search could pass.
     - moderate
     - The powerup bench runs the .ac of fsa_core at the word its own calibration left on CAL_OUT.
     - Row fsa_peak, whose figure is powerup.peak_ratio.
   * - R13
     - tt, RUN0: 19 CPU-s a chop period (576 HBTs, 7.1 ms a Newton iteration, 560 steps a period).
     - serious
     - 256 HBT instances, KLU, reltol 1e-3 for the chopped transients after a tolerance check.
     - Measured here: the 256 units left the load per iteration at 5.7 ms (the PSP devices take most of
       it), and a 4-cycle deck from the ramp cost 88 s at reltol 1e-4 with Sparse and 31 s at 1e-3 with
       KLU. Over cycles 30 to 40 (RUN0, tt) reltol 1e-3 and 1e-4 gave 600.049 and 600.055 mV and
       ripples of 0.010 and 0.011 mV (trap), 600.053 and 600.055 mV (gear), within the 0.05 and 0.1 mV
       asked, so 1e-3 with KLU is kept, and the whole tt power-up at 1e-4 gave the same word and VREF
       within 0.003 mV (make robust). With the 2 um logic the tt power-up costs 11.7 CPU-s a cycle in
       RUN and 1804 s for 150 cycles (CI run of commit adb7563), so the 6 CPU-s and 20 CPU-minute
       budgets are missed (signoff/pending).
   * - R14
     - Random 'timestep too small' stops whose named device is not the cause.
     - serious
     - Find the structural cause with a short reproducer and mend it.
     - Causes found and mended: VCORE PMOS wells at VDD, the comparator's SR latch and the td fire latch
       resolving while VDD ramps, td events outside CAL, the fire latch inside a step, and a NAND order
       (doc/failures.md). An instrumented ngspice showed every remaining stop to be one diverged Newton
       attempt that the retries restart from. A second reproducer, clock_stress (clockgen, comparator
       and shifters, 20 periods), counted failed solves at nearly every clock edge and td event and
       led to the clock-path fixes: 2 um logic, stack capacitors, the decision moved after the
       falling edge on a held sample, a slow StrongARM and a delayed CA reset (doc/failures.md). The
       power-up at the chosen setting went through 150 cycles at tt and slow_cold and stopped at
       fast_hot at a td event at 680.23 us (CI run of commit adb7563). With the td path back at 2 um
       gates it goes through at all three corners (`signoff sim` runs of commit 9ec3ae7). ``make robust``
       took the tt power-up through 150 cycles at a 37 ns step and at reltol 1e-4 with the same
       word and VREF within 0.003 mV (README).
   * - R15
     - The settled-loop benches could not start from an .ic operating point.
     - serious
     - Mismatch from a generated settled state; tempco and supply_step from the discharged circuit.
     - Built. The mismatch bench starts from the settled state (R21); tempco and supply_step start
       from the discharged circuit with the word held and run 65 cycles, because VREF settles only by
       cycle 41 at 100 C.
   * - R16
     - 64:512 diodes spent instances where they matter least.
     - moderate
     - Q1 128 units of Nx = 1, Q2 128 units of Nx = 8 (bgr_core).
     - Built. The group-by-group mismatch run and vref_sigma belong to the mismatch part.
   * - R17
     - clockgen_td and comparator_os were run by no row.
     - moderate
     - ``make corners`` prints both at the three corners through ``signoff sim``.
     - Built; the README records their figures.
   * - R18
     - The noise bench finds no operating point at slow_cold.
     - moderate
     - Find the cause and mend it.
     - The bench amplifier used to rest at 0.95 V on VG, which at slow_cold is a solution with the
       core mirrors off (627.9 uVrms). It now rests on its lower clamp, so that state is no solution,
       and the bench prints the operating point it found. noise reads 10.87, 11.31 and 10.39 uVrms at
       tt, slow_cold and fast_hot (`signoff sim`, schematic), mostly the 1/f noise of M2, M3 and M1,
       so the stretch target is missed by the core's own mirrors.
   * - R19
     - A Q1 unit runs at 17 nA, so the first cut's resistors give 590.7 mV and a 91 ppm/C box at bcs.
     - serious
     - R1, R2 and R3 re-derived at 17 nA a unit.
     - R1 and R2 +5.0%, R3 +4.3%; core sweep 600.0 mV and 3.4, 17.8, 12.0 ppm/C at tt, slow_cold,
       fast_hot (schematic core alone); RUN0 of the whole circuit 600.05 mV at tt. Rows vref_typ,
       vref_corners and tc_box stay pending with the power-up stops.
   * - R20
     - Gating td by CMPEN leaves the first decision without a sampled low half.
     - serious
     - td ramp, comparator and fire logic run during all of CAL and never in RUN0 or RUN.
     - Built, gated by FLOAT; clockgen_td reads a td_first_ratio of 0.02161, 0.02136 and 0.02196 against
       a td_ratio of 0.02164, 0.02149 and 0.02198 (tt, slow_cold, fast_hot, from the injected edge,
       outside CI), and fsa_peak stays pending.
   * - R21
     - One typical state is not a settled start elsewhere, and a stale include passes silently.
     - serious
     - Settled include only for the tt mismatch bench, with a netlist checksum.
     - Built: ``make settled`` writes the include from a 60-cycle tt power-up with the word held and
       a sha256 of the cell netlists, the top and the logic in its first line; the mismatch bench
       fails when the include is missing or its checksum differs, and tests cover both. With uic
       the device-internal nodes started at zero and two of three samples stopped, so the bench
       solves its operating point with every stored node held instead (doc/failures.md).
   * - R22
     - Collapsing the Krummenacher chains would move every gm by 8%.
     - moderate
     - The chains stay series devices.
     - Kept as series devices; fsa_ac's hand_error_pct in CI.
   * - C1
     - The ramp comparator's output and the gates to TRK add their delay to td. With 2 um gates and a
       comparator output of 0.25 uA into 18 fF the reviewer put it at 65 ns, moving by about 21 ns
       over the corners against the 20 ns of the window that the budget leaves.
     - serious
     - td is measured from the injected edge, which the 2 um square-wave driver puts 24 to 32 ns
       after CK. The path from the ramp comparator to TRK has the same four 2 um gates, so their
       shifts over the corners cancel, and CA is 24.6 units. A path of 1 um gates, tried first, moved
       td by 4.9 ns over the corners and switched inside one solver step at fast_hot.
     - clockgen_td reads td from the injected edge to the TRK edge: 215.8, 218.3 and 217.7 ns at tt,
       slow_cold and fast_hot (`signoff sim`, outside CI, make corners prints it).
   * - C2
     - CMPEN rises just after the rising edge that starts a deciding cycle, while CKB can still be
       high for 1 to 2 ns, so CMPCK gives a runt evaluation and TRK a short hold at the chop edge.
     - moderate
     - CMPEN's rising edge is delayed by about 10 ns (two 8 um inverters and a NAND) before it gates
       CMPCK and TRK. FIRE, which the reviewer took to stay high, clears at every falling edge, and it
       falls only after CKB has risen, so TRK has no gap there.
     - clockgen_td prints cmpck_after_fall_ns, the delay from the falling edge to CMPCK (12.2, 15.9
       and 11.3 ns at tt, slow_cold and fast_hot, outside CI). In the `signoff sim` power-ups at
       slow_cold and fast_hot of commit 9ec3ae7, CMPCK gave one pulse of 4.96 to 4.98 us and TRK one
       hold of 9.78 us for each of the ten decisions, with no runt, and neither passed half the
       supply outside CAL.

   * - R23
     - The integrator holds VG against VSS, so a 50 mV supply step in 1 us takes the one-period mean
       of VREF to 433.9 mV at tt and 847.1 mV at slow_cold.
     - serious
     - CM from INP to VDD, PMOS input pair with its tail at VDD; supply_step prints vref_step_mv and
       line_mv_per_v, project rows vref_step (at most 5 mV) and line_reg (at most 2 mV/V).
     - supply_step (`signoff sim`, schematic, netlists of commit 557098a): vref_step_mv 0.664, 0.628 and 0.778,
       line_mv_per_v 0.078, 0.212 and 1.33 at tt, slow_cold and fast_hot. Both rows met.
   * - R24
     - The coarse path moves VG a hundred times slower than planned at fast_hot, and the start-up
       clamp MC may fight the integrator.
     - moderate
     - Find what holds VG back; clamp current under 1% of the integrator's output current.
     - A 15-cycle run of the netlists of commit 6539f2f at fast_hot found the cause: after the ramp
       the integrator's INN sat 200 mV above INP, no catch could sink it, the NMOS integrator sank
       its full output current, and MC sourced 1.39 uA into VG, which held VREF at 925 mV. With the
       two-sided catch fast_hot settles by cycle 15 in the held-word supply_step run. MC is 1u/2u: the headroom
       bench (netlists of commit 557098a) reads clamp_na 0.04, 0.002 and 2.96 nA (0.008, 0.0005 and 0.42% of the integrator's
       511, 413 and 706 nA) at tt, slow_cold and fast_hot.
   * - R25
     - CI has no room for the benches still to come (84 of 120 minutes for d9764d4).
     - moderate
     - Faster settling and held-word benches at 35 cycles.
     - tempco and supply_step settle for 35 cycles. The clean-clone CI run of commit 557098a took 74
       minutes on 8 cores (84 for d9764d4); tempco fell from about 4000 to 2260 CPU-s a corner and
       supply_step from about 1100 to 760 CPU-s a corner. Each bench's CPU is in the README.
   * - R26
     - Referenced to VDD, INP starts near VDD and the op-amp fights the start-up through VG.
     - serious
     - Two-sided Gm5 output catch, at least 2 uA at 140 mV off VR5; the power-up prints INP and INN
       at bias start.
     - DC sweep of fsa_core with the bias cell (netlists of commit 6faa8d0): 5.4 to 8.6 uA at 140 mV off VR5 either way at every
       corner, under 50 nA within 60 mV. The power-up prints inp_bias_start_v and inn_bias_start_v
       (1.61 and 0.82 V at tt: the catch runs only once the bias does). The weak 1 um demodulator
       switches held the integrator saturated for several cycles at slow_cold, so the demodulator
       is its own cell (chopper_out) with 8 um switches (doc/failures.md).
   * - R27
     - Settling by cycle 20 is out of reach of a 3 kHz loop.
     - serious
     - Gm5 raised and the held-word benches settle for 35 cycles.
     - With the Gm5 current into both CM and Ci the loop runs at twice the plan's estimate, so Gm5
       is 14 nS (18:2 mirrors) rather than 20 nS, which rang (doc/failures.md). supply_step with 18:2
       (`signoff sim`, schematic, netlists of commit 557098a, 65 cycles) settled within 0.1 mV by cycle 13, 20 and 15 at tt,
       slow_cold and fast_hot, and tempco at slow_cold by cycle 20, 18, 16, 18 and 19 at 0 to
       100 C. The CI run's figures are in the README.
   * - R28
     - Once VG follows VDD, the ring figure reads what INP fails to follow, not the loop.
     - moderate
     - supply_step prints first_peak_mv beside ring_pct, and settle_ring_pct (at most 20%).
     - With 18:2 (same runs): first_peak_mv 0.162, 0.144 and 0.192 mV, ring_pct 0.3, 0.5 and
       10.6%, settle_ring_pct 13.4, 1.7 and 0.9% at tt, slow_cold and fast_hot. At 20 nS ring_pct
       read 51.2% at fast_hot and settle_ring_pct 50.4% at tt.
   * - R29
     - The CI-time arithmetic counted elapsed time as CPU time.
     - minor
     - Each bench priced from its measured CPU-s.
     - The README's CPU table gives CPU-s where the bench reads its children's CPU time.
   * - R30
     - An NMOS input pair loses its tail in CAL when the input common mode follows VDD down.
     - minor
     - PMOS input pair with its tail at VDD.
     - Headroom bench: the tail MPT keeps 146, 130 and 186 mV above VDSAT at VR5, and 112, 96 and
       151 mV with the common mode 50 mV above it, at tt, slow_cold and fast_hot.
   * - L1
     - The extracted core tunes over about 1.38:1 instead of 2:1. With an ideal 1 uA bias slow_cold
       runs from 1.46 to 1.03 fchop and never reaches the SAR's target near 0.99 fchop; with the real
       bias the target lands near word 24 to 25, which leaves 5 to 7% of f0 for mismatch and offset.
     - serious
     - Quote f0 at words 0 and 31 with the real bias at every corner; restore the range or re-centre
       the bank.
     - fsa_range prints f0 at words 0 and 31 with the bias cell at every corner and crossing
       (README). With 2.73 um bank units and the Krummenacher gates halved (X1) the extracted core
       spans 1.61:1 at tt.
   * - L2
     - With the injection unchanged V1 carries about 115 mV in CAL at tt and 96 mV at slow_cold,
       so a comparator offset of a few mV moves each SAR pass by several words and can rail one pass.
     - serious
     - Enlarge the injection pair by about half, or cut the comparator's offset.
     - The net injection is 1.7 fF (2.26 and 2.0 um MIMs) instead of 1.12 fF. fsa_ac on the extracted
       core reads 197 mV at V1 at tt for the word-16 bank (`signoff sim`, the commit that draws the
       core). Calibration under mismatch is not simulated (the mismatch bench holds the word).
   * - L3
     - FSA gain times Gm5 is 13% below the tuned product at tt on the extracted core and about 28%
       below it at slow_cold, the level at which 10 nS settled too slowly.
     - moderate
     - Bias Gm5 apart and set it for the tuned product, and print settling and ringing at the three
       corners.
     - Gm5 is unchanged (18:2). The settle, tempco and supply_step rows of the CI run judge the
       loop at the three corners (README).
   * - L4
     - The mismatch, tempco and supply_step benches hold word 10000, about word 11 away from the word
       that tt calibrates, so f0 sits 3.5% from the 0.9 edge.
     - moderate
     - Hold the calibrated word of each corner.
     - Open: the held word is still 10000 (f0 at 0.93 fchop at tt with an ideal bias). The fast_hot
       supply step on the first drawn core gave 27.7% ring and 2.33 mV/V with 01100 held, the word
       that corner calibrates, against 26.0% and 2.36 mV/V with 10000 (bare runs on the netlists of commit f758f9e, doc/failures.md).
   * - L5
     - The 60 pA limit on the DC current error after the demodulator no longer keeps 20 uV at the
       taps with the lower loop product.
     - minor
     - About 52 pA at tt and 43 pA at slow_cold.
     - Not measured; the settled VREF of the power-ups holds the row vref_corners.
   * - L6
     - The 2.17 times larger Krummenacher tails leave less headroom at slow_cold.
     - minor
     - Re-derive the headroom and run the bench.
     - Gm2 to Gm4 carry half that current since X1. The headroom bench gives the tails of Gm2 to Gm5
       171 mV or more at slow_cold and 118 mV or more at every crossing (schematic netlists of the
       commit that widens Gm5's inputs).
   * - L7
     - The plan's FSA figures (46 dB, 0.24 pF a node, 17 ns a word, 100 to 200 mV in CAL) no longer
       hold.
     - minor
     - Record the new figures.
     - The README gives the extracted core's figures; the plan is not edited here.
   * - X1
     - Tails in triode at ss, 1.62 V and bcs passives, word 31 at 1.24 fchop.
     - serious
     - Gm2 to Gm5 at 1 um, half the current in Gm2 to Gm4, rebalanced folds, 2.73 um bank units.
     - Rows range_high and range_low (signoff/crossings.toml).
