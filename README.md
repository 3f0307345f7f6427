# pautherm

pautherm is a die-temperature sensor IP for IHP SG13G2. It is meant for an optical-link
transceiver, whose laser-driver bias and equalizer settings follow die temperature. A
PTAT generator biases an Early-compensated ΔVBE core. Its floating output of about
175 µV/K is converted by a second-order, 1-bit, switched-capacitor sigma-delta modulator,
and one incremental conversion of 128 or 1000 clock cycles is weighted by a sinc² filter.
The analog part runs from 2.7 to 3.6 V with sg13_hv MOS, npn13G2, rppd and cap_cmim
devices. The bitstream interface runs at the 1.2 V core supply.

```
        VDD                                                      VDDD
         |                                                         |
   +-------------+ VBP,VBPC  +--------------+ OUTP  +-----------------------+  BS   +----------------+
   | ptat_bias   |---------->|  dvbe_core   |------>|     sd_modulator      |------>| sinc2_decimator|--> S2
   | Q3:Q4 = 1:8 |  ICORR    | Q1, Q2 = 8x  | OUTN  | 2 SC integrators      |  RST  | (SystemVerilog)|
   | R1, start-up|---------->| A1, A2, R3   |------>| comparator, DAC, clock|<------|                |
   +-------------+ IB1,2,3   +--------------+       | vcm_buffer            |  CLK  +----------------+
                                                    +-----------------------+
                                                      ^ REFP, REFN (1.2 V)      ^ 1 MHz
```

## Blocks

| Block | File | Topology |
|---|---|---|
| ptat_bias | design/ptat_bias.sp | Self-biased ΔVBE/R1 cell (Q3 one unit, Q4 eight units, R1 of two rppd units), NMOS cascodes that hold Q3 and Q4 near VCB = 0, cascoded PMOS mirror, start-up leg that pulls VBP and VBPC until current flows, IB1, IB2 and IB3 outputs, ICORR from a weak-inversion NMOS translinear loop (icorr_loop), a square of the PTAT current over a VBE/R2 plus PTAT reference built from the same rppd |
| base_driver | design/base_driver.sp | A1 and A2: PMOS pair on replica base-emitter loads, NMOS source follower and sink to the base, both at four times the replica current and at its density, for the sampling kick |
| dvbe_core | design/dvbe_core.sp, design/dvbe_branches.sp, layout/ | Q1 (one unit, four idle units on its collector), Q2 (eight units, virtual diode at VCB = 0 through A2), cascoded 1:1:1 mirror, R3 of 19 rppd units with a 1 pF bypass, A1, A2, collector compensation, 2 pF on each output against the sampling step, ICORR into C2 |
| integrator_ota | design/integrator_ota.sp | Fully differential folded cascode with switched-capacitor common-mode feedback |
| comparator | design/comparator.sp | StrongARM latch with PMOS input pair and a NAND SR latch |
| clock_gen | design/clock_gen.sp | Level shifters for CLK, RST and CHOP (VDDD to VDD), NOR non-overlap pair with RC-delayed feedback, delayed phases for bottom-plate sampling, switch drivers, comparator clock |
| vcm_buffer | design/vcm_buffer.sp | PMOS half-supply divider and a unity-gain PMOS-input amplifier with a 3.5 pF holding capacitor, for the top-plate and common-mode level VCM |
| sd_modulator | design/sd_modulator.sp | Two delaying SC integrators with feedback to both. The first samples each core output on its own 4 pF capacitor and shorts the two bottom plates in the transfer phase, which rejects the input common mode, and its reference capacitors have their own top-plate switches. Its amplifier is chopped inside the loop by CMOS switches at its inputs and outputs, with CHOP retimed into P1. 1-bit reference DAC, integrator reset, BS buffer on VDDD |
| pautherm | design/pautherm.sp | Top level: ptat_bias, dvbe_core, sd_modulator |
| sinc2_decimator | rtl/sinc2_decimator.sv | Conversion sequencer that drives RST and CHOP, two cascaded accumulators over 128 or 1000 decisions, result register with a valid flag |

