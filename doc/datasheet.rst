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

Each figure below gives its corner, its view and its run: "dvbe_core extracted, other
blocks schematic" for the analog rows, "model" for the rows of the Python model, and
the logic rows from Icarus and from the routed decimator. The table is written by
``python3 -m pautherm.results --rst doc/datasheet.rst`` from the run it names.

.. results: generated by python3 -m pautherm.results --rst, do not edit by hand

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

dvbe_core occupies 33,210 µm² and carries 771 fF of extracted wiring capacitance
(``signoff run signoff/dvbe_core.toml``, extracted layout). Q1 sits at the centre of a
3 × 3 array of the Q2 units, ringed by the A2 replica junctions; the mirror is in common
centroid; R3's nineteen units stand in one row with end dummies.

Curves
------

.. image:: nonlinearity.png

.. image:: trimmed_error.png

.. image:: resolution.png

The curves are drawn by ``python3 -m pautherm.plots`` from the spec tables of the run
named in each caption.

Run times
---------

CPU times of every bench, in the stock ngspice build, are in README.md. One whole-chain
conversion transient takes about 20 CPU minutes.

Not met
-------

Every open item is in signoff/pending with its reason. In short:

- The core's nonlinearity under fixed-seed mismatch reaches just beyond ±75 mK in one of
  ten samples: the single Q1 against eight Q2 units spreads the core's slope by about
  5 % rms, which no fixed-fraction ICORR removes. The two-point trim removes that slope,
  which is why the trimmed error stays inside its limit.
- One conversion transient takes about 20 CPU minutes in the stock ngspice build against
  a target of 15, because looser step control lets the Newton iteration run away in the
  clock generator's delay chains, where the kit's compiled MOS model then returns NaN.
