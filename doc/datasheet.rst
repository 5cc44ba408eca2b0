BORT adaptive on-time one-shot
==============================

BORT fires the high-side gate pulse of a light-load PFM buck on SKY130. Each
rising edge on ``trig`` gives one pulse on ``out``, from ``vin`` to ground,
whose width holds the inductor peak near 7.5 mA with a 7.4 uH coil. The width
follows Ton = R·C·VREF/(VIN − VOUT), so that Ton·(VIN − VOUT) stays at
55.5 ns·V over the battery range (111 ns at 1.7 V, 46.3 ns at 2.4 V, 23.1 ns
at 3.6 V).

Design
------

A res_high_po resistor runs from ``vin`` to a node x, which a five-transistor
OTA holds at ``vout`` through an NMOS sink. The resistor current is therefore
(VIN − VOUT)/R with no subtraction. A twin of the sink on the same gate and
cascode bias copies that current into a wide-swing cascoded PMOS mirror, which
charges the ramp.

The ramp is an array of cap_mim_m3_1 units with a 4-bit binary trim, behind a
res_high_po resistor of 18.4 kOhm (its four legs alone at tt, an operating
point of the schematic), and is held at ground by an NMOS reset
switch on a tap of that resistor between pulses. Each trim step is a chain of
four units behind its own switch, with an lvt gate on the switched node, so
that it carries the same mix of MIM, wiring and comparator-like capacitance as
the whole ramp and keeps its share of Ton over the corners. A chain of four
units with no switch, always on, sets the steps' share against the range. The
comparator sees the array voltage plus the resistor's drop, so it trips about
R·C early (about 2 ns at tt, from the change of ton_tilt with the legs' length
on the extracted core). This cancels the fixed delay of the comparator, latch and
driver, which would otherwise tilt Ton·(VIN − VOUT) over ``vin``. A
continuous-time comparator checks the ramp against ``vref``. It is biased
only while a pulse runs, and its input joins the ramp 4 to 6 ns after its
bias is switched on, timed by a current from its bias mirror, once its
turn-on has settled. While it is off its tail and its load boost are
grounded, and its bias pin's wiring is shielded from its switched nodes, so
that a pulse soon after another starts from the same state as a lone one.

The control block takes ``en`` and a supply detector, which also requires
``vref`` to be present, once, in a run latch that
starts the generator, releases the pulse latch and times a hold-off. The pulse
latch is set by the trigger and reset by the comparator. A thick-oxide level
shifter and output stage drive ``out``, with a hold that keeps it low while
``vdd`` is absent or too low.

The trim code reaches the ramp array through four latches (bort_trim), which
are open while no pulse runs and hold the code while the pulse latch is set.
They are written in SystemVerilog and placed and routed from the kit's
sky130_fd_sc_hd cells by the stock OpenROAD flow, and their routed netlist is
simulated with the rest of the circuit.

The generator, the ramp array and the comparator form the drawn core. Each is
drawn in Magic from the kit's device generators and simulated from its
extraction. The control block and the driver are schematics with estimated
wire loads.

.. figure:: layout/bort_gen.png
   :width: 60%

   Generator (bort_gen), drawn.

.. figure:: layout/bort_ramp.png
   :width: 60%

   Ramp array with trim (bort_ramp), drawn.

.. figure:: layout/bort_comp.png
   :width: 60%

   Comparator (bort_comp), drawn.

Operation
---------

With ``en`` high and ``vdd`` in its range, the generator runs and the reset
switch holds the ramp at ground while it carries the mirror current. A rising
edge on ``trig`` sets the latch. The comparator is biased at once, and the ramp
is released as ``out`` rises, so that the ramp starts with the output edge. The
ramp rises at I/C, and when it crosses ``vref`` the comparator resets the
latch. ``out`` then falls, the ramp is discharged and the comparator is
switched off.

A trigger is taken only while the one-shot is ready. It is ignored until
``vdd`` has passed the supply detector's threshold, then for a hold-off after
``en`` rises while the generator settles, and for a few nanoseconds after each
pulse ends. A trigger that arrives while it is ignored is dropped, never held.
The hold-off is 1.8 to 2.4 us at tt, ss_cold and ff_hot. It is longer with
slow transistors when hot at low ``vdd``, and shorter after a low level of a
few nanoseconds on ``en``. Any low level on ``en`` restarts it.

The trim code on ``t0`` to ``t3`` sets the ramp capacitance in fifteen binary
steps about the centre of the array. Code 8 is the untrimmed setting, and one
code per part is chosen at VIN = 2.4 V. A code written while a pulse runs
does not change that pulse. It takes effect when the pulse ends, so the next
pulse has the new width (rows case_trim_hold and case_trim_next).