## Ports of the top level

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | core supply of the bitstream interface |
| REFP, REFN | input | 1.2 V, 0 V | modulator reference, from the host |
| CLK | input | VDDD | 1 MHz modulator clock |
| RST | input | VDDD | high resets both integrators; a conversion starts on its release |
| CHOP | input | VDDD | swaps the first integrator's amplifier inputs and outputs; + - - + over a conversion |
| BS | output | VDDD | bitstream, valid at the rising edge of CLK |

## Conversion timing and reading

RST must be released just after a rising edge of CLK (4 ns after it in the conversion
bench) and must stay high for at least one full clock period before. The comparator
decides at every falling edge of CLK, and the second integrator's state that it sees has
settled in the preceding low phase. The first decision of a conversion, d[0], is made at
the first falling edge after RST falls, and BS shows it at the rising edge that follows.
The decimator samples BS at that edge and at the N - 1 rising edges after it.

CHOP must change just after a CLK rising edge, like RST. It goes high after decision
N/4 and low after decision 3N/4, at the rising edges that follow those decisions, so the
first integrator's amplifier offset enters the reading with the signs + - - +. The
modulator retimes CHOP into P1, when the summing nodes are isolated.

In the conversion bench the RTL decimator, rtl/sinc2_decimator.sv, drives RST and CHOP.
It runs in Icarus Verilog through ngspice's d_cosim, behind benches/conversion_decimator.sv,
which gathers its ports into one input and one output vector. Each run compiles the RTL
with iverilog into its own folder before the transient. The bench starts CLK at 10 µs,
once VDD has ramped, and the host's start pulse makes the decimator release RST at
18.004 µs, after the core has settled at every corner. The post script reads the
decimator's s2 from the run's decimator.vcd beside the S2 that it counts from BS, prints
both as decimator_s2 and counted_s2, and fails the run if they differ or either is missing.

The modulator input is x = 8·VOUT/VREF, with VREF = REFP - REFN. A conversion of N
decisions reads

    x = S2 / (N (N - 3) / 2),    S2 = sum over k = 0 .. N-1 of (N - k) d[k]

because the second integrator's DAC gain is twice the first's. The untrimmed temperature
is one fixed quadratic map of x, `pautherm/fixed_map.json`. That file is generated by
`make map` (`python3 -m pautherm.fit_map`) from the VOUT table of the typical corner's
linearity run, and is frozen for every die and corner.

## Layout of the core

dvbe_core is drawn by a KLayout script, layout/dvbe_core.py, from the kit's cells: the
npn13G2 cell of the kit's GDS library and the kit's PCells for the MOS devices, rppd,
cap_cmim and the substrate and well ties. Each block is drawn by its own file and the
top level joins them through one routing channel of Metal3 tracks and Metal4 drops.

- layout/qarray.py: Q1 at the centre of a 3 × 3 array of the Q2 units, ringed by the 16
  replica junctions of A2, with the four idle units, three shorted dummies and the two A1
  replica junctions in a row below. Every Q2 unit reaches ICORR and OUTN by the same path.
- layout/mos.py: M1, M2 and M3 in common centroid as 2/8 fingers with end dummies, the
  tail units and the sink bias in a symmetric row, the cascodes, and the two base drivers
  mirrored, each input pair interdigitated.
- layout/rcap.py: R3's nineteen units in one row with a dummy at each end, and the five
  MIM capacitors.

`make gds` writes build/gds/dvbe_core.gds, which is not committed, and `make layout_png`
draws doc/dvbe_core_layout.png from it. Every port and every net that a bench reaches
(c1, t, ra1, rb1, ra2, rb2, vbn) is labelled on Metal3 in the top cell.
signoff/dvbe_core.toml judges the drawn core alone: zero errors in the kit's DRC deck, an
LVS match, and core_nonlinearity on the extraction at the three corners. In the CI run
of ffdab76 (`.ci/run` on a clean clone, stock ngspice build) it ended SIGNOFF PASS, with
core_nonlinearity -14.6 to +20.7 mK (worst at slow_cold), a core area of 33,210 µm² and
772 fF of extracted wiring capacitance. Its
planted fault, tests/faults/array_row_emitters_open.patch, leaves the bottom row of the
array off VSS, and LVS finds it.

