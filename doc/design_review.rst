Design review
=============

The plan was reviewed before any design work by reading it against the
specification, the kit's model files and the sign-off command's help. The
findings and the fix taken for each are listed below, with the row or run
that shows the fault absent. Rows named ``review_*`` and ``case_*`` are the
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
     - Not built yet. The drawn core gets a configuration of kind analog,
       and its extracted netlists replace the schematics in ton, ton_trim
       and model.
     - listed on ``signoff/pending``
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
