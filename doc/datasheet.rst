CLAIR datasheet
===============

CLAIR is a capacitively coupled ECG/EEG front-end amplifier, built as a hard macro on IHP
SG13G2 for a wearable patch chip. Each electrode input drives 20.2 pF of MIM capacitance (C1)
into one input node of an OTA, and 200 fF (Cf) closes the loop, so the midband gain is C1/Cf,
or 40 dB. The OTA is a PMOS-input current-mirror OTA with cascoded outputs, biased in weak
inversion from a 200 nA reference current, and the whole macro draws 4.91 uW from 1.2 V at the
typical corner (the CI run at 03e9a9d, on the six extracted cells).

.. code-block:: text

           C1p 20.2 pF
   inp ────||──── ap ──┬── trim array, code0 to code7
                       ├── Cfp 200 fF ── vcm
                       ├── Rp ── vx            (gate from a replica on vx)
                       ├── settle switch ── vx
                       └──(+)┐
                             OTA ───────────────────────┬── out
                       ┌──(−)┘                          │
           C1n 20.2 pF │                           level shift
   inn ────||──── an ──┼── Cfn 200 fF ── out            │
                       ├── replica array, code 128      fb
                       ├── Rn ── fa                     │ 16.8 Mohm
                       │   (gate from a replica on ft)  fa
                       └── settle switch ── fa          │ 1.44 Mohm
                                                        ft
                                                        │ 0.96 Mohm
                                                        vx