![Layout of dvbe_core](doc/dvbe_core_layout.png)

## Decimator

rtl/sinc2_decimator.sv runs on CLK in the VDDD domain and sequences one conversion.

| Port | Direction | Width | Use |
|---|---|---|---|
| clk | input | 1 | CLK, the modulator's clock |
| rst_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | sampled on a rising edge; starts a conversion when idle |
| long_conv | input | 1 | taken with start: 0 for N = 128, 1 for N = 1000 |
| bs | input | 1 | BS, the modulator's decision |
| mod_rst | output | 1 | RST of the modulator, high while idle |
| chop | output | 1 | CHOP of the modulator |
| busy | output | 1 | high from the start edge until the result is written |
| valid | output | 1 | high from the result until the next start |
| s2 | output | 19 | S2 of the last conversion |

| Register | Width | Reset | Content |
|---|---|---|---|
| state | 2 | idle | idle, hold or run |
| long_mode | 1 | 0 | N of the running conversion |
| count | 10 | 0 | decisions sampled so far |
| s1 | 10 | 0 | first accumulator, the count of ones |
| acc | 19 | 0 | second accumulator |
| s2 | 19 | 0 | result register |
| mod_rst, chop, valid | 1 each | 1, 0, 0 | outputs |

A host raises start for one CLK period. RST is high while the decimator is idle; the
decimator takes start at a rising edge and releases RST just after the next one, edge k,
so RST has been high for at least one period. It samples the
decisions d[0] to d[N-1] at edges k+1 to k+N, toggles CHOP just after the edges that
sample d[N/4-1] and d[3N/4-1], and after edge k+N raises RST again, writes s2 and sets
valid. The host reads s2 once valid is high, takes x = s2 / (N(N-3)/2) and applies the
fixed map and its trim. The bench `decimator` (`make decimator`) replays bitstreams of the
loop model at six inputs and both N, all-ones and all-zeros streams and the 128
decisions of a transistor-level conversion (tests/cases/conversion_tt_bits.txt) through
an Icarus testbench that checks s2, valid, busy and the RST and CHOP edges at every
clock, and an Icarus reset test counts unknown outputs after reset. The bench `flow`
(`make flow`) takes the RTL through the stock ORFS flow on ihp-sg13g2.

## Results

dvbe_core is drawn, and every bench of signoff/pautherm.toml simulates its extraction
(Magic, capacitance only). The other blocks are schematics with junction areas and
estimated wire loads, so signoff's status column reads "on the schematic" for every row,
and the Netlist column names the rows whose bench runs the extracted core. The stability
bench opens the A1 and A2 loops on the schematic branch cells (design/dvbe_branches.sp)
beside the extracted closed core. The table is written by `python3 -m pautherm.results`
from the spec table of the named `signoff run`, and a row that is not met is on the
pending list, `signoff/pending`, with its reason.

<!-- results: generated by python3 -m pautherm.results, do not edit by hand -->

