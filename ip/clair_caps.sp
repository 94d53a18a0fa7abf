* CLAIR input and feedback capacitors

* The layout adds dummy plates around C1 and Cf, each with both plates on vcm, which LVS drops.
.subckt clair_caps inp inn ap an out vcm

* C1p base, four equal instances because one device may not exceed 5625 um2.
* 4 x 57.285u x 58.71u is 20.216 pF, which with the 128 trim units selected at
* mid-scale (128 x 2.150 fF) makes 20.49 pF. The 2.5 % over a gain of 100
* centres the closed-loop gain, which the OTA's loop gain of about 20 pulls
* 0.3 to 0.6 dB under C1/Cf.
xc1p1 ap inp cap_cmim w=57.285u l=58.71u
xc1p2 ap inp cap_cmim w=57.285u l=58.71u
xc1p3 ap inp cap_cmim w=57.285u l=58.71u
xc1p4 ap inp cap_cmim w=57.285u l=58.71u

* C1n base
xc1n1 an inn cap_cmim w=57.285u l=58.71u
xc1n2 an inn cap_cmim w=57.285u l=58.71u
xc1n3 an inn cap_cmim w=57.285u l=58.71u
xc1n4 an inn cap_cmim w=57.285u l=58.71u

* feedback, 200.2 fF for a gain of 100
xcfp ap vcm cap_cmim w=11.5u l=11.5u
xcfn an out cap_cmim w=11.5u l=11.5u

.ends clair_caps
