Design failures
===============

Each entry gives what failed, the cause, the fix and the run that shows the fix. Each entry
says whether its figures come from the schematic, the extracted core or the model.

Trim unit below the kit's smallest MIM
--------------------------------------
A 1.14 um square unit is 1.2996 um2, under the 1.3 um2 that cap_cmim allows. The unit is now
1.14 um by 1.15 um (2.150 fF in the kit's model), so the array spans 1.365 % of C1 each way in
steps of 0.0107 %. Shown by benches/trim_array.sp at tt, ss and ff (cu_ff, span_pct).

A four-period trim reading rejects good parts
---------------------------------------------
The amplifier's own noise near 50 Hz gives a reading over 80 ms a sigma of about a quarter of
a step, so the last reading at the chosen code exceeded one step on about 1.5 % of good parts
(6.4 % at the noise limit). The production reading is now 50 periods (1 s), which brings the
sigma to 0.071 step and keeps the false-reject rate under 0.1 % at the noise limit. Shown by
tests/test_procedure.py (seeded noise trials at both lengths).

Pseudo-resistor stack pulled to vss by its own wells
----------------------------------------------------
The first stack had 24 thick-oxide elements in series, each with its n-well on its own
interior node. The kit's n-well diode, sized to one element's well (1.74 um by 22.42 um),
leaks about 0.55 pA at ff and 70 C, about 20 times the current that one element carries at
zero bias, so the middle of the stack fell to about 0 V and the high-pass corner rose to
about 2.5 Hz (standalone .ac of the stack with the diode at every interior node). The
pseudo-resistor is now one element a side with gate, source and well on the driven end
(vx or out), so the well leaks from a driven node. Shown by benches/devices.sp
(well_leak_fa, r_stack_ohm) and the ac bench (f_hp at ff).

Operating point of a long PSP stack does not converge
-----------------------------------------------------
With 16 or more sg13_hv_pmos elements in series, ngspice found no operating point even with
both ends held by sources (gmin and source stepping fail, and the transient fallback leaves
a spurious 1.7e-14 A in the chain). Chains of 12 or fewer converged. The single-element
pseudo-resistor above removes the interior nodes. Shown by the ac bench at tt and ff, whose
logs hold no stepping warnings.

Operating point of ap and an lost in rounding
---------------------------------------------
The kit's cap_cmim puts 55 mohm in series with its plate. About 260 of them sit on ap and on
an, so each node's matrix row holds some 4,700 S while its only DC path is a pseudo-resistor
of 1e14 ohm or more. The solver then placed ap anywhere from 0 V to 0.56 V (op of the trim
array alone with ap fed from 0.36 V through 1e13 ohm). Every deck now includes
benches/mim_esr.sp, which raises that series resistance to 1 Mohm on the trim units and the
feedback capacitors and to 100 kohm on the C1 pieces, moving its poles above 300 kHz. The
same op then puts ap within 20 uV of its source. Shown by the ac and function benches at tt.

Transient bench lost its operating point at reltol 1e-4
-------------------------------------------------------
The function deck set reltol=1e-4, and its operating point then failed to converge and fell
back to a transient start with out at 0.09 V, so it measured 16 dB. With the default reltol
and gear integration it measures 39.6 dB. Shown by the function bench at tt.

Noise figure printed as the root of an rms value
------------------------------------------------
ngspice's inoise_total is already an rms voltage, and the noise deck took its square root,
which printed 2154 uV for what is 4.64 uV. Fixed in benches/noise.sp.

Trim bench read its batch end from the command echo
---------------------------------------------------
In pipe mode ngspice echoes each command after its prompt, so the echoed marker command
ended a batch before the transient had run, and the bench read a record that did not exist
yet. The bench now takes only the echo output itself as the end of a batch.

Slow-corner operating point puts ap above vx
--------------------------------------------
At ss, 1.08 V and 0 C the operating point converged only after more Newton iterations than
the default 100, so signoff/clair.toml sets itl1=500. It then put ap and an about 88 mV above
vx, which left the tail 39 mV (op of the ac deck at ss), and CMRR after trim fell to 55.8 dB
on the worst of 12 samples. The offset appeared only when the OTA's thick-oxide gate sat on
the node, although the card's gate current reads 0 A when the gate is driven by a source, and
it moved with the MIM series resistance that mim_esr.sp sets (1 Mohm gave +88 mV, 100 Mohm
gave -189 mV), so we took it for a numerical error of an operating point whose only DC path
was a pseudo-resistor of 1e15 ohm. The settle switches added for power-up (see the design
review, case S1) put two small n+ junctions on each node, whose leakage to the substrate is a
real DC path. With them the same op holds ap 37 mV below vx at ss and 73 mV below at ff, and
every row is met at ss. Shown by the ac, noise and trim benches at ss.

Settle switches of 0.6 um lost the operating point
--------------------------------------------------
With settle switches of 0.6 um by 1 um the operating point failed to converge at tt and ss
(gmin and source stepping fail, then the transient fallback stops on a time step too small),
while 2 um by 1 um converges at all three corners. The switches are 2 um wide. Shown by the ac
bench at tt, ss and ff.

Output mirror pushed into triode by the first level shift
---------------------------------------------------------
The first cut of the level shift also widened the pmos cascode bias diode to 2 um by 40 um.
That left the 8 um by 40 um output mirror 0.15 V of Vsd against a 0.31 V saturation voltage,
so the OTA's gain fell and the closed-loop gain was 39.2 to 39.4 dB (whole-amplifier
transients at each corner, 4 mVpp at 10 Hz). The mirror is now 16 um by 40 um (saturation
voltage 0.21 V) and the diode 1 um by 40 um, which leaves it 0.21 to 0.24 V. Shown by the
function and ac benches at tt, ss and ff.

