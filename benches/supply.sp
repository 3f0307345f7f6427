supply sensitivity of the dvbe core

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
xsamplep outp cm cap_cmim w=36.5u l=36.5u
xsamplen outn cm cap_cmim w=36.5u l=36.5u

* CIRCUIT TEMPERATURE AS A VOLTAGE
btemp tsense 0 v=temper
rtemp tsense 0 1meg

.control
save outp outn tsense

* VOUT AT 2.7 AND 3.6 V
dc vsupply 2.7 3.6 0.9
let vout = v(outp,outn)
let dv = vout[1] - vout[0]
let t0 = v(tsense)[0]
set tcorner = "$&t0"
set dvsupply = "$&dv"

* DVOUT/DT FROM A 1 K STEP AT BOTH SUPPLIES
let tstep = t0 + 1
set tplus = "$&tstep"
option temp=$tplus
dc vsupply 2.7 3.6 0.9
let vout_plus = v(outp,outn)
let dvdt = mean(vout_plus - dc1.vout)
let sens = $dvsupply/dvdt/0.9

echo "temp_c = $tcorner"
echo "sensitivity_c_per_v = $&sens"
let dvdt_uv = dvdt*1e6
echo "dvout_dt_uv_per_k = $&dvdt_uv"
rusage all
.endc
.end
