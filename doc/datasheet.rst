pautherm datasheet
==================

pautherm is a die-temperature sensor IP for IHP SG13G2, for an optical-link transceiver
whose laser-driver bias and equalizer settings follow die temperature. A PTAT generator
biases an Early-compensated ΔVBE core. Its floating output of about 175 µV/K is
converted by a second-order, 1-bit, switched-capacitor incremental sigma-delta
modulator, and a sinc² decimator weights the bitstream of one conversion of 128 or 1000
clock cycles into a 19-bit result. A host turns the result into degrees through one
fixed quadratic map and a two-point trim at 0 and 85 °C.

Block diagram
-------------

::

        VDD                                                      VDDD
         |                                                         |
   +-------------+ VBP,VBPC  +--------------+ OUTP  +-----------------------+  BS   +----------------+
   | ptat_bias   |---------->|  dvbe_core   |------>|     sd_modulator      |------>| sinc2_decimator|--> S2
   | Q3:Q4 = 1:8 |  ICORR    | Q1, Q2 = 8x  | OUTN  | 2 SC integrators      |  RST  | (SystemVerilog)|
   | R1, start-up|---------->| A1, A2, R3   |------>| comparator, DAC, clock|<------|                |
   +-------------+ IB1,2,3   +--------------+       | chopper, vcm_buffer   |  CHOP |                |
                                                    +-----------------------+  CLK  +----------------+
                                                      ^ REFP, REFN (1.2 V)      ^ 1 MHz

The analog part (design/pautherm.sp) runs from VDD with sg13_hv MOS, npn13G2, rppd and
cap_cmim devices. dvbe_core is drawn (layout/dvbe_core.py) and every figure of the
analog rows is simulated on its extraction, with the other blocks as schematics with
estimated wire loads. The decimator (rtl/sinc2_decimator.sv) runs on VDDD.

Ports
-----

.. list-table:: Analog macro (pautherm)
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - VDD, VSS
     - supply
     - 2.7 to 3.6 V
     - analog supply and ground
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - core supply of the bitstream interface
   * - REFP, REFN
     - input
     - 1.2 V, 0 V
     - modulator reference
   * - CLK
     - input
     - VDDD
     - 1 MHz modulator clock
   * - RST
     - input
     - VDDD
     - high resets both integrators; a conversion starts on its release
   * - CHOP
     - input
     - VDDD
     - swaps the first integrator's amplifier inputs and outputs
   * - BS
     - output
     - VDDD
     - bitstream, valid at the rising edge of CLK

.. list-table:: Decimator (sinc2_decimator)
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Use
   * - clk
     - input
     - 1
     - CLK
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - start
     - input
     - 1
     - sampled on a rising edge; starts a conversion when idle
   * - long_conv
     - input
     - 1
     - taken with start: 0 for N = 128, 1 for N = 1000
   * - bs
     - input
     - 1
     - BS of the macro
   * - mod_rst, chop
     - output
     - 1 each
     - RST and CHOP of the macro
   * - busy, valid
     - output
     - 1 each
     - conversion running; result ready
   * - s2
     - output
     - 19
     - S2 of the last conversion

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Corners simulated
   * - VDD
     - 2.7 to 3.6 V
     - 3.3 V (tt), 2.7 V (slow_cold), 3.6 V (fast_hot), and 2.7 and 3.6 V at each corner for the core rows
   * - VDDD
     - 1.08 to 1.32 V
     - 1.2, 1.08 and 1.32 V
   * - Temperature
     - -40 to 125 °C
     - 27, -40 and 125 °C, and sweeps over the whole range
   * - Process
     - tt, ss, ff with the kit's resistor, capacitor and HBT corners
     - tt; ss with wcs; ff with bcs
   * - CLK
     - 1 MHz
     - 1 MHz
   * - REFP - REFN
     - 1.2 V from the host
     - 1.2 V through 50 Ω

Taking a conversion
-------------------

RST must be released just after a rising edge of CLK, k, and must have been high for at
least one period. The comparator decides at every falling edge, and the decisions d[0]
to d[N-1] are valid at the rising edges k+1 to k+N. CHOP goes high just after the
edge that samples d[N/4-1] and low just after the one that samples d[3N/4-1], so the
first integrator's amplifier offset enters with the signs + - - +. The decimator does
all of this: a host raises start for one period, waits for valid, and reads

    x = S2 / (N (N - 3) / 2),    S2 = sum over k = 0 .. N-1 of (N - k) d[k]

where x = 8·VOUT/VREF. The untrimmed temperature is the fixed quadratic map of x in
pautherm/fixed_map.json, fitted once to the typical corner's VOUT table. Each die is then
trimmed at two points, 0 and 85 °C, for gain and offset, each point averaging four
1000-cycle readings.

Results
-------

