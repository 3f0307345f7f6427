loop stability of a1, a2, the integrator amplifiers and the vcm buffer
.include ../design/base_driver.sp
.include ../design/dvbe_branches.sp
.include ../design/integrator_ota.sp
.include ../design/sd_modulator.sp
.include ../design/vcm_buffer.sp

* SUPPLY
vsupply vsource 0 {vdd}
rsupply vsource vdd 10

* BIAS AND A COMPLETE CORE
* The complete core gives the sink bias (xcore.vbn) to the opened loops. Its
* outputs and the bias outputs are loaded as in use, by the modulator network
* held in P1 under the VCM buffer below.
xbias vdd 0 vbp vbpc icorr ib1 ib2 ib3 ptat_bias
xcore vdd 0 vbp vbpc icorr outp outn dvbe_core
vcm cm 0 0.9

* SECOND BIAS FOR THE OPENED LOOPS
* Its bias outputs feed the modulator network held in P2.
xbias_loop vdd 0 vbp_loop vbpc_loop icorr_loop ib1_loop ib2_loop ib3_loop ptat_bias

* A1 LOOP, OPENED AT B1
* The same branch and driver cells as in dvbe_core, with the probe between the follower and B1.
xq1side vdd 0 vbp_loop vbpc_loop c1 t b1 ra1 rb1 dvbe_q1
xdriver1 vdd 0 c1 t b1_drive ra1 rb1 vbp_loop xcore.vbn base_driver sink_units=5 follower_units=4
vprobe1 b1_drive b1 dc 0 ac {1-injection}
iprobe1 0 b1 dc 0 ac {injection}
cwire1 b1 0 20f   ; est. wire load
xsample1 b1 cm cap_cmim w=12.87u l=12.87u m=16

* A2 LOOP, OPENED AT B2
xq2side vdd 0 vbp_loop vbpc_loop icorr_loop b2 ra2 rb2 dvbe_q2
xdriver2 vdd 0 icorr_loop b2 b2_drive ra2 rb2 vbp_loop xcore.vbn base_driver sink_units=4 follower_units=4
vprobe2 b2_drive b2 dc 0 ac {1-injection}
iprobe2 0 b2 dc 0 ac {injection}
cwire2 b2 0 20f   ; est. wire load
xsample2 b2 cm cap_cmim w=12.87u l=12.87u m=16

.param injection=0

* OPERATING-POINT GUESS
* With the extracted core beside the schematic branches, the operating point at slow_cold
* ran into NaN in the kit's device models from a start at zero. These guesses are the
* slow_cold solution of the core and bias nodes; the other corners converge from them too.
.nodeset v(vbp)=1.51 v(vbpc)=1.08 v(icorr)=0.72 v(outp)=0.77 v(outn)=0.73 v(xcore.c1)=1.17 v(xcore.t)=1.18 v(xcore.vbn)=0.92
.nodeset v(vbp_loop)=1.51 v(vbpc_loop)=1.08 v(icorr_loop)=0.72 v(b1)=0.77 v(b2)=0.73 v(c1)=1.17 v(t)=1.18
.nodeset v(ra1)=0.77 v(rb1)=0.77 v(ra2)=0.73 v(rb2)=0.73

* With the integrator amplifiers at 8 uA a tail unit, every gmin and source stepping
* method failed at slow_cold in the loops' bias copy, while a 10 Tohm shunt on each
* node lets dynamic gmin stepping finish. At tt and fast_hot the shunt moves every
* phase margin by under 0.2 degree and the second integrator's settling by under 3 ppm.
.option rshunt=1e13

* VCM BUFFER UNDER THE MODULATOR
* One buffer for each phase, each loaded by the whole modulator network with
* the phase lines held by the sources of the integrator sections below (h for
* P1, p for P2). In P1 VCM sees every summing-side and reference top plate of
* both integrators and the sampling pairs of both CMFB circuits, about 10 pF. In
* P2 it sees only the second integrator's input plates in series with its
* summing nodes, under 1 pF. The loop is opened at the gate of the feedback
* device, with the same probes as A1 and A2.
vrefp refp 0 1.2
xbuffer_p1 vdd 0 vcm_p1 fb_p1 ib3 vcm_buffer_amplifier
vbreak_p1 vcm_p1 fb_p1 dc 0 ac {1-injection}
ibreak_p1 0 fb_p1 dc 0 ac {injection}
xnetwork_p1 vdd 0 vcm_p1 outp outn refp 0 ib1 ib2 h1 h1b h1 h1b h2 h2b h2 h2b 0 0 modulator_network

xbuffer_p2 vdd 0 vcm_p2 fb_p2 ib3_loop vcm_buffer_amplifier
vbreak_p2 vcm_p2 fb_p2 dc 0 ac {1-injection}
ibreak_p2 0 fb_p2 dc 0 ac {injection}
xnetwork_p2 vdd 0 vcm_p2 outp outn refp 0 ib1_loop ib2_loop p1 p1b p1 p1b p2 p2b p2 p2b p2 0 modulator_network

