* ============================================================================
* harmonic_detect.sp    flags a line delay over about 1.5 periods
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt harmonic_detect_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xmn      y       a        vss    vss  sky130_fd_pr__nfet_01v8 w={wn}  l={l}   ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp      y       a        vdd    vdd  sky130_fd_pr__pfet_01v8 w={wp}  l={l}   ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends harmonic_detect_inv

* input a sits next to the output
.subckt harmonic_detect_nor2 a b y vdd vss wn=0.42 wp=1.68
xmna     y       a        vss    vss  sky130_fd_pr__nfet_01v8 w={wn}  l=0.15  ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb     y       b        vss    vss  sky130_fd_pr__nfet_01v8 w={wn}  l=0.15  ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpb     mid     b        vdd    vdd  sky130_fd_pr__pfet_01v8 w={wp}  l=0.15  ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpa     y       a        mid    vdd  sky130_fd_pr__pfet_01v8 w={wp}  l=0.15  ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends harmonic_detect_nor2

* input a sits next to the output, c next to the rail
.subckt harmonic_detect_nor3 a b c y vdd vss wn=0.42 wp=2.52
xmna     y       a        vss    vss  sky130_fd_pr__nfet_01v8 w={wn}  l=0.15  ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb     y       b        vss    vss  sky130_fd_pr__nfet_01v8 w={wn}  l=0.15  ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc     y       c        vss    vss  sky130_fd_pr__nfet_01v8 w={wn}  l=0.15  ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpc     mid2    c        vdd    vdd  sky130_fd_pr__pfet_01v8 w={wp}  l=0.15  ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb     mid1    b        mid2   vdd  sky130_fd_pr__pfet_01v8 w={wp}  l=0.15  ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpa     y       a        mid1   vdd  sky130_fd_pr__pfet_01v8 w={wp}  l=0.15  ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends harmonic_detect_nor3

.subckt harmonic_detect_nand2 a b y vdd vss
xmna     y       a        mid    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ two in series
xmnb     mid     b        vss    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ two in series
xmpa     y       a        vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum
xmpb     y       b        vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum
.ends harmonic_detect_nand2

* 50 kohm unit of the threshold ladder
.subckt harmonic_detect_unit a b vss
xr       a       b        vss  sky130_fd_pr__res_high_po w=0.35 l=50                                   $ units keep the ratio free of the heads
.ends harmonic_detect_unit

* ----------------------------------------------------------------------------
* Rising-edge pulse
* ----------------------------------------------------------------------------

* Every tap gets this stage, used or not, so the five taps carry the same
* load. The tap sees the minimum inverter alone; all else hangs behind it.
.subckt harmonic_detect_edge tap pulse vdd vss
xin      tap     tapb     vdd vss harmonic_detect_inv                         $ minimum, one small load more on each tap
xd1      tapb    d1       vdd vss harmonic_detect_inv l=0.3                   $ long, sets the pulse width
xd2      d1      d2       vdd vss harmonic_detect_inv l=0.3                   $ long, sets the pulse width
xd3      d2      late     vdd vss harmonic_detect_inv l=0.3                   $ long, sets the pulse width
xpulse   tapb    late     pulse  vdd vss harmonic_detect_nor2                 $ drives one latch input
.ends harmonic_detect_edge

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------

.subckt harmonic_detect tap0 tap1 dummy2 dummy3 dummy4 en flag vdd vss

* enable
xenb     en      enb      vdd vss harmonic_detect_inv                         $ minimum, static

* edge pulses, tap 0 and tap 1 used
xedge0   tap0    set      vdd vss harmonic_detect_edge                        $ the same stage on every tap
xedge1   tap1    reset    vdd vss harmonic_detect_edge                        $ the same stage on every tap
xedge2   dummy2  spare2   vdd vss harmonic_detect_edge                        $ the same stage on every tap
xedge3   dummy3  spare3   vdd vss harmonic_detect_edge                        $ the same stage on every tap
xedge4   dummy4  spare4   vdd vss harmonic_detect_edge                        $ the same stage on every tap

* set-reset latch, high from tap 0 to tap 1
* Its high time is D/4 modulo the period whatever the reference duty. Both
* gates are three-input so set and reset see the same gate; the spare input
* of the set side is tied off.
xlq      reset   qb       enb    q      vdd vss harmonic_detect_nor3          $ minimum n, p three times for the stack
xlqb     set     q        vss    qb     vdd vss harmonic_detect_nor3          $ same as xlq

* filter drivers
* q is high one gate delay short of D/4, qb low one gate delay long, so
* the filter takes both and the gate delay cancels in the mean.
xdq      q       qi       vdd vss harmonic_detect_inv                         $ minimum, loads q as xdqb loads qb
xdqo     qi      high     vdd vss harmonic_detect_inv                         $ minimum, 100 kohm load
xdqb     qb      lowb     vdd vss harmonic_detect_inv                         $ minimum, 100 kohm load

