* CLAIR bench fixture
* The code pins take the parameter code (mid-scale unless a deck sets it). A deck can
* step them to code_after at t_code, with 1 ns edges, and can start the supply at
* vdd_before and step it to vdd_after at t_supply. settle stays low unless a deck sets
* settle_level.

.param code=128
.param code_after=code
.param t_code=1e6
.param vdd_before=vdd
.param vdd_after=vdd
.param t_supply=1e6
.param settle_level=0
.param t_settle=1e6
.param iref=200n

* supply and reference
Vdd vdd 0 pwl(0 {vdd_before} {t_supply} {vdd_before} {t_supply+10u} {vdd_after})
Vref vcm_src 0 {vcm}
Rref_out vcm_src vcm 100

* reference current, sunk through 1 GOhm
Iref iref 0 {iref}
Riref iref 0 1G

* electrodes, 51 kOhm || 47 nF each
Relec_p sp inp 51k
Celec_p sp inp 47n
Relec_n sn inn 51k
Celec_n sn inn 47n

* code pins through 1 kOhm
Vcode0 code0_src 0 pulse({vdd*(floor(code/1)-2*floor(code/2))} {vdd*(floor(code_after/1)-2*floor(code_after/2))} {t_code} 1n 1n 1e6 2e6)
Vcode1 code1_src 0 pulse({vdd*(floor(code/2)-2*floor(code/4))} {vdd*(floor(code_after/2)-2*floor(code_after/4))} {t_code} 1n 1n 1e6 2e6)
Vcode2 code2_src 0 pulse({vdd*(floor(code/4)-2*floor(code/8))} {vdd*(floor(code_after/4)-2*floor(code_after/8))} {t_code} 1n 1n 1e6 2e6)
Vcode3 code3_src 0 pulse({vdd*(floor(code/8)-2*floor(code/16))} {vdd*(floor(code_after/8)-2*floor(code_after/16))} {t_code} 1n 1n 1e6 2e6)
Vcode4 code4_src 0 pulse({vdd*(floor(code/16)-2*floor(code/32))} {vdd*(floor(code_after/16)-2*floor(code_after/32))} {t_code} 1n 1n 1e6 2e6)
Vcode5 code5_src 0 pulse({vdd*(floor(code/32)-2*floor(code/64))} {vdd*(floor(code_after/32)-2*floor(code_after/64))} {t_code} 1n 1n 1e6 2e6)
Vcode6 code6_src 0 pulse({vdd*(floor(code/64)-2*floor(code/128))} {vdd*(floor(code_after/64)-2*floor(code_after/128))} {t_code} 1n 1n 1e6 2e6)
Vcode7 code7_src 0 pulse({vdd*(floor(code/128)-2*floor(code/256))} {vdd*(floor(code_after/128)-2*floor(code_after/256))} {t_code} 1n 1n 1e6 2e6)
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k
Rcode4 code4_src code4 1k
Rcode5 code5_src code5 1k
Rcode6 code6_src code6 1k
Rcode7 code7_src code7 1k

* settle, held at vdd until t_settle when a deck sets it, through 1 kOhm
Vsettle settle_src 0 pwl(0 {settle_level} {t_settle} {settle_level} {t_settle+1n} 0)
Rsettle settle_src settle 1k

* amplifier and its load
Xdut vdd 0 inp inn vcm iref code0 code1 code2 code3 code4 code5 code6 code7 settle out clair_amp
Cload out 0 5p

* operating-point guesses for the loop
* With the divider drawn as forty rhigh units in series, Newton, gmin stepping and source
* stepping lost the operating point on some mismatch samples, with a singular matrix on the
* divider's inner nodes. out sits at 0.51 V to 0.53 V and fb, fa and vx at 0.33 V to 0.41 V
* over the corners, and a start there converges. power_up.sp sets the same nodes back to 0 V by
* .ic, because its uic transient would start at them: a node added here goes there too.
.nodeset v(out)=0.52 v(xdut.fb)=0.36 v(xdut.fa)=0.36 v(xdut.vx)=0.36
