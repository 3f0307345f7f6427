Design failures
===============

Each note gives what failed, its cause and the fix. All runs are on the
schematic with the kit's typical models unless a corner is named.

Core and bias
-------------

A2 latched with Q2 saturated
   C2 settled at 59 mV. The PMOS input pair of A2, with its well at its
   source, went into triode at the 0.63 V input level, because its loads sit
   one VBE plus one VGS above ground. The pair's well now goes to VDD, so the
   body effect lifts the tail and the pair stays saturated down to one VBE.

R3-shorted core read NF = 1.14
   The same triode fault, in A1, at the lower input level of the shorted core.
   Fixed by the same well change.

Start-up leakage at fast_hot, -40 C point
   The linearity sweep read -205 mK at -40 C in the fast corner. The start-up
   pull-up (L = 40 µm) overpowered its turn-off device and leaked current into
   VBP. The pull-up is now 100 µm long, the turn-off device stronger and the
   start-up device longer.

Start-up deadlock on a supply ramp
   VBPC stayed at VDD, so every cascode was off, and pulling VBP alone started
   nothing: VBP sat at 0 V for 95 µs. The start-up leg now pulls VBPC too.

Kink of +40 mK above 105 C
   The eight Q2 units leak about 0.6 nA to the substrate at 125 C against one
   unit on C1. Seven idle npn13G2 units on C1 balance the leakage, and ICORR was
   trimmed again afterwards. The drawn core keeps four of them (see
   "Compensation ratio lower on the extracted core").

ICORR under-corrected cold and over-corrected hot
   Base currents that follow the current gain were lost in the translinear
   loop. A four times larger Ib with four times more Qb units, and a doubled Ia
   with half the Qc units, cut the corner spread at -40 C from 47 to 35 mK.

Slow recovery from the sampling kick
   With 3 pF on each collector the outputs took 805 ns to return within 18 µV
   of a 70 fC kick. 2 pF gives 540 ns at 75 degrees of phase margin. This is
   still longer than one phase at tt and slow_cold, and the conversion bench
   judges its effect on the reading.

Replica junctions stalled the whole-chain transient
   The conversion run stopped with "timestep too small" in an A2 replica
   junction, 4 µs into the supply ramp, and later at the first sampling kick.
   The replica junctions run at zero current during power-up and when a kick
   steers the pair, and the self-heating npn13G2 model stalls there. A 0.5 µA
   bleed into each replica only moved the failure to 7 µs. The replicas are now
   npn13G2_5t with the thermal terminal tied to VSS. That removes a warming of
   about 17 mK in A1's replicas at 2 µA, a PTAT shift of about 30 µV in A1's
   offset that the fixed map takes up, and under 1 mK in A2's at 0.25 µA.

Nonlinearity spreads far under mismatch
   The first fixed-seed mismatch run of the linearity bench (10 samples at
   tt, ``signoff sim signoff/pautherm.toml linearity --samples 10``,
   schematic) put 7 of its 20 extremes outside ±75 mK, worst -224.7 mK, and
   the untrimmed reading at 27 C spread by 10.5 C rms. The kit draws each
   npn13G2 instance's emitter area from a 10 % Gaussian whatever its size,
   so only separate instances average. ICORR comes from a translinear loop
   whose Qa and Qd are single instances, Qc four and Qb sixteen, which
   gives ICORR about 15 % rms (188 to 325 nA against 217.5 nA in the run).
   ICORR cancels about 1 K of NF and Early curvature, so each percent of
   ICORR moves the nonlinearity by 5 to 8 mK. Q1, a single instance
   against eight Q2 units, sets the untrimmed spread, which the trim
   removes.

   Attempt 2 gave Qa and Qd eight instances each. V(ne) then fell to about
   8 mV, xmne left saturation, and the nominal core read +508 mK. Attempt 3
   kept the Qa to Qc and Qb to Qd density ratios with 8, 32, 64 and 8
   instances, halved Ib, and made every PMOS of the ICORR path four times
   larger at the same W/L. The spread of ICORR fell to about 7 % rms and
   that of the maximum residual to about ±60 mK, but the nominal ICORR
   moved by 3 to 5 % with a new temperature shape, the nominal core read
   -42/+171 mK, and one sample's operating point failed. It also adds 90
   instances to every transient.

   Attempt 4 replaced the BJT loop by a weak-inversion NMOS translinear
   loop (Ma, Mc, Mb, Md of 160 to 520 µm² each, gates shared in pairs, so
   the slope factor drops out) fed by long PMOS sources. The kit's MOS
   mismatch falls as 1/sqrt(m W L), so m copies average there, unlike the
   npn13G2's per-instance draw. The loop also removes Qa, whose
   self-heating model had stalled a conversion sample. In 10 fixed-seed
   samples at tt (``signoff sim signoff/pautherm.toml linearity --corner
   tt --samples 10``, schematic) the extremes spread from -77.8 to
   +64.2 mK with 1 of 20 outside ±75 mK, against -216 mK and 7 of 20
   before. Three variants did not help:

   - Q3 as two units and Q4 as sixteen (PTAT spread from 5 to 3.5 %):
     worst 68.6 mK at the deck-wide reltol, but the operating point failed
     at -40 C in ff at 2.7 V and in 2 of 10 samples at tt, each time with
     "trouble with xq3_1", with and without selft = 0 on the Q3 units
   - Q4 as 24 units with R1 of three rppd units (ln 24 over ln 8 is
     1.53): the operating point failed at tt, and two samples read 88 and
     97 mK
   - every loop device at twice its area: the samples moved by the
     nominal ICORR shift only (worst -94.3 mK), so the loop's own
     mismatch does not set the spread

   The spread now follows the core's slope. Across the 10 samples the
   slope reads 157.4 to 188.7 µV/K, and the mean of each sample's two
   extremes follows it with a correlation of 0.97 (the two lowest slopes
   give -56.2 and -77.8 mK, the highest +64.2 mK). The slope is set by
   Q1 against the eight Q2 units, whose areas the kit draws with 10.6 %
   rms between them, about 5 % rms of ln 8. The NF curvature scales with
   ΔVBE and so holds in kelvin, but ICORR is a fixed fraction of the core
   current and adds VT ln(1 + ICORR/I) whatever the slope, so its
   correction in kelvin scales with the inverse of the slope, and about
   1 K of correction moves by about 5 %. The specification keeps Q1 one
   unit, so with any ICORR that is a fixed fraction of the core current
   the row stays near its limit. A probe of the same samples (a scratch
   copy of the bench) also read ICORR at 25 C from 206 to
   248 nA with the PTAT cell's drop on R1 from 52.2 to 59.3 mV; their
   ratio spreads by about 2.5 % rms.

   Attempt 4 was withdrawn because the whole-chain transient no longer
   ran through with it (see "Timestep too small at slow_cold").

   Attempt 5 brings back the NMOS loop of attempt 4 unchanged, with Q3
   keeping the kit's self-heating. In 10 fixed-seed samples at tt
   (``signoff sim signoff/pautherm.toml linearity --corner tt --samples
   10``, schematic) the extremes spread from -78.2 to +63.8 mK, with 1 of
   20 outside ±75 mK. The nominal corners, from ``signoff sim
   signoff/pautherm.toml linearity supply --corner tt,slow_cold,fast_hot
   --samples 0`` (schematic), are:

   =========  ===============  ==========  =============  ===========
   Corner     Nonlinearity     Largest     Supply         Compensation
              (mK)             VCE (V)     (C/V)          ratio
   =========  ===============  ==========  =============  ===========
   tt         -9.7/+19.0       1.242       -0.0019        2.84
   slow_cold  -15.0/+29.3      1.247       -0.0033        2.22
   fast_hot   -15.5/+11.2      1.238       +0.0065        2.58
   =========  ===============  ==========  =============  ===========

   The largest VCE is the worse of 2.7 and 3.6 V. nonlinearity_stretch
   misses at slow_cold (+29.3 mK), as it did with the BJT loop (+25.2 mK
   in a scratch run of the same command on 833fd2c), and every other row
   holds. The whole-chain transient has not been run with this loop.

   A scratch copy of the bench put a 0 V source in series with the ICORR
   pin and printed ICORR and the drop on R1 at 25 C, with the emitter
   areas that the kit drew for Q1 to Q4. Over the 10 samples:

   =================  ===========  =========  ================
   Quantity           BJT loop     NMOS loop  Range, NMOS loop
   =================  ===========  =========  ================
   ICORR              17.4 % rms   6.9 % rms  206 to 248 nA
   ICORR over VR1     15.4 % rms   2.7 % rms
   VR1                4.4 % rms    4.4 % rms  52.2 to 59.3 mV
   =================  ===========  =========  ================

   The core current is VR1 over R1, so ICORR over VR1 is the fraction of
   the core current that sets the correction, and it holds within 3 %
   rms. ICORR itself does not, because it goes as VR1 to the power 1.47
   (a fit over the samples), and VR1 carries the spread of Q3 (one unit)
   against eight Q4 units. What the fit leaves is 1.3 % rms, the loop's
   own spread. No ICORR that is a fraction of the PTAT current can spread
   less than VR1 does.

   The probe's extra source changed the matrix ordering, and its
   slow_cold run at 3.6 V jumped by up to 40 mK from point to point. The
   committed deck gives a smooth -15.8/+30.4 mK there.

   Attempt 6, a correction that follows the core's ΔVBE, is described
   in the next note. The nonlinearity_mismatch row stays open with
   attempt 5's -78.2 mK.