From `signoff run signoff/pautherm.toml of commit ffdab76 in .ci/run on a clean clone, 2026-12-23, 2227 s on 8 cores, stock ngspice build`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Delta-VBE nonlinearity against a least-squares line, -40 to 125 C | at least -75, at most 75 | 20.677 | mK | slow_cold | -14.647 | 20.677 | met on the schematic | dvbe_core extracted, other blocks schematic |
| Largest collector-emitter voltage of any npn13G2, -40 to 125 C | at most 1.3 | 1.258 | V | slow_cold vdd=2.7 | 1.2372 | 1.258 | met on the schematic | dvbe_core extracted, other blocks schematic |
| Delta-VBE change from 2.7 to 3.6 V, in temperature | at least -0.1, at most 0.1 | 0.010272 | C/V | fast_hot | -0.0031164 | 0.010272 | met on the schematic | dvbe_core extracted, other blocks schematic |
| Delta-VBE nonlinearity, stretch limit | at least -25, at most 25 | 20.677 | mK | slow_cold | -14.647 | 20.677 | met on the schematic (stretch) | dvbe_core extracted, other blocks schematic |
| Nonlinearity with R3 shorted over nonlinearity with R3, stretch limit | at least 2 | 3.2063 |  | slow_cold | 3.2063 | 5.3294 | met on the schematic (stretch) | dvbe_core extracted, other blocks schematic |
| 128-cycle incremental conversion with sinc2 weighting, error before trim, typical corner | at least -2, at most 2 | -0.10556 | C | tt | -0.10556 | -0.10556 | met on the schematic | dvbe_core extracted, other blocks schematic |
| 128-cycle incremental conversion with sinc2 weighting, error before trim | at least -2, at most 2 | -0.49703 | C | fast_hot | -0.49703 | 0.015399 | met on the schematic | dvbe_core extracted, other blocks schematic |
| Supply current with the modulator clocked at 1 MHz | at most 100 | 92.875 | uA | tt | 92.875 | 92.875 | met on the schematic | dvbe_core extracted, other blocks schematic |
| Time from the start of a 10 us supply ramp until Delta-VBE, sampled at the end of each sampling phase, stays within 0.1 C | at most 100 | 14.501 | us | slow_cold | 12.501 | 14.501 | met on the schematic | dvbe_core extracted, other blocks schematic |
| Phase margin of the A2 loop around Q2 | at least 45 | 87.853 | deg | fast_hot | 87.853 | 88.911 | met on the schematic | dvbe_core extracted, other blocks schematic |
| Phase margin of the A1 loop around Q1 and R3 | at least 45 | 88.353 | deg | fast_hot | 88.353 | 88.861 | met on the schematic | dvbe_core extracted, other blocks schematic |
| Phase margin of each integrator amplifier in its feedback network, differential and common mode | at least 45 | 84.266 | deg | fast_hot | 84.266 | 111.75 | met on the schematic | dvbe_core extracted, other blocks schematic |
| Error after a two-point trim at 0 and 85 C, -40 to 125 C, mean and 3 sigma over mismatch | at least -0.3, at most 0.3 | 0.274 | C | tt, 3sigma of 30 samples | -0.24666 | 0.274 | met on the schematic | dvbe_core extracted, other blocks schematic |
| RMS resolution of a 1 ms conversion at 1 MHz, estimated from .noise, kT/C and quantization | at most 30 | 32.399 | mK | fast_hot | 22.983 | 32.399 | missed on the schematic | dvbe_core extracted, other blocks schematic |
| Model reading minus transistor reading of the same 128-cycle conversion | at least -0.5, at most 0.5 | 0.10753 | C | slow_cold | 0 | 0.10753 | met on the schematic | dvbe_core extracted, other blocks schematic |
| Decimator outputs that differ from the reference model in the self-checking testbench | at most 0 | 0 |  | tt | 0 | 0 | met | configured |
| Outputs that are unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met | configured |
| Worst setup slack of the routed decimator at the slow and fast corners, 5% derate | at least 0 | 5.5339 | ns | tt | 5.5339 | 5.5339 | met | configured |
| Worst hold slack of the routed decimator at the slow and fast corners, 5% derate | at least 0 | 0.1323 | ns | tt | 0.1323 | 0.1323 | met | configured |
| Detailed-routing violations of the decimator | at most 0 | 0 |  | tt | 0 | 0 | met | configured |
| Delta-VBE nonlinearity under mismatch, every one of 10 fixed-seed samples | at least -75, at most 75 | 87.592 | mK | tt sample 5 | -46.616 | 87.592 | missed on the schematic | dvbe_core extracted, other blocks schematic |
| Fixed-map reading error at 27 C before trim, 3 sigma about the mean over 10 fixed-seed samples | at least -2, at most 2 | 56.754 | C | tt, 3sigma of 10 samples | -40.562 | 56.754 | missed on the schematic (stretch) | dvbe_core extracted, other blocks schematic |
| Loop phase margin of the common-mode buffer, loaded as in P1 and as in P2 | at least 45 | 88.697 | deg | fast_hot | 88.697 | 90.22 | met on the schematic | dvbe_core extracted, other blocks schematic |
| Loop phase margin of the source servo in the ICORR translinear loop | at least 45 | 67.404 | deg | fast_hot | 67.404 | 78.377 | met on the schematic | dvbe_core extracted, other blocks schematic |
| VOUT at the P1 ends minus VOUT at rest, first integrator and 4 pF sampling, d = 1 pattern | at least -18, at most 18 | -7.1202 | uV | slow_cold | -7.1202 | -3.6402 | met on the schematic | dvbe_core extracted, other blocks schematic |
| Offset left in the chopped first integrator's mean step, with about 6 mV of amplifier offset injected | at least -5, at most 5 | 0.13829 | uV | tt | -0.085117 | 0.13829 | met on the schematic | schematic |
| Model reading minus transistor reading of the same 128-cycle conversion, slow process at 125 C and 3.6 V | at least -0.5, at most 0.5 | 0 | C | slow_cold temp=125 vdd=3.6 | 0 | 0 | met on the schematic | dvbe_core extracted, other blocks schematic |