The input nodes ap and an have no DC path but two pseudo-resistors. Each is a thick-oxide nmos
of 0.3 um by 200 um in weak inversion, whose gate is held by a diode-connected replica (64
fingers of 0.3 um by 2 um) that the bias block feeds with about 57 pA. The element then
conducts about 4e-13 S at zero bias at every corner, which puts the high-pass corner at 0.025
to 0.030 Hz. Rp ties ap to vx, the inputs' DC level, which the bias block builds up from vcm.
Rn ties an to fa, the tap of an eight-to-one divider from fb to vx (35, 3 and 2 equal units of
rhigh, 16.8, 1.44 and 0.96 Mohm at tt in the kit's model). Three source followers in the OTA
cell, a wide pmos up and two nmos down, drive fb 0.15 V below out at tt (0.10 V at ff to
0.20 V at ss, out's level less vx in the op_point and ota benches of the CI run at 03e9a9d).
At DC the loop holds fa, and so fb, at vx, which puts out at 0.52 V, in the middle of
its swing. At signal frequencies fa carries an eighth of the output, so Rn sees at most 25 mV
at a 4 mVpp input.

Rp's replica sits on vx, and Rn's on ft, a tap 0.4 of the way up the divider's lower leg, so
that Rn's gate follows part of the swing on fa. That cancels the second-order term of the
element's exponential current, and Rn does not rectify the signal. Every device with a gate
or a junction on ap or an is thick-oxide, because the thin-oxide card's gate current would
flow through the pseudo-resistors and move the high-pass corner into the passband.

Common-mode rejection depends on how well the two sides match. An 8-bit binary-weighted array
of MIM units on ap, with a replica on an wired at mid-scale, is trimmed once in production
with a 50 Hz common-mode tone, and the code is then held static on code0 to code7.

A settle input shorts both pseudo-resistors. The system must assert it after power-up and
after electrode contact, because ap and an otherwise take minutes to return to their DC level
and the OTA's tail is starved meanwhile.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 46

   * - Port
     - Direction
     - Level
     - Description
   * - vdd
     - supply
     - 1.08 V to 1.32 V, 1.2 V typical
     - Supply of the OTA, the bias and the trim drivers.
   * - vss
     - supply
     - 0 V
     - Ground and substrate.
   * - inp, inn
     - input
     - DC at vcm, up to 4 mVpp differential for THD under 1 % at the three corners. At
       slow transistors, 1.08 V and 70 C, 4 mVpp exceeds 1 % THD.
     - Electrode inputs, AC-coupled through C1. The testbenches model each electrode as
       51 kohm in parallel with 47 nF.
   * - vcm
     - input
     - 0.5 V
     - Reference for the inputs' common mode, and the AC ground of Cfp and of the
       unselected trim units. The testbenches drive it through 100 ohm.
   * - iref
     - input
     - 200 nA sunk from the pin
     - Reference current, drawn from vdd through the bias block.
   * - code0 to code7
     - input
     - CMOS, 0 V or vdd
     - Static trim code, code0 the least significant bit. Code 128 is mid-scale.
   * - settle
     - input
     - CMOS, 0 V or vdd
     - High closes the switches across both pseudo-resistors and raises the current into
       their gates. High for at least 5 ms after vdd and iref are valid, and after electrode
       contact. Low in normal operation.
   * - out
     - output
     - DC 0.52 V (0.51 V at ff to 0.53 V at ss), 0.4 Vpp linear swing at the three
       corners, less at slow transistors, 1.08 V and 70 C
     - Single-ended output, specified with 5 pF of load.

Unless a table says otherwise, every figure is taken at one of the specification's three
corners, with vcm at 0.5 V, iref at 200 nA and 5 pF on out:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - vdd
     - Temperature
     - Resistors, capacitors and HBT
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss
     - slow
     - 1.08 V
     - 0 C
     - wcs
   * - ff
     - fast
     - 1.32 V
     - 70 C
     - bcs

Settle sequence
---------------

When the supply comes up from discharged capacitors, or the electrodes' common mode steps at
contact, C1 carries the step onto ap and an. Above vx the pseudo-resistor saturates, so it
brings ap back only slowly. After a 0.3 V common-mode step ap is still 74 to 91 mV above vx
three minutes later, and it comes within 1 mV of its rest level after about eight minutes
(model, see Records through the model). Meanwhile the OTA's tail can be starved. At ss with
settle left low, the tail keeps 4.3 mV and the gain at 2 kHz falls to 29.2 dB from 150 ms to
350 ms after power-up from discharged capacitors, with ap 195 mV above vx (power_up bench). A
0.3 V common-mode step leaves the tail 1.1 mV (cm_range bench). Both are from the CI run at
03e9a9d on the six extracted cells. The gain at 10 Hz holds (39.95 dB and 39.71 dB), because the OTA's gain does
not depend on its current in weak inversion, but its bandwidth is gone (design review, cases
R4, S1 and E1).

settle closes two thick-oxide nmos switches of 0.5 um by 1 um, one from ap to vx and one from
an to fa. Each is about 0.76 Mohm at ss with settle at vdd (schematic), so ap and an reach vx
and fa within about 20 us. The switches are narrow because their drain junctions carry most of
the leakage on ap and an (see Rest state and drift).

The pseudo-resistors' gates come from the bias block's replica currents of about 57 pA,
which charge the gates by only 0.1 V a millisecond. While settle is high the bias block adds
about five times that current, so the gates reach their level well within the pulse and sit
about 50 mV above it, and after settle falls they return to it within about a millisecond
(ff, schematic). The pulse is still counted from a valid bias, to leave the gates that time.
The system drives settle as follows:

.. list-table::
   :header-rows: 1

   * - Event
     - settle
   * - Power-up
     - High while vdd and iref come up, and for at least 5 ms after both are valid.
   * - Electrode contact, or any common-mode step at the inputs
     - High for at least 5 ms after the step.
   * - A trim code change during the production trim
     - High after each change, before the next reading (see Production trim).
   * - Normal operation
     - Low. No periodic pulse is needed (see Rest state and drift).

The power_up bench holds settle high for the first 5 ms from the start of the supply ramp, which
is shorter than the sequence asks for. From 150 ms to 350 ms after power-up the gain at 10 Hz is
then 39.87 dB (tt), 39.96 dB (ss) and 39.64 dB (ff), the gain at 2 kHz is 39.26, 39.40 and
38.89 dB, and the tail keeps 316, 137 and 513 mV, with ap 22 mV to 23 mV below vx (CI run at
03e9a9d, six extracted cells). After a 0.3 V common-mode step at ss, followed by a 5 ms settle
pulse, the cm_range bench reads the 10 Hz tone from 45 ms to 245 ms after the pulse at 40.00 dB
and 16.0 degrees (same run). A settled loop reads 39.94 dB and close to 0 degrees there, so out
has not finished settling in that window. How long it takes after such a step is not measured on
the transistors.

The power_up deck runs its transient with uic, which starts a node at the fixture's nodeset
where it has one (out at 0.52 V, and fb, fa and vx at 0.36 V, added for the operating point
with the drawn divider, design review, case R34). The deck therefore sets those four nodes to
0 V by .ic, so that both passes start from discharged capacitors. In the CI run at 7b77aee,
before that .ic, the pass with settle left low started from the nodesets and read 25.9 dB at
2 kHz at ss; the CI run at 03e9a9d reads 29.18 dB there, as the run at c142a7e did before the
nodesets. The passes with settle high read the same figures in the runs at 7b77aee and
03e9a9d to the precision given above, because the pulse sets ap and an afresh (Design
failures).

While settle is high out carries no signal, because the switches hold ap and an, but the loop
stays closed and out is defined. With an tied to fa, the divider's Thevenin resistance of about
2 Mohm and the capacitance on an make a pole near 3 kHz, and without compensation the loop had
35.5 to 37.4 degrees of margin there. A 0.87 pF capacitor across the divider's upper leg puts a
zero near the 12 kHz crossing, and the stability bench's pass with settle at vdd gives 67.1
degrees (tt), 66.2 (ss) and 61.9 (ff) against at least 45 degrees in an own row
(settle_stability, CI run at 03e9a9d, six extracted cells, design review, case R32). With the
divider on its schematic the same pass gave 70.3, 68.8 and 65.5 degrees (CI run at 8ff4501).

With settle low, the n+ junctions of the switches and of the elements leak to the substrate,
and ap and an settle where that leakage balances the elements' conduction. At 4e-13 S that
level is a few mV below vx and fa, and equal on both sides within 0.001 mV:

.. list-table:: Rest level of ap - vx and an - fa with settle low, op_point bench, the
   CI run at 03e9a9d, six extracted cells
   :header-rows: 1

   * - tt
     - ss
     - ff
   * - -0.44 mV
     - -0.13 mV
     - -2.93 mV

Every figure under Performance is taken at the settle point (ap at vx and an at fa) or from a
transient that starts right after settle is released, which is where the tester trims. The
next section gives out's level and THD at the rest states.

Rest state and drift
--------------------

A few minutes after the last settle pulse, each input node rests where the currents on it
balance: the junction leakage on the node, any current that a drifting electrode drives through
C1, and the element's own conduction. The DC gain from ap - vx to out is 10.7 to 11.3 and from
an - fa it is the same with the opposite sign, so out's DC level follows the difference between
the two offsets, not the offsets themselves. The state bench finds each rest state on a driven
copy of the pseudo cell, where a node's few fA can be resolved, and then runs the whole
amplifier from there with settle low and 4 mVpp at its input. It also finds the level that the
pseudo-resistors' rectification of a 4 mVpp, 1 Hz tone ends at, from the cycle-averaged current
of each element, and runs a 1 Hz transient from there.

.. list-table:: Rest states with settle low, state bench, the CI run at 03e9a9d,
   six extracted cells. out's level is the offset of a joint fit of offset, drift and harmonics
   under the 4 mVpp tone
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Junction leakage on each of ap and an
     - 0.17 fA
     - 0.06 fA
     - 1.03 fA
   * - out at the settle point
     - 0.516 V
     - 0.533 V
     - 0.507 V
   * - out, a quarter more or less leakage on ap or on an (four states)
     - 0.515 to 0.517 V
     - 0.533 V
     - 0.499 to 0.515 V
   * - THD at 10 Hz, worst of those four states
     - 0.19 %
     - 0.048 %
     - 0.43 %
   * - out, inp or inn drifting at +0.1 or -0.1 mV/min (four states)
     - 0.515 to 0.517 V
     - 0.532 to 0.534 V
     - 0.506 to 0.508 V
   * - THD at 10 Hz, worst of those four states
     - 0.19 %
     - 0.048 %
     - 0.42 %
   * - ap - vx and an - fa at the end of the rectification, 4 mVpp at 1 Hz
     - -0.03, +0.24 mV
     - +0.07, +0.01 mV
     - -2.03, -1.27 mV
   * - out at the end of the rectification
     - 0.513 V
     - 0.534 V
     - 0.498 V
   * - THD at 1 Hz there
     - 0.19 %
     - 0.049 %
     - 0.43 %

A quarter more or less leakage on one node (at least 10 aA) moves out by 1.2 mV at tt, 0.3 mV
at ss and 7.9 mV at ff, half the difference between the plus and the minus state. That is 27 mV
(tt), 24 mV (ss) and 31 mV (ff) of out per fA of difference between the leakage on ap and on
an, which is the DC gain over the element's 4e-13 S. An electrode drifting at 0.1 mV/min drives
C1 times the rate (31 to 38 aA) into its node and moves out by 0.9 mV at every corner. The end
of the rectification lies 3.0 mV below the settle point at tt, 0.7 mV above it at ss and 8.5 mV
below it at ff.

The margin that these moves spend is the distance from out's level to the edges of the window
in which 4 mVpp stays under 1 % THD (see Linear range). Taking the window common to both supply
ends at ss and ff, and the 1.2 V window at tt (make window at b123cc4, extracted core with the
input network on its schematic), the states above leave at least 107 mV (tt), 82 mV (ss) and
57 mV (ff) to the nearest edge, with the end of the rectification counted and with out 7 mV
higher at ff and 1.08 V. Dividing that margin by out's move per fA gives the
leakage difference between ap and an that keeps 4 mVpp under 1 % THD: 4.0 fA at tt, 3.5 fA at
ss and 1.9 fA at ff, or 23, 59 and 1.8 times the modelled leakage of one node. The division
holds because a node then moves by 10 mV at most, where the element's conduction is still close
to linear. Dividing by out's move per 0.1 mV/min in the same way, one electrode may drift at up
to 12 mV/min (tt), 9 mV/min (ss) and 6 mV/min (ff). These are extrapolations from the bench's
states, not runs of their own, and the leakage and the drift share one margin.

At ff the rectify_approach bench runs 4 mVpp at 1 Hz for 100 s from the settle release. On the
drawn input network that transient is no longer converged in its time step. At the deck's 2 ms
step out's mean reads 0.5002 V (2 s to 7 s), 0.5012 V (45 s to 50 s) and 0.5022 V (95 s to
100 s) in the CI run at 03e9a9d, and copies of the deck at 1 ms and 0.5 ms read 0.4977 V and
0.5029 V at 95 s to 100 s (signoff sim), against the state bench's end level of 0.4983 V. The
transient therefore shows the approach only to within about 5 mV, and the judged rows at the
end level come from the state bench's quasi-static end state (design review, case R35).

Because the rest states are reached without any pulse, settle is needed only where the sequence
above asks for it, at power-up, at electrode contact and during the production trim. No run
covers drift that lasts longer than a day.

Performance
-----------

The whole amplifier is simulated on its six extracted cells (parasitics c): the OTA, the bias
block, the pseudo-resistors, the capacitors, the trim array and the divider. The wires between
the cells are still the estimated loads in ip/clair_amp.sp, because the macro is not assembled
yet. The runs named here from before c142a7e (at 8ff4501, 1c708cf, b123cc4 and older)
simulated what we called the extracted core, with the OTA, the bias block and the
pseudo-resistors extracted and the capacitors, the trim array and the divider on their
schematics, and figures kept from them say so. The trim rows give the worst of 12 fixed-seed
mismatch samples at each corner, and the code is chosen at 27 C and 1.2 V and kept at every
corner.

.. list-table:: Locked rows of the specification, from the CI run at 03e9a9d (signoff run of
   the whole amplifier on the six extracted cells). model_cm_step and thd_stretch come from the
   model bench in the same run
   :header-rows: 1
   :widths: 12 26 12 10 10 10 9 11

   * - Row
     - Figure
     - Limit
     - tt
     - ss
     - ff
     - Bench
     - Source
   * - function_tt
     - Whole amplifier at tt, gain of a 10 Hz tone (transient)
     - 39 to 41 dB
     - 39.86 dB
     - tt only
     - tt only
     - function
     - extracted cells
   * - function
     - Whole amplifier, gain of a 10 Hz tone (transient)
     - 39 to 41 dB
     - 39.86 dB
     - 39.94 dB
     - 39.64 dB
     - function
     - extracted cells
   * - gain
     - Midband gain at 20 Hz
     - 39 to 41 dB
     - 39.87 dB
     - 39.94 dB
     - 39.65 dB
     - ac
     - extracted cells
   * - f_hp
     - High-pass corner, at the settle point
     - at most 0.05 Hz
     - 0.028 Hz
     - 0.030 Hz
     - 0.025 Hz
     - ac
     - extracted cells
   * - f_lp
     - Low-pass corner, 5 pF load
     - at least 2 kHz
     - 5.32 kHz
     - 5.61 kHz
     - 4.75 kHz
     - ac
     - extracted cells
   * - noise
     - Input noise, 0.5 Hz to 1 kHz
     - at most 6 uVrms
     - 4.67 uVrms
     - 4.47 uVrms
     - 5.11 uVrms
     - noise
     - extracted cells
   * - cmrr
     - CMRR at 50 Hz after trim
     - at least 60 dB
     - 85.9 dB
     - 77.1 dB
     - 86.4 dB
     - trim
     - extracted cells
   * - cmrr_untrimmed
     - CMRR at 50 Hz before trim
     - printed
     - 85.9 dB
     - 77.1 dB
     - 86.4 dB
     - trim
     - extracted cells
   * - trim_landing
     - Trim code against the swept optimum
     - at most 1 step
     - 0
     - 1
     - 0
     - trim
     - extracted cells
   * - psrr
     - PSRR at 50 Hz
     - at least 55 dB
     - 70.7 dB
     - 71.8 dB
     - 68.4 dB
     - psrr
     - extracted cells
   * - power
     - Power from vdd, bias and reference current included
     - at most 6 uW at tt
     - 4.91 uW
     - not run
     - not run
     - power
     - extracted cells
   * - stability
     - Loop phase margin, 5 pF load
     - at least 45 deg
     - 89.1 deg
     - 88.6 deg
     - 90.6 deg
     - stability
     - extracted cells
   * - model_cm_step
     - Model's common-mode gain per trim step against the transistors
     - within 10 %
     - 0.69 %
     - 0.59 %
     - 0.92 %
     - model
     - model and extracted cells
   * - cmrr_stretch
     - CMRR at 50 Hz after trim (stretch)
     - at least 70 dB
     - 85.9 dB
     - 77.1 dB
     - 86.4 dB
     - trim
     - extracted cells
   * - thd_stretch
     - THD for a 4 mVpp input (stretch)
     - at most 1 %
     - 0.18 %
     - 0.048 %
     - 0.40 %
     - model
     - model

Every locked row was met. Before the bias block boosted the replica gates during settle, the
trim bench lost its operating point on one mismatch sample (Design failures, "Trim bench lost
the operating point on one mismatch sample"). With the divider drawn as forty units, out_level
lost its operating point on two samples until the bench fixture gave nodesets for out, fb, fa
and vx (design review, case R34). In this run every sample of every sampled bench finished.

The smallest margins are the transient gain at ff (0.64 dB from 39 dB), the noise at ff (0.89 uVrms
from 6 uVrms) and the CMRR at ss against its stretch row (7.1 dB above 70 dB). The closed-loop
gain sits below C1/Cf because the OTA's open-loop gain is only 65.3 dB at ff to 71.9 dB at ss
(clair_ota on its own extracted netlist, signoff run of its configuration in the
CI run at 03e9a9d, see Layout and area), so C1 is 2.5 % larger than a gain of 100 needs.

Against the CI run at 8ff4501, f_lp reads 0.2 % to 0.6 % higher and the noise 1.2 % to 1.4 %
lower. Part of that comes from the benches' MIM series resistance. Every deck now finds each MIM
on ap and an in the netlist as simulated and raises its series resistor to 1 ns over its
capacitance (a 160 MHz pole), where the earlier raise of 100 kohm on the C1 pieces and 1 Mohm
on Cf and the trim units read f_lp about 1 % low and added its own thermal noise (design review,
case E2).

.. figure:: datasheet_gain_phase.png

   Gain and phase of the extracted core at tt, ss and ff, from the model bench's own run of
   the whole amplifier (make records at b123cc4, extracted core with the input network on its
   schematic).

Rows on mismatch samples
~~~~~~~~~~~~~~~~~~~~~~~~

These rows run on 12 fixed-seed mismatch samples (seeds 1 to 12) at each corner, and every
sample must meet the limit. THD, the gain, both corners and out's level are own rows beside
the locked nominal ones, and the last two are the locked trim rows. out's level is judged against the
window of 0.44 V to 0.61 V in which 4 mVpp stays under 1 % THD at all three corners (see
Linear range), rounded inward. The rest level is out's DC level with ap and an at the rest
offsets of a driven copy of the pseudo cell, which draws its own mismatch (out_level bench).

.. list-table:: Rows on 12 fixed-seed mismatch samples at each corner, worst sample and, in
   brackets, the median, CI run at 03e9a9d, six extracted cells. For out's level the lowest and
   highest sample are given
   :header-rows: 1
   :widths: 26 14 14 15 15 15 9

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench
     - Own row
   * - THD, 4 mVpp at 10 Hz
     - at most 1 %
     - 0.201 % (0.187 %)
     - 0.064 % (0.049 %)
     - 0.442 % (0.420 %)
     - thd
     - thd_10hz_samples
   * - THD, 4 mVpp at 1 Hz
     - at most 1 %
     - 0.203 % (0.191 %)
     - 0.069 % (0.052 %)
     - 0.449 % (0.430 %)
     - thd
     - thd_1hz_samples
   * - Midband gain at 20 Hz
     - 39 to 41 dB
     - 39.85 dB (39.86 dB)
     - 39.93 dB (39.94 dB)
     - 39.62 dB (39.64 dB)
     - ac
     - gain_samples
   * - High-pass corner, at the settle point
     - at most 0.05 Hz
     - 0.035 Hz (0.027 Hz)
     - 0.038 Hz (0.028 Hz)
     - 0.030 Hz (0.024 Hz)
     - ac
     - f_hp_samples
   * - Low-pass corner, 5 pF load
     - at least 2 kHz
     - 5.22 kHz (5.32 kHz)
     - 5.49 kHz (5.59 kHz)
     - 4.66 kHz (4.74 kHz)
     - ac
     - f_lp_samples
   * - out at the settle point, lowest to highest
     - 0.44 to 0.61 V
     - 0.505 to 0.526 V (0.517 V)
     - 0.523 to 0.543 V (0.534 V)
     - 0.496 to 0.517 V (0.507 V)
     - out_level
     - out_settle_samples
   * - out at rest, lowest to highest
     - 0.44 to 0.61 V
     - 0.505 to 0.525 V (0.517 V)
     - 0.523 to 0.543 V (0.534 V)
     - 0.497 to 0.515 V (0.509 V)
     - out_level
     - out_rest_samples
   * - CMRR at 50 Hz after trim
     - at least 60 dB
     - 85.9 dB (92.6 dB)
     - 77.1 dB (84.4 dB)
     - 86.4 dB (94.0 dB)
     - trim
     - cmrr
   * - Trim code against the swept optimum
     - at most 1 step
     - 0 (0)
     - 1 (0)
     - 0 (0)
     - trim
     - trim_landing

On these samples out's level spreads over 20 mV to 21 mV at each corner (sigma 5.9 mV at tt,
5.8 mV at ss and 6.1 mV at ff at the settle point), which leaves at least 55.5 mV to the
window's bottom (ff, sample 11, at the settle point) and 66.8 mV to its top (ss, sample 5). The
rest offsets move out by at most 6.2 mV from the settle point on any sample (ff, sample 4).
THD stays at 0.45 % or less on every sample. The trim lands one step from its swept optimum on
one sample at ss (sample 1), as the specification allows, and on it everywhere else.

Common-mode rejection and trim
------------------------------

CMRR is the differential gain over the common-mode gain at 50 Hz, both taken from transients
with matched electrodes that start right after settle is released. The code is chosen by the
production procedure at 27 C and 1.2 V and kept at every corner.

.. list-table:: Trim and CMRR at 50 Hz, trim bench, the CI run at 03e9a9d, six extracted
   cells. Without mismatch, and on 12 fixed-seed mismatch samples a corner as the worst sample
   and, in brackets, the median
   :header-rows: 1
   :widths: 40 20 14 13 13

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Null without mismatch, read at 27 C and 1.2 V
     -
     - 127.91
     - 127.89
     - 127.94
   * - Swept optimum without mismatch (trim_optimum_nominal)
     -
     - 128
     - 128
     - 128
   * - Code chosen without mismatch (trim_code_nominal)
     -
     - 128
     - 128
     - 128
   * - CMRR before trim without mismatch, code 128 (cmrr_untrimmed_nominal)
     - printed
     - 96.5 dB
     - 86.3 dB
     - 98.9 dB
   * - CMRR after trim without mismatch (cmrr_nominal)
     - printed
     - 96.5 dB
     - 86.3 dB
     - 98.9 dB
   * - Swept optimum on the samples, lowest to highest (trim_optimum_samples)
     -
     - 128
     - 127 to 128
     - 128
   * - CMRR before trim on the samples, code 128 (cmrr_untrimmed)
     - printed
     - 85.9 dB (92.6 dB)
     - 77.1 dB (84.4 dB)
     - 86.4 dB (94.0 dB)
   * - CMRR after trim on the samples (cmrr)
     - at least 60 dB (stretch 70 dB)
     - 85.9 dB (92.6 dB)
     - 77.1 dB (84.4 dB)
     - 86.4 dB (94.0 dB)
   * - Trim code against the swept optimum on the samples (trim_landing)
     - at most 1 step
     - 0 (0)
     - 1 (0)
     - 0 (0)

The drawn network has an imbalance of its own, which puts the null about a tenth of a step
below mid-scale without mismatch. The procedure rounds it to code 128, which is also the swept
optimum at every corner. Mismatch then moves the null by less than half a step. On the samples
the interpolated null lies between 127.54 and 128.06, each read at 27 C and 1.2 V on that
corner's models, so every sample is trimmed to code 128 and its CMRR before and after trim are
equal. The swept optimum, taken at the corner's own supply and temperature, is 128 on every
sample but one. Sample 1 at ss has its null at 127.54 and its swept optimum at 127, so the code
lands one step off there, which the specification allows. CMRR is lowest at ss
because the trim benches read right after settle is released, when the OTA's tail keeps only
114 mV there (op_point bench, same run, design review, case K4). The worst sample (sample 6 at
ss, 77.1 dB) trims to its swept optimum.

To exercise the trim, the trim_offset bench adds one kit cap_cmim from ap or from an to vss,
which moves the null by about 2.6, 9 and 36 steps at tt. Extra capacitance on ap needs more
units on inp, so the code rises, and on an it falls. The procedure lands on the swept optimum in
every case:

.. list-table:: Trim with one added capacitor, trim_offset bench, the CI run at 03e9a9d,
   six extracted cells, no mismatch
   :header-rows: 1

   * - Added cap_cmim
     - Typical
     - Node
     - Code at tt
     - Code at ss
     - Code at ff
   * - 2 um square
     - 6.3 fF
     - ap
     - 130
     - 130
     - 130
   * - 3.8 um square
     - 22 fF
     - ap
     - 137
     - 137
     - 137
   * - 7.6 um square
     - 88 fF
     - ap
     - 164
     - 164
     - 163
   * - 2 um square
     - 6.3 fF
     - an
     - 125
     - 125
     - 125
   * - 3.8 um square
     - 22 fF
     - an
     - 119
     - 119
     - 119
   * - 7.6 um square
     - 88 fF
     - an
     - 92
     - 92
     - 93
   * - Worst landing against the swept optimum
     -
     -
     - 0
     - 0
     - 0
   * - Worst CMRR after trim
     -
     -
     - 85.8 dB
     - 83.9 dB
     - 85.6 dB

With an added capacitor, the CMRR after trim is set by the rounding of the null to a whole
code.

Trim array
~~~~~~~~~~

The array on ap has 255 units of 1.14 um by 1.15 um (2.150 fF in the kit's model), switched in
binary-weighted groups between inp and vcm. The replica on an has the same units wired at code
128, so that the null sits at mid-scale when the two sides match. Design failures, "Trim unit
below the kit's smallest MIM", explains the unit's size. In the drawn array each unit's plate
also overlaps the ap sheet above it, so one step is 2.39 fF at tt, not the schematic unit's
2.15 fF. The trim_weights bench of clair_trim's own configuration reads the extracted array
alone, and the trim_array bench of the whole amplifier's configuration prints the same step and
span:

.. list-table:: Extracted trim array, trim_weights bench, signoff run of clair_trim's
   configuration in the CI run at 03e9a9d. Shares are of a 20 pF C1, and a step is the array's
   mean step
   :header-rows: 1
   :widths: 46 18 12 12 12

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Step
     -
     - 2.387 fF
     - 2.583 fF
     - 2.191 fF
   * - Step, as a share of C1 (trim_step)
     - at most 0.05 %
     - 0.0119 %
     - 0.0129 %
     - 0.0110 %
   * - Span up from code 128 to 255, as a share of C1
     - at least 1 %
     - 1.516 %
     - 1.641 %
     - 1.391 %
   * - Span down from code 128 to 0, as a share of C1
     - at least 1 %
     - 1.528 %
     - 1.653 %
     - 1.402 %
   * - Worst bit's weight against its binary share (trim_bit_error)
     - at most 0.5 steps
     - 0.060 steps
     - 0.056 steps
     - 0.066 steps
   * - Smallest code-to-code step over the 256 codes (trim_monotonic)
     - at least 0.5 steps
     - 0.875 steps
     - 0.884 steps
     - 0.863 steps
   * - Replica at code 128 against the trimmed side at code 128
     -
     - 0.0008 steps
     - 0.0008 steps
     - 0.0009 steps

The step and span limits are the specification's, and trim_step and trim_span (the lower of the
two spans) hold them in the whole amplifier's configuration. The bit-weight and monotonicity
limits are the cell's own. The worst bit is bit 6 at every corner (63.94 steps against 64 at
tt), and the smallest step falls between codes 63 and 64 and between 191 and 192. The kit's MIM
mismatch (1 % over the root of a unit's 1.31 um2) gives the step at mid-scale a sigma of about
0.14 steps, so a nominal smallest step above half a step keeps the array monotonic at more than
3 sigma. The first
drawing, with the bottom-plate tracks on Metal4 under the ap sheet and the spare slot's unit on
ap, read a bit error of up to 0.46 steps and a smallest step of 0.32 to 0.42 steps. The tracks
now run on Metal3 under a vss shield and the spare slot is a bare plate on vss (Design failures,
"Trim array not monotonic on its first extraction").

Production trim
~~~~~~~~~~~~~~~

The tester trims at 27 C with vdd at 1.2 V, vcm at 0.5 V and iref at 200 nA. Both inputs are
driven together with a 50 Hz common-mode tone of 25 mV amplitude around vcm, and out is read.
The common-mode gain at 50 Hz rises by Cu/Cfn = 2.15 fF / 200.2 fF = 0.01074 per code, which is
268 uV of output per step at 25 mV of tone. That is the procedure's design slope. On the six
extracted cells the trim bench fits 0.01144 per code at tt, 0.01133 at ss and 0.01150 at ff
without mismatch (CI run at 03e9a9d), 5.5 % to 7.1 % above it and well inside the slope check
below. The tester runs these steps:

1. Power up with the settle sequence above.
2. For each read code, in the order 0, 80, 176, 255, set the code, assert settle and release
   it, wait half a period of the tone (10 ms, as the trim bench does), and read out over the
   next 50 periods (1 s). settle follows every code change and comes before every reading. The reading is the in-phase amplitude against sin(2 pi 50 Hz t), fitted
   together with the quadrature, an offset and a linear drift over those 50 whole periods,
   with each sample weighted by its share of the window. The gain at that code is the reading
   divided by 25 mV.
3. Find the one pair of neighbouring read codes whose gains change sign, interpolate the null
   code linearly between them and round it to the nearest code.
4. Fit a straight line through all four gains by least squares. Its slope per code must be
   positive and within 25 % of 0.01074.
5. Set the chosen code and read it once more as in step 2. The gain there must be no more than
   one step (the fitted slope) from zero.
6. Store the code. The system must drive code0 to code7 with it whenever CLAIR runs.

The readings take 5 s in all, plus the settling before each one. The part is rejected, and no
code is stored, when any of these occurs:

- A code gives no reading, or a reading that is not a finite number.
- The gains do not change sign between codes 0 and 255, so the null lies outside the array.
- The gains change sign more than once.
- The slope has the wrong sign.
- The slope is more than 25 % away from 0.01074 per code.
- The last reading is more than one step from null.

The read codes are not symmetric about mid-scale, because palindromic codes would hide a
reversed code bus (design review, case R7). The slope check catches readings that all double
or flip sign, which would interpolate to the same code (case R6), and the slope is fitted over
all four readings, not taken from the bracketing pair, so that a wrong reading anywhere moves
it.

A reading of 50 periods has a noise sigma of 0.071 step at the input noise that the procedure
assumes near 50 Hz (0.19 uV/rtHz), and 0.104 step at the specification's noise limit. That
keeps the false-reject rate of good parts under 0.1 % at the noise limit, where a reading of
four periods would reject about 6 % (seeded noise trials of the procedure's unit tests, on
synthetic records). ngspice transients are noiseless, so the trim benches read two periods,
with the offset and drift fitted as in step 2. Out settles within a millisecond of the
release, and half a period later the electrodes' 2.4 ms time constant has decayed by e^-4.

The code must not be changed while the tone is on without a settle pulse after it. Such a
change strands charge on ap (0.66 mV on ap for a 64-code step at 100 mV of tone, on the
schematic of the earlier DC path, design review, case R24), which the pseudo-resistor then
removes with a time constant of about C1 over its conductance, 40 s to 70 s (design review,
case D12). The procedure in trim/procedure.py therefore sees the tester through a reader with
three calls, set_code, settle and read, and takes every reading as that sequence. Its unit
test test_trim_settles_after_every_code_change fails on synthetic readings when a reading
follows a code change without settle, and the trim benches' reader refuses such a reading
(design review, case R33).

.. figure:: datasheet_cm_trim.png

   Model's common-mode gain at 50 Hz against trim code at tt, in phase and in quadrature, with
   the procedure's four readings and its last reading at the chosen code, the readings taken
   with the model's noise (make records at b123cc4, model fitted on the extracted core with the
   input network on its schematic, so its step is the schematic unit's).

.. list-table:: Model's common-mode gain per trim step, model bench in the CI run at 03e9a9d
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - Model's signed in-phase gain per step, codes 144 to 176
     -
     - 0.011522
     - 0.011431
     - 0.011476
     - model
   * - Transistors' signed in-phase gain per step, codes 144 to 176
     -
     - 0.011443
     - 0.011364
     - 0.011371
     - extracted cells
   * - Model against the transistors (model_cm_step)
     - within 10 %
     - 0.69 %
     - 0.59 %
     - 0.92 %
     -

Noise
-----

The input-referred noise is integrated from 0.5 Hz to 1 kHz by .noise with the electrodes'
resistors in place, at the settle point:

.. list-table:: Input noise, 0.5 Hz to 1 kHz, noise bench, the CI run at 03e9a9d,
   six extracted cells
   :header-rows: 1

   * - Limit
     - tt
     - ss
     - ff
   * - at most 6 uVrms
     - 4.67 uVrms
     - 4.47 uVrms
     - 5.11 uVrms

.. figure:: datasheet_noise.png

   Input-referred noise density of the extracted core at tt, ss and ff from .noise, and of the
   model at tt (dashed) from a Welch estimate of one 8 s record (make records at b123cc4,
   extracted core with the input network on its schematic and the earlier raise of the MIM
   series resistance).

Noise efficiency factor
~~~~~~~~~~~~~~~~~~~~~~~

We give the noise efficiency factor as

.. math::

   \mathrm{NEF} = V_{n,\mathrm{rms}} \sqrt{\frac{2 I_\mathrm{total}}{\pi \, U_T \, 4kT \, \mathrm{BW}}}

and compute it at tt from the CI run at 03e9a9d on the six extracted cells:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - From
   * - Vn,rms
     - 4.67 uVrms
     - noise row at tt
   * - BW
     - 999.5 Hz
     - the noise row's band, 0.5 Hz to 1 kHz
   * - I_total
     - 4.09 uA
     - power row at tt, 4.91 uW / 1.2 V
   * - T
     - 300.15 K
     - 27 C, the tt corner
   * - U_T
     - 25.86 mV
     - kT/q at T
   * - NEF
     - 11.5
     -

BW is the band over which the noise row integrates, not the amplifier's -3 dB bandwidth
(0.028 Hz to 5.32 kHz at tt). I_total is everything drawn from vdd, bias and reference current
included, and Vn,rms includes the noise of the electrode model's 51 kohm resistors, so the
figure is somewhat pessimistic for the amplifier alone.

Most of that band's noise is flicker, so the figure above says more about the 1/f corner than
about the current's use. From the white floor alone, with the noise bandwidth of a first-order
roll-off, the same definition reduces to NEF = e_w sqrt(I_total / (U_T 4kT)). The white floor
e_w is the model's, fitted to the OTA's own input noise from 0.5 Hz to 10 kHz and referred to
the amplifier's input by the capacitive divider. It is 62.0 nV/rtHz at tt (model bench in the
CI run at 03e9a9d, block simulation of the extracted OTA). That gives a white-floor NEF
of 6.1.