Operating point lost with the rhigh divider at gmin 1e-15
---------------------------------------------------------
With the kit's rhigh divider in the feedback path, the operating point failed to converge at
ff (and at ss with other switch sizes) at gmin = 1e-15: gmin and source stepping failed and
the transient fallback left ap 0.55 V above vx, so the ac bench printed -12 dB. gmin is
1e-12 S now. The kit's PSP devices ignore it, so here it reaches only the rhigh resistors,
whose nodes are driven, and the op of the ac bench at ss moved by under 0.01 mV between the
two values. Shown by the ac bench at tt, ss and ff.

Thick-oxide pmos settle switch injects current into ap
------------------------------------------------------
A pmos settle switch with its well on the driven end puts no junction bias on ap. With its
gate at vdd when off, it held ap 32 mV above vx at ss (0 C) and 16 mV with the gate at
vx + 0.25 V, which points at gate-induced drain leakage, and the operating point converged
only with gmin of 1e-12 S. At ss, 1.08 V and 0 C its on-resistance is about 1.3 Gohm for
4 um by 0.45 um, far too slow for a 5 ms settle. The 2 um by 1 um nmos switches stay.

Minimum settle switches lose the operating point
------------------------------------------------
nmos settle switches of 0.3 um by 0.45 um and of 1 um by 1 um cut the leakage offset of ap
at ff from 36 mV to 4 and 15 mV, but the operating point failed at tt (and at ss for the
smaller), because the junction leakage is the stiffest dc path that ap has. Raising gmin
stepping and source stepping to 200 steps did not help. The 2 um by 1 um switches stay.
Shown by the op_point bench at tt, ss and ff.

Compensation capacitor across the divider loses the operating point
-------------------------------------------------------------------
A 2.6 pF cap_cmim across the 3.5 Mohm resistor, to damp the loop while settle is high, lost
the operating point at ss and ff, because its 55 mohm series resistance sits on fb and fa,
which mim_esr.sp does not alter. It was removed (see the design review, case R22).

Operating point does not converge with ten times the MIM series resistance
--------------------------------------------------------------------------
The op_esr bench solved the operating point again with the MIM series resistance of
mim_esr.sp raised ten times. At tt the solver fell back to a transient operating point, which
printed a move of 707 mV, and at ss the fallback itself failed, while at ff the move was
4.9 mV. Three attempts were recorded: the 2 um by 1 um switches (as above), minimum switches
(0.3 um by 0.45 um, worse), and 200 gmin and source steps (no convergence at any corner).
The cause was the solver's, not the circuit's (see the next note but one). With ap and an
held at the settle point the move is 0 to 0.001 mV at every corner, and the row is now part of
the op_point bench.

THD bench lost its operating point after a reset
------------------------------------------------
The first thd deck changed the tone to 1 Hz with alterparam and reset, which undid the
alters of mim_esr.sp, so the 1 Hz run started from a lost operating point and printed 7.5 %
THD at 38.6 dB. The tone is now changed by altering the sources' sin parameters. Shown by
the thd bench at ff.

