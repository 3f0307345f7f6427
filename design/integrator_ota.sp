* integrator_ota
.subckt integrator_ota VDD VSS INP INN OUTP OUTN IBIAS VCM P1 P1B P2 P2B mult=1
* mult scales the signal branches: 2 for the first integrator, 1 for the second
xamplifier VDD VSS INP INN OUTP OUTN IBIAS CMC integrator_ota_amplifier mult={mult}
xcmfb VDD VSS OUTP OUTN CMC VCM IBIAS P1 P1B P2 P2B integrator_ota_cmfb
.ends integrator_ota

* FOLDED CASCODE, PMOS INPUT
.subckt integrator_ota_amplifier VDD VSS INP INN OUTP OUTN IBIAS CMC mult=1

* bias from the 2 uA input
xmb1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ the sinks' mirror at their L, also the CMFB reference
xmb2 VBP IBIAS VSS VSS sg13_hv_nmos w=2.1u l=8u ng=1 as=1.26p ad=1.26p ps=5.4u pd=5.4u $ 1 uA, trimmed so that the steered sinks match the fixed ones
xmb3 VBP VBP VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u $ W/L cut to a quarter with the tail and loads, for low load gm
xmb4 VCN VBP VDD VDD sg13_hv_pmos w=1u l=8u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ 0.5 uA, scaled with xmb3
xmb5 VCN VCN VSS VSS sg13_hv_nmos w=1u l=48u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ W/L 1/48: 0.45 to 0.75 V on the sinks, twice their saturation voltage
xmb6 VCP IBIAS VSS VSS sg13_hv_nmos w=1.1u l=8u ng=1 as=0.66p ad=0.66p ps=3.4u pd=3.4u $ 0.5 uA, at the mirror's L
xmb7 VCP VCP VDD VDD sg13_hv_pmos w=1u l=20u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ W/L 1/20: 0.4 to 0.8 V on the loads

* input pair
xmp0 TAIL VBP VDD VDD sg13_hv_pmos w=12u l=8u ng=1 m={mult} as=7.2p ad=7.2p ps=25.2u pd=25.2u $ 6 uA a unit, scaled with xmb3
xmp1 FOLDN INP TAIL TAIL sg13_hv_pmos w=40u l=1u ng=1 m={mult} as=24p ad=24p ps=81.2u pd=81.2u $ wide for gm/I (13 at fast_hot) and offset
xmp2 FOLDP INN TAIL TAIL sg13_hv_pmos w=40u l=1u ng=1 m={mult} as=24p ad=24p ps=81.2u pd=81.2u $ wide for gm/I (13 at fast_hot) and offset

* sinks, half of them steered by the common-mode loop
xmn1a FOLDN IBIAS VSS VSS sg13_hv_nmos w=5.5u l=8u ng=1 m={mult} as=3.3p ad=3.3p ps=12.2u pd=12.2u $ 2.75 uA a unit, long for a gm/I near 5 against their noise
xmn1b FOLDN CMC VSS VSS sg13_hv_nmos w=5.5u l=8u ng=1 m={mult} as=3.3p ad=3.3p ps=12.2u pd=12.2u $ 2.75 uA a unit, as xmn1a
xmn2a FOLDP IBIAS VSS VSS sg13_hv_nmos w=5.5u l=8u ng=1 m={mult} as=3.3p ad=3.3p ps=12.2u pd=12.2u $ 2.75 uA a unit, as xmn1a
xmn2b FOLDP CMC VSS VSS sg13_hv_nmos w=5.5u l=8u ng=1 m={mult} as=3.3p ad=3.3p ps=12.2u pd=12.2u $ 2.75 uA a unit, as xmn1a

* cascodes and loads
xmn3 OUTN VCN FOLDN VSS sg13_hv_nmos w=10u l=1u ng=1 m={mult} as=6p ad=6p ps=21.2u pd=21.2u $ fold pole far above the loop's 4 MHz
xmn4 OUTP VCN FOLDP VSS sg13_hv_nmos w=10u l=1u ng=1 m={mult} as=6p ad=6p ps=21.2u pd=21.2u $ fold pole far above the loop's 4 MHz
xmp3 OUTN VCP LOADN VDD sg13_hv_pmos w=10u l=1u ng=1 m={mult} as=6p ad=6p ps=21.2u pd=21.2u
xmp4 OUTP VCP LOADP VDD sg13_hv_pmos w=10u l=1u ng=1 m={mult} as=6p ad=6p ps=21.2u pd=21.2u
xmp5 LOADN VBP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m={mult} as=3p ad=3p ps=11.2u pd=11.2u $ 2.5 uA a unit, sets the slew rate, long for gm/I 2.6 at fast_hot
xmp6 LOADP VBP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m={mult} as=3p ad=3p ps=11.2u pd=11.2u $ 2.5 uA a unit, as xmp5

* est. wire load
cwfoldn FOLDN VSS 10f
cwfoldp FOLDP VSS 10f
cwoutn OUTN VSS 20f
cwoutp OUTP VSS 20f
.ends integrator_ota_amplifier

* SWITCHED-CAPACITOR COMMON-MODE FEEDBACK
.subckt integrator_ota_cmfb VDD VSS OUTP OUTN CMC VCM VREF P1 P1B P2 P2B
* In P1 the sampling capacitors take VCM - VREF, and in P2 they join the
* fixed pair, so CMC settles at VREF + (output common mode - VCM). CMC has
* no DC path, so a simulation must start from a supply ramp or set it.

* fixed pair
xccp OUTP CMC cap_cmim w=8u l=8u $ 100 fF, three times the steered gates with the sampling pair
xccn OUTN CMC cap_cmim w=8u l=8u

* sampling pair
xcsp TOPP BOTP cap_cmim w=8u l=8u
xcsn TOPN BOTN cap_cmim w=8u l=8u

* P1 switches
xs1pn TOPP P1 VCM VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u $ minimum, 100 fF settles in a few ns
xs1pp TOPP P1B VCM VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u
xs1nn TOPN P1 VCM VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u
xs1np TOPN P1B VCM VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u
xs1pb BOTP P1 VREF VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u
xs1nb BOTN P1 VREF VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u

* P2 switches
xs2pn TOPP P2 OUTP VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u $ CMOS pair, the outputs swing 0.9 V a side
xs2pp TOPP P2B OUTP VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u
xs2nn TOPN P2 OUTN VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u
xs2np TOPN P2B OUTN VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u
xs2pb BOTP P2 CMC VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u
xs2nb BOTN P2 CMC VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u

* est. wire load
cwcmc CMC VSS 10f
.ends integrator_ota_cmfb