* filter, poles near 2.5 and 10 ns
xrh      high    f1       vss  sky130_fd_pr__res_high_po w=0.35 l=100                                  $ about 100 kohm, with xrl 50 kohm
xrl      lowb    f1       vss  sky130_fd_pr__res_high_po w=0.35 l=100                                  $ equal to xrh, so the mean is exact
xc1      f1      vss      sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                           $ about 0.1 pF
xr2      f1      f2       vss  sky130_fd_pr__res_high_po w=0.35 l=100                                  $ about 100 kohm
xc2      f2      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                           $ about 0.05 pF
xmc1     f1      enb      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ empties the filter while off
xmc2     f2      enb      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ empties the filter while off

* threshold at 5/14 of the supply, a duty of 0.357 or 1.43 periods
xlt      vdd     l1       vss  harmonic_detect_unit
xl1      l1      l2       vss  harmonic_detect_unit
xl2      l2      l3       vss  harmonic_detect_unit
xl3      l3      l4       vss  harmonic_detect_unit
xl4      l4      l5       vss  harmonic_detect_unit
xl5      l5      l6       vss  harmonic_detect_unit
xl6      l6      l7       vss  harmonic_detect_unit
xl7      l7      l8       vss  harmonic_detect_unit
xl8      l8      vth      vss  harmonic_detect_unit
xl9      vth     l10      vss  harmonic_detect_unit
xl10     l10     l11      vss  harmonic_detect_unit
xl11     l11     l12      vss  harmonic_detect_unit
xl12     l12     l13      vss  harmonic_detect_unit
xlb      l13     vss      vss  harmonic_detect_unit
xcth     vss     vth      vss    vss  sky130_fd_pr__nfet_01v8 w=4     l=4     ad=1.16    as=1.16    pd=8.58   ps=8.58   $ about 130 fF, the pair kicks it as it flips

* bias, about 4 uA a branch
xrb      vdd     rbm      vss  sky130_fd_pr__res_high_po w=0.35 l=250                                  $ about 250 kohm
xmbsw    rbm     en       nb     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ enable switch
xmbn     nb      nb       vss    vss  sky130_fd_pr__nfet_01v8 w=0.5   l=2     ad=0.145   as=0.145   pd=1.58   ps=1.58   $ long, for matched mirrors
xmbm     pb      nb       vss    vss  sky130_fd_pr__nfet_01v8 w=0.5   l=2     ad=0.145   as=0.145   pd=1.58   ps=1.58   $ feeds the p diode
xmbp     pb      pb       vdd    vdd  sky130_fd_pr__pfet_01v8 w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   $ long, for matched mirrors
xmbpo    pb      en       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ p mirrors off
xmbno    nb      enb      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ n mirrors off

* comparator: p pair, pulls fo low on f2 over vth
* f2 sits on the diode side, so fo falls only once the mirror carries
* current; the other way round the load won the race as the bias came up,
* and the flag rose for 6 ns during a relock (ss, 125 C). The pair is
* low-threshold. The inputs sit near a third of the supply, and
* at ss, -40 C a standard p pair there left its tail in triode and the
* flag stayed low with f2 50 mV over vth.
xmt      tail    pb       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=2     ad=0.58    as=0.58    pd=4.58   ps=4.58   $ tail, twice the bias for slew
xmi1     dm      f2       tail   tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58   $ large, for a few mV of offset
xmi2     om      vth      tail   tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58   $ large, for a few mV of offset
xmmd     dm      dm       vss    vss  sky130_fd_pr__nfet_01v8 w=0.5   l=1     ad=0.145   as=0.145   pd=1.58   ps=1.58   $ mirror, small so om slews fast
xmmo     om      dm       vss    vss  sky130_fd_pr__nfet_01v8 w=0.5   l=1     ad=0.145   as=0.145   pd=1.58   ps=1.58   $ mirror, small so om slews fast
xmg      fo      om       vss    vss  sky130_fd_pr__nfet_01v8 w=1     l=1     ad=0.29    as=0.29    pd=2.58   ps=2.58   $ twice the mirror, balances the load
xml      fo      pb       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=2     ad=0.58    as=0.58    pd=4.58   ps=4.58   $ load, as the tail
xmlo     fo      en       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ no flag when off

* output enable, some 30 ns after en
* The bias takes up to 20 ns to come up after en rises (ss, 125 C), and
* meanwhile fo floats; the flag waits for it. en low clears the delay at
* once.
xrd      en      late     vss  sky130_fd_pr__res_high_po w=0.35 l=400                                  $ about 400 kohm
xcd      vss     late     vss    vss  sky130_fd_pr__nfet_01v8 w=4     l=4     ad=1.16    as=1.16    pd=8.58   ps=8.58   $ about 130 fF, 50 ns with xrd
xmdc     late    enb      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ clears the delay while off
xld      late    lateb    vdd vss harmonic_detect_inv                         $ minimum, slow input
xldo     lateb   ready    vdd vss harmonic_detect_inv                         $ minimum, static

* output, fo low on a flag
xfo      fo      fob      vdd vss harmonic_detect_inv                         $ minimum, static
xgate    fob     ready    flagb  vdd vss harmonic_detect_nand2                $ static
xout     flagb   flag     vdd vss harmonic_detect_inv wn=1 wp=2               $ drives the slip gate and 100 um of wire

* wires
cw_flag  flag    vss      10f                                                      $ 100 um met2 to the slip gate
.ends harmonic_detect
