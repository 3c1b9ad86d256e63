* rx_front: channel, bias, preamplifier and slicer pair
.param skew=30p
.param ui=625p
.param ta={1.15625n+skew}
.param ipk={vdd < 1.17 ? 9m : (vdd > 1.23 ? 16m : 12m)}
vdd vdd 0 {vdd}
vref half 0 {vdd/2}

* transmit current, +-ipk in the second half of each sent UI, tx_p to tx_n
* for a 1; an ideal source stands for the driver in this block bench
vbit bit 0 pwl(0.0p 0 3787.5p 0 3837.5p 1 4100.0p 1 4150.0p 0 6287.5p 0 6337.5p -1 6600.0p -1 6650.0p 0 9412.5p 0 9462.5p 1 9725.0p 1 9775.0p 0 11912.5p 0 11962.5p -1 12225.0p -1 12275.0p 0 15037.5p 0 15087.5p 1 15350.0p 1 15400.0p 0 15662.5p 0 15712.5p 1 15975.0p 1 16025.0p 0 16287.5p 0 16337.5p 1 16600.0p 1 16650.0p 0 18787.5p 0 18837.5p -1 19100.0p -1 19150.0p 0 19412.5p 0 19462.5p -1 19725.0p -1 19775.0p 0 20037.5p 0 20087.5p -1 20350.0p -1 20400.0p 0 22537.5p 0 22587.5p 1 22850.0p 1 22900.0p 0 23162.5p 0 23212.5p -1 23475.0p -1 23525.0p 0 23787.5p 0 23837.5p -1 24100.0p -1 24150.0p 0 24412.5p 0 24462.5p 1 24725.0p 1 24775.0p 0)
gtx tx_n tx_p bit 0 {ipk}

* channel with quiet neighbours, a clamp at every coil port
.include $ROOT/channel/coils.sp
xch tx_p tx_n rx_p rx_n a1_p a1_n a2_p a2_n coils
vddtx vdd_tx 0 {vdd}
xctp tx_p vdd_tx vss coil_clamp
xctn tx_n vdd_tx vss coil_clamp
xcrp rx_p vdd vss coil_clamp
xcrn rx_n vdd vss coil_clamp
vss vss 0 0

* receive path, current probes in the supply
* the ac sources are shorts in the transient and drive the preamplifier in .ac
vacp rx_p pin_p dc 0 ac 0.5
vacn rx_n pin_n dc 0 ac -0.5
vsupf vdd vdd_front 0
vsups vdd vdd_slice 0
xbias vbn vcm vdd_front vss rx_bias
xpre pin_p pin_n pre_p pre_n vbn vcm vdd_front vss rx_preamp
xsl pre_p pre_n int_a pre_a clk_a int_b pre_b clk_b ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0 qa qb vbn vdd_slice vss rx_slicer

* phases, A integrates while i is high and q low
vinta int_as 0 pulse(0 {vdd} {ta-15p} 30p 30p 282.5p 1.25n)
vclka clk_as 0 pulse(0 {vdd} {ta+ui/2-15p} 30p 30p 282.5p 1.25n)
vprea pre_as 0 pulse(0 {vdd} {ta-15p} 30p 30p 595p 1.25n)
vintb int_bs 0 pulse(0 {vdd} {ta+ui-15p} 30p 30p 282.5p 1.25n)
vclkb clk_bs 0 pulse(0 {vdd} {ta+1.5*ui-15p} 30p 30p 282.5p 1.25n)
vpreb pre_bs 0 pulse(0 {vdd} {ta+ui-15p} 30p 30p 595p 1.25n)
rinta int_as int_a 100
rclka clk_as clk_a 100
rprea pre_as pre_a 100
rintb int_bs int_b 100
rclkb clk_bs clk_b 100
rpreb pre_bs pre_b 100

* trim at zero
vtrim trim 0 0
rta5 trim ta5 1k
rta4 trim ta4 1k
rta3 trim ta3 1k
rta2 trim ta2 1k
rta1 trim ta1 1k
rta0 trim ta0 1k
rtb5 trim tb5 1k
rtb4 trim tb4 1k
rtb3 trim tb3 1k
rtb2 trim tb2 1k
rtb1 trim tb1 1k
rtb0 trim tb0 1k