Common-mode step too fast for the slow corner's transient
---------------------------------------------------------
With the level-shifted feedback path, cm_range at ss stopped with "timestep too small" on
the 0.3 V common-mode step, which rose in 1 us. The step now rises in 10 us, still far
faster than the electrodes' 2.4 ms time constant. On the extracted core it failed again at the
step, and the step now rises in 100 us. The third run of that bench, which followed ap for a
day after the step with settle low, did not finish in 17 minutes of CPU at ss on the extracted
core and was taken out. The model now carries that record (datasheet, Records through the
model). Shown by the cm_range bench at ss.

Operating point of ap and an not found on mismatch samples and on the extracted core
------------------------------------------------------------------------------------
With the level-shifted feedback path, ngspice found no operating point with settle low on
about 40 % of the mismatch samples (op_point at tt with 12 samples: samples 3, 5, 6, 7 and
10; the trim bench: 5 of 12 at tt; make mismatch: 91 of 200), and with the extracted
clair_ota, clair_bias and clair_pseudo in the whole amplifier it found none at ss and ff and
a point 118 mV above vx at tt. Attempts recorded, none of which helped: starting values
(nodeset of the five feedback nodes, and of every node from the settle-high solution);
solver settings (abstol down to 1e-18, vntol 1e-9, reltol down to 1e-6, itl1 5000, gmin
stepping factors, 200 gmin and 2000 source steps, KLU, pivtol 1e-22, pivrel 1e-6, node
damping); the pseudo-transient operating point (optran with steps up to 1000 s, 1e7 s of run
and a supply ramp); a dc sweep of settle from vdd down (lost at 0.53 V at ss); and circuit
changes within the limits (elements of 50 um and 20 um, switches of 0.3 um and 1 um, an ideal
follower in place of the level shift).

The cause is the size of the currents. A dc sweep of one element and one settle switch with
ap driven shows that the current into ap stays under 0.1 pA from 200 mV below vx to 200 mV
above it at tt and ss, with a slope of about 3e-15 S, and the op_point bench's driven copy of
the extracted cell crosses zero at 130 mV below vx (tt) and 66 mV below (ss). The solver's
absolute current tolerance is 1 pA, so any point in that range passes its test: the
extracted core's 118 mV above vx at tt is such a false solution, and whether the solver
converges at all turns on details as small as 32 fingers drawn as 32 devices in place
of one device with 32 fingers (tried on the extracted OTA at ss). The point that ap and an
drift to is real, but it takes hours to reach and ngspice cannot find it.

The fix is in the benches. The ac, noise, psrr, stability and op_point decks hold ap at vx
and an at fa at dc with a 1e25 H choke each (benches/hold.sp), which is the settle point, where
the tester trims, and the chokes are open above 1e-8 Hz. The transient decks solve their
operating point with settle high and release it after 1 us, as the trim benches do. The
op_point bench finds the level that ap and an drift to from a driven copy of the pseudo cell.
That level is below vx at every corner, where the elements conduct less than at the settle
point, so the high-pass corner read at the settle point is the higher of the two. The whole
amplifier now runs on the extracted core at every corner. Shown by every bench at ss.

Hold chokes stall the transients
--------------------------------
The first cut of the hold included benches/hold.sp in the transient decks too. A 1e25 H choke
puts L/dt of some 1e30 ohm into the matrix, and every transient stopped at its first time
point with "timestep too small" at ss. The transient decks now start from the settle-high
operating point instead. Shown by function, thd, power, code_step and supply_step at ss.

OTA bench lost its supply sweep and start-up on the extracted core
------------------------------------------------------------------
With the extracted clair_bias, the 0.24 V step of the ota bench's supply sweep (1.08 V to
1.32 V in one step) lost the second point at ss, and the start-up transient stalled, because
the open-loop copy's 1e12 H choke is in the same deck. The sweep now takes 20 mV steps, and
the start-up runs in its own deck (benches/startup.sp). Shown by ota and startup at ss.

