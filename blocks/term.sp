* ============================================================================
* term.sp    100 ohm differential pad termination
* ============================================================================

.subckt term rxp rxn vcm vss

* positive leg, three 5.73 um segments
* 49 ohm leg, heads near 40%, so the spread stays inside 80..120 ohm
xrp1 rxp vcm vss sky130_fd_pr__res_high_po w=5.73 l=1.31
xrp2 rxp vcm vss sky130_fd_pr__res_high_po w=5.73 l=1.31
xrp3 rxp vcm vss sky130_fd_pr__res_high_po w=5.73 l=1.31

* negative leg
xrn1 rxn vcm vss sky130_fd_pr__res_high_po w=5.73 l=1.31
xrn2 rxn vcm vss sky130_fd_pr__res_high_po w=5.73 l=1.31
xrn3 rxn vcm vss sky130_fd_pr__res_high_po w=5.73 l=1.31

* centre tap decoupling
* about 3.7 pF on the tap
xcd1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends term