Mismatch terms of the nonlinearity
   We took each term in turn on the nominal tt deck of attempt 5, changing
   one thing at a time in a scratch copy (schematic):

   - ICORR's own spread: 10 % more ICORR, injected beside the pin by a
     current-controlled source
   - the core's slope: Q1 with Nx = 1.106, one sigma of the Q1 to Q2 area
     ratio (10 % on one unit against 10 % over eight), which moved the
     slope by -5.4 %
   - the PTAT cell: Q3 with Nx = 1.106, one sigma of the Q3 to Q4 ratio,
     which moved VR1 by -4.9 % and ICORR by -7.6 %

   ===================  ================  =================
   Term, one sigma      Peak to peak      Largest point
                        (mK)              (mK)
   ===================  ================  =================
   ICORR own, 1.3 %     12.4              8.1
   Core slope           60.1              39.2
   PTAT cell            16.2              10.7
   ===================  ================  =================

   Each percent of ICORR moves the residual by 9.7 mK peak to peak. All
   three changes have one shape, lowest at 125 C and highest near 40 C,
   so they add with their signs, about 63 mK peak to peak per sigma in
   all. A linear model built from these three changes and the drawn areas
   of each sample predicts the extremes of the 10 samples within about
   11 mK (sample 4: -89.2 mK predicted, -78.2 mK run). The BJT loop's own
   15 % adds about 146 mK peak to peak per sigma, which explains the
   -216 mK of 5b52017.

   We drew 20,000 sets of 10 samples from this model. All 20 extremes
   fall within ±75 mK in 28 % of the sets with the NMOS loop and in none
   with the BJT loop. With no ICORR spread and no cell term the figure is
   still only 34 %, because the slope term alone is 60 mK peak to peak
   per sigma. If the slope term were gone and ICORR's own spread were
   2 %, every set would pass (median worst 42 mK). So no ICORR that is a
   fixed fraction of the core current meets the row with any margin, and
   a correction that follows the core's ΔVBE could.

   Attempt 6 (scratch design) made the loop's Ib from the core itself.
   Eighteen rppd units run from OUTP to a node that an amplifier (PMOS
   pair of 20/4 µm at 0.5 µA, NMOS 20/20 µm sink) holds at OUTN, so Ib is
   VOUT over RV. A copy of the sink feeds a PMOS mirror into Mb. The
   reference's PTAT share was cut from 2 to 1.74 µm of width and Mb's
   source lengthened from 72 to 74 µm to trim the shape and level again.
   ptat_bias took OUTP and OUTN as two more ports in the scratch copy.
   The nominal tt run read -10.7/+7.3 mK with a compensation ratio of
   3.24. The same changes on its tt deck gave a slope term of 12.8 mK
   peak to peak per sigma instead of 60.1, but a cell term of 56.5 mK
   instead of 16.2. The reference is VBE over R2 plus a PTAT share from
   the cell, and it is flat only by the balance of the two, so a 4.9 %
   change in VR1 bends it. In the NMOS loop of attempt 5 that bend was
   partly cancelled by ICORR's square dependence on the cell's current,
   which the core-driven Ib no longer has. ICORR's own spread rose to
   2.5 % rms, from the amplifier and the mirrors. In 10 fixed-seed
   samples (scratch ``signoff sim`` of the linearity bench, schematic)
   the worst extreme was -85.1 mK with 1 of 18 outside ±75 mK, and the
   operating point of sample 5 failed ("timestep too small" in the
   transient fallback). The model puts the chance of a clean row at
   41 %. Attempt 6 was not adopted. A correction that follows the core
   also needs a reference whose PTAT share does not come from the single
   Q3 (for example many separately drawn units, or the mean of the cell
   and the core), and a check of the new amplifier's stability and of the
   whole-chain transient. Neither was done.

Compensation ratio low at fast_hot
   compensation_stretch divides the peak-to-peak residual of the same core
   with R3 shorted by the real core's, and both carry ICORR. With the BJT
   loop it read 4.35 at tt and 1.16 at fast_hot in the sign-off run of
   fd561dc. At fast_hot the shorted core came out nearly straight
   (35.7 mK peak to peak against 56.8 mK at tt), while the real core, with
   R3 sized at tt, bent the other way (30.8 against 13.0 mK). Which of the
   Early and NF terms moved between the corners was not separated. ICORR
   itself is not the difference: probes of the linearity bench read
   217.4 and 243.0 nA at 25 C at tt and fast_hot with the BJT loop, and
   217.9 and 244.0 nA with the NMOS loop of attempt 4, so the two loops
   differ in ICORR's temperature shape by under 1 %, which moves the
   residual by several mK. With the NMOS loop the ratio read 2.78 at tt,
   2.19 at slow_cold and 2.59 at fast_hot, but the real core's residual
   at tt was larger (29.2 against 13.0 mK peak to peak) and
   nonlinearity_stretch missed at slow_cold (+29.7 mK). The NMOS loop is
   back in attempt 5 of the mismatch note, and reads 2.84, 2.22 and 2.58
   at tt, slow_cold and fast_hot there, so the stretch row now holds at
   every corner. All figures are from the schematic.

Linearity sweep carried a wrong solution
   In a scratch run of the NMOS translinear loop (with Q3 in two units)
   the tt residual jumped by -21 mK between 45 and 50 C and kept the step
   up to 125 C. A 1 C sweep from 40 to 55 C had no step, and VOUT at 50 C
   read 56.2918 mV there against 56.2878 mV in the 5 C sweep. At the
   deck-wide reltol of 1e-4 the Newton iteration stopped 4 µV off the
   solution, and each later point started from it. The linearity deck now
   sets reltol = 1e-6 for its sweep, which gave -10.1/+19.6 mK for the same
   circuit instead of -20.9/+16.2 mK. With the NMOS loop the operating
   point from scratch at -40 C then failed at slow_cold, and with some
   ICORR trims in ff at 2.7 V. The sweep now runs down from 125 C, so it
   reaches -40 C from a converged point, and the scripts that read its
   table sort it by temperature. On the committed design, with the BJT
   loop, both changes leave every figure of the linearity runs at the
   three corners and of the 10 mismatch samples as it was to four digits.

Clocking and comparator
-----------------------

Phase drivers on the wrong nodes
   The P1D/P1DB and P2D/P2DB drivers were connected to the wrong inverter
   outputs, which inverted P1D and tied P2D to P1's node. The polarities were
   traced and fixed before the first run.

Bent resistor length
   An rppd written as ``l=200u b=8`` is 1.8 mm long, because the model takes
   ``l`` per segment. The delays now give the segment length (``l=25u b=3``,
   ``l=30u b=9``), measured at 52 kΩ and 156 kΩ.

Non-overlap gaps too short
   The first cut gave 10.2 ns from P1 to P2 and 6.9 ns from P1D to P2 at tt.
   The RC part of the feedback delay was too small. The feedback rppd was
   lengthened and tuned again after the driver changes.

No operating point at slow_cold
   With VDD present at time zero, gmin and source stepping failed, and the
   fallback transient start failed on a level-shifter node. Latches balanced at
   their metastable point, with nodes that barely conduct at -40 C. Every bench
   that holds latches now ramps the supplies from 0 V.

Correct-decision check passed on a failed run
   In a failed slow_cold run the ±1 mV checks still read 1. Each sample is now
   preset to mid-rail, so a missing sample counts as wrong, and a failed delay
   measurement reads 1 s.

Clock generator current
   The first drivers (6/16 µm) gave 0.65 ns edges and about 9.6 µA of crowbar
   current beyond the loads, 1.5 µA of it in each feedback inverter driven by
   the slow RC edge. The drivers are now 2.5/6 µm with 0.8/2 µm pre-drivers, and
   the feedback inverters are 2 µm long.

Clock generator current read from 0.5 pF loads
   The 18.3 µA of the clock generator came from the clocking deck's 0.5 pF
   on every phase line. The counted switch gates are 10 to 52 fF a line, and
   on those the old drivers drew 5.5 µA at tt. The drivers are now sized for
   the counted gates plus 40 fF of wire, with long-channel output stages
   that keep the edges near 2 ns, and the block draws 5.16 µA at tt, 3.76 µA
   at slow_cold and 5.95 µA at fast_hot (clocking deck, schematic). The
   chain therefore saves about 0.4 µA, not the 11 µA that the 90 µA target
   counted on.

Step capped at 0.1 ns in the clocking deck
   ``tran 0.1n`` made every clocking run about 64,000 steps and hid the
   effect of the edges on the step count. The deck now uses the conversion
   deck's 10 ns step limit, and its figures agree within 0.03 ns.

Minimum-size drivers too fast
   The first resize at L = 0.45 µm gave 0.65 to 1.06 ns edges, 2.3 ns from P1
   to P1D and gaps 0.5 ns short at tt and fast_hot. Long-channel output
   stages, wider PMOS and one more segment in each delay resistor restored
   the gaps.

Integrators and modulator
-------------------------

Junction areas a million times too large
   The OTA's ``as`` and ``ad`` were first written with a ``u`` suffix, which
   the model reads as square metres, so every junction was 6 mm². The gain fell
   below 0 dB at 1 kHz. Areas are now written in µm² (``p``).

Fold sinks out of saturation
   Halving the bias branches left the folding sinks at 0.23 V of drain voltage
   against 0.21 V of saturation voltage, and the gain fell from 86 to 73 dB. The
   sinks are now 11/2 µm, with a 1/16 NMOS and a 1/14 PMOS cascode-bias diode.

Slew-limited settling
   Output branches of 1.5 µA left 244 ppm of the largest transfer step at tt
   and 470 ppm at fast_hot after 460 ns. Branches of 2.5 µA and a 6 µA tail per
   copy give 151 and 255 ppm.