* both integrators as placed in sd_modulator, with the clock and decision held
.subckt modulator_network VDD VSS VCM INP INN REFP REFN IB1 IB2 P1 P1B P1D P1DB P2 P2B P2D P2DB DACP DACN

* first integrator
xin1p A1P B1P cap_cmim w=12.87u l=12.87u m=16
xin1n A1N B1N cap_cmim w=12.87u l=12.87u m=16
xref1p R1P C1P cap_cmim w=12.87u l=12.87u
xref1n R1N C1N cap_cmim w=12.87u l=12.87u
xint1p O1P S1P cap_cmim w=12.87u l=12.87u m=4
xint1n O1N S1N cap_cmim w=12.87u l=12.87u m=4
xsi1p A1P P1D INP VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xsi1n A1N P1D INN VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xsi1s A1P P2D A1N VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xsr1pa R1P P1D REFN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr1pb R1P DACP REFP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr1pc R1P DACN REFN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr1na R1N P1D REFP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr1nb R1N DACP REFN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr1nc R1N DACN REFP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsb1p B1P VCM S1P VDD VSS P1 P1B P2 P2B sd_plate_switch
xsb1n B1N VCM S1N VDD VSS P1 P1B P2 P2B sd_plate_switch
xsc1p C1P VCM S1P VDD VSS P1 P1B P2 P2B sd_plate_switch_small
xsc1n C1N VCM S1N VDD VSS P1 P1B P2 P2B sd_plate_switch_small
xota1 VDD VSS S1N S1P O1P O1N IB1 VCM P1 P1B P2 P2B integrator_ota mult=2
xrs1p O1P S1P VDD VSS VSS VDD sd_transmission_gate
xrs1n O1N S1N VDD VSS VSS VDD sd_transmission_gate
cwa1p A1P VSS 60f
cwa1n A1N VSS 60f
cwr1p R1P VSS 10f
cwr1n R1N VSS 10f
cwb1p B1P VSS 60f
cwb1n B1N VSS 60f
cwc1p C1P VSS 10f
cwc1n C1N VSS 10f
cws1p S1P VSS 30f
cws1n S1N VSS 30f
cwo1p O1P VSS 40f
cwo1n O1N VSS 40f

* second integrator
xin2p A2P B2P cap_cmim w=12.87u l=12.87u m=2
xin2n A2N B2N cap_cmim w=12.87u l=12.87u m=2
xref2p R2P B2P cap_cmim w=12.87u l=12.87u
xref2n R2N B2N cap_cmim w=12.87u l=12.87u
xint2p O2P S2P cap_cmim w=12.87u l=12.87u m=2
xint2n O2N S2N cap_cmim w=12.87u l=12.87u m=2
xsi2pa A2P O1P VDD VSS P1D P1DB sd_transmission_gate
xsi2pb A2P VCM VDD VSS P2D P2DB sd_transmission_gate
xsi2na A2N O1N VDD VSS P1D P1DB sd_transmission_gate
xsi2nb A2N VCM VDD VSS P2D P2DB sd_transmission_gate
xsr2pa R2P P1D REFN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr2pb R2P DACP REFP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr2pc R2P DACN REFN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr2na R2N P1D REFP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr2nb R2N DACP REFN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr2nc R2N DACN REFP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsb2p B2P VCM S2P VDD VSS P1 P1B P2 P2B sd_plate_switch
xsb2n B2N VCM S2N VDD VSS P1 P1B P2 P2B sd_plate_switch
xota2 VDD VSS S2N S2P O2P O2N IB2 VCM P1 P1B P2 P2B integrator_ota mult=1
xrs2p O2P S2P VDD VSS VSS VDD sd_transmission_gate
xrs2n O2N S2N VDD VSS VSS VDD sd_transmission_gate
xkick VSS S2N cap_cmim w=2u l=2u
cwa2p A2P VSS 20f
cwa2n A2N VSS 20f
cwr2p R2P VSS 10f
cwr2n R2N VSS 10f
cwb2p B2P VSS 20f
cwb2n B2N VSS 20f
cws2p S2P VSS 20f
cws2n S2N VSS 20f
cwo2p O2P VSS 30f
cwo2n O2N VSS 30f
* comparator input pair
cn2p O2P VSS 20f
cn2n O2N VSS 20f

* DC paths for the operating point only
* The summing nodes, the shorted input plates and CMC have no DC path of their
* own. These act only below 1 kHz.
rdc1p O1P S1P 1g
rdc1n O1N S1N 1g
rdca1 A1P INP 1g
bcm1 c1dc VSS v=v(IB1)+0.5*(v(O1P)+v(O1N))-v(VCM)
rcmdc1 c1dc xota1.cmc 1g
rdc2p O2P S2P 1g
rdc2n O2N S2N 1g
bcm2 c2dc VSS v=v(IB2)+0.5*(v(O2P)+v(O2N))-v(VCM)
rcmdc2 c2dc xota2.cmc 1g
.ends modulator_network

