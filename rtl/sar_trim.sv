// Offset trim search for the limiter, a successive approximation on the 5-bit trim DAC.
// A trim_start pulse sets thalf and tries the code bits from the MSB down, one trial per bit.
// Each trial waits out the pol synchroniser, takes `votes` samples of pol and clears the bit
// when most of them say the output is high. thalf is released at the end and done stays high.
module sar_trim (
    input  logic       clk,
    input  logic       reset,
    input  logic       trim_start,
    input  logic       pol,
    input  logic [5:0] votes,
    output logic [4:0] code,
    output logic       thalf,
    output logic       done
);

    typedef enum logic [1:0] {IDLE, SETTLE, VOTE} state_t;

    localparam logic [4:0] ZERO_CODE = 5'b10000;
    localparam logic [1:0] SETTLE_LAST = 2'd1;

    state_t     state;
    logic       pol_meta, pol_sync;
    logic       start_seen;
    logic [2:0] bit_index;
    logic [1:0] wait_count;
    logic [5:0] sample_count;
    logic [5:0] high_count;
    logic [5:0] vote_target;
    logic       sample_high;
    logic [6:0] high_total;
    logic       decide;
    logic       output_high;

    // pol synchroniser
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            pol_meta <= 1'b0;
            pol_sync <= 1'b0;
        end else begin
            pol_meta <= pol;
            pol_sync <= pol_meta;
        end
    end

    // majority of the samples, counting the one taken at the deciding edge
    assign vote_target = (votes == 6'd0) ? 6'd1 : votes;
    assign sample_high = pol_sync;
    assign decide = (state == VOTE) && (sample_count + 6'd1 == vote_target);
    assign high_total = {1'b0, high_count} + {6'd0, sample_high};
    assign output_high = {high_total, 1'b0} > {2'b00, vote_target};

    // The reset is asynchronous so that the DAC sits at its zero code as soon as reset is
    // asserted, before the tester starts the trim clock.
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state        <= IDLE;
            code         <= ZERO_CODE;
            thalf        <= 1'b0;
            done         <= 1'b0;
            start_seen   <= 1'b0;
            bit_index    <= 3'd4;
            wait_count   <= 2'd0;
            sample_count <= 6'd0;
            high_count   <= 6'd0;
        end else begin
            start_seen <= trim_start;

            case (state)
                IDLE: begin
                    if (trim_start && !start_seen) begin
                        state      <= SETTLE;
                        code       <= ZERO_CODE;
                        thalf      <= 1'b1;
                        done       <= 1'b0;
                        bit_index  <= 3'd4;
                        wait_count <= 2'd0;
                    end
                end

                SETTLE: begin
                    wait_count <= wait_count + 2'd1;
                    if (wait_count == SETTLE_LAST) begin
                        state        <= VOTE;
                        sample_count <= 6'd0;
                        high_count   <= 6'd0;
                    end
                end

                VOTE: begin
                    sample_count <= sample_count + 6'd1;
                    high_count   <= high_count + {5'd0, sample_high};
                    if (decide) begin
                        // output high means the correction is too large
                        if (output_high)
                            code[bit_index] <= 1'b0;

                        if (bit_index == 3'd0) begin
                            state <= IDLE;
                            thalf <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            code[bit_index - 3'd1] <= 1'b1;
                            bit_index  <= bit_index - 3'd1;
                            wait_count <= 2'd0;
                            state      <= SETTLE;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