While ``vdd`` is absent, or falls below about 1.4 V, the output is held low
from ``vin``, and so it is while ``vref`` is under about 0.39 V (0.33 V at
ff_hot, 0.45 V at ss_cold). The supply detector compares ``vdd``/3 with
``vref``, so a reference that rises in proportion with ``vdd`` gives no
measure of ``vdd``. With such a reference the one-shot can start at a ``vdd``
as low as 1.0 V at ff_hot, or 0.81 V at 85 C with a final ``vdd`` of 1.62 V,
and its first pulse can then last over 1 us (case_powerup_vref,
case_powerup_vref_hot).

Pins
----

=========  =========  ==============  ==================================================
Pin        Direction  Level           Use
=========  =========  ==============  ==================================================
vin        supply     1.7 to 3.6 V    battery rail
vout       input      1.2 V           buck output, the clamp's reference
vdd        supply     1.62 to 1.98 V  core supply
vss        ground     0 V
en         input      vdd             enable, active high, may be tied to vdd
trig       input      vdd             a rising edge fires one pulse
vref       input      0.5 V           ramp threshold and supply detector reference
ibias      input      1 uA            sunk by the cell from a source on vdd
t0 to t3   input      vdd             trim code, binary, t0 the least significant bit
out        output     vin             gate drive into 200 fF
=========  =========  ==============  ==================================================

Operating conditions
--------------------

===========================  =====  =====  =====  ====
Parameter                    Min    Typ    Max    Unit
===========================  =====  =====  =====  ====
vin                          1.7    2.4    3.6    V
vout                                1.2           V
vdd                          1.62   1.8    1.98   V
vref                                0.5           V
ibias                               1             uA
Temperature                  -20    27     85     C
Load on out                         200           fF
trig high time               2                    ns
===========================  =====  =====  =====  ====

Corners
-------

Every figure below is taken at one or more of three corners, each with its
resistor and capacitor corner. The crossings of these corners (a slow MOS
corner with hot temperature, a fast one with low vdd, the passives against the
transistors) are run apart from this datasheet on the generator and the
comparator.

=======  =======  ====  ===========  ==================  ===================
Corner   Process  vdd   Temperature  Resistor, MIM       Default vin
=======  =======  ====  ===========  ==================  ===================
tt       tt       1.8   27 C         typical             2.4 V
ss_cold  ss       1.62  -20 C        high                1.7 V
ff_hot   ff       1.98  85 C         low                 3.6 V
=======  =======  ====  ===========  ==================  ===================

A row without a vin in its conditions runs at the corner's default vin.

Electrical characteristics
--------------------------

The table is typed by ``make datasheet-table`` (scripts/datasheet.tcl) from the
values and the judgement of one sign-off run of signoff/bort.toml, named in its
first line. Typ is the tt figure. Min and Max are the least and greatest over
the corners, or over the mismatch samples where the row has them, and stay empty
where the row is held at one corner only.

The Source column gives the netlist of each figure:

- extracted: every block of the bench is drawn and simulated from its
  extraction.
- schematic: the bench holds the control block or the driver, which have no
  layout. The generator, ramp and comparator in it are still simulated from
  their extractions, so the whole-circuit rows (Ton among them) fall here.
- model: the Verilog-A model. model_agree sets the model against the
  transistors of the same corner (the whole circuit with the extracted core);
  review_model_ton judges the model's own Ton.
- RTL, routed: the trim hold logic's Icarus bench of the RTL, then the routed
  netlist of kit cells in ngspice.
- routed: the OpenROAD flow's routed design of the trim hold logic.

The Limit and Status columns are the sign-off run's own words. Rows marked
(stretch) gate nothing.

.. characteristics begin: typed by scripts/datasheet.tcl, do not edit by hand

Typed from the CI run of commit a23308b (bash .ci/run on a fresh clone, 8 cores).