* INTEGRATOR AMPLIFIERS
* Both integrators are held in P2 (charge transfer), the phase with the
* heaviest feedback network. The differential loop is opened at the summing
* nodes, between the capacitor network and the amplifier's input chopper (its
* gates in the second integrator), and the common-mode loop between the
* feedback capacitors and the steered sinks.
* Tian's method needs one voltage and one current injection at each opening,
* so the loading of the gates on the capacitor network is taken into account.

.param unit=12.87u
.param vcm={vdd/2}

* SUPPLIES AND PHASES
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vbias vdda 0 {vdd}
vcmsrc vcms 0 {vcm}
rcm vcms vcm 1k
ccm vcm 0 10p
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* bias currents from a cascoded PMOS output, about 100 Mohm
ib1 vdda ota_ib1 2u
rib1 vdda ota_ib1 100meg
ib2 vdda ota_ib2 2u
rib2 vdda ota_ib2 100meg

* FIRST INTEGRATOR P2 NETWORK
* Input, reference and integrating capacitors as connected in P2, seen from the
* summing nodes SP and SN and the outputs OP and ON. The straight and crossed
* loops share it.
.subckt first_p2_network SP SN OP ON VIN REFP REFN
xcinp lp sx cap_cmim w={unit} l={unit} m=16
xcinn ln sy cap_cmim w={unit} l={unit} m=16
xcrefp rp cx cap_cmim w={unit} l={unit}
xcrefn rn cy cap_cmim w={unit} l={unit}
xcintp OP SP cap_cmim w={unit} l={unit} m=4
xcintn ON SN cap_cmim w={unit} l={unit} m=4
* switch resistance and source impedance
rswp sx SP 3k
rswn sy SN 3k
* the reference plates have their own, smaller top-plate switches
rswcp cx SP 10k
rswcn cy SN 10k
* in P2 the input plates are shorted to each other and float
rl lp ln 3k
rdcl lp VIN 1e12
rrp rp REFP 3k
rrn rn REFN 3k
* est. wire load
cwsp SP 0 30f
cwsn SN 0 30f
cwop OP 0 40f
cwon ON 0 40f
* second integrator's input switches, open in P2
cnp OP 0 10f
cnn ON 0 10f
.ends first_p2_network

* CHOPPED FIRST INTEGRATOR
* The amplifier with its CMFB and both choppers, wired as in
* sd_first_integrator. The CMFB loop is brought out at CMC (steered sinks) and
* CMS (fixed capacitors) for the opening.
.subckt chopped_amplifier VDD VSS SP SN OP ON CMC CMS IB VCM P1 P1B P2 P2B STRAIGHT_IN STRAIGHT_INB CROSSED_IN CROSSED_INB STRAIGHT_OUT STRAIGHT_OUTB CROSSED_OUT CROSSED_OUTB
xamplifier VDD VSS GP GN DP DN IB CMC integrator_ota_amplifier mult=2
xcmfb VDD VSS DP DN CMS VCM IB P1 P1B P2 P2B integrator_ota_cmfb
xchopin SN SP GP GN VDD VSS STRAIGHT_IN STRAIGHT_INB CROSSED_IN CROSSED_INB sd_chopper
xchopout DP DN OP ON VDD VSS STRAIGHT_OUT STRAIGHT_OUTB CROSSED_OUT CROSSED_OUTB sd_chopper
cwgp GP VSS 10f   ; est. wire load
cwgn GN VSS 10f   ; est. wire load
cwdp DP VSS 10f   ; est. wire load
cwdn DN VSS 10f   ; est. wire load
.ends chopped_amplifier

* CHOPPER CONTROL
* One control holds the straight state for loops 1 and 3 and one the crossed
* state for loop 5. They only hold static levels here, so sharing one between
* two loops changes nothing but run time. With P1 low the control's latch also
* has a metastable operating point, with every gate line near VDD/2, and gmin
* stepping finds it or either state, because its first 1 mS step erases any
* nodeset. The controls therefore see P1 high, which sets the state as the
* previous P1 does, until P1 falls at 50 ns in the settling run. Gmin stepping
* still stalls on the cross-coupled gates at slow_cold, so both gate outputs
* are nodeset.
vchopper_p1 chopper_p1_source 0 pwl(0 {vdd} 50n {vdd} 52n 0)
rchopper_p1 chopper_p1_source chopper_p1 1k
vchoph_low choph_low_source 0 0
vchophb_low chophb_low_source 0 {vdd}
rchoph_low choph_low_source choph_low 1k
rchophb_low chophb_low_source chophb_low 1k
vchoph_high choph_high_source 0 {vdd}
vchophb_high chophb_high_source 0 0
rchoph_high choph_high_source choph_high 1k
rchophb_high chophb_high_source chophb_high 1k
xcontrol_low vdd1 0 chopper_p1 choph_low chophb_low low_straight_in low_straight_inb low_crossed_in low_crossed_inb low_straight_out low_straight_outb low_crossed_out low_crossed_outb sd_chopper_control
xcontrol_high vdd5 0 chopper_p1 choph_high chophb_high high_straight_in high_straight_inb high_crossed_in high_crossed_inb high_straight_out high_straight_outb high_crossed_out high_crossed_outb sd_chopper_control
.nodeset v(xcontrol_low.straight_aoi)={vdd} v(xcontrol_low.crossed_aoi)=0
.nodeset v(xcontrol_high.straight_aoi)=0 v(xcontrol_high.crossed_aoi)={vdd}

