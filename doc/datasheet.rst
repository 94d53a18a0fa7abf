CLAIR datasheet
===============

CLAIR is a capacitively coupled ECG/EEG front-end amplifier, built as a hard macro on IHP
SG13G2 for a wearable patch chip. Each electrode input drives 20.2 pF of MIM capacitance (C1)
into one input node of an OTA, and 200 fF (Cf) closes the loop, so the midband gain is C1/Cf,
or 40 dB. The OTA is a PMOS-input current-mirror OTA with cascoded outputs, biased in weak
inversion from a 200 nA reference current, and the whole macro draws 4.70 uW from 1.2 V at the
typical corner (CI run at 7c49da7, extracted core).

.. code-block:: text

           C1p 20.2 pF
   inp ────||──── ap ──┬── trim array, code0 to code7
                       ├── Cfp 200 fF ── vcm
                       ├── Rp, settle switch ── vx
                       └──(+)┐
                             OTA ───────────────┬── out
                       ┌──(−)┘                  │
           C1n 20.2 pF │                        │
   inn ────||──── an ──┼── Cfn 200 fF ──────────┘
                       ├── replica array, code 128
                       └── Rn, settle switch ── fa (divider tap, out/8)

The input nodes ap and an have no DC path but two MOS-bipolar pseudo-resistors, one
thick-oxide PMOS a side, which put the high-pass corner far below 0.05 Hz. Rp ties ap to vx,
the inputs' DC level, which the bias block builds up from vcm. Rn ties an to fa, the tap of an
eight-to-one divider that a source follower drives from out, so Rn sees only an eighth of the
output swing and stays nearly linear. At DC the loop holds fa at vx, which puts out near
0.5 V, in the middle of its swing. Every device with a gate or a junction on ap or an is
thick-oxide, because the thin-oxide card's gate current would flow through the
pseudo-resistors and move the high-pass corner into the passband.

Common-mode rejection depends on how well the two sides match. An 8-bit binary-weighted array
of MIM units on ap, with a replica on an wired at mid-scale, is trimmed once in production
with a 50 Hz common-mode tone, and the code is then held static on code0 to code7.

A settle input shorts both pseudo-resistors. The system must assert it after power-up and
after electrode contact, because ap and an otherwise take hours to return to their DC level.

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
     - DC at vcm, up to 4 mVpp differential for THD under 1 %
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
     - High closes the switches across both pseudo-resistors. Low in normal operation.
   * - out
     - output
     - DC about 0.5 V (0.47 V at ff to 0.54 V at ss), 0.4 Vpp linear swing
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
contact, C1 carries the step onto ap and an, and the pseudo-resistors (1e13 ohm or more) need
hours to bring them back. Meanwhile the OTA's tail can be starved. At ss on the extracted core
with settle left low, the tail keeps 4 mV and the gain at 2 kHz falls to 29 dB from 150 ms to
350 ms after power-up (power_up bench), and a 0.3 V common-mode step leaves the tail 1.4 mV
(cm_range bench), both from the CI run at 7c49da7. On the schematic the gain at 10 Hz held at
39.7 dB in both cases, because the OTA's gain does not depend on its current in weak
inversion, but its bandwidth was gone (design review, cases R4 and S1).

settle closes two thick-oxide nmos switches of 2 um by 1 um (about 0.2 Mohm at ss), one from ap
to vx and one from an to fa. The system drives it as follows:

.. list-table::
   :header-rows: 1

   * - Event
     - settle
   * - Power-up
     - High while the supply comes up and for about 5 ms after it.
   * - Electrode contact, or any common-mode step at the inputs
     - High for about 5 ms after the step.
   * - A trim code change during the production trim
     - High after each change, before the next reading (see Production trim).
   * - Normal operation
     - Low.

With settle held high for the first 5 ms after power-up, the gain from 150 ms to 350 ms is back
at 39.4 to 39.9 dB (power_up bench on the schematic, design review, case R22).
After a 0.3 V common-mode step at ss, a 5 ms settle pulse brings the gain back to 39.6 dB at
-0.1 degrees (cm_range bench on the schematic, design review, case R4).

