conversion of the whole chain, power-up to one 128-cycle reading
.include ../design/pautherm.sp

* SUPPLIES
* VDD ramps in 10 us through the package and board resistance; VDDD is up from the start
vdd vdd_source 0 pwl(0 0 10u {vdd})
rvdd vdd_source vdd 2
vddd vddd_source 0 {vddd}
rvddd vddd_source vddd 2

* HOST REFERENCE
vrefp refp_source 0 1.2
rrefp refp_source refp 50
vrefn refn_source 0 0
rrefn refn_source refn 50

* HOST CLOCK AND RESET
* The host starts CLK once VDD has ramped, and releases RST 20 ns after the CLK rising
* edge at 18 us, as the decimator does. The core settles within 0.1 C by 14.5 us at the
* slowest corner, so no decision converts a settling core.
vclk clk_source 0 pulse(0 {vddd} 10u 2n 2n 498n 1u)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 {vddd} 18.02u {vddd} 18.022u 0)
rrst rst_source rst 50
* CHOP rises after decision 32 and falls after decision 96, at the CLK rising edges
* that follow them, so the first integrator runs + - - + over the 128 decisions
vchop chop_source 0 pwl(0 0 50.02u 0 50.022u {vddd} 114.02u {vddd} 114.022u 0)
rchop chop_source chop 50

* GAP BREAKPOINTS
* Each non-overlap gap ends on an RC-timed edge inside clock_gen, 12 to 22 ns after a
* CLK edge, which no source marks. A step that has grown through the quiet gap starts
* the Newton iteration far from the answer there, where the kit's compiled MOS model
* can return NaN, which the simulator never clears. The corners of these unloaded
* sources put a breakpoint every 2 ns from 8 to 30 ns after each CLK edge.
vgap1 gap1 0 pulse(0 1 10.008u 2n 2n 2n 500n)
rgap1 gap1 0 1g
vgap2 gap2 0 pulse(0 1 10.016u 2n 2n 2n 500n)
rgap2 gap2 0 1g
vgap3 gap3 0 pulse(0 1 10.024u 2n 2n 2n 500n)
rgap3 gap3 0 1g

xdut vdd vddd 0 refp refn clk rst chop bs pautherm

* DECIMATOR INPUT AND WIRE
cbs bs 0 20f

.save v(clk) v(rst) v(chop) v(bs) v(xdut.outp) v(xdut.outn) i(vdd) i(vddd)
.save v(xdut.xcore.c1) v(xdut.icorr) v(xdut.xbias.x3) v(xdut.xbias.x4) v(xdut.xbias.e4)
.save v(xdut.xmod.o1p) v(xdut.xmod.o1n) v(xdut.xmod.o2p) v(xdut.xmod.o2n) v(xdut.xmod.vcm)

.control
set wr_singlescale
set wr_vecnames
* Start from zero volts, as the supply ramp does. An operating point at VDD = 0 fails.
tran 2n 149u 0 10n uic
let vout = v(xdut.outp) - v(xdut.outn)
let clk = v(clk)
let rst = v(rst)
let bs = v(bs)
wrdata conversion.txt clk rst bs vout
meas tran idd_avg avg i(vdd) from=18.5u to=146.5u
meas tran iddd_avg avg i(vddd) from=18.5u to=146.5u
let idd_ua = -idd_avg * 1e6
let iddd_ua = -iddd_avg * 1e6
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"

* PEAK VCE OVER THE POWER-UP, Q1 Q2 Q3 Q4
let vce_q1 = vecmax(v(xdut.xcore.c1))
let vce_q2 = vecmax(v(xdut.icorr))
let vce_q3 = vecmax(v(xdut.xbias.x3))
let vce_q4 = vecmax(v(xdut.xbias.x4) - v(xdut.xbias.e4))
let vce_peak_v = vce_q1
let vce_peak_v = vce_q2 + (vce_peak_v - vce_q2 + abs(vce_peak_v - vce_q2))/2
let vce_peak_v = vce_q3 + (vce_peak_v - vce_q3 + abs(vce_peak_v - vce_q3))/2
let vce_peak_v = vce_q4 + (vce_peak_v - vce_q4 + abs(vce_peak_v - vce_q4))/2
echo "vce_peak_v = $&vce_peak_v"

* INTEGRATOR OUTPUTS AGAINST THEIR COMMON MODE, DURING THE CONVERSION
let int1p = v(xdut.xmod.o1p) - v(xdut.xmod.vcm)
let int1n = v(xdut.xmod.o1n) - v(xdut.xmod.vcm)
let int2p = v(xdut.xmod.o2p) - v(xdut.xmod.vcm)
let int2n = v(xdut.xmod.o2n) - v(xdut.xmod.vcm)
meas tran int1p_high max int1p from=18.5u to=149u
meas tran int1p_low min int1p from=18.5u to=149u
meas tran int1n_high max int1n from=18.5u to=149u
meas tran int1n_low min int1n from=18.5u to=149u
meas tran int2p_high max int2p from=18.5u to=149u
meas tran int2p_low min int2p from=18.5u to=149u
meas tran int2n_high max int2n from=18.5u to=149u
meas tran int2n_low min int2n from=18.5u to=149u
echo "int1_swing_high_v = $&int1p_high"
echo "int1_swing_high_v = $&int1n_high"
echo "int1_swing_low_v = $&int1p_low"
echo "int1_swing_low_v = $&int1n_low"
echo "int2_swing_high_v = $&int2p_high"
echo "int2_swing_high_v = $&int2n_high"
echo "int2_swing_low_v = $&int2p_low"
echo "int2_swing_low_v = $&int2n_low"
rusage all
.endc
.end