<!-- end of results -->

In that run the conversion reads -0.11 °C at tt, +0.02 °C at slow_cold and -0.50 °C at
fast_hot through the frozen map, on the extracted core, with the RTL decimator releasing
RST 4 ns after the CLK edge at 18 µs and toggling CHOP + - - +; its S2 equals the post
script's own count at every corner. VOUT at the P1 ends settles within 0.1 °C by 14.5 µs
at the slowest corner, 3.5 µs before the release, and the chain draws 92.9 µA at tt. The
model reads the same S2 as the transistors at tt and at the slow corner moved to 125 °C
and 3.6 V, and one count (+0.11 °C) above them at slow_cold and fast_hot. Its trimmed
error over 30 mismatch samples at tt is -0.25 to +0.27 °C (mean and 3 sigma). Its
resolution estimate for a 1000-cycle conversion is 32.4 mK at fast_hot, over the 30 mK
limit, and the row is on the pending list with its analysis. The core's nonlinearity
under fixed-seed mismatch reaches 87.6 mK in two of 20 extremes, because the single Q1
against eight Q2 units spreads the core's slope by about 5 % rms; that row is on the
pending list too (doc/failures.rst). The untrimmed reading at 27 °C spreads by about
19 °C rms over the ten linearity samples for the same reason, which the two-point trim
removes. The planted doubled ICORR mirror reads a trimmed error of about -0.5 to -0.9 °C
over its 30 samples, so the inaccuracy row catches it. ``make sweep`` runs the
conversion at five temperatures and in two mismatch samples, and doc/corners.rst lists
the readings of the schematic core.

Simulator CPU time, bench by bench, in the stock ngspice build that CI runs. ngspice's
`rusage all` reports elapsed time only, so `pautherm.cpu_watch` records each run's user
and system time from /proc during the run. The faults' reruns (the linearity bench for the
R3 fault, the model bench's 30 samples for the ICORR fault) and signoff/dvbe_core.toml are
not in the table.

<!-- cpu: generated by python3 -m pautherm.cpu, do not edit by hand -->

From `signoff run signoff/pautherm.toml of commit ffdab76 in .ci/run on a clean clone, 2026-12-23, 2227 s on 8 cores, stock ngspice build`.