Note that out is not usable while settle is high. With an tied to fa, the divider's
0.44 Mohm and the 20.7 pF on an make a pole near 17 kHz. The loop then crosses at 24 to 29 kHz
with 23 to 27 degrees of margin, and out rings (schematic, design review, case R22).

With settle low, the switches' n+ junctions leak to the substrate, and over hours ap and an
drift to a rest level below vx and fa, equal on both sides:

.. list-table:: Rest level of ap - vx with settle low, op_point bench, CI run at 7c49da7, extracted core
   :header-rows: 1

   * - tt
     - ss
     - ff
   * - -130 mV
     - -66 mV
     - -38 mV

Every figure below is taken at the settle point (ap at vx and an at fa) or from a transient
that starts right after settle is released, which is where the tester trims. At the rest level
the pseudo-resistors conduct less, so the high-pass corner there is lower than the one in the
tables.

Performance
-----------

The whole amplifier is simulated on what we call the extracted core. The OTA, the bias block
and the pseudo-resistors come from their extracted layouts (parasitics c), while the
capacitors, the trim array and the divider are not drawn and stay schematic, with estimated
wire loads. The sign-off printout therefore labels these rows "on the schematic". The trim
rows give the worst of 12 fixed-seed mismatch samples at each corner, and the code is chosen
at 27 C and 1.2 V and kept at every corner.

.. list-table:: Locked rows of the specification, from the CI run at 7c49da7 (signoff run of
   the whole amplifier). The runs at e58aea6 and d16d224 printed the same figures for every
   row on the transistors, and model_cm_step and thd_stretch come from the model bench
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
     - 39.89 dB
     - tt only
     - tt only
     - function
     - extracted core
   * - function
     - Whole amplifier, gain of a 10 Hz tone (transient)
     - 39 to 41 dB
     - 39.89 dB
     - 39.96 dB
     - 39.65 dB
     - function
     - extracted core
   * - gain
     - Midband gain at 20 Hz
     - 39 to 41 dB
     - 39.89 dB
     - 39.96 dB
     - 39.65 dB
     - ac
     - extracted core
   * - f_hp
     - High-pass corner, at the settle point
     - at most 0.05 Hz
     - 0.00022 Hz
     - 0.00013 Hz
     - 0.0050 Hz
     - ac
     - extracted core
   * - f_lp
     - Low-pass corner, 5 pF load
     - at least 2 kHz
     - 5.30 kHz
     - 5.57 kHz
     - 4.75 kHz
     - ac
     - extracted core
   * - noise
     - Input noise, 0.5 Hz to 1 kHz
     - at most 6 uVrms
     - 4.57 uVrms
     - 4.38 uVrms
     - 5.03 uVrms
     - noise
     - extracted core
   * - cmrr
     - CMRR at 50 Hz after trim
     - at least 60 dB
     - 88.7 dB
     - 81.7 dB
     - 89.9 dB
     - trim
     - extracted core
   * - cmrr_untrimmed
     - CMRR at 50 Hz before trim
     - printed
     - 88.7 dB
     - 81.7 dB
     - 89.9 dB
     - trim
     - extracted core
   * - trim_landing
     - Trim code against the swept optimum
     - at most 1 step
     - 0
     - 0
     - 0
     - trim
     - extracted core
   * - psrr
     - PSRR at 50 Hz
     - at least 55 dB
     - 70.8 dB
     - 71.8 dB
     - 68.4 dB
     - psrr
     - extracted core
   * - power
     - Power from vdd, bias and reference current included
     - at most 6 uW at tt
     - 4.70 uW
     - not run
     - not run
     - power
     - extracted core
   * - stability
     - Loop phase margin, 5 pF load
     - at least 45 deg
     - 89.6 deg
     - 89.2 deg
     - 91.2 deg
     - stability
     - extracted core
   * - model_cm_step
     - Model's common-mode gain per trim step against the transistors
     - within 10 %
     - 0.21 %
     - 0.14 %
     - 0.41 %
     - model
     - model and extracted core
   * - cmrr_stretch
     - CMRR at 50 Hz after trim (stretch)
     - at least 70 dB
     - 88.7 dB
     - 81.7 dB
     - 89.9 dB
     - trim
     - extracted core
   * - thd_stretch
     - THD for a 4 mVpp input (stretch)
     - at most 1 %
     - 0.19 %
     - 0.045 %
     - 0.44 %
     - model
     - model

