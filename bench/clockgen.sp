clockgen: phases, reset sequence and supply current
* ==============================================================================
* clockgen.sp  clock phases and reset sequence of clockgen
* ==============================================================================

.param period = 10u
.csparam vdd = {vdd}

* supply, read by vsup
vsup VDD 0 {vdd}
vss  VSS 0 0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* CLK runs eleven periods from 5 us, then stops low at 110 us.
vclk CLKS 0 pulse(0 {vdd} 5u 5n 5n {period/2 - 5n} {period} 11)
rclk CLKS CLK 1k

* RST_N: power-up reset, released at 22 us; asserted at 52 us with CLK low,
* released at 63 us; asserted again at 120 us with CLK stopped
vrst RSTS 0 pwl(0 0 22u 0 22.005u {vdd} 52u {vdd} 52.005u 0 63u 0 63.005u {vdd}
+ 120u {vdd} 120.005u 0)
rrst RSTS RST_N 1k

* SERVO_ON: low from 80 us to 92 us
vsrv SRVS 0 pwl(0 {vdd} 80u {vdd} 80.005u 0 92u 0 92.005u {vdd})
rsrv SRVS SERVO_ON 1k

xdut VDD VSS CLK RST_N SERVO_ON CH CHB PS PSB PX PXB HOLD HOLDB
+ P1 P1B P2 P2B RST RSTB SRV SRVB SPS SPSB SPX SPXB clockgen

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* four choppers on each of CH and CHB, 150 fF
xlch  CH   VSS cap_cmim w=10u  l=10u
xlchb CHB  VSS cap_cmim w=10u  l=10u

* chop_in switch gates, 100 fF
xlps  PS   VSS cap_cmim w=8.1u l=8.1u
xlpsb PSB  VSS cap_cmim w=8.1u l=8.1u
xlpx  PX   VSS cap_cmim w=8.1u l=8.1u
xlpxb PXB  VSS cap_cmim w=8.1u l=8.1u

* cmfb switch gates, 30 fF
xlp1  P1   VSS cap_cmim w=4.4u l=4.4u
xlp1b P1B  VSS cap_cmim w=4.4u l=4.4u
xlp2  P2   VSS cap_cmim w=4.4u l=4.4u
xlp2b P2B  VSS cap_cmim w=4.4u l=4.4u

* reset, hold and servo switch gates, 20 fF
xlrs  RST   VSS cap_cmim w=3.6u l=3.6u
xlrsb RSTB  VSS cap_cmim w=3.6u l=3.6u
xlhl  HOLD  VSS cap_cmim w=3.6u l=3.6u
xlhlb HOLDB VSS cap_cmim w=3.6u l=3.6u
xlsv  SRV   VSS cap_cmim w=3.6u l=3.6u
xlsvb SRVB  VSS cap_cmim w=3.6u l=3.6u

* The amplifier's sign-off options; under the defaults this bench stops with
* "timestep too small" at some CLK or SERVO_ON edges.
.options method=gear reltol=1e-4 itl4=100 vntol=1e-5
.tran 2n 130u 0 5n

.control
set num_threads=1
save v(CLK) v(RST_N) v(SERVO_ON) v(CH) v(CHB) v(PS) v(PX) v(P1) v(P2)
+ v(RST) v(HOLD) v(SRV) vsup#branch
run

let half = vdd / 2
let low = 0.1 * vdd
let high = 0.9 * vdd

* CH and CHB edges at the CLK edges of 35 us and 40 us
meas tran ch_r10 when v(CH)=$&low rise=1 td=34u > /dev/null
meas tran ch_r90 when v(CH)=$&high rise=1 td=34u > /dev/null
meas tran ch_f90 when v(CH)=$&high fall=1 td=39u > /dev/null
meas tran ch_f10 when v(CH)=$&low fall=1 td=39u > /dev/null
meas tran chb_r10 when v(CHB)=$&low rise=1 td=39u > /dev/null
meas tran chb_r90 when v(CHB)=$&high rise=1 td=39u > /dev/null
meas tran chb_f90 when v(CHB)=$&high fall=1 td=34u > /dev/null
meas tran chb_f10 when v(CHB)=$&low fall=1 td=34u > /dev/null
meas tran ch_up when v(CH)=$&half rise=1 td=34u > /dev/null
meas tran ch_down when v(CH)=$&half fall=1 td=39u > /dev/null
meas tran chb_up when v(CHB)=$&half rise=1 td=39u > /dev/null
meas tran chb_down when v(CHB)=$&half fall=1 td=34u > /dev/null
meas tran clk_up when v(CLK)=$&half rise=1 td=34u > /dev/null

* P1 and P2 gaps at the same edges
meas tran p1_down when v(P1)=$&half fall=1 td=39u > /dev/null
meas tran p2_up when v(P2)=$&half rise=1 td=39u > /dev/null
meas tran p2_down when v(P2)=$&half fall=1 td=34u > /dev/null
meas tran p1_up when v(P1)=$&half rise=1 td=34u > /dev/null

