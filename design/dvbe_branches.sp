* dvbe_branches
* Q1 BRANCH: M1, M3, Q1, R3 AND THE A1 REPLICA JUNCTIONS
* Every npn13G2 of the core keeps the kit's self-heating, as the extracted core does.
.subckt dvbe_q1 VDD VSS VBP VBPC C1 T B1 RA RB
* M1, M2 and M3 are two 2 um fingers each, as drawn in common centroid. They carry 1.4
* to 2.8 % more than the 4 um mirror unit of ptat_bias at fast_hot, and the count of
* idle units below is set for that.
xm1_1 s1 VBP VDD VDD sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; L=8u: matching and rout
xm1_2 s1 VBP VDD VDD sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1c C1 VBPC s1 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; cascode: holds the 1:1:1 ratio against C1 moving with temperature
xm3_1 s3 VBP VDD VDD sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same unit as M1, the whole current goes through R3
xm3_2 s3 VBP VDD VDD sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3c T VBPC s3 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq1 C1 B1 VSS VSS npn13G2   ; one unit against eight in Q2: density ratio 8
* Four idle units on C1 against the leakage of the eight Q2 units. With R3 in place,
* seven over-corrected the 125 C end, by 27 mK at fast_hot. The other three units of
* the row are shorted dummies.
xqdummy_1 C1 VSS VSS VSS npn13G2   ; four units: seven gave compensation_ratio 1.73 at fast_hot
xqdummy_2 C1 VSS VSS VSS npn13G2
xqdummy_3 C1 VSS VSS VSS npn13G2
xqdummy_4 C1 VSS VSS VSS npn13G2
xqdummy_5 VSS VSS VSS VSS npn13G2
xqdummy_6 VSS VSS VSS VSS npn13G2
xqdummy_7 VSS VSS VSS VSS npn13G2
xr3_1 T r3_1 VSS rppd w=1u l=52.3u b=0   ; 19 units of 13.5 kohm, the R1 unit: r = 9.5 from the 1.3 V VCE limit
xr3_2 r3_1 r3_2 VSS rppd w=1u l=52.3u b=0
xr3_3 r3_2 r3_3 VSS rppd w=1u l=52.3u b=0
xr3_4 r3_3 r3_4 VSS rppd w=1u l=52.3u b=0
xr3_5 r3_4 r3_5 VSS rppd w=1u l=52.3u b=0
xr3_6 r3_5 r3_6 VSS rppd w=1u l=52.3u b=0
xr3_7 r3_6 r3_7 VSS rppd w=1u l=52.3u b=0
xr3_8 r3_7 r3_8 VSS rppd w=1u l=52.3u b=0
xr3_9 r3_8 r3_9 VSS rppd w=1u l=52.3u b=0
xr3_10 r3_9 r3_10 VSS rppd w=1u l=52.3u b=0
xr3_11 r3_10 r3_11 VSS rppd w=1u l=52.3u b=0
xr3_12 r3_11 r3_12 VSS rppd w=1u l=52.3u b=0
xr3_13 r3_12 r3_13 VSS rppd w=1u l=52.3u b=0
xr3_14 r3_13 r3_14 VSS rppd w=1u l=52.3u b=0
xr3_15 r3_14 r3_15 VSS rppd w=1u l=52.3u b=0
xr3_16 r3_15 r3_16 VSS rppd w=1u l=52.3u b=0
xr3_17 r3_16 r3_17 VSS rppd w=1u l=52.3u b=0
xr3_18 r3_17 r3_18 VSS rppd w=1u l=52.3u b=0
xr3_19 r3_18 B1 VSS rppd w=1u l=52.3u b=0
xqra RA RA VSS VSS npn13G2
xqrb RB RB VSS VSS npn13G2
xcc1 C1 VSS cap_cmim w=36.5u l=36.5u   ; dominant pole of the A1 loop
xcbypass T B1 cap_cmim w=25.8u l=25.8u   ; 1 pF: shunts the wideband noise of R3 away from A1's input
.ends dvbe_q1

* Q2 BRANCH: M2, Q2 AND THE A2 REPLICA JUNCTIONS
.subckt dvbe_q2 VDD VSS VBP VBPC C2 B2 RA RB
xm2_1 s2 VBP VDD VDD sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same unit as M1
xm2_2 s2 VBP VDD VDD sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2c C2 VBPC s2 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq2_1 C2 B2 VSS VSS npn13G2   ; eight separate units, each its own mismatch draw
xq2_2 C2 B2 VSS VSS npn13G2
xq2_3 C2 B2 VSS VSS npn13G2
xq2_4 C2 B2 VSS VSS npn13G2
xq2_5 C2 B2 VSS VSS npn13G2
xq2_6 C2 B2 VSS VSS npn13G2
xq2_7 C2 B2 VSS VSS npn13G2
xq2_8 C2 B2 VSS VSS npn13G2
xqra_1 RA RA VSS VSS npn13G2
xqra_2 RA RA VSS VSS npn13G2
xqra_3 RA RA VSS VSS npn13G2
xqra_4 RA RA VSS VSS npn13G2
xqra_5 RA RA VSS VSS npn13G2
xqra_6 RA RA VSS VSS npn13G2
xqra_7 RA RA VSS VSS npn13G2
xqra_8 RA RA VSS VSS npn13G2
xqrb_1 RB RB VSS VSS npn13G2
xqrb_2 RB RB VSS VSS npn13G2
xqrb_3 RB RB VSS VSS npn13G2
xqrb_4 RB RB VSS VSS npn13G2
xqrb_5 RB RB VSS VSS npn13G2
xqrb_6 RB RB VSS VSS npn13G2
xqrb_7 RB RB VSS VSS npn13G2
xqrb_8 RB RB VSS VSS npn13G2
xcc2 C2 VSS cap_cmim w=36.5u l=36.5u   ; dominant pole of the A2 loop
.ends dvbe_q2