Linear range
------------

At 4 mVpp the output swings 0.4 Vpp around its DC level, from 0.32 V to 0.71 V at tt, 0.33 V to
0.73 V at ss and 0.31 V to 0.70 V at ff (thd bench at 10 Hz in the CI run at 03e9a9d), and Rn
sees at most 25 mV on fa.
The THD rows run on the transistors at the settle point:

.. list-table:: THD for a 4 mVpp differential input, thd bench, the CI run at 03e9a9d,
   six extracted cells, without mismatch
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - THD at 10 Hz
     - at most 1 %
     - 0.19 %
     - 0.049 %
     - 0.42 %
     - extracted cells
   * - THD at 1 Hz
     - at most 1 %
     - 0.19 %
     - 0.059 %
     - 0.42 %
     - extracted cells
   * - THD from the model (thd_stretch)
     - at most 1 %
     - 0.18 %
     - 0.048 %
     - 0.40 %
     - model

The thd bench fits an offset, a linear drift and the first three harmonics jointly by least
squares over whole periods, so out's slow drift after the settle release is not read as second
harmonic (design review, case R31). THD at 1 Hz at ff (0.42 %) is the highest of these rows.
The pseudo-resistors' rectification of the signal moves out's level by 8.5 mV at most, most of
it within seconds and the rest over a minute or more, longer than the thd bench runs (see Rest
state and drift).