* FIRST INTEGRATOR
xchop1 vdd1 0 y1p y1n o1p o1n c1g c1n ota_ib1 vcm p1 p1b p2 p2b low_straight_in low_straight_inb low_crossed_in low_crossed_inb low_straight_out low_straight_outb low_crossed_out low_crossed_outb chopped_amplifier

* loop openings, between the summing nodes and the input chopper
vt1p s1p y1p dc 0 ac 0
vt1n s1n y1n dc 0 ac 0
vt1c c1n c1g dc 0 ac 0
it1p 0 s1p dc 0 ac 0
it1n 0 s1n dc 0 ac 0
it1c 0 c1n dc 0 ac 0

xnetwork1 s1p s1n o1p o1n vin ref1p ref1n first_p2_network

* DC paths for the operating point only
* The summing nodes carry the input chopper's junctions, whose leakage at
* fast_hot pulls a 1 Tohm path to a rail, so these are 1 Gohm.
rdc1p o1p s1p 1g
rdc1n o1n s1n 1g
bcm1 c1dc 0 v=v(ota_ib1)+0.5*(v(o1p)+v(o1n))-v(vcm)
rcmdc1 c1dc c1n 1e9

* input level and reference step, shared by every P2 loop
vinsrc vin 0 0.8
* reference plates switch from REFN to REFP at 100 ns, the largest step
vref1p ref1p 0 pwl(0 0 100n 0 102n 1.2)
vref1n ref1n 0 pwl(0 1.2 100n 1.2 102n 0)

* FIRST INTEGRATOR, CROSSED
vdd5 vdd5 0 {vdd}
ib5 vdda ota_ib5 2u
rib5 vdda ota_ib5 100meg
xchop5 vdd5 0 y5p y5n o5p o5n c5g c5n ota_ib5 vcm p1 p1b p2 p2b high_straight_in high_straight_inb high_crossed_in high_crossed_inb high_straight_out high_straight_outb high_crossed_out high_crossed_outb chopped_amplifier

* loop openings, between the summing nodes and the input chopper
vt5p s5p y5p dc 0 ac 0
vt5n s5n y5n dc 0 ac 0
vt5c c5n c5g dc 0 ac 0
it5p 0 s5p dc 0 ac 0
it5n 0 s5n dc 0 ac 0
it5c 0 c5n dc 0 ac 0

xnetwork5 s5p s5n o5p o5n vin ref1p ref1n first_p2_network

* DC paths for the operating point only
rdc5p o5p s5p 1g
rdc5n o5n s5n 1g
bcm5 c5dc 0 v=v(ota_ib5)+0.5*(v(o5p)+v(o5n))-v(vcm)
rcmdc5 c5dc c5n 1e9

* SECOND INTEGRATOR
xa2 vdd2 0 g2p g2n o2p o2n ota_ib2 c2g integrator_ota_amplifier mult=1
xc2 vdd2 0 o2p o2n c2n vcm ota_ib2 p1 p1b p2 p2b integrator_ota_cmfb

vt2p s2p g2n dc 0 ac 0
vt2n s2n g2p dc 0 ac 0
vt2c c2n c2g dc 0 ac 0
it2p 0 s2p dc 0 ac 0
it2n 0 s2n dc 0 ac 0
it2c 0 c2n dc 0 ac 0

xcin2p l2p s2x cap_cmim w={unit} l={unit} m=2
xcin2n l2n s2y cap_cmim w={unit} l={unit} m=2
xcref2p r2p s2x cap_cmim w={unit} l={unit}
xcref2n r2n s2y cap_cmim w={unit} l={unit}
xcint2p o2p s2p cap_cmim w={unit} l={unit} m=2
xcint2n o2n s2n cap_cmim w={unit} l={unit} m=2
rsw2p s2x s2p 3k
rsw2n s2y s2n 3k
rl2p l2p vcm 3k
rl2n l2n vcm 3k
rr2p r2p ref1p 3k
rr2n r2n ref1n 3k
cw2sp s2p 0 30f
cw2sn s2n 0 30f
cw2op o2p 0 30f
cw2on o2n 0 30f
* comparator input pair
cn2p o2p 0 20f
cn2n o2n 0 20f