Common-mode margin read too high
   Voltage injection alone gave 130 to 155 degrees for the common-mode loop,
   because the amplifier's gate capacitance is comparable with the CMFB
   capacitors. The stability bench uses Tian's method, checked first on a
   test loop against an exact break.

A stray bench resistor on the CMFB node
   A 1 TΩ DC path on the CMFB node lost to switch-junction leakage and pulled
   the outputs to a rail in the operating point. The bench uses 1 GΩ there and
   keeps 1 TΩ on the summing nodes, which carry no junction.

First decision on a tie
   After reset the second integrator holds exactly zero, and the first
   decision was undecided, which read 0.368 for 0.360. A 6 fF capacitor from
   RSTH onto S2N now sets u2[0] to about -0.018 as RST falls, so d[0] = 0 as
   the loop equations take it.

Timestep too small at REFP
   The modulator bench stopped at the first transfer phase with REFP fed
   through 50 Ω alone. 2 pF of pad capacitance on REFP and REFN cured it in
   that bench. The conversion bench at tt ran without it.

Chopper residual hidden by the amplifier's finite gain
   In the first chopper deck O1 drifted about 300 mV up with CHOP low and
   back down with CHOP high, so the two states ran at different O1 levels
   and their mean sat 50 µV of VOUT off the offset-free step with 10 mV
   injected. The deck now resets before each state, so both drifts start
   together and mirror each other. Runs that started 12 µs after power-up
   also read steps up to 13 % low at slow_cold, because ptat_bias was still
   settling; they now start at 21 µs.

Chopper toggle error proportional to O1
   With both choppers on shared gate lines, a toggle at O1 = -0.39 V left
   -0.39 mV on O1, because the output switches released O1P and O1N at
   different instants and the input switches' charge split unevenly. The
   input chopper now comes first in each gate chain, and the toggle error
   is 0.04 mV, the jump of the small systematic offset.

Chopper switch capacitance slows P2 settling
   4u/8u output switches raised the first integrator's settling error at
   560 ns from 5358 to 6766 ppm at tt, because the amplifier slews and every
   femtofarad on its nodes counts. 2u/4u switches give 6008 ppm (scratch
   stability deck with the switches). The stability bench now carries both
   choppers and their control in the first integrator's loops, straight and
   crossed. It reads 6164, 5675 and 8830 ppm at tt, slow_cold and fast_hot,
   against 5358, 5127 and 7555 ppm without the switches, and the P2 margins
   of the chopped loops are 85.6 degrees or more (``signoff sim
   signoff/pautherm.toml stability`` at each corner, schematic, faster
   ngspice build). The two states agree within 0.01 degree, because the
   schematic has no mismatch and the swap maps the loop onto itself.

Summing nodes pulled to a rail by chopper leakage
   With the switches in the loop, the fast_hot operating point held the first
   integrator's gates at 3.55 V and its outputs at 0.13 V. The input chopper's
   junctions leak about 75 pA into each summing node at 125 C, and the bench's
   1 TΩ DC path turned that into volts. The chopped loops now use 1 GΩ, as on
   CMC, which leaves 75 mV. The path discharges the integrator by about
   600 V/s, so the settling figure extrapolates the settled value at 560 ns
   from the tail between 2 and 3 µs. Read at 3 µs it came out 2400 ppm low
   at tt.

Chopper latch in the operating point
   In P2 the chopper control is a latch, so with P1 low the operating point has
   a metastable solution besides the two states. At fast_hot gmin stepping
   found it, with every gate line near 1.66 V and about 1.3 mA through each
   control, and at tt, with the 1 TΩ paths still in place, no method
   converged. Nodesets on the latch did not hold. The first gmin step puts
   1 mS on every node, which collapses the latch, and the runs ended in either
   state or failed. The controls now see P1 high in the operating point and
   the AC runs, which sets the state that the previous P1 would leave, and P1
   falls at 50 ns in the settling run, so the latch holds through the step.

Cross-coupled control stalls gmin stepping
   With P1 high the control has one solution, yet the slow_cold operating
   point still failed. The control alone fails both gmin methods and needs
   source stepping, and without its cross-coupling it converges at once. A
   nodeset on both gate outputs of every control lets the whole deck converge
   by dynamic gmin stepping at all three corners.

Run time of the chopped stability deck
   With a control for each chopped loop and a crossed copy of the hold loop,
   the slow_cold run took 604 s of CPU against 399 s without the switches,
   the two decks run side by side in the stock ngspice build. The four
   controls alone added 160 transistors. The straight loops now share one
   control, the crossed P2 loop has the other, and the hold loop is chopped
   in the straight state only, which gives 446 s against 396 s in the same
   comparison.

VCM buffer deck
   The stability deck first failed with an unknown vcm_buffer_amplifier,
   because signoff supplies only the cells a deck names; the deck includes
   design/vcm_buffer.sp itself. Driving the VCM probes in two more AC runs
   took slow_cold past the deck's 10 minutes, so they share the A1 and A2
   runs, and the bench has 15 minutes. The deck's P1 integrator amplifiers
   also shared the net ib3 with ptat_bias's IB3 and ran at 3.57 µA; their
   bias nodes are renamed.

Whole chain
-----------

The modulator bench hid the interface fault
   benches/modulator.sp read x within 1.2e-4 at every corner, but it fed the
   modulator from 10 kΩ sources, which recover from a sampling kick in tens of
   nanoseconds. The core recovers in hundreds, so the fault first showed in
   the whole chain. The deck now says that it judges the loop alone, and the
   core's recovery has its own deck, benches/sampling_kick.sp.

Operating point at zero supply
   The conversion deck's first run stopped in the operating point, which
   ngspice solves at VDD = 0 before the ramp. The transient now starts with
   ``uic`` from zero volts, which is the state that a supply ramp starts from.

Conversion attempt 1: the core does not recover from the sampling kicks
   The first whole-chain run at tt (``signoff sim signoff/pautherm.toml
   conversion --corner tt``, 36.8 minutes of CPU) read x = 0.623 where the
   linearity run gives 0.349, an error of +236 C through the frozen map. VOUT at the phase ends sat
   near 90 mV against 52.3 mV at rest, and swung from -466 to +267 mV within
   each cycle. Two causes were seen in a 16 µs run that saved the inner nodes:

   - Each cross-coupled input capacitor carries the other output's voltage
     into its node, so OUTN is kicked by about 120 mV in every phase. A kick on
     B2 multiplies Q2's collector current, the 2 pF compensation node at C2 is
     discharged, and the 2 µA mirror recharges it slowly. A2's follower sinks
     only about 2 µA, so B2 undershoots to 150 mV below its final value and is
     still recovering when the phase ends. The small-signal phase margin of
     75 degrees does not describe this.
   - VCM comes from a PMOS divider of about 1 µA with 3.5 pF, and the top
     plates of the input capacitors pull it by 50 to 100 mV every cycle, so the
     top plates add a common-mode kick of the same size to both outputs.

   benches/sampling_kick.sp holds the real core under the input capacitors and
   their MOS switches, with bench sources holding VCM and the summing nodes,
   beside an identical core at rest. It reproduces the fault in two minutes of
   CPU (+28.1 mV at tt). The variants below were run in the same way on scratch
   copies of the design, and give the mean of VOUT at 20 phase ends against
   52.29 mV at rest:

   ========================================================================  ===========
   Variant                                                                   VOUT (mV)
   ========================================================================  ===========
   cross-coupled, summing nodes 50 mV below VCM (as built)                   79.65
   cross-coupled, summing nodes at VCM                                       46.38
   cross-coupled behind 20 kΩ                                                45.86
   own-input sampling, bottom plates shorted in P2                           48.57
   20 pF across OUTP and OUTN (oscillates at rest)                           54.32
   followers at four times the current, same density as the replicas         52.82
   the same, summing nodes at VCM                                            52.60
   followers at six times the current, summing nodes at VCM                  52.44
   four times, bottom plates shorted in P2, summing nodes at VCM             52.2725
   six times, bottom plates shorted in P2, summing nodes at VCM              52.2822
   ========================================================================  ===========

   Raising the sink alone moves the offset of A1 and A2, because the follower
   then runs at another current density than its replica load. With the
   follower drawn four times wider as well, VOUT at rest is unchanged. The last
   two rows are within 15 µV and 5 µV of rest, inside the 18 µV band. The next
   attempt therefore takes three changes together: followers and sinks in A1
   and A2 at four to six times the current (about 12 µA more supply), each
   input capacitor sampling its own input with the bottom plates shorted in P2
   (which halves the differential charge, so Cin doubles to keep x =
   8 VOUT/VREF), and a VCM that holds the top plates at the summing nodes'
   common mode.

Conversion attempt 2, on a scratch copy of the design
   The first two of those changes, with VCM decoupling raised from 3.5 to
   14 pF in place of a buffer, were run through the whole chain at tt (the
   same conversion deck, 39.4 minutes of CPU, supply current 94.3 µA). In
   stretches of 20 to 40 µs, VOUT now settles to 52.287 mV at the end of both
   phases, within 1 µV of the core at rest. In other stretches of 10 to 20 µs
   it still swings from -377 to +276 mV within a cycle and ends P1 near
   96.8 mV, and the run read x = 0.5005 for 0.349 (+131 C). Read from the
   same run, the disturbed cycles are exactly those with d = 1. The reference
   capacitors share their top plate with the input capacitors, and with d = 1
   their bottom plates step by 1.2 V at P1D, the edge at which the input
   capacitors meet the core. The step goes through the shared top plate and
   its switch to a VCM that is held only by a capacitor. This path is
   inferred from the timing and was not simulated on its own. The next attempt
   gives the reference capacitors their own top-plate switches and drives VCM
   from a buffer. The committed design is not changed, and the conversion rows
   stay on the pending list.