Each figure below gives its corner, its view and its run. The analog rows are
simulated with dvbe_core extracted and the other blocks as schematics. The rows of
trimmed error, resolution and agreement are the Python model's figures, taken from
block runs on the same netlists. The logic rows come from Icarus and from the routed
decimator. The table is written by
``python3 -m pautherm.results --rst doc/datasheet.rst`` from the run it names.

.. results: generated by python3 -m pautherm.results --rst, do not edit by hand

From ``signoff run signoff/pautherm.toml of commit ffdab76 in .ci/run on a clean clone, 2026-12-23, 2227 s on 8 cores, stock ngspice build``.

.. csv-table::
   :header: "Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status", "Netlist"

   "Delta-VBE nonlinearity against a least-squares line, -40 to 125 C", "at least -75, at most 75", "20.677", "mK", "slow_cold", "-14.647", "20.677", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "Largest collector-emitter voltage of any npn13G2, -40 to 125 C", "at most 1.3", "1.258", "V", "slow_cold vdd=2.7", "1.2372", "1.258", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "Delta-VBE change from 2.7 to 3.6 V, in temperature", "at least -0.1, at most 0.1", "0.010272", "C/V", "fast_hot", "-0.0031164", "0.010272", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "Delta-VBE nonlinearity, stretch limit", "at least -25, at most 25", "20.677", "mK", "slow_cold", "-14.647", "20.677", "met on the schematic (stretch)", "dvbe_core extracted, other blocks schematic"
   "Nonlinearity with R3 shorted over nonlinearity with R3, stretch limit", "at least 2", "3.2063", "", "slow_cold", "3.2063", "5.3294", "met on the schematic (stretch)", "dvbe_core extracted, other blocks schematic"
   "128-cycle incremental conversion with sinc2 weighting, error before trim, typical corner", "at least -2, at most 2", "-0.10556", "C", "tt", "-0.10556", "-0.10556", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "128-cycle incremental conversion with sinc2 weighting, error before trim", "at least -2, at most 2", "-0.49703", "C", "fast_hot", "-0.49703", "0.015399", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "Supply current with the modulator clocked at 1 MHz", "at most 100", "92.875", "uA", "tt", "92.875", "92.875", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "Time from the start of a 10 us supply ramp until Delta-VBE, sampled at the end of each sampling phase, stays within 0.1 C", "at most 100", "14.501", "us", "slow_cold", "12.501", "14.501", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "Phase margin of the A2 loop around Q2", "at least 45", "87.853", "deg", "fast_hot", "87.853", "88.911", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "Phase margin of the A1 loop around Q1 and R3", "at least 45", "88.353", "deg", "fast_hot", "88.353", "88.861", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "Phase margin of each integrator amplifier in its feedback network, differential and common mode", "at least 45", "84.266", "deg", "fast_hot", "84.266", "111.75", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "Error after a two-point trim at 0 and 85 C, -40 to 125 C, mean and 3 sigma over mismatch", "at least -0.3, at most 0.3", "0.274", "C", "tt, 3sigma of 30 samples", "-0.24666", "0.274", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "RMS resolution of a 1 ms conversion at 1 MHz, estimated from .noise, kT/C and quantization", "at most 30", "32.399", "mK", "fast_hot", "22.983", "32.399", "missed on the schematic", "dvbe_core extracted, other blocks schematic"
   "Model reading minus transistor reading of the same 128-cycle conversion", "at least -0.5, at most 0.5", "0.10753", "C", "slow_cold", "0", "0.10753", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "Decimator outputs that differ from the reference model in the self-checking testbench", "at most 0", "0", "", "tt", "0", "0", "met", "configured"
   "Outputs that are unknown after reset in the Icarus reset test", "at most 0", "0", "", "tt", "0", "0", "met", "configured"
   "Worst setup slack of the routed decimator at the slow and fast corners, 5% derate", "at least 0", "5.5339", "ns", "tt", "5.5339", "5.5339", "met", "configured"
   "Worst hold slack of the routed decimator at the slow and fast corners, 5% derate", "at least 0", "0.1323", "ns", "tt", "0.1323", "0.1323", "met", "configured"
   "Detailed-routing violations of the decimator", "at most 0", "0", "", "tt", "0", "0", "met", "configured"
   "Delta-VBE nonlinearity under mismatch, every one of 10 fixed-seed samples", "at least -75, at most 75", "87.592", "mK", "tt sample 5", "-46.616", "87.592", "missed on the schematic", "dvbe_core extracted, other blocks schematic"
   "Fixed-map reading error at 27 C before trim, 3 sigma about the mean over 10 fixed-seed samples", "at least -2, at most 2", "56.754", "C", "tt, 3sigma of 10 samples", "-40.562", "56.754", "missed on the schematic (stretch)", "dvbe_core extracted, other blocks schematic"
   "Loop phase margin of the common-mode buffer, loaded as in P1 and as in P2", "at least 45", "88.697", "deg", "fast_hot", "88.697", "90.22", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "Loop phase margin of the source servo in the ICORR translinear loop", "at least 45", "67.404", "deg", "fast_hot", "67.404", "78.377", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "VOUT at the P1 ends minus VOUT at rest, first integrator and 4 pF sampling, d = 1 pattern", "at least -18, at most 18", "-7.1202", "uV", "slow_cold", "-7.1202", "-3.6402", "met on the schematic", "dvbe_core extracted, other blocks schematic"
   "Offset left in the chopped first integrator's mean step, with about 6 mV of amplifier offset injected", "at least -5, at most 5", "0.13829", "uV", "tt", "-0.085117", "0.13829", "met on the schematic", "schematic"
   "Model reading minus transistor reading of the same 128-cycle conversion, slow process at 125 C and 3.6 V", "at least -0.5, at most 0.5", "0", "C", "slow_cold temp=125 vdd=3.6", "0", "0", "met on the schematic", "dvbe_core extracted, other blocks schematic"

