offset cancellation of the chopped first integrator
.include ../design/sd_modulator.sp

* VOUT = 50 mV gives x = 1/3, so the pattern d = 1, 0, 0 leaves the
* integrator where it started after every three cycles.
.param vout=50m
.param incm=0.7

* SUPPLY
* The supply and the reference ramp together, since the operating point of the
* self-heating npn13G2 at zero supply fails.
vsupply vsource 0 pwl(0 0 10u {vdd})
rsupply vsource vdd 2
vrefp refp_source 0 pwl(0 0 10u 1.2)
rrefp refp_source refp 50
vrefn refn_source 0 0
rrefn refn_source refn 50

* BIAS AND COMMON MODE
* ICORR and IB2 have no block to feed here and go to diode loads.
xbias vdd 0 vbp vbpc icorr ib1 ib2 ib3 ptat_bias
xvcm vdd 0 vcm ib3 vcm_buffer
xload2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadc icorr icorr 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT
vinp inp_source 0 {incm+vout/2}
rinp inp_source inp 2k
vinn inn_source 0 {incm-vout/2}
rinn inn_source inn 2k

* FIRST INTEGRATOR
xint1 vdd 0 inp inn refp refn vcm ib1 o1p o1n p1 p1b p1d p2 p2b p2d dacp dacn rsth rsthb choph chophb sd_first_integrator
* second integrator's input capacitors, connected in P1
xload1p o1p vcm cap_cmim w=12.87u l=12.87u m=2
xload1n o1n vcm cap_cmim w=12.87u l=12.87u m=2

* DELIBERATE AMPLIFIER OFFSET
* A current between the fold nodes acts as a mismatch of the fold sinks, an
* offset of about 6 mV that the chopper must cancel. It is removed at 37 us.
ioffset xint1.xota1.xamplifier.foldn xint1.xota1.xamplifier.foldp pwl(0 0.25u 37.005u 0.25u 37.007u 0)

* PHASES
* As clock_gen gives them at 1 MHz, with CLK rising at every whole microsecond.
.param edge=2n
vp1 p1_source 0 pulse(0 {vdd} 15n {edge} {edge} 466n 1u)
vp1b p1b_source 0 pulse({vdd} 0 15n {edge} {edge} 466n 1u)
vp1d p1d_source 0 pulse(0 {vdd} 18n {edge} {edge} 466n 1u)
vp2 p2_source 0 pulse(0 {vdd} 500n {edge} {edge} 466n 1u)
vp2b p2b_source 0 pulse({vdd} 0 500n {edge} {edge} 466n 1u)
vp2d p2d_source 0 pulse(0 {vdd} 503n {edge} {edge} 466n 1u)

* DECISIONS, d = 1, 0, 0 REPEATED
vdacp dacp_source 0 pulse(0 {vdd} 503n {edge} {edge} 466n 3u)
vdacn1 dacn1 0 pulse(0 {vdd} 1.503u {edge} {edge} 466n 3u)
vdacn2 dacn_source dacn1 pulse(0 {vdd} 2.503u {edge} {edge} 466n 3u)

* RESET AND CHOP
* Four runs of seven cycles, from 21, 30, 39 and 48 us, each after a reset that
* spans the changes: CHOP low and high with the offset, then low and high
* without it. The offset makes O1 drift, and the reset lets it drift up and
* down along the same path, so the finite gain of the amplifier drops out of
* the mean. The bias has settled by 21 us. CHOP then falls at 54.9 us, inside
* P2, to show that the chopper waits for P1.
vrst rsth_source 0 pwl(0 0 1u {vdd} 21.005u {vdd} 21.007u 0 28.005u 0 28.007u {vdd} 30.005u {vdd} 30.007u 0
+ 37.005u 0 37.007u {vdd} 39.005u {vdd} 39.007u 0 46.005u 0 46.007u {vdd} 48.005u {vdd} 48.007u 0)
vrstb rsthb_source 0 pwl(0 0 21.005u 0 21.007u {vdd} 28.005u {vdd} 28.007u 0 30.005u 0 30.007u {vdd}
+ 37.005u {vdd} 37.007u 0 39.005u 0 39.007u {vdd} 46.005u {vdd} 46.007u 0 48.005u 0 48.007u {vdd})
vchop choph_source 0 pwl(0 0 28.005u 0 28.007u {vdd} 37.005u {vdd} 37.007u 0 46.005u 0 46.007u {vdd}
+ 54.9u {vdd} 54.902u 0)
vchopb chophb_source 0 pwl(0 0 1u {vdd} 28.005u {vdd} 28.007u 0 37.005u 0 37.007u {vdd} 46.005u {vdd} 46.007u 0
+ 54.9u 0 54.902u {vdd})

