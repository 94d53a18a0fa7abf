Crossings and mismatch
======================

The specification's three corners pair slow transistors with the low supply and wcs passives,
and fast transistors with the high supply and bcs passives. Its ranges allow the other
pairings too, so we run the shortest bench of each block, and the THD bench, at the crossings
of those ranges. The crossings below come from ngspice on the extracted core: clair_ota,
clair_bias and clair_pseudo from their layouts (parasitics c), and the capacitors, the trim
array and the divider from their schematics with the wire loads of the top cell. The mismatch
record at the end is on the extracted core too.

Crossings
---------

Each crossing changes one thing against a corner of the specification, in the least intrusive
way that signoff offers:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Passives
     - Supply
     - Temperature
     - iref
     - How it is reached
   * - ss at 1.32 V
     - ss
     - wcs
     - 1.32 V
     - 0 C
     - 200 nA
     - the ss corner with ``--at vdd=1.32``
   * - ff at 1.08 V
     - ff
     - bcs
     - 1.08 V
     - 70 C
     - 200 nA
     - the ff corner with ``--at vdd=1.08``
   * - ss with bcs passives
     - ss
     - bcs
     - 1.08 V
     - 0 C
     - 200 nA
     - corner ss_bcs of sweeps/crossings.toml
   * - ff with wcs passives
     - ff
     - wcs
     - 1.32 V
     - 70 C
     - 200 nA
     - corner ff_wcs of sweeps/crossings.toml
   * - iref 160 nA
     - tt
     - typical
     - 1.2 V
     - 27 C
     - 160 nA
     - the tt corner with ``--at iref=160n``
   * - iref 240 nA
     - tt
     - typical
     - 1.2 V
     - 27 C
     - 240 nA
     - the tt corner with ``--at iref=240n``

The passives crossings need corners that signoff/clair.toml does not hold. They live in
sweeps/crossings.toml, which includes signoff/clair.toml and adds two corners, and it is kept
out of signoff/ because CI runs every configuration there. The reference current is the
parameter iref (200n by default) in the bench fixture and in the OTA bench, which builds its
own bias. The pseudo-resistor and trim array benches contain no bias, so the iref crossings
leave them out.

``make crossings`` runs all six and takes about 6 minutes with three ngspice processes. Each
run leaves its printout in build/crossings/NAME.txt. The commands are:

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - ss_1v32
     - ``signoff sim signoff/clair.toml ota pseudo trim_array op_point ac thd --corner ss --at vdd=1.32 -j 3``
   * - ff_1v08
     - ``signoff sim signoff/clair.toml ota pseudo trim_array op_point ac thd --corner ff --at vdd=1.08 -j 3``
   * - ss_bcs
     - ``signoff sim sweeps/crossings.toml ota pseudo trim_array op_point ac thd --corner ss_bcs -j 3``
   * - ff_wcs
     - ``signoff sim sweeps/crossings.toml ota pseudo trim_array op_point ac thd --corner ff_wcs -j 3``
   * - iref_160n
     - ``signoff sim signoff/clair.toml ota op_point ac thd --corner tt --at iref=160n -j 3``
   * - iref_240n
     - ``signoff sim signoff/clair.toml ota op_point ac thd --corner tt --at iref=240n -j 3``

Results
~~~~~~~