The same 4 mVpp stays under 1 % only while out's DC level lies inside a window, whose top
falls with the supply, because the pmos output mirror needs about 0.5 V below vdd. make window
moves out's DC level with a DC current of -12 nA to +12 nA into fa and reads THD at 10 Hz at
each step. The steps are 40 mV to 90 mV apart in out's level, and the window's edges are
interpolated between the two steps on either side of 1 %, on a log scale of THD:

.. list-table:: Window of out's DC level for THD under 1 % at 4 mVpp and 10 Hz, make window
   at b123cc4, extracted core with the input network on its schematic
   :header-rows: 1

   * - Corner
     - vdd
     - Window
     - out with no current into fa
   * - tt
     - 1.2 V
     - 0.406 V to 0.717 V
     - 0.516 V
   * - ss
     - 1.08 V
     - 0.386 V to 0.616 V
     - 0.533 V
   * - ff
     - 1.32 V
     - 0.438 V to above 0.685 V
     - 0.507 V
   * - ss
     - 1.32 V
     - 0.389 V to 0.853 V
     - 0.529 V
   * - ff
     - 1.08 V
     - 0.435 V to 0.579 V
     - 0.514 V

The window's top falls with the supply while its bottom hardly moves, so the level that out
must hold is the middle of the window common to 1.08 V and 1.32 V. That window is 0.39 V to
0.62 V at ss, with its middle at 0.50 V, and 0.44 V to 0.58 V at ff, with its middle at
0.51 V. At ff out sits in that middle (0.507 V at 1.32 V and 0.514 V at 1.08 V). At ss it sits
31 mV above the middle, 83 mV below the top that the 1.08 V end sets. At slow transistors
out's level rises with temperature while the window's top does not move, so at 1.08 V and 70 C,
which neither the corners nor make window reach, 4 mVpp exceeds 1 % THD. At tt only 1.2 V is
swept. The sweep at ff and 1.32 V ends at 0.685 V with THD still at 0.22 %, so that window's
top lies higher. The margins that these windows leave for leakage and drift are given under
Rest state and drift.

