Design review
=============

The plan was reviewed before any design work by reading it against the
specification, the kit's model files and the sign-off command's help. The
findings and the fix taken for each are listed below, with the row or run
that shows the fault absent. Rows 1 to 9 and C1 to C3 come from the plan's
reviews. R2 to R13 come from a review of the first landed circuit, C4 and C5
and L1 and L2 from the repairs of the comparator and the layouts, V1 to V6
from a review of the changed control, driver and generator, M1 to M3 from the
Verilog-A view and its loop, T1 to T3 from the trim hold latches, G1, S1 and S2 from the repairs of
the generator's start-up and of the vdd sag, and R14 to R24 from a review of the drawn
core. R20, the generator's area, is left to the drawing of the whole one-shot. Rows named ``review_*`` and ``case_*`` are the
project's own, in ``signoff/bort.toml``. A row that is still missed is on
``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test
   * - 1
     - ss, -20 C, vdd 1.62 V, vin 3.6 V: the twin sink's branch with a
       pfet_01v8 mirror needs about 2.4 V, so MC leaves saturation and the
       copy error moves with vin.
     - blocks ton_typ, ton_corners
     - MS and MC each have a cascode on one gate bias, and the mirror is a
       wide-swing cascode of pfet_01v8_lvt.
     - ``review_sat_margin`` and ``review_mirror_ratio`` (bench gen_op) at
       every corner, vin 1.7 and 3.6 V
   * - 2
     - ff, 85 C, vin 1.7 V: the OTA cannot pull g below its tail, while a
       weak-inversion MS needs less, so the loop rails. A plain Miller
       capacitor costs 1.4 pF and 1.6 us.
     - blocks function, clamp_pm, gen_settle
     - A degenerated thick-oxide OTA pair keeps the tail low, and
       thick-oxide MS and MC lift g. A 420 kOhm nulling resistor in series
       with a 200 fF Miller capacitor sets the margin. x is held at vout
       and g at the bias diode's level while en is low.
     - clamp_pm and gen_settle at every corner; ``review_ota_floor`` and
       ``review_ota_top`` (bench gen_op)
   * - 3
     - vin 3.6 V with vdd at 0 V: the cross-coupled shifters keep a random
       state, so out or SWEN may stay on and x charges towards vin.
     - device stress, unbounded coil current
     - vin-domain holds in bort_drv and in the enable shifter of bort_gen,
       and a g5v0d10v5 x hold switch.
     - ``review_hold_out`` and ``review_hold_x`` (bench hold: vin before
       vdd, vdd lost during a pulse)
   * - 4
     - ss, -20 C, vdd 1.62 V: a pfet_01v8 input pair has no headroom at
       0.5 V, and the self-biased stage's current follows vdd less two
       thresholds.
     - ton_corners, comp_ready
     - lvt input pair, load diodes placing the second stage's input near
       its trip point, lvt second stage, 2.5 ns budget at ss.
     - ``review_comp_delay`` (bench comp_delay) at every corner;
       comp_ready
   * - 5
     - tt, vin 3.6 V, a trigger 1 ns before the crossing re-fires the
       latch, and one just after the pulse starts from a partly reset ramp.
     - function
     - A trigger only arms the set while ready is high and trig is low,
       and ready rises 3.7 to 9.6 ns after q falls (bench ctl_timing, ff_hot to ss_cold).
     - ``review_retrigger`` (bench retrig: second triggers at the pulse
       end -1.5, -0.5, +0.5, +2 and +10 ns)
   * - 6
     - A 5 fF trim LSB is below the kit's smallest MIM cell, so the step
       would be about 5.7%.
     - blocks trim_step
     - Every ramp capacitor is the 2 um unit cell. Bit k is 2^k pairs of
       units in series whose lower unit its switch shorts, so the LSB is
       half a unit and the off-state junctions scale with the bit.
     - trim_step, trim_down, trim_up; ``review_trim_*`` printed at ss and ff
   * - 7
     - Fixed delay and the MIM edge term compress the trim range, and at ff
       code 15 saturates.
     - trim rows, ton_corners at ff
     - The step is 3.5% of the ramp capacitance counting its parasitics,
       one unit cell throughout, a 0.35 um resistor.
     - ton_corners; ``review_trim_*`` printed at ss and ff
   * - 8
     - Turning the comparator on as the ramp is released couples 10 to 30 mV
       onto it.
     - ton_typ, ton_sigma
     - The comparator is biased at q and the ramp is released about one
       shifter delay later. The input pair's well is on vdd, so the tail's
       swing at turn-on does not reach the ramp. The offset is 7 mV sigma.
     - ``review_ramp_start`` (bench ton: deviation from a straight ramp
       1 ns after release); ton_sigma
   * - 9
     - About 450 transients take 37 minutes on two cores before layout.
     - CI time
     - Shared runs for the sigma rows, a solved trim code, one ngspice
       process a command, runs from an operating point.
     - a whole run timed on two cores, in the README
   * - C1
     - en rises after a long low with vin 3.6 V and trig follows 100 ns
       later, before the generator has settled, so the pulse is twice as
       long.
     - inductor peak current
     - ready is held low after en rises by a self-timed delay in bort_ctl
       (1.8 to 2.4 us over the corners, bench ctl_timing).
     - ``case_enable`` (bench enable: triggers every 500 ns from 100 ns
       after en)
   * - C2
     - vdd at 0 V with vin at 3.6 V: the enable shifter of SWEN has no hold
       of its own.
     - device stress
     - bort_gen's enable shifter has its own vdd-absent hold.
     - ``case_gen_hold`` (bench gen_hold) and bench hold
   * - C3
     - The rows that require extracted transistors can pass on schematics.
     - sign-off gap
     - bort_gen, bort_ramp and bort_comp are drawn in Magic, each with a
       configuration of kind analog (DRC, LVS, extraction), and every bench
       that includes them simulates their extractions.
     - ``signoff/bort_gen.toml``, ``bort_ramp.toml``, ``bort_comp.toml``;
       ton_typ, ton_corners and ton_sigma on the extracted core
   * - R2
     - ff_hot, and the crossing ss, 85 C with the passives low: code 15 of
       the series-pair array gave -10.24 % and -12.1 % at vin 1.7 V. Drawn
       and extracted, the same array stepped by only 2.35 %, because its
       middle nodes carry the drawn parasitics in series with every off
       bit.
     - blocks ton_corners and the trim rows
     - Floating-bottom unit pairs (an off bit leaves a small junction
       residue) in one row inside a ring of dummies, with m3 shields
       between cells, an off keeper on each middle node, and a base plate
       that sets the step. Most of the untrimmed ramp is then transistor
       and wiring capacitance, which does not follow the MIM corner. The
       resistor is re-centred for code 8.
     - ``ton_corners`` (bench ton_trim), the trim rows and
       ``review_ramp_start`` on the extracted bort_ramp;
       ``ramp_cap_code8`` in the bort_ramp configuration; planted fault
       ``ramp_shield_on_ramp``
   * - R3
     - vin 3.6 V, en rising: x reaches 2.76 to 2.78 V for tens of
       nanoseconds on the thin-oxide drain of MSC, because vc starts from
       ground and g is held 0.31 V below its working level.
     - device stress
     - A 150 fF MIM from en kicks vc up before SWEN closes, MBo is weak
       enough not to drain the kick, and an lvt diode clamps x at about
       vout + 0.6 V. x reaches 1.79 to 1.91 V on the extracted cell.
     - ``case_enable_x`` (bench hold) at every corner; gen_settle
   * - R4
     - The clamp bench broke the loop on a 0 V and a 0 A source inside
       bort_gen, which LVS refuses and an extracted cell does not have.
     - sign-off gap
     - The probe is gone. The bench reads H = v(x)/v(vout) with an ac
       source on vout and reports H/(1 - H), which reads 1.4 to 6.0 deg
       above the probe's figure at the three corners.
     - clamp_pm (bench clamp) on the extracted bort_gen
   * - R5
     - ss, 85 C, vdd 1.62 V, resistor and capacitor low, vin 3.6 V: MC is
       35 mV above saturation and g 130 mV under the top of the OTA's
       window at 3.7 uA.
     - mirror ratio, clamp gain
     - MS, MC and MB widened by half at the same length: 128.9 mV and
       254.2 mV there.
     - ``cross_sat_margin`` and ``cross_ota_top`` (bench gen_op, crossing
       configuration) at its four corners
   * - R6
     - The README gave trim ranges and a trim step at ff_hot and ss_cold
       that no run had made.
     - documentation
     - The results table is typed by ``scripts/results.tcl`` from the
       values of one named sign-off run.
     - the table's own header line names the run
   * - R7
     - Trapezoidal steps ring in i(vdd) between +67 and -17 uA while trig
       is high (tt, vin 3.6 V).
     - iavg, iidle
     - The power bench runs with gear. iidle does not move and iavg moves
       0.4 % against trapezoidal; halving the step moves it 0.03 %.
     - iavg, iidle; doc/notes/power-integration-method.md
   * - R8
     - en low for 0.5 to 4 ns restarts the generator but not the hold-off,
       so a trigger 20 ns later gives 42.7 to 45.6 ns against 23.7 ns (tt,
       vin 3.6 V).
     - inductor peak current, 1.9 times the design value
     - en is taken once by a run latch in bort_ctl that drives the
       generator, the latch reset and the hold-off. Any en low clears it,
       and it is set again only once the hold-off node is recharged.
     - ``case_enable`` (bench enable: glitches of 0.5 to 16 ns with
       triggers 20, 100 and 400 ns after) at every corner
   * - R9
     - vdd falling over 10 ns during a pulse leaves out high 41 ns after
       vdd reaches 0 (tt, vin 3.6 V), unseen by the hold rows.
     - inductor peak current
     - A fall of vdd is coupled onto the gate of a strong pull-up of the
       hold's sense node in bort_drv; a slow fall is taken by the supply
       detector in bort_ctl.
     - ``review_hold_lost`` (bench hold, at most 10 ns)
   * - R10
     - The vin-before-vdd case starts from an operating point, so the row
       passes with the vin-ramp fix removed.
     - test gap
     - The hold bench ramps vin over 10 us with vdd at 0. Out rises to
       1.22 V there with the hold's pull-up removed.
     - ``review_hold_out`` (bench hold)
   * - R12
     - vdd ramped over 10 us with en tied to it fires a pulse of 1.2 to
       4.1 us with no trigger, and x reaches 3.58 V at ff_hot.
     - inductor peak current, device stress
     - A supply detector in bort_ctl (vdd divided by three against vref,
       about 1.5 V) holds the run latch clear, so the latch is reset, the
       generator off and ready low, then the full hold-off runs.
     - ``case_powerup``, ``case_powerup_longest``, ``case_powerup_x``
       (bench powerup) at every corner
   * - R13
     - The trim search stops with a time step too small at vin 1.8 V,
       because its stop time is not rounded.
     - CI, sweeps
     - The stop time is rounded up to a whole nanosecond.
     - ``case_trim_between`` (ton_trim at vin 1.8 V) at every corner;
       tests/oneshot.test
   * - C4
     - tt, ff_hot and ss_cold, vin 1.7 and 3.6 V: the comparator's turn-on
       charge reaches the ramp after release. A line through the middle of
       the ramp lies 13 to 51 mV above it at the release, and Ton loses
       about 8% at ff_hot against 1% at ss_cold.
     - ton_corners
     - The pair's gate is held at ground and cut off from the ramp for
       about 3 ns after en, and joins it through a switch with a dummy once
       the tail has settled. A gate capacitor on ibias speeds the tail.
       The figure left (-5 to -17 mV) is the static fall of the input
       capacitance, which trims out like the ramp capacitor.
     - ``review_ramp_kick`` (bench ton), open and on ``signoff/pending``;
       comp_ready, ``review_comp_delay``
   * - C5
     - ff_hot: the comparator trips 0.5 ns early on the 4.5 mV/ns ramp, and
       a maximum alone on the delay passes it.
     - ton_corners
     - Lower bounds: the fast-ramp delay is at least 0 ns, and the
       slow-ramp delay at least -1 ns, a systematic offset of at most
       4.5 mV.
     - ``review_comp_delay``, ``review_comp_early`` (bench comp_delay)
   * - L1
     - The extracted bort_gen, vin 1.7 V: the generator settles in 1.31 to
       1.36 us after enable, against 1 us, because the wiring on x, g and
       vc slows the clamp and dilutes the kick on vc.
     - blocks gen_settle
     - Long units upright and the x devices gathered, OTA tail at 0.75 uA,
       g held near its vin 1.7 V level, x clamp for vin 3.6 V: 0.86 to
       0.90 us extracted.
     - gen_settle (bench startup) and ``gen_alone_settle`` in the
       generator's own configuration, on the extraction
   * - L2
     - The extracted bort_comp: its wiring (10 fF on o, 7 to 8 fF on x and
       y, 23 to 26 fF on d1 and d2) makes it about 2.4 times slower than
       its schematic. delay_fast_ns 3.25 / 5.07 / 2.40 ns and ready_ns
       12.46 / 19.28 / 9.98 ns at tt / ss_cold / ff_hot.
     - blocks comp_ready, ton_typ
     - Devices stand on the channel edge with their pads at its end, the
       second stage's pmos side and the output inverters are wider and
       skewed toward the decision, and the load bleeds carry 3 uA:
       2.28 / 3.62 / 1.36 ns and 9.91 / 14.17 / 8.18 ns. A third drawing,
       the output chain as facing columns and xmo1 at 0.84/0.15 um, gives
       2.01 / 3.10 / 1.44 ns and 9.49 / 13.04 / 8.16 ns in the sign-off
       run of commit 14057be. ss_cold and the 1.5 ns at tt are still
       missed and on ``signoff/pending``.
     - comp_ready (bench comp_start) and ``comp_alone_ready`` in the
       comparator's own configuration, ``review_comp_delay``,
       ``review_comp_delay_typ``, ``review_comp_early`` (bench comp_delay),
       all on the extraction
   * - V1
     - vdd sagging to 0.8 to 1.1 V 5 ns into a pulse at vin 1.7 V leaves
       out latched high (tt, 0.9 V: still high 5 us later), because the
       shifter cannot flip and the hold stays off.
     - inductor peak current, outside the vdd range
     - The hold's load and pull-down are gated by the supply detector's
       vok instead of vdd. The pulse is now bounded (tt at most 189 ns,
       ss_cold 376 to 862 ns and over 1 us at 0.8 V).
     - ``case_vdd_sag`` (bench sag), missed at ss_cold and listed
   * - V2
     - The supply detector's threshold has a mismatch sigma of 36.7 mV
       about 1.491 V, 3.5 sigma from the 1.62 V minimum.
     - yield
     - Larger pair and loads, threshold moved down to 1.45 V. 30 samples
       at tt: 1.377 to 1.492 V, sigma 27.4 mV.
     - ``case_vok``, ``case_vok_mismatch`` (bench vok)
   * - V3
     - vref ramping with vdd lets vok rise at vdd 0.90 V, and pulses of up
       to 83 times the settled width follow at ff_hot.
     - inductor peak current
     - Not mended: vref must be at its level before vdd reaches 1 V, a
       rule of the pin in the README.
     - none; the case is recorded in doc/notes/ctl-supply-detector.md
   * - V4
     - The detector's diode wells sat on their drains, forward-biasing each
       source junction by vdd/3 (a vertical pnp in silicon).
     - detector threshold, supply current
     - Each well is tied to its diode's source.
     - ``case_vok``
   * - V5
     - gen_settle reads 1.113 and 1.123 us at 85 C with resistor and
       capacitor high, vdd 1.62 V, vin 1.7 V (ss and ff), on the extracted
       bort_gen.
     - gen_settle at a crossing
     - Not mended; the hold-off of at least 1.8 us keeps triggers out
       meanwhile.
     - ``cross_gen_settle`` (signoff/bort_cross_drawn.toml), listed
   * - V6
     - The enable bench's 100 ps print step bounds ngspice's time step,
       about 15 CPU-minutes for one row.
     - CI time
     - 200 ps, which leaves every width within 0.5 % (500 ps did not).
     - ``case_enable``
   * - M1
     - The Verilog-A view's ramp capacitance taken with an ideal current
       source on bort_ramp reads 144.87 fF at tt and puts the view's Ton
       2.87 % short of the transistors at vin 2.4 V.
     - model_agree
     - bort_gen charges the ramp in the capacitance bench, so that its
       output capacitance stays on the ramp: 149.89 fF and +0.38 %.
     - ``model_agree`` (bench model) at every corner
   * - M2
     - A deck with an undefined parameter makes ngspice ask whether to go
       on. The driver's next command is taken as the answer and the
       command bench waits for ever.
     - CI time
     - The driver stops at the question with the netlist error.
     - ``driver-netlist-error`` in tests/spice.test
   * - M3
     - The behavioural PFM loop's trigger clears part way through the last
       pulse of a burst, and the request's fall resets the view's ramp.
       Peaks down to 3.01 mA at tt, vin 1.7 V.
     - PFM record
     - The request is held while a pulse runs. 7.07 to 7.12 mA.
     - ``make pfm``, doc/results/pfm.csv
   * - T1
     - The trim pins drove the ramp's switches directly, so a code moved
       halfway through a pulse changed that pulse: -9.25 % for code 8 to
       0 and +21.15 % for code 8 to 15 (tt, vin 3.6 V).
     - inductor peak current
     - bort_trim, four latches between the pins and bort_ramp, passes the
       code while q is low and holds it while q is high. It is routed by
       the stock OpenROAD flow, and its netlist of kit cells is simulated
       in the whole circuit.
     - ``case_trim_hold`` and ``case_trim_next`` (bench trim_hold) at
       every corner; logic_bench, logic_reset (bench logic); planted fault
       ``trim_latch_level``
   * - T2
     - The flow's clock tree on q, three clkbuf_8, drew 1.33 uA from vdd
       at a 100 ns retrigger and put iavg at 40.33 uA (tt, vin 3.6 V).
     - blocks iavg
     - The tree is built from clkbuf_1.
     - iavg (bench power)
   * - T3
     - The first routed bort_trim, 148 transistors with a buffer on each
       port, took the Ton deck at tt and vin 1.7 V from 18.1 to 28.2 s of
       CPU.
     - CI time
     - The flow's port buffers are left out, which leaves 84 transistors:
       24.4 s against 17.7 s. The rest is the four latches and the clock
       tree, the smallest the kit's cells give.
     - timed by hand on the deck of the ton bench; no row
   * - G1
     - The case of V5. The OTA's tail floats to about 0.78 V while en is
       low and takes 150 ns to come down after enable, so the clamp does
       nothing at first and the ramp current overshoots by 7 %.
     - gen_settle at a crossing
     - A 0.2 uA bleed mirrored from MIB holds the tail near its working
       level while en is low. 0.618 / 0.643 us at ss_hot_high /
       ff_hot_high, vin 1.7 V, extracted, and at most 0.827 us at every
       crossing.
     - ``cross_gen_settle`` (signoff/bort_cross_drawn.toml), ``gen_settle``,
       ``clamp_pm``
   * - S1
     - The case of V1 at ss_cold. With vdd sagged to 0.8 to 1.1 V the
       supply detector's pair passes tens of nA, and vok fell 0.34 to
       1.9 us after the sag, so out stayed high for 376 ns to over 1 us.
     - inductor peak current, outside the vdd range
     - bort_ctl: a fast path grounds vo and vok when vdd falls by more
       than an lvt threshold, the capacitor on vo has its lower plate on
       vok, and the vok inverters start with an lvt pmos. 16 to 149 ns at
       ss_cold, iidle +0.08 uA at tt.
     - ``case_vdd_sag`` (bench sag), ``case_vok``, ``case_vok_mismatch``,
       ``review_hold_lost``, ``iidle``, ``iavg``
   * - S2
     - The case of V1: once vok falls, the hold's load at vin 1.7 V needs
       about 190 ns to lift sense at ss_cold, and the fall of vdd alone
       gives the fast pull-up 0.76 V of gate drive.
     - inductor peak current, outside the vdd range
     - bort_drv: a second 100 fF MIM couples the fall of vok onto the
       fast pull-up's gate as well.
     - ``case_vdd_sag`` (bench sag), ``review_hold_out``,
       ``review_hold_lost``
   * - R14
     - Ton tilts over vin by a fixed end-path delay of 2.0 to 3.7 ns: the
       error spread over vin 1.7 to 3.6 V was 7.7 points at tt, 12.2 at
       ss_cold and 6.1 at ff_hot.
     - ton_typ, ton_corners margin
     - bort_ramp: a res_high_po resistor of about 28 kOhm between the ramp
       node and the array, so the comparator sees the array plus I·R and
       trips about 2.6 ns early at every vin. The reset acts on a tap three
       quarters along it. Code 8 re-centred with a 2.78 um unit and a base
       unit.
     - ``review_ton_tilt`` (bench ton_tilt), ``review_ton_typ_margin``
   * - R15
     - The ramp's capacitance is half wiring and comparator input, so the
       line through the ramp sits 5 to 21 mV below it at release.
     - review_ramp_kick
     - Not mended. The comparator's gate joins the ramp after release and
       draws a charge that grows with vin, which the series resistor makes
       worse (-31.5 mV at tt, vin 3.6 V). Attempts in the note on the
       comparator and the ramp's intercept.
     - ``review_ramp_kick`` (pending)
   * - R16
     - iavg 39.05 uA against 40, with no budget by block.
     - iavg margin
     - A budget by block and supply from bench budget, in the README. The
       comparator draws 16 uA of iavg, mostly its second stage while the
       ramp is below vref, not the 6.4 uA estimated. Not brought to 34 uA.
     - ``review_iavg_margin`` (pending), bench budget
   * - R17
     - ton_sigma 3.21 % at vin 1.7 V, from an offset of about 13 mV against
       VIN - VOUT.
     - ton_sigma margin
     - bort_gen: OTA loads 1.4/5.6 and mirror mains 11.3/11.3, with a
       0.2 uA bleed through the mirror input while en is low. The clamp's
       offset is 6 mV sigma; the sink, twin and mirror near weak inversion
       share the rest. 3.26 % on 17 samples.
     - ``review_sigma_low`` (pending), bench gen_share
   * - R18
     - The drawn comparator is slow at ss_cold: comp_ready 13.04 ns.
     - comp_ready, end-path spread
     - A fourth drawing: larger tail without load bleeds, a boost on d2
       before the connect, a connect timed from the bias mirror, one NOR
       output gate. comp_ready 10.33 ns at ss_cold, review_comp_delay
       2.62 ns, cross_comp_ready met.
     - ``comp_ready``, ``review_comp_delay``, ``review_comp_delay_typ``
       (pending), ``cross_comp_ready``
   * - R19
     - The sign-off takes 30 min on 8 cores, 113 CPU minutes of it in the
       trim search.
     - CI time
     - Largest time steps of 50 ps for the pulse decks and 200 ps for the
       search's code-choosing runs, coarser steps for enable and sag, and
       the trim review rows at the trim vin. Figures and their accuracy in
       the note on the sign-off's run time.
     - the CI run named in the README
   * - R21
     - An empty file and a patch leftover are committed.
     - housekeeping
     - Removed, and ``.gitignore`` keeps such files out.
     - none
   * - R22
     - A pulse 40 ns after the previous one is 0.6 to 1.1 % longer.
     - Ton history
     - Probed: both terms sit in the comparator, its bias pin kicked 13 to
       26 mV low at turn-off and its tail's off level. Mended by R31.
     - ``review_ton_history``, ``review_comp_history``
   * - R23
     - vref rising with vdd let the one-shot run from vdd 0.90 V and fire a
       pulse of 22 times the settled width.
     - inductor peak current at power-up
     - bort_ctl: vref must pass an absolute threshold (0.33 to 0.45 V over
       the corners) as well as vdd/3 > vref. Clean at ss_cold, nearly so at
       tt, not at ff_hot, where the threshold is reached at vdd 1.0 V. The
       review of the change found it worse at vdd 1.62 V and 85 C (release
       at 0.81 V, first pulse over 1 us) and on power-down with vref
       falling with vdd. A maximum on-time is proposed and not built.
     - ``case_powerup_vref``, ``case_powerup_vref_longest``,
       ``case_powerup_vref_hot`` (pending), ``case_powerup``
   * - R24
     - Ton drifts -4.3 to +6.9 % over -20 to 85 C with the code held.
     - Ton over temperature
     - Not mended. Half is res_high_po's coefficient, and half sits on the
       ramp node like a current lost at 85 C. Three compensations of the
       generator tried and not kept.
     - ``review_ton_temp`` (pending)
   * - R25
     - A fresh review of the fourth comparator drawing with mismatch: on the
       4.5 mV/ns ramp the delay spans -2.67 to +6.36 ns over 8 samples at
       tt (about 12 mV sigma of trip offset), and -1.64 ns at ff, 85 C,
       vdd 1.62 V, so review_comp_early fails in 1 of 8 and 2 of 4 samples.
     - ton_sigma at vin 1.7 V, early trips
     - Not mended in this round. The preamplifier's gain near 1 passes the
       second stage's mismatch (xmp4, xmp5) to the input undivided; a
       sampled row on the comparator's delay is proposed.
     - ``review_sigma_low`` (pending); no sampled comparator row yet
   * - R26
     - The same review: a trigger 7 to 15 ns after the previous pulse gives
       a pulse 0.9 to 1.2 % long at tt, vin 3.6 V, and the array holds
       2.4 mV at a 7 ns gap because it discharges through the resistor's
       last leg.
     - Ton history
     - The history term is the one of R22, mended by R31.
     - ``review_ton_history``, ``review_ton_retrig_fast``
   * - R27
     - The same review: the tilt of the series resistor holds at the
       crossings (0.65 to 2.85 points), but the trim code reaches 15 at both
       passives-low crossings, with -3.22 % left at vin 2.4 V at ff, -20 C.
     - trim range at a crossing
     - Not mended; within ton_corners' 8 % there.
     - runs of the review; no row
   * - R30
     - Half the ramp is not MIM; the step follows the capacitor corner
       (range 20.6 % at ff_hot, step 3.89 % at ss_cold).
     - trim
     - Steps carry the ramp's mix: four units in series, switch, lvt gate.
     - ``trim_down``, ``trim_up``, ``trim_step``
   * - R31
     - Pulses 5 to 12 ns apart run 2.7 points long (tt, 1.7 V, local
       runs): icomp kicked 62 mV at turn-off, tail floating.
     - retriggered Ton
     - Tail grounded while off, icomp's track shielded; ramp and generator
       recentred.
     - ``review_ton_retrig``, ``review_ton_retrig_fast``
   * - R32
     - At 85 C, 1.62 V (ss, tt), a trigger 8 to 24 ns after a pulse gave
       3 to 5 ns: charge left on the boost node tripped the output.
     - retriggered Ton
     - Boost node grounded while off.
     - ``review_ton_retrig_trim``, ``cross_ton_retrig``
