* base_driver

* PMOS pair with diode loads that sit on a replica base-emitter junction (RA, RB), so the
* balanced output already holds OUT at the VBE of the driven transistor. The gain stays
* low (near one) on purpose: the high-impedance collector node supplies the loop gain.
* The pair's well is at VDD: the body effect lifts the tail, so the pair stays out of
* triode with its inputs as low as one VBE.
.subckt base_driver VDD VSS INP INN OUT RA RB VBP VBN sink_units=1 follower_units=1

* TAIL
xmt1 tail VBP VDD VDD sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; two mirror units: 4 uA tail
xmt2 tail VBP VDD VDD sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT PAIR
xmpa da INP tail VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; wide and short: near weak inversion for gm and low offset
xmpb db INN tail VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* LOADS ON THE REPLICA JUNCTIONS
xmla da da RA VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; diode on a replica junction, so balance puts OUT at one VBE
xmlb db db RB VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* FOLLOWER AND SINK
* The sink must pull the base back after each sampling phase lifts it. The follower
* runs at the replica's current density whatever its current, so A1 and A2 keep
* their offsets.
xmf VDD db OUT VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u m={follower_units}   ; 2 uA a unit, same density as xmlb
xms OUT VBN VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u m={sink_units}   ; 2 uA a unit from vbn

.ends base_driver