.. figure:: datasheet_thd.png

   Model's THD against differential input amplitude at tt, ss and ff, with the
   specification's 1 % limit (make records at b123cc4, model fitted on the extracted core with
   the input network on its schematic). The model's compression is
   fitted over the 0.2 V either side of rest that 4 mVpp reaches, so the curve stops there.

Power
-----

The power row is the mean supply power at idle from 10 ms to 30 ms after settle is released,
with the bias and the reference current included. The specification limits it at tt only, so
the power bench is not run at ss and ff.

.. list-table:: Power, power bench, the CI run at 03e9a9d, six extracted cells
   :header-rows: 1

   * - Figure
     - Limit
     - tt
   * - Power from vdd
     - at most 6 uW
     - 4.91 uW
   * - Supply current, 4.91 uW / 1.2 V
     -
     - 4.09 uA

The OTA and bias supply current at the operating point is 4.09 uA at tt, 3.96 uA at ss and 4.16
uA at ff (ota bench, same run). The earlier DC path drew 4.70 uW at tt (sign-off run at
7c49da7). The level shift's two added followers (50 nA each) and the bias block's 50 nA copy for
the replica currents account for most of the difference. The current follows iref. The
crossings at 160 nA and 240 nA (see Crossings and mismatch) give the OTA bench's supply current
on the earlier DC path only, and no power figure.

