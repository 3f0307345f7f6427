* clock_gen
.subckt clock_gen VDD VDDD VSS CLK RST P1 P1B P1D P1DB P2 P2B P2D P2DB LAT RSTH RSTHB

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
xrstb_n rst_b rst_ls VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstb_p rst_b rst_ls VDD VDD sg13_hv_pmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xrsti_n rst_i rst_b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsti_p rst_i rst_b VDD VDD sg13_hv_pmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xrsth_n RSTH rst_b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ integrator reset switches
xrsth_p RSTH rst_b VDD VDD sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ integrator reset switches
xrsthb_n RSTHB rst_i VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ integrator reset switches
xrsthb_p RSTHB rst_i VDD VDD sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ integrator reset switches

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
xa1b_n a1b n1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ taper about 3
xa1b_p a1b n1 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper about 3
xa1_n a1 a1b VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ taper about 3
xa1_p a1 a1b VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper about 3
xp1_n P1 a1b VSS VSS sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 0.5 pF in 2 ns at slow_cold
xp1_p P1 a1b VDD VDD sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.5 pF in 2 ns at slow_cold
xp1b_n P1B a1 VSS VSS sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 0.5 pF in 2 ns at slow_cold
xp1b_p P1B a1 VDD VDD sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.5 pF in 2 ns at slow_cold

* P1D DELAY AND DRIVERS
xd1_n d1 a1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1_p d1 a1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrd1 d1 r1 VSS rppd w=0.5u l=25u b=3 $ about 50 kohm for the P1D delay
xcd1 r1 VSS cap_cmim w=5u l=5u $ about 40 fF for the P1D delay
xe1_n e1 r1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xe1_p e1 r1 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe1b_n e1b e1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xe1b_p e1b e1 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1d_n P1D e1b VSS VSS sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 0.5 pF in 2 ns at slow_cold
xp1d_p P1D e1b VDD VDD sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.5 pF in 2 ns at slow_cold
xp1db_n P1DB e1 VSS VSS sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 0.5 pF in 2 ns at slow_cold
xp1db_p P1DB e1 VDD VDD sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.5 pF in 2 ns at slow_cold

* P1 FEEDBACK DELAY
xf1_n f1 P1D VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf1_p f1 P1D VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrf1 f1 q1 VSS rppd w=0.5u l=30u b=9 $ about 155 kohm, sets the gap
xcf1 q1 VSS cap_cmim w=7u l=7u $ about 75 fF for the gap
xfb1_n fb1 q1 VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, limits crowbar on the slow RC edge
xfb1_p fb1 q1 VDD VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, limits crowbar on the slow RC edge

* P2 DRIVERS
xa2b_n a2b n2 VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ taper about 3
xa2b_p a2b n2 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper about 3
xa2_n a2 a2b VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ taper about 3
xa2_p a2 a2b VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper about 3
xp2_n P2 a2b VSS VSS sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 0.5 pF in 2 ns at slow_cold
xp2_p P2 a2b VDD VDD sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.5 pF in 2 ns at slow_cold
xp2b_n P2B a2 VSS VSS sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 0.5 pF in 2 ns at slow_cold
xp2b_p P2B a2 VDD VDD sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.5 pF in 2 ns at slow_cold

* P2D DELAY AND DRIVERS
xd2_n d2 a2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2_p d2 a2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrd2 d2 r2 VSS rppd w=0.5u l=25u b=3 $ about 50 kohm for the P2D delay
xcd2 r2 VSS cap_cmim w=5u l=5u $ about 40 fF for the P2D delay
xe2_n e2 r2 VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xe2_p e2 r2 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe2b_n e2b e2 VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xe2b_p e2b e2 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2d_n P2D e2b VSS VSS sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 0.5 pF in 2 ns at slow_cold
xp2d_p P2D e2b VDD VDD sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.5 pF in 2 ns at slow_cold
xp2db_n P2DB e2 VSS VSS sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 0.5 pF in 2 ns at slow_cold
xp2db_p P2DB e2 VDD VDD sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.5 pF in 2 ns at slow_cold

* P2 FEEDBACK DELAY
xf2_n f2 P2D VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf2_p f2 P2D VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrf2 f2 q2 VSS rppd w=0.5u l=30u b=9 $ about 155 kohm, sets the gap
xcf2 q2 VSS cap_cmim w=7u l=7u $ about 75 fF for the gap
xfb2_n fb2 q2 VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, limits crowbar on the slow RC edge
xfb2_p fb2 q2 VDD VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, limits crowbar on the slow RC edge

* LAT
* LAT rises only after P1 has fallen and drops straight from the CLK edge.
xl_pa l_mid clkh VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl_pb latn P1 l_mid VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl_na latn clkh VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl_nb latn P1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlb_n latb latn VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlb_p latb latn VDD VDD sg13_hv_pmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xlat_n LAT latb VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ comparator clock inverter
xlat_p LAT latb VDD VDD sg13_hv_pmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ comparator clock inverter

* WIRE LOADS
cw_p1 P1 VSS 20f $ est. wire load
cw_p1b P1B VSS 20f $ est. wire load
cw_p1d P1D VSS 20f $ est. wire load
cw_p1db P1DB VSS 20f $ est. wire load
cw_p2 P2 VSS 20f $ est. wire load
cw_p2b P2B VSS 20f $ est. wire load
cw_p2d P2D VSS 20f $ est. wire load
cw_p2db P2DB VSS 20f $ est. wire load
cw_lat LAT VSS 10f $ est. wire load
cw_q1 q1 VSS 2f $ est. wire load
cw_q2 q2 VSS 2f $ est. wire load

.ends clock_gen
