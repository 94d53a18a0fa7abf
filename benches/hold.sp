* CLAIR bench fixture: dc hold of ap and an at the settle point
* With settle low, ap and an hang from the pseudo-resistors, and the dc level that they
* drift to over hours is set by about 1e-16 A of junction and channel leakage. ngspice's
* operating point cannot resolve that: at tt and ss it fails, or stops anywhere within
* about 0.2 V of vx. Each node is therefore held at dc by a 1e25 H choke to vx (an to fa),
* which is a short at dc and 6e19 ohm at 1 uHz, far above the pseudo-resistors, so ac,
* noise and transient results are those of the circuit at the settle point, where the
* tester trims. The chokes carry the leakage at that point, and op_point.sp sweeps the
* series sources to find where that leakage is zero.
Vhold_p hold_p xdut.vx dc 0
Vhold_n hold_n xdut.fa dc 0
Lhold_p xdut.ap hold_p 1e25
Lhold_n xdut.an hold_n 1e25
