* CLAIR bench fixture: dc hold of ap and an at the settle point
* With settle low, ap and an hang from the pseudo-resistors, whose 4e-13 S carries a few fA
* of junction leakage. A plain operating point converges, but with abstol at 1 pA it leaves
* ap and an 6 to 7 mV above vx and fa at every corner, the solver's floor and the opposite
* sign to the leakage, and with abstol at 1e-18 it fails into a transient operating point.
* Each node is therefore held at dc by a 1e25 H choke to vx (an to fa),
* which is a short at dc and 6e19 ohm at 1 uHz, far above the pseudo-resistors, so the ac,
* noise and loop results are those of the circuit at the settle point, where the tester
* trims. The transient decks do not include it, because the chokes stall the time step.
Lhold_p xdut.ap xdut.vx 1e25
Lhold_n xdut.an xdut.fa 1e25
