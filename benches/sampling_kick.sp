recovery of the core outputs from the modulator's input sampling

* SUPPLY
* Supply and plate levels ramp together, since the operating point of the self-heating
* npn13G2 at zero supply fails.
vsupply vsource 0 pwl(0 0 10u {vdd})
rsupply vsource vdd 2

* CORE UNDER THE SAMPLING NETWORK
xbias vdd 0 vbp vbpc icorr ib1 ib2 ptat_bias
xcore vdd 0 vbp vbpc icorr outp outn dvbe_core
xload1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* IDENTICAL CORE AT REST
xbias_rest vdd 0 vbp_rest vbpc_rest icorr_rest ib1_rest ib2_rest ptat_bias
xcore_rest vdd 0 vbp_rest vbpc_rest icorr_rest outp_rest outn_rest dvbe_core
xload1_rest ib1_rest ib1_rest 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2_rest ib2_rest ib2_rest 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrestp outp_rest cm_rest cap_cmim w=12.87u l=12.87u m=8
xrestn outn_rest cm_rest cap_cmim w=12.87u l=12.87u m=8
vcm_rest cm_rest 0 pwl(0 0 10u 1.4)

* PHASES
* P1 while the clock is high, gaps of 15 ns, bottom plates 3 ns later
vp1 p1 0 pulse(0 {vdd} 15n 1n 1n 468n 1u)
vp1d p1d 0 pulse(0 {vdd} 15n 1n 1n 471n 1u)
vp2 p2 0 pulse(0 {vdd} 515n 1n 1n 468n 1u)
vp2d p2d 0 pulse(0 {vdd} 515n 1n 1n 471n 1u)

* TOP-PLATE LEVELS
* The settled first integrator holds its summing nodes; vsum below VCM shows the
* common-mode kick that a sagging VCM adds.
.param vcm_level=1.4 vsum_level=1.35
vcm vcm 0 pwl(0 0 10u {vcm_level})
vsum sum 0 pwl(0 0 10u {vsum_level})

* CROSS-COUPLED INPUT SAMPLING, AS IN SD_MODULATOR
xs1 ap p1d outp 0 sg13_hv_nmos w=4u l=0.45u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xs2 ap p2d outn 0 sg13_hv_nmos w=4u l=0.45u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xs3 an p1d outn 0 sg13_hv_nmos w=4u l=0.45u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xs4 an p2d outp 0 sg13_hv_nmos w=4u l=0.45u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xcp ap bp cap_cmim w=12.87u l=12.87u m=8
xcn an bn cap_cmim w=12.87u l=12.87u m=8
xt1 bp p1 vcm 0 sg13_hv_nmos w=2u l=0.45u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xt2 bp p2 sum 0 sg13_hv_nmos w=2u l=0.45u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xt3 bn p1 vcm 0 sg13_hv_nmos w=2u l=0.45u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xt4 bn p2 sum 0 sg13_hv_nmos w=2u l=0.45u as=1.2p ad=1.2p ps=5.2u pd=5.2u
cwap ap 0 20f   ; est. wire load
cwan an 0 20f   ; est. wire load

.control
tran 2n 40u 0 10n uic
let vout = v(outp,outn)
let vrest = v(outp_rest,outn_rest)

* MEAN OF 20 PHASE ENDS, AGAINST THE CORE AT REST
let total = 0
let k = 0
while k < 20
  let stamp = 30u + k*0.5u + 0.495u
  meas tran sample find vout at=$&stamp
  let total = total + sample
  let k = k + 1
end
meas tran rest find vrest at=39.9u
let phase_end_mv = total/20*1e3
let rest_mv = rest*1e3
let error_uv = (phase_end_mv - rest_mv)*1e3
echo "phase_end_vout_mv = $&phase_end_mv"
echo "rest_vout_mv = $&rest_mv"
echo "phase_end_error_uv = $&error_uv"
.endc
.end
