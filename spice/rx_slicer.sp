* rx_slicer: interleaved integrators and StrongARM deciders
.subckt rx_slicer inp inn int_a pre_a clk_a int_b pre_b clk_b trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 qa qb vbn vdd vss

* phase a
xia inp inn hold_ap hold_an int_a pre_a vbn vdd vss rx_integrator
xsa hold_ap hold_an clk_a trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 qa qa_b vdd vss strongarm

* phase b
xib inp inn hold_bp hold_bn int_b pre_b vbn vdd vss rx_integrator
xsb hold_bp hold_bn clk_b trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 qb qb_b vdd vss strongarm

.ends rx_slicer
