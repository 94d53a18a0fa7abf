# CLAIR

CLAIR is an ECG/EEG front-end amplifier hard macro on IHP SG13G2 for a wearable patch chip. It
is a capacitively coupled amplifier with 40 dB of midband gain, a high-pass corner set by
gate-biased MOS pseudo-resistors, and a common-mode rejection that is trimmed once in production
by an 8-bit capacitor array on the non-inverting input. It draws 4.9 uW from 1.2 V.

```
              electrode          C1n 20.2 pF                   Cfn 200 fF
  inn ──── 51k || 47n ────||────────────── an ──┬────────────||──────────┐
                 └── replica array, wired at code 128 ──┤                │
                                                ├── Rn ──── fa           │
                                                ├── settle switch ─ fa   │
                                                │   Rn's gate from ft    │
                                                │  divider fb-fa-ft-vx   │
                                                │ 16.8M / 1.44M / 0.96M  │
                                                │   └── level shift ─────┤
                                                └──(−)┐                  │
                                                      │ clair_ota ───────┴── out (5 pF)
                                                ┌──(+)┘  vbp vcn vcp
              electrode          C1p 20.2 pF    │          │
  inp ──── 51k || 47n ────||────────────── ap ──┤     clair_bias ── iref (200 nA)
                 └── trim array, code0..7 ──────┤          └── vx (input DC level, from vcm)
                                                ├── Cfp 200 fF ── vcm (0.5 V)
                                                ├── Rp (thick-oxide nmos) ── vx
                                                └── settle switch ────────── vx
```

The OTA is a PMOS-input current-mirror OTA with cascoded outputs in weak inversion. Every
device with a gate or a junction on ap or an is thick-oxide: the input pair is sg13_hv_pmos,
and the two pseudo-resistors and the two settle switches are sg13_hv_nmos, because the
thin-oxide card's gate current (25 pA for a 70 um by 1 um device at tt, devices bench) would
flow through the pseudo-resistors and move the high-pass corner into the passband. The bias
block's replica of the pair is thick-oxide too. Every other device is sg13_lv, and the
divider is the kit's rhigh.

The inputs sit at vx, which the bias block builds up from vcm (vcm plus one thin-oxide Vsg
less one pair Vsg), so vx does not follow the supply and the tail keeps its headroom at
1.08 V. The output must sit higher, in the middle of its swing, so the feedback reaches an at
DC through a level shift and a divider. Three followers in the OTA cell (a wide pmos up, two
nmos down) make fb about 0.16 V below out, and a divider of about 19 Mohm at tt from fb to vx
feeds Rn from its tap fa. At DC the loop holds fa, and so fb, at vx, which puts out at 0.52 V
(0.51 V at ff to 0.53 V at ss), the middle of the window in which out can swing 0.4 Vpp at
both ends of the supply range at ss and ff, each at its corner's temperature (datasheet, Linear
range; tt is swept at 1.2 V only). At slow transistors, 1.08 V and 70 C, out sits near the
window's top and 4 mVpp exceeds 1 % THD. At signal frequencies fa carries an eighth of the
output, so Rn sees at most 25 mV at a 4 mVpp input, and the high-pass corner drops about eleven
times.

Each pseudo-resistor is a thick-oxide nmos (0.3 um by 200 um) in weak inversion whose gate is
held by a diode-connected replica fed with about 57 pA from the bias block, so it conducts
about 4e-13 S at zero bias at every corner and the high-pass corner is 0.025 to 0.030 Hz.
That stiffness is what holds out's DC level for days: a current I left on an moves out by
about I/(2 pi f_hp Cf), and junction leakage and electrode drift are a few fA or less. Rp's
replica sits on vx. Rn's replica sits on ft, a tap of the divider's lower leg, so that Rn's
gate carries about 0.64 of the swing on fa, which cancels the element's second-order
conduction and stops it rectifying the signal.

## Results

