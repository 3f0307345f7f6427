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

* HOST CLOCK AND CONTROL
* The host starts CLK once VDD has ramped, releases the decimator's rst_n at 15.5 us and
* holds start high from 16.5 to 17.5 us, so that the CLK rising edge at 17 us takes it.
* The decimator then releases RST 4 ns after the edge at 18 us, through the bridges' 1 ns
* delays and 2 ns edges. The core settles within 0.1 C by 14.5 us at the slowest corner,
* so no decision converts a settling core.
vclk clk_source 0 pulse(0 {vddd} 10u 2n 2n 498n 1u)
rclk clk_source clk 50
vrst_n host_rst_n 0 pwl(0 0 15.5u 0 15.502u {vddd})
vstart host_start 0 pwl(0 0 16.5u 0 16.502u {vddd} 17.5u {vddd} 17.502u 0)

* DECIMATOR
* The RTL decimator runs in Icarus through d_cosim. It samples CLK and BS at the pins,
* drives RST and CHOP through 50 ohm, and toggles CHOP after decisions 32 and 96, so the
* first integrator runs + - - + over the 128 decisions. long_conv is tied low.
ahost [clk host_rst_n host_start 0 bs] [d_clk d_rst_n d_start d_long_conv d_bs] host_logic
.model host_logic adc_bridge in_low={vddd/2} in_high={vddd/2}
adecimator [d_clk d_rst_n d_start d_long_conv d_bs]
+ [d_mod_rst d_chop d_valid d_s2_18 d_s2_17 d_s2_16 d_s2_15 d_s2_14 d_s2_13 d_s2_12 d_s2_11 d_s2_10
+ d_s2_9 d_s2_8 d_s2_7 d_s2_6 d_s2_5 d_s2_4 d_s2_3 d_s2_2 d_s2_1 d_s2_0] sinc2
.model sinc2 d_cosim simulation="ivlng" sim_args=["decimator.vvp"]
adrive [d_mod_rst d_chop] [rst_source chop_source] pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
rrst rst_source rst 50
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

* DECIMATOR BUILD
* Each run compiles the RTL into its own folder before the transient, where d_cosim loads it.
shell iverilog -g2012 -s conversion_decimator -o decimator.vvp $ROOT/rtl/sinc2_decimator.sv $ROOT/benches/conversion_decimator.sv
if $shellstatus > 0
  echo "Error: iverilog did not build the decimator"
  quit
end

* ngspice cuts trtol from 7 to 1 for the whole circuit once it holds an XSPICE A device,
* which nearly doubles the time points of the analog chain. Keep its default of 7.
set xtrtol=7

* Start from zero volts, as the supply ramp does. An operating point at VDD = 0 fails.
tran 2n 149u 0 10n uic
let vout = v(xdut.outp) - v(xdut.outn)
let clk = v(clk)
let rst = v(rst)
let bs = v(bs)
wrdata conversion.txt clk rst bs vout
eprvcd d_mod_rst d_chop d_valid d_s2_18 d_s2_17 d_s2_16 d_s2_15 d_s2_14 d_s2_13 d_s2_12 d_s2_11 d_s2_10
+ d_s2_9 d_s2_8 d_s2_7 d_s2_6 d_s2_5 d_s2_4 d_s2_3 d_s2_2 d_s2_1 d_s2_0 > decimator.vcd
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
