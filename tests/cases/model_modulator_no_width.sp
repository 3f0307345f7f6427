* sd_modulator
.subckt sd_modulator VDD VDDD VSS INP INN REFP REFN CLK RST CHOP BS IB1 IB2 IB3

* CLOCK AND DECISION
xclock VDD VDDD VSS CLK RST P1 P1B P1D P1DB P2 P2B P2D P2DB LAT RSTH RSTHB CHOP CHOPH CHOPHB clock_gen
xdecide VDD VSS O2P O2N LAT Q QB comparator

* COMMON-MODE REFERENCE
xvcm VDD VSS VCM IB3 vcm_buffer

* DAC GATES
* Q is stable through P2: the comparator decides as P1 falls and holds its
* result until the next decision.
xdacp VDD VSS P2D Q DACP sd_and
xdacn VDD VSS P2D QB DACN sd_and

* FIRST INTEGRATOR
xint1 VDD VSS INP INN REFP REFN VCM IB1 O1P O1N P1 P1B P1D P2 P2B P2D DACP DACN RSTH RSTHB CHOPH CHOPHB sd_first_integrator

* SECOND INTEGRATOR
* Cin2 = Cint2 = 2 units and Cref2 = 1 unit, for an input gain of 1 and a DAC
* gain of 0.5. The input plates return to VCM in P2, so the first
* integrator's transfer in that phase does not reach this one.
* capacitors
xin2p A2P B2P cap_cmim w=12.87u l=12.87u m=2
xin2n A2N B2N cap_cmim w=12.87u l=12.87u m=2
xref2p R2P B2P cap_cmim w=12.87u l=12.87u
xref2n R2N B2N cap_cmim w=12.87u l=12.87u
xint2p O2P S2P cap_cmim w=12.87u l=12.87u m=2
xint2n O2N S2N cap_cmim w=12.87u l=12.87u m=2

* input plates, CMOS because O1P and O1N swing 0.9 V
xsi2pa A2P O1P VDD VSS P1D P1DB sd_transmission_gate
xsi2pb A2P VCM VDD VSS P2D P2DB sd_transmission_gate
xsi2na A2N O1N VDD VSS P1D P1DB sd_transmission_gate
xsi2nb A2N VCM VDD VSS P2D P2DB sd_transmission_gate

* reference plates
xsr2pa R2P P1D REFN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr2pb R2P DACP REFP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr2pc R2P DACN REFN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr2na R2N P1D REFP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr2nb R2N DACP REFN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr2nc R2N DACN REFP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u

* summing-side plates
xsb2p B2P VCM S2P VDD VSS P1 P1B P2 P2B sd_plate_switch
xsb2n B2N VCM S2N VDD VSS P1 P1B P2 P2B sd_plate_switch

* amplifier
xota2 VDD VSS S2N S2P O2P O2N IB2 VCM P1 P1B P2 P2B integrator_ota mult=1

* reset
xrs2p O2P S2P VDD VSS RSTH RSTHB sd_transmission_gate
xrs2n O2N S2N VDD VSS RSTH RSTHB sd_transmission_gate

* The first decision after reset would see a tie. This capacitor lifts O2N
* by some 20 mV as RSTH falls, so the first bit is 0, as the loop equations
* assume, and the comparator never starts from a balanced input.
xkick RSTH S2N cap_cmim w=2u l=2u $ 6 fF

* est. wire load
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

* BITSTREAM BUFFER
* Both stages run from VDDD. The first takes Q at VDD level on its gates,
* which the hv oxide allows, and so also shifts the level down.
xbs1n QBD Q VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u
xbs1p QBD Q VDDD VDDD sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.6u pd=3.6u
xbs2n BS QBD VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.6u pd=3.6u
xbs2p BS QBD VDDD VDDD sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ hv PMOS is weak at 1.08 V
* est. wire load
cwbs BS VSS 20f
.ends sd_modulator

