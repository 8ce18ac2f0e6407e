* ============================================================================
* channel.sp    coupled RLGC package channel, skin and dielectric loss
* ============================================================================
*
* Each line is a ladder of eight coupled sections behind a lossless line that
* carries the bulk delay. rskin is the skin resistance of one line at 1 GHz,
* gdiel its dielectric conductance at 1 GHz. The skin term is a Foster chain of
* R||L branches (corners 0.1 to 10 GHz, R_k in proportion to sqrt(f_k)); the
* dielectric term is a set of shunt R-C branches (G_k in proportion to f_k).
* The 100 nF coupling capacitors sit at the far end. Pads are not included.

.subckt channel inp inn outp outn rskin=37.5 gdiel=0.0107 tbulk=400p

* bulk delay
tbulkp inp 0 ap 0 z0=50 td={tbulk} rel=10
tbulkn inn 0 an 0 z0=50 td={tbulk} rel=10

* ladder
xs1 ap an bp bn channel_section rskin={rskin} gdiel={gdiel}
xs2 bp bn cp cn channel_section rskin={rskin} gdiel={gdiel}
xs3 cp cn dp dn channel_section rskin={rskin} gdiel={gdiel}
xs4 dp dn ep en channel_section rskin={rskin} gdiel={gdiel}
xs5 ep en fp fn channel_section rskin={rskin} gdiel={gdiel}
xs6 fp fn gp gn channel_section rskin={rskin} gdiel={gdiel}
xs7 gp gn hp hn channel_section rskin={rskin} gdiel={gdiel}
xs8 hp hn jp jn channel_section rskin={rskin} gdiel={gdiel}

* ac coupling
ccoupp jp outp 100n
ccoupn jn outn 100n
.ends channel

* one eighth of the ladder, both lines
.subckt channel_section ap an bp bn rskin=42 gdiel=0.012
.param sections = 8
.param rs  = {rskin / sections / 1.012}
.param gd  = {gdiel / sections / 0.744}
.param two_pi = 6.283185307

* series dc resistance and outer inductance
rdcp ap p1 0.25
rdcn an n1 0.25
lp p1 p2 0.55n
ln n1 n2 0.55n
kpn lp ln 0.091

* skin branches, corners 0.1, 0.316, 1, 3.16, 10 GHz
rk1p p2 p3 {rs * 0.3162 * 0.567}
lk1p p2 p3 {rs * 0.3162 * 0.567 / (two_pi * 0.1e9)}
rk2p p3 p4 {rs * 0.5623 * 0.567}
lk2p p3 p4 {rs * 0.5623 * 0.567 / (two_pi * 0.3162e9)}
rk3p p4 p5 {rs * 1.0 * 0.567}
lk3p p4 p5 {rs * 1.0 * 0.567 / (two_pi * 1e9)}
rk4p p5 p6 {rs * 1.778 * 0.567}
lk4p p5 p6 {rs * 1.778 * 0.567 / (two_pi * 3.162e9)}
rk5p p6 bp {rs * 3.162 * 0.567}
lk5p p6 bp {rs * 3.162 * 0.567 / (two_pi * 10e9)}
rk1n n2 n3 {rs * 0.3162 * 0.567}
lk1n n2 n3 {rs * 0.3162 * 0.567 / (two_pi * 0.1e9)}
rk2n n3 n4 {rs * 0.5623 * 0.567}
lk2n n3 n4 {rs * 0.5623 * 0.567 / (two_pi * 0.3162e9)}
rk3n n4 n5 {rs * 1.0 * 0.567}
lk3n n4 n5 {rs * 1.0 * 0.567 / (two_pi * 1e9)}
rk4n n5 n6 {rs * 1.778 * 0.567}
lk4n n5 n6 {rs * 1.778 * 0.567 / (two_pi * 3.162e9)}
rk5n n6 bn {rs * 3.162 * 0.567}
lk5n n6 bn {rs * 3.162 * 0.567 / (two_pi * 10e9)}

* shunt and mutual capacitance
cgp bp 0 0.18p
cgn bn 0 0.18p
cm bp bn 0.01p

* dielectric branches, corners 0.316, 1, 3.16, 10 GHz
rd1p bp q1p {1 / (gd * 0.3162)}
cd1p q1p 0 {gd * 0.3162 / (two_pi * 0.3162e9)}
rd2p bp q2p {1 / (gd * 1.0)}
cd2p q2p 0 {gd * 1.0 / (two_pi * 1e9)}
rd3p bp q3p {1 / (gd * 3.162)}
cd3p q3p 0 {gd * 3.162 / (two_pi * 3.162e9)}
rd4p bp q4p {1 / (gd * 10)}
cd4p q4p 0 {gd * 10 / (two_pi * 10e9)}
rd1n bn q1n {1 / (gd * 0.3162)}
cd1n q1n 0 {gd * 0.3162 / (two_pi * 0.3162e9)}
rd2n bn q2n {1 / (gd * 1.0)}
cd2n q2n 0 {gd * 1.0 / (two_pi * 1e9)}
rd3n bn q3n {1 / (gd * 3.162)}
cd3n q3n 0 {gd * 3.162 / (two_pi * 3.162e9)}
rd4n bn q4n {1 / (gd * 10)}
cd4n q4n 0 {gd * 10 / (two_pi * 10e9)}
.ends channel_section

* the two channels of the lane benches
.subckt channel_7db inp inn outp outn
xch inp inn outp outn channel rskin=37.5 gdiel=0.0107
.ends channel_7db

.subckt channel_9db inp inn outp outn
xch inp inn outp outn channel rskin=48.6 gdiel=0.0139
.ends channel_9db
