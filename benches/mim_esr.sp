* CLAIR bench fixture: MIM series resistance raised for the operating point
* The kit's cap_cmim has 55 mohm in series with its plate. With about 260 of them on ap
* and on an, the operating point of those nodes is lost in rounding, because each
* 18 S stamp sits on a node whose only DC path is a pseudo-resistor of 1e14 ohm. The
* decks raise that series resistance to 1 Mohm on the trim units and the feedback
* capacitors and to 100 kohm on the C1 pieces. Those poles sit above 300 kHz, far
* beyond the amplifier's band.
.control
foreach side p n
  let bit = 0
  while bit < 8
    let unit = 0
    let count = 2^bit
    while unit < count
      alter @r.xdut.xtrim.xcu{$side}{$&bit}_{$&unit}.r1[resistance] = 1e6
      let unit = unit + 1
    end
    let bit = bit + 1
  end
end
foreach piece xc1p1 xc1p2 xc1p3 xc1p4 xc1n1 xc1n2 xc1n3 xc1n4
  alter @r.xdut.xcaps.{$piece}.r1[resistance] = 1e5
end
foreach piece xcfp xcfn
  alter @r.xdut.xcaps.{$piece}.r1[resistance] = 1e6
end
.endc