* PS and PX hand-over at the same edges
meas tran ps_down when v(PS)=$&half fall=1 td=39u > /dev/null
meas tran px_up when v(PX)=$&half rise=1 td=39u > /dev/null
meas tran px_down when v(PX)=$&half fall=1 td=34u > /dev/null
meas tran ps_up when v(PS)=$&half rise=1 td=34u > /dev/null

* release: RST on the CLK rise at 25 us, HOLD on the fall at 30 us,
* SRV on the rise at 35 us
meas tran rst_free when v(RST)=$&half fall=1 td=22u > /dev/null
meas tran hold_free when v(HOLD)=$&half fall=1 td=22u > /dev/null
meas tran srv_up when v(SRV)=$&half rise=1 td=22u > /dev/null
meas tran ps_first when v(PS)=$&half rise=1 td=22u > /dev/null
meas tran px_first when v(PX)=$&half rise=1 td=22u > /dev/null

* assertion with CLK running (52 us) and stopped (120 us)
meas tran rst_on when v(RST)=$&half rise=1 td=52u > /dev/null
meas tran hold_on when v(HOLD)=$&half rise=1 td=52u > /dev/null
meas tran srv_down when v(SRV)=$&half fall=1 td=52u > /dev/null
meas tran srv_off when v(SRV)=$&half fall=1 td=80u > /dev/null
meas tran srv_back when v(SRV)=$&half rise=1 td=92u > /dev/null
meas tran rst_stop when v(RST)=$&half rise=1 td=120u > /dev/null
meas tran hold_stop when v(HOLD)=$&half rise=1 td=120u > /dev/null

* enables while HOLD is high, after the assertion at 52 us settles
meas tran ps_hold max v(PS) from=53u to=63u > /dev/null
meas tran px_hold max v(PX) from=53u to=63u > /dev/null

* supply current, running (two periods) and with CLK stopped
meas tran idd_run avg vsup#branch from=35u to=55u > /dev/null
meas tran idd_stop avg vsup#branch from=125u to=130u > /dev/null

let ch_rise_ns = (ch_r90 - ch_r10) * 1e9
let ch_fall_ns = (ch_f10 - ch_f90) * 1e9
let chb_rise_ns = (chb_r90 - chb_r10) * 1e9
let chb_fall_ns = (chb_f10 - chb_f90) * 1e9
let skew_up_ns = (ch_up - chb_down) * 1e9
let skew_down_ns = (ch_down - chb_up) * 1e9
let ch_delay_ns = (ch_up - clk_up) * 1e9
let p12_gap_ns = (p2_up - p1_down) * 1e9
let p21_gap_ns = (p1_up - p2_down) * 1e9
let sx_gap_ns = (px_up - ps_down) * 1e9
let xs_gap_ns = (ps_up - px_down) * 1e9
let rst_release_ns = (rst_free - 25u) * 1e9
let hold_release_ns = (hold_free - 30u) * 1e9
let srv_release_ns = (srv_up - 35u) * 1e9
let ps_restart_us = (ps_first - 30u) * 1e6
let px_restart_us = (px_first - 30u) * 1e6
let rst_assert_ns = (rst_on - 52u) * 1e9
let hold_assert_ns = (hold_on - 52u) * 1e9
let srv_reset_ns = (srv_down - 52u) * 1e9
let srv_off_ns = (srv_off - 80u) * 1e9
let srv_on_ns = (srv_back - 95u) * 1e9
let rst_noclk_ns = (rst_stop - 120u) * 1e9
let hold_noclk_ns = (hold_stop - 120u) * 1e9
let ps_hold_mv = ps_hold * 1e3
let px_hold_mv = px_hold * 1e3
let idd_run_ua = -idd_run * 1e6
let idd_stop_na = -idd_stop * 1e9

echo "ch_rise_ns = $&ch_rise_ns"
echo "ch_fall_ns = $&ch_fall_ns"
echo "chb_rise_ns = $&chb_rise_ns"
echo "chb_fall_ns = $&chb_fall_ns"
echo "skew_up_ns = $&skew_up_ns"
echo "skew_down_ns = $&skew_down_ns"
echo "ch_delay_ns = $&ch_delay_ns"
echo "p12_gap_ns = $&p12_gap_ns"
echo "p21_gap_ns = $&p21_gap_ns"
echo "sx_gap_ns = $&sx_gap_ns"
echo "xs_gap_ns = $&xs_gap_ns"
echo "rst_release_ns = $&rst_release_ns"
echo "hold_release_ns = $&hold_release_ns"
echo "srv_release_ns = $&srv_release_ns"
echo "ps_restart_us = $&ps_restart_us"
echo "px_restart_us = $&px_restart_us"
echo "rst_assert_ns = $&rst_assert_ns"
echo "hold_assert_ns = $&hold_assert_ns"
echo "srv_reset_ns = $&srv_reset_ns"
echo "srv_off_ns = $&srv_off_ns"
echo "srv_on_ns = $&srv_on_ns"
echo "rst_noclk_ns = $&rst_noclk_ns"
echo "hold_noclk_ns = $&hold_noclk_ns"
echo "ps_hold_mv = $&ps_hold_mv"
echo "px_hold_mv = $&px_hold_mv"
echo "idd_run_ua = $&idd_run_ua"
echo "idd_stop_na = $&idd_stop_na"
.endc

.end