* retimer input loads
xlap qa_l qa vdd vdd sg13_lv_pmos w=1u l=0.13u
xlan qa_l qa vss vss sg13_lv_nmos w=0.5u l=0.13u
xlbp qb_l qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xlbn qb_l qb vss vss sg13_lv_nmos w=0.5u l=0.13u

* measurement only: held differential and common mode, port swing,
* largest gate-source and gate-drain voltage of the preamplifier pair
bha held_a 0 v=v(xsl.hold_ap)-v(xsl.hold_an)
bhb held_b 0 v=v(xsl.hold_bp)-v(xsl.hold_bn)
bca cm_a 0 v=(v(xsl.hold_ap)+v(xsl.hold_an))/2
bport port 0 v=v(pin_p)-v(pin_n)
bpre pre 0 v=v(pre_p)-v(pre_n)
bstress stress 0 v=max(max(abs(v(pin_p)-v(xpre.tail)),abs(v(pin_p)-v(pre_n))),max(abs(v(pin_n)-v(xpre.tail)),abs(v(pin_n)-v(pre_p))))

.control
* preamplifier with its slicer load
ac dec 40 10meg 20g
let gain = abs(v(pre_p,pre_n)/v(pin_p,pin_n))
let cin = imag(i(vacp)/v(pin_p,vcm))/(2*pi*frequency)
meas ac preamp_gain find gain at=10meg
let g3 = preamp_gain/sqrt(2)
meas ac preamp_bw when gain=$&g3 fall=1
meas ac preamp_cin find cin at=1g
let preamp_bw_ghz = preamp_bw/1e9
let preamp_cin_ff = preamp_cin*1e15
echo "preamp_gain = $&preamp_gain"
echo "preamp_bw_ghz = $&preamp_bw_ghz"
echo "preamp_cin_ff = $&preamp_cin_ff"
destroy

tran 1p 25.5n
meas tran vhalf find v(half) at=1n

* held differential at clk rising: UI n of phase a is rise n/2+1, of b (n+1)/2
meas tran iso_p_a find v(held_a) when v(clk_a)=$&vhalf rise=3
meas tran iso_n_a find v(held_a) when v(clk_a)=$&vhalf rise=5
meas tran iso_p_b find v(held_b) when v(clk_b)=$&vhalf rise=7
meas tran iso_n_b find v(held_b) when v(clk_b)=$&vhalf rise=9
meas tran run_p_2 find v(held_b) when v(clk_b)=$&vhalf rise=12
meas tran run_p_3 find v(held_a) when v(clk_a)=$&vhalf rise=13
meas tran run_n_2 find v(held_b) when v(clk_b)=$&vhalf rise=15
meas tran run_n_3 find v(held_a) when v(clk_a)=$&vhalf rise=16
meas tran alt_1 find v(held_a) when v(clk_a)=$&vhalf rise=19
meas tran alt_2 find v(held_b) when v(clk_b)=$&vhalf rise=19
meas tran idle_a find v(held_a) when v(clk_a)=$&vhalf rise=4
meas tran cm_iso find v(cm_a) when v(clk_a)=$&vhalf rise=3