rdc2p o2p s2p 1e12
rdc2n o2n s2n 1e12
bcm2 c2dc 0 v=v(ota_ib2)+0.5*(v(o2p)+v(o2n))-v(vcm)
rcmdc2 c2dc c2n 1e9

* HOLD PHASE, BOTH INTEGRATORS IN P1
* The summing nodes see little more than the integrating capacitors, so the
* feedback factor is near one. The first integrator drives the second one's
* sampling capacitors and the second drives the comparator.
vh1 h1 0 {vdd}
vh1b h1b 0 0
vh2 h2 0 0
vh2b h2b 0 {vdd}
vdd3 vdd3 0 {vdd}
vdd4 vdd4 0 {vdd}
ib3 vdda ota_ib3 2u
rib3 vdda ota_ib3 100meg
ib4 vdda ota_ib4 2u
rib4 vdda ota_ib4 100meg

xchop3 vdd3 0 y3p y3n o3p o3n c3g c3n ota_ib3 vcm h1 h1b h2 h2b low_straight_in low_straight_inb low_crossed_in low_crossed_inb low_straight_out low_straight_outb low_crossed_out low_crossed_outb chopped_amplifier
vt3p s3p y3p dc 0 ac 0
vt3n s3n y3n dc 0 ac 0
vt3c c3n c3g dc 0 ac 0
it3p 0 s3p dc 0 ac 0
it3n 0 s3n dc 0 ac 0
it3c 0 c3n dc 0 ac 0
xcint3p o3p s3p cap_cmim w={unit} l={unit} m=4
xcint3n o3n s3n cap_cmim w={unit} l={unit} m=4
* open plate switches and wire
cw3sp s3p 0 40f
cw3sn s3n 0 40f
cw3op o3p 0 40f
cw3on o3n 0 40f
* second integrator's sampling capacitors through their switches
rs3p o3p l3p 3k
rs3n o3n l3n 3k
xcs3p l3p vcm cap_cmim w={unit} l={unit} m=2
xcs3n l3n vcm cap_cmim w={unit} l={unit} m=2
rdc3p o3p s3p 1g
rdc3n o3n s3n 1g
bcm3 c3dc 0 v=v(ota_ib3)+0.5*(v(o3p)+v(o3n))-v(vcm)
rcmdc3 c3dc c3n 1e9

xa4 vdd4 0 g4p g4n o4p o4n ota_ib4 c4g integrator_ota_amplifier mult=1
xc4 vdd4 0 o4p o4n c4n vcm ota_ib4 h1 h1b h2 h2b integrator_ota_cmfb
vt4p s4p g4n dc 0 ac 0
vt4n s4n g4p dc 0 ac 0
vt4c c4n c4g dc 0 ac 0
it4p 0 s4p dc 0 ac 0
it4n 0 s4n dc 0 ac 0
it4c 0 c4n dc 0 ac 0
xcint4p o4p s4p cap_cmim w={unit} l={unit} m=2
xcint4n o4n s4n cap_cmim w={unit} l={unit} m=2
cw4sp s4p 0 40f
cw4sn s4n 0 40f
cw4op o4p 0 30f
cw4on o4n 0 30f
* comparator input pair
cn4p o4p 0 20f
cn4n o4n 0 20f
rdc4p o4p s4p 1e12
rdc4n o4n s4n 1e12
bcm4 c4dc 0 v=v(ota_ib4)+0.5*(v(o4p)+v(o4n))-v(vcm)
rcmdc4 c4dc c4n 1e9

.control
op
let idd1 = -i(vdd1)*1e6
let idd2 = -i(vdd2)*1e6
let idd5 = -i(vdd5)*1e6
let vocm1 = 0.5*(v(o1p)+v(o1n))
let vocm2 = 0.5*(v(o2p)+v(o2n))
let vocm5 = 0.5*(v(o5p)+v(o5n))
echo "integrator1_idd_ua = $&idd1"
echo "integrator2_idd_ua = $&idd2"
echo "integrator1_crossed_idd_ua = $&idd5"
echo "integrator1_output_cm_v = $&vocm1"
echo "integrator2_output_cm_v = $&vocm2"
echo "integrator1_crossed_output_cm_v = $&vocm5"

