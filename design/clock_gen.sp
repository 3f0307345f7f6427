* clock_gen
.subckt clock_gen VDD VDDD VSS CLK RST P1 P1B P1D P1DB P2 P2B P2D P2DB LAT RSTH RSTHB CHOP CHOPH CHOPHB

* CLK LEVEL SHIFTER
* The pull-downs see only VDDD on their gates, so they must beat the long PMOS loads
* at 1.08 V and -40 C. The cross-coupled loads leave no static path once switched.
xclk_inv_n clk_core_b CLK VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclk_inv_p clk_core_b CLK VDDD VDDD sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ hv PMOS is slow at 1.08 V
xclk_pd_a clk_ls_b CLK VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ratioed against the PMOS load
xclk_pd_b clk_ls clk_core_b VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ratioed against the PMOS load
xclk_pu_a clk_ls_b clk_ls VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, weak against the pull-down
xclk_pu_b clk_ls clk_ls_b VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, weak against the pull-down
xclkhb_n clkhb clk_ls VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkhb_p clkhb clk_ls VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclkh_n clkh clkhb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkh_p clkh clkhb VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RST LEVEL SHIFTER
xrst_inv_n rst_core_b RST VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_inv_p rst_core_b RST VDDD VDDD sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ hv PMOS is slow at 1.08 V
xrst_pd_a rst_ls_b RST VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ratioed against the PMOS load
xrst_pd_b rst_ls rst_core_b VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ratioed against the PMOS load
xrst_pu_a rst_ls_b rst_ls VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, weak against the pull-down
xrst_pu_b rst_ls rst_ls_b VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, weak against the pull-down

* RSTH DRIVERS
xrstb_n rst_b rst_ls VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrstb_p rst_b rst_ls VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsti_n rst_i rst_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrsti_p rst_i rst_b VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsth_n RSTH rst_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 56 fF line
xrsth_p RSTH rst_b VDD VDD sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 56 fF line
xrsthb_n RSTHB rst_i VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 60 fF line
xrsthb_p RSTHB rst_i VDD VDD sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 60 fF line

* CHOP LEVEL SHIFTER
xchop_inv_n chop_core_b CHOP VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchop_inv_p chop_core_b CHOP VDDD VDDD sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ hv PMOS is slow at 1.08 V
xchop_pd_a chop_ls_b CHOP VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ratioed against the PMOS load
xchop_pd_b chop_ls chop_core_b VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ratioed against the PMOS load
xchop_pu_a chop_ls_b chop_ls VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, weak against the pull-down
xchop_pu_b chop_ls chop_ls_b VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, weak against the pull-down

* CHOPH DRIVERS
xchopb_n chop_b chop_ls VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xchopb_p chop_b chop_ls VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchopi_n chop_i chop_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xchopi_p chop_i chop_b VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchoph_n CHOPH chop_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.14 pF of chopper gates and wire
xchoph_p CHOPH chop_b VDD VDD sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.14 pF of chopper gates and wire
xchophb_n CHOPHB chop_i VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.14 pF of chopper gates and wire
xchophb_p CHOPHB chop_i VDD VDD sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.14 pF of chopper gates and wire

* NON-OVERLAP NOR PAIR
* Each NOR waits for the delayed copy of the other phase's late output, so the gaps
* hold whatever the switch loads do to the driver edges.
xn1_pa n1_mid clkhb VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_pb n1 fb2 n1_mid VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_na n1 clkhb VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1_nb n1 fb2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2_pa n2_mid clkh VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_pb n2 fb1 n2_mid VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_na n2 clkh VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2_nb n2 fb1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* P1 DRIVERS
* The output stages are long to hold the edges near 2 ns, which the gaps allow,
* because faster edges only add time points to the whole-chain run.
xa1b_n a1b n1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa1b_p a1b n1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa1_n a1 a1b VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa1_p a1 a1b VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_n P1 a1b VSS VSS sg13_hv_nmos w=0.5u l=0.9u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 75 fF line
xp1_p P1 a1b VDD VDD sg13_hv_pmos w=1.5u l=0.9u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 75 fF line
xp1b_n P1B a1 VSS VSS sg13_hv_nmos w=0.6u l=0.9u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 92 fF line
xp1b_p P1B a1 VDD VDD sg13_hv_pmos w=1.9u l=0.9u as=0.646p ad=0.646p ps=4.48u pd=4.48u $ 92 fF line

