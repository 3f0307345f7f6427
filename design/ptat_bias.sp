* ptat_bias

* ICORR LOOP
* The servo gate is a port of its own, so that the stability bench can open the loop there.
.subckt icorr_loop VDD VSS VBP VBPC ZX G34 ICORR NC SERVO

* ICORR, REFERENCE COPY AND PTAT HALF INTO NC
* Nc takes one eighth of the reference, so the translinear loop below stays in weak inversion.
xmpr sr ZX VDD VDD sg13_hv_pmos w=3u l=68u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; one eighth of xmpz
xmprc NC VBPC sr VDD sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpm sm VBP VDD VDD sg13_hv_pmos w=2u l=59u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1/16 unit of PTAT current
xmpmc NC VBPC sm VDD sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ICORR, WEAK-INVERSION TRANSLINEAR LOOP MA MC MB MD
* Ma and Mc share a gate, as do Mb and Md, so each pair's current ratio is exp(V(ne)/VT)
* whatever the slope factor and body effect: ICORR = Ia*Ib*Sc*Sd/(Ic*Sa*Sb). The loop is
* MOS because the kit draws each npn13G2 instance's area from a 10 % Gaussian whatever
* its size, and large MOS devices match far better.
xmpa sa VBP VDD VDD sg13_hv_pmos w=4u l=32u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; quarter unit, long for matching
xmpac na VBPC sa VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmna na na VSS VSS sg13_hv_nmos w=20u l=2u m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; W/L = 40 keeps the loop in weak inversion
xmnc NC na ne VSS sg13_hv_nmos w=20u l=2u m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; twice Ma: V(ne) is about 30 mV at 27 C
xmne ne SERVO VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; servoes the shared source so Mc carries the reference
xmpb sb VBP VDD VDD sg13_hv_pmos w=4u l=72u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; eighth unit, L trims the ICORR level
xmpbc nb VBPC sb VDD sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb nb nb ne VSS sg13_hv_nmos w=20u l=2u m=13 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmnd dc nb VSS VSS sg13_hv_nmos w=20u l=2u m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmndc zd G34 dc VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ICORR OUTPUT MIRROR
xmpd sd zd VDD VDD sg13_hv_pmos w=1.5u l=27u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; unit density at 0.22 uA, so VBPC still suits the cascode
xmpdc zd VBPC sd VDD sg13_hv_pmos w=1.5u l=7u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpo so zd VDD VDD sg13_hv_pmos w=1.5u l=27u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpoc ICORR VBPC so VDD sg13_hv_pmos w=1.5u l=7u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends icorr_loop

.subckt ptat_bias VDD VSS VBP VBPC ICORR IB1 IB2 IB3

* DELTA-VBE CELL
xq3 x3 x3 VSS VSS npn13G2   ; one unit
* Units that dissipate under 1 uW run without self-heating.
xq4_1 x4 x3 e4 VSS npn13G2 selft=0   ; eight units: NF VT ln 8 = 55 mV at 27 C, 2 uA through R1
xq4_2 x4 x3 e4 VSS npn13G2 selft=0
xq4_3 x4 x3 e4 VSS npn13G2 selft=0
xq4_4 x4 x3 e4 VSS npn13G2 selft=0
xq4_5 x4 x3 e4 VSS npn13G2 selft=0
xq4_6 x4 x3 e4 VSS npn13G2 selft=0
xq4_7 x4 x3 e4 VSS npn13G2 selft=0
xq4_8 x4 x3 e4 VSS npn13G2 selft=0
xr1_1 e4 r1m VSS rppd w=1u l=52.3u b=0   ; R1 = 2 units of R3
xr1_2 r1m VSS VSS rppd w=1u l=52.3u b=0

* NPN CASCODES
* xmn3 is diode-connected, so x4 tracks x3 and both cell transistors run near VCB = 0.
xmn3 g34 g34 x3 VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; wide: small VGS, keeps Q3 and Q4 near VCB = 0
xmn4 VBP g34 x4 VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS MIRROR, LOW-VOLTAGE CASCODE DIODE ON THE Q4 SIDE
xmp4 s4 VBP VDD VDD sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; mirror unit, the same as M1 to M3: L=8u for matching
xmp4c VBP VBPC s4 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; cascode: supply rejection of the cell
xmp3 s3 VBP VDD VDD sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp3c g34 VBPC s3 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CASCODE GATE
xmp5 s5 VBP VDD VDD sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; quarter unit
xmp5c vbn VBPC s5 VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn5 vbn vbn VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn6 VBPC vbn VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpc VBPC VBPC VDD VDD sg13_hv_pmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 1/16 of the mirror's W/L at 1/4 of its current: VSG about 0.5 V higher