The first nine lines are rows of the specification or of signoff/clair.toml with a limit.
The rest are printed rows and bench figures without one. A dash marks a bench that the
crossing does not reach. These figures come from ``make crossings`` at commit e58aea6.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss 1.32 V
     - ff 1.08 V
     - ss bcs
     - ff wcs
     - iref 160 nA
     - iref 240 nA
   * - Midband gain at 20 Hz (ac)
     - 39 to 41 dB
     - 39.98 dB
     - 39.64 dB
     - 39.95 dB
     - 39.67 dB
     - 39.87 dB
     - 39.90 dB
   * - High-pass corner at the settle point (ac)
     - at most 0.05 Hz
     - 0.00013 Hz
     - 0.0049 Hz
     - 0.00015 Hz
     - 0.0046 Hz
     - 0.00021 Hz
     - 0.00023 Hz
   * - Low-pass corner, 5 pF load (ac)
     - at least 2 kHz
     - 5.74 kHz
     - 4.69 kHz
     - 5.57 kHz
     - 4.75 kHz
     - 4.28 kHz
     - 6.31 kHz
   * - THD, 4 mVpp at 10 Hz (thd)
     - at most 1 %
     - 0.121 %
     - 0.380 %
     - 0.049 %
     - 0.489 %
     - 0.229 %
     - 0.164 %
   * - THD, 4 mVpp at 1 Hz (thd)
     - at most 1 %
     - 0.122 %
     - 0.589 %
     - 0.047 %
     - 0.571 %
     - 0.228 %
     - 0.164 %
   * - Trim array span each way (trim_array)
     - at least 1 %
     - 1.490 %
     - 1.240 %
     - 1.240 %
     - 1.490 %
     - \-
     - \-
   * - Trim array step (trim_array)
     - at most 0.05 %
     - 0.0117 %
     - 0.0098 %
     - 0.0098 %
     - 0.0117 %
     - \-
     - \-
   * - Operating point move, tolerances 1000 times tighter (op_point)
     - at most 2 mV
     - 0.001 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
   * - Operating point move, MIM series resistance ten times (op_point)
     - at most 2 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
   * - OTA open-loop gain at 1 Hz (ota)
     - printed
     - 72.6 dB
     - 64.6 dB
     - 71.9 dB
     - 64.8 dB
     - 69.0 dB
     - 70.1 dB
   * - OTA loop phase margin, 1e13 ohm feedback (ota)
     - none
     - 88.0 deg
     - 89.1 deg
     - 87.6 deg
     - 88.7 deg
     - 88.4 deg
     - 87.6 deg
   * - OTA and bias supply current, iref included (ota)
     - none
     - 3.89 uA
     - 3.94 uA
     - 3.78 uA
     - 3.99 uA
     - 3.14 uA
     - 4.69 uA
   * - Shift of vx between 1.08 V and 1.32 V (ota)
     - printed
     - 3.64 mV
     - 1.37 mV
     - 3.60 mV
     - 1.58 mV
     - 1.67 mV
     - 2.39 mV
   * - High-pass corner of Rn with Cfn alone (pseudo)
     - printed
     - 0.0016 Hz
     - 0.07 Hz
     - 0.002 Hz
     - 0.057 Hz
     - \-
     - \-
   * - Rest level of ap - vx (op_point)
     - printed
     - -66.7 mV
     - -38.2 mV
     - -66.1 mV
     - -38.4 mV
     - -128.9 mV
     - -131.3 mV
   * - Rest level of an - fa (op_point)
     - printed
     - -66.7 mV
     - -38.2 mV
     - -66.1 mV
     - -38.4 mV
     - -128.9 mV
     - -131.3 mV
   * - OTA tail Vsd at the settle point (op_point)
     - printed
     - 349 mV
     - 252 mV
     - 114 mV
     - 490 mV
     - 305 mV
     - 281 mV

Every row with a limit is met at every crossing.

Notes on the figures:

- The ac bench holds ap and an at the settle point for dc (benches/hold.sp). The rest level
  that they drift to is below vx and fa at every crossing, where the elements conduct less, so
  the high-pass corner at rest is lower than the one in the table.
- The tightest headroom is slow transistors with bcs passives, where the OTA tail keeps
  114 mV at the settle point. No row sees it, because the gain is 39.95 dB there and the THD
  the lowest of the six (0.049 %).
- The pseudo-resistor bench gives 0.070 Hz and 0.057 Hz with fast transistors, above the
  amplifier's 0.05 Hz limit. That bench is the element with Cfn alone, whose resistance at ff
  and 70 C is 1.25e13 ohm at both supplies, so the figure belongs to the fast corner and not
  to the crossing. In the amplifier the eight-to-one divider lowers that corner eight times,
  and the ac bench's high-pass corner stays under 0.005 Hz.
- The low-pass corner follows iref, from 4.28 kHz at 160 nA to 6.31 kHz at 240 nA. The power
  row is held at tt and 200 nA only and was not run here. The OTA bench's supply current at
  240 nA (4.69 uA, 5.6 uW at 1.2 V) gives an idea of it.
- THD at 1 Hz with fast transistors (0.59 % at 1.08 V, 0.57 % with wcs passives) is above
  THD at 10 Hz, where on the schematic at rest the two were equal. That fits Rn's element
  conducting more at the settle point than at rest (a high-pass corner of 0.0049 Hz here
  against 0.0022 Hz on the schematic at rest), but no run separates the two causes.

With the present DC path
~~~~~~~~~~~~~~~~~~~~~~~~