Conversion attempt 3: the revised input network
   The first integrator now samples each core output on its own 4 pF
   capacitor (16 units) and shorts the two bottom plates in P2, the
   reference capacitors have their own top-plate switches, VCM comes from
   vcm_buffer, and the A1 and A2 followers and sinks run at four times the
   replica current (8 µA) at the replica's current density. The first
   integrator is one subcircuit, which benches/sampling_kick.sp instantiates
   under the real core with the real vcm_buffer and a d = 1, 0, 0 pattern.
   That deck reads VOUT at 21 P1 ends within +22.5 µV of the core at rest
   at tt, +59.3 µV at slow_cold and +7.9 µV at fast_hot (``signoff sim
   signoff/pautherm.toml sampling_kick``, schematic, with the phase lines
   fed through 1 kΩ and the second integrator's input capacitors on O1P and
   O1N). The error is the same at every P1 end to within 4 µV, so it is a
   steady shift of the A2 loop under the periodic kick, not an unfinished
   recovery. It is 0.13 °C at tt and 0.34 °C at slow_cold, and is not yet inside the 18 µV (0.1 °C)
   that the plan gives the kick.

   The whole chain (``signoff sim signoff/pautherm.toml conversion``,
   schematic) read x = 0.34837 at tt, -0.18 °C through the frozen map, and
   -0.17 °C at fast_hot. VOUT at the P1 ends settled at 15.5 µs and 12.5 µs,
   before the RST release at 20 µs. The supply current at tt is 96.3 µA.
   The fixed map was left as it was, because the tt linearity run of this
   core still lies within 8 mK of it.

Integrator 1 settles slower with 4 pF input capacitors
   The feedback factor of the first integrator in P2 fell from about 0.31 to
   0.19, and its unity-gain frequency to 2.3 MHz. The stability bench's
   largest transfer step now leaves 5358 ppm at 560 ns at tt, 5127 ppm at
   slow_cold and 7555 ppm at fast_hot, against 151 to 255 ppm before
   (``signoff sim signoff/pautherm.toml stability``, with the reference
   capacitors on their own top-plate switches). The
   input and reference charges are transferred together and the residue is
   lost at the next P1, so the linear part only scales the first
   integrator's gain, which moves x by about 2ε/(N - 3). Only a difference
   in the settled fraction between the d = 0 and d = 1 steps acts as an
   input error, x(1 - x) times that difference. The conversion runs at tt and
   fast_hot agreed with the linearity runs within 0.2 °C, so this was kept.
   It failed at slow MOS and 125 °C and is mended by the amplifier's bias
   and input pair (next note).

Integrator 1 does not settle at slow MOS and 125 °C
   At the slow corner's process set moved to 125 °C and 3.6 V the model read
   +0.644 °C against the transistors (model 125.31 °C, transistors
   124.66 °C; ``signoff sim signoff/pautherm.toml model --corner slow_cold
   --at temp=125 --at vdd=3.6 --samples 0``, extracted core, other blocks
   schematic, faster ngspice build), against ±0.5 °C. The row
   model_agreement_slow_hot of signoff/pautherm.toml now runs this case.

   A scratch copy of the modulator with ptat_bias, VOUT from 2 kΩ sources
   at the corner's own VOUT and the same clock, RST and CHOP timing as the
   conversion bench (faster build, not committed) showed the cause. The
   first integrator's differential output settled exponentially through
   P2 with a time constant of 97 ns, so 1.4 % of each 0.3 V step was
   left at the P2 end, and it still moved 1.12 mV in the last 30 ns (0.45
   mV at tt). The steps with d = 0 and d = 1 differ in size, so the lost
   residue acted as an input error. S2 read 3698, against 3707 for an
   ideal loop and 3704 for a loop with the amplifiers' 80 dB of DC gain,
   which is all that the model holds. The time constant is about
   (Cin1 + Cref1)/gm plus the output load over the feedback factor times
   gm, so the input pair's gm sets it. The 20/1 µm pair ran in moderate
   inversion (gm/I of 10.6 at fast_hot).

   Trials on the scratch deck at ss, 125 °C and 3.6 V, as S2 below the
   ideal loop, the largest move in the last 30 ns and the modulator's
   extra supply current there:

   ================================================ ====== ======= =======
   First-integrator amplifier                       S2     Move    Current
   ================================================ ====== ======= =======
   as before (6 µA tail, 20/1 µm pair a unit)       -9     1.12 mV
   tail 8 µA, sinks 3.25 µA                         -6     0.56 mV +7 µA
   same, pair 30/1 µm                               -4     0.37 mV +7 µA
   same, pair 80/1 µm                               -3     0.17 mV +7 µA
   same, pair 40/0.5 µm (time constant 58 ns)       -3     0.13 mV +7 µA
   same, loads 2 µA and sinks 3 µA (adopted)        -3     0.14 mV +3.5 µA
   pair 40/0.5 µm row, Cint1 and Cin2 doubled       -2     0.07 mV +7 µA
   as before, three signal branches (mult = 3)      -4     0.25 mV +13 µA
   ================================================ ====== ======= =======

   The adopted amplifier has an 8 µA tail a unit, a 40/0.5 µm input pair
   (W/L 80 on the same gate area as 20/1 µm), 3 µA sinks and 2 µA loads,
   so every mirror keeps its current density and its headroom. The loads
   of 2 and 2.5 µA settle alike, because the transfer is linear. Doubling
   Cint1 and Cin2 was not adopted, because it changes the loop's
   coefficients for a small further gain. At 2.7 V and ss, 125 °C the
   adopted amplifier moves 0.19 mV in the last 30 ns before P2 starts to
   fall, with S2 4 counts below the ideal loop.

   With it (``signoff sim`` of each bench, extracted core, other blocks
   schematic, faster build) the agreement reads 0 °C at the moved slow
   corner, 0 at tt and +0.107 °C (one count of S2) at slow_cold and
   fast_hot. The stability bench's largest transfer step leaves 333, 320
   and 541 ppm at 560 ns at tt, slow_cold and fast_hot, against 6164, 5675
   and 8830 ppm before, and the integrator margins are 84.3 degrees or
   more. The supply current is 92.9 µA at tt, the sampling kick -7.12 µV
   worst at slow_cold and the chopper residual 0.14 µV or less.

   The stability bench's operating point then failed at slow_cold, in the
   loops' bias copy, by every gmin and source stepping method, as with the
   resized amplifier of the resolution note. A 10 TΩ shunt on every node
   (``.option rshunt=1e13``) lets dynamic gmin stepping finish; at tt and
   fast_hot it moves the margins by under 0.2 degree.

Sampling kick outside 18 µV
   With the runs' replica junctions on selft = 0, the kick deck read +78.1 µV
   at slow_cold (``signoff sim signoff/pautherm.toml sampling_kick --corner
   slow_cold``, schematic). Its waveform shows a step of +32 mV on OUTN and
   +6 mV on OUTP at each P1 start, C2 pulled 13 mV low, and a recovery with
   a time constant of about 66 ns that leaves about 20 µV at the P1 end.
   OUTN also sits 18 µV below the core at rest through P2, because the
   exponential collector current during the upward step raises the average
   current that A2's loop balances. The printed error is the difference of
   the two outputs' residues, so it changes sign with small changes:

   - collector capacitors halved (1 pF): +66.7 µV at slow_cold
   - A2's sink doubled to 16 µA: -74.1 µV
   - 2 pF from OUTN to ground alone: -198 µV
   - 4 pF from each output to ground: -34.7 µV
   - 2 pF from each output to ground: +20.4, +11.9 and +23.4 µV at tt,
     slow_cold and fast_hot, the same with the phase lines fed through
     6.5 kΩ as the resized clock drivers give

   The last is kept, because it cuts the worst corner from 78 to 23 µV
   (0.13 °C) and leaves the A1 and A2 margins at 87.9 degrees or more at
   fast_hot and slow_cold (stability deck, the two corners run).

   Once Q1 ran with selft = 0 and a fixed temperature rise (next note), the
   sign-off run of fd561dc read -3.0, -5.9 and -6.0 µV at tt, slow_cold and
   fast_hot, inside the 18 µV. Most of the residue above therefore came
   from the self-heating model's response in Q1 to the kick, which the runs
   no longer include. Whether Q1's real thermal response to a 30 ns kick is
   that large has not been checked against the kit's thermal capacitance;
   until it is, the kick figure holds for a Q1 at a fixed temperature.
   With every npn13G2 of the core back on the kit's self-heating and the
   NMOS ICORR loop, the sign-off run of 0d91ed9 read -4.0, -7.1 and
   -6.5 µV at tt, slow_cold and fast_hot, so Q1's self-heating does not
   by itself take the kick outside 18 µV in the present design.