All figures below come from a run of `.ci/run` (`signoff run` on every configuration) on a
clean clone at commit 03e9a9d with an empty HOME, which ended SIGNOFF PASS on all seven
configurations in 4422 s. The figures are at the three corners of the specification: tt
(1.2 V, 27 C), ss (1.08 V, 0 C, wcs passives) and ff (1.32 V, 70 C, bcs passives). Every leaf
cell is simulated from its extracted layout (parasitics c): the OTA, the bias, the
pseudo-resistors, the capacitors, the trim array and the divider. The wires between the cells
are the estimated loads in ip/clair_amp.sp until the macro is assembled. The trim rows give
the worst of 12 fixed-seed mismatch samples at each corner.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Whole amplifier, transient gain at 10 Hz | 39 to 41 dB | 39.86 dB | 39.94 dB | 39.65 dB | function |
| Midband gain at 20 Hz | 39 to 41 dB | 39.87 dB | 39.94 dB | 39.65 dB | ac |
| High-pass corner, at the settle point | at most 0.05 Hz | 0.028 Hz | 0.030 Hz | 0.025 Hz | ac |
| Low-pass corner, 5 pF load | at least 2 kHz | 5.32 kHz | 5.61 kHz | 4.75 kHz | ac |
| Input noise, 0.5 Hz to 1 kHz | at most 6 uVrms | 4.67 uVrms | 4.47 uVrms | 5.11 uVrms | noise |
| CMRR at 50 Hz after trim | at least 60 dB | 85.9 dB | 77.1 dB | 86.4 dB | trim |
| CMRR at 50 Hz before trim | printed | 85.9 dB | 77.1 dB | 86.4 dB | trim |
| Trim code against the swept optimum | at most 1 step | 0 | 1 | 0 | trim |
| PSRR at 50 Hz | at least 55 dB | 70.7 dB | 71.8 dB | 68.4 dB | psrr |
| Power, bias and reference included | at most 6 uW | 4.91 uW | | | power |
| Loop phase margin, 5 pF load | at least 45 deg | 89.1 deg | 88.6 deg | 90.6 deg | stability |
| Loop phase margin with settle high, 5 pF load (own row) | at least 45 deg | 67.1 deg | 66.2 deg | 61.9 deg | stability |
| THD, 4 mVpp at 10 Hz (own row) | at most 1 % | 0.19 % | 0.049 % | 0.42 % | thd |
| THD, 4 mVpp at 1 Hz (own row) | at most 1 % | 0.19 % | 0.059 % | 0.42 % | thd |
| THD at the rest states with settle low, worst of 8 (own row) | at most 1 % | 0.19 % | 0.048 % | 0.43 % | state |
| THD at the end of the rectification, 1 Hz (own row) | at most 1 % | 0.19 % | 0.049 % | 0.43 % | state |
| out at the settle point (printed) | | 0.516 V | 0.533 V | 0.507 V | state |
| out at the rest states, lowest to highest (printed) | | 0.515 to 0.517 V | 0.532 to 0.534 V | 0.499 to 0.515 V | state |
| out at the end of the rectification (printed) | | 0.513 V | 0.534 V | 0.498 V | state |
| out's mean 95 s to 100 s into a 1 Hz tone (printed) | | | | 0.502 V | rectify_approach |
| Trim landing, added input capacitor (own row) | at most 1 step | 0 | 0 | 0 | trim_offset |
| CMRR after trim, added input capacitor (own row) | at least 60 dB | 85.8 dB | 83.9 dB | 85.6 dB | trim_offset |
| Settle point move, tolerances 1000 times tighter (own row) | at most 2 mV | 0.00001 mV | 0.000004 mV | 0.0001 mV | op_point |
| Settle point move, MIM series resistance ten times (own row) | at most 2 mV | 0.00001 mV | 0.000004 mV | 0.00008 mV | op_point |
| Rest level of ap - vx with settle low (printed) | | -0.44 mV | -0.13 mV | -2.93 mV | op_point |
| Model's common-mode gain per step against the transistors, codes 144 to 176 | within 10 % | 0.69 % | 0.59 % | 0.92 % | model |
| THD, 4 mVpp, from the model (stretch) | at most 1 % | 0.18 % | 0.048 % | 0.40 % | model |