The smallest margins are the gain at ff (0.65 dB from 39 dB) and the noise at ff (0.97 uVrms
from 6 uVrms). The closed-loop gain sits below C1/Cf because the OTA's open-loop gain is only
64.8 dB at ff to 71.9 dB at ss (clair_ota on its own extracted netlist, same run, see Layout
and area), so C1 is 2.5 % larger than a gain of 100 needs.

.. figure:: datasheet_gain_phase.png

   Gain and phase of the extracted core at tt, ss and ff, from the model bench's own run of
   the whole amplifier (make records at 9bc1ca6, extracted core).

Common-mode rejection and trim
------------------------------

CMRR is the differential gain over the common-mode gain at 50 Hz, both taken from transients
with matched electrodes that start right after settle is released. The code is chosen by the
production procedure at 27 C and 1.2 V and kept at every corner.

.. list-table:: CMRR at 50 Hz, worst of 12 fixed-seed mismatch samples at each corner, CI run
   at 7c49da7, extracted core
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Before trim, code 128
     - printed
     - 88.7 dB
     - 81.7 dB
     - 89.9 dB
   * - After trim
     - at least 60 dB (stretch 70 dB)
     - 88.7 dB
     - 81.7 dB
     - 89.9 dB
   * - Trim code against the swept optimum
     - at most 1 step
     - 0
     - 0
     - 0

The kit's MIM mismatch leaves a common-mode gain well under one trim step, so every one of
these samples trims to code 128, its swept optimum, and the figures before and after trim are
equal. In the 200-sample record at tt (see Crossings and mismatch) the null moves by at most
about half a step. CMRR is lowest at ss because the trim benches read right after settle is
released, when the tail keeps only 114 mV there (design review, case K4).

To exercise the trim, the trim_offset bench adds one kit cap_cmim from ap or from an to vss,
which moves the null by about 3, 10 and 40 steps. Extra capacitance on ap needs more units on
inp, so the code rises, and on an it falls. The procedure lands on the swept optimum in every
case:

.. list-table:: Trim with one added capacitor, trim_offset bench, CI run at 7c49da7, extracted
   core, no mismatch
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
     - 131
     - 131
     - 131
   * - 3.8 um square
     - 22 fF
     - ap
     - 138
     - 138
     - 138
   * - 7.6 um square
     - 88 fF
     - ap
     - 168
     - 168
     - 167
   * - 2 um square
     - 6.3 fF
     - an
     - 125
     - 125
     - 125
   * - 3.8 um square
     - 22 fF
     - an
     - 118
     - 118
     - 118
   * - 7.6 um square
     - 88 fF
     - an
     - 88
     - 88
     - 89
   * - Worst landing against the swept optimum
     -
     -
     - 0
     - 0
     - 0
   * - Worst CMRR after trim
     -
     -
     - 89.2 dB
     - 84.3 dB
     - 87.1 dB

With an added capacitor, the CMRR after trim is set by the rounding of the null to a whole
code.

Trim array
~~~~~~~~~~

The array on ap has 255 units of 1.14 um by 1.15 um (2.150 fF in the kit's model), switched in
binary-weighted groups between inp and vcm. The replica on an has the same units wired at code
128, so that the null sits at mid-scale when the two sides match. With the kit's typical unit
the array spans 1.365 % of C1 each way in steps of 0.0107 % (trim_array bench on the schematic,
design failures, "Trim unit below the kit's smallest MIM"). Over the crossings the span is
1.240 % to 1.490 % and the step 0.0098 % to 0.0117 % (trim_array bench on the schematic, make
crossings at e58aea6). The specification asks for at least 1 % each way and a step of at most
0.05 %.

Production trim
~~~~~~~~~~~~~~~

The tester trims at 27 C with vdd at 1.2 V, vcm at 0.5 V and iref at 200 nA. Both inputs are
driven together with a 50 Hz common-mode tone of 25 mV amplitude around vcm, and out is read.
The common-mode gain at 50 Hz rises by Cu/Cfn = 2.15 fF / 200.2 fF = 0.01074 per code, which is
268 uV of output per step at 25 mV of tone. The tester runs these steps:

1. Power up with the settle sequence above.
2. For each read code, in the order 0, 80, 176, 255, set the code, assert settle and release
   it, wait two periods of the tone (as the trim bench does), and read out over the next 50
   periods (1 s). The reading is the in-phase amplitude against sin(2 pi 50 Hz t), fitted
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
synthetic records). ngspice transients are noiseless, so the trim benches read four periods.

