* ============================================================================
* slip_detect.sp    window comparator flagging vctrl near a rail
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt slip_detect_inv a y vdd vss wn=0.42 wp=0.84
xmn      y       a        vss    vss  sky130_fd_pr__nfet_01v8 w={wn}  l=0.15  ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp      y       a        vdd    vdd  sky130_fd_pr__pfet_01v8 w={wp}  l=0.15  ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends slip_detect_inv

.subckt slip_detect_nand2 a b y vdd vss
xmna     y       a        mid    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ two in series
xmnb     mid     b        vss    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ two in series
xmpa     y       a        vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum
xmpb     y       b        vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum
.ends slip_detect_nand2

* 50 kohm unit of the threshold ladder
.subckt slip_detect_unit a b vss
xr       a       b        vss  sky130_fd_pr__res_high_po w=0.35 l=50                                   $ units keep the ratio free of the heads
.ends slip_detect_unit

* ----------------------------------------------------------------------------
* Window comparator
* ----------------------------------------------------------------------------

.subckt slip_detect vctrl en slip vdd vss

* enable
xenb     en      enb      vdd vss slip_detect_inv

* thresholds at 1/12 and 11/12 of the supply
* The ladder is a ratio of equal units, so the trips stay a fixed share of
* the supply, 0.15 V at 1.8 V.
xlt      vdd     vhi      vss  slip_detect_unit
xl1      vhi     l1       vss  slip_detect_unit
xl2      l1      l2       vss  slip_detect_unit
xl3      l2      l3       vss  slip_detect_unit
xl4      l3      l4       vss  slip_detect_unit
xl5      l4      l5       vss  slip_detect_unit
xl6      l5      l6       vss  slip_detect_unit
xl7      l6      l7       vss  slip_detect_unit
xl8      l7      l8       vss  slip_detect_unit
xl9      l8      l9       vss  slip_detect_unit
xl10     l9      vlo      vss  slip_detect_unit
xlb      vlo     lsw      vss  slip_detect_unit
xmlsw    lsw     en       vss    vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ about 1 kohm, 2% of the bottom unit
xclo     vss     vlo      vss    vss  sky130_fd_pr__nfet_01v8 w=2     l=2     ad=0.58    as=0.58    pd=4.58   ps=4.58   $ about 50 fF against kickback
xchi     vdd     vhi      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=2     ad=0.58    as=0.58    pd=4.58   ps=4.58   $ about 50 fF against kickback

* bias, about 2.5 uA a branch
xrb      vdd     rbm      vss  sky130_fd_pr__res_high_po w=0.35 l=500                                  $ about 500 kohm
xmbsw    rbm     en       nb     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ enable switch
xmbn     nb      nb       vss    vss  sky130_fd_pr__nfet_01v8 w=0.5   l=2     ad=0.145   as=0.145   pd=1.58   ps=1.58   $ long, for matched mirrors
xmbm     pb      nb       vss    vss  sky130_fd_pr__nfet_01v8 w=0.5   l=2     ad=0.145   as=0.145   pd=1.58   ps=1.58   $ feeds the p diode
xmbp     pb      pb       vdd    vdd  sky130_fd_pr__pfet_01v8 w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   $ long, for matched mirrors
xmbpo    pb      en       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ p mirrors off
xmbno    nb      enb      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ n mirrors off

* low side: p pair, flags vctrl under vlo
xmtl     tl      pb       vdd    vdd  sky130_fd_pr__pfet_01v8 w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   $ tail, as the bias
xml1     dl      vctrl    tl     tl   sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ well on the tail, input range to 0 V
xml2     ol      vlo      tl     tl   sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ well on the tail, input range to 0 V
xmld     dl      dl       vss    vss  sky130_fd_pr__nfet_01v8 w=0.5   l=2     ad=0.145   as=0.145   pd=1.58   ps=1.58   $ mirror
xmlm     ol      dl       vss    vss  sky130_fd_pr__nfet_01v8 w=0.5   l=2     ad=0.145   as=0.145   pd=1.58   ps=1.58   $ mirror
xmlg     fl      ol       vss    vss  sky130_fd_pr__nfet_01v8 w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   $ twice the mirror, balances the load
xmll     fl      pb       vdd    vdd  sky130_fd_pr__pfet_01v8 w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   $ load, as the bias
xmlo     fl      enb      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ no flag when off

* high side: n pair behind n followers, flags vctrl over vhi
* The followers shift both inputs down by one vgs, because a p mirror
* over an n pair at 1.65 V has no headroom with the kit's p thresholds.
xmfc     vdd     vctrl    sc     vss  sky130_fd_pr__nfet_01v8 w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ same as the pair
xmfr     vdd     vhi      sr     vss  sky130_fd_pr__nfet_01v8 w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ same as the pair
xmfcl    sc      nb       vss    vss  sky130_fd_pr__nfet_01v8 w=0.5   l=2     ad=0.145   as=0.145   pd=1.58   ps=1.58   $ follower load, as the bias
xmfrl    sr      nb       vss    vss  sky130_fd_pr__nfet_01v8 w=0.5   l=2     ad=0.145   as=0.145   pd=1.58   ps=1.58   $ follower load, as the bias
xmth     th      nb       vss    vss  sky130_fd_pr__nfet_01v8 w=0.5   l=2     ad=0.145   as=0.145   pd=1.58   ps=1.58   $ tail, as the bias
xmh1     dh      sc       th     vss  sky130_fd_pr__nfet_01v8 w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xmh2     oh      sr       th     vss  sky130_fd_pr__nfet_01v8 w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xmhd     dh      dh       vdd    vdd  sky130_fd_pr__pfet_01v8 w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   $ mirror
xmhm     oh      dh       vdd    vdd  sky130_fd_pr__pfet_01v8 w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   $ mirror
xmhg     fh      oh       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=2     ad=0.58    as=0.58    pd=4.58   ps=4.58   $ twice the mirror, balances the load
xmhl     fh      nb       vss    vss  sky130_fd_pr__nfet_01v8 w=0.5   l=2     ad=0.145   as=0.145   pd=1.58   ps=1.58   $ load, as the bias
xmho     fh      en       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ no flag when off

* output
* fl is high and fh low on a flag
xil      fl      flb      vdd vss slip_detect_inv
xany     flb     fh       flag   vdd vss slip_detect_nand2
xgate    flag    en       slipb  vdd vss slip_detect_nand2
xout     slipb   slip     vdd vss slip_detect_inv wn=1 wp=2

* wires
cw_vctrl vctrl   vss      5f                                                       $ 50 um met2 from the loop filter
cw_slip  slip    vss      20f                                                      $ 200 um met2 to the control domain
.ends slip_detect