The rest states are the modelled junction leakage with a quarter more or less of it on ap or
on an, and either electrode drifting at 0.1 mV/min of either sign. The smallest margins are
the gain at ff (0.62 dB from 39 dB on the worst sample), the noise at ff (0.89 uVrms from
6 uVrms) and THD at ff (0.45 % against 1 % on the worst sample). The trim lands on its swept
optimum on every sample but one at ss (sample 1, null at 127.54), which keeps code 128 where
the optimum is 127, as the specification allows. The trim_offset rows give the worst of six
cases with one added capacitor, without mismatch (see the design notes). The CMRR at ss is the
lowest because the trim benches read right after settle is released, when the tail keeps only
114 mV there (design review, case K4). The 100 s transient at ff is no longer converged in its
time step on the drawn input network: at 0.5 ms and 1 ms steps its last mean reads 0.503 V and
0.498 V, so it shows the approach to the state bench's end level only to within about 5 mV
(design review, case R35).

Without mismatch, the trim meets the drawn cells' own imbalance alone:

| Trim without mismatch | tt | ss | ff |
|---|---|---|---|
| Interpolated null (printed by the trim bench) | 127.91 | 127.89 | 127.94 |
| Swept optimum code (trim_optimum_nominal) | 128 | 128 | 128 |
| Code chosen by the procedure (trim_code_nominal) | 128 | 128 | 128 |
| CMRR at 50 Hz before trim (cmrr_untrimmed_nominal) | 96.5 dB | 86.3 dB | 98.9 dB |
| CMRR at 50 Hz after trim (cmrr_nominal) | 96.5 dB | 86.3 dB | 98.9 dB |

The drawn capacitors and arrays leave the null about a tenth of a step below mid-scale, so
mid-scale is already the optimum and the code does not move. On the samples the null lies
between 127.54 and 128.06, and every sample is trimmed to code 128.

The rows below run on 12 fixed-seed mismatch samples (seeds 1 to 12) at each corner, and
every sample must meet the limit. THD, the gain, both corners and out's level are own rows
beside the specification's nominal ones, and the last three are the specification's trim rows
and the swept optimum. The table gives the worst sample and, in brackets, the median; for
out's level and the optimum, the lowest and highest sample. out's level is judged against the
window of 0.44 V to 0.61 V in which 4 mVpp stays under 1 % THD at all three corners (datasheet,
Linear range), and at rest ap and an sit at the rest offsets of a driven copy of the pseudo
cell with its own mismatch. The kit carries no junction mismatch, so those rest offsets carry
the transistors' mismatch only.

| Row, 12 samples a corner | Limit | tt, worst (median) | ss | ff | Bench |
|---|---|---|---|---|---|
| THD, 4 mVpp at 10 Hz (thd_10hz_samples) | at most 1 % | 0.201 % (0.187 %) | 0.064 % (0.049 %) | 0.442 % (0.420 %) | thd |
| THD, 4 mVpp at 1 Hz (thd_1hz_samples) | at most 1 % | 0.203 % (0.191 %) | 0.069 % (0.052 %) | 0.449 % (0.430 %) | thd |
| Midband gain at 20 Hz (gain_samples) | 39 to 41 dB | 39.85 dB (39.86 dB) | 39.93 dB (39.94 dB) | 39.62 dB (39.64 dB) | ac |
| High-pass corner, at the settle point (f_hp_samples) | at most 0.05 Hz | 0.035 Hz (0.027 Hz) | 0.038 Hz (0.028 Hz) | 0.030 Hz (0.024 Hz) | ac |
| Low-pass corner, 5 pF load (f_lp_samples) | at least 2 kHz | 5.22 kHz (5.32 kHz) | 5.49 kHz (5.59 kHz) | 4.66 kHz (4.74 kHz) | ac |
| out at the settle point, lowest to highest (out_settle_samples) | 0.44 to 0.61 V | 0.505 to 0.526 V (0.517 V) | 0.523 to 0.543 V (0.534 V) | 0.496 to 0.517 V (0.507 V) | out_level |
| out at rest, lowest to highest (out_rest_samples) | 0.44 to 0.61 V | 0.505 to 0.525 V (0.517 V) | 0.523 to 0.543 V (0.534 V) | 0.497 to 0.515 V (0.509 V) | out_level |
| CMRR at 50 Hz after trim (cmrr) | at least 60 dB | 85.9 dB (92.6 dB) | 77.1 dB (84.4 dB) | 86.4 dB (94.0 dB) | trim |
| Trim code against the swept optimum (trim_landing) | at most 1 step | 0 (0) | 1 (0) | 0 (0) | trim |
| Swept optimum code (trim_optimum_samples, printed) | | 128 | 127 to 128 | 128 | trim |

