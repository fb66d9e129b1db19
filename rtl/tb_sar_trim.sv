// Self-checking bench for sar_trim around a behavioural limiter and trim DAC.
`timescale 1ns / 1ps

module tb_sar_trim;

    // all levels in uV referred to the limiter input
    localparam int LSB_UV = 1500;
    localparam int HALF_UV = 750;
    localparam int STEP_UV = 100;
    localparam int SWEEP_UV = 24000;
    localparam int NOISE_UV = 320;
    localparam int MISS_UV = 1000;
    localparam int TIMEOUT_CYCLES = 2000;
    localparam int BITS = 5;
    localparam int SYNC_CYCLES = 2;

    logic       clk = 1'b0;
    logic       reset = 1'b0;
    logic       trim_start = 1'b0;
    logic       pol = 1'b0;
    logic [5:0] votes = 6'd1;
    logic [4:0] code;
    logic       thalf;
    logic       done;

    int failures = 0;
    int unknown_outputs = 0;
    int offset_uv = 0;
    int noise_sigma_uv = 0;
    int seed = 20261219;
    int misses = 0;
    int thalf_low_trials = 0;
    int in_range = 0;

    sar_trim dut (.*);

    always #10 clk = ~clk;

    function automatic int correction_uv(input logic [4:0] trial_code, input logic trial_thalf);
        return (int'(trial_code) - 16) * LSB_UV - (trial_thalf ? HALF_UV : 0);
    endfunction

    // limiter model: offset_uv is the correction that nulls the limiter, and pol is high when the
    // DAC gives more than that; the noise is drawn afresh for every clock
    always @(negedge clk) begin
        int noise_uv;
        noise_uv = (noise_sigma_uv > 0) ? $dist_normal(seed, 0, noise_sigma_uv) : 0;
        pol <= (correction_uv(code, thalf) + noise_uv > offset_uv);
        if (trim_start === 1'b0 && !done && thalf === 1'b0 && dut.state != dut.IDLE)
            thalf_low_trials++;
    end

    task automatic check_known(input string where);
        if ((^{code, thalf, done}) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output %s: code %b thalf %b done %b", where, code, thalf, done);
        end
    endtask

    task automatic apply_reset();
        reset = 1'b1;
        #1;
        check_known("during reset");
        if (code !== 5'b10000 || thalf !== 1'b0 || done !== 1'b0) begin
            failures++;
            $display("reset state wrong: code %b thalf %b done %b", code, thalf, done);
        end
        @(negedge clk);
        reset = 1'b0;
        check_known("after reset");
    endtask

    task automatic run_search(output logic [4:0] final_code, output logic timed_out);
        int cycles;
        @(negedge clk);
        trim_start = 1'b1;
        @(negedge clk);
        trim_start = 1'b0;
        if (thalf !== 1'b1) begin
            failures++;
            $display("thalf not set at the start of the search");
        end
        cycles = 0;
        while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        timed_out = (done !== 1'b1);
        final_code = code;

        // each bit waits out the pol synchroniser and then takes exactly `votes` samples
        if (!timed_out && cycles != BITS * (SYNC_CYCLES + int'(votes))) begin
            failures++;
            $display("search with %0d votes took %0d clock periods, not %0d", votes, cycles,
                     BITS * (SYNC_CYCLES + int'(votes)));
        end
    endtask

    task automatic sweep(input int vote_count, input int sigma_uv);
        logic [4:0] final_code;
        logic       timed_out;
        int         residual_uv;
        int         expected;
        votes = vote_count[5:0];
        noise_sigma_uv = sigma_uv;
        for (offset_uv = -SWEEP_UV; offset_uv <= SWEEP_UV; offset_uv += STEP_UV) begin
            run_search(final_code, timed_out);
            check_known("after a search");
            residual_uv = correction_uv(final_code, 1'b0) - offset_uv;
            if (timed_out || thalf !== 1'b0) begin
                failures++;
                $display("offset %0d uV: search did not finish cleanly", offset_uv);
            end else if (offset_uv < correction_uv(5'd0, 1'b0) - HALF_UV) begin
                if (final_code !== 5'd0) begin
                    failures++;
                    $display("offset %0d uV below range ended on code %0d", offset_uv, final_code);
                end
            end else if (offset_uv > correction_uv(5'd31, 1'b0) + HALF_UV) begin
                if (final_code !== 5'd31) begin
                    failures++;
                    $display("offset %0d uV above range ended on code %0d", offset_uv, final_code);
                end
            end else if (sigma_uv > 0) begin
                in_range++;
                if (residual_uv > MISS_UV || residual_uv < -MISS_UV)
                    misses++;
            end else if (residual_uv > HALF_UV || residual_uv < -HALF_UV) begin
                failures++;
                $display("offset %0d uV: code %0d leaves %0d uV", offset_uv, final_code, residual_uv);
            end
        end
    endtask

    initial begin
        logic [4:0] final_code;
        logic       timed_out;

        // outputs before any reset are not judged; reset must make every one known
        #3;
        apply_reset();

        // noiseless sweep with one vote
        sweep(1, 0);

        // reset in the middle of a search
        offset_uv = 5300;
        @(negedge clk);
        trim_start = 1'b1;
        @(negedge clk);
        trim_start = 1'b0;
        repeat (5) @(negedge clk);
        apply_reset();
        run_search(final_code, timed_out);
        if (timed_out || final_code !== 5'd20) begin
            failures++;
            $display("search after a reset ended on code %0d", final_code);
        end

        // noisy sweep with the silicon vote count
        misses = 0;
        in_range = 0;
        sweep(63, NOISE_UV);

        if (thalf_low_trials != 0) begin
            failures++;
            $display("thalf was low during %0d search cycles", thalf_low_trials);
        end

        $display("noisy searches in range %0d, residual over 1 mV in %0d", in_range, misses);
        $display("noise_miss_rate = %0.5f", real'(misses) / real'(in_range));
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
