// -----------------------------------------------------------------------------
// qtank_seq_cosim.sv    Two-vector sequencer wrapper for Verilator d_cosim
// -----------------------------------------------------------------------------

// vlnggen lists the ports in the order of the generated C++ header, not in
// declaration order, so the sequencer is seen through one input vector and
// one output vector, each MSB first.
module qtank_seq_cosim #(
    parameter int BACKOFF = 16
) (
    input  logic [3:0]  inputs,     // {clk, rst_n, test_en, flag}
    output logic [18:0] outputs     // {qcode, test, kick, hold_rst, cmp_clk, done, error, onset}
);

    qtank_seq #(
        .BACKOFF(BACKOFF)
    ) seq (
        .clk      (inputs[3]),
        .rst_n    (inputs[2]),
        .test_en  (inputs[1]),
        .flag     (inputs[0]),
        .qcode    (outputs[18:13]),
        .test     (outputs[12]),
        .kick     (outputs[11]),
        .hold_rst (outputs[10]),
        .cmp_clk  (outputs[9]),
        .done     (outputs[8]),
        .error    (outputs[7]),
        .onset    (outputs[6:0])
    );

endmodule