.. end of results

Early compensation
------------------

R3 runs from T to Q1's base, so Q1's collector-base voltage is R3/R1 times the bias
cell's ΔVBE, and the forward Early effect of that voltage cancels part of the reverse
Early term VT·ΔVBE/VAR. Full cancellation needs R3/R1 = VAF/VAR = 30.5 (VAF = 140.8 V,
VAR = 4.617 V for one npn13G2 unit at 2 µA, typical models, 27 °C, from the
characterisation deck). The 1.3 V limit on Q1's collector-emitter voltage caps R3/R1
at 9.5, so R3 removes 31 % of the reverse-Early curvature by ratio. The linearity runs of
the schematic core measured 44 %, from the fitted curvatures with and without R3; the
rest of the difference is Q1's self-heating at its larger VCE. The emission coefficient's
drift (NF = 1.018 with TNF = 1.5e-4/K in the kit's model) is removed by ICORR, a PTAT
share of the core current added to Q2's collector.

Layout of the core
------------------

.. image:: dvbe_core_layout.png

dvbe_core occupies 33,210 µm² and carries 772 fF of extracted wiring capacitance
(``signoff run signoff/dvbe_core.toml`` in the CI run of ffdab76, extracted layout),
where core_nonlinearity reads -14.6 to +20.7 mK over the three corners. Q1 sits at the centre of a
3 × 3 array of the Q2 units, ringed by the A2 replica junctions; the mirror is in common
centroid; R3's nineteen units stand in one row with end dummies.

Curves
------

.. image:: nonlinearity.png

.. image:: trimmed_error.png

.. image:: resolution.png

The curves are drawn by ``python3 -m pautherm.plots`` from the linearity and model bench runs of the run
named in each caption.

Run times
---------

CPU times of every bench, in the stock ngspice build, are in README.md. One whole-chain
conversion transient takes about 20 CPU minutes in the stock build on a quiet machine and
24.5 to 26.1 with seven running together, as in the CI run of ffdab76, whose runs took
203.1 CPU minutes and 2227 s on 8 cores. The decimator's ORFS run took 2.5 CPU minutes in
that run and routed 583 cells.

Not met
-------

Every open item is in signoff/pending with its reason. In short:

- The resolution estimate reads 32.4 mK at fast_hot against 30 mK (27.2 at tt, 23.0 at
  slow_cold; model, CI run of ffdab76). Of its variance, kT/C
  of the 4 pF sampling gives a quarter, the core's output noise more than half and the
  first amplifier the rest. The core's noise comes mostly
  from the A1 and A2 base drivers above their loop crossover, and more capacitance on
  the core outputs breaks the sampling-kick row.
- The core's nonlinearity under fixed-seed mismatch reaches 87.6 mK in 2 of 20 extremes
  against ±75 mK (linearity bench, extracted core, CI run of ffdab76): the single
  Q1 against eight Q2 units spreads the core's slope by about 5 % rms, which no
  fixed-fraction ICORR removes. The trimmed error over the model's 30 mismatch samples
  stays within its limit (-0.25 to +0.27 °C, mean and 3 sigma, model, same run).
- One conversion transient takes 20 CPU minutes in the stock ngspice build on a quiet
  machine (CI run of 0d91ed9) against a target of 15, because looser step control lets
  the Newton iteration run away in the clock generator's delay chains, where the kit's
  compiled MOS model then returns NaN. Wire loads of a few fF on those nodes did not
  remove the stalls.
- All runs of one CI run add up to more than 200 CPU minutes (203.1 in the CI run of
  ffdab76), because the model bench repeats the whole-chain transient at each of its four
  agreement corners.