* differential mode, voltage then current injection
alter vt1p ac = 0.5
alter vt1n ac = -0.5
alter vt2p ac = 0.5
alter vt2n ac = -0.5
alter vt3p ac = 0.5
alter vt3n ac = -0.5
alter vt4p ac = 0.5
alter vt4n ac = -0.5
alter vt5p ac = 0.5
alter vt5n ac = -0.5
ac dec 40 10 1g
let va3 = v(s3p)-v(s3n)
let ja3 = i(vt3p)-i(vt3n)
let va4 = v(s4p)-v(s4n)
let ja4 = i(vt4p)-i(vt4n)
let va1 = v(s1p)-v(s1n)
let ja1 = i(vt1p)-i(vt1n)
let va2 = v(s2p)-v(s2n)
let ja2 = i(vt2p)-i(vt2n)
let va5 = v(s5p)-v(s5n)
let ja5 = i(vt5p)-i(vt5n)
let gain1 = db((v(o1p)-v(o1n))/(v(xchop1.gp)-v(xchop1.gn)))
let gain2 = db((v(o2p)-v(o2n))/(v(g2p)-v(g2n)))
let gain5 = db((v(o5p)-v(o5n))/(v(xchop5.gp)-v(xchop5.gn)))
meas ac dcgain1 find gain1 at=20
meas ac dcgain2 find gain2 at=20
meas ac dcgain5 find gain5 at=20
set gainvalue1 = "$&dcgain1"
set gainvalue2 = "$&dcgain2"
set gainvalue5 = "$&dcgain5"
alter vt1p ac = 0
alter vt1n ac = 0
alter vt2p ac = 0
alter vt2n ac = 0
alter vt3p ac = 0
alter vt3n ac = 0
alter vt4p ac = 0
alter vt4n ac = 0
alter vt5p ac = 0
alter vt5n ac = 0
alter it3p ac = 0.5
alter it3n ac = -0.5
alter it4p ac = 0.5
alter it4n ac = -0.5
alter it1p ac = 0.5
alter it1n ac = -0.5
alter it2p ac = 0.5
alter it2n ac = -0.5
alter it5p ac = 0.5
alter it5n ac = -0.5
ac dec 40 10 1g
let vb1 = v(s1p)-v(s1n)
let jb1 = i(vt1p)-i(vt1n)
let vb2 = v(s2p)-v(s2n)
let jb2 = i(vt2p)-i(vt2n)
let vb3 = v(s3p)-v(s3n)
let jb3 = i(vt3p)-i(vt3n)
let vb4 = v(s4p)-v(s4n)
let jb4 = i(vt4p)-i(vt4n)
let vb5 = v(s5p)-v(s5n)
let jb5 = i(vt5p)-i(vt5n)
alter it3p ac = 0
alter it3n ac = 0
alter it4p ac = 0
alter it4n ac = 0
alter it1p ac = 0
alter it1n ac = 0
alter it2p ac = 0
alter it2n ac = 0
alter it5p ac = 0
alter it5n ac = 0

* common mode, voltage then current injection
alter vt1c ac = 1
alter vt2c ac = 1
alter vt3c ac = 1
alter vt4c ac = 1
alter vt5c ac = 1
ac dec 40 10 1g
let vc3 = v(c3n)
let jc3 = i(vt3c)
let vc4 = v(c4n)
let jc4 = i(vt4c)
let vc1 = v(c1n)
let jc1 = i(vt1c)
let vc2 = v(c2n)
let jc2 = i(vt2c)
let vc5 = v(c5n)
let jc5 = i(vt5c)
alter vt1c ac = 0
alter vt2c ac = 0
alter vt3c ac = 0
alter vt4c ac = 0
alter vt5c ac = 0
alter it1c ac = 1
alter it2c ac = 1
alter it3c ac = 1
alter it4c ac = 1
alter it5c ac = 1
ac dec 40 10 1g
let vd3 = v(c3n)
let jd3 = i(vt3c)
let vd4 = v(c4n)
let jd4 = i(vt4c)
let vd1 = v(c1n)
let jd1 = i(vt1c)
let vd2 = v(c2n)
let jd2 = i(vt2c)
let vd5 = v(c5n)
let jd5 = i(vt5c)