The table above comes from the first DC path, with the MOS-bipolar pmos elements and the
single-follower level shift. After the change to replica-biased nmos elements and the
three-follower level shift the six crossings were run again (``make crossings`` with two
ngspice processes at commit 1c708cf, extracted core). Every row with a limit is met:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss, 1.32 V
     - ff, 1.08 V
     - ss, bcs
     - ff, wcs
     - iref 160 nA
     - iref 240 nA
   * - Midband gain at 20 Hz
     - 39 to 41 dB
     - 39.98 dB
     - 39.66 dB
     - 39.95 dB
     - 39.69 dB
     - 39.87 dB
     - 39.91 dB
   * - High-pass corner
     - at most 0.05 Hz
     - 0.031 Hz
     - 0.024 Hz
     - 0.035 Hz
     - 0.021 Hz
     - 0.023 Hz
     - 0.034 Hz
   * - Low-pass corner
     - at least 2 kHz
     - 5.74 kHz
     - 4.69 kHz
     - 5.57 kHz
     - 4.74 kHz
     - 4.28 kHz
     - 6.31 kHz
   * - THD, 4 mVpp at 10 Hz
     - at most 1 %
     - 0.13 %
     - 0.25 %
     - 0.05 %
     - 0.42 %
     - 0.23 %
     - 0.16 %
   * - THD, 4 mVpp at 1 Hz
     - at most 1 %
     - 0.16 %
     - 0.28 %
     - 0.03 %
     - 0.42 %
     - 0.23 %
     - 0.16 %
   * - Settle point move, tighter tolerances
     - at most 2 mV
     - 0.00001 mV
     - 0.0002 mV
     - 0.00001 mV
     - 0.0001 mV
     - 0.010 mV
     - 0 mV
   * - Element with Cfn alone (pseudo bench)
     - 
     - 0.289 Hz
     - 0.331 Hz
     - 0.352 Hz
     - 0.272 Hz
     - not reached
     - not reached
   * - OTA open-loop gain
     - 
     - 72.5 dB
     - 65.0 dB
     - 71.9 dB
     - 65.3 dB
     - 69.1 dB
     - 70.2 dB
   * - Rest level of ap - vx
     - 
     - -0.13 mV
     - -2.98 mV
     - -0.13 mV
     - -2.93 mV
     - -0.52 mV
     - -0.37 mV
   * - OTA tail Vsd at the settle point
     - 
     - 349 mV
     - 252 mV
     - 114 mV
     - 490 mV
     - 305 mV
     - 281 mV

At ff and 1.08 V, where the level shift of two followers had put out above its window (THD
6.2 % on the schematic, design review, case D9), out now sits at 0.51 V and THD is 0.25 %. The
pseudo bench's element is biased from a bench current of 57 pA, not from the bias block, so
the iref crossings do not reach it. The window of out's level for THD under 1 % at these
supply ends is swept by ``make window`` (see the datasheet, Linear range).

Slow transistors at 70 C
~~~~~~~~~~~~~~~~~~~~~~~~

make crossings and make window pair slow transistors with 0 C only. One more pairing fails:
slow transistors with wcs passives, 1.08 V and 70 C, both ends inside the specification's
ranges, on the six extracted cells with the thd bench's method. There out's DC level rises
with temperature while the top of its window, set by the pmos output mirror and its cascode,
does not move, so the positive peak of the 0.4 Vpp swing is compressed and 4 mVpp at 10 Hz
exceeds 1 % THD.

Mismatch
--------

The trim bench runs the production trim procedure on one mismatch sample at tt, finds the
swept optimum over all 256 codes and measures the CMRR at 50 Hz before trim (code 128) and
after it. Every reading is a transient that starts with settle released, as on the tester.
``make mismatch`` runs it on samples 1 to 200, whose seeds are fixed:

.. code-block:: text

   make mismatch JOBS=7 SAMPLES=200
   # runs: signoff sim signoff/clair.toml trim --corner tt --samples 200 -j 7 --out build/mismatch
   #       python3 sweeps/mismatch_record.py build/mismatch/spec/trim --samples 200 --csv build/mismatch_tt.csv

The second command writes one line a sample (code, swept optimum, landing, CMRR before and
after trim, or the reason the sample failed) and prints the summary below. The run was made
at commit c0ca267, on the extracted core like the crossings above, and took 71 minutes with
seven ngspice processes on this machine.

.. list-table::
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

199 samples trim to code 128 and one (sample 160) to code 127. The procedure's interpolated
null lies between 127.45 and 128.33, so the kit's MIM mismatch moves the null by at most about
half a step and the trim rarely has anything to do. The trim_offset bench exercises it with an
added capacitor instead. Sample 72 is the one landing off its optimum: its interpolated null is
127.54, so the procedure keeps 128, while the swept optimum is 127. That is within the one
step that the specification allows, and its CMRR at 128 is 84.38 dB.

An earlier run of the same target on the schematic, with the bench solving the DC operating
point with settle low before each reading, completed only 109 of the 200 samples: on the other
91 ngspice found no operating point (doc/failures.rst). That is why the bench reads from the
settled state. A later run on the schematic with the settled-state bench completed all 200
samples, every one on its swept optimum, with a worst CMRR after trim of 85.90 dB.
