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
* RST falls 20 ns after the CLK rising edge at 110 us, as the decimator releases it
vclk clk_source 0 pulse(0 {vddd} 0 2n 2n 498n 1u)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 {vddd} 110.02u {vddd} 110.022u 0)
rrst rst_source rst 50

xdut vdd vddd 0 refp refn clk rst bs pautherm

* DECIMATOR INPUT AND WIRE
cbs bs 0 20f

.save v(clk) v(rst) v(bs) v(xdut.outp) v(xdut.outn) i(vdd) i(vddd)

.control
set wr_singlescale
set wr_vecnames
tran 2n 241u 0 10n
let vout = v(xdut.outp) - v(xdut.outn)
let clk = v(clk)
let rst = v(rst)
let bs = v(bs)
wrdata conversion.txt clk rst bs vout
meas tran idd_avg avg i(vdd) from=110.5u to=238.5u
meas tran iddd_avg avg i(vddd) from=110.5u to=238.5u
let idd_ua = -idd_avg * 1e6
let iddd_ua = -iddd_avg * 1e6
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
.endc
.end