Note that the code must not be changed while the tone is on without a settle pulse after it.
Such a change strands charge on ap that decays over hours (0.66 mV on ap for a 64-code step at
100 mV of tone, schematic, design review, case R24).

.. figure:: datasheet_cm_trim.png

   Model's common-mode gain at 50 Hz against trim code at tt, in phase and in quadrature, with
   the procedure's four readings and its last reading at the chosen code, the readings taken
   with the model's noise (make records at 9bc1ca6, model).

.. list-table:: Model's common-mode gain per trim step, model bench in the CI run at 7c49da7
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - Model's signed in-phase gain per step, codes 144 to 176
     -
     - 0.010376
     - 0.010383
     - 0.010208
     - model
   * - Transistors' signed in-phase gain per step, codes 144 to 176
     -
     - 0.010355
     - 0.010368
     - 0.010166
     - extracted core
   * - Model against the transistors (model_cm_step)
     - within 10 %
     - 0.21 %
     - 0.14 %
     - 0.41 %
     -

Noise
-----

The input-referred noise is integrated from 0.5 Hz to 1 kHz by .noise with the electrodes'
resistors in place, at the settle point:

.. list-table:: Input noise, 0.5 Hz to 1 kHz, noise bench, CI run at 7c49da7, extracted core
   :header-rows: 1

   * - Limit
     - tt
     - ss
     - ff
   * - at most 6 uVrms
     - 4.57 uVrms
     - 4.38 uVrms
     - 5.03 uVrms

.. figure:: datasheet_noise.png

   Input-referred noise density of the extracted core at tt, ss and ff from .noise, and of the
   model at tt (dashed) from a Welch estimate of one 8 s record (make records at 9bc1ca6).

Noise efficiency factor
~~~~~~~~~~~~~~~~~~~~~~~

We give the noise efficiency factor as

.. math::

   \mathrm{NEF} = V_{n,\mathrm{rms}} \sqrt{\frac{2 I_\mathrm{total}}{\pi \, U_T \, 4kT \, \mathrm{BW}}}

and compute it at tt from the CI run at 7c49da7 on the extracted core:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - From
   * - Vn,rms
     - 4.57 uVrms
     - noise row at tt
   * - BW
     - 999.5 Hz
     - the noise row's band, 0.5 Hz to 1 kHz
   * - I_total
     - 3.92 uA
     - power row at tt, 4.70 uW / 1.2 V
   * - T
     - 300.15 K
     - 27 C, the tt corner
   * - U_T
     - 25.86 mV
     - kT/q at T
   * - NEF
     - 11.0
     -

BW is the band over which the noise row integrates, not the amplifier's -3 dB bandwidth
(0.00022 Hz to 5.30 kHz at tt). I_total is everything drawn from vdd, bias and reference
current included, and Vn,rms includes the noise of the electrode model's 51 kohm resistors, so
the figure is somewhat pessimistic for the amplifier alone.

Most of that band's noise is flicker, so the figure above says more about the 1/f corner than
about the current's use. From the white floor alone, with the noise bandwidth of a first-order
roll-off, the same definition reduces to NEF = e_w sqrt(I_total / (U_T 4kT)). The white floor
e_w is the model's, fitted to the OTA's own input noise from 0.5 Hz to 10 kHz and referred to
the amplifier's input by the capacitive divider. It is 61.7 nV/rtHz at tt (model bench in
the CI run at 7c49da7 and in make records at 9bc1ca6, block simulation of the extracted
OTA). That gives a white-floor NEF of 5.9.

