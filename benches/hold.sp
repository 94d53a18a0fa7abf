* CLAIR bench fixture: dc hold of ap and an at the settle point
* With settle low, ap and an hang from the pseudo-resistors, and the dc level that they
* drift to over hours is set by about 1e-16 A of junction and channel leakage. ngspice's
* operating point cannot resolve that: at tt and ss it fails, or stops anywhere within
* about 0.2 V of vx. Each node is therefore held at dc by a 1e25 H choke to vx (an to fa),
* which is a short at dc and 6e19 ohm at 1 uHz, far above the pseudo-resistors, so the ac,
* noise and loop results are those of the circuit at the settle point, where the tester
* trims. The transient decks do not include it, because the chokes stall the time step.
Lhold_p xdut.ap xdut.vx 1e25
Lhold_n xdut.an xdut.fa 1e25
