Design review
=============

This table is the project's own record of every failing case that the reviews of
the plan found. Rows R1 to R12 come from the design review of the plan. R13 comes
from the second review of the plan, which was a reading of the plan with nothing
simulated. R14 and R17 come from the review of the switch control and the
extracted comparator, R14 from measurements on the comparator's extracted netlist
and R17 from transients of its schematic. R19 and R20 come from the review after
the comparator and the clock generator, which ran checks on their extracted
netlists and on the behavioural model, and R16 and R21 to R24 from the same reviews,
as the plan's design review gives them. Each row gives the case, its severity, the fix that was made
in the plan or the reason for making none, the test or run that covers it, and
whether that cover exists today.

At present the project contains the transmission-gate switch and the unit MIM
capacitor primitives (SPICE, GDS and LEF), signed off for DRC, LVS, extraction
and LEF by ``signoff`` on a sweep of thirteen switches and five MIMs, the
common-centroid capacitor array, the guard ring, the transistor, differential
pair and current mirror, unit tests, the behavioural model, the design study,
the comparator (schematic, mirror-symmetric layout drawn from it, signed off
for DRC, LVS and extraction, and eight specification rows on its extracted
layout), and the four-phase clock generator (placed and routed from kit cells by
OpenROAD, signed off for DRC, LVS, extraction and LEF), and the switch control,
placed and routed in the same block as the clock generator, with its ``control_``
rows on the extracted layout, and the sampling stage, feedback and reset cells,
signed off for DRC, LVS, extraction and LEF, with the stage testbench's rows on
their extracted layouts. The modulator top, its benches and two of the four
planted faults are not built yet, so many covers below are still missing.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 15 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status of that cover
   * - R1
     - With no reset, C_H1, C_H2 and C_H2Z power up near VDD/2 and need 100 to
       200 periods to reach VCM. The 32- and 64-period benches then see the
       switches at their weakest, and settle reads about 0.5 at ss_cold on a
       correct design.
     - high
     - RST shorts every filter plate to VCM, holds Y low and clears the clock
       counter. The model and every bench start from reset. A power-up
       transient from 0 V is run once per release.
     - settle, supply and bitstream benches, power-up run
     - Not built yet. The benches and the power-up run wait for the modulator
       top.
   * - R2
     - A C_FB of 2.1 fF is below the smallest legal MIM (2.65 fF at tt for
       capm.1, plus about 1 fF of wiring). The ratio of a minimum MIM to a
       10 um unit moves by about 15 % over the capacitor corners, which the
       0.5 % cap_ratio row can never hold.
     - high
     - C_FB is one minimum MIM and its wiring (beta 0.0175 in the plan, about
       0.029 or more as laid out). It is left
       out of cap_ratio, and beta is taken from the extracted values at every
       corner.
     - sndr bench printing beta per corner, beta sweep with comparator noise
       in the design study
     - Partly exists. The design study's beta sweep with noise gives 81.9 dB
       at beta 0.0175 against 79.1 dB at 0.01 (``python
       studies/parameter_sweeps.py``). C_FB is one 1 um x 1 um MIM in
       feedback_cell, whose top plate carries 3.63 fF of extracted wiring
       and the junctions of three 0.42 um switches, so beta is about 0.029
       before the junctions and more with them (results page "Sampling stage,
       feedback and reset cells"), near or past the peak of the sweep with
       noise at 0.03. The sndr bench waits for the modulator top.
   * - R3
     - The cfb_halved fault cannot fail sndr_peak. Any legal halving of C_FB
       leaves beta near 0.011, where the probe still gives about 80 dB,
       because the noise floor hides the beta knee.
     - high
     - No design change, because catching this fault would cost SNDR. The
       patch draws C_FB as two minimum MIMs in series and still names
       spec:sndr_peak. If it escapes, it is listed as a miss with the measured
       SNDR.
     - cfb_halved fault and its pending entry
     - Partly exists. The design study predicts an escape at 80.1 dB (``python
       studies/switch_sizing.py``). The patch waits for the modulator top and
       the sndr bench.
   * - R4
     - The sampling_switch_quarter fault can be neither built nor seen. The
       smallest modelled MOS width is 0.42 um, the charge-sharing switches
       already settle to 1e-7 there, and settle.error left out the sampling
       event.
     - high
     - settle.error includes the sampling event. The input and DAC switches
       are drawn as four fingers of at least 0.42 um, and the patch keeps one
       (about 5e-3 at ss_cold against about 1e-9).
     - sampling_switch_quarter fault, settle bench, four-finger switch drawing
     - Partly exists. The sampling stage draws its input and DAC switches as
       four fingers of 0.5 um, and the stage_residual row of the stage
       testbench measures the sampling event at 3.96e-7 at ss_cold on the
       extracted cells (clean-clone CI run of commit fe602fe), and the patch
       leaves 0.024 at ss_cold, so the fault is caught. The
       sampling_switch_quarter patch keeps one finger, and its fault entry
       is judged against stage_residual until the settle bench of the
       modulator top exists.
   * - R5
     - The settle figure divided each residual by the voltage across the
       switch when it closed, which is microvolts in normal operation. The
       figure was random and often above 1, and ngspice's default tolerances
       cannot resolve it.
     - high
     - Every event starts from a full-scale step of about 0.5 V set by reset
       and ``.ic``. The residual is divided by that step, and reltol and
       vntol resolve 1e-5 of it.
     - settle bench, one comparison with e^(-T/RC) from the measured
       on-resistance
     - Not built yet. Waits for the modulator top and its benches.
   * - R6
     - Bit-for-bit agreement over 64 periods is decided by ties and by
       charge missing from the model. An unforced start gives an exact tie,
       about 5 % of decisions lie within 5 uV of zero, and a minimum switch
       opening onto C_FB moves it by 5 mV to 60 mV.
     - high
     - Both runs start from reset with Y low, and the stimulus is fixed among
       the test cases before the run. The model takes each switch's injected
       charge and feedthrough from static transients of the extracted switch.
       The bench prints both comparator inputs at every decision, and every
       differing bit counts.
     - bitstream bench, injection characterisation bench
     - Partly exists. The behavioural model starts from reset with Y low, its
       first decision is tested not to be a tie, and it takes an injected
       charge per switch opening. The bitstream and injection benches wait for
       the modulator top.
   * - R7
     - The sndr_supply stretch row cannot see the supply, because the loop
       takes only capacitor values and preamplifier noise. At ss, -40 C and
       1.62 V the switch resistance grows up to seven times and the residuals
       reach 0.01 to 0.28.
     - medium
     - The sndr bench measures each switch's on-resistance and off-leakage at
       the corner and supply and feeds them into the loop. ss at -40 C and
       1.62 V joins the crossings.
     - sndr bench printing each event's residual, crossings run
     - Not built yet. The bench waits for the modulator top, and no crossings
       have been run. The design study measured the switches at ss_cold and
       1.62 V and finds residuals of 0.5 on the standard sharing switches
       near 0.8 V, so the fix is still open (``python
       studies/switch_sizing.py``).
   * - R8
     - The datasheet and the Verilog-A model were built before signoff had
       produced the extracted values and spec tables they read.
     - medium
     - ``make views`` runs before signoff, and ``make model datasheet`` runs
       after it.
     - step order of the CI script
     - Not built yet. The model and datasheet targets, and their step after
       signoff in the CI script, wait for the modulator top.
   * - R9
     - The SNDR budget came from the paper. At Vr = 0.5 V the comparator sees
       about 30 uVrms per side, so 90 uVrms of comparator noise dominates, and
       0.05 % mismatch between the four C_S costs 2 dB to 6 dB more. The
       margin is about 6 dB, not 14 dB.
     - medium
     - The budget is 82 dB without mismatch and 76 dB to 80 dB with it. The
       comparator noise target is derived from the model at the chosen Vr.
       VCM = 0.9 V with Vr = 0.7 V and low-threshold switches is studied as a
       3 dB option.
     - design study, sndr_mismatch row
     - Partly exists. The design study sets the comparator noise target at
       90 uVrms (82.1 dB, ``python studies/comparator_noise.py``), finds 79.6 dB
       as the least of 30 mismatch seeds at 0.047 % (``python
       studies/mismatch.py``), and keeps VCM = 0.7 V, because the 0.9 V option
       gains only 2.3 dB and its nodes pass VDD + 0.2 V below 1.8 V. The
       comparator meets the 90 uVrms target on its extracted layout at every
       corner in the comparator_noise row of ``signoff run
       signoff/modulator_sky130.toml`` on commit d183b46 (51.7 uVrms at
       ff_hot, the worst). The
       sndr_mismatch row waits for the modulator top.
   * - R10
     - A single bottom plate for the whole array cannot serve C_S, whose
       bottom plate is switched between the DAC and VCM.
     - medium
     - Each array group has its own bottom plate or shares one.
     - modulator LVS
     - Partly exists. The array primitive gives each group its own bottom
       plate or a shared one, and the per-side array cca_modulator_side (four
       C_S with their own bottom plates, C_H1, C_H2 and C_H2Z on one) passes
       drc, lvs, pex and lef and holds its ratios within 0.11 % in the
       primitives signoff run. The modulator LVS waits for the modulator top.
   * - R11
     - At ss_cold, with the capacitors high and the window left after the
       comparator and DAC delay, the sampling event had about 2x margin
       instead of 10x.
     - medium
     - Sizing uses C_S at the capacitor-high corner and the real window. The
       four-finger input and DAC switches reach about 1e-9.
     - settle bench at ss_cold
     - Partly exists. The design study sizes every switch at ss_cold with the
       extracted C_S at the capacitor-high corner (244.7 fF) and a window that
       leaves 6 ns for the comparator and DAC, which gives 5.2e-7 on the
       sampling event (``python studies/switch_sizing.py``). The comparator's
       extracted layout decides 1 mV either side of its threshold within
       1.42 ns at ss_cold, the worst corner, in the comparator_decision row of
       ``signoff run signoff/modulator_sky130.toml`` on commit d183b46, inside
       the 6 ns assumed.
       The stage testbench measures the sampling event on the extracted
       stage and unit MIM at the capacitor-high corner at 3.96e-7 at ss_cold
       over the 40.8 ns window (stage_residual row). The DAC delay is not
       measured yet, and the settle bench waits for the modulator top.
   * - R12
     - About ten transistor-level runs of 32 to 64 periods take 60 to 120
       CPU-minutes, which fits the 60-minute CI limit only if they run in
       parallel.
     - medium
     - The CI time is measured and written in every closing note, and the
       windows stay short.
     - closing notes
     - Partly covered. Every closing note gives its CI time (under 4 minutes
       so far). No transistor-level bench of the modulator runs in CI yet, and
       the comparator's testbenches run outside CI through their study.
   * - R13
     - The sndr bench does not measure the input switch's signal-dependent
       injection. Its pfet (about 2 um x 0.35 um, 5.6 fF) puts about half its
       channel charge on C_S only while VIN is above its threshold, which lies
       inside the 0.3 V to 1.1 V input range. The slope changes there by about
       2.8/209 = 1.3 %, so 0.1 V past the threshold the error is about 1.3 mV,
       against 0.13 mV for an error 70 dB below 0.4 V. The SNDR rows could pass
       while the circuit misses the specification's 70 dB.
     - high
     - The sndr bench measures each switch's injected charge at every corner
       and supply, and for the input switch over VCM - 0.4 V to VCM + 0.4 V.
       The model takes that curve, not a single number.
     - sndr bench, behavioural model
     - Partly exists. The stage testbench measures the charge that reaches
       an extracted C_H1 over VCM - 0.4 V to VCM + 0.4 V at every corner, and
       each switch's injected charge, and the stage_input_error row holds the
       curve's nonlinearity below 0.126 mV referred to C_S (0.109 mV at
       ff_hot, the worst, in the clean-clone CI run of commit fe602fe). spec/stage_injection_sky130.yaml keeps the curve
       and the charges for the model. The sndr bench that gives them to the
       model is not built yet, and the rule stays in the pending entry of
       sndr_peak.
   * - R14
     - The comparator's extracted layout had memory. Its flip threshold at tt
       moved from -0.33 mV after a settled start to -2.8 mV after two +10 mV
       decisions and -1.1 mV after two -10 mV decisions, a 1 mV overdrive took
       7.3 ns at ss_cold against 2.1 ns on the schematic, and the latch and SR
       latch nets coupled onto one preamplifier output only (16 fF and 11 fF
       against 0.2 fF on the other). The decision testbench printed a stand-in
       time when Y never switched, and no row of the configuration ran any
       comparator testbench.
     - high
     - The layout places every device opposite its mirror image, routes the
       image nets as mirror images, and keeps the clock and latch tracks apart
       from the preamplifier's by grounded shields. The latch has a pmos input
       pair, and the SR latch has tied copies of its RST devices. The
       comparator's budgets are rows on its extracted layout, and a decision
       that does not happen voids the run.
     - comparator_decision, comparator_memory, comparator_noise,
       comparator_supply, comparator_trnoise and comparator_kickback rows
     - Met. The clean-clone CI run on commit c17dd1a measures every row on
       the extracted layout at tt, ss_cold and ff_hot, and all pass. The
       worst corner's values are a decision within 1.53 ns on the clock
       generator's output stage, a memory of 7.8 uV after +-1 mV at tt,
       51.7 uVrms of noise, 30.4 uA and a differential kickback of 16.6 uV.
       The thresholds after +-10 mV are searched only outside CI now (5.9 uV
       at tt on commit d183b46, with ideal clock edges). The transient noise
       source agrees with .noise within 0.07 dB in ``signoff sim
       signoff/modulator_sky130.toml comparator_trnoise``, with the seeded
       trrandom source that replaced trnoise in the bench. trnoise drew new
       values in every run, and the row once read 1.24 dB at tt in a
       clean-clone CI run.
   * - R15
     - Reset left the C_FB top plate at VCM, or at the value of a decision on
       a 0 V input when RST fell outside CLK1, so the first decision was a tie
       or had the wrong sign. About 190 of 200 random 64-period inputs then
       differ from the model on a correct circuit. Reset and the feedback
       precharge could also join VCM and VREFP on one plate.
     - high
     - The clock generator clears its one-hot phase ring at once when RST
       rises and releases it through two flops on falling CLK edges, so PHI1
       is the first phase after a release and rises with CLK1. In the switch
       control, a run flop that the ring clock sets clears with RST. It closes
       the DAC window and the feedback share at once, holds the Y-low
       precharge (FBL) and the comparator's reset (YRST) from six delay cells
       after RST rises until the first ring clock after the release, and so
       C_FB holds the Y-low reference through the half period in which the
       comparator already decides. C_FB has no reset switch, and the hold-plate
       reset meets the precharge only through the feedback share, which is
       open whenever either is closed.
     - control_reset_open, control_reset_closed, control_reset_clear,
       control_release_gap, control_feedback_gap, control_reset_precharge_gap,
       control_first_phase and control_first_clk1 rows on the extracted
       clock_generator, with the decisions of both release periods high; the
       bitstream bench
     - Open. The switch control's rows are met at every corner and at the
       four crossings (results pages "Switch control on the extracted layout"
       and "Switch control at the corner crossings"). The bitstream bench is
       not built yet.
   * - R16
     - Releasing the bottom plate first does not keep the input switch's
       charge out of the loop when the input switch drives the top plate,
       because the top plate is the one that joins C_H1 and receives all of
       that charge (1.34 mV on C_S in a worked case, against 0.13 mV allowed).
     - high
     - The summing (top) plate is sampled on the DAC reference and released
       first, and the input switch drives the bottom plate, which is driven to
       VCM in the next phase. The switch control opens each DAC switch at
       least 0.5 ns before its stage's input switch.
     - control_dacw_phase row on the decoded DAC and input controls; the stage
       bench's injection curve with and without the release order
     - Met on the stage. control_dacw_phase is met at every corner and
       crossing. On the extracted stage the curve's nonlinearity with the DAC
       switch opening 0.5 ns first is 0.071, 0.032 and 0.109 mV at tt,
       ss_cold and ff_hot, against 1.40, 1.08 and 1.67 mV with the input
       switch opening first, in the clean-clone CI run of commit fe602fe (stage_input_error row and results page
       "Sampling stage settling and injection").
   * - R17
     - The comparator's input steps at every edge of CLK1 and CLK2, and a
       continuous preamplifier carries part of the previous half into the
       decision, 1.6 % to 3.2 % on the schematic and about a third at the
       extracted 3.9 MHz bandwidth. With that memory, 44 to 198 of 200 random
       64-period inputs give a bitstream different from the model's.
     - high
     - Both preamplifier stages are shorted from the rise of CLK2 until the
       latch has reset after the rise of CLK1, so every decision starts from
       the same state and a slow preamplifier only loses gain. The second
       stage stays on, so nothing recovers from a pull to VDD.
     - comparator_memory row (threshold after a period at +1 mV minus that
       after one at -1 mV, input stepping at every CLK1 and CLK2 rise, at most
       20 uV)
     - Met. The comparator_memory row of the clean-clone CI run on commit
       c17dd1a reads 7.8 uV at tt, 0 uV at ss_cold and -2.0 uV at ff_hot, on
       the clock generator's output stage with CLK1 high for 44 ns (0 uV at
       every corner on d183b46 with ideal half-period clocks). The bitstream
       comparison waits for the modulator top.
   * - R18
     - No bench printed the timing that the switch control must hold (edge
       order, gaps, the DAC window against the decision time, the sampling
       window, late decisions), so a block with PHIk falling before DACW at
       ff_hot would have signed off.
     - medium
     - The control bench on the extracted clock generator and switch control
       prints, at every corner, the smallest gap of every conflicting pair of
       decoded controls over the whole run with its resets, the make-before-move
       lead of every bottom-plate switch, the dead times, the order of the DAC
       and input switches and of CLK1, the DAC switch's delay against the
       comparator's decision time at the same corner plus 2 ns, the sampling
       window, the complement skew and the current, each as a ``control_`` row. Y
       follows the block's own CLK1 edge by that decision time. CI checks that
       the decision times given to the bench agree with the comparator_decision
       row of the same run within 2 %.
     - ``control_`` rows of clock_generator and clock_generator_long
     - Open. Every timing row of clock_generator is met at every corner and at
       the four crossings. control_current and two rows of
       clock_generator_long stand in signoff/pending. The rate of late
       decisions at ss_cold is estimated by ``python
       studies/late_decisions.py`` (results page "Late comparator decisions
       at ss_cold", on 8884a14): about 3e-6 per decision, or 33 per second, are
       unresolved when DACW rises, and none in practice 15 ns later. That study
       was not rerun on the switch control's DAC timing.
   * - R19
     - The mismatch budget rests on one of the kit's two model sets. The
       combined continuous models, which signoff simulates, give
       cap_mim_m3_1 a mismatch of 0.47 % for one square micrometre, about
       0.05 % for a 10 um unit. The kit's older ngspice library gives 2.8 %,
       about 0.28 % for the unit. With the older figure the behavioural loop
       (gamma 100, beta 0.0175, 90 uVrms comparator noise, seeds 1 to 30)
       reaches a least peak SNDR of 69.0 dB and a median of 75.6 dB, so
       sndr_mismatch would fail under that set.
     - medium
     - The sign-off model set is the reference, because signoff's Monte Carlo
       samples come from it. Every study takes its mismatch from that set and
       reports the least of 30 samples under the older figure as a
       sensitivity. A C_S of two stacked units (cap_mim_m3_1 under
       cap_mim_m3_2) is the first change after release 1.
     - sndr_mismatch row on signoff's 30 samples, and the behavioural Monte
       Carlo with both figures in doc/results
     - Open. The Monte Carlo bench waits for the sndr bench and the modulator
       top.
   * - R20
     - The comparator's decision rows were timed on ideal 0.1 ns CLK1 and CLK2
       edges, and the DACW row subtracted those figures. Driven by the
       extracted clock generator, the extracted comparator decides 4.6 % to
       7.0 % later, because the generator's CLK1 falls in about 220 ps under
       the comparator's 55 fF clock input and stays high for only 44.0 to
       45.4 ns, so the preamplifier integrates for less time. Once the switch
       control was built, the comparator's Y and YB also drive its decode
       gates (about 16 fF each), and the comparator decides about 9 % later
       than on the 10 fF that the threshold command had.
     - medium
     - The threshold command drives CLK1 and CLK2 through the generator's own
       output stage (inv_1, nand2_1, inv_2 and buf_2 from the kit, with the
       switch gate loads of the clock testbench and the comparator itself as
       load), holds CLK1 high for the generator's shortest 44.0 ns, and loads
       Y and YB with 27 fF (the switch control's decode inputs, which the
       control_decision_load row bounds at 17 fF, and 10 fF of wiring). The
       control testbench gives Y the new decision times.
     - comparator_decision, control_decision_load and control_dacw_delay
       rows; the study "Comparator decision time on the extracted clock
       generator", which runs the extracted clock generator and switch
       control with the extracted comparator (Y and YB on the decode inputs,
       its reset on YRST) and must agree with the row within 2 % at every
       corner
     - Met. In the clean-clone CI run on commit 817019d the comparator_decision
       row reads 1.331 ns at tt, 1.681 ns at ss_cold and 1.066 ns at ff_hot.
       The study gives 1.336, 1.681 and 1.074 ns, within 0.8 % of the row at
       every corner. The control_dacw_delay margins left are 0.99, 1.55 and
       0.69 ns, and 0.51 ns at the ff, -40 C crossing.
   * - R21
     - The four C_S were never reset. During RST every PHIk-gated switch is
       open, so each C_S floats at whatever the operating point leaves on it,
       while the model starts them empty. With 5 mV left on the C_S, 0 to 26
       of 64 bits differ from the model on a correct circuit.
     - high
     - RST closes each stage's first-share and bottom-to-VCM switches (FIRSTk
       and BOTTOMk), so every C_S sits at VCM on both plates through C_H1's
       reset. They close six delay cells after RST rises, once every input,
       DAC and second-share switch has opened, and they open with the ring's
       release, half a period before PHI1.
     - control_reset_closed, control_release_gap, control_input_share_gap,
       control_input_bottom_gap and control_share_gap rows; the bitstream
       bench
     - Open. The switch control's rows are met at every corner and crossing.
       The bitstream bench is not built yet.
   * - R22
     - The bitstream model would take the comparator's offset from a DC sweep,
       while its clocked threshold is +412 uV in periodic operation and +195 uV
       after reset at tt, and 5 of 16 candidate stimuli have a smallest model
       decision input below 1 uV.
     - high
     - The model takes the clocked thresholds measured on the clock
       generator's edges, the one after reset for the first decision and the
       periodic one after, and the stimulus keeps its smallest decision input
       at 5 uV or more. The comparator's reset now comes from the switch
       control (YRST) and is released by the first ring clock, so the
       threshold after reset must be measured with that release.
     - bitstream bench
     - Open. The bitstream bench is not built yet.
   * - R23
     - The dr bench would void on a correct loop, because the SNDR estimator
       refuses records at 15 dB to 21 dB of SNDR, where the dr fit lies.
     - medium
     - The model's tone sits on a known prime bin, coherence is judged once
       per sweep on the largest amplitude, and every amplitude is read on that
       bin.
     - dr bench test
     - Open. The dr bench is not built yet.
   * - R24
     - CI's budget did not close: the planned benches add up to about 345
       CPU-minutes at the project's tolerances.
     - medium
     - The budget is 100 CPU-minutes for the whole CI, and every closing note
       gives its CPU time. The first bench of the whole extracted modulator
       measures its cost per period.
     - closing notes
     - Open. The control bench costs about 280 to 320 CPU-s per corner (the
       extracted block of 171 cells over 16.2 periods). No bench of the whole
       modulator exists yet.

Closing a row
-------------

A row stays open until its cover exists and passes. When you close a row, change
its status to name the run that closed it, for example the signoff run in CI, the
crossings run of a release or the one-off power-up run, and give the result that
run printed. A cover that exists but has not yet passed keeps the row open, and
its status says what failed.

R3 closes in either of two ways. The cfb_halved fault fails sndr_peak in a
signoff run, or it escapes and is listed as a miss with the SNDR that run
measured. R12 is never closed for good, because every closing note must give
its own CI time.
