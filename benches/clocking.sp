clock generator and comparator

.csparam vdd_v = {vdd}
.csparam vddd_v = {vddd}

* SUPPLIES
* The supplies ramp up from zero because a DC start with the latches powered does not
* converge at slow_cold.
vsup vdd 0 pwl(0 0 0.2u {vdd})
vsupc vddc 0 pwl(0 0 0.2u {vdd})
vsupx vddx 0 pwl(0 0 0.2u {vdd})
vsupd vddd 0 pwl(0 0 0.2u {vddd})

* CLOCK, RESET AND CHOP AT VDDD LEVELS
vclk clk_src 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 50
vrst rst_src 0 pulse(0 {vddd} 0.3u 2n 2n 1.4u 100u)
rrst rst_src rst 50
* CHOP toggles before 2 us to keep its edges out of the supply-current window.
vchop chop_src 0 pulse(0 {vddd} 0.6u 2n 2n 1u 100u)
rchop chop_src chop 50

xclock vdd vddd 0 clk rst p1 p1b p1d p1db p2 p2b p2d p2db lat rsth rsthb chop choph chophb clock_gen

* SWITCH GATE LOADS
* Each load is the switch gate width that sd_modulator and its two integrator_ota
* copies put on the line, at 2.5 fF/um, the channel and overlap charge of a switch
* with its terminals at VSS. clock_gen adds 40 fF of wire, so a phase line carries
* 50 to 92 fF in all.
cp1 p1 0 35f $ 14 um of NMOS
cp1b p1b 0 52f $ 20.8 um of PMOS
cp1d p1d 0 35f $ 14 um of NMOS
cp1db p1db 0 10f $ 4 um of PMOS
cp2 p2 0 35f $ 14 um of NMOS
cp2b p2b 0 52f $ 20.8 um of PMOS
cp2d p2d 0 25f $ 6 um of NMOS and two sd_and inputs
cp2db p2db 0 10f $ 4 um of PMOS
crsth rsth 0 16f $ 4 um of NMOS and the 6 fF kick capacitor
crsthb rsthb 0 20f $ 8 um of PMOS

* CHOPPER GATE LOADS
* 8 to 12 switches of 1 to 4 um on each line
cchoph choph 0 0.1p
cchophb chophb 0 0.1p

* COMPARATOR INPUT
* The difference changes sign in every sampling phase: +1 mV for the decisions at
* 1, 3 and 5 us, -1 mV for those at 2 and 4 us.
vdiff diff 0 pwl(0 1m 1.7u 1m 1.71u -1m 2.7u -1m 2.71u 1m 3.7u 1m 3.71u -1m 4.7u -1m 4.71u 1m)
bip12 ip12_src 0 v=1.2+v(diff)/2
bin12 in12_src 0 v=1.2-v(diff)/2
rip12 ip12_src ip12 1k
rin12 in12_src in12 1k
xcmp12 vddc 0 ip12 in12 lat q12 qb12 comparator

* COMMON-MODE RANGE
* These copies share the LAT line, so LAT carries five comparator loads here.
bip06 ip06_src 0 v=0.6+v(diff)/2
bin06 in06_src 0 v=0.6-v(diff)/2
rip06 ip06_src ip06 1k
rin06 in06_src in06 1k
xcmp06 vddx 0 ip06 in06 lat q06 qb06 comparator
bip09 ip09_src 0 v=0.9+v(diff)/2
bin09 in09_src 0 v=0.9-v(diff)/2
rip09 ip09_src ip09 1k
rin09 in09_src in09 1k
xcmp09 vddx 0 ip09 in09 lat q09 qb09 comparator
bip15 ip15_src 0 v=1.5+v(diff)/2
bin15 in15_src 0 v=1.5-v(diff)/2
rip15 ip15_src ip15 1k
rin15 in15_src in15 1k
xcmp15 vddx 0 ip15 in15 lat q15 qb15 comparator
bip16 ip16_src 0 v=1.6+v(diff)/2
bin16 in16_src 0 v=1.6-v(diff)/2
rip16 ip16_src ip16 1k
rin16 in16_src in16 1k
xcmp16 vddx 0 ip16 in16 lat q16 qb16 comparator

* DAC LOGIC AND BS BUFFER LOADS
cq12 q12 0 30f
cqb12 qb12 0 30f
cq06 q06 0 30f
cqb06 qb06 0 30f
cq09 q09 0 30f
cqb09 qb09 0 30f
cq15 q15 0 30f
cqb15 qb15 0 30f
cq16 q16 0 30f
cqb16 qb16 0 30f