Model's high-pass corner well above the transistors'
----------------------------------------------------
The first parameter fit put the model's high-pass corner at 3.5e-4 Hz at tt against the
transistors' 2.2e-4 Hz, and a second cut at 6.7e-4 Hz. Two couplings were missing. The OTA's
follower drives the divider (3.5 and 0.5 Mohm drawn, 4.8 Mohm in all at tt in the kit's rhigh
model), and the block deck had measured its gain unloaded. The
bias cell's vx output has an admittance of about 1 uS, so the divider's signal current moves
vx by about 15 % of out in the amplifier, and vx reaches ap through Rp as positive feedback.
In the block deck the divider on fb had also moved the shared vx open loop. The block deck
now loads the follower with the divider, holds vx at ac ground for the OTA copies, measures
the bias cell's vx admittance on a second bias cell, and the model's node equations carry vx
as a fourth node. The corner is then 2.7e-4 Hz at tt, 1.5e-4 Hz at ss and 5.1e-3 Hz at ff,
against 2.2e-4, 1.3e-4 and 5.0e-3 Hz on the transistors (model bench in the CI run at
7c49da7, model against extracted core). We have not found why the model stays 23 % high at
tt, and the row is printed only. Shown by the model bench at tt, ss and ff.

Divider on the follower stops the block deck's operating point at ss
--------------------------------------------------------------------
With the divider tied from fb to vx at DC in the open-loop OTA copy, whose DC loop runs
through a 1e12 H choke from fb, the operating point failed at ss (gmin and source stepping
both failed). The divider now loads fb through 1 F, so it sets the follower's ac gain and
draws no DC current, as in the amplifier at DC. Shown by the model bench at ss.

Model's THD doubled by the knee at the bottom of the swing
----------------------------------------------------------
The output's compression is a tanh fitted to the closed-loop transfer that the OTA's DC
transfer gives. Fitted over 0.3 V either side of rest, the fit took in the knee where the
NMOS side leaves saturation (out near 0.23 V at ff) and gave 0.82 % at 4 mVpp at ff, against
0.44 % from the transfer itself and 0.49 % on the transistors (thd bench). Fitted over the
0.2 V that 4 mVpp reaches, it gives 0.19 % at tt and 0.44 % at ff. The model's THD over
amplitude therefore stops at 4 mVpp. Shown by the model bench at tt and ff.

Model's gain read half from its impulse
---------------------------------------
The model's testbench rounded every wait and record to whole steps twice, so each ran one
step long. The impulse run's record then began one step after the impulse, the response's
largest sample was lost, and the gain read 34 dB at tt (model). A wait one step shorter made
the record begin on the impulse's own step, which reads right, because taking that point as
rest moves only the DC bin. The testbench now rounds once, and the record begins one step
before the impulse, as the bench intends. The model's low-pass pole is also placed so that the discrete filter is 3 dB down
at the fitted corner, because the plain exp(-2 pi f T) pole reads 3.5 % high at 5 kHz with a
20 us step. Shown by tests/test_model.py (impulse response of one pole).

Model's rest level at ff off by a third
---------------------------------------
The pseudo-resistor's current law was first fitted with a straight line from -0.2 V to
0.05 V about vx. At ff the element's exponential already bends the current there, and the
fitted law crossed zero at -25 mV, where the element's own sweep crosses at -38 mV, so the
model's day-long record at ff settled 13 mV high (model). The slope is now fitted within
0.1 V of the sweep's own zero crossing, and the leak is set so that the law crosses zero
exactly there. Shown by tests/test_model.py and the records (make records).

Gate-biased pmos pseudo-resistor needs a gate below vss
-------------------------------------------------------
The first idea for a stiffer DC path kept the thick-oxide pmos element and held its gate below
its source by a replica. For about 4e-13 S the 0.3 um by 200 um element needs Vsg of 0.26 V
at tt, 0.36 V at ss and 0.11 V at ff (single-device .op on the kit's cards), and vx is only
0.33 V at ss, so the gate would sit below vss there. The element is now a thick-oxide nmos,
whose gate sits 0.22 V (ff) to 0.45 V (ss) above vx, inside the supply. Its replica tracks the
element's zero-bias conductance within 5 % over the three corners. Shown by the ac bench
(f_hp at every corner).

Rp and Rn rectify vx's own swing
--------------------------------
The first cut of the new DC path kept the 4.8 Mohm divider. Its ac current flows into vx,
whose source impedance is about 0.8 Mohm, so vx carried 58 mVpp at a 4 mVpp input at tt. ap
does not follow that at 1 Hz, Rp rectified it, and out's mean fell 45 mV within 12 s of a
4 mVpp, 1 Hz tone (40 s transient of the whole amplifier at tt, schematic, settle released at
t = 0). The divider is now 19 Mohm in all at tt (vx carries 17 mVpp), and Rn's gate tap sits
halfway down the lower leg, where it carries about 0.65 of fa's swing with vx's included. The
same transient then moved out's mean by 14 mV (tt), 10 mV (ss) and 20 mV (ff, with the
leakage drift) in 40 s.

