loop stability of the source servo in the icorr translinear loop

* SUPPLY
vsupply vsource 0 {vdd}
rsupply vsource vdd 10

* BIAS AND CORE
* The real bias cell and core set every bias level, with the core on ICORR.
xbias vdd 0 vbp vbpc icorr ib1 ib2 ib3 ptat_bias
xcore vdd 0 vbp vbpc icorr outp outn dvbe_core
* diode loads on the bias outputs, as in the linearity bench
xload1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOOP COPY, OPENED AT THE GATE OF XMNE
* It takes its reference and cascode gates from the cell above, and its output runs
* into a diode load.
xloop vdd 0 vbp vbpc xbias.zx xbias.g34 icorr_copy nc_copy servo icorr_loop
vprobe nc_copy servo dc 0 ac {1-injection}
iprobe 0 servo dc 0 ac {injection}
xcopy_load icorr_copy icorr_copy 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; keeps the output mirror in saturation, as Q2's collector does
cwnc nc_copy 0 10f   ; est. wire load

.param injection=0

.control
save servo i(vprobe)

* TIAN: VOLTAGE INJECTION, THEN CURRENT INJECTION
alterparam injection=0
reset
ac dec 20 100 1g
let vs = v(servo)
alterparam injection=1
reset
ac dec 20 100 1g
let is = i(vprobe)
let tv = -(ac1.vs + 1)/ac1.vs
let ti = -is/(1 + is)
let t = (tv*ti - 1)/(tv + ti + 2)
let mag = db(t)
let phase = 180/pi*cph(t)

* MARGIN
meas ac ugf when mag=0 fall=last
meas ac ph find phase at=ugf
let pm = 180 + ph
let fu = ugf/1e6
let dc_gain = mag[0]
echo "icorr_servo_phase_margin_deg = $&pm"
echo "icorr_servo_ugf_mhz = $&fu"
echo "icorr_servo_dc_loop_gain_db = $&dc_gain"
rusage all
.endc
.end