Real-number model
-----------------

model/clair_amp.sv is a SystemVerilog real-number model at a fixed step of 20 us. The
differential input, with an input-referred white and 1/f noise from a fixed seed, passes a
one-pole high-pass and a one-pole low-pass with the midband gain. The common mode adds an
in-phase gain that is linear in the trim code and a quadrature gain that falls as 1/f, and
the output compresses as a tanh of its swing about a centre above rest. The input node ap is
kept as a state of its own, which returns to vx through the pseudo-resistor's measured
current law, for records of hours. It runs in Icarus Verilog.

Its parameters come from block simulations at the same corner, on the same extracted cells
(benches/model_bench.py, the model bench): the OTA's gain, transconductance, output
admittance, input capacitance, common-mode transconductance, DC transfer and input noise,
the follower's gain into the divider, the divider, the bias cell's vx admittance, the
pseudo-resistors' conductance, node capacitance and current law, and the capacitor values
read from the netlist and simulated at the corner. The current law is a leak, a linear term
and an exponential, whose exponential is fitted between 60 mV and 150 mV on the side where the
nmos element conducts exponentially (ap below vx). Node equations of the amplifier (ap, an, out
and vx) give the gain, both corners, the common-mode gains and the noise's referral to the
input. The bench then runs the model and the whole amplifier's own ac, noise and 50 Hz
common-mode analyses side by side.

.. list-table:: Model against the transistors, model bench in the CI run at 03e9a9d.
   Transistor figures are the whole amplifier on the six extracted cells, in the same run
   :header-rows: 1

   * - Figure
     - tt model
     - tt transistors
     - ss model
     - ss transistors
     - ff model
     - ff transistors
   * - Midband gain at 20 Hz
     - 39.92 dB
     - 39.87 dB
     - 39.99 dB
     - 39.94 dB
     - 39.72 dB
     - 39.65 dB
   * - High-pass corner
     - 0.0279 Hz
     - 0.0280 Hz
     - 0.0297 Hz
     - 0.0299 Hz
     - 0.0247 Hz
     - 0.0247 Hz
   * - Low-pass corner, 5 pF load
     - 5.31 kHz
     - 5.32 kHz
     - 5.56 kHz
     - 5.61 kHz
     - 4.76 kHz
     - 4.75 kHz
   * - Input noise, 0.5 Hz to 1 kHz
     - 4.35 uVrms
     - 4.67 uVrms
     - 4.19 uVrms
     - 4.47 uVrms
     - 4.71 uVrms
     - 5.11 uVrms
   * - THD, 4 mVpp at 10 Hz
     - 0.18 %
     - 0.19 %
     - 0.048 %
     - 0.049 %
     - 0.40 %
     - 0.42 %
   * - Common-mode gain per step, codes 144 to 176
     - 0.011522
     - 0.011443
     - 0.011431
     - 0.011364
     - 0.011476
     - 0.011371
   * - Common-mode gain at code 128, in phase
     - 0.00140
     - 0.00138
     - 0.00432
     - 0.00442
     - 0.00105
     - 0.00100
   * - Common-mode gain at code 128, in quadrature
     - 0.00047
     - 0.00049
     - 0.00156
     - 0.00164
     - 0.00041
     - 0.00043