Linear range
------------

At 4 mVpp the output swings 0.4 Vpp around its DC level of about 0.5 V, and Rn sees at most
25 mV on fa.
The THD rows run on the transistors:

.. list-table:: THD for a 4 mVpp differential input, thd bench, CI run at 7c49da7, extracted core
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
     - 0.05 %
     - 0.49 %
     - extracted core
   * - THD at 1 Hz
     - at most 1 %
     - 0.19 %
     - 0.05 %
     - 0.68 %
     - extracted core
   * - THD from the model (thd_stretch)
     - at most 1 %
     - 0.19 %
     - 0.045 %
     - 0.44 %
     - model

THD at 1 Hz at ff (0.68 % against 1 %) is the tightest of the THD rows. It is above THD at 10 Hz,
which fits Rn conducting more at the settle point than at rest, but no run separates that
from other causes. Rn also rectifies the 25 mV on fa, and the DC shift that this builds at out
(upward, up to 20 mV at ff) settles over 61 s to half an hour, far longer than the thd bench
(schematic, design review, case R23).

.. figure:: datasheet_thd.png

   Model's THD against differential input amplitude at tt, ss and ff, with the
   specification's 1 % limit (make records at 9bc1ca6, model). The model's compression is
   fitted over the 0.2 V either side of rest that 4 mVpp reaches, so the curve stops there.

Power
-----

The power row is the mean supply power at idle from 10 ms to 30 ms after settle is released,
with the bias and the reference current included. The specification limits it at tt only, so the power
bench is not run at ss and ff.

.. list-table:: Power, power bench, CI run at 7c49da7, extracted core
   :header-rows: 1

   * - Figure
     - Limit
     - tt
   * - Power from vdd
     - at most 6 uW
     - 4.70 uW
   * - Supply current, 4.70 uW / 1.2 V
     -
     - 3.92 uA

The current follows iref. The OTA and bias supply current, iref included, is 3.14 uA at
160 nA and 4.69 uA at 240 nA, and the low-pass corner moves from 4.28 kHz to 6.31 kHz (ota
and ac benches at tt, make crossings at e58aea6, extracted core).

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
read from the netlist and simulated at the corner. Node equations of the amplifier (ap, an,
out and vx) give the gain, both corners, the common-mode gains and the noise's referral to
the input. The bench then runs the model and the whole amplifier's own ac, noise and 50 Hz
common-mode analyses side by side.

.. list-table:: Model against the transistors. Model bench, make records at 9bc1ca6, and the
   CI run at 67010e2, which printed the same figures. Transistor figures are the whole
   amplifier on the extracted core, in the same runs
   :header-rows: 1

   * - Figure
     - tt model
     - tt transistors
     - ss model
     - ss transistors
     - ff model
     - ff transistors
   * - Midband gain at 20 Hz
     - 39.91 dB
     - 39.89 dB
     - 39.98 dB
     - 39.96 dB
     - 39.69 dB
     - 39.65 dB
   * - High-pass corner
     - 0.00027 Hz
     - 0.00022 Hz
     - 0.00015 Hz
     - 0.00013 Hz
     - 0.0051 Hz
     - 0.0050 Hz
   * - Low-pass corner, 5 pF load
     - 5.36 kHz
     - 5.30 kHz
     - 5.60 kHz
     - 5.57 kHz
     - 4.82 kHz
     - 4.75 kHz
   * - Input noise, 0.5 Hz to 1 kHz
     - 4.31 uVrms
     - 4.57 uVrms
     - 4.16 uVrms
     - 4.38 uVrms
     - 4.68 uVrms
     - 5.03 uVrms
   * - THD, 4 mVpp at 10 Hz
     - 0.19 %
     - 0.19 %
     - 0.045 %
     - 0.05 %
     - 0.44 %
     - 0.49 %
   * - Common-mode gain per step, codes 144 to 176
     - 0.010376
     - 0.010355
     - 0.010383
     - 0.010368
     - 0.010208
     - 0.010166
   * - Common-mode gain at code 128, in phase
     - 0.00134
     - 0.00133
     - 0.00435
     - 0.00447
     - 0.00090
     - 0.00085
   * - Common-mode gain at code 128, in quadrature
     - 0.00047
     - 0.00050
     - 0.00155
     - 0.00165
     - 0.00041
     - 0.00045

