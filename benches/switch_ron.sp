Transmission-gate on-resistance against node voltage
.param vdd=1.8

* Supplies and gate drive
vpower vdd 0 {vdd}
venable en 0 {vdd}
venable_bar enb 0 0

* Common node, swept
vnode b 0 0

* One millivolt across each switch
vstep_std15_35 a_std15_35 b 1m
vstep_lvt15_35 a_lvt15_35 b 1m
vstep_std15_15 a_std15_15 b 1m

* Switches under test
xstd15_35 a_std15_35 b en enb vdd 0 tg_std_n100_p100_l15_35_f1
xlvt15_35 a_lvt15_35 b en enb vdd 0 tg_lvt_n100_p100_l15_35_f1
xstd15_15 a_std15_15 b en enb vdd 0 tg_std_n100_p100_l15_15_f1

.control
dc vnode 0 1.8 0.1

* Print one figure per switch and node voltage, named in mV
let index = 0
while index < length(v(b))
  let millivolts = 100 * index
  let ron_std = -1m / i(vstep_std15_35)[index]
  let ron_lvt = -1m / i(vstep_lvt15_35)[index]
  let ron_short = -1m / i(vstep_std15_15)[index]
  echo "ron_std15_35_$&millivolts = $&ron_std"
  echo "ron_lvt15_35_$&millivolts = $&ron_lvt"
  echo "ron_std15_15_$&millivolts = $&ron_short"
  let index = index + 1
end
.endc
.end