* P1D DELAY AND DRIVERS
xd1_n d1 a1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1_p d1 a1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrd1 d1 r1 VSS rppd w=0.5u l=25u b=4 $ about 65 kohm for the P1D delay
xcd1 r1 VSS cap_cmim w=5u l=5u $ about 40 fF for the P1D delay
xe1_n e1 r1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xe1_p e1 r1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1b_n e1b e1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xe1b_p e1b e1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1d_n P1D e1b VSS VSS sg13_hv_nmos w=0.5u l=0.9u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 75 fF line
xp1d_p P1D e1b VDD VDD sg13_hv_pmos w=1.5u l=0.9u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 75 fF line
xp1db_n P1DB e1 VSS VSS sg13_hv_nmos w=0.5u l=1.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 50 fF line, longer for the same edge
xp1db_p P1DB e1 VDD VDD sg13_hv_pmos w=1.5u l=1.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 50 fF line, longer for the same edge

* P1 FEEDBACK DELAY
xf1_n f1 P1D VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf1_p f1 P1D VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrf1 f1 q1 VSS rppd w=0.5u l=30u b=10 $ about 170 kohm, sets the gap
xcf1 q1 VSS cap_cmim w=7u l=7u $ about 75 fF for the gap
xfb1_n fb1 q1 VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, limits crowbar on the slow RC edge
xfb1_p fb1 q1 VDD VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, limits crowbar on the slow RC edge

* P2 DRIVERS
xa2b_n a2b n2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa2b_p a2b n2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2_n a2 a2b VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa2_p a2 a2b VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_n P2 a2b VSS VSS sg13_hv_nmos w=0.5u l=0.9u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 75 fF line
xp2_p P2 a2b VDD VDD sg13_hv_pmos w=1.5u l=0.9u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 75 fF line
xp2b_n P2B a2 VSS VSS sg13_hv_nmos w=0.6u l=0.9u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 92 fF line
xp2b_p P2B a2 VDD VDD sg13_hv_pmos w=1.9u l=0.9u as=0.646p ad=0.646p ps=4.48u pd=4.48u $ 92 fF line

* P2D DELAY AND DRIVERS
xd2_n d2 a2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2_p d2 a2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrd2 d2 r2 VSS rppd w=0.5u l=25u b=4 $ about 65 kohm for the P2D delay
xcd2 r2 VSS cap_cmim w=5u l=5u $ about 40 fF for the P2D delay
xe2_n e2 r2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xe2_p e2 r2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2b_n e2b e2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xe2b_p e2b e2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2d_n P2D e2b VSS VSS sg13_hv_nmos w=0.5u l=0.9u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 65 fF line
xp2d_p P2D e2b VDD VDD sg13_hv_pmos w=1.5u l=0.9u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 65 fF line
xp2db_n P2DB e2 VSS VSS sg13_hv_nmos w=0.5u l=1.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 50 fF line, longer for the same edge
xp2db_p P2DB e2 VDD VDD sg13_hv_pmos w=1.5u l=1.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 50 fF line, longer for the same edge

* P2 FEEDBACK DELAY
xf2_n f2 P2D VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf2_p f2 P2D VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrf2 f2 q2 VSS rppd w=0.5u l=30u b=10 $ about 170 kohm, sets the gap
xcf2 q2 VSS cap_cmim w=7u l=7u $ about 75 fF for the gap
xfb2_n fb2 q2 VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, limits crowbar on the slow RC edge
xfb2_p fb2 q2 VDD VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, limits crowbar on the slow RC edge

* LAT
* LAT rises only after P1 has fallen and drops straight from the CLK edge.
xl_pa l_mid clkh VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl_pb latn P1 l_mid VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl_na latn clkh VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl_nb latn P1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlb_n latb latn VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlb_p latb latn VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlat_n LAT latb VSS VSS sg13_hv_nmos w=0.5u l=0.9u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one comparator and its wire
xlat_p LAT latb VDD VDD sg13_hv_pmos w=1.5u l=0.9u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ one comparator and its wire

* WIRE LOADS
* A line that runs to the integrators is taken as about 400 um of metal.
cw_p1 P1 VSS 40f $ est. wire load
cw_p1b P1B VSS 40f $ est. wire load
cw_p1d P1D VSS 40f $ est. wire load
cw_p1db P1DB VSS 40f $ est. wire load
cw_p2 P2 VSS 40f $ est. wire load
cw_p2b P2B VSS 40f $ est. wire load
cw_p2d P2D VSS 40f $ est. wire load
cw_p2db P2DB VSS 40f $ est. wire load
cw_lat LAT VSS 10f $ est. wire load
cw_rsth RSTH VSS 40f $ est. wire load
cw_rsthb RSTHB VSS 40f $ est. wire load
cw_choph CHOPH VSS 40f $ est. wire load
cw_chophb CHOPHB VSS 40f $ est. wire load
cw_q1 q1 VSS 2f $ est. wire load
cw_q2 q2 VSS 2f $ est. wire load

.ends clock_gen