| Bench | Runs | Longest run | Longest run (min) | All runs (min) | Time points of the longest run |
|---|---|---|---|---|---|
| chopper | 3 | fast_hot | 1.0 | 2.9 | 24,698 |
| conversion | 3 | tt | 26.1 | 76.7 | 164,842 |
| icorr_loop | 3 | slow_cold | 0.0 | 0.1 |  |
| linearity | 19 | tt_vdd_3.6 | 0.1 | 1.2 |  |
| sampling_kick | 3 | tt | 2.0 | 5.8 | 16,237 |
| stability | 3 | slow_cold | 2.2 | 6.3 |  |
| supply | 3 | slow_cold | 0.0 | 0.1 |  |
| decimator | 1 | tt | 0.0 | 0.0 |  |
| flow | 1 | tt | 2.5 | 2.5 |  |
| model | 34 | tt | 26.5 | 107.5 |  |
| all | 73 | | | 203.1 | |

<!-- end of cpu -->

The whole-chain transient is the cost. Seven of them run in one CI run, three in the
conversion bench and four in the model bench's agreement runs, because benches share no
results. With the seven running together on eight cores the conversion bench's took 24.5
to 26.1 CPU minutes each in the stock build and the model bench's four 103.1 together,
against 20.0 in the CI run of 0d91ed9, where three ran together: CPU time grows with the
machine's load. All runs add up to 203.1 CPU minutes, over the plan's 200, and CI took
2227 s on 8 cores. Both are on the pending list (cpu_conversion, cpu_total). Looser step
control stops some runs in a NaN that the kit's compiled MOS model returns once a Newton
iteration runs away, so the decks keep reltol = 1e-4 (doc/failures.rst).

The machine's speed is not steady. On 2026-12-22 the first 25 µs of the tt conversion
(14,733 accepted points) took 401 CPU seconds in the stock build and 402 in the faster
one, beside three other runs on the eight cores, about 27 ms a point against 10 ms in the
CI run of 0d91ed9.
The time-outs of the long benches in signoff/pautherm.toml (40 minutes for stability,
150 for conversion and model) allow for such a machine under CI's load.

## Planted faults

Each patch is a deliberate design slip that signoff applies to a copy of the project; the
run fails unless the named check turns from pass to fail on that copy.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/array_row_emitters_open.patch | the bottom row of the Q2 array left off VSS | LVS of signoff/dvbe_core.toml |
| tests/faults/r3_too_long.patch | R3 drawn with 25 units instead of 19 | npn_vce |
| tests/faults/chop_one_decision_late.patch | CHOP toggled one decision late in the RTL | decimator_bench |
| tests/faults/icorr_mirror_doubled.patch | ICORR's output mirror sized 2:1, so ICORR doubles | inaccuracy, the model bench's 30 sample runs |

## Use

`signoff` must be installed; it is the project's sign-off tool, and only a run whose
last line is SIGNOFF PASS is signed off. ngspice 45 with the IHP SG13G2 PDK under
`PDK_ROOT` and Python 3 with NumPy are needed too. The conversion bench also needs Icarus
Verilog (iverilog) and ngspice's Icarus interface, ivlng.so, ivlng.vpi and libvvp.so in
ngspice's library folder, which d_cosim loads.

On a fresh machine, a conversion at the typical corner, with its reading:

    make reading

It runs one whole-chain transient, which took 20 CPU minutes on one thread in the stock
ngspice build in the CI run of 0d91ed9, and up to 2.7 times longer on a slower day (see the run times under Results).

All tests, unit tests first and then the whole sign-off run:

    make check

`make check` sets up a Python environment with pytest in build/venv on its first run,
because the machine's python3 has none. A bench at one corner, while designing: `make linearity CORNER=slow_cold` (also `supply`,
`stability`, `sampling_kick`, `conversion`, `model`). `make map` refits the fixed map.

`make flow` takes rtl/sinc2_decimator.sv through the stock OpenROAD-flow-scripts flow
(under `FLOW_HOME`) on ihp-sg13g2 into build/flow/, and prints the worst setup and hold
slack over the slow and fast corners and the detailed router's violation count. The
`flow` bench of the configuration runs the same script. A run starts from an empty
build/flow/ and takes about 2.5 CPU minutes on one thread, most of it in detailed routing.
In the CI run of ffdab76 it took 2.5 CPU minutes, and the routed decimator holds 583 cells
(64 flip-flops, 400 combinational cells, 17 inverters, 21 clock buffers and 81 repair
buffers) besides 2,970 fill cells, with 5.53 ns of setup slack and 0.13 ns of hold slack
at a 10 ns clock.