======================================================================================================================  =================================  ===================  =========  =========  =========  ======  ==========================  ===========  =================================
Parameter                                                                                                               Conditions                         Corners              Min        Typ        Max        Unit    Limit                       Source       Status
======================================================================================================================  =================================  ===================  =========  =========  =========  ======  ==========================  ===========  =================================
**Pulse width**
Ton error against 55.5 ns V, code 8                                                                                     vin 1.7                            tt                              1.476                 %       at least -5, at most 5      schematic    met on the schematic
Ton error against 55.5 ns V, code 8                                                                                     vin 2.4                            tt                              0.4951                %       at least -5, at most 5      schematic    met on the schematic
Ton error against 55.5 ns V, code 8                                                                                     vin 3.6                            tt                              -0.1095               %       at least -5, at most 5      schematic    met on the schematic
Ton error, code chosen at 2.4 V                                                                                         vin 1.7                            tt, ss_cold, ff_hot  0.3017     1.476      1.476      %       at least -8, at most 8      schematic    met on the schematic
Ton error, code chosen at 2.4 V                                                                                         vin 2.0                            tt, ss_cold, ff_hot  0.4824     0.9006     0.9006     %       at least -8, at most 8      schematic    met on the schematic
Ton error, code chosen at 2.4 V                                                                                         vin 2.4                            tt, ss_cold, ff_hot  -0.1732    0.4951     1.052      %       at least -8, at most 8      schematic    met on the schematic
Ton error, code chosen at 2.4 V                                                                                         vin 3.0                            tt, ss_cold, ff_hot  -0.9909    0.1494     2.029      %       at least -8, at most 8      schematic    met on the schematic
Ton error, code chosen at 2.4 V                                                                                         vin 3.6                            tt, ss_cold, ff_hot  -1.704     -0.1095    3.061      %       at least -8, at most 8      schematic    met on the schematic
Ton error, code chosen at 2.4 V                                                                                         vin 1.8                            tt, ss_cold, ff_hot  0.313      1.239      1.239      %       at least -8, at most 8      schematic    met on the schematic
Ton sigma over mean, mismatch, code 8                                                                                   vin 1.7, sigma/mean of 30 samples  tt                              0.02206                       at most 0.04                schematic    met on the schematic
Ton sigma over mean, mismatch, code 8                                                                                   vin 3.6, sigma/mean of 30 samples  tt                              0.01836                       at most 0.04                schematic    met on the schematic
Ton sigma over mean, each sample trimmed                                                                                vin 1.7, sigma/mean of 30 samples  tt                              0.01366                       at most 0.025               schematic    met on the schematic (stretch)
Ton sigma over mean, each sample trimmed                                                                                vin 3.6, sigma/mean of 30 samples  tt                              0.009989                      at most 0.025               schematic    met on the schematic (stretch)
Model Ton against the extracted transistors                                                                             vin 1.7                            tt, ss_cold, ff_hot  0.6092     0.7764     0.9251     %       at least -4, at most 4      model        met on the schematic
Model Ton against the extracted transistors                                                                             vin 2.4                            tt, ss_cold, ff_hot  0.053      0.1982     0.1982     %       at least -4, at most 4      model        met on the schematic
Model Ton against the extracted transistors                                                                             vin 3.6                            tt, ss_cold, ff_hot  -0.2969    -0.1415    -0.1415    %       at least -4, at most 4      model        met on the schematic
Ton of the Verilog-A view against 55.5 ns V, mid trim code                                                              vin 1.7                            tt                              2.264                 %       at least -5, at most 5      model        met on the schematic
Ton of the Verilog-A view against 55.5 ns V, mid trim code                                                              vin 2.4                            tt                              0.6943                %       at least -5, at most 5      model        met on the schematic
Ton of the Verilog-A view against 55.5 ns V, mid trim code                                                              vin 3.6                            tt                              -0.2508               %       at least -5, at most 5      model        met on the schematic
**Trim**
Range below the centre, code 0                                                                                          vin 2.4                            tt, ss_cold, ff_hot  25.28      25.91      25.91      %       at least 25                 schematic    met on the schematic
Range above the centre, code 15                                                                                         vin 2.4                            tt, ss_cold, ff_hot  25.17      25.78      25.78      %       at least 25                 schematic    met on the schematic
Largest step                                                                                                            vin 2.4                            tt, ss_cold, ff_hot  3.394      3.473      3.473      %       at most 3.5                 schematic    met on the schematic
Pulse width, code moved during the pulse                                                                                vin 3.6                            tt, ss_cold, ff_hot  -0.004552             0.003896   %       at least -0.5, at most 0.5  schematic    met on the schematic
Change of the next pulse, code moved                                                                                    vin 3.6                            tt, ss_cold, ff_hot  20.91      21.56      21.56      %       at least 10                 schematic    met on the schematic
**Output**
Trigger to output rising edge                                                                                           vin 1.7                            tt, ss_cold, ff_hot  2.288      2.76       3.513      ns      at most 5                   schematic    met on the schematic
Trigger to output rising edge                                                                                           vin 3.6                            tt, ss_cold, ff_hot  1.063      1.156      1.394      ns      at most 5                   schematic    met on the schematic
Output high, below vin                                                                                                  vin 1.7                            tt, ss_cold, ff_hot  0.177      0.279      0.538      mV      at most 50                  schematic    met on the schematic
Output high, below vin                                                                                                  vin 3.6                            tt, ss_cold, ff_hot  0          0          0          mV      at most 50                  schematic    met on the schematic
Output low, above ground                                                                                                vin 1.7                            tt, ss_cold, ff_hot  0.000103   0.0002359  0.0003758  mV      at most 50                  schematic    met on the schematic
Output low, above ground                                                                                                vin 3.6                            tt, ss_cold, ff_hot  0.001304   0.003966   0.004753   mV      at most 50                  schematic    met on the schematic
**Supply current**
Average, retrigger every 100 ns, load charge excluded                                                                   vin 3.6                            tt                              39.51                 uA      at most 40                  schematic    met on the schematic
Idle, en high                                                                                                           vin 3.6                            tt                              18.67                 uA      at most 24                  schematic    met on the schematic
Idle, en high, stretch                                                                                                  vin 3.6                            tt                              18.67                 uA      at most 12                  schematic    missed on the schematic (stretch)
**Stability and start-up**
Clamp loop phase margin                                                                                                 vin 1.7                            tt, ss_cold, ff_hot  66.43      72.29      74.37      deg     at least 50                 extracted    met
Clamp loop phase margin                                                                                                 vin 3.6                            tt, ss_cold, ff_hot  82.77      90.69      90.69      deg     at least 50                 extracted    met
Generator within 1 % of final after en                                                                                  vin 1.7                            tt, ss_cold, ff_hot  0.566      0.566      0.6342     us      at most 1                   extracted    met
Generator within 1 % of final after en                                                                                  vin 3.6                            tt, ss_cold, ff_hot  0.6427     0.6427     0.7137     us      at most 1                   extracted    met
Comparator decision after its bias is switched on                                                                                                          tt, ss_cold, ff_hot  6.512      7.385      9.765      ns      at most 10                  extracted    met
**Comparator and ramp**
Comparator delay, 22 mV/ns ramp                                                                                                                            tt, ss_cold, ff_hot  1.11       1.599      2.539      ns      at least 0, at most 2.5     extracted    missed
Comparator delay, 22 mV/ns ramp                                                                                                                            tt                              1.599                 ns      at most 1.5                 extracted    missed
Comparator delay, 4.5 mV/ns ramp                                                                                                                           tt, ss_cold, ff_hot  -0.2035    1.445      3.677      ns      at least -1                 extracted    met
Ramp deviation 1 ns after release                                                                                       vin 1.7                            tt, ss_cold, ff_hot  -4.742     -3.282     -1.272     mV      at least -5, at most 5      schematic    met on the schematic
Ramp deviation 1 ns after release                                                                                       vin 3.6                            tt, ss_cold, ff_hot  0.7709     1.473      3.021      mV      at least -5, at most 5      schematic    met on the schematic
Ramp intercept at release                                                                                               vin 1.7                            tt, ss_cold, ff_hot  -2.926     0.6099     6.422      mV      at least -5, at most 5      schematic    missed on the schematic
Ramp intercept at release                                                                                               vin 3.6                            tt, ss_cold, ff_hot  -15.45     -15.45     -12.63     mV      at least -5, at most 5      schematic    missed on the schematic
**Function**
Correct pulses of four triggers                                                                                         vin 1.7                            tt                              4                             at least 4, at most 4       schematic    met on the schematic
Correct pulses of four triggers                                                                                         vin 3.6                            tt                              4                             at least 4, at most 4       schematic    met on the schematic
Correct pulses of four triggers                                                                                         vin 1.7                            tt, ss_cold, ff_hot  4          4          4                  at least 4, at most 4       schematic    met on the schematic
Correct pulses of four triggers                                                                                         vin 3.6                            tt, ss_cold, ff_hot  4          4          4                  at least 4, at most 4       schematic    met on the schematic
Wrong pulses, second trigger near the pulse end                                                                         vin 3.6                            tt, ss_cold, ff_hot  0          0          0                  at most 0                   schematic    met on the schematic
Wrong pulses after en rises or glitches                                                                                 vin 3.6                            tt, ss_cold, ff_hot  0          0          0                  at most 0                   schematic    met on the schematic
Highest x after en rises                                                                                                vin 3.6                            tt, ss_cold, ff_hot  1.802      1.854      1.915      V       at most 1.98                schematic    met on the schematic
Wrong pulses while vdd ramps, en tied to vdd                                                                                                               tt, ss_cold, ff_hot  0          0          0                  at most 0                   schematic    met on the schematic
Longest pulse over the settled width, vdd ramp                                                                                                             tt, ss_cold, ff_hot  0          0.058      0.222      %       at most 2                   schematic    met on the schematic
Highest x while vdd ramps                                                                                                                                  tt, ss_cold, ff_hot  1.24       1.484      1.795      V       at most 1.98                schematic    met on the schematic
**Supply loss**
Output while vdd is absent or lost                                                                                      vin 3.6                            tt, ss_cold, ff_hot  11.78      17.36      22.12      mV      at most 50                  schematic    met on the schematic
Highest x while vdd is absent or lost                                                                                   vin 3.6                            tt, ss_cold, ff_hot  1.763      1.794      1.794      V       at most 1.98                schematic    met on the schematic
vdd falling during a pulse, to out low                                                                                  vin 3.6                            tt, ss_cold, ff_hot  3.42       4.92       6.25       ns      at most 10                  schematic    met on the schematic
Highest x, vdd at 0 V                                                                                                                                      tt, ss_cold, ff_hot  1.208      1.244      1.339      V       at most 1.98                extracted    met
Pulse with vdd sagging below its range                                                                                  vsag 0.8                           tt, ss_cold, ff_hot  11.27      12.6       15.63      ns      at most 250                 schematic    met on the schematic
Pulse with vdd sagging below its range                                                                                  vsag 0.9                           tt, ss_cold, ff_hot  12.26      13.41      21.15      ns      at most 250                 schematic    met on the schematic
Pulse with vdd sagging below its range                                                                                  vsag 1.0                           tt, ss_cold, ff_hot  13.26      15.05      147.1      ns      at most 250                 schematic    met on the schematic
Pulse with vdd sagging below its range                                                                                  vsag 1.1                           tt, ss_cold, ff_hot  14.33      21.27      151.5      ns      at most 250                 schematic    met on the schematic
Supply detector threshold                                                                                                                                  tt, ss_cold, ff_hot  1.419      1.463      1.508      V       at least 1.3, at most 1.58  schematic    met on the schematic
Supply detector threshold, mismatch                                                                                                                        tt, 30 samples       1.388                 1.502      V       at least 1.3, at most 1.58  schematic    met on the schematic
**Trim hold logic**
Self-checking logic testbench failures                                                                                                                     tt                              0                             at most 0                   RTL, routed  met
Unknown outputs after reset                                                                                                                                tt                              0                             at most 0                   RTL, routed  met
Routing, DRC and antenna violations of the logic                                                                                                           tt                              0                             at most 0                   routed       met
Worst setup slack, slow and fast, 5% derate                                                                                                                tt                              10.02                 ns      at least 0                  routed       met
Worst hold slack, slow and fast, 5% derate                                                                                                                 tt                              4.69                  ns      at least 0                  routed       met
**Other rows**
Largest minus least Ton error over vin 1.7 to 3.6 V, code chosen at 2.4 V                                                                                  tt, ss_cold, ff_hot  1.586      1.586      2.98       points  at most 4                   schematic    met on the schematic
Ton error against 55.5 ns V, mid trim code, with margin to ton_typ                                                      vin 1.7                            tt                              1.476                 %       at least -3, at most 3      schematic    met on the schematic
Ton error against 55.5 ns V, mid trim code, with margin to ton_typ                                                      vin 2.4                            tt                              0.4951                %       at least -3, at most 3      schematic    met on the schematic
Ton error against 55.5 ns V, mid trim code, with margin to ton_typ                                                      vin 3.6                            tt                              -0.1095               %       at least -3, at most 3      schematic    met on the schematic
Average current, retrigger every 100 ns, less the load charge, with margin to iavg                                      vin 3.6                            tt                              39.51                 uA      at most 34                  schematic    missed on the schematic
Ton sigma over mean at vin 1.7 V, mismatch, trim code 8, with margin to ton_sigma                                       vin 1.7, sigma/mean of 30 samples  tt                              0.02206                       at most 0.027               schematic    met on the schematic
Pulses that differ from the settled width while vdd ramps, vref rising with vdd or after it                             vreframp 1                         tt, ss_cold, ff_hot  0          1          4                  at most 0                   schematic    missed on the schematic
Pulses that differ from the settled width while vdd ramps, vref rising with vdd or after it                             vreframp 2                         tt, ss_cold, ff_hot  0          0          0                  at most 0                   schematic    missed on the schematic
Longest pulse over the settled width while vdd ramps, vref rising with vdd or after it                                  vreframp 1                         tt, ss_cold, ff_hot  0.011      0.063      627.9      %       at most 2                   schematic    missed on the schematic
Longest pulse over the settled width while vdd ramps, vref rising with vdd or after it                                  vreframp 2                         tt, ss_cold, ff_hot  0          0          0.134      %       at most 2                   schematic    missed on the schematic
Width of a pulse that starts 40 ns after the previous one ended, against a lone pulse                                   vin 1.7                            tt, ss_cold, ff_hot  0.08266    0.2223     0.3733     %       at least -0.5, at most 0.5  schematic    met on the schematic
Width of a pulse that starts 40 ns after the previous one ended, against a lone pulse                                   vin 3.6                            tt, ss_cold, ff_hot  -0.02797   0.002554   0.002554   %       at least -0.5, at most 0.5  schematic    met on the schematic
Ton error against 55.5 ns V, mid trim code, of a pulse triggered gap ns after the previous one ended                    gap 5, vin 1.7                     tt                              2.043                 %       at least -5, at most 5      schematic    met on the schematic
Ton error against 55.5 ns V, mid trim code, of a pulse triggered gap ns after the previous one ended                    gap 5, vin 2.4                     tt                              0.619                 %       at least -5, at most 5      schematic    met on the schematic
Ton error against 55.5 ns V, mid trim code, of a pulse triggered gap ns after the previous one ended                    gap 7, vin 1.7                     tt                              2.21                  %       at least -5, at most 5      schematic    met on the schematic
Ton error against 55.5 ns V, mid trim code, of a pulse triggered gap ns after the previous one ended                    gap 7, vin 2.4                     tt                              0.9364                %       at least -5, at most 5      schematic    met on the schematic
Ton error against 55.5 ns V, mid trim code, of a pulse triggered gap ns after the previous one ended                    gap 10, vin 1.7                    tt                              2.156                 %       at least -5, at most 5      schematic    met on the schematic
Ton error against 55.5 ns V, mid trim code, of a pulse triggered gap ns after the previous one ended                    gap 10, vin 2.4                    tt                              0.9593                %       at least -5, at most 5      schematic    met on the schematic
Ton error against 55.5 ns V, mid trim code, of a pulse triggered gap ns after the previous one ended                    gap 12, vin 1.7                    tt                              2.104                 %       at least -5, at most 5      schematic    met on the schematic
Ton error against 55.5 ns V, mid trim code, of a pulse triggered gap ns after the previous one ended                    gap 12, vin 2.4                    tt                              0.9146                %       at least -5, at most 5      schematic    met on the schematic
Ton error against 55.5 ns V, mid trim code, of a pulse triggered gap ns after the previous one ended                    gap 7, vin 3.6                     tt                              -0.1238               %       at least -5, at most 5      schematic    met on the schematic
Ton error against 55.5 ns V, mid trim code, of a pulse triggered gap ns after the previous one ended                    gap 10, vin 3.6                    tt                              -0.04363              %       at least -5, at most 5      schematic    met on the schematic
Ton error against 55.5 ns V, mid trim code, of a pulse triggered gap ns after the previous one ended                    gap 12, vin 3.6                    tt                              -0.04657              %       at least -5, at most 5      schematic    met on the schematic
Ton error against 55.5 ns V of a pulse triggered 8 to 28 ns after the previous one ended, corner's code, the worst gap  vin 1.7                            tt, ss_cold, ff_hot  0.6224     2.182      2.196      %       at least -8, at most 8      schematic    met on the schematic
Ton error against 55.5 ns V of a pulse triggered 8 to 28 ns after the previous one ended, corner's code, the worst gap  vin 2.4                            tt, ss_cold, ff_hot  0.3841     0.9435     1.282      %       at least -8, at most 8      schematic    met on the schematic
Pulses triggered 8 to 28 ns after the previous one ended that do not come within 50 mV of vin                           vin 1.7                            tt, ss_cold, ff_hot  0          0          0                  at most 0                   schematic    met on the schematic
Pulses triggered 8 to 28 ns after the previous one ended that do not come within 50 mV of vin                           vin 2.4                            tt, ss_cold, ff_hot  0          0          0                  at most 0                   schematic    met on the schematic
Ton at -20 or 85 C against 27 C with trim code 8, the worse end, signed                                                 vin 1.7                            tt                              4.704                 %       at least -3, at most 3      schematic    missed on the schematic
Ton at -20 or 85 C against 27 C with trim code 8, the worse end, signed                                                 vin 2.4                            tt                              4.434                 %       at least -3, at most 3      schematic    missed on the schematic
Ton at -20 or 85 C against 27 C with trim code 8, the worse end, signed                                                 vin 3.6                            tt                              3.903                 %       at least -3, at most 3      schematic    missed on the schematic
Comparator delay of a pulse 40 ns after the previous one, against the first pulse                                       vin 3.6                            tt, ss_cold, ff_hot  -36.42     -22.81     -13.65     ps      at least -100, at most 100  extracted    met
Longest pulse over the settled width, vref rising with vdd to 1.62 V, 85 C                                              temp 85, vdd 1.62, vreframp 1      tt, ss_cold, ff_hot  854.3      3233.0     7292.9     %       at most 2                   schematic    missed on the schematic
======================================================================================================================  =================================  ===================  =========  =========  =========  ======  ==========================  ===========  =================================

