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
rerun (V1 to V5), and a second review of the revised plan worked cases by
hand (T1 to T7). Each finding is entered with the run that covers it. Figures
are from the schematic.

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
       have their own top-plate switches, VCM comes from vcm_buffer, the A1
       and A2 followers and sinks run at 8 µA at the replica's density, and
       2 pF on each core output holds the sampling step to a few mV.
     - sampling_kick row of the project's own (±18 µV; -3.0, -5.9 and
       -6.0 µV at tt, slow_cold and fast_hot in the sign-off run of fd561dc,
       with Q1 at a fixed temperature rise); conversion rows (-0.27, -0.27
       and -0.55 °C) and startup (11.5 µs at every corner)
   * - V2
     - Run time. One whole-chain transient took 36.8 CPU minutes, and with
       the model's runs a 2-core machine would pass CI's 120-minute limit.
     - serious
     - A profile of this version (50 µs at tt, 53,234 time points, 1150 s)
       puts about 800 accepted points in each 1 µs period: about 180 in the
       8 ns after each CLK edge, about 115 at the delayed phases 16 to 24 ns
       later, and about 90 from the 10 ns step limit. Devices under 1 µW
       run with selft = 0. Looser tolerances (reltol 1e-3 or 3e-4, trtol 25)
       stop the transient at the supply ramp in an npn13G2, with or without
       self-heating, a 50 ns step limit stops it in Q1's self-heating model
       at 26 µs, and clock edges slowed from 0.23 to 2 ns save 1 to 2 % of
       the points. RST is released at 25 µs, after the slowest settling,
       and the post script prints release_us and release_margin_us.
     - README CPU table; the 12-minute target is not met (pending rows
       cpu_conversion and ci_time)
   * - V3
     - LVS. The replica junctions were npn13G2_5t, which will not match a
       drawn npn13G2.
     - moderate
     - The replicas are plain npn13G2 instances, now with the kit's
       self-heating (entry W1).
     - LVS of the drawn core, with the core layout (pending part
       core_layout)
   * - V4
     - Supply current. The 90 µA design target leaves little room.
     - moderate
     - The clock drivers are sized for the counted switch gates (10 to
       52 fF a line plus 40 fF of wire). The 18.3 µA came from the clocking
       deck's 0.5 pF loads; on the real loads the old drivers drew 5.5 µA
       and the new ones draw 5.16 µA at tt, so the target is not reached.
     - supply_current (limit 100 µA met); the 90 µA target is the pending
       row supply_design_target
   * - V5
     - Fresh machine. ``make check`` failed without pytest.
     - moderate
     - The Makefile builds build/venv with pytest on its first run.
     - ``.ci/run`` on a clean clone with an empty HOME
   * - T1
     - Integrator offset at full weight, about 7 °C per sigma before trim.
     - serious
     - The first integrator's amplifier is chopped inside its loop by CMOS
       switches at its inputs and outputs, with CHOP level-shifted in
       clock_gen and retimed into P1, in the pattern + - - +. With about
       6 mV injected, the mean step of the two states is within 0.01 µV of
       the offset-free step at tt and fast_hot and 1.07 µV at slow_cold
       (chopper deck). Each toggle flips the summing nodes' offset while
       their charge holds, which leaves about 33 mK per sigma of offset at
       N = 128 and 4 mK at N = 1000 for the model to carry.
     - chopper_residual row of the project's own (1.07 µV worst); one
       conversion at tt with a fixed mismatch seed, with and without
       chopping (doc/failures.rst); the model bench's untrimmed_error_27c_c
       over the 30 samples of the inaccuracy row carries each sample's OTA
       offsets with the + - - + signs (18 °C rms, almost all of it the
       core's slope spread; CI run of bfb79e6). The stability bench's
       integrator loops contain the chopper switches (entry T1 of the next
       table).
   * - T2
     - Trim noise taken at 1σ.
     - serious
     - Each trim point averages four 1000-cycle readings with the sample's
       own noise.
     - inaccuracy: the model bench's trimmed_error_c, with each sample's
       noise drawn from its own fixed seed, -0.25 to +0.27 °C (mean and 3
       sigma of 30 samples at tt, CI run of bfb79e6)
   * - T3
     - Resolution budget counted two core samples per cycle.
     - serious
     - The model folds the full-band .noise integral once per cycle.
     - resolution: the model bench's resolution_mk from the .noise
       integral folded once per cycle, kT/C of 4 pF, the first
       amplifier's noise at its summing nodes in its P2 network, and
       quantization, checked in tests/test_model.py against the spread
       of 30 simulated readings; 32.4 mK at fast_hot against 30 in the
       CI run of ffdab76 (stock build), on the pending list
   * - T4
     - CPU, and RST released at 20 µs before the core had settled.
     - serious
     - As V2. RST falls at 25.02 µs, and the conversion bench prints
       release_us and release_margin_us beside settle_us.
     - conversion settle_us (11.5 µs) and release_margin_us (13.5 µs at
       every corner); README CPU table
   * - T5
     - The kick repair was shown only at 2 pF with ideal VCM and no DAC
       activity.
     - moderate
     - The kick deck uses 4 pF, the real vcm_buffer and first integrator,
       a d = 1, 0, 0 pattern, phase lines through 6.5 kΩ as the clock
       drivers give, and judges P1 ends only.
     - sampling_kick row (as V1)
   * - T6
     - Supply current with 6× followers and an 18.3 µA clock generator.
     - moderate
     - As V4. The followers stay at 4× (8 µA).
     - supply_current
   * - T7
     - vcm_buffer's loop had no stability figure, and the decimator's timing
       was not in the run.
     - moderate
     - The stability bench loads one buffer with the P1 network (about
       10 pF) and one with the P2 network, and opens each loop with the
       same probes as A1 and A2. The margins are 88.7 to 90.2 degrees at
       the three corners. The conversion deck runs rtl/sinc2_decimator.sv
       in Icarus through d_cosim: it takes CLK and BS at the pins through
       bridges, drives RST and CHOP through 50 ohm, releases RST 4 ns
       after the CLK edge at 18 us and toggles CHOP after decisions 32 and
       96. Its s2 equals the post script's own count of BS at every corner
       (faster build, on a scratch copy, before the sign-off run).
     - vcm_buffer_stability row of the project's own; the conversion
       rows, whose post script fails a run where decimator_s2 and
       counted_s2 differ

Review of the transient and of ICORR under mismatch
---------------------------------------------------

The conversion deck was run again on a clean clone of 833fd2c and on
scratch copies of it, at the three corners, at tt and 85 °C and with
fixed mismatch seeds (W1 to W3). The changed ICORR plan was then read by
one reviewer who had only the specification and the changed plan, and
who worked cases by hand (I1 to I3). Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The whole-chain transient is fragile. At tt and 85 °C it stopped
       at 3.01 µs of the supply ramp with "The temperature limiting
       function received NaN" and "Timestep too small" in Qa. Every
       looser tolerance stopped it 12.5 to 18 ns after a CLK edge. With
       every npn13G2 of the core on the kit's self-heating, slow_cold
       stopped at 52.5 µs.
     - serious
     - The NaN is made inside the kit's compiled PSP model, which takes
       the log of a negative ratio at a Newton iteration that starts far
       from the answer, and ngspice never clears it from the solution
       (doc/failures.rst, "Whole-chain transient stalls in a NaN"). The
       npn13G2 that names the stall only detects it. The conversion deck
       starts CLK once VDD has ramped, marks each non-overlap gap with
       breakpoints and keeps reltol at 1e-4. Every npn13G2 of dvbe_core
       now runs with the kit's self-heating and no dtemp.
     - conversion rows at the three corners; ``make sweep`` (tt at five
       temperatures, two mismatch samples) in doc/corners.rst
   * - W2
     - The transient is expensive: 47.5 minutes in the stock ngspice
       build at tt, about 800 time points in each 1 µs period.
     - serious
     - CLK idle during the ramp, RST released at 18.02 µs and the ICORR
       loop in MOS. Looser tolerances were measured and not adopted,
       because each of them stopped some runs (doc/failures.rst).
     - README CPU table, stock build; the 15-minute target is on the
       pending list (cpu_conversion)
   * - W3
     - ICORR does not hold under mismatch. The BJT translinear loop rests
       on single npn13G2 instances, each drawn with a 10 % area, so
       ICORR spread by about 15 % rms and the core's nonlinearity
       reached -216 mK in 10 fixed-seed samples.
     - serious
     - A weak-inversion NMOS translinear loop, whose ICORR as a fraction
       of the core current spreads 2.7 % rms (the loop's own part
       1.3 %). The single Q1 against eight Q2 units still spreads the
       core's slope by about 5 % rms, about 60 mK peak to peak per sigma,
       which no ICORR that is a fixed fraction of the core current
       removes (doc/failures.rst, "Mismatch terms of the nonlinearity").
     - nonlinearity_mismatch, on the pending list with its best figure
   * - T1
     - (closed) The stability bench's first-integrator loop did not
       contain the chopper switches.
     - serious
     - The bench's first-integrator P2 loop now runs through both
       sd_chopper instances and an sd_chopper_control, once straight and
       once crossed, opened between the summing nodes and the input
       chopper. The bench holds the controls' P1 input high for the
       operating point and the AC runs, sets nodes of their
       cross-coupled gates, and uses 1 GΩ paths on the chopped summing
       nodes against the switches' leakage (doc/failures.rst). The
       design is unchanged.
     - integrator_stability at every corner, both chopper states,
       differential and common mode: 86.5, 87.4 and 85.6 degrees worst
       at tt, slow_cold and fast_hot (``signoff sim signoff/pautherm.toml
       stability``, schematic)
   * - I1
     - The 10-sample mismatch row fails by the plan's own figures: the
       slope term alone is about 60 mK peak to peak per sigma, so a
       sample near 1.5 to 2 sigma crosses -75 mK, and the seeds are
       fixed.
     - serious
     - None in this plan. The row stays unmet with its best figure. A
       correction that follows the core's ΔVBE was tried on a scratch
       design (attempt 6) and not adopted.
     - nonlinearity_mismatch (pending)
   * - I2
     - The plan's text for the Ic reference (VBE/R2 plus a 1/16-unit
       PTAT share) does not give a near-linear IC2/IC1 by hand, and
       predicts a larger spread of ICORR's fraction (4.4 %) than the
       2.7 % measured.
     - moderate
     - The text was incomplete, not the circuit: the simulated loop
       meets the nonlinearity row at every corner (-18.7/+26.6 mK worst)
       and ICORR over VR1 was measured over the samples. The plan's
       paragraph is replaced by the measured figures.
     - nonlinearity at every corner; the ICORR probe of the mismatch
       note
   * - I3
     - The xmne servo is a feedback loop with no stability figure; a
       hand estimate gives about 45 degrees at 10 MHz.
     - moderate
     - The loop is its own subcircuit (icorr_loop) with the servo gate
       as a port, and the stability bench opens it there with Tian's
       probes.
     - icorr_servo_stability row of the project's own (at least 45
       degrees; 67.4 degrees at fast_hot and 78.4 at slow_cold, with
       3.4 to 4.3 MHz of crossover, in ``signoff sim
       signoff/pautherm.toml icorr_loop``)
   * - I4
     - At ss, 125 °C and 3.6 V the first integrator leaves 1.4 % of each
       step unsettled in P2; the model reads 0.64 °C high.
     - serious
     - 8 µA tail and 40/0.5 µm input pair a unit.
     - model_agreement_slow_hot row (doc/failures.rst)
