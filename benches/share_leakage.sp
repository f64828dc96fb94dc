Off-state leakage of a share path onto its hold capacitor
.param vdd=1.8

* Resolve currents of a few fA. ngspice puts gmin across every junction, which at its default of 1e-12 S adds
* about 0.4 pA into each hold node, so gmin is lowered to 1e-15 S.
.options reltol=1e-5 vntol=1e-10 abstol=1e-16 gmin=1e-15 itl1=1000 method=gear

* Supply, common mode and C_S-side levels (reference low, common mode, reference high)
vpower vdd 0 {vdd}
vcommon vcm 0 0.7
vside_200 side_200 0 0.2
vside_700 side_700 0 0.7
vside_1200 side_1200 0 1.2

* Open share paths onto 20.9 pF, with both series gates off. The middle switch, driven inverted, holds the middle
* node at VCM. It has the gates' flavour in a reduced path and is standard in a mixed one, and a bare path has none.
.subckt path_std_reduced side hold vcm vdd
xouter side mid 0 vdd vdd 0 tg_std_n100_p100_l15_15_f1
xinner mid sense 0 vdd vdd 0 tg_std_n100_p100_l15_15_f1
xreduce mid vcm vdd 0 vdd 0 tg_std_n100_p100_l15_15_f1
vsense sense hold 0
chold hold vcm 20.9p
.ends

.subckt path_std_bare side hold vcm vdd
xouter side mid 0 vdd vdd 0 tg_std_n100_p100_l15_15_f1
xinner mid sense 0 vdd vdd 0 tg_std_n100_p100_l15_15_f1
vsense sense hold 0
chold hold vcm 20.9p
.ends

.subckt path_lvt_reduced side hold vcm vdd
xouter side mid 0 vdd vdd 0 tg_lvt_n100_p100_l15_35_f1
xinner mid sense 0 vdd vdd 0 tg_lvt_n100_p100_l15_35_f1
xreduce mid vcm vdd 0 vdd 0 tg_lvt_n100_p100_l15_35_f1
vsense sense hold 0
chold hold vcm 20.9p
.ends

.subckt path_lvt_mixed side hold vcm vdd
xouter side mid 0 vdd vdd 0 tg_lvt_n100_p100_l15_35_f1
xinner mid sense 0 vdd vdd 0 tg_lvt_n100_p100_l15_35_f1
xreduce mid vcm vdd 0 vdd 0 tg_std_n100_p100_l15_15_f1
vsense sense hold 0
chold hold vcm 20.9p
.ends

.subckt path_lvt_bare side hold vcm vdd
xouter side mid 0 vdd vdd 0 tg_lvt_n100_p100_l15_35_f1
xinner mid sense 0 vdd vdd 0 tg_lvt_n100_p100_l15_35_f1
vsense sense hold 0
chold hold vcm 20.9p
.ends

