// -----------------------------------------------------------------------------
// qtank_seq_reset_tb.sv    Unknown outputs of the sequencer after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module qtank_seq_reset_tb;

    localparam int OUTPUT_BITS   = 21;
    localparam int SEARCH_CYCLES = 7 * (2 + 4 + 1 + 24 + 1 + 1);

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b0;
    logic       test_en = 1'b0;
    logic       flag    = 1'b0;

    logic [5:0] qcode;
    logic       test;
    logic       kick;
    logic       hold_rst;
    logic       cmp_clk;
    logic       done;
    logic       error;
    logic [6:0] onset;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;

    always #10 clk = ~clk;

    qtank_seq dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .flag(flag),
        .qcode(qcode), .test(test), .kick(kick), .hold_rst(hold_rst),
        .cmp_clk(cmp_clk), .done(done), .error(error), .onset(onset)
    );

    assign outputs = {qcode, test, kick, hold_rst, cmp_clk, done, error, onset};

    // Each bit that is ever x or z counts once.
    task automatic look();
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown[bit_index] = 1'b1;
    endtask

    initial begin
        int count;

        // In reset, with the clock running
        repeat (4) @(negedge clk);
        look();

        // Just after release, then idle cycles
        rst_n = 1'b1;
        #1;
        look();
        repeat (8) begin
            @(negedge clk);
            look();
        end

        // Through one search, which ends in error with flag held low
        test_en = 1'b1;
        repeat (SEARCH_CYCLES + 4) begin
            @(negedge clk);
            look();
        end

        count = 0;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            count += unknown[bit_index];
        if (count > 0)
            $display("unknown output bits: %b (qcode test kick hold_rst cmp_clk done error onset)",
                     unknown);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
