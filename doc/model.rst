Verilog-A view
==============

``model/bort.va`` is an event-free behavioural view of the one-shot, compiled
by OpenVAF into ``build/model/bort.osdi`` (``make model``). Every simulation
of ``signoff/bort.toml`` loads it through ``[spice] osdi``. It holds four
parts, each written as its equation:

- the resistor current, I = (V(vin) - V(vout) - vos)/r;
- a ramp that integrates I on c while the output is high, with a smooth
  reset through rreset while the request is low;
- a tanh threshold of the ramp plus I·rs against V(vref) + offset, rs being
  the ramp's series resistor, whose drop leads the array;
- an RC delay of time constant delay/ln 2 between the threshold and the
  output, which drives out to V(vin) through rout.

The request is a level. It must stay high for longer than the longest pulse,
and its fall resets the ramp. The output follows the request through the RC
delay, and the ramp is released as out crosses half its swing, as the
transistors release theirs when out rises. Once the threshold trips, out falls
one delay later, the ramp stops and holds above vref, and out stays low until
the request falls. Ton at out's half swing is therefore

    Ton = c (V(vref) + offset)/I - rs c + delay

The view contains no ``cross``, ``timer``, ``transition``, ``idtmod`` or
``absdelay``, because OpenVAF compiles them and then computes them wrongly.
The trim code enters only through c, and the view draws no current from its
pins. Its trigger-to-out delay is the delay parameter, not the circuit's own
start path, which the delay row of the specification holds on the
transistors.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - vin
     - input
     - battery rail, sensed; top of the resistor and level of out
   * - vout
     - input
     - buck output, sensed; the clamp's reference
   * - vref
     - input
     - ramp threshold
   * - req
     - input
     - pulse request, a level from 0 to vlogic
   * - out
     - output
     - gate drive from V(vin) to vss through rout
   * - vss
     - ground
     -

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Default
     - Meaning
   * - r
     - Ohm
     - 825e3
     - effective resistor, from the generator's current
   * - vos
     - V
     - 0
     - clamp offset, from the same fit
   * - c
     - F
     - 134e-15
     - effective ramp capacitance at the trim code
   * - offset
     - V
     - 0
     - comparator offset, positive for a late trip
   * - rs
     - Ohm
     - 0
     - series resistor of the ramp, whose drop the comparator sees ahead of the array
   * - delay
     - s
     - 2e-9
     - every fixed time of the pulse, added to the ramp's
   * - vlogic
     - V
     - 1.8
     - request level, set to the corner's vdd
   * - vsharp
     - V
     - 1e-3
     - width of the threshold
   * - share
     - 1
     - 0.05
     - width of the request and release steps, as a share of their swing
   * - rreset
     - Ohm
     - 3.7e3
     - reset resistance
   * - rout
     - Ohm
     - 100
     - output resistance

Parameter extraction
--------------------

The command bench ``model`` (``scripts/model.tcl``) runs every block through
the corner's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the drawn
blocks are their extractions and bort_ctl and bort_drv are schematic. All its
runs share one ngspice process. The blocks are measured at both ends of vin
(1.7 and 3.6 V), independently of the row's vin, so a corner has one set of
parameters.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Parameter
     - Bench
     - Measurement
   * - r, vos
     - ``benches/model_gen.sp``: bort_gen with its output held at vref/2 and
       bort_comp on its comparator bias
     - least-squares line through the output current over a dc sweep of vin
       from 1.7 to 3.6 V in 50 mV steps
   * - c
     - ``benches/model_ramp.sp``: bort_gen at vin 1.7 and 3.6 V charging
       bort_ramp at the trim code, bort_comp on the ramp and enabled ahead of
       the release as in the core
     - time from the release (rst at vdd/2) to the ramp crossing vref, fitted
       as t = c vref/I + advance over both currents. The generator's output
       capacitance and the comparator's input stay on the ramp.
   * - offset
     - the same runs
     - delay from the ramp's crossing to trip at vdd/2, fitted as
       d = offset/slope + comparator delay, with the slope taken over the
       last 20% of the ramp before vref
   * - delay
     - ``benches/model_paths.sp``: bort_ctl and bort_drv loaded by bort_ramp,
       bort_comp and 200 fF, a trigger and a trip edge 30 ns later
     - comparator delay + advance + start + end, with start the release less
       out's rise and end out's fall less the trip, both at vin 3.6 V

