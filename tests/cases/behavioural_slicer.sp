* ============================================================================
* behavioural_slicer.sp    stand-ins the lane must never hold
* ============================================================================
.subckt behavioural_slicer inp inn clk q vdd vss
bdecide d vss v = v(inp) > v(inn) ? v(vdd) : 0
sample d q clk vss ideal_switch
rload q vss 10k
aflop [clk] [qd] flop_model
xp q clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
