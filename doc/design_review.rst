Design review
=============

The plan was reviewed before any design work by reading it against the specification and
the kit's model cards, working concrete cases by hand and checking the central claims with
single-device ngspice runs. A second reading of the plan added cases S1 to S4. Each row gives
the failing case, its severity, the fix or the reason for none, and the run that covers it.
Rows K1 to K3 are faults of the plan that the kit showed during the first design pass. Rows
R14 to R20 come from reading the first cut's netlists, benches and results, with extra
transient decks of the form of benches/function.sp. The fix for R14 and R20 changed the
architecture, so the revised plan was read once more, by a reader who had only the
specification and that plan and who checked its claims with small runs on the kit's models.
Rows R21 to R25 are that reader's findings. Rows R26 to R29 come from reading the signed-off
macro for the hours after the last settle pulse, with extra decks of the form of the
project's benches. Their fix changed the DC path, so the revised plan was read by one more
reader who had only the specification and that plan and who checked its claims with small
runs on the kit's models. Rows D9 to D15 are that reader's findings. Rows R30 to R33 come
from running the project's benches on 16 and 6 fixed-seed mismatch samples and with longer
read windows, and from reading the settle-high loop and the trim procedure. Rows E1 to E3
come from one reader who had only the specification and the plan for the drawn macro and its
modes, and who checked its claims with two single-device runs. The runs named here are
benches of signoff/clair.toml unless another file is named. Every simulated figure comes from
the schematic, except where a row names a CI run, whose whole amplifier uses the extracted
OTA, bias and pseudo cells, and from the CI run at 7b77aee on all six extracted cells. Rows
R34 and R35 come from running the benches on the drawn input network.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A thin-oxide input pair sources about 16 pA of gate current (70 um by 1 um,
       Vsg 0.45 V, tt, 27 C), which only the pseudo-resistors can carry, so the high-pass
       corner moves to about 100 Hz.
     - serious
     - The input pair is sg13_hv_pmos, whose card has no gate current.
     - devices (ig_lv_pa, ig_hv_pa), ac (f_hp), noise
   * - R2
     - A thin-oxide MOS-bipolar element is about 1e10 Ohm at ff and 70 C, so about 1,700
       would be needed in series for 0.05 Hz.
     - serious
     - The pseudo-resistors are stacks of sg13_hv_pmos elements.
     - devices (r_elem_lv_ohm, r_elem_hv_ohm, r_stack_ohm), ac (f_hp at ff)
   * - R3
     - The thick-oxide pair needs Vsg of about 0.66 V at ss and 0 C, so its gates cannot
       sit at 0.5 V with a saturated tail at 1.08 V.
     - serious
     - The OTA's inputs and output sit at vx, made in the bias block below vcm.
     - function at ss, ota
   * - R4
     - A 0.3 V common-mode step at ss moves ap by about 0.29 V and starves the tail until
       ap recovers through Rp, which takes far longer than any test. Run with the cm_range
       bench at ss: after the step ap sits 249 mV above vx and the tail has 3 mV, and one
       hour later ap is still 93 mV high. The 10 Hz gain holds (39.7 dB), as the OTA's gain
       does not depend on its current in weak inversion, but its bandwidth is gone. With a
       200 mVpp tone and no step the CMRR is 93.4 dB.
     - serious
     - A settle input shorts both pseudo-resistors, and the system asserts it after electrode
       contact. With a 5 ms pulse after the step the gain is 39.6 dB at -0.1 degrees.
     - cm_range (stretch rows at ss)
   * - R5
     - Switching trim units between vcm and an input that sits away from vcm throws the
       output towards a rail for the Rn Cfn time constant.
     - serious
     - The inputs are held at vcm during trim, and the procedure waits after each change.
     - code_step (code 127 to 128 with the inputs at vcm)
   * - R6
     - Interpolating to a zero crossing gives the same code when every reading doubles or
       flips sign, so such slips fail no trim row.
     - serious
     - The procedure checks its slope per step against Cu/Cfn within 25 %, and its own
       tests use synthetic readings with an off-centre null.
     - tests/test_procedure.py
   * - R7
     - Palindromic reading codes hide a reversed code bus.
     - serious
     - Readings at codes 0, 80, 176 and 255, and a last reading at the chosen code.
     - tests/test_procedure.py (reversed bus)
   * - R8
     - The first budget for CMRR before trim ignored that C1 mismatch also moves its node's
       total, and an unbalanced dummy put the null off mid-scale.
     - risk
     - A replica array on an, wired at mid-scale.
     - trim (cmrr_untrimmed_db, code)
   * - R9
     - A step check at codes 56 and 72 straddled the null.
     - risk
     - The model bench takes the signed gain at codes 144 and 176.
     - model (not built yet, listed in signoff/pending)
   * - R10
     - A planted pseudo-resistor well fault moved no judged figure.
     - risk
     - The planted fault is a stack with half its elements.
     - faults (not built yet, listed in signoff/pending)
   * - R11
     - One 20 pF MIM breaks the kit's largest-device rule (5,625 um2).
     - risk
     - Each C1 is four equal instances.
     - ip/clair_caps.sp
   * - R12
     - Power-up settling through the pseudo-resistors takes minutes to days.
     - risk
     - None within the specification, which has no settling row. See S1.
     - listed in signoff/pending
   * - R13
     - The stacks' interior wells leak to the substrate and the MOS card has no such
       junction.
     - risk
     - Bounded in the devices bench with the kit's well diode. See S3.
     - devices (well_leak_fa)
   * - S1
     - After power-up from discharged capacitors, C1p, Cfp and the trim units lift ap
       towards vcm, and ap can return to vx only through Rp, which takes hours to days.
       Run with the power_up bench at ss with settle left low: 150 ms to 350 ms after
       power-up ap sits 196 mV above vx and the tail has 4 mV, so the gain at 2 kHz falls to
       29 dB while the gain at 10 Hz holds at 39.7 dB.
     - serious
     - A settle input drives two thick-oxide nmos switches across the pseudo-resistors
       (2 um by 1 um, about 0.6 Mohm at ss). With settle held high for the first 5 ms the
       tail keeps 138 mV and the 2 kHz gain is 38.9 dB over the same window. With settle low
       the switches' n+ junctions leak to the substrate, which holds ap 37 mV (ss) to 73 mV
       (ff) below vx in the operating point of the ac bench.
     - power_up and cm_range (stretch rows)
   * - S2
     - With vx made from vdd, a supply fall from 1.32 V to 1.08 V moves vx at once while ap
       stays at the old level for hours, and the tail loses its headroom.
     - serious
     - vx is now built up from vcm (vcm plus one thin-oxide Vsg less one pair Vsg), so it
       moves 2 mV at tt between 1.08 V and 1.32 V.
     - ota (vx_shift_mv), supply_step (gain after a 1.32 V to 1.08 V step)
   * - S3
     - The n-well of each stacked pseudo-resistor element leaks to the substrate through a
       junction that the MOS card lacks, and that current must flow through the stack.
     - serious
     - Confirmed with the kit's n-well diode: 0.55 pA a well at ff and 70 C pulls the middle
       of a 24-element stack to vss. The pseudo-resistor is now one element a side with its
       well on the driven end.
     - devices (well_leak_fa), ac (f_hp at ff)
   * - S4
     - A last trim reading over four periods has a noise sigma of about a quarter of a step,
       so about 1.4 % of good parts fail it (6 % at the noise limit).
     - risk
     - The production reading is 50 periods (1 s), which keeps the false-reject rate under
       0.1 % at the noise limit.
     - tests/test_procedure.py (seeded noise trials)
   * - K1
     - The review's element figures do not match the kit: an sg13_hv_pmos element of 0.3 um
       by 10 um measures 2.5e10 ohm at tt and 27 C, not 4.2e13, and 0.3 um is below the
       0.4 um gate length that rule Gat.a4 allows for the thick-oxide PMOS.
     - risk
     - The element is 0.3 um by 800 um with its gate on the driven end.
     - devices (r_elem_hv_ohm)
   * - K2
     - The OTA's DC gain is 64 to 71 dB, not the 80 dB budgeted, because the kit's LV NMOS
       has a gds/Id of 0.3 to 0.5 per volt at Vds of 0.2 V or less whatever its length.
     - risk
     - None needed for the gain row: the closed-loop error is 0.3 to 0.5 dB.
     - ac (gain_db), ota (ota_gain_db)
   * - K3
     - The kit's 55 mohm MIM series resistance, repeated on some 260 capacitors per input
       node, makes the operating point of ap and an numerically undefined.
     - risk
     - Every deck raises that resistance (benches/mim_esr.sp).
     - ac and function at tt
   * - R14
     - A 4 mVpp input clips at every corner: THD 14.1 % at tt, 15.9 % at ss and 7.5 % at
       ff at 10 Hz, with the output down to 0.11 V. The output's dc level was vx (0.36 V at
       tt, 0.33 V at ss), and the nmos mirror and cascode need about 0.25 V below it.
     - serious
     - The loop now holds a level-shifted copy of out at vx. An nmos source follower
       (8 um by 2 um, 0.1 uA) in the OTA cell drives the dc feedback path, so out sits one
       Vgs above vx (0.51 V at tt, 0.54 V at ss, 0.47 V at ff). The pmos output mirror was
       widened to 16 um by 40 um and its cascode bias moved up, so its saturation voltage
       fits the top of the swing at 1.08 V. THD at 4 mVpp is now 0.19 % (tt), 0.05 % (ss)
       and 0.49 % (ff) at 10 Hz, and 0.19 %, 0.05 % and 0.68 % at 1 Hz, on the extracted
       core (CI run at d16d224).
     - thd (thd_10hz, thd_1hz at every corner)
   * - R15
     - The operating point of ap and an is fragile: it moved with the MIM series resistance,
       and 0.6 um settle switches lost it. abstol of 1 pA is 100 V across 1e14 ohm.
     - risk
     - The leakage that sets ap and an with settle low is about 1e-16 A, so the solver's
       1 pA tolerance accepts any point within about 0.2 V of vx at tt and ss. It lost the
       point on 40 % of mismatch samples and on the extracted core, and found a false one
       118 mV above vx at tt. The benches now hold ap at vx and an at fa at dc with a
       1e25 H choke each (the settle point, open above 1e-8 Hz), or start their transients
       from settle high, and op_point finds the level that ap and an drift to from a driven
       copy of the pseudo cell. With that, the moves with tighter tolerances and with ten
       times the MIM series resistance are 0 to 0.001 mV at every corner on the extracted
       core (CI run at d16d224).
     - op_point (op_tolerance_move, op_esr_move)
   * - R16
     - The settle switches' n+ junctions hold ap 37 to 73 mV below vx, and the leakage grows
       steeply with temperature.
     - risk
     - A thick-oxide pmos switch with its well on the driven end removes the junction leak,
       but with its gate at vdd it injects current into ap (32 mV above vx at ss) and the
       operating point then needs gmin of 1e-12 S. Minimum nmos switches (0.3 um by 0.45 um
       and 1 um by 1 um) cut the offset to 4 and 15 mV at ff but lost the operating point
       at tt and ss. The 2 um by 1 um nmos switches stay. The level that ap drifts to is
       printed at every corner on the extracted cell: 130 mV below vx at tt, 66 mV at ss
       and 38 mV at ff, equal on both sides (CI run at d16d224). Below vx the elements conduct less, so the
       high-pass corner read at the settle point is the higher one.
     - op_point (ap_offset, an_offset)
   * - R17
     - The gain at ff was 39.40 dB, 0.4 dB from its limit before any extraction.
     - risk
     - C1 is 2.5 % larger, which puts the midband gain at 39.89 dB (tt), 39.96 dB (ss) and
       39.65 dB (ff) on the extracted core (CI run at d16d224).
     - ac (gain), function
   * - R18
     - The trim is never exercised: the kit's MIM mismatch leaves the null within half a
       step, so every sample lands on 128 and a slip that keeps mid-scale passes.
     - risk
     - A bench adds one kit cap_cmim from ap or an to vss at three sizes a side, which
       moves the null by about 3, 10 and 40 steps. The procedure lands on the swept optimum
       in all six cases at every corner.
     - trim_offset (trim_offset_landing, trim_offset_cmrr)
   * - R19
     - The specification asks for scripts of our own measuring LU.b and the wide-metal
       spacing rules.
     - note
     - signoff's drc runs the kit's KLayout deck with its main and extra rules, which holds
       LU.b (latch-up rules) and the wide-metal spacing rules M1.e, M1.f, Mn.e and Mn.f
       (Metal2 to Metal5), and we never copy a check that signoff makes, so no own script is
       written. The TopMetal2 rule (TM2.bR) is a recommended rule that the deck runs only
       with its recommended option. The drawn cells use no TopMetal2.
     - signoff run signoff/clair_ota.toml, clair_bias.toml and clair_pseudo.toml (drc)
   * - R20
     - The single-element pseudo-resistor conducts exponentially one way: 2 mVpp at 1 Hz at
       ff gave 1.0 % THD, nearly all second harmonic.
     - serious
     - Rn now hangs from fa, the tap of an eight-to-one rhigh divider (3.5 Mohm over
       0.5 Mohm) from the follower's output to vx, so it sees an eighth of the output swing.
       The divider also lowers the high-pass corner about nine times, so the element is
       shortened from 800 um to 200 um. THD at 1 Hz equals THD at 10 Hz within 0.01 % at tt
       and ss; at ff it is 0.68 % against 0.49 %, read at the settle point on the extracted
       core (CI run at d16d224).
     - thd (thd_1hz)
   * - R21
     - The divider multiplies any difference between the leakage offsets of ap and an by
       about 9.4 at out. A 10 % leakage imbalance between the two settle switches moves out
       by 49 to 89 mV, and the bottom margin at ff is about 28 mV.
     - risk
     - Smaller switches cut the offsets but lose the operating point (R16). The models
       carry no junction mismatch, so the 12-sample runs cannot show it. Listed as open.
     - op_point (ap_offset, an_offset); signoff/pending
   * - R22
     - With settle high, an is tied to fa, and the divider's 0.44 Mohm with the 20.7 pF on
       an makes a pole near 17 kHz, so the loop crosses at 24 to 29 kHz with 23 to 27
       degrees of margin and rings.
     - risk
     - A cap_cmim across the divider's upper leg, first tried at 2.6 pF, lost the operating
       point at ss and ff on the earlier DC path and was dropped. The stiffer DC path of R26
       moved the pole (D10), and the case stands as R32, where a 0.87 pF lead capacitor
       fixes it.
     - stability (settle_stability), power_up (settled_gain_2k)
   * - R23
     - Rn still rectifies the 25 mV on fa, and the dc shift it builds at out (up to 20 mV at
       ff) settles over 61 s to half an hour, far longer than the thd bench.
     - risk
     - The shift is upward and does not reach the bottom limit. The model is to carry the
       element's I-V for long records.
     - model (not built yet)
   * - R24
     - A code change while the 50 Hz tone is on strands charge on ap that decays over hours
       (0.66 mV on ap for a 64-code step at 100 mV of tone).
     - risk
     - The procedure now asserts settle after every code change and before every reading
       (R33).
     - test_procedure (test_trim_settles_after_every_code_change), trim, trim_offset
   * - R25
     - The pmos output mirror sits at its knee at ss (0.207 V against a 0.200 V saturation
       voltage), so its output resistance is 40 to 60 times lower than in saturation.
     - risk
     - None. More Vsd for the mirror takes it from the top of the swing, where 25 mV is
       left at ss. THD at ss is 0.05 %, and the ss gain is the highest of the three.
     - thd at ss, ac (gain at ss)
   * - K4
     - Right after settle is released, ap sits at vx instead of 36 to 110 mV below it, and at
       ss the tail then keeps 114 mV instead of 149 mV. The common-mode gain at 50 Hz rises
       from 1.4e-3 to 3.8e-3 and bends with a 25 mV tone, so CMRR without mismatch falls
       from 97.0 dB to 88.4 dB at ss (tt and ff move by under 1 dB).
     - risk
     - None yet. Every bench now reads at the settle point, so the tail's 114 mV at ss is the
       figure of every row there. The worst of 12 samples at ss is 81.7 dB on the extracted
       core (CI run at d16d224), above the 70 dB stretch row. The trim benches read with a 10 mV tone for their
       gains and the procedure's own 25 mV for its readings.
     - trim (cmrr at ss), trim_offset
   * - R26
     - With settle low, ap and an rest where the settle switches' n+ junction leakage balances
       the pseudo-resistors' reverse conduction, which at tt and ss is mostly the PSP card's
       own 1e-15 S. One side's switch current raised by 10 % moved its rest level 3 to 5 mV
       and doubled it 20 to 48 mV, and the level shift and divider multiply the difference
       between the sides by 11 to 13 at out: 35 to 60 mV for 10 % and 230 to 630 mV for 2:1,
       against 25 to 28 mV of margin. The kit carries no junction mismatch, so no sample
       shows it.
     - serious
     - The pseudo-resistors are thick-oxide nmos in weak inversion whose gates are held by
       replicas, so each conducts about 4e-13 S at every corner (f_hp 0.025 to 0.030 Hz),
       200 to 400 times the old element at tt and ss. The settle switches are 0.5 um wide,
       which halves the leakage. The rest levels are -0.4 mV (tt), -0.1 mV (ss) and -2.9 mV
       (ff), and a quarter more or less leakage on one node moves out by 1.4 mV at tt and
       8 mV at ff (state bench, CI run at 1c708cf).
     - state (state_thd_rest and the leak_* rows), op_point (ap_offset, an_offset)
   * - R27
     - Electrode drift of 0.1 mV/min drives 3.4e-17 A through C1 into its node, the size of
       the leakage that set the rest level, and out settles to the gain times the drift over
       2 pi f_hp, about 120 mV at tt where f_hp was 0.00022 Hz.
     - serious
     - The stiffer DC path of R26. The drift now moves out by about 1 mV at every corner.
     - state (state_thd_rest and the drift_* rows)
   * - R28
     - out was not centred in its window: 0.47 V at ff, where it may sit from about 0.43 V
       to 0.79 V for a 4 mVpp input, and 25 mV from the top at ss. R26, R27 and R29 spend a
       margin that is small to begin with.
     - risk
     - The level shift is three followers (a wide pmos up, two nmos down), so that out sits
       at 0.53 V (ss), 0.52 V (tt) and 0.51 V (ff), the middle of the window common to
       1.08 V and 1.32 V at each process and temperature corner (see D9).
     - thd at every corner, the crossings record (thd at ff and 1.08 V, ss and 1.32 V)
   * - R29
     - Rn rectifies the signal on fa. At ff out's mean climbed 66 mV in 100 s of a 4 mVpp
       1 Hz tone and was still rising, and a quasi-static estimate gave about 67 mV at ss
       at the end, against 25 mV of top margin. No bench ran to the end.
     - serious
     - Rn's replica, and so its gate, rides on ft, a tap 0.4 of the way up the divider's
       lower leg, so that the gate follows part of fa's swing and cancels most of the
       second-order term of the element's current. The tap was set where the end level
       moved least (0.3 and 0.5 of the leg moved it +6 to +10 mV and -12 to -17 mV). The
       divider is four times larger, so vx carries 17 mVpp instead of 58 mVpp for Rp to
       rectify. The end level of out lies -3 mV (tt), +1 mV (ss) and -9 mV (ff) from the
       settle point, with THD at 1 Hz of 0.19, 0.05 and 0.43 % there (state bench, CI run at
       1c708cf).
     - state (state_thd_end, state_out_end), rectify_approach (100 s at ff)
   * - D9
     - A level shift of one pmos up and one nmos down put out at 0.65 V at ff whatever the
       supply, and the window's top sits about 0.5 V below vdd, so at ff, 70 C and 1.08 V out
       sat above the window (THD 6.2 % at 4 mVpp, thd bench at that crossing).
     - serious
     - A second nmos follower, so out sits at 0.51 V at ff (0.24 % at that crossing). The
       reader proposed out at vcm from a pmos and a thick-oxide pmos matched to the vx
       generator, but that leaves the pmos follower's source above vdd at the top of the
       swing at ss.
     - crossings record (thd at ff and 1.08 V)
   * - D10
     - With settle high, an is tied to fa, and the divider's Thevenin resistance is now about
       2 Mohm, so the pole on an falls to about 4 kHz and the settle-mode loop has 36 to 39
       degrees of margin (the reader's run with a stand-in OTA). In the cm_range bench at ss,
       out touched the bottom rail during the settle pulse that follows a 0.3 V common-mode
       step, and the time step collapsed until the deck's relative tolerance was tightened.
     - risk
     - Fixed with R32: 0.87 pF across the divider's upper leg.
     - stability (settle_stability), power_up (settled gains), cm_range (settled gain and
       phase)
   * - D11
     - The replica current was stated as about 70 pA, and the reader's runs gave 47 to 50 pA,
       so every leakage budget is 1.4 to 1.8 times worse than stated.
     - risk
     - The budgets are restated from the drawn bias cell's own figures: 56.7 pA (tt),
       62.3 pA (ss) and 50.0 pA (ff), f_hp 0.028, 0.030 and 0.025 Hz.
     - bias (iprp_a, iprn_a on clair_bias), ac (f_hp)
   * - D12
     - At ff 2.1 of the 2.5 fA on ap is the 2 um settle switch's drain. The reader also
       expected ap (time constant C1/G, 40 to 70 s) and an (12 Cf/G, 5 to 8 s) to reach
       their rest levels at different speeds after a settle release, so that equal leakage
       would not cancel at out on the way.
     - risk
     - The settle switches are 0.5 um wide, which halves the leakage. With the OTA tying an
       to ap, both rest offsets approach together: a 150 s transient of the whole amplifier
       at ff from the settle release, without a tone, held out within 0.2 mV (schematic), and
       under a 1 Hz tone out's mean moves monotonically from 0.500 V (2 s to 7 s) to 0.497 V
       (95 s to 100 s) with no peak (rectify_approach, CI run at 1c708cf).
     - rectify_approach (out over 100 s at ff), state
   * - D13
     - Rp's source vx carries the level shift's signal current (17 to 26 mVpp), which an
       does not see, so Rp's rectification does not cancel between the sides: +0.2 to
       +0.8 mV on ap, 3 to 9 mV at out.
     - note
     - None needed. The state bench includes it in the end level.
     - state (state_out_end)
   * - D14
     - The plan stated the divider's legs as 14 and 0.21 Mohm. The kit's rhigh model gives
       16.8 and 1.2 Mohm at tt.
     - note
     - The divider's comments give the model's values. The ratio stays eight to one.
     - model (divider ratio in the model bench)
   * - D15
     - The replica gates reach 99 % 2.9 ms after power-up at ss and ff, which leaves only
       about 2 ms of a 5 ms settle pulse counted from power-up.
     - note
     - While settle is high, the bias block now adds about five times the replica current
       through two switches, so the gates sit about 50 mV above their level and settle
       within a millisecond of release. Without it, ngspice's operating point also lost the
       gates on one mismatch sample of the trim bench (Design failures).
     - power_up (settled gains), trim (every sample)
   * - R30
     - Offset on samples. The OTA's input offset and the spread of the rest levels reach out
       through the DC gain of 11 to 13: over 16 fixed-seed samples at ff, out at the settle
       point lay from 0.460 V to 0.481 V (sigma 5.5 mV), and the rest levels of ap and an had
       sigmas of 0.55 and 0.75 mV, about 12 mV sigma at out (op_point on samples). No row
       but the trim rows ran on samples.
     - serious
     - Rows on 12 fixed-seed samples at tt, ss and ff: out's DC level at the settle point and
       at rest against the window of 0.44 V to 0.61 V in which THD at 4 mVpp stays under 1 %
       at all three corners (out_level bench), THD at 10 Hz and 1 Hz, and the ac bench's
       gain, f_hp and f_lp. Over 12 samples a corner out lay from 0.495 V (ff) to 0.543 V (ss) at the settle point and
       from 0.494 V to 0.543 V at rest, with 21 mV of spread and a sigma of 5.8 to 6.1 mV at each
       corner, at least 54 mV inside the window. THD was at most 0.450 % (1 Hz, ff), the gain
       at least 39.64 dB, f_hp at most 0.036 Hz and f_lp at least 4.64 kHz (CI run at 8ff4501,
       extracted core). The models carry no junction mismatch (R21), so
       the rest levels' spread on these samples comes from the transistors' mismatch only.
     - out_level (out_settle_samples, out_rest_samples), thd (thd_10hz_samples,
       thd_1hz_samples), ac (gain_samples, f_hp_samples, f_lp_samples)
   * - R31
     - THD read with drift. A Fourier sum over a few periods read out's slow drift after the
       settle release as second harmonic: at ff the 1 Hz figure fell from 0.68 % to 0.46 %
       when the drift was fitted jointly with the harmonics, 3 s to 11 s after the release.
     - note
     - The thd and state benches fit an offset, a linear drift and the first three harmonics
       jointly by least squares over whole periods (benches/tone_fit.py). On the extracted
       core, without mismatch, the 1 Hz figure at ss fell from 0.107 % with the Fourier sum
       to 0.051 % with the fit, and moved from 0.435 % to 0.428 % at ff and from 0.187 % to
       0.192 % at tt (thd bench, signoff sim at 7c845e4 and its parent). The out_window deck,
       run by hand (make window), still uses the Fourier sum.
     - thd (thd_10hz, thd_1hz and the sampled rows), state
   * - R32
     - Settle-mode loop (R22, D10). With settle high the loop had 23 to 27 degrees of margin
       and out rang. The stability bench's own pass with settle at vdd, added for this case,
       gave 35.5 to 37.4 degrees at tt, ss and ff on the extracted core with the present
       divider (signoff sim of that bench at each corner without a lead capacitor).
     - risk
     - 0.87 pF (a 24 um square cap_cmim) across the divider's upper leg puts a zero near the
       crossing: 70.3 degrees (tt), 68.8 (ss) and 65.5 (ff), against at least 45 degrees in
       an own row (stability bench, CI run at 8ff4501, extracted core with the divider on its
       schematic). 2.3 pF gave back part of it (55 degrees at ss, signoff sim). The
       settle-low margin stays 89.6, 89.2 and 91.0 degrees, and the gain, f_hp, f_lp, noise
       and PSRR print the same figures as in the CI run at 1c708cf, to the digits given in
       the README.
     - stability (settle_stability, stability), op_point (op_esr_move with the lead
       capacitor's series resistance ten times the kit's)
   * - R33
     - Code change with the tone on (R24). A code change with the 50 Hz tone on strands
       charge on ap that decays over hours, and the procedure itself had no settle step: it
       asked a read(code) function for each reading.
     - risk
     - The procedure now sees the tester through a reader with set_code, settle and read, and
       takes every reading as set_code, settle, read. The unit test
       test_trim_settles_after_every_code_change records the calls on synthetic readings and
       fails when a reading follows a code change without settle; the planted fault
       procedure_dropped_settle removes the settle call and is caught by it. The trim benches'
       reader drives settle low with each code change, raises it only in settle(), and
       refuses a transient reading without it.
     - test_procedure, fault procedure_dropped_settle, trim, trim_offset
   * - E1
     - Fast restore that watches out alone cannot see a common-mode overload. A +0.3 V
       common-mode step at ss, 0 C and 1.08 V lifts ap and an together, so out stays in its
       window and the 10 Hz gain stays at 39.7 dB, but the tail keeps 1 to 3 mV (cm_range),
       its current falls to 5 to 12 %, f_lp falls to 0.3 to 0.7 kHz and the noise rises to
       about 7 uVrms for the minutes that Rp's saturated current needs to bring ap back.
     - serious
     - Open until the fast-restore mode is built: a second trigger on the tail's headroom,
       ORed into the restore pulse, and recovery judged on out's window, the tail's Vsd and
       the 2 kHz gain, with the +0.3 V common-mode step at ss as a row.
     - none yet
   * - E2
     - Extraction renumbers devices, and a flat macro has no xcaps or xtrim level. The
       decks raised 520 MIM series resistors by their schematic paths (mim_esr.sp), op_point
       altered the C1 pieces and the lead capacitor and the state bench read C1 and a trim
       unit by path, so on the drawn input network every deck would fail. With the kit's
       55 mohm left in place, f_hp at tt read 0.0296 Hz in place of 0.0281 Hz (ac, signoff
       sim at tt with mim_esr.sp emptied, caps, trim and divider on their schematics), so
       the raise is still needed.
     - serious
     - benches/mim_esr.py reads ngspice's expanded listing of the netlist as simulated,
       finds every cap_cmim on ap and an by its plates, raises each series resistor to 1 ns
       over its capacitance and stops the run when the count differs from the schematics'.
       op_point raises them ten times further the same way, and the state bench reads C1 from
       the same listing. The raise of 100 kohm and 1 Mohm used before put poles near the
       loop's crossover and read f_lp 1 % low (5303 Hz against 5352 Hz at tt, and 5352 Hz
       with 10 ohm or 1 kohm, same runs).
     - tests/test_mim_esr.py, every deck that includes mim_esr.sp, op_point (op_esr_move),
       state, all on the six extracted cells in the CI run at 7b77aee
   * - E3
     - Recovery without fast restore from a 300 mV differential or 0.3 V common-mode step
       takes about 0.29 V x 20.7 pF / 1e-14 A, 600 s, which is 30 to 36 minutes of one
       thread for each run on the drawn core. Six to nine such runs would add 3 to 5 hours
       of CPU to CI, and a clocked timer in d_cosim puts a breakpoint at every clock edge.
     - serious
     - Open until the modes are built: recovery without fast restore comes from the model,
       calibrated by a short run of the element's saturated current, the long transistor
       runs are a make target whose results are recorded, CI's overload runs stop at about
       0.3 s, and the timer is an unclocked drawn one-shot or a clock gated by the
       comparator.
     - none yet
   * - R34
     - Operating point with the drawn divider. Forty rhigh units in series give the loop forty
       inner nodes, and out_level's operating point failed on tt sample 7 and ss sample 5
       with a singular matrix there, through Newton, gmin stepping, source stepping and the
       transient operating point (CI run at c142a7e).
     - serious
     - Nodesets in the bench fixture for out (0.52 V) and for fb, fa and vx (0.36 V), near
       their level at every corner. The 36 runs of out_level at tt, ss and ff converge with no
       singular-matrix warning (signoff sim), and the fixture serves every whole-amplifier
       bench. power_up, whose transient starts with uic from discharged capacitors, sets those
       four nodes back to 0 V by .ic, because uic starts a node at its nodeset (Design
       failures).
     - out_level (out_settle_samples, out_rest_samples), every bench on samples, power_up
   * - R35
     - The 100 s approach to the rectification's end level is no longer converged in its time
       step on the drawn input network. At ff out's mean at 95 s to 100 s read 0.5029 V,
       0.4977 V and 0.5022 V at 0.5, 1 and 2 ms maximum steps, where the state bench's
       quasi-static end level is 0.498 V (CI run at c142a7e for 2 ms, signoff sim of copies
       of the deck for the others). The integrator's charge error on ap and an, 10 to 30 uV/s
       on nodes held by 4e-13 S, no longer cancels in their difference.
     - note
     - None. The rows are printed only, and the judged rows at the end level (state_thd_end)
       come from the state bench's quasi-static end state. The deck's comment and the
       datasheet state the 5 mV by which the transient can show the approach.
     - rectify_approach (printed rows), state (state_thd_end)
   * - R36
     - At slow transistors, 1.08 V and 70 C, out rises to its window's top and 4 mVpp
       exceeds 1 % THD (thd bench's method, six extracted cells).
     - note
     - None. The documents limit the linear range to the corners.
     - none