The model's gain and low-pass corner are read from its impulse response, its noise from an
8 s record (about 2 % of scatter from record to record), its THD from a 4 mVpp tone and its
common-mode gains from 50 Hz tones. Its high-pass corner is the corner of the node equations
that set the model's pole. The transistors' THD is the thd bench's, in the same run.

The model's noise reads 6 % to 8 % under the transistors'. The model does not carry the
pseudo-resistors' own noise, and the transistors' figure also includes the electrode model's
51 kohm resistors. The MIM series resistance that every deck raises for the operating point
now sets a 1 ns time constant (about 200 ohm on a C1 piece) and adds no noise of note. The
earlier raise, 100 kohm on each C1 piece, added about 0.9 uVrms in quadrature and put the
model 8 % to 10 % under (CI run at 1c708cf).

Records through the model
~~~~~~~~~~~~~~~~~~~~~~~~~

make records runs the model bench at each corner with the records that are too long for CI.
It has not been run on the six extracted cells, so these records come from the model fitted on
the extracted core with the input network on its schematic (make records at b123cc4):

.. list-table:: Records through the model
   :header-rows: 1

   * - Record
     - tt
     - ss
     - ff
   * - Production procedure with the model's noise, null and code
     - 127.81, 128
     - 127.53, 128
     - 127.84, 128
   * - Swept optimum over 256 codes, and the procedure's landing
     - 128, 0 steps
     - 128, 0 steps
     - 128, 0 steps
   * - ap - vx after a 0.3 V common-mode step with settle low, 0.1 s, 1 hour and 1 day later
     - 292, -2.7, -2.7 mV
     - 292, -2.7, -2.7 mV
     - 292, -4.7, -4.7 mV

At ss the model's null sits at 127.53, close to the rounding boundary, and a rounding to 127
would still lie within the one step that the specification allows. After a common-mode step, ap
comes back over some eight minutes, slowly while the element is saturated, and then stays on
the rest level of the model's current law. That level lies 1.8 mV (ff) to 2.6 mV (ss) below the
one that the state bench and the op_point bench find on the six extracted cells (-0.44, -0.13
and -2.93 mV in the CI run at 03e9a9d). The law's leak is set so that it crosses zero where the
model bench's DC sweep of the element does, and that sweep reads 1.2 fA at zero bias at tt,
where the state bench's copy of the pseudo cell finds 0.17 fA of leakage (both in the same
run). We have not found the cause yet, so the model's rest level is not used for any figure
here. The OTA's tail during the step, which the model does not carry, is in the settle sequence
above.

Layout and area
---------------

Every leaf cell is drawn from the kit's PCells by a KLayout script of its own in layout/ and
extracted with parasitics c. In clair_ota the input pair is an ABBA/BAAB quad of split fingers
with dummies at both ends, and the nmos mirrors are interdigitated and common-centroid over four
rows. Every nmos row has its own substrate tie strip (latch-up rule LU.b). The two
pseudo-resistor sides in clair_pseudo are mirror images, so the extracted loads on ap and an are
equal. clair_bias also holds the devices that boost the replica gates while settle is high, and
the settle port.

The input network is drawn for the matching that the common-mode rejection rests on:

- clair_caps holds C1p and C1n as one array of their eight 57.285 um by 58.71 um pieces, ABBA
  over BAAB, so both sides share one centroid. A ring of 10 um dummy strips on vcm gives every
  outer piece the same MIM edge 4.4 um away that an inner piece sees, at half the area of
  full-size dummies (Design failures, "Full-size dummies doubled the capacitor cell"). Cfp and
  Cfn, each 11.5 um square, sit mirrored on the centre line below the array, in 5 um dummies of
  their own. Where the top-plate wiring of ap and an must cross inside the array, the two
  crossings are one drawing moved by two columns, so ap and an swap layers between them and see
  the same wiring. ap and an leave at the bottom edge over a vcm shield.
- clair_trim holds the trimmed array on ap and its replica on an as two mirrored 16 by 16 grids
  of the kit's smallest MIM, each in a ring of dummy units on vss. Each bit's units are spread
  about the grid's centre, and only bit 0, which shares the middle four slots with the spare
  slot, sits half a slot off on each axis. The bottom-plate tracks run on Metal3 under a vss
  Metal4 shield over every row gap, and the switches and two inverter stages of every bit sit
  in one row below the grids. The netlist generator ip/gen_clair_trim.py and the layout script
  read one placement, ip/clair_trim_plan.py, so LVS cannot see a slip in it. The cell's
  bit-weight row must.
- clair_divider is forty equal straight rhigh units of 148.5 um, 35 from fb to fa and 5 from fa
  to vx, with the tap ft two units above vx, so the ratio (5/40) and the tap (2/5) are counts of
  units and do not move with the sheet resistance. The lower leg's units sit one in eight among
  the upper leg's in one row, so a gradient along the row reaches both legs alike, with a dummy
  unit at each end. The 0.87 pF lead capacitor sits below the row.

Each cell has its own configuration of kind analog, which runs the kit's DRC deck, LVS against
the cell's schematic and the cell's own rows on its extracted netlist at tt, ss and ff. The
limits of these rows are the cells' own. In the CI run at 03e9a9d all six configurations ended
SIGNOFF PASS:

.. list-table:: Drawn cells, signoff run of each cell's own configuration in the CI run at
   03e9a9d, each on its own extracted netlist
   :header-rows: 1
   :widths: 13 17 9 13 24 12 8 8 8

   * - Cell
     - Size
     - DRC
     - LVS
     - Own row
     - Limit
     - tt
     - ss
     - ff
   * - clair_ota
     - 104.81 by 185.78 um, 19472 um2
     - no marker
     - 19 devices, 9 ports match
     - ota_gain, open-loop DC gain
     - at least 59.5 dB
     - 69.7 dB
     - 71.9 dB
     - 65.3 dB
   * - clair_bias
     - 151.15 by 25.69 um, 3883 um2
     - no marker
     - 18 devices, 11 ports match
     - bias_vx, vx from vcm at 0.5 V and 200 nA
     - at least 0.25 V
     - 0.362 V
     - 0.329 V
     - 0.407 V
   * - clair_pseudo
     - 206.52 by 13.88 um, 2866 um2
     - no marker
     - 6 devices, 9 ports match
     - pseudo_f_hp, the an element with Cfn alone
     - 0.14 Hz to 0.47 Hz
     - 0.306 Hz
     - 0.285 Hz
     - 0.331 Hz
   * - clair_caps
     - 278.34 by 199.82 um, 55618 um2
     - no marker
     - 10 devices, 6 ports match
     - caps_ratio_error, C1p/Cfp against C1n/Cfn over whole nodes
     - at most 0.1 %
     - 0.00002 %
     - 0.00002 %
     - 0.00002 %
   * - clair_trim
     - 110.69 by 70.16 um, 7766 um2
     - no marker
     - 638 devices, 15 ports match
     - trim_bit_error, worst bit against its binary share
     - at most 0.5 steps
     - 0.060
     - 0.056
     - 0.066
   * -
     -
     -
     -
     - trim_monotonic, smallest code-to-code step
     - at least 0.5 steps
     - 0.875
     - 0.884
     - 0.863
   * - clair_divider
     - 59.775 by 182.25 um, 10894 um2
     - no marker
     - 41 devices, 5 ports match
     - divider_ratio, ratio and tap against 5/40 and 2/5
     - at most 1 %
     - 0.00001 %
     - 0.00001 %
     - 0.00001 %

