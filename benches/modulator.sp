conversion of a fixed input by the sigma-delta modulator
.include ../design/sd_modulator.sp

* VOUT = 54 mV gives x = 8 VOUT / VREF = 0.36
.param vinp=0.800
.param vinn=0.746
.param release=10.005u

* SUPPLIES, REFERENCE AND BIAS
* Both supplies ramp up from zero, so the run starts from a defined state
* rather than from an operating point of the latches.
vdd vdd 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vddd})
vrefp refps 0 1.2
rrefp refps refp 50
vrefn refns 0 0
rrefn refns refn 50
* pad, ESD and wiring of the reference pins
cpadp refp 0 2p
cpadn refn 0 2p
* bias currents from their own supply, so i(vdd) is the modulator's alone
vbias vbias 0 pwl(0 0 2u {vdd})
ib1 vbias ib1 2u
rib1 vbias ib1 100meg
ib2 vbias ib2 2u
rib2 vbias ib2 100meg
ib3 vbias ib3 2u
rib3 vbias ib3 100meg

* INPUT
* The 10 kohm sources recover from each sampling kick in tens of nanoseconds, far
* faster than the core's outputs, so this deck judges the loop alone. The conversion
* bench judges the modulator on the real core.
vinps inps 0 {vinp}
rinp inps inp 10k
vinns inns 0 {vinn}
rinn inns inn 10k

* CLOCK AND RESET, CLK RISES AT EVERY WHOLE MICROSECOND FROM 3 US
vclk clks 0 pulse(0 {vddd} 3u 2n 2n 498n 1u)
rclk clks clk 50
vrst rsts 0 pwl(0 0 2u {vddd} {release} {vddd} {release+2n} 0)
rrst rsts rst 50

xmod vdd vddd 0 inp inn refp refn clk rst 0 bs ib1 ib2 ib3 sd_modulator
* decimator input and wire
cbs bs 0 30f

.control
save v(bs) v(inps) v(inns) v(refp) v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n) v(xmod.vcm) i(vdd)
tran 5n 140u 0 5n

* BITS AT THE CLK RISING EDGES
* Bit k shows at the rising edge that follows the k-th falling edge after
* the release, so bit 0 is read one cycle after RST falls.
let n = 128
let first = 11e-6
let bits = vector(128)*0
let k = 0
while k < n
  let t = first + k*1e-6
  meas tran bit find v(bs) at=$&t
  let bits[k] = bit gt 0.6
  let k = k + 1
end
echo $&bits > bits.txt
let weights = n - vector(128)
let ones = mean(bits)
let s2 = mean(weights*bits)*n
let reading = s2/(n*(n-3)/2)
meas tran vinput find v(inps) at=1u
meas tran vinputn find v(inns) at=1u
meas tran vreference avg v(refp) from=10u
let expected = 8*(vinput-vinputn)/vreference
echo "input_x = $&expected"
echo "mean_bit = $&ones"
echo "reading_x = $&reading"

* INTEGRATOR SWINGS AFTER THE RELEASE
let s1p = v(xmod.o1p) - v(xmod.vcm)
let s1n = v(xmod.o1n) - v(xmod.vcm)
let s2p = v(xmod.o2p) - v(xmod.vcm)
let s2n = v(xmod.o2n) - v(xmod.vcm)
meas tran int1p_max max s1p from=10.5u
meas tran int1p_min min s1p from=10.5u
meas tran int1n_max max s1n from=10.5u
meas tran int1n_min min s1n from=10.5u
meas tran int2p_max max s2p from=10.5u
meas tran int2p_min min s2p from=10.5u
meas tran int2n_max max s2n from=10.5u
meas tran int2n_min min s2n from=10.5u
meas tran vcm_avg avg v(xmod.vcm) from=10u
meas tran idd avg i(vdd) from=10u
let iddua = -idd*1e6
echo "int1p_swing_max_v = $&int1p_max"
echo "int1p_swing_min_v = $&int1p_min"
echo "int1n_swing_max_v = $&int1n_max"
echo "int1n_swing_min_v = $&int1n_min"
echo "int2p_swing_max_v = $&int2p_max"
echo "int2p_swing_min_v = $&int2p_min"
echo "int2n_swing_max_v = $&int2n_max"
echo "int2n_swing_min_v = $&int2n_min"
echo "vcm_v = $&vcm_avg"
echo "modulator_idd_ua = $&iddua"
.endc
.end