Level shift put out above its window at ff and 1.08 V
-----------------------------------------------------
A pmos follower followed by an nmos follower put out at 0.49 V (ss), 0.56 V (tt) and 0.65 V
(ff), centred for each corner's own supply. The window's top sits about 0.5 V below vdd, so at
ff, 70 C and 1.08 V out was 0.65 V against a top of 0.58 V, and THD at 4 mVpp and 10 Hz was
6.2 % (thd bench at that crossing, schematic). A third follower, a second nmos, now puts out
at 0.53 V (ss), 0.52 V (tt) and 0.51 V (ff), the middle of the window common to 1.08 V and
1.32 V, and THD at ff, 70 C and 1.08 V is 0.24 % at 10 Hz (schematic). Found by the design
review, case D9.

Model's element law fitted on the wrong side
--------------------------------------------
The model bench fitted the pseudo-resistor's exponential above +0.2 V. The nmos element
conducts exponentially below its source, and beyond about 150 mV its gate drive leaves weak
inversion, so the fit stopped with a negative conductance at rest. The fit now takes the side
on which the current grows, between 60 mV and 150 mV from the source, and the law's scale
and voltage come out negative for the nmos element. Shown by the model bench at tt, ss and ff
and by tests/test_model.py.

Singular first Newton step with the long divider
------------------------------------------------
With the 19 Mohm divider, the model bench's block deck, which holds two divider copies on
floating nodes, reported a singular matrix at ff before gmin stepping found the point, and
the bench stops on that warning. A 1e15 ohm shunt on every node of that deck removes it. An
upper leg split into four 3.5 Mohm segments made the amplifier deck singular at ss in the same
way, so the schematic keeps it as one 5200 um resistor. Shown by the model bench at tt, ss
and ff (schematic).

Time step lost in the settle pulse after a common-mode step
-----------------------------------------------------------
In the cm_range bench at ss, the 5 ms settle pulse right after the 0.3 V common-mode step
stopped the transient with a time step too small at 0.3006 s, with out driven to the bottom
rail while an and fa were tied. A relative tolerance of 1e-4 in that deck carries it through
(schematic at ss). The settle-high loop itself has little margin with the larger divider (design
review, case D10).

Trim bench lost the operating point on one mismatch sample
----------------------------------------------------------
The sign-off run at c09d1b0 failed at the trim bench's first reading on ss sample 10 (27 C,
1.2 V, extracted core): gmin and source stepping failed, and the transient operating point
that ngspice fell back on left both replica gates near 0.06 V, because 57 pA charges their
0.5 pF by only 0.1 V a millisecond. The bench rejects such a point. An extra 300 pA into each
gate made the same deck converge, so the bias block now adds about five times the replica
current while settle is high (xmsp and xmsn through xmtp and xmtn). A first try pulled the
gates up with followers from vdd, but the replicas passed their microamperes into vx, which
rose 160 mV at ff during the pulse, and ap kept that level after release (power_up bench at
ff, schematic). Shown by the trim bench on every sample of the CI run named in the README.

THD read drift as second harmonic
---------------------------------
The thd bench summed the Fourier series of out over whole periods a few seconds after the
settle release, while out was still drifting slowly to its level. A ramp over a window has
content at every harmonic, so the drift was read as distortion: at ss the 1 Hz figure was
0.107 %, and 0.051 % with an offset and a linear drift fitted jointly with the fundamental,
2nd and 3rd harmonics by least squares over whole periods (extracted core, without mismatch,
thd bench in signoff sim at 7c845e4 and at its parent). The thd and state benches now use
that fit (benches/tone_fit.py). The out_window deck, run by hand, still uses the Fourier sum.
Found by the design review, case R31.