* BIAS OUTPUTS
xmpi1 si1 VBP VDD VDD sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; one unit: 2 uA for integrator 1
xmpi1c IB1 VBPC si1 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpi2 si2 VBP VDD VDD sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; one unit: 2 uA for integrator 2
xmpi2c IB2 VBPC si2 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpi3 si3 VBP VDD VDD sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; one unit: 2 uA tail of vcm_buffer
xmpi3c IB3 VBPC si3 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ICORR, CTAT HALF OF THE REFERENCE: VBE OF QX OVER R2
* R2 is rppd like R1, so ICORR over the core current goes as delta-VBE over a
* bandgap-like voltage and the sheet resistance drops out.
xmpx sx VBP VDD VDD sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; quarter unit
xmpxc yx VBPC sx VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnxc yx g34 xc VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqx xc nx VSS VSS npn13G2 selft=0   ; VBE over R2 gives the CTAT half of the reference
xr2_1 nx r2_1 VSS rppd w=1u l=52.3u b=0   ; same rppd unit as R1 and R3, so the reference tracks them
xr2_2 r2_1 r2_2 VSS rppd w=1u l=52.3u b=0
xr2_3 r2_2 r2_3 VSS rppd w=1u l=52.3u b=0
xr2_4 r2_3 r2_4 VSS rppd w=1u l=52.3u b=0
xr2_5 r2_4 r2_5 VSS rppd w=1u l=52.3u b=0
xr2_6 r2_5 r2_6 VSS rppd w=1u l=52.3u b=0
xr2_7 r2_6 r2_7 VSS rppd w=1u l=52.3u b=0
xr2_8 r2_7 r2_8 VSS rppd w=1u l=52.3u b=0
xr2_9 r2_8 r2_9 VSS rppd w=1u l=52.3u b=0
xr2_10 r2_9 r2_10 VSS rppd w=1u l=52.3u b=0
xr2_11 r2_10 r2_11 VSS rppd w=1u l=52.3u b=0
xr2_12 r2_11 r2_12 VSS rppd w=1u l=52.3u b=0
xr2_13 r2_12 r2_13 VSS rppd w=1u l=52.3u b=0
xr2_14 r2_13 r2_14 VSS rppd w=1u l=52.3u b=0
xr2_15 r2_14 r2_15 VSS rppd w=1u l=52.3u b=0
xr2_16 r2_15 r2_16 VSS rppd w=1u l=52.3u b=0
xr2_17 r2_16 r2_17 VSS rppd w=1u l=52.3u b=0
xr2_18 r2_17 r2_18 VSS rppd w=1u l=52.3u b=0
xr2_19 r2_18 r2_19 VSS rppd w=1u l=52.3u b=0
xr2_20 r2_19 r2_20 VSS rppd w=1u l=52.3u b=0
xr2_21 r2_20 r2_21 VSS rppd w=1u l=52.3u b=0
xr2_22 r2_21 r2_22 VSS rppd w=1u l=52.3u b=0
xr2_23 r2_22 r2_23 VSS rppd w=1u l=52.3u b=0
xr2_24 r2_23 r2_24 VSS rppd w=1u l=52.3u b=0
xr2_25 r2_24 r2_25 VSS rppd w=1u l=52.3u b=0
xr2_26 r2_25 r2_26 VSS rppd w=1u l=52.3u b=0
xr2_27 r2_26 r2_27 VSS rppd w=1u l=52.3u b=0
xr2_28 r2_27 r2_28 VSS rppd w=1u l=52.3u b=0
xr2_29 r2_28 r2_29 VSS rppd w=1u l=52.3u b=0
xr2_30 r2_29 r2_30 VSS rppd w=1u l=52.3u b=0
xr2_31 r2_30 VSS VSS rppd w=1u l=52.3u b=0
xmnxf zx yx nx VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcyx yx VSS cap_cmim w=15u l=15u   ; loop compensation

* ICORR
* The reference diode stays here; its copy, the translinear loop and the output mirror
* are in icorr_loop, with the servo closed at nc.
xmpz sz zx VDD VDD sg13_hv_pmos w=6u l=16u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; reference copy, large for matching
xmpzc zx VBPC sz VDD sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xicorr VDD VSS VBP VBPC zx g34 ICORR nc nc icorr_loop

* START-UP
* The weak pull-up keeps su high until the cell current turns xmsoff on. Both mirror gates
* are pulled, because a cascode gate left at VDD blocks every branch and the cell never starts.
xmspu su VSS VDD VDD sg13_hv_pmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; L=100u: weak enough for xmsoff in the fast process at -40 C
xmsoff su vbn VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; turns the leg off once the cell current flows
xmsu VBP su VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsuc VBPC su VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

cwvbp VBP VSS 20f   ; est. wire load
cwvbpc VBPC VSS 20f   ; est. wire load
.ends ptat_bias
