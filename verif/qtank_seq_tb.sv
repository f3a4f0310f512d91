// -----------------------------------------------------------------------------
// qtank_seq_tb.sv    Self-checking testbench for the test sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// --- One sequencer with its resonator and protocol monitor -------------------

module qtank_seq_lane #(
    parameter int BACKOFF     = 8,
    parameter bit USE_DEFAULT = 1'b0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [7:0] onset_code,
    input  logic       stuck_high,
    input  logic       trip_first,
    output logic [5:0] qcode,
    output logic       test,
    output logic       kick,
    output logic       hold_rst,
    output logic       cmp_clk,
    output logic       done,
    output logic       error,
    output logic [6:0] onset,
    output int         kicks,
    output int         violations
);

    localparam int QUENCH_CYCLES = 2;
    localparam int SETTLE_CYCLES = 4;
    localparam int WAIT_CYCLES   = 24;

    logic  flag;
    string first_violation;

    if (USE_DEFAULT) begin : default_backoff
        qtank_seq dut (
            .clk(clk), .rst_n(rst_n), .test_en(test_en), .flag(flag),
            .qcode(qcode), .test(test), .kick(kick), .hold_rst(hold_rst),
            .cmp_clk(cmp_clk), .done(done), .error(error), .onset(onset)
        );
    end else begin : set_backoff
        qtank_seq #(.BACKOFF(BACKOFF)) dut (
            .clk(clk), .rst_n(rst_n), .test_en(test_en), .flag(flag),
            .qcode(qcode), .test(test), .kick(kick), .hold_rst(hold_rst),
            .cmp_clk(cmp_clk), .done(done), .error(error), .onset(onset)
        );
    end

    qtank_resonator_model resonator (
        .qcode(qcode), .test(test), .kick(kick), .hold_rst(hold_rst),
        .cmp_clk(cmp_clk), .onset_code(onset_code), .stuck_high(stuck_high),
        .trip_first(trip_first), .flag(flag)
    );

    // --- Protocol monitor, sampled mid-cycle ---------------------------------

    int         hold_run   = 0;
    int         since_kick = -1;
    logic [5:0] trial_code = 6'd0;

    initial begin
        kicks           = 0;
        violations      = 0;
        first_violation = "";
    end

    task automatic violation(input string what);
        if (first_violation == "")
            first_violation = what;
        violations++;
    endtask

    always @(negedge clk) begin
        if (!rst_n || !test) begin
            if (rst_n && (kick || hold_rst || cmp_clk))
                violation("trial signal while test is low");
            hold_run   = 0;
            since_kick = -1;
        end else begin
            if (done)
                violation("done high during a search");

            if (hold_rst) begin
                if (kick || cmp_clk)
                    violation("kick or strobe during hold reset");
                if (since_kick >= 0)
                    violation("hold reset before the flag was taken");
                if (hold_run < QUENCH_CYCLES) begin
                    if (qcode != 6'd0)
                        violation("code not 0 during the quench");
                end else if (hold_run == QUENCH_CYCLES) begin
                    trial_code = qcode;
                end else if (qcode != trial_code) begin
                    violation("code moved during settling");
                end
                hold_run++;
            end else if (kick) begin
                if (hold_run != QUENCH_CYCLES + SETTLE_CYCLES)
                    violation("quench or settling length");
                if (qcode != trial_code || cmp_clk)
                    violation("code or strobe wrong at the kick");
                hold_run   = 0;
                since_kick = 0;
                kicks++;
            end else if (since_kick >= 0) begin
                since_kick++;
                if (qcode != trial_code)
                    violation("code moved before the flag was taken");
                if (cmp_clk != (since_kick == WAIT_CYCLES + 1))
                    violation("comparator strobe timing");
                if (since_kick == WAIT_CYCLES + 2)
                    since_kick = -1;
            end else begin
                violation("test high outside a trial");
            end
        end
    end

endmodule

// --- Testbench top ------------------------------------------------------------

module qtank_seq_tb;

    localparam int LANES         = 3;
    localparam int WINDOW_LOW    = 12;
    localparam int WINDOW_HIGH   = 56;
    localparam int TRIAL_CYCLES  = 2 + 4 + 1 + 24 + 1 + 1;
    localparam int SEARCH_CYCLES = 7 * TRIAL_CYCLES;
    localparam int NEVER         = 64;

    logic       clk        = 1'b0;
    logic       rst_n      = 1'b0;
    logic       test_en    = 1'b0;
    logic [7:0] onset_code = 8'd64;
    logic       stuck_high = 1'b0;
    logic       trip_first = 1'b0;

    logic [5:0] qcode      [LANES];
    logic       test       [LANES];
    logic       kick       [LANES];
    logic       hold_rst   [LANES];
    logic       cmp_clk    [LANES];
    logic       done       [LANES];
    logic       error      [LANES];
    logic [6:0] onset      [LANES];
    int         kicks      [LANES];
    int         violations [LANES];

    // Latched results that each lane must hold between searches
    int         held_code  [LANES];
    int         held_onset [LANES];
    bit         held_error [LANES];
    bit         held_done  [LANES];

    int         kicks_before      [LANES];
    int         violations_before [LANES];

    int         failures = 0;
    int         cases    = 0;

    always #10 clk = ~clk;

    // --- Lanes ---------------------------------------------------------------

    qtank_seq_lane #(.BACKOFF(16), .USE_DEFAULT(1'b1)) lane_default (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .onset_code(onset_code),
        .stuck_high(stuck_high), .trip_first(trip_first),
        .qcode(qcode[0]), .test(test[0]), .kick(kick[0]), .hold_rst(hold_rst[0]),
        .cmp_clk(cmp_clk[0]), .done(done[0]), .error(error[0]), .onset(onset[0]),
        .kicks(kicks[0]), .violations(violations[0])
    );

    qtank_seq_lane #(.BACKOFF(11)) lane_backoff_11 (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .onset_code(onset_code),
        .stuck_high(stuck_high), .trip_first(trip_first),
        .qcode(qcode[1]), .test(test[1]), .kick(kick[1]), .hold_rst(hold_rst[1]),
        .cmp_clk(cmp_clk[1]), .done(done[1]), .error(error[1]), .onset(onset[1]),
        .kicks(kicks[1]), .violations(violations[1])
    );

    qtank_seq_lane #(.BACKOFF(2)) lane_backoff_2 (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .onset_code(onset_code),
        .stuck_high(stuck_high), .trip_first(trip_first),
        .qcode(qcode[2]), .test(test[2]), .kick(kick[2]), .hold_rst(hold_rst[2]),
        .cmp_clk(cmp_clk[2]), .done(done[2]), .error(error[2]), .onset(onset[2]),
        .kicks(kicks[2]), .violations(violations[2])
    );

    // --- Lane settings -------------------------------------------------------

    // Lane 0 keeps the RTL default, which the reference takes as 16. The two
    // must change together.
    function automatic int backoff(input int lane);
        case (lane)
            0:       return 16;
            1:       return 11;
            default: return 2;
        endcase
    endfunction

    function automatic string lane_name(input int lane);
        case (lane)
            0:       return "default";
            1:       return "backoff 11";
            default: return "backoff 2";
        endcase
    endfunction

    // --- Reference search ----------------------------------------------------

    task automatic reference(input int model_onset, input bit stuck, input bit glitch,
                             input int factor,
                             output int found, output bit failed, output int code);
        int approx;
        int trial;
        int step;
        bit zero_trip;

        zero_trip = stuck || glitch || (model_onset <= 0);
        approx    = 0;
        for (int weight = 32; weight >= 1; weight = weight / 2) begin
            trial = approx + weight;
            if (!(stuck || trial >= model_onset))
                approx = trial;
        end

        found  = approx + 1;
        step   = (found * factor) / 32;
        failed = zero_trip || found == 64 || found < WINDOW_LOW
                 || found > WINDOW_HIGH || step == 0;
        code   = failed ? 0 : found - step;
    endtask

    // --- Checks --------------------------------------------------------------

    function automatic string first_violation(input int lane);
        case (lane)
            0:       return lane_default.first_violation;
            1:       return lane_backoff_11.first_violation;
            default: return lane_backoff_2.first_violation;
        endcase
    endfunction

    task automatic check_lane(input string case_name, input int lane, input bit search_ran);
        string report;
        int    wrong;

        report = "";
        wrong  = 0;

        if (qcode[lane] !== held_code[lane][5:0]) begin
            report = {report, $sformatf(" qcode %0d/%0d", qcode[lane], held_code[lane])};
            wrong++;
        end
        if (onset[lane] !== held_onset[lane][6:0]) begin
            report = {report, $sformatf(" onset %0d/%0d", onset[lane], held_onset[lane])};
            wrong++;
        end
        if (error[lane] !== held_error[lane]) begin
            report = {report, $sformatf(" error %b/%b", error[lane], held_error[lane])};
            wrong++;
        end
        if (done[lane] !== held_done[lane]) begin
            report = {report, $sformatf(" done %b/%b", done[lane], held_done[lane])};
            wrong++;
        end
        if ({test[lane], kick[lane], hold_rst[lane], cmp_clk[lane]} !== 4'b0000) begin
            report = {report, $sformatf(" test/kick/hold_rst/cmp_clk %b%b%b%b",
                                        test[lane], kick[lane], hold_rst[lane], cmp_clk[lane])};
            wrong++;
        end
        if (search_ran && kicks[lane] - kicks_before[lane] != 7) begin
            report = {report, $sformatf(" trials %0d/7", kicks[lane] - kicks_before[lane])};
            wrong++;
        end
        if (violations[lane] != violations_before[lane]) begin
            report = {report, $sformatf(" protocol x%0d (%s)",
                                        violations[lane] - violations_before[lane],
                                        first_violation(lane))};
            wrong++;
        end

        if (wrong > 0) begin
            $display("FAIL %s, lane %s:%s (got/expected)", case_name, lane_name(lane), report);
            failures += wrong;
        end
    endtask

    task automatic snapshot();
        for (int lane = 0; lane < LANES; lane++) begin
            kicks_before[lane]      = kicks[lane];
            violations_before[lane] = violations[lane];
        end
        lane_default.first_violation    = "";
        lane_backoff_11.first_violation = "";
        lane_backoff_2.first_violation  = "";
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // --- Cases ---------------------------------------------------------------

    // A full search, then test_en low again and a second look at the results.
    task automatic search(input string case_name, input int model_onset, input bit stuck,
                          input int low_cycles = 2, input bit glitch = 1'b0);
        cases++;
        onset_code = 8'(model_onset);
        stuck_high = stuck;
        trip_first = glitch;
        snapshot();
        for (int lane = 0; lane < LANES; lane++) begin
            int found;
            bit failed;
            int code;
            reference(model_onset, stuck, glitch, backoff(lane), found, failed, code);
            held_onset[lane] = found;
            held_error[lane] = failed;
            held_code[lane]  = code;
            held_done[lane]  = 1'b1;
        end

        test_en = 1'b1;
        cycles(SEARCH_CYCLES + 2);
        for (int lane = 0; lane < LANES; lane++)
            check_lane(case_name, lane, 1'b1);

        test_en = 1'b0;
        cycles(low_cycles);
        for (int lane = 0; lane < LANES; lane++)
            check_lane({case_name, ", test_en low"}, lane, 1'b1);
    endtask

    // test_en falls after the given number of clock edges of a search.
    task automatic abort(input string case_name, input int model_onset, input int edges);
        cases++;
        onset_code = 8'(model_onset);
        stuck_high = 1'b0;
        trip_first = 1'b0;
        snapshot();

        test_en = 1'b1;
        cycles(edges);
        test_en = 1'b0;

        // test must be low within one cycle
        cycles(1);
        for (int lane = 0; lane < LANES; lane++)
            check_lane($sformatf("%s, abort after %0d cycles", case_name, edges), lane, 1'b0);
        cycles(3);
        for (int lane = 0; lane < LANES; lane++)
            check_lane($sformatf("%s, abort after %0d cycles, later", case_name, edges),
                       lane, 1'b0);
    endtask

    task automatic clear_expected();
        for (int lane = 0; lane < LANES; lane++) begin
            held_code[lane]  = 0;
            held_onset[lane] = 0;
            held_error[lane] = 1'b0;
            held_done[lane]  = 1'b0;
        end
    endtask

    // --- Sequence ------------------------------------------------------------

    initial begin
        clear_expected();
        snapshot();

        // Reset values
        cycles(3);
        rst_n = 1'b1;
        cycles(2);
        cases++;
        for (int lane = 0; lane < LANES; lane++)
            check_lane("after reset", lane, 1'b0);

        // Abort before any result
        abort("first search", 31, 30);

        // Single searches
        search("onset 0",  0,     1'b0);
        search("onset 1",  1,     1'b0);
        search("onset 11", 11,    1'b0);
        search("onset 12", 12,    1'b0);
        search("onset 31", 31,    1'b0);
        search("onset 32", 32,    1'b0);
        search("onset 56", 56,    1'b0);
        search("onset 57", 57,    1'b0);
        search("onset 63", 63,    1'b0);
        search("never",    NEVER, 1'b0);
        search("always",   NEVER, 1'b1);

        // Comparator glitch on the code-0 trial alone
        search("false trip at code 0", 31, 1'b0, 2, 1'b1);

        // Two in a row, one cycle apart
        search("first of two",  31, 1'b0, 1);
        search("second of two", 45, 1'b0);

        // Aborts keep the onset-45 results
        abort("second search", 20, 1);
        abort("second search", 20, 2);
        abort("second search", 20, 3);
        abort("second search", 20, 7);
        abort("second search", 20, 8);
        abort("second search", 20, 56);
        abort("second search", 20, 57);
        abort("second search", 20, 58);
        abort("second search", 20, 200);
        abort("second search", 20, SEARCH_CYCLES - 1);
        abort("second search", 20, SEARCH_CYCLES);

        // Recovery after aborts and after a failed search
        search("after aborts", 20, 1'b0);
        search("failed after good", 60, 1'b0);
        search("good after failed", 40, 1'b0);

        // Back-off code over the window
        for (int code = WINDOW_LOW; code <= WINDOW_HIGH; code++)
            search($sformatf("back-off at onset %0d", code), code, 1'b0);

        // Reset clears a latched result
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(2);
        clear_expected();
        snapshot();
        cases++;
        for (int lane = 0; lane < LANES; lane++)
            check_lane("reset after a search", lane, 1'b0);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