Timestep too small at slow_cold
   The slow_cold conversion run stopped at 40.5 µs, just after a P1 end,
   with "Timestep too small" in the self-heating model of one Q2 unit. The
   devices that dissipate under 1 µW (the Q2 units, the idle units on C1,
   Q4, QX, Qc, Qb, Qd) now run with selft = 0, and the replica junctions
   are npn13G2 with selft = 0. A 50 µs profile run then passed the point at
   both tt and slow_cold. The stall moved to the devices that kept their
   self-heating: Q1 at 27.5 µs in the slow_cold run of the sign-off, Q1 at
   3 µs in fixed-seed mismatch samples of the conversion, Q1 at 26 µs with a
   50 ns step limit, and Qa at 3 µs in a mismatch sample once Q1 ran
   without it. Each time the model first printed "The temperature limiting
   function received NaN". Q1 now runs with selft = 0 and its warming at
   27 C (2.4 µW at about 11.3 K/mW, 27 mK) as dtemp, which moved the worst
   nonlinearity over the three corners from 22.5 to 25.2 mK. Running Q3
   and Qa the same way made the linearity bench's operating point fail at
   tt and 3.6 V and in one mismatch sample, so they keep the model's
   self-heating, and a Qa stall remains possible under mismatch.

   With the NMOS translinear loop of attempt 4 (mismatch note), the
   slow_cold conversion stopped in Q3: at 23.5 µs in its self-heating
   model with the same message, and with selft = 0 and its warming
   (1.3 µW, 15 mK) as dtemp at 14.5 µs, 20 ns after a CLK falling edge,
   with the cell settled. With 20 fF on the cell's nodes it stopped at
   6.0 µs, before the cell had started. Scratch runs of 30 µs at slow_cold
   passed with gmin = 1e-13 S, with rshunt = 1e12 Ω and with a 5 ns step
   limit, but in the sign-off run of cb0881b, with gmin = 1e-13 S, the
   slow_cold run stopped at 60.0 µs in Q3 and the tt run at 3.0 µs at
   node chop. The NMOS loop was withdrawn, Q3 keeps its self-heating, and
   the conversion deck keeps the default gmin. Attempt 5 of the mismatch note
   brings the NMOS loop back with Q3 as it is, which also removes Qa.

Whole-chain transient stalls in a NaN
   The conversion deck at tt and 85 C stopped at 3.01 µs of the supply
   ramp, first with "The temperature limiting function received NaN" and
   then "Timestep too small" in Qa. With every npn13G2 of the core on the
   kit's self-heating, as the drawn core will run, the same run stopped
   at the same instant, now naming an A2 replica junction, and slow_cold
   stopped at 52.5 µs. We traced the cause on copies of the runs (faster
   ngspice build, schematic):

   - The named device only reports the fault. With self-heating off on
     every npn13G2 and reltol 1e-3, the solution still turned to NaN
     ("non-convergence, node vdd is nan" under ``set ngdebug``), and the
     clock generator and comparators alone stalled in the same way, with
     no npn13G2 in the deck. The first self-heating npn13G2 that reads
     the solution prints the temperature message, because its thermal
     limiter tests for NaN before the convergence test does.
   - Once the solution holds a NaN, every retry starts from it, so the
     step falls by eight each time down to 1.25e-20 s. The fault is the
     NaN, not the step.
   - A signal handler preloaded into the stock build trapped invalid
     operations, division by zero and overflow in the clocking case
     that stalls (clock_gen and comparators, slow_cold, reltol 1e-3,
     8.5 µs). After the traps of the instance setup, the first trap of
     the run is a log of a negative number in the evaluation of the
     kit's compiled PSP model (psp103.osdi), whose argument has the
     form (a + c x)/(a - c x), and the flood of NaN in every device
     follows it. The ratio goes negative only for an argument out of
     range, as a Newton iteration far from the answer gives, and the
     compiled model has no voltage limiting. Which instance and which
     bias make it was not found.
   - The NaN appears where a Newton iteration starts far from the
     answer: at the clock edges while VDD is still below its range, at
     the bias start-up, and at the RC-timed end of each non-overlap gap,
     12 to 22 ns after a CLK edge, which no source marks. Every stall we
     examined, in the review's runs and in ours, falls in one of these
     places. A step that has grown to several ns through the quiet gap
     meets that edge.
   - Options that only move the failure in our runs: rshunt (1e12
     passes a case that 1e10 and 1e15 do not), KLU, pivtol and pivrel,
     gmin, itl4 of 5 or 30. The review's runs add method trap. Each
     changes the sequence of steps, and the NaN then comes elsewhere.

   The conversion deck now drives the chain as a host would and keeps
   the simulator away from those starts:

   - CLK starts at 10 µs, when VDD has ramped. VOUT is still sampled at
     every P1 end from 10.5 µs on, so the start-up row is measured as
     before, and RST is released at 18.02 µs.
   - Three unloaded pulse sources put a breakpoint every 2 ns from 8 to
     30 ns after each CLK edge, so the step is short when the gap ends.
   - reltol stays at 1e-4. At 3e-4 with the two changes above, 2 of 10
     runs still stopped at a gap end (tt at 0 C at 82.5 µs and at 85 C
     at 146.0 µs, the first with steps of 0.36 ns), and both ran through
     at 1e-4.

   With these changes every npn13G2 of the core runs with the kit's
   self-heating and no dtemp, and all eleven runs of the conversion deck
   reach the end: the three corners, tt at -40, 0, 50, 85 and 125 C, and
   two fixed-seed mismatch samples at tt (doc/corners.rst). The stall is
   made less likely, not impossible: the compiled model can still return
   NaN at some iteration that these runs did not meet.

Whole-chain transient over its CPU target
   One conversion transient takes about 56 CPU minutes at tt against a
   12-minute target. A 50 µs profile at tt (53,234 time points, 1150 s,
   3,372 circuit equations, 3.6 Newton iterations a point, three quarters
   of the time in device evaluation) put about 800 accepted points in each
   1 µs period: about 180 in the 8 ns after each CLK edge, about 115 at the
   delayed phases 16 to 24 ns later, and about 90 from the 10 ns step limit.
   Four cuts were tried, each on a 30 to 40 µs run at tt:

   - reltol 1e-3, and 3e-4: "Timestep too small" at 2.1 µs and 9 µs of the
     supply ramp in an npn13G2, also with selft = 0 on every npn13G2
   - trtol 25: the same stall in Q1 at 6 µs
   - a 50 ns step limit: Q1 stalled at 26 µs with its self-heating, and
     with selft = 0 on Q1 the run went through with 7 % fewer points
   - tolerances loosened after the supply ramp by ``stop`` and ``resume``:
     ngspice did not continue past the stop

   Clock edges slowed from 0.23 to 2 ns by the resized drivers cut 1 to 2 %
   of the points in the modulator deck. The bench keeps reltol = 1e-4 and
   the 10 ns step limit. The cost sits in the switching events of the
   clock generator, the switches and the comparator, whose count per period
   is set by the circuit, and in the device count (the chopper added 44
   MOS devices).

   Once the stall was traced (previous note), the cuts were tried again
   with every npn13G2 of the core on self-heating, on 60 µs runs at tt,
   at tt and 85 C and at slow_cold (faster build, schematic). Accepted
   points are counted over the 60 µs:

   - reltol 1e-3 with a 2, 5 or 10 ns step limit: stopped at 2.6 to
     5.0 µs of the ramp at tt
   - reltol 1e-3 or 3e-4 with CLK started after the ramp: every run
     stopped, at 11 to 50 µs, each at the end of a non-overlap gap
   - trtol 20 and 40 with CLK after the ramp: tt passed at trtol 20 with
     29,690 points against 45,277; the five other runs stopped at a gap end
   - a 50 ns step limit: stopped at 6.9 µs at the bias start-up
   - reltol 3e-4 with CLK after the ramp and the gap breakpoints: the
     three 60 µs runs passed with 627 points a period, and the whole
     runs took 84,000 to 89,000 points, but 2 of 10 whole runs stopped
     (previous note)

   The deck therefore keeps reltol 1e-4 and the 10 ns step limit. With
   CLK idle during the ramp, RST released at 18.02 µs instead of 25.02 µs
   and the gap breakpoints, a whole tt run takes 120,932 accepted points
   against 168,037. In the sign-off run of 0d91ed9 (stock build, .ci/run
   on a clean clone) it took 20.0 CPU minutes (1202 s). The same run took
   37.5 CPU minutes (2,249 s of user time, /usr/bin/time around signoff
   sim) with thirteen runs sharing the eight cores, so CPU time also
   grows with the load, and the 47.5 minutes of the review were measured
   under CI's load of the time. The 15-minute target is not met. It needs looser step control, which
   the compiled model's NaN does not allow today, or fewer devices
   switching at each edge.

