Gate load per control edge of the low-threshold share switch
.param vdd=1.8

* Supply and node levels (reference low, common mode, reference high)
vpower vdd 0 {vdd}
vnode_200 node_200 0 0.2
vnode_700 node_700 0 0.7
vnode_1200 node_1200 0 1.2

* Complementary gate drive as in the switch_gate_loads testbench
* EN rises and ENB falls in 0.2 ns at 5 ns, and both return at 25 ns. Cases are named share_LEVEL in mV.
ven_share_200 en_share_200 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_share_200 enb_share_200 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
ven_share_700 en_share_700 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_share_700 enb_share_700 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
ven_share_1200 en_share_1200 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
venb_share_1200 enb_share_1200 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})

* Share switches with A and B on their node
xshare_200 node_200 node_200 en_share_200 enb_share_200 vdd 0 tg_lvt_n100_p100_l15_35_f1
xshare_700 node_700 node_700 en_share_700 enb_share_700 vdd 0 tg_lvt_n100_p100_l15_35_f1
xshare_1200 node_1200 node_1200 en_share_1200 enb_share_1200 vdd 0 tg_lvt_n100_p100_l15_35_f1

.control
set num_threads=1
tran 5p 40n 0 5p
let swing = v(vdd)[0]

foreach case share_200 share_700 share_1200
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