Settle-high loop with 36 degrees of margin
------------------------------------------
With settle high the switch ties an to fa, and the divider's 2.1 Mohm at fa with the 20 pF on
an put a pole near 3 kHz into the loop. The stability bench's pass with settle at vdd gave 35.5
to 37.4 degrees of margin at tt, ss and ff (signoff sim of that bench at each corner without
the capacitor, extracted core, divider on its schematic). A cap_cmim of 0.87 pF across the
divider's upper leg puts a zero near the 12 kHz crossing: 70.3, 68.8 and 65.5 degrees
(stability bench, CI run at 8ff4501). 2.3 pF, the size first estimated, lifted the loop gain
above the zero and left 55 degrees at ss (signoff sim at ss). Found by the design review,
cases R22, D10 and R32.

Trim readings without settle
----------------------------
The procedure asked a read(code) function for each of its five readings and never asserted
settle, so on a tester that changes the code with the tone on, each reading after a change
would carry the charge stranded on ap (design review, case R24). The trim benches started every
transient at the settle point, so they could not show the miss. The procedure now sees the
tester as a reader with set_code, settle and read, and takes every reading as that sequence.
With settle dropped, the synthetic part of the unit tests, which strands a tenth of a step per
code moved, lands on code 183 against a null at 201.7 with the slope check passed; with settle
it lands on the null (tests/test_procedure.py, and the planted fault procedure_dropped_settle).
Found by the design review, case R33.

The kit's MIM series resistance left in place on the drawn input network
------------------------------------------------------------------------
The benches raised the 55 mohm inside each cap_cmim on ap and an by device path, and an
extraction renumbers devices, so on the drawn capacitors and trim array every deck would have
stopped. With the kit's value left in place, f_hp at tt read 0.0296 Hz in place of 0.0281 Hz,
because a 55 mohm stamp beside a trim unit's 4e-16 S at 0.03 Hz is lost in rounding (ac bench,
signoff sim at tt with mim_esr.sp emptied, capacitors, trim array and divider on their
schematics). The raise of 100 kohm and 1 Mohm used until then put poles near the loop's
crossover and read f_lp 1 % low, 5303 Hz against 5352 Hz with 10 ohm or 1 kohm (same runs).
benches/mim_esr.py now finds every MIM on ap and an in ngspice's expanded listing of the
netlist as simulated, raises each to a 1 ns pole and stops the run when their count differs
from the schematics'. Shown by tests/test_mim_esr.py and by every deck that includes
benches/mim_esr.sp (design review, case E2).

Full-size dummies doubled the capacitor cell
--------------------------------------------
The first drawing of clair_caps ringed the eight C1 pieces with sixteen dummies of the pieces'
own size, 372.91 um by 311.24 um (116,065 um2, signoff run of signoff/clair_caps.toml), where
the macro's whole budget was about 80,000 um2. A dummy only has to give the outer pieces the
same neighbour at the same gap, so the ring is now 10 um strips and corners (5 um around the
feedback pair): 278.34 um by 199.82 um, 55,618 um2, with the ratio row at 2e-5 % (same run on
the second drawing).

Capacitor ratio read plate to plate
-----------------------------------
Taken plate to plate, C1p/Cfp against C1n/Cfn read 9.8 % (tt) on the first, balanced drawing
of clair_caps (8.2 % on the second), because
ap's coupling to the dummies and shields on vcm counted as Cfp while an's equal coupling
counted nowhere. In common mode inp and inn move together while vcm, out and the substrate
stay still, so the null needs the ratio over whole nodes. benches/caps_ratio.sp now takes C1p
as everything that inp and inn couple into ap, and Cfp as the rest of ap's capacitance apart
from its coupling to an, and likewise on an: 2e-5 % at every corner (extracted clair_caps).
The plate-to-plate figures are still printed.

Trim array not monotonic on its first extraction
------------------------------------------------
The first drawing of clair_trim read a smallest code-to-code step of 0.32 to 0.42 steps and a
bit error of up to 0.46 steps (trim_weights bench on the extraction). The bottom-plate tracks
crossed the gaps between unit rows on Metal4 under the ap sheet, which coupled about 0.05 fF a
unit to ap for bits 0 to 3 and 0.01 fF for bit 6, and the spare slot's unit was shorted on ap,
so its plate coupled about 0.45 fF to each of its four bit-7 neighbours. The tracks now run on
Metal3 under a vss Metal4 shield over every row gap and the spare slot is a bare plate on vss:
0.06 steps of bit error and a smallest step of 0.86 steps (signoff run of
signoff/clair_trim.toml, tt).

