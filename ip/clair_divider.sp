* CLAIR feedback divider

.subckt clair_divider fb fa vx vss

* Eight to one, so the pseudo-resistor Rn sees an eighth of the output swing. At dc the
* loop sets fa to vx and no current flows. 4 Mohm keeps the ac current that the level
* shift must drive, and that flows into vx, under 0.05 uA at 400 mVpp.
xra fb fa vss rhigh w=0.5u l=1300u
xrb fa vx vss rhigh w=0.5u l=185u

.ends clair_divider
