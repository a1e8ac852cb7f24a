* ============================================================================
* div4_load.spice   counter clock input as the div4 load
* ============================================================================

.subckt div4_load in VDD VSS

* flop clock pins
* The synthesized counter (make counter, build/counter/freq_counter.json)
* puts these pins on clk_div: count bit 0 and the two gate synchroniser
* flops. Each capacitor is the pin's capacitance in the typical Liberty file
* (sg13g2_stdcell_typ_1p20V_25C.lib), and tests/test_div4_load.py checks
* the table below against the netlist and the Liberty file.
*   cell              pin   count   fF each
*   sg13g2_dfrbpq_1   CLK   3       2.770
Cpin1   in   VSS  2.770f
Cpin2   in   VSS  2.770f
Cpin3   in   VSS  2.770f

* clk_div wire
* The routed counter of make counter-flow has 13.2 fF of wiring from its
* clk_div pin to these flops (pin net and clock tree nets of 6_final.spef),
* rounded up here. The route from cml_to_cmos to the counter's pin is
* drawn only when the macro is assembled.
Cwire   in   VSS  15f

.ends div4_load