The model's gain and low-pass corner are read from its impulse response, its noise from an
8 s record (about 2 % of scatter from record to record, as a seeded record one step longer
showed), its THD from a 4 mVpp tone and its common-mode gains from 50 Hz tones. Its
high-pass corner lies far below what a record can resolve, so it is the corner of the node
equations that set the model's pole. The transistors' THD is the thd bench's, in the same run.

Where they differ, we know why in part. The transistors' noise includes the electrode
model's 51 kohm resistors and the raised series resistance that every deck puts in the MIM
capacitors for the operating point (100 kohm in each C1 piece, about 0.9 uVrms in quadrature),
which the model leaves out. The model's high-pass corner is 23 % above the transistors' at
tt, and the rest of that gap is not explained.

Records through the model
~~~~~~~~~~~~~~~~~~~~~~~~~

make records runs the model bench at each corner with the records that are too long for CI
(make records at 9bc1ca6):

.. list-table:: Records through the model
   :header-rows: 1

   * - Record
     - tt
     - ss
     - ff
   * - Production procedure with the model's noise, null and code
     - 127.81, 128
     - 127.52, 128
     - 127.85, 128
   * - Swept optimum over 256 codes, and the procedure's landing
     - 128, 0 steps
     - 128, 0 steps
     - 128, 0 steps
   * - ap - vx after a 0.3 V common-mode step with settle low, 0.1 s, 1 hour and 1 day later
     - 285, -12, -130 mV
     - 291, 82, -66 mV
     - 253, -38, -38 mV

At ss the model's null sits at 127.52, close to the rounding boundary. An earlier records run
with a record one step longer (make records at 7c49da7) read it at 127.50 and rounded it to
127 against a swept optimum of 128, which is within the one step that the specification
allows. After a common-mode step, ap returns fast while the element conducts forward and
then settles over hours on the rest level of the element's own current law, which is where
the op_point bench finds it on the extracted core (-130, -66 and -38 mV). These
records cover what the model carries. The OTA's tail during the step, which the model does
not carry, is in the settle sequence above.

Layout and area
---------------

Three cells are drawn from the kit's PCells: clair_ota, clair_bias and clair_pseudo. The input
pair is an ABBA/BAAB quad of split fingers with dummies at both ends, the nmos mirrors are
interdigitated and common-centroid over four rows, and the two pseudo-resistor sides are
mirror images, so the extracted loads on ap and an are equal. Every nmos row has its own
substrate tie strip (latch-up rule LU.b).

.. list-table:: Drawn cells, CI run at 7c49da7, each on its own extracted netlist
   :header-rows: 1

   * - Cell
     - Area
     - DRC
     - LVS
     - Own row
     - tt
     - ss
     - ff
   * - clair_bias
     - 1836 um2
     - no marker
     - match
     - vx, at least 0.25 V
     - 0.362 V
     - 0.329 V
     - 0.406 V
   * - clair_ota
     - 16774 um2
     - no marker
     - match
     - open-loop gain, at least 59.5 dB
     - 69.6 dB
     - 71.9 dB
     - 64.8 dB
   * - clair_pseudo
     - 2575 um2
     - no marker
     - match
     - element with Cfn alone, at most 0.47 Hz
     - 0.0031 Hz
     - 0.0017 Hz
     - 0.070 Hz

The drawn cells cover 21185 um2 together. The capacitors, the trim array and the divider are
not drawn, so the macro has no outline yet. C1 alone is eight MIM plates of 57.285 um by
58.71 um in the schematic, about 26900 um2 of plate before any spacing, which is more than the
three drawn cells together.

.. figure:: layout_clair_ota.png

   clair_ota as drawn.

.. figure:: layout_clair_bias.png

   clair_bias as drawn.

.. figure:: layout_clair_pseudo.png

   clair_pseudo as drawn.

Crossings and mismatch
----------------------

