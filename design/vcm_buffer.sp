* vcm_buffer
.subckt vcm_buffer VDD VSS VCM IBIAS
xamplifier VDD VSS VCM VCM IBIAS vcm_buffer_amplifier
.ends vcm_buffer

* DIVIDER, AMPLIFIER AND HOLDING CAPACITOR
* FB is the gate of the feedback device. It is a port of its own so that the
* stability testbench can open the loop there.
.subckt vcm_buffer_amplifier VDD VSS VCM FB IBIAS

* HALF-SUPPLY DIVIDER
* Two equal PMOS diodes, each with its well tied to its own source, carry the
* same current at the same VSG and so split VDD in half at every corner.
xdivtop mid mid VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; W/L 1/10 for a leg of about 1 uA
xdivbot VSS VSS mid mid sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdivcap mid VSS cap_cmim w=10u l=10u   ; 0.15 pF, keeps supply steps off the reference

* UNITY-GAIN AMPLIFIER
* The tail is the 2 uA PTAT output of ptat_bias. VCM is the drain of the
* right-hand device and FB its gate, joined in vcm_buffer, so VCM follows mid.
xpa da mid IBIAS IBIAS sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; weak inversion, VSG near VT, for headroom at 2.7 V
xpb VCM FB IBIAS IBIAS sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xna da da VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; long mirror: matching sets the buffer's offset
xnb VCM da VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* HOLDING CAPACITOR
* The switched top plates take charge at every phase edge. Most of it cancels
* between the two sides, and this capacitor holds VCM against the rest while the
* amplifier restores it. It also sets the loop's dominant pole.
xhold VCM VSS cap_cmim w=24u l=24u m=4   ; 3.5 pF

cwvcm VCM VSS 100f   ; est. wire load, VCM runs to every plate switch
.ends vcm_buffer_amplifier