* loop gains, positive at DC for negative feedback
let dm1 = -1/(1-1/(2*(ac1.ja1*ac2.vb1-ac1.va1*ac2.jb1)+ac1.va1+ac2.jb1))
let dm2 = -1/(1-1/(2*(ac1.ja2*ac2.vb2-ac1.va2*ac2.jb2)+ac1.va2+ac2.jb2))
let dm5 = -1/(1-1/(2*(ac1.ja5*ac2.vb5-ac1.va5*ac2.jb5)+ac1.va5+ac2.jb5))
let cm1 = -1/(1-1/(2*(ac3.jc1*vd1-ac3.vc1*jd1)+ac3.vc1+jd1))
let cm2 = -1/(1-1/(2*(ac3.jc2*vd2-ac3.vc2*jd2)+ac3.vc2+jd2))
let cm5 = -1/(1-1/(2*(ac3.jc5*vd5-ac3.vc5*jd5)+ac3.vc5+jd5))
let mdm1 = db(dm1)
let mdm2 = db(dm2)
let mdm5 = db(dm5)
let mcm1 = db(cm1)
let mcm2 = db(cm2)
let mcm5 = db(cm5)
let pdm1 = 180 + 180/pi*cph(dm1)
let pdm2 = 180 + 180/pi*cph(dm2)
let pdm5 = 180 + 180/pi*cph(dm5)
let pcm1 = 180 + 180/pi*cph(cm1)
let pcm2 = 180 + 180/pi*cph(cm2)
let pcm5 = 180 + 180/pi*cph(cm5)
meas ac ugfdm1 when mdm1=0
meas ac pmdm1 find pdm1 when mdm1=0
meas ac ugfdm2 when mdm2=0
meas ac pmdm2 find pdm2 when mdm2=0
meas ac ugfdm5 when mdm5=0
meas ac pmdm5 find pdm5 when mdm5=0
meas ac ugfcm1 when mcm1=0
meas ac pmcm1 find pcm1 when mcm1=0
meas ac ugfcm2 when mcm2=0
meas ac pmcm2 find pcm2 when mcm2=0
meas ac ugfcm5 when mcm5=0
meas ac pmcm5 find pcm5 when mcm5=0
let dm3 = -1/(1-1/(2*(ac1.ja3*ac2.vb3-ac1.va3*ac2.jb3)+ac1.va3+ac2.jb3))
let dm4 = -1/(1-1/(2*(ac1.ja4*ac2.vb4-ac1.va4*ac2.jb4)+ac1.va4+ac2.jb4))
let cm3 = -1/(1-1/(2*(ac3.jc3*vd3-ac3.vc3*jd3)+ac3.vc3+jd3))
let cm4 = -1/(1-1/(2*(ac3.jc4*vd4-ac3.vc4*jd4)+ac3.vc4+jd4))
let mdm3 = db(dm3)
let mdm4 = db(dm4)
let mcm3 = db(cm3)
let mcm4 = db(cm4)
let pdm3 = 180 + 180/pi*cph(dm3)
let pdm4 = 180 + 180/pi*cph(dm4)
let pcm3 = 180 + 180/pi*cph(cm3)
let pcm4 = 180 + 180/pi*cph(cm4)
meas ac pmdm3 find pdm3 when mdm3=0
meas ac pmdm4 find pdm4 when mdm4=0
meas ac pmcm3 find pcm3 when mcm3=0
meas ac pmcm4 find pcm4 when mcm4=0
meas ac ugfdm3 when mdm3=0
meas ac ugfdm4 when mdm4=0
let udm3 = ugfdm3/1e6
let udm4 = ugfdm4/1e6
let udm1 = ugfdm1/1e6
let udm2 = ugfdm2/1e6
let udm5 = ugfdm5/1e6
let ucm1 = ugfcm1/1e6
let ucm2 = ugfcm2/1e6
let ucm5 = ugfcm5/1e6
echo "integrator_phase_margin_deg = $&pmdm1"
echo "integrator_phase_margin_deg = $&pmcm1"
echo "integrator_phase_margin_deg = $&pmdm5"
echo "integrator_phase_margin_deg = $&pmcm5"
echo "integrator_phase_margin_deg = $&pmdm2"
echo "integrator_phase_margin_deg = $&pmcm2"
echo "integrator1_dm_phase_margin_deg = $&pmdm1"
echo "integrator1_cm_phase_margin_deg = $&pmcm1"
echo "integrator1_crossed_dm_phase_margin_deg = $&pmdm5"
echo "integrator1_crossed_cm_phase_margin_deg = $&pmcm5"
echo "integrator2_dm_phase_margin_deg = $&pmdm2"
echo "integrator2_cm_phase_margin_deg = $&pmcm2"
echo "integrator1_dm_ugf_mhz = $&udm1"
echo "integrator1_cm_ugf_mhz = $&ucm1"
echo "integrator1_crossed_dm_ugf_mhz = $&udm5"
echo "integrator1_crossed_cm_ugf_mhz = $&ucm5"
echo "integrator2_dm_ugf_mhz = $&udm2"
echo "integrator2_cm_ugf_mhz = $&ucm2"
echo "integrator1_hold_dm_phase_margin_deg = $&pmdm3"
echo "integrator1_hold_cm_phase_margin_deg = $&pmcm3"
echo "integrator2_hold_dm_phase_margin_deg = $&pmdm4"
echo "integrator2_hold_cm_phase_margin_deg = $&pmcm4"
echo "integrator1_hold_dm_ugf_mhz = $&udm3"
echo "integrator2_hold_dm_ugf_mhz = $&udm4"
echo "integrator1_dc_gain_db = $gainvalue1"
echo "integrator1_crossed_dc_gain_db = $gainvalue5"
echo "integrator2_dc_gain_db = $gainvalue2"