Where the Newton iteration leaves the supply range
   To see which device starts the NaN, the kit's own PSP103 Verilog-A was
   compiled again outside the project with the kit's compile options
   (``-D__NGSPICE__ --target_cpu generic``), with print statements added
   that name the instance and its bias when a terminal voltage leaves
   ±4 V or an output turns NaN. The copy reproduced the stock runs to the
   point: the review's tt and 85 C case stopped at the same instant with
   the same 985 points, and the tt conversion took the same 120,932
   points. It was used only to trace, in scratch runs (faster build,
   schematic); the project's runs load the kit's compiled model.

   - In every stall traced (the review's case at 3.02 µs, tt at 0 C at
     24.5 µs and tt at 85 C at 118.0 µs, both at reltol 3e-4), one
     Newton iteration first throws a small digital chain out of the
     supply range, and the following iterations run away to 10^2 to
     10^8 V. The NaN is then made in the junction and noise terms of
     the compiled model at those voltages. The "log of a negative
     number" of the note on the NaN stall above is one of these terms.
   - At the gap ends the chain is the clock generator's delayed-phase
     path: the NOR output n1 or n2 overshoots the supply, then a1 or a2
     and the RC driver's output d1 or d2 leave the range in the same
     iteration. In the review's case it was the comparator's set
     inverter. The NOR, the inverters and d1/d2 carry only a few fF, so
     over a step of 0.3 to 2 ns the Newton matrix of each stage has a
     gain of tens, and three stages in a row multiply an error in the
     first node into volts. With ideal resistors in place of the four
     rppd of the delays, the same chains still ran away, so the kit's
     resistor model is not the cause.
   - The compiled PSP103 has no voltage limiting (no $limit in the
     kit's source), and ngspice limits node steps only in an operating
     point, so nothing stops such an iteration in a transient. Excursions
     beyond ±4 V that recover are common: the bias start-up at 5 µs had
     them in each traced run, also at reltol 1e-4.

Conversion CPU, the last cuts tried
   With the stall traced, the remaining cuts were measured on 40 µs runs
   at tt (faster build, schematic), by Newton iterations, which the CPU
   time follows (128,512 at the deck's settings), and by the integrator
   states at 21 P2 ends against the deck's run:

   - a 50 ns step limit: -4 % iterations, but integrator 2 moved by
     8.5 mV and integrator 1 by 0.85 mV, so quiet stretches need the
     10 ns limit for accuracy as well; 20 ns: -3 %
   - the gap breakpoints every 4 ns instead of 2 ns: -1 %
   - gear with trtol 10 or 14: -9 % and -16 %
   - reltol 2e-4: -17 %; reltol 3e-4: -26 %, with 2 of 10 whole runs
     stopped (previous notes)
   - method trap at reltol 1e-4: -22 %, with trtol 10 -29 % and with
     trtol 14 -35 %. Trap agreed with itself within 3 µV at the P2 ends
     and differed from gear by 46 µV, one 128-cycle code at tt. On the
     ten whole runs (three corners, tt at five temperatures, two
     mismatch samples), trtol 10 stopped 2 of 10 (tt at 50 C at
     18.003 µs and at 0 C at 48.003 µs, 3 ns after a CLK rising edge) and
     trtol 14 stopped 2 of the 9 that ended before the batch was
     stopped (tt at 0 C and mismatch sample 1).

   Each cut of more than 5 % comes from larger steps at the switching
   events, where the runaway iterations start, and each one tried on
   whole runs stopped some of them. reltol 2e-4 was not run whole: its
   17 % alone would leave about 16.6 minutes. The deck keeps gear, reltol
   1e-4 and the 10 ns limit, and the 15-minute target stays unmet at
   20 CPU minutes. Meeting it needs a cheaper circuit per time point
   (fewer devices evaluated: the PSP103 evaluation is 60 % of the
   profile, and the solver and the 44 npn13G2 most of the rest), or a simulator or model with step limiting.

   We then gave the small digital nodes the wire load that a drawn block
   would give them, and tried the looser settings again. On a scratch copy
   of the design, each gate output of clock_gen's level shifters, NOR pair,
   phase drivers, delays and LAT chain got 3 fF (5 fF on clkh, which runs
   to three gates), each node inside a series stack 2 fF, the comparator 4
   fF on latb, 3 fF on setb and rstb and 2 fF on tail, xp, xn, q_mid and
   qb_mid, and the chopper control's AOI gates and the DAC gates 2 to 3 fF
   a node. The clocking deck (``signoff sim signoff/pautherm.toml
   clocking``, schematic, faster build) kept its edges at 1.43 to 2.16 ns,
   lengthened the P1D to P2 and P2D to P1 gaps from 15.1 and 15.2 to 15.9
   and 16.0 ns at slow_cold and from 11.3 and 11.4 to 11.9 and 12.0 ns at
   fast_hot, and raised the clock generator's current by 0.2 to 0.3 µA.
   Note that trtol must be set with ``set xtrtol``: the deck holds XSPICE
   devices, for which ngspice replaces the trtol option with that variable.
   The 40 µs runs at tt (scratch copies of the conversion deck, dvbe_core
   extracted, other blocks schematic, faster build) gave these Newton
   iterations and integrator states at 21 P2 ends:

   ================================  ==========  ========  ===========  ===========
   Setting                           Iterations  Accepted  Integrator   Integrator
                                                 points    1 (µV)       2 (µV)
   ================================  ==========  ========  ===========  ===========
   gear, reltol 1e-4, no wire loads  128,306     27,559    19.9         101.9
   gear, reltol 1e-4                 126,104     27,576    reference    reference
   gear, reltol 3e-4                 93,019      20,169    3.7          30.1
   trap, reltol 1e-4, xtrtol 10      89,011      19,124    54.0         605.4
   trap, reltol 1e-4, xtrtol 14      80,884      17,364    52.8         621.0
   ================================  ==========  ========  ===========  ===========

   The integrator columns give the largest difference from the gear run at
   1e-4 with the wire loads, and every run gave the same bitstream. The
   wire loads alone save 1.7 % of the iterations. Trap with xtrtol 10 and
   14 agree with each other within 1.2 µV, so the 53 µV is the difference
   between the two methods. Each setting was then run whole on the same
   scratch copy (faster build, under the load of other runs), starting with
   the runs that had stopped before:

   - Attempt 1, gear at reltol 3e-4: tt at 0 C stopped at 2.93 µs of the
     supply ramp, with "The temperature limiting function received NaN" in
     an A1 replica junction and then "Timestep too small". The wire loads
     do not remove this stall, which lies before CLK starts, so the attempt
     ended there and the tt run at 85 C was stopped unfinished.
   - Attempt 2, trap with xtrtol 10: tt at 50 C and tt at 0 C, the two runs
     that had stopped in the earlier trial (schematic core, no wire loads),
     ended. They read 49.919 C (error -0.081 C) and 0.097 C with 81,970 and
     83,673 accepted points and 379,498 and 388,056 iterations.
   - Attempt 3, trap with xtrtol 14: tt at 0 C ended with the same
     bitstream as attempt 2 (S2 = 2538, 0.097 C) in 76,004 accepted points
     and 355,676 iterations, and tt at 27 C read -0.060 C (S2 = 2788, 90.2
     µA) in 75,323 accepted points and 352,697 iterations, the error of the
     CI run of bfb79e6 at gear and reltol 1e-4 without the wire loads
     (stock build). Mismatch sample 1, which had also stopped in the
     earlier trial, stopped again at 128.021 µs, 21 ns after a CLK rising
     edge where a non-overlap gap ends, with the same NaN message in the
     same junction. The attempt ended there.

   So the wire loads do not remove the stalls. Gear at 3e-4 stopped in the
   supply ramp, before the gaps matter, and trap at xtrtol 14 stopped at a
   gap end as before. Trap at xtrtol 10 ended both runs that it had lost in
   the earlier trial, but no run of the present design at gear and reltol
   1e-4 at 0 or 50 C was finished to compare their readings with, and its
   eight other whole runs (the three corners, tt at -40, 85 and 125 C and
   the two mismatch samples) were not run, because each whole run took
   about 45 minutes of the faster build on the loaded machine. Trap also
   sits 54 µV from gear at the P2 ends, just outside the 50 µV that we
   allow. The design keeps its earlier wire loads, the deck keeps gear,
   reltol 1e-4 and the 10 ns limit, and no stock-build CPU time was taken
   for these settings.

Amplifier offset before the chopper
   One conversion at tt with the fixed mismatch seed 2 (a scratch copy of
   the project with a conversion row of two samples, ``signoff sim
   signoff/pautherm.toml conversion --corner tt --samples 2``, schematic)
   read -15.84 °C (x = 0.330125) with CHOP held low and -0.27 °C
   (x = 0.34825) with CHOP toggled + - - +. The core's VOUT in that sample
   settled at 52.353 mV against 52.282 mV without mismatch, about +0.4 °C,
   so the 15.6 °C between the two readings is the first integrator's
   amplifier offset, about -2.7 mV at the summing nodes, which the chopper
   removes. Sample 1 of the same runs stopped at 3 µs in Qa's self-heating
   model, and the runs without mismatch were stopped to free the machine.

Layout of the core
------------------

Estimated wire loads refused by LVS
   LVS of the first drawn core stopped at once: the schematic held ideal
   capacitors (the estimated wire loads on C1, T, C2, OUTP, OUTN and the
   drivers' db nodes), which cannot be drawn. They were removed from
   dvbe_core and base_driver, because the extraction now gives every
   net its wiring capacitance (771 fF in all).

Core row judged as a schematic
   In signoff/dvbe_core.toml, core_nonlinearity first failed with
   "ptat_bias has no layout yet; met on the schematic", because the
   linearity bench biases the core from ptat_bias, which we had listed
   as a cell of that configuration without a layout. The bench now
   includes the bias generator's schematic itself. signoff/pautherm.toml
   lists ptat_bias as a cell, so there the bench's own copy is dropped.

Opened loops lost their branch cells
   Once signoff/pautherm.toml simulated the extracted core, the stability
   bench stopped with "Too few parameters for subcircuit type icorr_loop
   (instance: xxq2side)": it opens the A1 and A2 loops on the branch
   subcircuits dvbe_q1 and dvbe_q2, which lived inside dvbe_core.sp and
   are not in an extracted netlist. They moved to design/dvbe_branches.sp,
   which the core and the stability bench both include, with base_driver.
   The opened loops are therefore still schematic branches.

Device probes in an extracted core
   The supply bench printed the M1 to M2 current ratio from the devices'
   own currents, @n.xcore.xq1side.xm1.nsg13_hv_pmos[ids]. Extracted
   devices are renumbered, so the probe would void the run. That
   diagnostic was dropped; the sensitivity row does not use it.

MIM top plates of two sizes
   The cmim PCell draws TopMetal1 20 nm outside a 36.5 µm MIM but 300 nm
   inside a 25.8 µm one, so the first placement broke the 1.64 µm
   TopMetal1 spacing (TM1.b) between the bypass capacitor and its
   neighbour. The placement now reads each plate's extent from the cell.

Via2 spacing in the array
   Three Via2 stacked 400 nm apart on the emitter straps broke the
   0.22 µm Via2 spacing. They are 420 nm apart.

R3 fault with an even unit count
   The R3 fault first drew 24 units. The row links its units alternately
   at the bottom and the top and takes OUTP from the bottom of the last
   unit, so an even count would have joined OUTP to a link rather than
   lengthen R3. The fault draws 25 units.

Stability operating point at slow_cold on the extracted core
   With the extracted core, the stability bench's operating point at
   slow_cold failed: every node turned NaN in the first Newton
   iterations ("The temperature limiting function received NaN"), gmin
   and source stepping failed, and the transient operating point had not
   finished after 15 minutes. The closed core with its bias alone
   converged, and so did the whole bench on the schematic core, so the
   extraction had only changed the path of the iterations. The bench now
   gives .nodeset guesses for the bias, core and opened-loop nodes, taken
   from the slow_cold operating point of the extracted core, and all
   three corners converge by dynamic gmin stepping (faster build).

Decimator and model
-------------------

XSPICE devices cut trtol for the whole chain
   The first conversion run with the decimator in d_cosim took 216,611
   accepted points at tt against 120,849 without it, with the same
   bitstream: once a deck holds an XSPICE A device, ngspice lowers trtol
   from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A'
   devices"). The deck sets xtrtol to 7, and the run then took 120,919
   points (faster build).

Clock tree over the fanout limit
   With CTS_BUF_DISTANCE = 100 µm the decimator's die was so small that
   the clock tree got no branch buffers, and the root buffer drove all 16
   leaf buffers against the kit's fanout limit of 8. At 50 µm the tree
   has three levels of 21 buffers, each driving four.

Noise run refused under KLU
   The model bench's .noise deck stopped with "Noise simulation is not
   (yet) supported with 'option KLU'". Where KLU was selected was not
   traced; the deck now sets option sparse before the analysis, so the
   noise run does not depend on the solver that the build or the header
   chooses.

Amplifier deck stopped with the core in it
   The first version of the model bench's amplifier deck on ptat_bias's
   currents also held dvbe_core, to close the bias's ICORR output as in
   the modulator. At tt its operating point went through dynamic gmin
   stepping into "The temperature limiting function received NaN" and
   ngspice then stopped with a segmentation fault. IB1 and IB2 do not
   depend on where ICORR flows, so ICORR now flows into a 0.7 V source,
   about the core's node voltage, and the operating point converges at
   the three corners (faster build, schematic bias). Node guesses for
   the bias, VCM and both amplifiers' inputs and outputs, tried to skip
   the gmin stepping of each of the four operating points, made the same
   crash, and were left out. In the CI run of 41bc737 (stock build) the
   deck also settled on a wrong operating point in one sample of the
   planted doubled-ICORR fault (tt sample 24: the second amplifier's DC
   gain read 6.8e-6 V/V), so the bench stopped and the fault was not
   caught. The clean run's 30 samples and three corners all converged.
   With the 8 µA amplifier tail and the gain taken from both feedback
   paths (note "Amplifier gain read negative under mismatch") all 30
   samples of the fault ran, and their trimmed errors read -0.51 to
   -0.90 °C, so the fault is caught (``signoff run signoff/pautherm.toml
   --only faults``, faster build, stopped once the fault's samples had
   ended).

Amplifier gain read negative under mismatch
   With the 8 µA amplifier tail the model bench stopped in mismatch sample
   14 at tt, because its amplifier deck read the first amplifier's DC gain
   as -5.47e4 V/V. The operating point was sound. The deck took the gain
   from one test source in the feedback path from OUTN, and a source on one
   side alone also moves the common mode, which the sample's mismatch
   turned into a differential error of about 2e-4, larger than 1/A. The
   two transfers read -1.0000183 and +0.9998212. The deck now has a source
   in each feedback path and takes the closed-loop gain from half the
   difference of the two transfers, which cancels the common-mode part:
   1.246e4 V/V for that sample (faster build, run by hand). The 30 samples
   at tt then all ran, with a trimmed error of -0.25 to +0.29 °C (mean and
   3 sigma, ``signoff sim signoff/pautherm.toml model --corner tt
   --samples 30``, faster build).

Compensation ratio lower on the extracted core
   On the drawn core the stretch row compensation_stretch read 1.73 at
   fast_hot against 2.77 for the same bench on the schematic core
   (``signoff sim signoff/pautherm.toml linearity --corner fast_hot``
   with and without ``--schematic``, faster build, on a30c6c4). The
   nonlinearity with R3 grew from -18.7 to -27.4 mK at the hot end, while
   the nonlinearity with R3 shorted fell from 73.6 to 61.9 mK peak to
   peak.

   The extracted netlist of that run holds every device of the schematic
   in type, count and size once parallel fingers are merged. Only the
   finger widths and junction areas differ: M1, M2 and M3 are two 2 µm
   fingers each, the base drivers' 10 µm devices are 2.5 or 5 µm fingers.
   We copied the run folders of ``signoff sim signoff/pautherm.toml
   linearity --corner tt,slow_cold,fast_hot --samples 0 --schematic``,
   edited their cells file and ran ngspice directly with signoff's
   start-up file (faster build). Splitting M1, M2 and M3 alone into two
   2 µm fingers gave the extracted figures at all three corners, within
   0.1 mK and 0.03 in the ratio:

   =========  ==================  ==================  ==================
   Corner     Schematic           M1 to M3 split      Extracted
   =========  ==================  ==================  ==================
   tt         -8.2/+16.0, 3.53    -13.9/+7.5, 3.44    -13.9/+7.5, 3.43
   slow_cold  -13.6/+26.6, 2.53   -9.1/+17.9, 3.33    -9.1/+18.0, 3.30
   fast_hot   -18.7/+7.9, 2.77    -27.4/+8.4, 1.74    -27.4/+8.4, 1.73
   =========  ==================  ==================  ==================

   Each entry is the nonlinearity in mK and the compensation ratio. The
   narrow fingers carry more current than the 4 µm mirror unit of
   ptat_bias that sets VBP. At fast_hot the drop on R3 rose by 1.4 % at
   125 C and by 2.8 % at -40 C, so the core current rose against the PTAT
   cell and ICORR by as much. That lowered the cold end at slow_cold and
   deepened the drop at the hot end.

   The drop at the hot end comes from the seven idle units on C1. Without
   them the same scratch deck read -2.4/+4.7 mK at fast_hot (ratio 11.3),
   while the shorted core rose to +54 mK at 125 C, the kink that the idle
   units were placed against. One unit with its base and emitter
   grounded leaks about 90 pA at 125 C in the fast corner, whatever its
   collector voltage from 0.4 to 1.4 V, and each unit lowers the 125 C
   point of the real core's residual by about 4 mK. With R3 in place the
   real core has a hot-end term of the other sign, so seven units
   over-correct it. Which device carries that term was not traced. With
   the split mirror the scratch decks gave:

   ==========  ==================  ==================  ==================
   Idle units  tt                  slow_cold           fast_hot
   ==========  ==================  ==================  ==================
   7           -13.9/+7.5, 3.44    -9.1/+17.9, 3.33    -27.4/+8.4, 1.74
   6           -9.2/+8.3, 4.28     -9.4/+18.8, 3.23    -23.2/+7.5, 2.07
   5           -4.7/+9.1, 5.55     -9.8/+19.7, 3.17    -18.9/+6.6, 2.53
   4           -4.9/+9.9, 5.38     -10.2/+20.6, 3.23   -14.7/+5.6, 3.23
   3           -5.1/+10.7, 5.36    -10.6/+21.5, 3.27   -10.5/+4.7, 4.41
   ==========  ==================  ==================  ==================

   Attempt 1 keeps four idle units on C1. The other three units of the
   bottom row (both ends and the centre, layout/qarray.py) are shorted
   dummies with their collectors on VSS, so the array keeps its
   surroundings. design/dvbe_branches.sp now describes M1, M2 and M3 as
   the two 2 µm fingers that are drawn, so a schematic run predicts the
   extraction. From ``signoff sim signoff/pautherm.toml linearity
   --corner tt,slow_cold,fast_hot`` of 0418c20 (extracted core, schematic
   bias, faster build):

   =========  ============  ===========  ============  ==========
   Corner     Nonlinearity  Ratio        Shorted core  Largest
              (mK)                       (mK p-p)      VCE (V)
   =========  ============  ===========  ============  ==========
   tt         -4.9/+9.9     5.33         79.2          1.253
   slow_cold  -10.2/+20.7   3.21         99.1          1.258
   fast_hot   -14.6/+5.6    3.23         65.4          1.249
   =========  ============  ===========  ============  ==========

   The largest VCE is the worse of 2.7 and 3.6 V. The ratio is at least
   2.75 and the nonlinearity within -17.4/+22.0 mK in the 2.7 and 3.6 V
   runs too. The schematic gives the nonlinearity within 0.1 mK and the
   ratio within 0.05.

   The supply, icorr_loop, sampling_kick and stability benches of the
   same commit (``signoff sim`` at the three corners, extracted core,
   faster build) meet every row. Their worst values are +0.0103 C/V of
   supply sensitivity, 88.4 and 87.9 degrees for the A1 and A2 loops,
   67.4 degrees for the ICORR servo, 88.7 degrees for the common-mode
   buffer and -7.2 µV of sampling kick. ``signoff run
   signoff/dvbe_core.toml`` ends SIGNOFF PASS with no DRC error, an LVS
   match of 86 devices, core_nonlinearity from -14.6 to +20.7 mK and the
   array fault caught. The core keeps its 33,210 µm² and has 772 fF of
   wiring. The conversion bench of the same commit (three corners,
   extracted core, faster build, 116,863 to 120,880 accepted points a
   run) reads -0.06, +0.05 and -0.45 °C at tt, slow_cold and fast_hot,
   as in the sign-off run of bfb79e6, with 89.9 µA at tt and settling
   by 14.5 µs at slow_cold. The chopper and model benches and the whole
   configuration were not run.

   nonlinearity_mismatch still misses. In the same run the 10 fixed-seed
   samples at tt read -46.6 to +87.6 mK, with 2 of 20 extremes outside
   ±75 mK, against -59.0 to +77.4 mK and 1 of 20 on a30c6c4. The
   extracted netlist now lists Q1 three places earlier, so every sample
   draws other areas (the slopes span 167.9 to 197.4 µV/K instead of
   163.8 to 191.0), and the two samples above 80 mK have the two highest
   slopes. On identical draws the fewer idle units help. The schematic
   of 0418c20 (``--schematic --corner tt``, faster build) reads
   -68.8/+73.5 mK with no extreme outside, and the same schematic with
   xqdummy_5 to xqdummy_7 back on C1 reads -83.2/+71.3 mK.

Resolution over its limit with the amplifier's noise
   Once the model bench drew the first amplifier's sampled noise beside
   the core's noise and kT/C, the resolution row read 28.4 mK at tt,
   24.0 mK at slow_cold and 34.0 mK at fast_hot against 30 mK (model
   bench, nominal runs, extracted core, other blocks schematic, faster
   ngspice build). At fast_hot the variance of 1156 mK² splits into
   241 mK² of kT/C, 588 mK² of core noise (115.9 µV rms) and 328 mK² of
   amplifier noise (81.4 µV rms), with quantization near zero.

   The analysis below reruns the bench's own decks at fast_hot (run
   folder build/base_fh, faster build) with ngspice's noise summary,
   which gives each device's integrated contribution. The totals of
   the OSDI devices in that summary are wrong, so each device is taken
   as the sum of its noise sources.

   The core's output noise, with the 4 pF sampling capacitors as in the
   model deck, is almost all above 1 MHz:

   ====== ========== ========= ========= ======== ============
   Band   1 Hz-1 kHz 1-100 kHz 0.1-1 MHz 1-10 MHz 10 MHz-1 GHz
   ====== ========== ========= ========= ======== ============
   µV rms 2.8        6.3       20.5      90.4     69.2
   ====== ========== ========= ========= ======== ============

   The density is flat at 20 nV/√Hz from 10 kHz to 1 MHz, where Q1's
   collector shot noise (11.6 nV/√Hz) is the largest part, peaks at
   33 nV/√Hz near 4 MHz and falls above 10 MHz. The base drivers carry
   83 % of the variance: A1 43 % and A2 40 %, of which the input pairs
   28 %, the diode loads 25 %, the replica junctions 15 %, the tails 8 %
   and the followers and sinks 7 %. Q1 gives 4 %, the Q2 units 4 % and
   the mirrors 4 %. The drivers' noise is held down by the A1 and A2
   loops below their crossover and passes to OUTP and OUTN above it,
   up to the output pole of the followers on 2 pF plus 4 pF, so it
   forms a band from about 1 to 20 MHz, all of which each sample folds.

   In the first amplifier 81.4 µV at the summing nodes came from the
   sinks (54 %), the input pair (32 %) and the PMOS loads (13 %), with
   14 % of the variance below 100 kHz (flicker) and 72 % between 100 kHz
   and 10 MHz. At fast_hot the input devices ran at 8.7 µA and
   gm/I = 10.6 (92 µS), the two sinks of each side at 166 µS together
   and each load at 36 µS, so the excess noise factor, total over input
   pair, was 3.1. Above its closed-loop bandwidth (about 2.3 MHz of
   unity-gain frequency in P2) the summing-node noise falls at 20 dB
   per decade, so the noise bandwidth is about 3.7 MHz. For a
   single-stage amplifier in this network the sampled variance does
   not depend on the input pair's gm, only on the other devices' gm
   relative to it and on the capacitances, so the input pair alone sets
   a floor of 105 mK² at fast_hot. With noiseless sinks
   and loads the total would still be 934 mK², 30.6 mK. The
   amplifier cannot take the row inside 30 mK by itself, and the core's
   noise must fall too.

   The attempts, in that order:

   1. Sinks, loads and input pair of integrator_ota resized for a lower
      excess noise factor at the same currents. The sinks and their
      mirror go to L = 8 µm (5.5/8 µm a unit, gm/I 4.6 at fast_hot), the
      PMOS tail, loads and their mirror to a quarter of their W/L (gm/I
      2.6), and the input pair to 40/1 µm a unit (gm/I 13). The cascode
      bias diodes are lengthened (1/48 and 1/20 µm) so that the sinks
      keep 0.25 to 0.43 V and the loads 0.13 to 0.27 V above their
      saturation voltages over the three corners, and xmb2 is trimmed so
      the steered and fixed sinks carry the same current within 9 mV of
      gate voltage. A 1/28 µm load bias diode made the stability bench's
      operating point fail at slow_cold, where the unchanged design
      converges; 1/20 µm converges. The amplifier's noise falls to 59.4,
      48.7 and 40.8 µV at fast_hot, tt and slow_cold. At fast_hot the
      input pair now gives 54 % of it, the sinks 34 % and the loads
      10 %, an excess noise factor of 1.85, and 6 % of the variance lies
      below 100 kHz. The DC gain in P2 rises from 80 to 94 dB. The
      integrator margins are 86.2 degrees or more at the three corners
      (``signoff sim signoff/pautherm.toml stability``, build/a1_stab,
      faster build), and the largest transfer step leaves 2565, 2088 and
      4057 ppm at 560 ns at tt, slow_cold and fast_hot, against 6164,
      5675 and 8830 ppm in the note on chopper switch capacitance. The
      slow_cold run reached the bench's 15-minute limit on a loaded
      machine, so its deck was run again by hand in the same folder
      without the limit. The A1, A2 and VCM buffer margins stay at 88.1
      degrees or more. The sampling kick reads -4.73, -7.98 and -7.25 µV
      at tt, slow_cold and fast_hot (build/a1_kick_tt and
      build/a1_kick), against -7.01 µV worst in the CI run of bfb79e6.
      The model bench's nominal runs (``signoff sim
      signoff/pautherm.toml model --samples 0``, build/a1_model, faster
      build) read 26.6, 22.4 and 31.7 mK at tt, slow_cold and fast_hot,
      so fast_hot is still 1.7 mK over. Its variance there is 241 mK² of
      kT/C, 588 mK² of core noise and 174 mK² of amplifier noise. The
      same runs read an agreement of 0, +0.21 and 0 °C. Their
      whole-chain conversions (benches/conversion.sp on the same
      netlist, read by pautherm.conversion) give +0.26, +0.37 and -0.12
      °C before trim, against -0.06, +0.05 and -0.45 °C in the CI run of
      bfb79e6, settle by 13.5, 14.5 and 12.5 µs and draw 90.4 µA at tt.
      They took 121,152, 119,461 and 117,061 accepted time points,
      against 120,919 at tt in the note on XSPICE devices. The chopper
      residual is +0.02, +0.38 and -0.03 µV (build/a1_chop). The
      linearity, supply and separate conversion benches were not rerun,
      because the amplifier is not in the first two and the model bench
      ran the same conversion deck.

   2. Attempt 1 and 4 pF more on each core output, two 2 pF cap_cmim
      units from INP and INN to VSS in sd_first_integrator, placed in
      the modulator so that the drawn core keeps its layout, and the
      same capacitors in the model's noise deck. The core's noise falls
      to 96.3 µV at fast_hot (the model deck run by hand) and the
      model's estimate from that figure to 28.7 mK, but the sampling
      kick reads -27.3, -123.2 and +11.0 µV at tt, slow_cold and
      fast_hot (``signoff sim signoff/pautherm.toml sampling_kick``,
      build/a2_kick, faster build). The larger reservoir shrinks the
      step, but the followers recharge it more slowly and the outputs
      have not returned by the P1 end. Dropped, and the stability bench
      was not run for it.

   3. Attempt 1 and one 2 pF unit on each output. The core's noise is
      104.3 µV and the estimate 29.9 mK at fast_hot, too close to the
      limit to rely on, and the kick deck of attempt 2 with one unit
      reads -53.2 µV at slow_cold (run by hand, build/res/a3_kick_sc,
      faster build). Dropped.

   Attempt 1 was merged and then taken out again. In the CI run of its
   commit, 2d3f664 (stock build, with the four idle units on C1 that
   the note on the compensation ratio describes, which attempt 1's runs
   did not have), the stability bench's operating point at slow_cold
   failed: dynamic gmin stepping, true gmin stepping and source stepping
   all failed, and the integrator analyses printed no figures. That run
   was stopped, and the amplifier went back to its earlier sizes in
   41bc737. Attempt 1 must converge in that deck at slow_cold with the
   present core before it returns. The resolution row is not met at
   fast_hot and is on the pending list. More output capacitance or less bandwidth in
   the A1 and A2 loops trades directly against the kick, so the
   remaining step is to lower the base drivers' own noise (their input
   pairs and diode loads, 53 % of the core's variance), which changes
   the drawn core and was not tried here. The 8 µA amplifier tail of the
   note on integrator 1 at slow MOS and 125 °C lowers the amplifier's
   noise to 66.5 µV at fast_hot, and the row then reads 32.4 mK there
   (27.2 at tt, 23.0 at slow_cold; CI run of ffdab76, stock build).
