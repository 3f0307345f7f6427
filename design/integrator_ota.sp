* integrator_ota
.subckt integrator_ota VDD VSS INP INN OUTP OUTN IBIAS VCM P1 P1B P2 P2B mult=1
* mult scales the signal branches: 2 for the first integrator, 1 for the second
xamplifier VDD VSS INP INN OUTP OUTN IBIAS CMC integrator_ota_amplifier mult={mult}
xcmfb VDD VSS OUTP OUTN CMC VCM IBIAS P1 P1B P2 P2B integrator_ota_cmfb
.ends integrator_ota

* FOLDED CASCODE, PMOS INPUT
.subckt integrator_ota_amplifier VDD VSS INP INN OUTP OUTN IBIAS CMC mult=1

* bias from the 2 uA input
xmb1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=8u l=2u ng=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u $ same L as the sinks, also the CMFB reference
xmb2 VBP IBIAS VSS VSS sg13_hv_nmos w=3.6u l=2u ng=1 as=2.16p ad=2.16p ps=8.4u pd=8.4u $ 1 uA, trimmed for the drain bias
xmb3 VBP VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ L=4u: mirror matching and rout
xmb4 VCN VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u $ 0.5 uA
xmb5 VCN VCN VSS VSS sg13_hv_nmos w=1u l=16u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ W/L 1/16: about 0.3 V on the sinks
xmb6 VCP IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u $ 0.5 uA
xmb7 VCP VCP VDD VDD sg13_hv_pmos w=1u l=14u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ W/L 1/14: about 0.45 V on the loads

* input pair
xmp0 TAIL VBP VDD VDD sg13_hv_pmos w=32u l=4u ng=1 m={mult} as=19.2p ad=19.2p ps=65.2u pd=65.2u $ 8 uA a unit, gm for the 4 pF network in P2
xmp1 FOLDN INP TAIL TAIL sg13_hv_pmos w=40u l=0.5u ng=1 m={mult} as=24p ad=24p ps=81.2u pd=81.2u $ W/L 80 for gm/I near weak inversion, same gate area as 20/1
xmp2 FOLDP INN TAIL TAIL sg13_hv_pmos w=40u l=0.5u ng=1 m={mult} as=24p ad=24p ps=81.2u pd=81.2u $ W/L 80 for gm/I near weak inversion, same gate area as 20/1

* sinks, half of them steered by the common-mode loop
xmn1a FOLDN IBIAS VSS VSS sg13_hv_nmos w=12u l=2u ng=1 m={mult} as=7.2p ad=7.2p ps=25.2u pd=25.2u $ 3 uA a unit
xmn1b FOLDN CMC VSS VSS sg13_hv_nmos w=12u l=2u ng=1 m={mult} as=7.2p ad=7.2p ps=25.2u pd=25.2u $ 3 uA a unit
xmn2a FOLDP IBIAS VSS VSS sg13_hv_nmos w=12u l=2u ng=1 m={mult} as=7.2p ad=7.2p ps=25.2u pd=25.2u $ 3 uA a unit
xmn2b FOLDP CMC VSS VSS sg13_hv_nmos w=12u l=2u ng=1 m={mult} as=7.2p ad=7.2p ps=25.2u pd=25.2u $ 3 uA a unit

* cascodes and loads
xmn3 OUTN VCN FOLDN VSS sg13_hv_nmos w=10u l=1u ng=1 m={mult} as=6p ad=6p ps=21.2u pd=21.2u $ fold pole far above the loop's 4 MHz
xmn4 OUTP VCN FOLDP VSS sg13_hv_nmos w=10u l=1u ng=1 m={mult} as=6p ad=6p ps=21.2u pd=21.2u $ fold pole far above the loop's 4 MHz
xmp3 OUTN VCP LOADN VDD sg13_hv_pmos w=10u l=1u ng=1 m={mult} as=6p ad=6p ps=21.2u pd=21.2u
xmp4 OUTP VCP LOADP VDD sg13_hv_pmos w=10u l=1u ng=1 m={mult} as=6p ad=6p ps=21.2u pd=21.2u
xmp5 LOADN VBP VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m={mult} as=4.8p ad=4.8p ps=17.2u pd=17.2u $ 2 uA a unit, enough for the linear P2 transfer
xmp6 LOADP VBP VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m={mult} as=4.8p ad=4.8p ps=17.2u pd=17.2u $ 2 uA a unit, enough for the linear P2 transfer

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
xccp OUTP CMC cap_cmim w=8u l=8u $ 100 fF; 0.4 pF with the sampling pair, 1.7 times the steered gates at mult=2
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