The specification's corners pair slow transistors with the low supply and wcs passives, and
fast transistors with the high supply and bcs passives. We also ran the other pairings, and
iref at 160 nA and 240 nA, on the extracted core (make crossings at e58aea6). Each crossing runs
the ota, op_point, ac and thd benches, and the four crossings of supply and passives also the
pseudo and trim_array benches. Every row with a limit among them is met:

.. list-table:: Crossings, make crossings at e58aea6, extracted core
   :header-rows: 1

   * - Figure
     - Limit
     - ss 1.32 V
     - ff 1.08 V
     - ss bcs
     - ff wcs
     - iref 160 nA
     - iref 240 nA
   * - Midband gain at 20 Hz
     - 39 to 41 dB
     - 39.98 dB
     - 39.64 dB
     - 39.95 dB
     - 39.67 dB
     - 39.87 dB
     - 39.90 dB
   * - High-pass corner at the settle point
     - at most 0.05 Hz
     - 0.00013 Hz
     - 0.0049 Hz
     - 0.00015 Hz
     - 0.0046 Hz
     - 0.00021 Hz
     - 0.00023 Hz
   * - Low-pass corner, 5 pF load
     - at least 2 kHz
     - 5.74 kHz
     - 4.69 kHz
     - 5.57 kHz
     - 4.75 kHz
     - 4.28 kHz
     - 6.31 kHz
   * - THD, 4 mVpp at 10 Hz
     - at most 1 %
     - 0.121 %
     - 0.380 %
     - 0.049 %
     - 0.489 %
     - 0.229 %
     - 0.164 %
   * - THD, 4 mVpp at 1 Hz
     - at most 1 %
     - 0.122 %
     - 0.589 %
     - 0.047 %
     - 0.571 %
     - 0.228 %
     - 0.164 %
   * - OTA tail Vsd at the settle point
     - printed
     - 349 mV
     - 252 mV
     - 114 mV
     - 490 mV
     - 305 mV
     - 281 mV

The tightest headroom is slow transistors with bcs passives, where the tail keeps 114 mV, but
the gain there is 39.95 dB and the THD the lowest of the six.

The trim bench was also run on 200 fixed-seed mismatch samples at tt, with every reading a
transient that starts with settle released, as on the tester:

.. list-table:: Mismatch record, 200 samples at tt, make mismatch at c0ca267, extracted core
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

- The model's output compression beyond 4 mVpp, and the pseudo-resistors' own distortion.
  The model carries THD from the output's transfer alone.
- The return of ap to vx over a day after a 0.3 V common-mode step with settle low, on the
  transistors. On the extracted core that transient did not finish in 17 minutes of CPU at
  ss, so the record comes from the model only (see Records through the model). The slow DC
  shift that Rn builds at out is known from the schematic only (design review, case R23).
- A mismatch between the leakage of the two settle switches. The divider multiplies any
  difference between the rest levels of ap and an by about 9 at out, and on the schematic a
  10 % imbalance moved out by 49 to 89 mV against a bottom margin of about 28 mV at ff (design
  review, case R21). The kit's models carry no junction mismatch, so no run shows it.
- The capacitors, the trim array and the divider are not drawn. Their parasitics are estimated
  wire loads, they have no DRC or LVS, and the macro has no outline or area.
- Power at ss and ff, and power at iref of 160 nA and 240 nA.
- Noise, PSRR, stability, CMRR and power at the crossings.
- Mismatch on any row but the trim rows. The gain, the corners, the noise, PSRR, stability and
  THD are simulated without mismatch.
- Mismatch beyond 12 samples a corner at ss and ff. Only tt has the 200-sample record.
- Noise in the trim readings on the transistors. ngspice transients are noiseless, so the
  false-reject rate comes from synthetic records, and the procedure with noise runs on the
  model only.
- The gain and the high-pass corner at the rest level after hours with settle low. Every
  small-signal figure is at the settle point, and the transients read within a second of
  settle being released.
- The loop while settle is high, whose margin is known from the schematic only (design
  review, case R22), and the gain earlier than 150 ms after power-up.
- CMRR and PSRR at any frequency but 50 Hz, and CMRR with unequal electrodes.