* One path per C_S-side level and hold level, named FLAVOUR_VARIANT_SIDE_HOLD with levels in mV
xstd_reduced_200_600 side_200 hold_std_reduced_200_600 vcm vdd path_std_reduced
xstd_reduced_200_700 side_200 hold_std_reduced_200_700 vcm vdd path_std_reduced
xstd_reduced_200_800 side_200 hold_std_reduced_200_800 vcm vdd path_std_reduced
xstd_reduced_700_600 side_700 hold_std_reduced_700_600 vcm vdd path_std_reduced
xstd_reduced_700_700 side_700 hold_std_reduced_700_700 vcm vdd path_std_reduced
xstd_reduced_700_800 side_700 hold_std_reduced_700_800 vcm vdd path_std_reduced
xstd_reduced_1200_600 side_1200 hold_std_reduced_1200_600 vcm vdd path_std_reduced
xstd_reduced_1200_700 side_1200 hold_std_reduced_1200_700 vcm vdd path_std_reduced
xstd_reduced_1200_800 side_1200 hold_std_reduced_1200_800 vcm vdd path_std_reduced
xstd_bare_200_600 side_200 hold_std_bare_200_600 vcm vdd path_std_bare
xstd_bare_200_700 side_200 hold_std_bare_200_700 vcm vdd path_std_bare
xstd_bare_200_800 side_200 hold_std_bare_200_800 vcm vdd path_std_bare
xstd_bare_700_600 side_700 hold_std_bare_700_600 vcm vdd path_std_bare
xstd_bare_700_700 side_700 hold_std_bare_700_700 vcm vdd path_std_bare
xstd_bare_700_800 side_700 hold_std_bare_700_800 vcm vdd path_std_bare
xstd_bare_1200_600 side_1200 hold_std_bare_1200_600 vcm vdd path_std_bare
xstd_bare_1200_700 side_1200 hold_std_bare_1200_700 vcm vdd path_std_bare
xstd_bare_1200_800 side_1200 hold_std_bare_1200_800 vcm vdd path_std_bare
xlvt_reduced_200_600 side_200 hold_lvt_reduced_200_600 vcm vdd path_lvt_reduced
xlvt_reduced_200_700 side_200 hold_lvt_reduced_200_700 vcm vdd path_lvt_reduced
xlvt_reduced_200_800 side_200 hold_lvt_reduced_200_800 vcm vdd path_lvt_reduced
xlvt_reduced_700_600 side_700 hold_lvt_reduced_700_600 vcm vdd path_lvt_reduced
xlvt_reduced_700_700 side_700 hold_lvt_reduced_700_700 vcm vdd path_lvt_reduced
xlvt_reduced_700_800 side_700 hold_lvt_reduced_700_800 vcm vdd path_lvt_reduced
xlvt_reduced_1200_600 side_1200 hold_lvt_reduced_1200_600 vcm vdd path_lvt_reduced
xlvt_reduced_1200_700 side_1200 hold_lvt_reduced_1200_700 vcm vdd path_lvt_reduced
xlvt_reduced_1200_800 side_1200 hold_lvt_reduced_1200_800 vcm vdd path_lvt_reduced
xlvt_mixed_200_600 side_200 hold_lvt_mixed_200_600 vcm vdd path_lvt_mixed
xlvt_mixed_200_700 side_200 hold_lvt_mixed_200_700 vcm vdd path_lvt_mixed
xlvt_mixed_200_800 side_200 hold_lvt_mixed_200_800 vcm vdd path_lvt_mixed
xlvt_mixed_700_600 side_700 hold_lvt_mixed_700_600 vcm vdd path_lvt_mixed
xlvt_mixed_700_700 side_700 hold_lvt_mixed_700_700 vcm vdd path_lvt_mixed
xlvt_mixed_700_800 side_700 hold_lvt_mixed_700_800 vcm vdd path_lvt_mixed
xlvt_mixed_1200_600 side_1200 hold_lvt_mixed_1200_600 vcm vdd path_lvt_mixed
xlvt_mixed_1200_700 side_1200 hold_lvt_mixed_1200_700 vcm vdd path_lvt_mixed
xlvt_mixed_1200_800 side_1200 hold_lvt_mixed_1200_800 vcm vdd path_lvt_mixed
xlvt_bare_200_600 side_200 hold_lvt_bare_200_600 vcm vdd path_lvt_bare
xlvt_bare_200_700 side_200 hold_lvt_bare_200_700 vcm vdd path_lvt_bare
xlvt_bare_200_800 side_200 hold_lvt_bare_200_800 vcm vdd path_lvt_bare
xlvt_bare_700_600 side_700 hold_lvt_bare_700_600 vcm vdd path_lvt_bare
xlvt_bare_700_700 side_700 hold_lvt_bare_700_700 vcm vdd path_lvt_bare
xlvt_bare_700_800 side_700 hold_lvt_bare_700_800 vcm vdd path_lvt_bare
xlvt_bare_1200_600 side_1200 hold_lvt_bare_1200_600 vcm vdd path_lvt_bare
xlvt_bare_1200_700 side_1200 hold_lvt_bare_1200_700 vcm vdd path_lvt_bare
xlvt_bare_1200_800 side_1200 hold_lvt_bare_1200_800 vcm vdd path_lvt_bare

