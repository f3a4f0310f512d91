// -----------------------------------------------------------------------------
// qtank_seq.sv    Test-mode onset search and Q back-off
// -----------------------------------------------------------------------------

module qtank_seq #(
    parameter int BACKOFF       = 16,
    parameter int QUENCH_CYCLES = 2,
    parameter int SETTLE_CYCLES = 4,
    parameter int WAIT_CYCLES   = 24,
    parameter int WINDOW_LOW    = 12,
    parameter int WINDOW_HIGH   = 56
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       flag,
    output logic [5:0] qcode,
    output logic       test,
    output logic       kick,
    output logic       hold_rst,
    output logic       cmp_clk,
    output logic       done,
    output logic       error,
    output logic [6:0] onset
);

    // --- Constants -----------------------------------------------------------

    localparam int FIRST_PHASES  = (QUENCH_CYCLES > SETTLE_CYCLES) ? QUENCH_CYCLES : SETTLE_CYCLES;
    localparam int LONGEST_PHASE = (WAIT_CYCLES > FIRST_PHASES) ? WAIT_CYCLES : FIRST_PHASES;
    localparam int COUNT_WIDTH   = (LONGEST_PHASE > 1) ? $clog2(LONGEST_PHASE) : 1;

    localparam logic [COUNT_WIDTH-1:0] QUENCH_LAST = COUNT_WIDTH'(QUENCH_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] WAIT_LAST   = COUNT_WIDTH'(WAIT_CYCLES - 1);

    localparam logic [6:0] BACKOFF_FACTOR = 7'(BACKOFF);
    localparam logic [6:0] ONSET_LOW      = 7'(WINDOW_LOW);
    localparam logic [6:0] ONSET_HIGH     = 7'(WINDOW_HIGH);
    localparam logic [6:0] ONSET_NONE     = 7'd64;

    typedef enum logic [2:0] {
        IDLE,
        QUENCH,
        SETTLE,
        KICK,
        LISTEN,
        STROBE,
        SAMPLE
    } phase_t;

    // --- State ---------------------------------------------------------------

    phase_t                 phase,        phase_next;
    logic [COUNT_WIDTH-1:0] count,        count_next;
    logic [5:0]             trial_bit,    trial_bit_next;
    logic [5:0]             approx,       approx_next;
    logic                   zero_trip,    zero_trip_next;
    logic                   test_en_last;
    logic                   completed,    completed_next;
    logic [5:0]             result,       result_next;
    logic                   error_next;
    logic [6:0]             onset_next;

    // --- Result of a finished search -----------------------------------------

    logic [6:0]  found_onset;
    logic [13:0] backoff_product;
    logic [8:0]  backoff_step;
    logic [5:0]  backoff_code;
    logic        search_failed;

    always_comb begin
        found_onset     = {1'b0, approx_next} + 7'd1;
        backoff_product = found_onset * BACKOFF_FACTOR;
        backoff_step    = 9'(backoff_product >> 5);
        backoff_code    = 6'(found_onset - 7'(backoff_step));
        search_failed   = zero_trip_next
                          || (found_onset == ONSET_NONE)
                          || (found_onset < ONSET_LOW)
                          || (found_onset > ONSET_HIGH)
                          || (backoff_step == 9'd0);
    end

    // --- Next state ----------------------------------------------------------

    always_comb begin
        phase_next     = phase;
        count_next     = count;
        trial_bit_next = trial_bit;
        approx_next    = approx;
        zero_trip_next = zero_trip;
        completed_next = completed;
        result_next    = result;
        error_next     = error;
        onset_next     = onset;

        if (phase == IDLE) begin
            if (test_en && !test_en_last) begin
                phase_next     = QUENCH;
                count_next     = QUENCH_LAST;
                trial_bit_next = 6'd0;
                approx_next    = 6'd0;
                zero_trip_next = 1'b0;
            end
        end else if (!test_en) begin
            // Abort: the latched code and results stay as they were.
            phase_next = IDLE;
        end else begin
            case (phase)
                QUENCH:
                    if (count == '0) begin
                        phase_next = SETTLE;
                        count_next = SETTLE_LAST;
                    end else begin
                        count_next = count - 1'b1;
                    end

                SETTLE:
                    if (count == '0) begin
                        phase_next = KICK;
                    end else begin
                        count_next = count - 1'b1;
                    end

                KICK: begin
                    phase_next = LISTEN;
                    count_next = WAIT_LAST;
                end

                LISTEN:
                    if (count == '0) begin
                        phase_next = STROBE;
                    end else begin
                        count_next = count - 1'b1;
                    end

                STROBE:
                    phase_next = SAMPLE;

                SAMPLE: begin
                    // The comparator decided during the strobe cycle, so flag has
                    // been stable for a whole cycle when it is taken here.
                    if (trial_bit == 6'd0) begin
                        zero_trip_next = flag;
                    end else if (!flag) begin
                        approx_next = approx | trial_bit;
                    end

                    if (trial_bit == 6'd1) begin
                        phase_next     = IDLE;
                        completed_next = 1'b1;
                        onset_next     = found_onset;
                        error_next     = search_failed;
                        result_next    = search_failed ? 6'd0 : backoff_code;
                    end else begin
                        phase_next     = QUENCH;
                        count_next     = QUENCH_LAST;
                        trial_bit_next = (trial_bit == 6'd0) ? 6'b100000 : (trial_bit >> 1);
                    end
                end

                default:
                    phase_next = IDLE;
            endcase
        end
    end

    // --- Registers -----------------------------------------------------------

    // Every output is a flop loaded from the next phase, so the strobe, kick and
    // DAC code never glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            count        <= '0;
            trial_bit    <= 6'd0;
            approx       <= 6'd0;
            zero_trip    <= 1'b0;
            test_en_last <= 1'b0;
            completed    <= 1'b0;
            result       <= 6'd0;
            qcode        <= 6'd0;
            test         <= 1'b0;
            kick         <= 1'b0;
            hold_rst     <= 1'b0;
            cmp_clk      <= 1'b0;
            done         <= 1'b0;
            error        <= 1'b0;
            onset        <= 7'd0;
        end else begin
            phase        <= phase_next;
            count        <= count_next;
            trial_bit    <= trial_bit_next;
            approx       <= approx_next;
            zero_trip    <= zero_trip_next;
            test_en_last <= test_en;
            completed    <= completed_next;
            result       <= result_next;
            error        <= error_next;
            onset        <= onset_next;

            test         <= (phase_next != IDLE);
            kick         <= (phase_next == KICK);
            hold_rst     <= (phase_next == QUENCH) || (phase_next == SETTLE);
            cmp_clk      <= (phase_next == STROBE);
            done         <= completed_next && (phase_next == IDLE);

            case (phase_next)
                IDLE:    qcode <= result_next;
                QUENCH:  qcode <= 6'd0;
                default: qcode <= approx_next | trial_bit_next;
            endcase
        end
    end

endmodule