* SETTLING OF THE LARGEST TRANSFER STEP
* The transfer phase lasts about 480 ns less the non-overlap, and the step
* starts at 100 ns, so the output is read at 560 ns. The 1 Gohm DC paths of
* the first integrator discharge it by about 600 V/s, so its settled value at
* 560 ns is extrapolated back from the straight tail between 2 and 3 us.
tran 1n 3u
let d1 = v(o1p)-v(o1n)
let d2 = v(o2p)-v(o2n)
let d5 = v(o5p)-v(o5n)
meas tran d1start find d1 at=95n
meas tran d1end find d1 at=560n
meas tran d1late find d1 at=2u
meas tran d1final find d1 at=3u
meas tran d2start find d2 at=95n
meas tran d2end find d2 at=560n
meas tran d2final find d2 at=3u
meas tran d5start find d5 at=95n
meas tran d5end find d5 at=560n
meas tran d5late find d5 at=2u
meas tran d5final find d5 at=3u
let d1settled = d1late-(d1final-d1late)*1.44
let d5settled = d5late-(d5final-d5late)*1.44
let step1 = d1settled-d1start
let step2 = d2final-d2start
let step5 = d5settled-d5start
let err1 = abs(d1end-d1settled)/abs(step1)*1e6
let err2 = abs(d2end-d2final)/abs(step2)*1e6
let err5 = abs(d5end-d5settled)/abs(step5)*1e6
echo "integrator1_step_v = $&step1"
echo "integrator1_settling_error_ppm = $&err1"
echo "integrator1_crossed_step_v = $&step5"
echo "integrator1_crossed_settling_error_ppm = $&err5"
echo "integrator2_step_v = $&step2"
echo "integrator2_settling_error_ppm = $&err2"

* A1, A2 AND THE VCM BUFFER
save b1 b2 i(vprobe1) i(vprobe2) outp outn fb_p1 fb_p2 i(vbreak_p1) i(vbreak_p2)

* TIAN: VOLTAGE INJECTION, THEN CURRENT INJECTION
alterparam injection=0
reset
ac dec 20 100 1g
let v1 = v(b1)
let v2 = v(b2)
let vp1 = v(fb_p1)
let vp2 = v(fb_p2)
alterparam injection=1
reset
ac dec 20 100 1g
let i1 = i(vprobe1)
let i2 = i(vprobe2)
let ip1 = i(vbreak_p1)
let ip2 = i(vbreak_p2)
let tv1 = -(ac5.v1 + 1)/ac5.v1
let ti1 = -i1/(1 + i1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -(ac5.v2 + 1)/ac5.v2
let ti2 = -i2/(1 + i2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let mag1 = db(t1)
let mag2 = db(t2)
let phase1 = 180/pi*cph(t1)
let phase2 = 180/pi*cph(t2)

* MARGINS
meas ac ugf1 when mag1=0 fall=last
meas ac ugf2 when mag2=0 fall=last
meas ac ph1 find phase1 at=ugf1
meas ac ph2 find phase2 at=ugf2
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let f1 = ugf1/1e6
let f2 = ugf2/1e6
let dc1gain = mag1[0]
let dc2gain = mag2[0]
echo "a1_phase_margin_deg = $&pm1"
echo "a2_phase_margin_deg = $&pm2"
echo "a1_unity_gain_mhz = $&f1"
echo "a2_unity_gain_mhz = $&f2"
echo "a1_dc_loop_gain_db = $&dc1gain"
echo "a2_dc_loop_gain_db = $&dc2gain"

* VCM BUFFER
let tvp1 = -(ac5.vp1 + 1)/ac5.vp1
let tip1 = -ip1/(1 + ip1)
let tp1 = (tvp1*tip1 - 1)/(tvp1 + tip1 + 2)
let tvp2 = -(ac5.vp2 + 1)/ac5.vp2
let tip2 = -ip2/(1 + ip2)
let tp2 = (tvp2*tip2 - 1)/(tvp2 + tip2 + 2)
let magp1 = db(tp1)
let magp2 = db(tp2)
let phasep1 = 180/pi*cph(tp1)
let phasep2 = 180/pi*cph(tp2)
meas ac ugfp1 when magp1=0 fall=last
meas ac ugfp2 when magp2=0 fall=last
meas ac php1 find phasep1 at=ugfp1
meas ac php2 find phasep2 at=ugfp2
let pmp1 = 180 + php1
let pmp2 = 180 + php2
let fp1 = ugfp1/1e6
let fp2 = ugfp2/1e6
let dcp1 = magp1[0]
let dcp2 = magp2[0]
echo "vcm_buffer_phase_margin_deg = $&pmp1"
echo "vcm_buffer_phase_margin_deg = $&pmp2"
echo "vcm_buffer_ugf_mhz = $&fp1"
echo "vcm_buffer_ugf_mhz = $&fp2"
echo "vcm_buffer_p1_phase_margin_deg = $&pmp1"
echo "vcm_buffer_p2_phase_margin_deg = $&pmp2"
echo "vcm_buffer_p1_ugf_mhz = $&fp1"
echo "vcm_buffer_p2_ugf_mhz = $&fp2"
echo "vcm_buffer_p1_dc_loop_gain_db = $&dcp1"
echo "vcm_buffer_p2_dc_loop_gain_db = $&dcp2"
rusage all
.endc
.end
