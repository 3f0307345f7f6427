linearity of the dvbe core
* The bias generator stays a schematic where the drawn core is judged alone.
.include ../design/ptat_bias.sp

* SUPPLY
vsupply vsource 0 {vdd}
rsupply vsource vdd 10

* CORE UNDER TEST
xbias vdd 0 vbp vbpc icorr ib1 ib2 ib3 ptat_bias
xcore vdd 0 vbp vbpc icorr outp outn dvbe_core
xload1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SAMPLING CAPACITORS OF THE MODULATOR INPUT
vcm cm 0 0.9
xsamplep outp cm cap_cmim w=12.87u l=12.87u m=16
xsamplen outn cm cap_cmim w=12.87u l=12.87u m=16

* SAME CORE WITH R3 SHORTED
* The 0 V source ties the top of R3 (node t) to B1 inside the second core.
xbias_short vdd 0 vbp_short vbpc_short icorr_short ib1_short ib2_short ib3_short ptat_bias
xshort vdd 0 vbp_short vbpc_short icorr_short outp_short outn_short dvbe_core
xload1_short ib1_short ib1_short 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2_short ib2_short ib2_short 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3_short ib3_short ib3_short 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsamplep_short outp_short cm cap_cmim w=12.87u l=12.87u m=16
xsamplen_short outn_short cm cap_cmim w=12.87u l=12.87u m=16
vr3short xshort.t outp_short 0

.control
save outp outn outp_short outn_short xcore.c1 icorr xbias.x3 xbias.x4 xbias.e4 xbias.xc xcore.ra1 xcore.rb1 xcore.ra2 xcore.rb2
* A 5 C step at the deck-wide reltol left the sweep on a solution 4 uV (22 mK) off.
* The sweep runs down from 125 C: operating points from scratch at -40 C failed with a trial ICORR loop.
option reltol=1e-6
dc temp 125 -40 -5

* TEMPERATURE AXIS
let vout = v(outp,outn)
let npoints = length(vout)
if npoints ne 34
  echo "error: expected 34 sweep points, got $&npoints"
  quit 1
end
let tc = 125 - vector(npoints)*5

* LEAST-SQUARES RESIDUALS IN MK
let tmean = mean(tc)
let sxx = mean((tc - tmean)*(tc - tmean))
let vmean = mean(vout)
let slope = mean((tc - tmean)*(vout - vmean))/sxx
let resid = (vout - vmean - slope*(tc - tmean))/slope*1000
let nl_max = vecmax(resid)
let nl_min = vecmin(resid)

let vout_short = v(outp_short,outn_short)
let vmean_short = mean(vout_short)
let slope_short = mean((tc - tmean)*(vout_short - vmean_short))/sxx
let resid_short = (vout_short - vmean_short - slope_short*(tc - tmean))/slope_short*1000
let ratio = (vecmax(resid_short) - vecmin(resid_short))/(nl_max - nl_min)

* LARGEST VCE OF ANY NPN13G2
let vce_q1 = vecmax(v(xcore.c1))
let vce_q2 = vecmax(v(icorr))
let vce_q3 = vecmax(v(xbias.x3))
let vce_q4 = vecmax(v(xbias.x4) - v(xbias.e4))
let vce_qx = vecmax(v(xbias.xc))
let vce_rep = vecmax(v(xcore.ra1))
let vce_rep = vecmax(v(xcore.rb1)) + (vce_rep - vecmax(v(xcore.rb1)) + abs(vce_rep - vecmax(v(xcore.rb1))))/2
let vce_rep = vecmax(v(xcore.ra2)) + (vce_rep - vecmax(v(xcore.ra2)) + abs(vce_rep - vecmax(v(xcore.ra2))))/2
let vce_rep = vecmax(v(xcore.rb2)) + (vce_rep - vecmax(v(xcore.rb2)) + abs(vce_rep - vecmax(v(xcore.rb2))))/2
let vce = vce_q1
let vce = vce_q2 + (vce - vce_q2 + abs(vce - vce_q2))/2
let vce = vce_q3 + (vce - vce_q3 + abs(vce - vce_q3))/2
let vce = vce_q4 + (vce - vce_q4 + abs(vce - vce_q4))/2
let vce = vce_qx + (vce - vce_qx + abs(vce - vce_qx))/2
let vce = vce_rep + (vce - vce_rep + abs(vce - vce_rep))/2

* FIGURES
* compensation_ratio is the peak-to-peak residual of the shorted core over the real core's.
echo "nonlinearity_mk = $&nl_max"
echo "nonlinearity_mk = $&nl_min"
echo "vce_max_v = $&vce"
echo "compensation_ratio = $&ratio"
let slope_uv = slope*1e6
echo "slope_uv_per_k = $&slope_uv"
echo "vce_q1_v = $&vce_q1"
let pp_short = vecmax(resid_short) - vecmin(resid_short)
echo "nonlinearity_short_pp_mk = $&pp_short"
wrdata linearity_vout.txt vout
rusage all
.endc
.end