The series resistor makes the advance negative, about -3 ns. The view then
takes rs = -advance/c, and the advance leaves the delay, which stays
positive. A positive advance goes to the delay with rs at 0.

The start and end paths are taken at vin 3.6 V, because the fixed times weigh
most where Ton is shortest. Their sum is about 1 ns lower at vin 1.7 V (the
level shifter rises later there), which the view misses by about 1% of a
106 ns pulse.

Agreement with the transistors
------------------------------

The row model_agree holds 100 (Ton of the view / Ton of the transistors - 1)
within ±4% at vin 1.7, 2.4 and 3.6 V at every corner, at trim code 8. The
transistor Ton is the whole bort top at code 8, as in the ton bench. The
project's row review_model_ton holds the view's own Ton within ±5% of
55.5 ns V at typical. The figures below come from the bench ``model`` in the
sign-off run of ``bash .ci/run`` on a fresh clone of commit a23308b, the same
runs as
``signoff sim -j 1 signoff/bort.toml model --corner C --at vin=1.7,2.4,3.6 --samples 0``,
which simulates the extracted bort_gen, bort_ramp and bort_comp with bort_ctl
and bort_drv from their schematics (signoff prints "schematic" for these
runs).

.. list-table::
   :header-rows: 1

   * - Corner
     - vin (V)
     - Ton, transistors (ns)
     - Ton, view (ns)
     - model_err_pct
     - model_ton_err_pct
   * - tt
     - 1.7
     - 112.64
     - 113.51
     - 0.78
     - 2.26
   * - tt
     - 2.4
     - 46.48
     - 46.57
     - 0.20
     - 0.69
   * - tt
     - 3.6
     - 23.10
     - 23.07
     - -0.14
     - -0.25
   * - ss_cold
     - 1.7
     - 135.08
     - 136.33
     - 0.93
     - 22.82
   * - ss_cold
     - 2.4
     - 56.09
     - 56.12
     - 0.05
     - 21.33
   * - ss_cold
     - 3.6
     - 28.11
     - 28.03
     - -0.30
     - 21.22
   * - ff_hot
     - 1.7
     - 95.71
     - 96.29
     - 0.61
     - -13.25
   * - ff_hot
     - 2.4
     - 39.63
     - 39.66
     - 0.07
     - -14.25
   * - ff_hot
     - 3.6
     - 19.77
     - 19.73
     - -0.22
     - -14.68

The planted fault gen_segment_short types the resistor's segment length 10 um
short, in the schematic and so in the layout (66.3 um for 76.3 um). Run by hand
on a patched copy with the same command at tt, when the segment was 84.4 um and
before the changes to the comparator's drawing, the control block and the
driver, it lowered r to 604.3 kOhm, and review_model_ton read -14.17%, -11.77%
and -6.27% at vin 1.7, 2.4 and 3.6 V, while model_agree still held within
1.11%.

The parameters of the same sign-off runs at code 8 are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - r (kOhm)
     - vos (mV)
     - c (fF)
     - offset (mV)
     - delay (ns)
   * - tt
     - 619.39
     - 10.76
     - 180.10
     - -1.25
     - 2.436
   * - ss_cold
     - 667.13
     - 12.89
     - 196.52
     - 5.41
     - 3.642
   * - ff_hot
     - 565.23
     - 9.25
     - 169.95
     - -7.91
     - 2.024

Run alone with ``-j 1`` before this round's changes to the comparator, control
block and driver, a corner took about 2.5 minutes for its three vin, of which
the run at vin 1.7 V took about half, most of it in the whole-circuit
transient.

Sweep and PFM loop
------------------

