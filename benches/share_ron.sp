Share path on-resistance against node voltage
.param vdd=1.8

* Supply and gate drive
vpower vdd 0 {vdd}
venable en 0 {vdd}
venable_bar enb 0 0

* Common node, swept
vnode b 0 0

* One millivolt across each path and each single gate
vstep_series_std a_series_std b 1m
vstep_series_lvt a_series_lvt b 1m
vstep_single_std a_single_std b 1m
vstep_single_lvt a_single_lvt b 1m

* Share paths, two closed gates in series with a middle node
xouter_std a_series_std mid_std en enb vdd 0 tg_std_n100_p100_l15_15_f1
xinner_std mid_std b en enb vdd 0 tg_std_n100_p100_l15_15_f1
xouter_lvt a_series_lvt mid_lvt en enb vdd 0 tg_lvt_n100_p100_l15_35_f1
xinner_lvt mid_lvt b en enb vdd 0 tg_lvt_n100_p100_l15_35_f1

* Single gates of the same cells
xsingle_std a_single_std b en enb vdd 0 tg_std_n100_p100_l15_15_f1
xsingle_lvt a_single_lvt b en enb vdd 0 tg_lvt_n100_p100_l15_35_f1

.control
set num_threads=1
dc vnode 0.2 1.2 0.025

* Print one figure per path and node voltage, named in mV
let index = 0
while index < length(v(b))
  let millivolts = 200 + 25 * index
  let series_std = -1m / i(vstep_series_std)[index]
  let series_lvt = -1m / i(vstep_series_lvt)[index]
  let single_std = -1m / i(vstep_single_std)[index]
  let single_lvt = -1m / i(vstep_single_lvt)[index]
  echo "ron_series_std_$&millivolts = $&series_std"
  echo "ron_series_lvt_$&millivolts = $&series_lvt"
  echo "ron_single_std_$&millivolts = $&single_std"
  echo "ron_single_lvt_$&millivolts = $&single_lvt"
  let index = index + 1
end
.endc
.end