Via edges snapped one by one
----------------------------
The first drawing of clair_caps failed V4.a, TV1.a and TV1.b, because each via's edges were
snapped to the 5 nm grid from an off-grid centre, which left 0.185 um and 0.195 um vias and
uneven spaces. The centre is now snapped first and half-widths that are multiples of 5 nm
added to it (kit DRC in signoff run of signoff/clair_caps.toml).

Metal1 pads too close, then too small, in the trim switches
-----------------------------------------------------------
The shared riser's wide pads on the two columns of each transmission-gate device lay 0.16 um
apart (M1.b, 64 markers). The plain via pad then fell under the Metal1 minimum area (M1.d),
and lengthening it brought it 0.16 um from the vss bus. The pad is now 0.29 um by 0.35 um along
its column (kit DRC in signoff run of signoff/clair_trim.toml).

Divider wire drawn short
------------------------
The first extraction of clair_divider failed LVS with "port vx lacks 1 rhigh end": the drawing's
Metal2 wire helper padded the wrong ends of a wire drawn downwards, so vx's wire stopped short
of its label. The helper now orders a wire's corners before padding (signoff run of
signoff/clair_divider.toml, LVS match).

Singular-matrix warning on the extracted divider
------------------------------------------------
With the drawn divider, the model bench's amplifier deck stopped at tt on "Warning: singular
matrix: check node xdut.xdivider.net_4_2_148_5", an inner node between two rhigh units, which
the direct Newton solve of an operating point after a code alter met before gmin stepping
found the point (signoff sim of the model bench at tt). The same deck run with noopiter, which
goes straight to gmin stepping as the trim and state benches do, printed no warning and the
same common-mode gains (amp_cm_176_re 0.496124 in both, standalone ngspice).

Operating point lost on mismatch samples with the drawn divider
---------------------------------------------------------------
With the divider drawn as forty rhigh units in series, out_level's operating point failed on
tt sample 7 and ss sample 5: Newton, dynamic and true gmin stepping and source stepping all
stopped on a singular matrix at the divider's inner nodes, and the transient operating point
on the hold chokes ran out of time step (CI run at c142a7e, 34 of 36 runs met). The same
ss sample with the old three-resistor divider on its schematic converged, and noopiter, a
higher itl1, more gmin or source steps, and gear with reltol 1e-4 did not help (signoff sim of
variants of out_level at ss, samples 1 to 5). The fixture now gives nodesets for out (0.52 V)
and for fb, fa and vx (0.36 V), near where they sit at every corner, and all 36 runs converge
with no singular-matrix warning (out_level at tt, ss and ff, 12 samples each, signoff sim).

Power-up bench started from the nodesets
----------------------------------------
With the fixture's nodesets, the power_up bench no longer started from discharged capacitors:
its transient runs with uic, and ngspice then starts a node at its nodeset where it has one.
With settle left low the gain at 10 Hz read 33.5 dB (tt) and 32.8 dB (ss) from 150 ms to 350 ms
after power-up, against 39.88 dB and 39.95 dB without the nodesets (CI runs at 7b77aee and
c142a7e), while every settle-high figure agreed within 0.001 dB. The deck now sets out, fb, fa
and vx back to 0 V by .ic, which uic takes over a nodeset, and prints the figures of the run at
c142a7e again (power_up at tt, ss and ff, signoff sim).

rectify_approach near its time-out
----------------------------------
The 100 s transient at ff had a time-out of 15 minutes, and in the CI run at 03e9a9d, on a
machine that takes 2.1 times the CPU time of the one before, it took 853 s of the 900 s. A
little more load on the machine would have failed the run on time rather than on a figure.
Its time-out is now signoff's 30 minutes, and in the CI run at 1ad2893 it took 752 s.

Linear range claimed beyond the corners
---------------------------------------
The README and the datasheet gave 4 mVpp under 1 % THD and a 0.4 Vpp linear swing for the
whole operating range. At slow transistors with wcs passives, 1.08 V and 70 C, both inside the
specification's ranges, 4 mVpp at 10 Hz exceeds 1 % THD (the thd bench's method on the six
extracted cells). Cause: at slow transistors out's DC level rises with temperature while the
top of its window, set by the pmos output mirror and its cascode, does not, so the positive
peak of the swing is compressed. The project's runs missed it because the corners, make window
and make crossings pair slow transistors with 0 C only. No circuit was changed, because THD at
4 mVpp is the specification's stretch row and gates nothing: the README, the datasheet and the
crossings record now state the linear range at the three corners and this case as failing.
