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
     - Not built as planned, because ptat_bias has no port to the bases.
       The start-up leg pulls VBP and VBPC together, so the mirror and the
       A1/A2 loops start at once. Runs of the core alone on a 10 µs ramp
       gave a peak VCE of 1.21, 1.17 and 1.26 V at tt, slow_cold and
       fast_hot, so the failing case did not occur there.
     - conversion prints ``vce_peak_v`` over the power-up (recorded)
   * - R10
     - Separate start-up, conversion and model runs need about 20
       whole-circuit transients, past 120 minutes on two cores.
     - moderate
     - One power-up-and-conversion deck per corner, ``minutes`` set per
       bench, the CPU time of one run recorded.
     - CI prints its wall time; README records the CPU time of one run
   * - S1
     - The plan did not say which CLK edge fires the comparator or which edge
       carries d[0]. A stale reset-state bit taken as d[0] gets weight N and
       shifts the rest, which moves the 27 C reading by +8 or -18 C.
     - serious
     - The comparator decides when P1 falls (CLK falling edge), RST is
       released just after a CLK rising edge, and d[0] is the bit on BS at
       the first rising edge after the first falling edge after release
       (README, conversion timing). The conversion deck drives RST by this
       rule. Replaying the deck's BS through the RTL waits for the decimator.
     - ``tests/test_conversion.py`` fails a bitstream counted one cycle
       late; the RTL replay is on the pending list
   * - S2
     - An ICORR made from an rppd/rsil ratio moves with two layers that the
       sign-off corners move together. With rsil 10 % high and rppd 10 %
       low the reading moves by about 4 C and 150 mK of curvature returns.
     - serious
     - The rsil candidate was not built. ICORR is a translinear square of
       the PTAT current over a VBE/R2 plus PTAT reference, with R1, R2 and
       R3 all of rppd. R2 alone at 0.9 and 1.1 times its value gives
       +17.8/-32.8 and +18.7/-8.0 mK at tt (scratch runs of the linearity
       bench).
     - linearity ``nonlinearity_mk`` at every corner
   * - S3
     - R3 (257 kΩ) noise above the Q1 loop's bandwidth reaches B1 and is
       folded by the 1 MHz sampling, about 24 mK in a 1 ms conversion,
       which a baseband noise density does not show.
     - moderate
     - R3 is bypassed by a 1 pF cap_cmim, with A1 and A2 still at 75
       degrees of phase margin. The full-band .noise integral of
       V(OUTP, OUTN) with both 2 pF loads, 1 Hz to 1 GHz, falls from 137.6
       to 101.1 µV rms at tt, which is about 15 mK after a 1000-cycle sinc²
       conversion. The model must take core noise as this folded full-band
       figure.
     - resolution row of the model, on the pending list

Review of the first whole chain
-------------------------------

The first whole-chain netlists and waveforms were read again and their decks
rerun. The finding below changed the modulator input.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Sampling kick. The old sampling deck read 80.43 mV at the phase ends
       against 52.29 mV at rest at tt. At each P1D edge a cross-coupled
       input capacitor arrived carrying the other output plus the 50 mV
       offset of the summing nodes and dumped about 0.2 pC onto OUTN. B2
       jumped about 100 mV, Q2 pulled C2 to ground, and A2's 2 µA sink
       slewed B2 for more than a microsecond.
     - serious
     - Each input capacitor samples its own output and the bottom plates
       are shorted in P2 (Cin = 16 Cref, 4 pF), the reference capacitors
       have their own top-plate switches, VCM comes from vcm_buffer, and
       the A1 and A2 followers and sinks run at 8 µA at the replica's
       density.
     - benches/sampling_kick.sp at every corner (+22.5, +59.3 and +7.9 µV
       at tt, slow_cold and fast_hot, not yet within 18 µV); conversion rows
       (-0.18 °C at tt, -0.17 °C at fast_hot)
