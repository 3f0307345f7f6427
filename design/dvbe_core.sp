* dvbe_core
.include base_driver.sp
.include dvbe_branches.sp

* The C2 collector node is the ICORR pin itself.
.subckt dvbe_core VDD VSS VBP VBPC ICORR OUTP OUTN

* SINK BIAS
xmb sb VBP VDD VDD sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; quarter unit
xmbc vbn VBPC sb VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbn vbn vbn VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Q1 AND A1
xq1side VDD VSS VBP VBPC c1 t OUTP ra1 rb1 dvbe_q1
xa1 VDD VSS c1 t OUTP ra1 rb1 VBP vbn base_driver sink_units=5 follower_units=4   ; 8 uA for the sampling kick, one more unit returns the R3 current

* Q2 AND A2
xq2side VDD VSS VBP VBPC ICORR OUTN ra2 rb2 dvbe_q2
xa2 VDD VSS ICORR OUTN OUTN ra2 rb2 VBP vbn base_driver sink_units=4 follower_units=4   ; 8 uA: OUTN takes the upward kick, the sink's direction

* OUTPUT RESERVOIRS
* The 4 pF sampling capacitor meets each output at every P1 start. 2 pF here holds
* that step to a few mV, so the A1 and A2 loops recover within the phase.
xcop OUTP VSS cap_cmim w=36.5u l=36.5u   ; 2 pF
xcon OUTN VSS cap_cmim w=36.5u l=36.5u   ; 2 pF
.ends dvbe_core
