Switch control's Y and YB inputs as capacitance
.param vdd=1.8

* Supply; RST held high and CLK low, so the decode gates are static
vpower vdd 0 {vdd}
vclk clk 0 0
vreset rst 0 {vdd}

* One rise of Y with a fall of YB, then back, each 0.2 ns long
vdecision y 0 pwl(0 0 20n 0 20.2n {vdd} 40n {vdd} 40.2n 0)
vdecision_bar yb 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd})

xdut clk rst y yb phi1 phi1b dach1 dach1b dacl1 dacl1b first1 first1b second1 second1b bottom1 bottom1b phi2 phi2b
+ dach2 dach2b dacl2 dacl2b first2 first2b second2 second2b bottom2 bottom2b phi3 phi3b dach3 dach3b dacl3 dacl3b
+ first3 first3b second3 second3b bottom3 bottom3b phi4 phi4b dach4 dach4b dacl4 dacl4b first4 first4b second4
+ second4b bottom4 bottom4b zero zerob fbshare fbshareb fbh fbhb fbl fblb holdrst holdrstb clk1 clk2 yrst vdd 0
+ clock_generator

.control
set num_threads=1
tran 10p 60n

* Take the charge that each source delivers over 10 ns from each edge, divided by the swing
meas tran y_rise_charge integ i(vdecision) from=19n to=30n
meas tran y_fall_charge integ i(vdecision) from=39n to=50n
meas tran yb_fall_charge integ i(vdecision_bar) from=19n to=30n
meas tran yb_rise_charge integ i(vdecision_bar) from=39n to=50n
let swing = v(vdd)[0]
let y_rise_ff = abs(y_rise_charge) / swing / 1f
let y_fall_ff = abs(y_fall_charge) / swing / 1f
let yb_rise_ff = abs(yb_rise_charge) / swing / 1f
let yb_fall_ff = abs(yb_fall_charge) / swing / 1f
let y_load_ff = (y_rise_ff + y_fall_ff + abs(y_rise_ff - y_fall_ff)) / 2
let yb_load_ff = (yb_rise_ff + yb_fall_ff + abs(yb_rise_ff - yb_fall_ff)) / 2
let decision_load_ff = (y_load_ff + yb_load_ff + abs(y_load_ff - yb_load_ff)) / 2
echo "y_rise_ff = $&y_rise_ff"
echo "y_fall_ff = $&y_fall_ff"
echo "yb_rise_ff = $&yb_rise_ff"
echo "yb_fall_ff = $&yb_fall_ff"
echo "y_load_ff = $&y_load_ff"
echo "yb_load_ff = $&yb_load_ff"
echo "decision_load_ff = $&decision_load_ff"
.endc
.end