``make sweep`` runs the bench ``sweep`` (``scripts/sweep.tcl``), which has
no row, once at each corner. It solves the trim code as ton_trim does, runs
the transistors at vin 1.7, 2.4 and 3.6 V at that code, takes the view's
parameters afresh from the blocks at that code, and runs the view at 40 vin
points from 1.7 to 3.6 V. It writes ``doc/results/sweep.csv`` and
``doc/results/model_params.csv``. In the ``make sweep`` run on the circuit of
commit 7f7e01f the view stays within 1.13% of the transistors at vin 1.7 and
3.6 V at the solved codes (8 at tt, 3 at ss_cold, 13 at ff_hot).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - vin (V)
     - Ton, transistors (ns)
     - Ton, view (ns)
     - View against transistors (%)
   * - tt
     - 8
     - 1.7
     - 112.64
     - 113.51
     - 0.78
   * - tt
     - 8
     - 3.6
     - 23.10
     - 23.07
     - -0.14
   * - ss_cold
     - 3
     - 1.7
     - 111.33
     - 112.60
     - 1.13
   * - ss_cold
     - 3
     - 3.6
     - 23.83
     - 23.75
     - -0.33
   * - ff_hot
     - 13
     - 1.7
     - 112.42
     - 113.01
     - 0.52
   * - ff_hot
     - 13
     - 3.6
     - 22.73
     - 22.69
     - -0.19

``make pfm`` runs ``scripts/pfm.tcl`` with the parameters of
``doc/results/model_params.csv`` at vin 1.7, 2.4 and 3.6 V and every corner
in plain ngspice (``benches/pfm.sp``). The loop has no kit device. It
contains:

- the view, its out loaded by 200 fF;
- a high-side switch of 1 Ohm, closed while out is above vin/2
  (behavioural);
- a low-side path, a diode of emission coefficient 0.2 that stops as the
  coil current reaches zero (behavioural);
- a lumped 7.4 uH coil with its series resistance rcoil =
  2 pi 1 MHz 7.4 uH/20 = 2.32 Ohm for a Q of 20 at 1 MHz;
- 2 pF on the switch node with a 1 kOhm damper across the coil, so that the
  ringing after each pulse has died out before the next one starts;
- 1 uF of output capacitance and a 1 mA load;
- a hysteretic trigger on vout, armed below 1.199 V and cleared above
  1.201 V, whose request is held low while the coil still carries more than
  0.1 mA of the last pulse.

Each run lasts 20 us with time steps of at most 0.1 ns. Every pulse after
the first microsecond (a coil current above 1 mA) gives one peak, and
``doc/results/pfm.csv`` lists their count, mean, least and greatest value,
and the mean's error against 7.5 mA.

``make pfm`` on the parameters of that sweep gave the peaks below. The mean
rises with vin, from +1.5 to +2.5% at 1.7 V to +10.7 to +14.2% at 3.6 V,
while the view's own Ton error at the solved codes stays within -1.9 to
+2.7% (the sweep above). The rest comes from the loop around the view, which
was not split further.

.. list-table::
   :header-rows: 1

   * - Corner
     - vin (V)
     - Pulses
     - Mean (mA)
     - Least (mA)
     - Greatest (mA)
     - Mean against 7.5 mA (%)
   * - tt
     - 1.7
     - 31
     - 7.69
     - 7.64
     - 7.70
     - 2.48
   * - tt
     - 2.4
     - 49
     - 7.95
     - 7.90
     - 7.97
     - 6.04
   * - tt
     - 3.6
     - 56
     - 8.41
     - 8.34
     - 8.42
     - 12.15
   * - ss_cold
     - 1.7
     - 31
     - 7.61
     - 7.58
     - 7.62
     - 1.45
   * - ss_cold
     - 2.4
     - 49
     - 7.96
     - 7.93
     - 7.97
     - 6.16
   * - ss_cold
     - 3.6
     - 55
     - 8.57
     - 8.56
     - 8.60
     - 14.25
   * - ff_hot
     - 1.7
     - 31
     - 7.66
     - 7.61
     - 7.67
     - 2.10
   * - ff_hot
     - 2.4
     - 50
     - 7.90
     - 7.84
     - 7.92
     - 5.38
   * - ff_hot
     - 3.6
     - 58
     - 8.30
     - 8.24
     - 8.33
     - 10.67
