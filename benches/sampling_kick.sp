recovery of the core outputs from the modulator's input sampling
.include ../design/sd_modulator.sp

* SUPPLY
* Supply and plate levels ramp together, since the operating point of the self-heating
* npn13G2 at zero supply fails.
vsupply vsource 0 pwl(0 0 10u {vdd})
rsupply vsource vdd 2
vrefp refp_source 0 pwl(0 0 10u 1.2)
rrefp refp_source refp 50
vrefn refn_source 0 0
rrefn refn_source refn 50

* CORE UNDER THE FIRST INTEGRATOR
xbias vdd 0 vbp vbpc icorr ib1 ib2 ib3 ptat_bias
xcore vdd 0 vbp vbpc icorr outp outn dvbe_core
xvcm vdd 0 vcm ib3 vcm_buffer
xint1 vdd 0 outp outn refp refn vcm ib1 o1p o1n p1 p1b p1d p2 p2b p2d dacp dacn rsth rsthb 0 vdd sd_first_integrator
xload2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp outp 0 30f   ; est. wire load, core to modulator
cwn outn 0 30f   ; est. wire load, core to modulator
* second integrator's input capacitors, connected in P1
xload1p o1p vcm cap_cmim w=12.87u l=12.87u m=2
xload1n o1n vcm cap_cmim w=12.87u l=12.87u m=2

* IDENTICAL CORE AT REST
xbias_rest vdd 0 vbp_rest vbpc_rest icorr_rest ib1_rest ib2_rest ib3_rest ptat_bias
xcore_rest vdd 0 vbp_rest vbpc_rest icorr_rest outp_rest outn_rest dvbe_core
xload1_rest ib1_rest ib1_rest 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2_rest ib2_rest ib2_rest 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3_rest ib3_rest ib3_rest 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrestp outp_rest cm_rest cap_cmim w=12.87u l=12.87u m=16
xrestn outn_rest cm_rest cap_cmim w=12.87u l=12.87u m=16
vcm_rest cm_rest 0 pwl(0 0 10u {vdd/2})

* PHASES
* As clock_gen gives them at 1 MHz: P1 while CLK is high, P1D 3 ns behind P1,
* P2 14 ns after P1D falls. Each line is fed through about the on-resistance of
* a clock_gen output stage.
.param edge=2n
vp1 p1_source 0 pulse(0 {vdd} 15n {edge} {edge} 466n 1u)
vp1b p1b_source 0 pulse({vdd} 0 15n {edge} {edge} 466n 1u)
vp1d p1d_source 0 pulse(0 {vdd} 18n {edge} {edge} 466n 1u)
vp2 p2_source 0 pulse(0 {vdd} 500n {edge} {edge} 466n 1u)
vp2b p2b_source 0 pulse({vdd} 0 500n {edge} {edge} 466n 1u)
vp2d p2d_source 0 pulse(0 {vdd} 503n {edge} {edge} 466n 1u)

* DECISIONS
* d = 1, 0, 0 repeated, x = 1/3, near the core's 0.35 at 27 C, so the integrator
* stays in range and both reference steps occur.
vdacp dacp_source 0 pulse(0 {vdd} 503n {edge} {edge} 466n 3u)
vdacn1 dacn1 0 pulse(0 {vdd} 1.503u {edge} {edge} 466n 3u)
vdacn2 dacn_source dacn1 pulse(0 {vdd} 2.503u {edge} {edge} 466n 3u)

* RESET
* released after the ramp, at a CLK rising edge
vrst rsth_source 0 pwl(0 0 1u {vdd} 12.005u {vdd} 12.007u 0)
vrstb rsthb_source 0 pwl(0 0 12.005u 0 12.007u {vdd})

* DRIVER OUTPUT RESISTANCE
rdrive_p1 p1_source p1 6.5k
rdrive_p1b p1b_source p1b 6.5k
rdrive_p1d p1d_source p1d 6.5k
rdrive_p2 p2_source p2 6.5k
rdrive_p2b p2b_source p2b 6.5k
rdrive_p2d p2d_source p2d 6.5k
rdrive_dacp dacp_source dacp 6.5k
rdrive_dacn dacn_source dacn 6.5k
rdrive_rsth rsth_source rsth 6.5k
rdrive_rsthb rsthb_source rsthb 6.5k

.control
save outp outn outp_rest outn_rest o1p o1n vcm
tran 2n 42u 0 10n uic
let vout = v(outp,outn)
let vrest = v(outp_rest,outn_rest)
let verror = vout - vrest

* P1 ENDS, AS P1D OPENS, AGAINST THE CORE AT REST
* 21 cycles, seven of the three-cycle pattern
let total = 0
let worst = 0
let k = 0
while k < 21
  let stamp = 21u + k*1u + 0.486u
  meas tran sample find verror at=$&stamp
  let total = total + sample
  let worst = abs(sample) + (worst - abs(sample) + abs(worst - abs(sample)))/2
  let k = k + 1
end
meas tran rest find vrest at=41.486u
meas tran vcm_mean avg v(vcm) from=21u to=42u
meas tran int1_high max v(o1p) from=13u to=42u
meas tran int1_low min v(o1p) from=13u to=42u
let error_uv = total/21*1e6
let worst_uv = worst*1e6
let rest_mv = rest*1e3
echo "rest_vout_mv = $&rest_mv"
echo "phase_end_error_uv = $&error_uv"
echo "phase_end_worst_uv = $&worst_uv"
echo "vcm_v = $&vcm_mean"
echo "int1_high_v = $&int1_high"
echo "int1_low_v = $&int1_low"
rusage all
.endc
.end
