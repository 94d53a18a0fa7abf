Design review
=============

The plan was reviewed before any design work by reading it against the specification and
the kit's model cards, working concrete cases by hand and checking the central claims with
single-device ngspice runs. A second reading of the plan added cases S1 to S4. Each row gives
the failing case, its severity, the fix or the reason for none, and the run that covers it.
Rows K1 to K3 are faults of the plan that the kit showed during the first design pass. The
runs named here are benches of signoff/clair.toml unless another file is named, and every
simulated figure comes from the schematic.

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