The capacitor row is taken over whole nodes. C1p is everything that inp and inn couple into ap,
and Cfp is the rest of ap's capacitance apart from its coupling to an, because in common mode
vcm, out and the substrate stay still. Taken plate to plate, the same balanced drawing reads
8.2 % at tt (7.5 % to 9.0 % over the corners, same run), because ap's coupling to the vcm
dummies and shield counts as Cfp while an's counts nowhere (Design failures, "Capacitor ratio
read plate to plate"). The trim rows are in steps of the array's mean step (see Trim array).
The divider reads 19.2 Mohm in all at tt on its extraction.

Each configuration but clair_bias's holds a planted fault in the drawing or in the trim
placement, and every one was caught in the same run:

.. list-table:: Planted faults of the drawn cells, CI run at 03e9a9d
   :header-rows: 1

   * - Cell
     - Fault
     - Caught by
   * - clair_ota
     - ntap strips where the cascode and level-shift rows need a ptap
     - DRC, LU.b (4 markers)
   * - clair_pseudo
     - the an element's gate strapped to its own source at fa
     - pseudo_f_hp, 0.0015 Hz at ss
   * - clair_caps
     - Cfn drawn 11.55 um square, which LVS still matches within its 1 %
     - caps_ratio_error, 0.74 % at ss
   * - clair_trim
     - one bit-4 slot of the placement typed as bit 5, which LVS matches
     - trim_bit_error, 1.00 steps at ss
   * - clair_divider
     - one upper unit shorted by a strap
     - divider_ratio, 2.56 % at tt

The six cells cover 100499 um2 together, 55 % of it the capacitor cell. The macro has no
outline yet. Until the cells are assembled, with the wires between them drawn and extracted,
it has no area of its own, no top-level DRC, LVS or extraction, and no LEF abstract.

.. figure:: layout_clair_ota.png

   clair_ota as drawn.

.. figure:: layout_clair_bias.png

   clair_bias as drawn.

.. figure:: layout_clair_pseudo.png

   clair_pseudo as drawn.

.. figure:: layout_clair_caps.png

   clair_caps as drawn, the C1 array in its ring of dummy strips with Cfp and Cfn below it, and
   ap and an leaving at the bottom edge.

.. figure:: layout_clair_trim.png

   clair_trim as drawn, the trimmed grid on ap at left and its mirrored replica on an at right,
   with the switch row below them.

.. figure:: layout_clair_divider.png

   clair_divider as drawn, the forty rhigh units in one row with the lead capacitor below it.

Crossings and mismatch
----------------------

The specification's corners pair slow transistors with the low supply and wcs passives, and
fast transistors with the high supply and bcs passives. Four other pairings of transistors,
passives and supply, and iref at 160 nA and 240 nA, were run with make crossings at 1c708cf, on
the present DC path but on the extracted core with the input network on its schematic, and
every row with a limit was met there. THD at 4 mVpp stays at 0.42 % or less at those six
crossings, 0.25 % at 10 Hz at ff and 1.08 V. At slow transistors, 1.08 V and 70 C, which make
crossings does not run, 4 mVpp exceeds 1 % THD (see Linear range). The figures are in the
separate crossings and mismatch record, beside those of the earlier DC path (make crossings at
e58aea6). For the linear range, make window covers ss at 1.32 V and ff at 1.08 V (see Linear
range). Neither has been run on the six extracted cells.

The trim bench was run on 200 fixed-seed mismatch samples at tt, with every reading a
transient that starts with settle released, as on the tester. That record predates the present
DC path and the drawn input network, and has not been run again:

.. list-table:: Mismatch record, 200 samples at tt, make mismatch at c0ca267, extracted core
   with the input network on its schematic, earlier DC path
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Samples run, completed, failed
     -
     - 200, 200, 0
   * - Landing, code against the swept optimum, worst and median
     - at most 1 step
     - 1 step (sample 72), 0 steps
   * - CMRR at 50 Hz before trim, worst and median
     - printed
     - 84.38 dB (sample 72), 94.85 dB
   * - CMRR at 50 Hz after trim, worst and median
     - at least 60 dB
     - 84.38 dB (sample 72), 94.85 dB

199 samples trim to code 128 and one to code 127. The interpolated null lies between 127.45
and 128.33. Sample 72 has its null at 127.54, so the procedure keeps 128 while the swept
optimum is 127, which is within the one step that the specification allows.

What is not measured
--------------------

No run covers the following, and the datasheet gives no figure for them:

- The wires between the cells. They are still the estimated loads in ip/clair_amp.sp, because
  the six cells are not assembled yet. The macro therefore has no outline and no area beyond
  the sum of its cells, no top-level DRC, LVS or extraction, and no LEF abstract.
- Antenna and metal-density rules. Each cell's DRC runs the kit's deck without its antenna
  rules, and density runs only on cells marked for it, which none is.
- Any crossing of the specification's ranges on the six extracted cells, but for THD at slow
  transistors, 1.08 V and 70 C, where 4 mVpp exceeds 1 % (see Linear range). make crossings
  and make window last ran on the extracted core with the input network on its schematic (at
  1c708cf and b123cc4).
- The 100 s approach of out to the end of the rectification to better than about 5 mV. The
  rectify_approach transient is not converged in its time step on the drawn input network, and
  the end level is judged from the state bench alone.
- A leakage imbalance between ap and an larger than a quarter of the modelled leakage, and the
  junction mismatch itself, which the kit does not model, so the sampled rest levels carry the
  transistors' mismatch only. The margins under Rest state and drift are extrapolated from the
  quarter that the state bench runs.
- Electrode drift for more than one day, or faster than 0.1 mV/min.
- The time out takes to settle after the settle pulse that follows a common-mode step.
- The return of ap after a common-mode step with settle low, on the transistors. The model
  gives it (see Records through the model), and its rest level is off by about 2 mV.
- The model's output compression beyond 4 mVpp, and the pseudo-resistors' distortion and noise
  in the model, which carries THD from the output's transfer alone.
- The model's long records (make records) and the datasheet's plots on the six extracted cells.
  Both come from the extracted core with the input network on its schematic (at b123cc4).
- Power at ss and ff.
- Noise, PSRR, stability, CMRR and power at the crossings.
- Mismatch on the noise, PSRR, power, the loop's margin with settle low or high, the function
  and power_up benches, the state bench's rest states and the rectification. THD at 10 Hz and
  1 Hz, the ac bench's gain, f_hp and f_lp, out's DC level at the settle point and at rest,
  and the trim rows run on 12 samples at each corner (see Rows on mismatch samples).
- Mismatch in the cells' own rows. The configurations of the six cells run their rows
  without mismatch, so they judge the drawing alone.
- THD against out's window (make window) with the drift fitted: that deck still sums the
  Fourier series over whole periods.
- Mismatch beyond 12 samples a corner, and the 200-sample record on the present DC path and the
  drawn input network.
- Noise in the trim readings on the transistors. ngspice transients are noiseless, so the
  false-reject rate comes from synthetic records, and the procedure with noise runs on the
  model only.
- The gain, the noise and the high-pass corner at the rest states. The state bench gives out's
  DC level and THD there, and the rest offsets are under 3 mV.
- CMRR and PSRR at any frequency but 50 Hz, and CMRR with unequal electrodes.