.control
save v(clk) v(rst) v(p1) v(p2) v(p1d) v(p2d) v(p1b) v(p2b) v(lat) v(rsth) v(xclock.clkh)
+ v(p1db) v(p2db) v(chop) v(choph) v(chophb)
+ v(q12) v(qb12) v(q06) v(q09) v(q15) v(q16) i(vsup) i(vsupc) i(vsupd)
* The conversion deck's step limit, so that points_per_period compares with it
tran 2n 6u 0 10n

* NON-OVERLAP AT THE 10 % LEVEL
let lo = 0.1*vdd_v
let mid = 0.5*vdd_v
meas tran p1_fall when v(p1)=$&lo fall=1 td=2.9u
meas tran p1d_fall when v(p1d)=$&lo fall=1 td=2.9u
meas tran p2_rise when v(p2)=$&lo rise=1 td=2.9u
meas tran p2_fall when v(p2)=$&lo fall=1 td=3.4u
meas tran p2d_fall when v(p2d)=$&lo fall=1 td=3.4u
meas tran p1_rise when v(p1)=$&lo rise=1 td=3.4u
let gap_12 = (p2_rise - p1_fall)*1e9
let gap_21 = (p1_rise - p2_fall)*1e9
let gap_12d = (p2_rise - p1d_fall)*1e9
let gap_21d = (p1_rise - p2d_fall)*1e9
echo "gap_p1_p2_ns = $&gap_12"
echo "gap_p2_p1_ns = $&gap_21"
echo "gap_p1d_p2_ns = $&gap_12d"
echo "gap_p2d_p1_ns = $&gap_21d"

* EDGES INTO THE SWITCH LOADS
let hi = 0.9*vdd_v
meas tran p1_rise_time trig v(p1) val=$&lo rise=1 td=3.4u targ v(p1) val=$&hi rise=1 td=3.4u
meas tran p1_fall_time trig v(p1) val=$&hi fall=1 td=2.9u targ v(p1) val=$&lo fall=1 td=2.9u
let edge = max(p1_rise_time, p1_fall_time)*1e9
echo "p1_edge_ns = $&edge"
let fastest = edge
let slowest_edge = edge
foreach node p1b p1d p1db p2 p2b p2d p2db
  let up = 1
  let down = 1
  meas tran up trig v($node) val=$&lo rise=1 td=2.9u targ v($node) val=$&hi rise=1 td=2.9u
  meas tran down trig v($node) val=$&hi fall=1 td=2.9u targ v($node) val=$&lo fall=1 td=2.9u
  let fastest = min(fastest, min(up, down)*1e9)
  let slowest_edge = max(slowest_edge, max(up, down)*1e9)
end
echo "phase_edge_min_ns = $&fastest"
echo "phase_edge_max_ns = $&slowest_edge"

* DELAYED PHASES AT HALF SWING
meas tran p1_half when v(p1)=$&mid fall=1 td=2.9u
meas tran p1d_half when v(p1d)=$&mid fall=1 td=2.9u
meas tran p2_half when v(p2)=$&mid fall=1 td=3.4u
meas tran p2d_half when v(p2d)=$&mid fall=1 td=3.4u
let delay_1 = (p1d_half - p1_half)*1e9
let delay_2 = (p2d_half - p2_half)*1e9
echo "p1_to_p1d_ns = $&delay_1"
echo "p2_to_p2d_ns = $&delay_2"

* LAT AGAINST P1 AND P2
meas tran lat_rise when v(lat)=$&mid rise=1 td=2.9u
meas tran p1_mid when v(p1)=$&mid fall=1 td=2.9u
meas tran p2_mid when v(p2)=$&mid rise=1 td=2.9u
let lat_after_p1 = (lat_rise - p1_mid)*1e9
let lat_before_p2 = (p2_mid - lat_rise)*1e9
echo "lat_after_p1_ns = $&lat_after_p1"
echo "lat_before_p2_ns = $&lat_before_p2"

* COMPARATOR DECISION DELAY
meas tran q_rise when v(q12)=$&mid rise=1 td=2.9u
meas tran lat_rise4 when v(lat)=$&mid rise=1 td=3.9u
meas tran q_fall when v(q12)=$&mid fall=1 td=3.9u
let delay_up = (q_rise - lat_rise)*1e9
let delay_down = (q_fall - lat_rise4)*1e9
let decision = max(delay_up, delay_down)
echo "decision_delay_ns = $&decision"

* DECISIONS AT +1 MV AND -1 MV
* A missing sample reads as mid-rail and counts as wrong.
let pos_ok = 1
let neg_ok = 1
foreach t 1.3u 3.3u 5.3u
  let qv = mid
  meas tran qv find v(q12) at=$t
  if qv <= mid
    let pos_ok = 0
  end
