Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
Each finding R1 to R12 came with a failing case worked through by hand calculation, and the plan was
fixed before any circuit was drawn. A second review measured the first cut's whole-circuit run and
read the revised plan (R13 to R22). The last column names the bench figure, test or run that covers
the finding and what it gave. Where that run belongs to a later part of the work, the entry says so,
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
       at w = 6 um. Budget 2.16 mV.
     - Row vref_sigma (mismatch bench, 30 seeds). The one-group-at-a-time mismatch run outside CI
       belongs to the corners-and-mismatch part and has not been run.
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
     - mismatch bench figure v2_dc_mv (largest over the samples). The power-up case entering CAL with
       a 20 mV tap error belongs to the corners-and-mismatch part and has not been run.
   * - R5
     - slow_cold: Gm1 at an inversion coefficient of 36 leaves its tail 0.1 V.
     - serious
     - Gm1 near an inversion coefficient of 8 at about 14 uA a side, 0.28 V for the tail.
     - An operating-point bench printing the least VDS - VDSAT over the FSA and core devices belongs to
       the corners-and-mismatch part and is not built.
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
     - Row settle. The power-up case started at half core current belongs to the corners-and-mismatch
       part and has not been run. The first whole-circuit runs showed that the coarse path at 5 mV/us
       drove a limit cycle, so it now moves VG near 1 mV/us (doc/failures.md).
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
     - comparator_os bench (30-sample run outside CI, recorded in the datasheet). The logic bench case
       in which one pass rails belongs to the logic part and is not built.
   * - R11
     - The CPU budgets contradicted each other: 150 cycles at 4.5 s a period exceed 10 minutes.
     - moderate
     - selft=0 on the core npn13G2 units, calibration .ac inside the powerup bench, 15 CPU-minutes for
       the power-up.
     - The README's CPU times, taken from the CI run. The power-up measured about 32 CPU-s a cycle at
       tt, so the 15-minute budget is missed (doc/failures.md).
   * - R12
     - A separate calibration bench runs its own search, so a fault in the power-up's search could pass.
     - moderate
     - The powerup bench runs the .ac of fsa_core at the word its own calibration left on CAL_OUT.
     - Row fsa_peak, whose figure is powerup.peak_ratio.