* decisions, read as clk falls; the sent bits are 1 0 1 0 1 1 1 0 0 0 1 0 0 1
meas tran q4 find v(qa) when v(clk_a)=$&vhalf fall=3
meas tran q8 find v(qa) when v(clk_a)=$&vhalf fall=5
meas tran q13 find v(qb) when v(clk_b)=$&vhalf fall=7
meas tran q17 find v(qb) when v(clk_b)=$&vhalf fall=9
meas tran q22 find v(qa) when v(clk_a)=$&vhalf fall=12
meas tran q23 find v(qb) when v(clk_b)=$&vhalf fall=12
meas tran q24 find v(qa) when v(clk_a)=$&vhalf fall=13
meas tran q28 find v(qa) when v(clk_a)=$&vhalf fall=15
meas tran q29 find v(qb) when v(clk_b)=$&vhalf fall=15
meas tran q30 find v(qa) when v(clk_a)=$&vhalf fall=16
meas tran q35 find v(qb) when v(clk_b)=$&vhalf fall=18
meas tran q36 find v(qa) when v(clk_a)=$&vhalf fall=19
meas tran q37 find v(qb) when v(clk_b)=$&vhalf fall=19
meas tran q34 find v(qa) when v(clk_a)=$&vhalf fall=18
let ones = (q4 gt vhalf) + (q13 gt vhalf) + (q22 gt vhalf) + (q23 gt vhalf) + (q24 gt vhalf) + (q34 gt vhalf) + (q37 gt vhalf)
let zeros = (q8 lt vhalf) + (q17 lt vhalf) + (q28 lt vhalf) + (q29 lt vhalf) + (q30 lt vhalf) + (q35 lt vhalf) + (q36 lt vhalf)
let bit_errors = 14 - ones - zeros
* a turns 1 to 0 at UI 36 and b 0 to 1 at UI 37
meas tran t_fall trig v(clk_a) val=$&vhalf rise=19 targ v(qa) val=$&vhalf fall=1 td=23.4n
meas tran t_rise trig v(clk_b) val=$&vhalf rise=19 targ v(qb) val=$&vhalf rise=1 td=24n

* supplies over four clock periods
meas tran i_front avg i(vsupf) from=20n to=25n
meas tran i_slice avg i(vsups) from=20n to=25n
meas tran port_peak max v(port)
meas tran pre_peak max v(pre)
meas tran stress_max max v(stress)

let iso = vector(4)
let iso[0] = abs(iso_p_a)
let iso[1] = abs(iso_n_a)
let iso[2] = abs(iso_p_b)
let iso[3] = abs(iso_n_b)
let run = vector(4)
let run[0] = abs(run_p_2)
let run[1] = abs(run_p_3)
let run[2] = abs(run_n_2)
let run[3] = abs(run_n_3)
let alt = vector(2)
let alt[0] = abs(alt_1)
let alt[1] = abs(alt_2)
let signal_iso_min_mv = 1000*vecmin(iso)
let signal_run_min_mv = 1000*vecmin(run)
let signal_mixed_min_mv = 1000*vecmin(alt)
let held_iso_pos_mv = 1000*iso_p_a
let held_iso_neg_mv = 1000*iso_n_a
let held_run_pos_mv = 1000*run_p_3
let held_run_neg_mv = 1000*run_n_3
let held_idle_mv = 1000*idle_a
let held_cm_v = cm_iso
let decision_ps = 1e12*t_fall
if t_rise gt t_fall
  let decision_ps = 1e12*t_rise
end
let front_ma = 1000*i_front
let slicer_ua = 1e6*i_slice
let power_mw = 2000*vhalf*(i_front + i_slice)
let port_peak_v = port_peak
let preamp_peak_v = pre_peak
let pair_stress_v = stress_max
echo "signal_iso_min_mv = $&signal_iso_min_mv"
echo "signal_run_min_mv = $&signal_run_min_mv"
echo "signal_mixed_min_mv = $&signal_mixed_min_mv"
echo "held_iso_pos_mv = $&held_iso_pos_mv"
echo "held_iso_neg_mv = $&held_iso_neg_mv"
echo "held_run_pos_mv = $&held_run_pos_mv"
echo "held_run_neg_mv = $&held_run_neg_mv"
echo "held_idle_mv = $&held_idle_mv"
echo "held_cm_v = $&held_cm_v"
echo "bit_errors = $&bit_errors"
echo "decision_ps = $&decision_ps"
echo "front_ma = $&front_ma"
echo "slicer_ua = $&slicer_ua"
echo "power_mw = $&power_mw"
echo "port_peak_v = $&port_peak_v"
echo "preamp_peak_v = $&preamp_peak_v"
echo "pair_stress_v = $&pair_stress_v"
.endc
.end
