* ============================================================================
* div4_load.spice   counter clock input as the div4 load
* ============================================================================
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt div4_load in VDD VSS

* clock-root buffer
Xroot   tree in   VDD VSS  sg13g2_buf_8
Ctree   tree VSS  20f

* flop clock pins
* 27 x 2.80 fF, the CLK capacitance of sg13g2_dfrbp_1 in the typical Liberty
* (1.20 V, 25 C). The pins sit on the div4 net itself, not behind the buffer,
* so the load also covers a netlist that hangs the flops directly on clk_div.
Cpins   in   VSS  75.6f

* clk_div wire
Cwire   in   VSS  15f

.ends div4_load
