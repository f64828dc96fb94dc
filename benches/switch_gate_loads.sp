Transmission-gate gate load per control edge
.param vdd=1.8

* Supply and node levels (reference low, common mode, reference high)
vpower vdd 0 {vdd}
vnode_200 node_200 0 0.2
vnode_700 node_700 0 0.7
vnode_1200 node_1200 0 1.2

* Complementary gate drive, one pair of sources per switch
* EN rises and ENB falls in 0.2 ns at 5 ns, and both return at 25 ns. Cases are named SWITCH_LEVEL, with the
* level of A and B in mV.
ven_input_200 en_input_200 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_input_200 enb_input_200 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
ven_input_700 en_input_700 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_input_700 enb_input_700 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
ven_input_1200 en_input_1200 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_input_1200 enb_input_1200 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
ven_share_200 en_share_200 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_share_200 enb_share_200 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
ven_share_700 en_share_700 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_share_700 enb_share_700 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
ven_share_1200 en_share_1200 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_share_1200 enb_share_1200 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
ven_zero_200 en_zero_200 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_zero_200 enb_zero_200 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
ven_zero_700 en_zero_700 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_zero_700 enb_zero_700 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
ven_zero_1200 en_zero_1200 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_zero_1200 enb_zero_1200 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
ven_precharge_200 en_precharge_200 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_precharge_200 enb_precharge_200 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
ven_precharge_700 en_precharge_700 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_precharge_700 enb_precharge_700 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
ven_precharge_1200 en_precharge_1200 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_precharge_1200 enb_precharge_1200 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})

* Input and DAC, share, zeroing and precharge switches, with A and B on their node
xinput_200 node_200 node_200 en_input_200 enb_input_200 vdd 0 tg_lvt_n50_p50_l15_35_f4
xinput_700 node_700 node_700 en_input_700 enb_input_700 vdd 0 tg_lvt_n50_p50_l15_35_f4
xinput_1200 node_1200 node_1200 en_input_1200 enb_input_1200 vdd 0 tg_lvt_n50_p50_l15_35_f4
xshare_200 node_200 node_200 en_share_200 enb_share_200 vdd 0 tg_std_n100_p100_l15_15_f1
xshare_700 node_700 node_700 en_share_700 enb_share_700 vdd 0 tg_std_n100_p100_l15_15_f1
xshare_1200 node_1200 node_1200 en_share_1200 enb_share_1200 vdd 0 tg_std_n100_p100_l15_15_f1
xzero_200 node_200 node_200 en_zero_200 enb_zero_200 vdd 0 tg_lvt_n200_p200_l15_35_f4
xzero_700 node_700 node_700 en_zero_700 enb_zero_700 vdd 0 tg_lvt_n200_p200_l15_35_f4
xzero_1200 node_1200 node_1200 en_zero_1200 enb_zero_1200 vdd 0 tg_lvt_n200_p200_l15_35_f4
xprecharge_200 node_200 node_200 en_precharge_200 enb_precharge_200 vdd 0 tg_std_n42_p42_l15_15_f1
xprecharge_700 node_700 node_700 en_precharge_700 enb_precharge_700 vdd 0 tg_std_n42_p42_l15_15_f1
xprecharge_1200 node_1200 node_1200 en_precharge_1200 enb_precharge_1200 vdd 0 tg_std_n42_p42_l15_15_f1

.control
set num_threads=1
tran 5p 40n 0 5p
let swing = v(vdd)[0]

foreach case input_200 input_700 input_1200 share_200 share_700 share_1200 zero_200 zero_700 zero_1200 precharge_200 precharge_700 precharge_1200
  * Take the charge of each source over 10 ns from each edge
  meas tran charge_en_on_$case integ i(ven_$case) from=4n to=15n
  meas tran charge_en_off_$case integ i(ven_$case) from=24n to=35n
  meas tran charge_enb_on_$case integ i(venb_$case) from=4n to=15n
  meas tran charge_enb_off_$case integ i(venb_$case) from=24n to=35n

  * Print each charge over the swing in fF
  let en_on = abs(charge_en_on_$case) / swing / 1f
  let en_off = abs(charge_en_off_$case) / swing / 1f
  let enb_on = abs(charge_enb_on_$case) / swing / 1f
  let enb_off = abs(charge_enb_off_$case) / swing / 1f
  echo "en_on_ff_$case = $&en_on"
  echo "en_off_ff_$case = $&en_off"
  echo "enb_on_ff_$case = $&enb_on"
  echo "enb_off_ff_$case = $&enb_off"
end
.endc
.end
