* comparator
.subckt comparator VDD VSS INP INN LAT Q QB

* CLOCK INVERTER
xlat_n latb LAT VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives tail and four resets
xlat_p latb LAT VDD VDD sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fast tail turn-on

* STRONGARM LATCH
* A PMOS input pair keeps the latch working from a 0.6 V to a 1.6 V input common mode at 2.7 V.
* OUTP rises when INP is above INN, because the INN device then takes more of the tail current.
xtail tail latb VDD VDD sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ low drop, keeps 1.6 V common mode
xin_p xn INP tail VDD sg13_hv_pmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ kept small against kickback
xin_n xp INN tail VDD sg13_hv_pmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ kept small against kickback
xlp_p outp outn xp VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration
xlp_n outn outp xn VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration
xln_p outp outn VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration
xln_n outn outp VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration
xrs_op outp latb VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset, minimum load
xrs_on outn latb VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset, minimum load
xrs_xp xp latb VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset, minimum load
xrs_xn xn latb VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset, minimum load
cw_outp outp VSS 2f $ est. wire load
cw_outn outn VSS 2f $ est. wire load

* SET AND RESET INVERTERS
* Both latch outputs rise together before they split, so these inverters switch high.
xset_p setb outp VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong pull-up, high threshold
xset_n setb outp VSS VSS sg13_hv_nmos w=0.5u l=0.9u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-down, high threshold
xrst_p rstb outn VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong pull-up, high threshold
xrst_n rstb outn VSS VSS sg13_hv_nmos w=0.5u l=0.9u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-down, high threshold

* NAND SR LATCH
xq_pa Q setb VDD VDD sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives DAC logic and BS buffer
xq_pb Q QB VDD VDD sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xq_na Q setb q_mid VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair
xq_nb q_mid QB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqb_pa QB rstb VDD VDD sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqb_pb QB Q VDD VDD sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqb_na QB rstb qb_mid VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqb_nb qb_mid Q VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_q Q VSS 5f $ est. wire load
cw_qb QB VSS 5f $ est. wire load

.ends comparator
