* ============================================================================
* bias.sp    reference diode and input common-mode divider
* ============================================================================

.subckt bias iref en vbn vcm vdd vss

* enable inverter
* minimum inverter, static control
xmip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode
* series gate keeps iref off vbn when disabled
xmsw iref en  vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit device: 20 uA sets vbn
xmd  vbn  vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* disabled: sink iref and ground vbn
xmpi iref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpv vbn  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbn decoupling
* 0.2 pF against kicks from the mirror gates
xcb  vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 300 um met2 to the CTLE and the DACs
cw_vbn vbn vss 30f

* vcm divider, 2/3 of vdd
* six equal 3k units: two above vcm, four below, so the ratio is set by count
xrt1 vdd  vt1  vss sky130_fd_pr__res_high_po w=1 l=8.0
xrt2 vt1  vcm  vss sky130_fd_pr__res_high_po w=1 l=8.0
xrb1 vcm  vb1  vss sky130_fd_pr__res_high_po w=1 l=8.0
xrb2 vb1  vb2  vss sky130_fd_pr__res_high_po w=1 l=8.0
xrb3 vb2  vb3  vss sky130_fd_pr__res_high_po w=1 l=8.0
xrb4 vb3  vfoot vss sky130_fd_pr__res_high_po w=1 l=8.0
* footer: under 1% of the lower leg
xmf  vfoot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vcm decoupling
* 1.8 pF: with the 4k divider, a corner near 20 MHz
xcv1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 150 um met3 to the termination tap
cw_vcm vcm vss 15f

.ends bias
