* clair_ota: PMOS-input current-mirror OTA with cascoded load
.subckt clair_ota vdd vss ap an out fb vbp vcn vcp

* tail, eight bias units at 0.2 uA each
* Weak inversion keeps it saturated down to about 0.11 V at ss and 0 C.
xm0 tail vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=8

* input pair
* Thick oxide because its card has no gate current. 640 um2 each sets the
* flicker noise, and weak inversion gives gm = 19 uS at 0.8 uA.
xm1 dp ap tail tail sg13_hv_pmos w=320u l=2u ng=32
xm2 dn an tail tail sg13_hv_pmos w=320u l=2u ng=32

* nmos mirrors
* W/L = 0.5 and 800 um2 keep gm near 0.6 gm1, so their flicker stays below
* the pair's, at the cost of a 0.13 to 0.16 V saturation voltage.
xm3 dp dp vss vss sg13_lv_nmos w=20u l=40u ng=2
xm4 dn dn vss vss sg13_lv_nmos w=20u l=40u ng=2
xm5 sp dp vss vss sg13_lv_nmos w=20u l=40u ng=2
xm6 sn dn vss vss sg13_lv_nmos w=20u l=40u ng=2

* nmos cascodes
* Wide for a 0.10 V saturation voltage. The card's weak-inversion gm/gds
* stops near 45 whatever the length, so 10 um is enough.
xm7 out vcn sp vss sg13_lv_nmos w=40u l=10u ng=4
xm8 fold vcn sn vss sg13_lv_nmos w=40u l=10u ng=4

* pmos mirror
* Long for low flicker. W/L = 0.4 keeps its saturation voltage near 0.21 V,
* which leaves out 0.4 Vpp of swing at 1.08 V. At a fixed length its flicker
* referred to the input does not depend on its width.
xm9 up fold vdd vdd sg13_lv_pmos w=16u l=40u ng=1
xm10 uo fold vdd vdd sg13_lv_pmos w=16u l=40u ng=1

* pmos cascodes
xm11 fold vcp up vdd sg13_lv_pmos w=8u l=2u ng=1
xm12 out vcp uo vdd sg13_lv_pmos w=8u l=2u ng=1

* level shift for the dc feedback
* The loop holds fb, not out, at the inputs' dc level, so out sits above vx by two nmos Vgs
* less one pmos Vsg. The window in which out can swing 0.4 Vpp has its top 0.5 V below vdd,
* so at 1.08 V it spans only 0.39 to 0.61 V at ss and 0.43 to 0.58 V at ff and 70 C. out is
* placed near the middle of that common window at every process and temperature corner:
* 0.53 V at ss, 0.52 V at tt, 0.51 V at ff. One nmos Vgs alone fell from 0.21 V at ss to
* 0.07 V at ff, and vx rises 0.08 V, and one nmos over one pmos rose 0.17 V. xmu is wide and runs at
* 50 nA for a small Vsg, so pu stays 0.09 V below vdd at the top of the swing at ss.
xmy pu vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xmu vss out pu pu sg13_lv_pmos w=32u l=1u ng=2
xmg vdd pu pn vss sg13_lv_nmos w=8u l=2u ng=1
xmh pn vcn vss vss sg13_lv_nmos w=0.5u l=32u ng=1
xmf vdd pn fb vss sg13_lv_nmos w=3u l=8u ng=1
xms fb vcn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
.ends clair_ota
