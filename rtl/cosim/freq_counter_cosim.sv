// ============================================================================
// freq_counter_cosim.sv   freq_counter with vector ports for d_cosim
// ============================================================================

// vlnggen reorders the ports of the cosimulated top, so every signal is
// carried in one input and one output vector, most significant bit first.
module freq_counter_cosim (
    input  logic [5:0]  pins_in,
    output logic [20:0] pins_out
);

    freq_counter counter (
        .clk_div (pins_in[5]),
        .clk_ref (pins_in[4]),
        .rst_n   (pins_in[3]),
        .test_en (pins_in[2]),
        .window  (pins_in[1:0]),
        .done    (pins_out[20]),
        .count   (pins_out[19:0])
    );

endmodule