* FIRST INTEGRATOR
* Each input capacitor samples its own core output in P1, and the two bottom
* plates are shorted in P2, so each side transfers Cin VOUT/2 and the input
* common mode cancels. Cin = 16 Cref keeps x = 8 VOUT/VREF. The reference
* capacitors have their own top-plate switches, so a DAC step never reaches a
* plate that is connected to the core. Cint1 = 4 Cref, all from one 0.25 pF unit.
.subckt sd_first_integrator VDD VSS INP INN REFP REFN VCM IB1 O1P O1N P1 P1B P1D P2 P2B P2D DACP DACN RSTH RSTHB CHOPH CHOPHB
* capacitors
xin1p A1P B1P cap_cmim w=12.87u l=12.87u m=16 $ 0.25 pF unit, perimeter included in the ratios
xin1n A1N B1N cap_cmim w=12.87u l=12.87u m=16
xref1p R1P C1P cap_cmim l=12.87u
xref1n R1N C1N cap_cmim w=12.87u l=12.87u
xint1p O1P S1P cap_cmim w=12.87u l=12.87u m=4
xint1n O1N S1N cap_cmim w=12.87u l=12.87u m=4

* input plates
xsi1p A1P P1D INP VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ a few kohm, small beside the core's source
xsi1n A1N P1D INN VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xsi1s A1P P2D A1N VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ shorts the plates, 8 pF in series

* reference plates, REFP on side P only when Q is high
xsr1pa R1P P1D REFN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ NMOS passes 1.2 V with VDD on the gate
xsr1pb R1P DACP REFP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr1pc R1P DACN REFN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr1na R1N P1D REFP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr1nb R1N DACP REFN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsr1nc R1N DACN REFP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u

* summing-side plates, opened first
xsb1p B1P VCM S1P VDD VSS P1 P1B P2 P2B sd_plate_switch
xsb1n B1N VCM S1N VDD VSS P1 P1B P2 P2B sd_plate_switch
xsc1p C1P VCM S1P VDD VSS P1 P1B P2 P2B sd_plate_switch_small
xsc1n C1N VCM S1N VDD VSS P1 P1B P2 P2B sd_plate_switch_small

* amplifier, side P sums into its inverting input when CHOPH is low
xota1 VDD VSS G1P G1N D1P D1N IB1 VCM P1 P1B P2 P2B integrator_ota mult=2

* choppers
* The inputs and outputs are swapped together, so the offset changes sign and
* the integrator does not. The common-mode feedback senses D1P and D1N, ahead
* of the output chopper, and a swap leaves their sum unchanged.
xchopin S1N S1P G1P G1N VDD VSS STRAIGHT_IN STRAIGHT_INB CROSSED_IN CROSSED_INB sd_chopper
xchopout D1P D1N O1P O1N VDD VSS STRAIGHT_OUT STRAIGHT_OUTB CROSSED_OUT CROSSED_OUTB sd_chopper
xchopctl VDD VSS P1 CHOPH CHOPHB STRAIGHT_IN STRAIGHT_INB CROSSED_IN CROSSED_INB STRAIGHT_OUT STRAIGHT_OUTB CROSSED_OUT CROSSED_OUTB sd_chopper_control

* reset
xrs1p O1P S1P VDD VSS RSTH RSTHB sd_transmission_gate
xrs1n O1N S1N VDD VSS RSTH RSTHB sd_transmission_gate

* est. wire load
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
cwg1p G1P VSS 10f
cwg1n G1N VSS 10f
cwd1p D1P VSS 10f
cwd1n D1N VSS 10f
cwo1p O1P VSS 40f
cwo1n O1N VSS 40f
.ends sd_first_integrator

* CHOPPER SWITCHES
* XP joins YP and XN joins YN while STRAIGHT is high, and the pairs cross while
* CROSSED is high. The four switches are alike, so the channel charge that the
* opening pair leaves on the summing nodes is taken back by the closing pair,
* and only their mismatch remains.
.subckt sd_chopper XP XN YP YN VDD VSS STRAIGHT STRAIGHTB CROSSED CROSSEDB
xnsp XP STRAIGHT YP VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u $ 1.3 to 3.7 kohm, small because every fF on the amplifier's nodes slows its P2 slewing
xpsp XP STRAIGHTB YP VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xnsn XN STRAIGHT YN VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xpsn XN STRAIGHTB YN VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xncp XP CROSSED YN VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xpcp XP CROSSEDB YN VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xncn XN CROSSED YP VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xpcn XN CROSSEDB YP VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
.ends sd_chopper