* DRIVER OUTPUT RESISTANCE
rdrive_p1 p1_source p1 1k
rdrive_p1b p1b_source p1b 1k
rdrive_p1d p1d_source p1d 1k
rdrive_p2 p2_source p2 1k
rdrive_p2b p2b_source p2b 1k
rdrive_p2d p2d_source p2d 1k
rdrive_dacp dacp_source dacp 1k
rdrive_dacn dacn_source dacn 1k
rdrive_rsth rsth_source rsth 1k
rdrive_rsthb rsthb_source rsthb 1k
rdrive_choph choph_source choph 1k
rdrive_chophb chophb_source chophb 1k

.control
save o1p o1n p1 xint1.s1p xint1.s1n xint1.g1p xint1.g1n xint1.straight_out
tran 2n 59.6u 0 10n uic
let vo = v(o1p) - v(o1n)
let vs = v(xint1.s1p) - v(xint1.s1n)
let vg = v(xint1.g1p) - v(xint1.g1n)

* STEP PER CYCLE OVER SIX CYCLES OF EACH RUN
* O1 and the summing nodes are read at the P1 ends. Cin/Cint = 4 turns a
* differential step into VOUT.
let gain = 4
let starts = vector(4)
let starts[0] = 21
let starts[1] = 30
let starts[2] = 39
let starts[3] = 48
let steps = vector(4)
let summing = vector(4)*0
let gates = vector(4)*0
let j = 0
while j < 4
  let first = (starts[j] + 0.486)*1u
  let last = (starts[j] + 6.486)*1u
  meas tran ofirst find vo at=$&first
  meas tran olast find vo at=$&last
  let steps[j] = (olast - ofirst)/6
  let k = 0
  while k < 7
    let stamp = (starts[j] + k + 0.486)*1u
    meas tran ssample find vs at=$&stamp
    meas tran gsample find vg at=$&stamp
    let summing[j] = summing[j] + ssample/7
    let gates[j] = gates[j] + gsample/7
    let k = k + 1
  end
  let j = j + 1
end

* TOGGLE WITHOUT OFFSET
* Two-cycle steps across the last CHOP edge and three cycles on, with the same
* decisions. O1 keeps a jump of the systematic offset, which flips at the
* summing nodes while their charge holds. What O1 lacks at the first P1 end on
* top of that is settling that the second integrator sees.
meas tran t54 find vo at=54.486u
meas tran t55 find vo at=55.486u
meas tran t56 find vo at=56.486u
meas tran t57 find vo at=57.486u
meas tran t58 find vo at=58.486u
meas tran t59 find vo at=59.486u
meas tran s54 find vs at=54.486u
meas tran s56 find vs at=56.486u
meas tran supply max v(p1) from=54u to=55u
let half = supply/2
meas tran p1_rise when v(p1)=$&half rise=1 td=54.9u
meas tran switch_rise when v(xint1.straight_out)=$&half rise=1 td=54.5u

let off_step_mv = steps[0]*1e3
let on_step_mv = steps[1]*1e3
let mean_step_mv = (steps[0] + steps[1])/2*1e3
let reference_step_mv = (steps[2] + steps[3])/2*1e3
let residual_uv = ((steps[0] + steps[1]) - (steps[2] + steps[3]))/2/gain*1e6
let input_offset_mv = (steps[0] - steps[1])/2/gain*1e3
let ota_offset_mv = (gates[2] - gates[0])*1e3
let weight = input_offset_mv/ota_offset_mv
let summing_off_mv = summing[0]*1e3
let summing_on_mv = summing[1]*1e3
let plain_off_mv = steps[2]*1e3
let plain_on_mv = steps[3]*1e3
let toggle_mv = ((t56 - t54) - (t59 - t57))*1e3
let unsettled_mv = ((t55 - t54) - (t58 - t57))*1e3 - toggle_mv
let flip_mv = (s56 - s54)*1e3
let retime_ns = (switch_rise - p1_rise)*1e9
echo "ota_offset_mv = $&ota_offset_mv"
echo "summing_offset_chop_off_mv = $&summing_off_mv"
echo "summing_offset_chop_on_mv = $&summing_on_mv"
echo "chop_off_step_mv = $&off_step_mv"
echo "chop_on_step_mv = $&on_step_mv"
echo "chop_mean_step_mv = $&mean_step_mv"
echo "reference_step_mv = $&reference_step_mv"
echo "reference_chop_off_step_mv = $&plain_off_mv"
echo "reference_chop_on_step_mv = $&plain_on_mv"
echo "input_offset_mv = $&input_offset_mv"
echo "offset_weight = $&weight"
echo "residual_offset_uv = $&residual_uv"
echo "toggle_summing_step_mv = $&flip_mv"
echo "toggle_error_mv = $&toggle_mv"
echo "toggle_unsettled_mv = $&unsettled_mv"
echo "chop_after_p1_ns = $&retime_ns"
rusage all
.endc
.end