The `model` bench (`python3 -m pautherm.model_bench`) takes the model's parameters from
block runs at the run's corner, each a deck that it writes into the run folder on
signoff's header and netlist: a DC sweep of ptat_bias and dvbe_core from 125 to -40 °C
with the linearity bench's loads, the .noise integral of V(OUTP, OUTN) from 1 Hz to
1 GHz at the corner's temperature, both integrator amplifiers in their P2 capacitor
networks, and the capacitor ratios of design/sd_modulator.sp from the area and
perimeter of each cap_cmim. The amplifiers take IB1 and IB2 from ptat_bias and VCM from
the common-mode buffer, as in the modulator. Noiseless resistors close each one at DC,
so its output settles at minus its offset, and a source in each feedback path gives
A/(1 + A) by .tf as half the difference of the two transfers, which cancels what the
common mode adds under mismatch. The same run integrates the first amplifier's .noise at its summing
nodes from 1 Hz to 1 GHz, the noise that each transfer leaves on Cin1 + Cref1; the model
draws it once a cycle beside the core's noise and kT/C. A mismatch sample makes these
three simulations only. The run without a seed also runs benches/conversion.sp as it stands, on the same
netlist, and prints the model's noise-free 128-cycle reading minus the transistors' as
agreement_c.

## Repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block |
| benches/ | ngspice decks: linearity, supply, stability, icorr_loop, chopper, sampling_kick, conversion, clocking, modulator, and the npn13G2 characterisation deck; the decimator's d_cosim wrapper |
| pautherm/ | the reading (sinc² weighting and fixed map), the conversion post script, the map fit, the CPU watcher, the results and CPU tables, the decimator bench and its cases, the model bench, and the reader of the flow's reports |
| layout/ | the KLayout script of dvbe_core, its block files, and the script of the layout picture |
| rtl/ | the sinc² decimator |
| flow/ | the decimator's ORFS configuration, SDC, track and global-routing hooks for ihp-sg13g2, and the script that runs the flow |
| tests/ | unit tests of the scripts, the decimator's Icarus testbench and reset test (tests/decimator/), inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configurations (the whole IP, and the drawn core alone), the locked limits and the pending list |
| doc/ | design review and design failures |

benches/clocking.sp (clock_gen and comparator at bench levels) is a bench of the
configuration without a row, so `signoff run` leaves it out and `make clocking` runs it.
benches/modulator.sp (sd_modulator fed from bench sources) is kept beside the sign-off
benches and runs through `signoff sim` once it is added as a `[[bench]]` to a copy of the
configuration.

`make sweep` runs the whole chain outside CI: the conversion deck at tt at -40, 0, 50, 85
and 125 °C, and in two fixed-seed mismatch samples at tt, through a scratch configuration
in build/sweep that adds a conversion row with samples. doc/corners.rst records its
readings and run times.

The characterisation deck (`signoff sim signoff/pautherm.toml characterise_npn --corner tt`) gives, for one npn13G2 unit at 2 µA on typical models, VAF
= 140.8 V and VAR = 4.617 V at 27 C (135.8 and 4.609 V at -40 C, 134.8 and 4.632 V at
125 C). R3/R1 is 9.5, set by the 1.3 V collector-emitter limit, against the VAF/VAR of
30.5 that full cancellation would need. R3 removes 31 % of the reverse-Early curvature
by that ratio. The fitted curvatures of the linearity runs (2.952e-8 V/K² with R3,
3.123e-8 with R3 shorted, 2.736e-8 for the NF drift alone) show 44 %, the rest being
self-heating of Q1 at its larger VCE. With R3 shorted and no ICORR, ΔVBE/(VT ln 8)
rises by 1.68e-4/K at every corner: 1.5e-4/K from the model's TNF and the rest from the
reverse Early effect.