* CHOPPER CONTROL
* Two AOI gates form a latch that is set or cleared only while P1 is high, when
* the summing nodes are isolated. A CHOPH edge that arrives during P2 therefore
* waits for the next P1 rather than landing in a transfer. Each side waits for
* the other's last gate line to fall, so the old switches open before the new
* ones close and the summing nodes are never joined. The input chopper's lines
* come first in each chain: its switches must open while the output chopper
* still holds both O1 nodes alike, or their charge splits unevenly.
.subckt sd_chopper_control VDD VSS P1 CHOPH CHOPHB STRAIGHT_IN STRAIGHT_INB CROSSED_IN CROSSED_INB STRAIGHT_OUT STRAIGHT_OUTB CROSSED_OUT CROSSED_OUTB
* straight side
xsna1 straight_aoi P1 straight_down VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ minimum logic
xsna2 straight_down CHOPH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsnb straight_aoi CROSSED_OUT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xspb straight_up CROSSED_OUT VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u
xspa1 straight_aoi P1 straight_up VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u
xspa2 straight_aoi CHOPH straight_up VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u
xsi1n STRAIGHT_INB straight_aoi VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ 30 fF of switch gates in a few ns
xsi1p STRAIGHT_INB straight_aoi VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u
xsi2n STRAIGHT_IN STRAIGHT_INB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsi2p STRAIGHT_IN STRAIGHT_INB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u
xsi3n STRAIGHT_OUTB STRAIGHT_IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsi3p STRAIGHT_OUTB STRAIGHT_IN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u
xsi4n STRAIGHT_OUT STRAIGHT_OUTB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xsi4p STRAIGHT_OUT STRAIGHT_OUTB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u

* crossed side
xcna1 crossed_aoi P1 crossed_down VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xcna2 crossed_down CHOPHB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xcnb crossed_aoi STRAIGHT_OUT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xcpb crossed_up STRAIGHT_OUT VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u
xcpa1 crossed_aoi P1 crossed_up VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u
xcpa2 crossed_aoi CHOPHB crossed_up VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u
xci1n CROSSED_INB crossed_aoi VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xci1p CROSSED_INB crossed_aoi VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u
xci2n CROSSED_IN CROSSED_INB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xci2p CROSSED_IN CROSSED_INB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u
xci3n CROSSED_OUTB CROSSED_IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xci3p CROSSED_OUTB CROSSED_IN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u
xci4n CROSSED_OUT CROSSED_OUTB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xci4p CROSSED_OUT CROSSED_OUTB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u

* est. wire load
cwstraightinb STRAIGHT_INB VSS 10f
cwstraightin STRAIGHT_IN VSS 10f
cwcrossedinb CROSSED_INB VSS 10f
cwcrossedin CROSSED_IN VSS 10f
cwstraightoutb STRAIGHT_OUTB VSS 10f
cwstraightout STRAIGHT_OUT VSS 10f
cwcrossedoutb CROSSED_OUTB VSS 10f
cwcrossedout CROSSED_OUT VSS 10f
.ends sd_chopper_control

* CMOS SWITCH
.subckt sd_transmission_gate A B VDD VSS ON OFF
xn A ON B VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ for 0.5 pF and the reset, below 10 kohm
xp A OFF B VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u $ twice the NMOS for mobility
.ends sd_transmission_gate

* SUMMING-SIDE PLATE SWITCHES
* to VCM in P1 and to the summing node in P2
.subckt sd_plate_switch PLATE VCM SUM VDD VSS P1 P1B P2 P2B
xn1 PLATE P1 VCM VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u $ a few kohm, inside the integrator loop
xp1 PLATE P1B VCM VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xn2 PLATE P2 SUM VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xp2 PLATE P2B SUM VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
.ends sd_plate_switch

* REFERENCE-PLATE SWITCHES
* the same, for a 0.25 pF plate
.subckt sd_plate_switch_small PLATE VCM SUM VDD VSS P1 P1B P2 P2B
xn1 PLATE P1 VCM VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u $ minimum, 0.25 pF settles in a few ns
xp1 PLATE P1B VCM VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.6u pd=3.6u
xn2 PLATE P2 SUM VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.36p ad=0.36p ps=2.4u pd=2.4u
xp2 PLATE P2B SUM VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.6u pd=3.6u
.ends sd_plate_switch_small

* AND GATE FOR THE DAC SWITCHES
.subckt sd_and VDD VSS A B Y
xna1 X A MID VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ minimum logic, the load is two 1u gates
xna2 MID B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xpa1 X A VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xpa2 X B VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xni Y X VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xpi Y X VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=4.4u pd=4.4u
.ends sd_and