.. characteristics end

Pulse width
~~~~~~~~~~~

Ton is held within the specification's 5 % at typical with code 8, and within
8 % at every corner once a code has been chosen at 2.4 V (ton_typ, ton_corners).
The error grows with vin because the delay of the end path, mostly the
comparator's (review_comp_delay), does not scale with the ramp and is a larger
share of the short pulse at 3.6 V. The model's sweep below fills in the curve
between the transistor points.

.. figure:: plots/ton_vin.png
   :width: 90%

   Ton against VIN at the three corners, each with its trim code. Lines are the
   model's 40-point sweep, points the transistors (doc/results/sweep.csv,
   ``make sweep`` on the circuit of commit 7f7e01f).

.. figure:: plots/ton_error.png
   :width: 90%

   Ton·(VIN − VOUT) against 55.5 ns·V, from the same records.

Trim
~~~~

The trim table is from the trim bench at vin 2.4 V and each corner, written to
doc/results/trim.csv by ``make records`` on the circuit of commit 7f7e01f and
typed here by ``make datasheet``.
The bench holds the whole circuit, so its source is schematic in the sense
above, with the drawn core extracted. It raises ``en``, waits out the hold-off
and fires a pulse at code 8 and then one at each code from 0 to 15, 600 ns
apart, so that every code is measured on a pulse that follows another. The
error is Ton·(VIN − VOUT) against 55.5 ns·V. The trim rows of the
characteristics table (trim_down, trim_up, trim_step) are taken about the
centre of the array, midway between codes 7 and 8, at each corner.

