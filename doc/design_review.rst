Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and reported the
faults below, each with the case that fails. A second reading of the plan and
the specification added cases S1 to S3. The fix of each is in the design, and
the last column names the bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The npn13G2 model scales NF = 1.018 by (1 + TNF (T - 27 C)) with
       TNF = 1.5e-4/K, so ΔVBE = NF(T) VT ln 8 bends by +630/-340 mK against a
       least-squares line. The Early compensation cannot remove it.
     - serious
     - ICORR into C2 raises IC2/IC1 by about 3.2e-4/K. NF(T) enters every law
       and the model.
     - benches/characterise_npn.sp (NF slope with R3 bypassed and no ICORR),
       then linearity ``nonlinearity_mk`` at every corner
   * - R2
     - A line built on (k/q) ln 8 reads T NF(T), 5.4 C high at 27 C and 13 C
       at 125 C.
     - serious
     - One quadratic map from x to temperature, fitted once to the typical
       linearity run and frozen (``pautherm/fixed_map.json``).
     - conversion ``error_c`` at every corner
   * - R3
     - With two delaying integrators and feedback to both, S2 =
       x N (N - 3)/2 plus state terms. The weight sum N (N + 1)/2 reads 3.1 %
       low (about -9 C), and counting one bit early moves the word by about
       13 C.
     - serious
     - x = S2 / (N (N - 3)/2), counted from the first decision after RST
       falls, in the reading script, the model and the RTL.
     - ``tests/test_reading.py``: x = 0.3586 read back within 2.5e-4, while
       the weight-sum and one-bit-late readings miss by more than 2.5e-3
   * - R4
     - With DAC gains of 0.5 and 0.5 the first integrator swings -0.65 to
       +1.62 V per side, beyond a folded cascode at 2.7 V.
     - serious
     - First DAC gain 0.25, second 0.5.
     - conversion bench prints the per-side integrator peaks
   * - R5
     - A1 and A2 loops with two integrators have 13 degrees of phase margin
       with the 2 pF sampling capacitor, and a 35 mV kick does not settle to
       18 µV in a 0.45 µs phase.
     - serious
     - Dominant pole at the collector node, source-follower outputs, no
       reservoir capacitors.
     - stability ``a1_phase_margin_deg`` and ``a2_phase_margin_deg`` with the
       sampling capacitors attached; conversion ``settle_us``
   * - R6
     - A last-exit-from-band measure on the continuous VOUT returns the run
       length, because every phase kicks VOUT by millivolts.
     - serious
     - VOUT is sampled at the end of each phase, and the final value is the
       mean of the last 20 µs. Start-up and conversion share one run.
     - conversion ``settle_us``; ``tests/test_conversion.py``
   * - R7
     - A mirror ratio drift of 7e-4/V gives 0.134 C/V at 125 C.
     - serious
     - The mirror ratio may drift by at most 4e-4/V at 125 C and 2.7 V.
     - supply bench, which prints I(M1)/I(M2) at 2.7 and 3.6 V
   * - R8
     - Q1 sees 1.307 V from collector to emitter at 125 C with r = 10 and
       worst-case hbt and resistors.
     - serious
     - r = 9.5 (R3:R1 = 19:2).
     - linearity ``vce_max_v`` at every corner, at 2.7 and 3.6 V
   * - R9
     - At power-up M1 lifts C1 to VDD before A1 drives B1, so Q1 sees up to
       3.6 V.
     - moderate
     - The start-up leg holds the bases until the bias flows.
     - conversion prints ``vce_peak_v`` over the power-up (recorded)
   * - R10
     - Separate start-up, conversion and model runs need about 20
       whole-circuit transients, past 120 minutes on two cores.
     - moderate
     - One power-up-and-conversion deck per corner, ``minutes`` set per
       bench, the CPU time of one run recorded.
     - CI prints its wall time; README records the CPU time of one run