* Preset every hold node. Without uic the operating point also settles the floating middle node of each bare
* path, so the transient starts from the steady leakage.
.ic v(hold_std_reduced_200_600)=0.6 v(hold_std_reduced_200_700)=0.7 v(hold_std_reduced_200_800)=0.8
.ic v(hold_std_reduced_700_600)=0.6 v(hold_std_reduced_700_700)=0.7 v(hold_std_reduced_700_800)=0.8
.ic v(hold_std_reduced_1200_600)=0.6 v(hold_std_reduced_1200_700)=0.7 v(hold_std_reduced_1200_800)=0.8
.ic v(hold_std_bare_200_600)=0.6 v(hold_std_bare_200_700)=0.7 v(hold_std_bare_200_800)=0.8
.ic v(hold_std_bare_700_600)=0.6 v(hold_std_bare_700_700)=0.7 v(hold_std_bare_700_800)=0.8
.ic v(hold_std_bare_1200_600)=0.6 v(hold_std_bare_1200_700)=0.7 v(hold_std_bare_1200_800)=0.8
.ic v(hold_lvt_reduced_200_600)=0.6 v(hold_lvt_reduced_200_700)=0.7 v(hold_lvt_reduced_200_800)=0.8
.ic v(hold_lvt_reduced_700_600)=0.6 v(hold_lvt_reduced_700_700)=0.7 v(hold_lvt_reduced_700_800)=0.8
.ic v(hold_lvt_reduced_1200_600)=0.6 v(hold_lvt_reduced_1200_700)=0.7 v(hold_lvt_reduced_1200_800)=0.8
.ic v(hold_lvt_mixed_200_600)=0.6 v(hold_lvt_mixed_200_700)=0.7 v(hold_lvt_mixed_200_800)=0.8
.ic v(hold_lvt_mixed_700_600)=0.6 v(hold_lvt_mixed_700_700)=0.7 v(hold_lvt_mixed_700_800)=0.8
.ic v(hold_lvt_mixed_1200_600)=0.6 v(hold_lvt_mixed_1200_700)=0.7 v(hold_lvt_mixed_1200_800)=0.8
.ic v(hold_lvt_bare_200_600)=0.6 v(hold_lvt_bare_200_700)=0.7 v(hold_lvt_bare_200_800)=0.8
.ic v(hold_lvt_bare_700_600)=0.6 v(hold_lvt_bare_700_700)=0.7 v(hold_lvt_bare_700_800)=0.8
.ic v(hold_lvt_bare_1200_600)=0.6 v(hold_lvt_bare_1200_700)=0.7 v(hold_lvt_bare_1200_800)=0.8

.control
set num_threads=1

* Hold the paths open for one period at 10.24 MHz
tran 0.1n 97.65625n 0 1n
let hold = @c.xstd_reduced_700_700.chold[capacitance]
echo "hold_capacitance = $&hold"

foreach path std_reduced std_bare lvt_reduced lvt_mixed lvt_bare
  foreach side 200 700 1200
    foreach level 600 700 800
      set case = {$path}_{$side}_$level

      * Take the current at both ends of the period and the charge over it
      meas tran current_$case find i(v.x{$case}.vsense) at=0
      meas tran late_$case find i(v.x{$case}.vsense) at=97.65625n
      meas tran charge_$case integ i(v.x{$case}.vsense) from=0 to=97.65625n
      let current = current_$case
      let late = late_$case
      let charge = charge_$case
      echo "leak_current_$case = $&current"
      echo "leak_late_$case = $&late"
      echo "leak_charge_$case = $&charge"
    end
  end
end
.endc
.end