.. trim begin: typed by scripts/datasheet.tcl, do not edit by hand

Typed from doc/results/trim.csv (make records: signoff sim signoff/bort.toml trim --corner tt,ss_cold,ff_hot --at vin=2.4, Ton of each code from the deck's table).

====  =======  ======  ============  ===========  ===========  ==========
Code  tt (ns)  tt (%)  ss_cold (ns)  ss_cold (%)  ff_hot (ns)  ff_hot (%)
====  =======  ======  ============  ===========  ===========  ==========
0     33.86    -26.79  41.10         -11.14       29.12        -37.03
1     35.45    -23.36  42.98         -7.07        30.44        -34.19
2     37.03    -19.94  44.85         -3.02        31.76        -31.34
3     38.60    -16.53  46.74         1.05         33.07        -28.50
4     40.19    -13.11  48.60         5.09         34.39        -25.65
5     41.76    -9.71   50.48         9.14         35.70        -22.82
6     43.34    -6.30   52.35         13.18        37.01        -19.98
7     44.91    -2.91   54.21         17.20        38.32        -17.15
8     46.49    0.52    56.09         21.27        39.64        -14.29
9     48.06    3.91    57.95         25.29        40.95        -11.47
10    49.64    7.33    59.81         29.32        42.26        -8.63
11    51.21    10.72   61.68         33.36        43.57        -5.79
12    52.78    14.12   63.54         37.38        44.88        -2.96
13    54.35    17.51   65.39         41.38        46.18        -0.15
14    55.91    20.89   67.25         45.41        47.49        2.68
15    57.48    24.28   69.10         49.41        48.79        5.49
====  =======  ======  ============  ===========  ===========  ==========

.. trim end

At ff_hot the target lies between codes 13 and 14, and at ss_cold between
codes 2 and 3, so one code is left above the upper one at ff_hot and two
below the lower one at ss_cold.

.. figure:: plots/ton_trim.png
   :width: 90%

   Ton against the trim code at vin 2.4 V (doc/results/trim.csv).

Inductor peak current
~~~~~~~~~~~~~~~~~~~~~

The model's PFM loop drives a lumped 7.4 uH coil of Q 20 with the one-shot's
pulses and records the inductor peak of every pulse (doc/results/pfm.csv,
``make pfm``). This figure is from the model only. In the record made by
``make sweep`` and ``make pfm`` on the circuit of commit 7f7e01f, the mean
peak runs from 7.61 mA (ss_cold, 1.7 V) to 8.57 mA (ss_cold, 3.6 V), +1.5 % to
+14.2 % of 7.5 mA. It rises with VIN, and the peaks of one run stay within
0.1 mA of each other.

.. figure:: plots/ilpk_vin.png
   :width: 90%

   Inductor peak current against VIN, mean with the least and greatest peak of
   each run.

Supply current
~~~~~~~~~~~~~~

The idle current is taken from a transient with ``en`` high after the circuit
has settled, and the average current with a trigger every 100 ns, both at tt
and vin 3.6 V (iidle, iavg). The charge delivered into the 200 fF load is left
out of the average. The idle current misses the stretch goal of 12 uA.

Stability and start-up
~~~~~~~~~~~~~~~~~~~~~~

The clamp loop's phase margin is read from the closed-loop response of x to an
ac source on ``vout`` on the extracted generator (clamp_pm). The generator
settles to within 1 % of its final current after ``en`` (gen_settle). The
comparator's decision after its bias is switched on is shown at every corner
(comp_ready), within its 10 ns bound at every corner.

Mismatch
~~~~~~~~

Mismatch figures come from 30 samples with fixed seeds at tt. ton_sigma is the
spread of Ton over its mean with code 8, and ton_sigma_trimmed the same after
each sample has been trimmed at 2.4 V. case_vok_mismatch gives the spread of the
supply detector's threshold.

Jitter estimate
---------------

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The jitter below is therefore an estimate from ``.noise`` at static
working points (bench noise, ``signoff sim signoff/bort.toml noise --corner C
--at vin=1.7,3.6``, extracted generator and comparator), turned into a spread of
Ton by scripts/jitter.tcl. Three independent terms are added in quadrature.

- The ramp current's noise, with the ramp held at vref/2, integrated over Ton
  on the ramp. Its density is weighted by the squared magnitude of
  sin(πf·Ton)/(πf) from 1 kHz to 10 GHz, and the charge is divided by the
  current.
- The kT/C that the reset switch leaves on the ramp as it opens, with C taken
  as I·Ton/VREF. It is added to the ramp column.
- The comparator held at its trip point by a servo that opens above 1 kHz. Its
  output noise over 1 kHz to 10 GHz is referred to the input through the
  low-frequency gain and divided by the ramp's slope at vref, VREF/Ton.

Ton is taken as 55.5 ns·V/(VIN − VOUT) in every term. Noise below 1 kHz is
slower than a millisecond and counts as drift rather than jitter. The bias current, ``vref`` and ``vout`` are ideal sources in the bench,
and the trigger's own jitter is not included. The table is written by
``make records`` to doc/results/noise.csv and typed here by ``make datasheet``.
The record was made on the circuit of commit 14057be, an earlier drawing of the
comparator, and has not been rerun since, because benches/noise.sp probes a
comparator node that the later drawings no longer have.

.. noise begin: typed by scripts/datasheet.tcl, do not edit by hand

Typed from doc/results/noise.csv (make records: signoff sim signoff/bort.toml noise --corner tt,ss_cold,ff_hot --at vin=1.7,3.6, figures from scripts/jitter.tcl).

=======  =======  ========  =========  ===============  ==========  ================
Corner   VIN (V)  Ton (ns)  Ramp (ps)  Comparator (ps)  Total (ps)  Total (% of Ton)
=======  =======  ========  =========  ===============  ==========  ================
tt       1.7      111       214.5      51.06            220.5       0.199
tt       3.6      23.12     26.6       10.64            28.65       0.124
ss_cold  1.7      111       233.6      36.56            236.4       0.213
ss_cold  3.6      23.12     28.11      7.617            29.13       0.126
ff_hot   1.7      111       200        86.22            217.8       0.196
ff_hot   3.6      23.12     25.03      17.96            30.81       0.133
=======  =======  ========  =========  ===============  ==========  ================

.. noise end

At vin 1.7 V the ramp's current noise dominates. The mirror and sink
transistors make about five times the resistor's own noise current there.