CI time: .ci/run prints its wall time, each signoff run's wall and CPU time, children
included, and the longest single bench run. In the CI run at 03e9a9d on this machine's 8 cores
(AMD EPYC, family 23, at 2.0 GHz) the whole run took 4422 s, 74 minutes, and the next one,
at 1ad2893, took 3974 s (66 minutes, 26737 s of CPU) with a values.csv identical to it. Both
are over the 40 minutes set for CI and the 30 minutes that the specification aims at;
signoff/pending carries it. The figures in the rest of this paragraph are those of the run at
03e9a9d. The seven signoff runs took 29663 s (8.24 h) of CPU time. signoff/clair.toml took
4287 s of wall time (3861 s for its rows, 425 s for its five faults) and 29406 s of CPU,
and each drawn cell's own configuration 11 s to 26 s. The longest single bench run was the
state bench at ss (939 s). Summed over their runs, the trim bench took 10505 s in 39 runs (the
36 samples and the three nominal runs, about 19 transients of 50 ms each), thd 4401 s, state
2587 s, trim_offset 2345 s, power_up 2328 s and out_level 1626 s. The same benches, bar
power_up's start, took 2166 s of wall time and 13913 s of CPU in the CI run at 7b77aee on the
machine of that day: this machine takes 2.1 times the CPU time for the same work. In a trim
transient most of the time goes into evaluating the 460 OSDI devices (PSP transistors and
rhigh units) of the six extracted cells: 10.7 s of matrix loading in the 13.6 s that an
operating point and one 50 ms transient took on a copy of the trim deck of tt sample 3
(ngspice's rusage). KLU in place of the default sparse solver shortened that transient from
11.6 s to 9.4 s on the same copy; the benches do not use it yet.

## Getting started

```
make run     # the whole amplifier at the typical corner, printing its figures
make test    # unit tests, then signoff run on every configuration in signoff/
```

Both commands install the Python packages that the project imports (numpy and pytest, from
PyPI) before they start, and both first draw the six leaf cells (`make layout`, which writes
build/layout/*.gds and the pictures doc/layout_*.png), because the whole amplifier is
simulated on their extracted netlists. `make run` runs its thirteen benches side by side, one
a core, and prints every row together at the end (119 s on 8 cores, make run at c142a7e, on
the machine of that day; see CI time for this machine). `make sim BENCH=ac CORNER=ff` runs one
bench at one corner.

These targets run by hand and outside CI. The crossings and the mismatch run take three
ngspice processes at a time, and the records one corner after another:

```
make crossings   # each block's shortest bench and the THD bench at the crossings of the ranges
make window      # THD at 4 mVpp against out's DC level, at the corners and both supply ends
make mismatch    # the trim bench on 200 fixed-seed mismatch samples at tt (SAMPLES=N for fewer)
make records     # the model bench at tt, ss and ff with the model's long records
make plots       # the datasheet's plots in doc/ from those records (installs matplotlib)
```

The project needs these tools on the machine:
- `signoff`, the sign-off command. It runs the benches at each corner and holds every figure
  to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed stands in signoff/pending.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout 0.30 (for layout/draw.py and the kit's DRC deck) and Magic with netgen (for
  signoff's LVS and extraction).
- Icarus Verilog 13 (iverilog and vvp), for the real-number model.
- Python 3.11 and GNU make.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | supply | 0 V and substrate |
| inp, inn | input | electrode inputs, AC-coupled, DC at vcm |
| vcm | input | 0.5 V reference, the inputs' common mode and the AC ground of Cfp and of unselected trim units |
| iref | input | 200 nA sunk from this pin, drawn from vdd through the bias |
| code0 to code7 | input | static trim code, CMOS levels, 128 is mid-scale |
| settle | input | CMOS level; high shorts both pseudo-resistors, and it must be held high for about 5 ms after power-up and after electrode contact |
| out | output | single-ended, drives 5 pF, 0.4 Vpp linear (THD under 1 % at a 4 mVpp input) at the three corners, less at slow transistors, 1.08 V and 70 C; DC 0.51 V to 0.53 V over the corners, about 0.16 V above fb, which the loop holds at vx through the divider |

## Layout

Every leaf cell is drawn by a KLayout script of its own in layout/ (clair_ota.py,
clair_bias.py, clair_pseudo.py, clair_caps.py, clair_trim.py and clair_divider.py, over the
shared helpers in sheet.py), from the kit's PCells placed one at a time and straight wires of
its own. layout/draw.py draws them all (`make layout`, or `make layout
LAYOUT_CELLS=clair_trim` for one). Each cell is drawn for the matching that its part of the
amplifier needs:

- clair_ota: the input pair is an ABBA/BAAB quad of split fingers with dummies at both ends,
  and the nmos mirrors are interdigitated and common-centroid over four rows. Every nmos row has
  its own substrate tie strip (LU.b).
- clair_pseudo: the two pseudo-resistor sides are mirror images, so the extracted loads on ap
  and an are equal.
- clair_caps: C1p and C1n are one array of their eight 57.285 um by 58.71 um pieces, ABBA over
  BAAB, so both share one centroid, in a ring of 10 um dummy strips on vcm that gives every
  piece a MIM edge 4.4 um away on each side. Cfp and Cfn sit mirrored on the centre line below
  it, each in 5 um dummies of its own. The top plates are on ap and an. Where the two nets
  must cross, paired drawings swap them so that both see the same wiring, and ap and an leave
  at the bottom edge over a vcm shield.
- clair_trim: the trimmed array on ap and its replica on an are two mirrored 16 by 16 grids
  of the kit's smallest MIM, each in a ring of dummy units on vss. Every bit's units are spread
  so that its centroid is the grid's centre (bit 0 half a slot off). The bottom-plate tracks
  run on Metal3 under a vss Metal4 shield, and the switches and the two inverter stages of
  each bit sit in a row below the grids. ip/gen_clair_trim.py and layout/clair_trim.py read
  one placement, ip/clair_trim_plan.py, so the netlist and the drawing follow it together, and
  LVS cannot see a slip in it: the trim row on the extracted array must.
- clair_divider: forty equal straight rhigh units of 148.5 um, 35 above fa and 5 below it with
  the tap ft two units above vx, so the ratio and the tap are counts of units. The lower leg's
  units are spread among the upper leg's along one row, with a dummy unit at each end, and the
  0.87 pF lead capacitor sits below the row.

Each cell has its own configuration of kind analog with one row on its extracted netlist
(parasitics c), and signoff/clair.toml simulates the whole amplifier on all six extracted
netlists. The wires between the cells are still the estimates in ip/clair_amp.sp until the
macro is assembled. The figures below come from the CI run named under Results.

| Cell | Size | Area | DRC | LVS | Own row | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| clair_bias | 151.15 by 25.69 um | 3883 um2 | no marker | match | vx, at least 0.25 V | 0.362 V | 0.329 V | 0.407 V |
| clair_ota | 104.81 by 185.78 um | 19472 um2 | no marker | match | open-loop gain, at least 59.5 dB | 69.7 dB | 71.9 dB | 65.3 dB |
| clair_pseudo | 206.52 by 13.88 um | 2866 um2 | no marker | match | element with Cfn alone, 0.14 to 0.47 Hz | 0.306 Hz | 0.285 Hz | 0.331 Hz |
| clair_caps | 278.34 by 199.82 um | 55618 um2 | no marker | match | C1p/Cfp against C1n/Cfn over whole nodes, at most 0.1 % | 0.00002 % | 0.00002 % | 0.00002 % |
| clair_trim | 110.69 by 70.16 um | 7766 um2 | no marker | match | largest bit error, at most 0.5 steps | 0.060 | 0.056 | 0.066 |
| | | | | | smallest code-to-code step, at least 0.5 steps | 0.87 | 0.88 | 0.86 |
| clair_divider | 59.78 by 182.25 um | 10894 um2 | no marker | match | ratio and tap against 5/40 and 2/5, at most 1 % | 0.00001 % | 0.00001 % | 0.00001 % |

The six cells cover 100499 um2 together, 55 % of it the capacitor array. The extracted trim
step is 2.39 fF at tt (0.0119 % of C1, 0.0129 % at ss and 0.0110 % at ff), not the 2.15 fF of
a schematic unit, because each unit's bottom plate also couples to the top-plate sheet over
it. The array then spans 1.52 % of C1 each way at tt, and the replica on an matches the
trimmed side at code 128 within 0.001 steps (trim_weights bench on the extracted array).

The pseudo cell's own row has a lower bound as well, because the rest state depends on a stiff
element: below 0.14 Hz here a few fA of junction leakage would pull an away from fa. The
capacitor row is taken over whole nodes: C1p is everything that inp and inn couple into ap,
and Cfp the rest of ap's capacitance apart from its coupling to an, because in common mode
vcm, out and the substrate stay still. Each cell has a planted layout fault in tests/faults/:
ntap strips where the OTA's cascode and level-shift rows need a ptap (caught by LU.b), the
an-side element's gate strapped to its own source at fa (the pseudo row's lower bound), Cfn
drawn 11.55 um square (the capacitor row, while LVS still matches within its 1 %), one bit-4
slot of the trim placement typed as bit 5 (the bit-weight row, while LVS matches), and one
upper divider unit shorted by a strap (the divider row). Pictures of the cells are in
doc/layout_*.png.

## Design notes

- After power-up or electrode contact, C1 carries the step onto ap and an, and the
  pseudo-resistors conduct at most about 1e-14 A in the direction that brings ap down to vx,
  so without help ap and an take minutes to return and the tail can be starved meanwhile. At
  ss on the six extracted cells with settle left low, the tail keeps 4 mV and the gain at 2 kHz
  is 29 dB from 150 ms to 350 ms after power-up (power_up bench), and the tail keeps 1.1 mV after
  a 0.3 V common-mode step (cm_range bench). The settle input closes two thick-oxide nmos
  switches (0.5 um by 1 um, 0.76 Mohm at ss) across the pseudo-resistors, ap to vx and an to
  fa, and with a 5 ms pulse the gain at 2 kHz is back at 38.9 to 39.4 dB. While settle is
  high, the bias block also feeds the replicas about five times their current, so that their
  gates are at their level when the pulse ends and settle within a millisecond after it
  (design review, case D15). The pulse is counted from a valid bias.
- With settle low, the n+ junctions of the elements and switches leak a few fA to the
  substrate, and ap and an rest 0.44 mV (tt), 0.13 mV (ss) and 2.9 mV (ff) below vx and fa,
  equally on both sides (op_point). The state bench runs the whole amplifier from the rest
  levels with a quarter more or less leakage on one node, and with one electrode drifting at
  0.1 mV/min: out then stays within 1.4 mV (tt), 1.2 mV (ss) and 8 mV (ff) of the settle
  point, and THD at 4 mVpp and 10 Hz stays at 0.19 %, 0.05 % and 0.43 %.
- Under a 4 mVpp tone at 1 Hz, the elements see the swing of fa (Rn) and of vx (Rp), and their
  exponential conduction moves ap and an until each one's mean current is zero. The state bench
  finds that end level on the drawn pseudo cell: out ends 3 mV (tt) and 9 mV (ff) below its
  settle point and 1 mV above it at ss, with THD at 1 Hz of 0.19 %, 0.05 % and 0.43 % there.
  The rectify_approach bench runs 100 s of that tone at ff. On the schematic input network
  out's mean went from 0.500 V (2 s to 7 s) to 0.497 V (95 s to 100 s), against the state
  bench's 0.498 V (CI run at 8ff4501). On the drawn network the run is no longer converged in
  its time step, and its last mean reads 0.502 V, 0.498 V and 0.503 V at 2, 1 and 0.5 ms
  (design review, case R35).
- The pseudo-resistor's replica carries 57 pA (tt), 62 pA (ss) and 50 pA (ff) from the bias
  block (bias bench on clair_bias), about 142 V times the element's zero-bias conductance at
  the same gate voltage. The first idea kept the thick-oxide pmos element with a biased gate,
  but at ss that gate would have to sit below vss (Design failures).
- The feedback loop through the rhigh divider needs gmin of 1e-12 S for its operating point to
  converge. The kit's PSP devices ignore gmin, so it reaches only the rhigh resistors here.
- The leakage that sets ap and an with settle low is a few fA, far below the 1 pA that
  ngspice's operating point can resolve. The ac, noise, psrr, stability and op_point decks
  therefore hold ap at vx and an at fa at DC with a 1e25 H choke each (benches/hold.sp). That
  is the settle point, at which the tester trims, and the chokes are open above 1e-8 Hz. The
  transient decks solve their operating point with settle high and release it 1 us into the
  run, and the state bench starts its transients from the rest levels by .ic. op_point finds
  the rest level from a copy of the pseudo cell with its ends driven, and solves the settle
  point again with tolerances a thousand times tighter and with ten times the MIM series
  resistance (moves of 0.001 mV or less in the same run).
- The kit's cap_cmim puts 55 mohm in series with its plate. With some 260 capacitors on each
  input node that series resistance leaves the operating point and the low-frequency ac of ap
  and an to rounding (f_hp read 5 % high at tt). Every deck therefore includes
  benches/mim_esr.sp, which lists the netlist as simulated, finds every MIM on ap and an by its
  plates (an extraction renumbers devices), raises each series resistor to 1 ns over its
  capacitance (a 160 MHz pole) and stops the run when their count differs from the
  schematics'. The capacitors themselves are the kit's.
- The divider's forty rhigh units give the loop forty inner nodes, and without a start near
  the solution ngspice lost the operating point on some mismatch samples. The fixture gives
  nodesets for out, fb, fa and vx (Design failures).
- The production trim procedure is trim/procedure.py. It reads the in-phase output at codes 0,
  80, 176 and 255 over 50 periods of a 50 Hz common-mode tone each, interpolates the code where
  the gain changes sign, checks the slope per step against Cu/Cfn within 25 %, and takes a last
  reading at the chosen code, which must lie within one step of null. It sees the tester
  through a reader with set_code, settle and read, and takes every reading as that sequence,
  because a code change with the tone on strands charge on ap (design review, cases R24 and
  R33). The transistor bench (benches/trim_bench.py) reads two periods, because ngspice
  transients are noiseless, and its reader refuses a reading without settle.
- The trim bench takes the procedure's readings, the swept optimum and both CMRR figures from
  transients that start with settle released, as on the tester. The settle input is high for the
  operating point and falls 1 us into each transient, and the 50 Hz tone is demodulated in phase
  and in quadrature, with an offset and a drift, over two periods that start half a period
  after the release. The swept optimum is built from code 0 and the
  eight one-bit codes, since the common-mode gain is affine in the code bits, and checked by
  direct transients at the optimum and its neighbours (the sweep_check row, within 0.087 steps in
  the CI run named under Results, 12 samples at each corner).
- Because the mismatch samples' null sits at mid-scale, the trim_offset bench
  (benches/trim_offset_bench.py) moves it with one kit cap_cmim from ap or from an to vss. It
  runs the same procedure, sweep and CMRR measurement as the trim bench for each case. Each of
  the six cases has its own run folder and ngspice session, and up to six run at once in
  parallel workers. The bench reads the simulated capacitance back. Extra capacitance on ap needs more units on inp, so the code
  rises, and on an it falls. The codes below come from the runs named under Results.

  | Added cap_cmim | Typical | Node | tt | ss | ff |
  |---|---|---|---|---|---|
  | 2 um square | 6.3 fF | ap | 130 | 130 | 130 |
  | 3.8 um square | 22 fF | ap | 137 | 137 | 137 |
  | 7.6 um square | 88 fF | ap | 164 | 164 | 163 |
  | 2 um square | 6.3 fF | an | 125 | 125 | 125 |
  | 3.8 um square | 22 fF | an | 119 | 119 | 119 |
  | 7.6 um square | 88 fF | an | 92 | 92 | 93 |

  Every code equals the swept optimum. The codes move less than on the schematic array,
  because the extracted step is 2.39 fF rather than 2.15 fF. The CMRR after trim is set by
  the rounding of the null to a whole code (worst 83.9 dB, at ss).

- The real-number model is model/clair_amp.sv, with its testbench model/clair_amp_tb.sv and
  its parameter fit model/fit.py. The model bench (benches/model_bench.py) simulates the
  blocks on the extracted core at each corner, writes the model's parameters into its run
  folder, runs the model in Icarus and runs the whole amplifier's own ac, noise and 50 Hz
  common-mode analyses beside it. The main figure is the signed in-phase common-mode gain per
  step between codes 144 and 176, both on one side of the null, and the model comes within
  0.69, 0.59 and 0.92 % of the transistors at tt, ss and ff (CI run at 03e9a9d). The model
  counts an extracted coupling from a top plate to its own bit's bottom plates in that bit's
  weight, and reads every other extracted capacitor on ap, an and out as a load. The
  model's high-pass corner now lies within 1 % of the transistors' at every corner, because
  the element's conductance is no longer the PSP card's floor. Its noise reads 6 to 8 % under
  the transistors', because the elements' own noise is not modelled. The datasheet (Real-number
  model) compares the rest, and Design failures keeps what the first fits got wrong. The
  records too long for CI
  (THD over amplitude, the common-mode gain at every code, the procedure with the model's
  noise, and ap over a day after a common-mode step) run with `make records`.

## Status

signoff/pending lists every row and part that is not met or not built yet, with its reason, and
CI prints it. In short: every leaf cell is drawn, passes DRC, LVS and its own row on its
extraction, and every locked row is met at tt, ss and ff with the whole amplifier on the six
extracted cells, the trim rows on 12 mismatch samples a corner. The 4 mVpp linear range holds
there. THD at 10 Hz and 1 Hz, the gain, both corners and out's DC level at the settle point and
at rest hold on 12 samples a corner too, and the loop keeps at least 61 degrees of margin with
settle high. The model agrees with the transistors on its common-mode step at every corner.
The state bench holds THD under 1 % with settle low at the rest states with a quarter more or
less junction leakage on either input node, with either electrode drifting at 0.1 mV/min, and
at the end of the pseudo-resistors' rectification. Ten planted faults are listed and caught in
CI: the an-side element's gate strapped to its source (f_hp of the pseudo cell), the missing
substrate tie (LU.b), Cfn drawn 11.55 um square (the capacitor row), a bit-4 slot of the trim
placement typed as bit 5 (the bit-weight row), a shorted divider unit (the divider row), the
trim bus wired in reversed order (model_cm_step), and a swapped sign, a factor of 2, a dropped
reading and a dropped settle in trim/procedure.py (tests/test_procedure.py).
signoff/pending holds one row, the CI time (see Results). Not covered by any run: the wires between the cells, which are still
estimates until the macro is assembled, so the macro has no outline, pins or abstract yet; a
leakage imbalance larger than a quarter (the kit carries no junction mismatch, so no sample
shows one); mismatch on the noise, PSRR, power, the loop's margin and the state bench's rest
states; the crossings and the mismatch record on the drawn input network (make crossings and
make mismatch were not rerun); and the approach to the rectification's end level to better than
about 5 mV (design review, case R35). The design review's cases E1 and E3, on overload
recovery, stay open until the fast-restore mode is built. The Repository table below says
where the datasheet, the design review, the design failures and the crossings and mismatch
record are.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one leaf cell a file, and the top clair_amp.sp, which wires them |
| layout/ | one KLayout script a cell, their shared helpers (sheet.py) and the driver draw.py |
| benches/ | ngspice decks, the trim, model and state benches and the bench fixture |
| trim/ | production trim procedure |
| signoff/ | clair.toml, the locked clair.limits.toml, one configuration per drawn cell, and pending |
| model/ | the real-number model, its testbench and its parameter fit |
| sweeps/ | the crossing corners, the output-window sweep and the mismatch record |
| tests/ | unit tests of the procedure, the benches, the model and the plots, and the planted faults |
| doc/ | datasheet and its plot script, design review, failure notes, crossings and mismatch record, plots and pictures of the layout |