end
foreach t 2.3u 4.3u
  let qv = mid
  meas tran qv find v(q12) at=$t
  if qv >= mid
    let neg_ok = 0
  end
end
echo "right_at_plus_1mv = $&pos_ok"
echo "right_at_minus_1mv = $&neg_ok"

* COMMON-MODE RANGE
let slowest = decision
foreach node q06 q09 q15 q16
  let ok = 1
  foreach t 1.3u 3.3u 5.3u
    let qv = mid
    meas tran qv find v($node) at=$t
    if qv <= mid
      let ok = 0
    end
  end
  foreach t 2.3u 4.3u
    let qv = mid
    meas tran qv find v($node) at=$t
    if qv >= mid
      let ok = 0
    end
  end
  echo "right_$node = $&ok"
  let cm_rise = 1
  let cm_fall = 1
  meas tran cm_rise when v($node)=$&mid rise=1 td=2.9u
  meas tran cm_fall when v($node)=$&mid fall=1 td=3.9u
  let slowest = max(slowest, max(cm_rise - lat_rise, cm_fall - lat_rise4)*1e9)
end
echo "decision_delay_all_cm_ns = $&slowest"

* LEVEL SHIFTERS
let dmid = 0.5*vddd_v
meas tran clk_up when v(clk)=$&dmid rise=1 td=2.4u
meas tran clkh_up when v(xclock.clkh)=$&mid rise=1 td=2.4u
meas tran clk_down when v(clk)=$&dmid fall=1 td=2.9u
meas tran clkh_down when v(xclock.clkh)=$&mid fall=1 td=2.9u
let shift_up = (clkh_up - clk_up)*1e9
let shift_down = (clkh_down - clk_down)*1e9
echo "clk_shift_rise_ns = $&shift_up"
echo "clk_shift_fall_ns = $&shift_down"
meas tran rst_up when v(rst)=$&dmid rise=1 td=0.25u
meas tran rsth_up when v(rsth)=$&mid rise=1 td=0.25u
meas tran rst_down when v(rst)=$&dmid fall=1 td=1u
meas tran rsth_down when v(rsth)=$&mid fall=1 td=1u
let rst_rise = (rsth_up - rst_up)*1e9
let rst_fall = (rsth_down - rst_down)*1e9
echo "rst_shift_rise_ns = $&rst_rise"
echo "rst_shift_fall_ns = $&rst_fall"
meas tran rsth_high find v(rsth) at=1u
meas tran rsth_low find v(rsth) at=3u
echo "rsth_high_v = $&rsth_high"
echo "rsth_low_v = $&rsth_low"
meas tran chop_up when v(chop)=$&dmid rise=1 td=0.5u
meas tran choph_up when v(choph)=$&mid rise=1 td=0.5u
meas tran chophb_down when v(chophb)=$&mid fall=1 td=0.5u
meas tran chop_down when v(chop)=$&dmid fall=1 td=1.5u
meas tran choph_down when v(choph)=$&mid fall=1 td=1.5u
meas tran chophb_up when v(chophb)=$&mid rise=1 td=1.5u
let choph_rise = (choph_up - chop_up)*1e9
let choph_fall = (choph_down - chop_down)*1e9
let chophb_fall = (chophb_down - chop_up)*1e9
let chophb_rise = (chophb_up - chop_down)*1e9
echo "choph_rise_delay_ns = $&choph_rise"
echo "choph_fall_delay_ns = $&choph_fall"
echo "chophb_fall_delay_ns = $&chophb_fall"
echo "chophb_rise_delay_ns = $&chophb_rise"
meas tran choph_high find v(choph) at=1.5u
meas tran chophb_low find v(chophb) at=1.5u
echo "choph_high_v = $&choph_high"
echo "chophb_low_v = $&chophb_low"

* SUPPLY CURRENT
meas tran idd_clock avg i(vsup) from=2u to=6u
meas tran idd_comparator avg i(vsupc) from=2u to=6u
meas tran iddd avg i(vsupd) from=2u to=6u
meas tran idle avg i(vsup) from=3.75u to=3.95u
meas tran idle_comparator avg i(vsupc) from=3.75u to=3.95u
let clock_ua = -idd_clock*1e6
let comparator_ua = -idd_comparator*1e6
let idd_ua = clock_ua + comparator_ua
let iddd_ua = -iddd*1e6
let idle_na = -(idle + idle_comparator)*1e9
echo "clock_gen_idd_ua = $&clock_ua"
echo "comparator_idd_ua = $&comparator_ua"
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
echo "idle_na = $&idle_na"

* TIME POINTS
let settled = time ge 2u
let points = mean(settled)*length(time)/4
echo "points_per_period = $&points"
rusage all
.endc

.end
