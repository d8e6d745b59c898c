// -----------------------------------------------------------------------------
// sequencer_reset_tb.sv    Reset test of the self-test sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int  FORCE_CLOCKS = 500;
    localparam int  WAIT_CLOCKS  = 100;
    localparam int  LIMIT_CLOCKS = 1000;
    localparam int  RUN_CLOCKS   = FORCE_CLOCKS + WAIT_CLOCKS + LIMIT_CLOCKS + 50;
    localparam real CLOCK_NS     = 100.0;

    logic clk     = 1'b0;
    logic reset_n = 1'bx;
    logic tm_en   = 1'bx;
    logic tm_cmp  = 1'bx;
    logic tm_discharge;
    logic tm_force;
    logic hold_off;
    logic cmp_pin;
    logic pass;
    logic done;

    // Icarus 13 returns 1 from $isunknown on a concatenation of known bits,
    // so the outputs are gathered in a vector first.
    logic [5:0] outputs;
    assign outputs = {tm_discharge, tm_force, hold_off, cmp_pin, pass, done};

    sequencer #(
        .FORCE_CLOCKS(FORCE_CLOCKS),
        .WAIT_CLOCKS (WAIT_CLOCKS),
        .LIMIT_CLOCKS(LIMIT_CLOCKS)
    ) dut (
        .clk         (clk),
        .reset_n     (reset_n),
        .tm_en       (tm_en),
        .tm_cmp      (tm_cmp),
        .tm_discharge(tm_discharge),
        .tm_force    (tm_force),
        .hold_off    (hold_off),
        .cmp_pin     (cmp_pin),
        .pass        (pass),
        .done        (done)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Unknown output count
    // -------------------------------------------------------------------------

    bit checking        = 1'b0;
    int unknown_outputs = 0;
    int checked_clocks  = 0;
    int runs_done       = 0;

    // Every output bit is read 1 ns after each clock edge, from the first
    // rising edge after reset is first asserted.
    always @(posedge clk) begin
        #1;
        if (checking) begin
            checked_clocks++;
            for (int bit_index = 0; bit_index < 6; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                    unknown_outputs++;
        end
    end

    always @(posedge done)
        if (checking)
            runs_done++;

    // -------------------------------------------------------------------------
    // Input drive
    // -------------------------------------------------------------------------
    // 0: unknown, 1: random levels with unknown spells, 2: held high

    int en_mode  = 0;
    int cmp_mode = 0;
    int en_seed  = 11;
    int cmp_seed = 29;

    function automatic logic level(input int mode, input int pick);
        case (mode)
            0:       return 1'bx;
            1:       return (pick == 0) ? 1'bx : pick[0];
            default: return 1'b1;
        endcase
    endfunction

    // Changes land on a quarter nanosecond, never on a clock edge.
    initial begin
        #0.25;
        forever begin
            #(20 + $unsigned($random(en_seed)) % 700);
            tm_en = level(en_mode, $unsigned($random(en_seed)) % 8);
        end
    end

    initial begin
        #0.25;
        forever begin
            #(20 + $unsigned($random(cmp_seed)) % 700);
            tm_cmp = level(cmp_mode, $unsigned($random(cmp_seed)) % 8);
        end
    end

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Asynchronous reset edges, away from the clock
    task automatic assert_reset();
        #30.3;
        reset_n = 1'b0;
    endtask

    task automatic release_reset();
        #61.7;
        reset_n = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        // power-up with reset and inputs unknown
        clocks(3);
        assert_reset();
        @(posedge clk);
        checking = 1'b1;

        // inputs unknown, then moving, during reset
        clocks(5);
        en_mode  = 1;
        cmp_mode = 1;
        clocks(5);
        en_mode  = 0;
        cmp_mode = 0;
        clocks(5);

        // inputs unknown through a whole run
        release_reset();
        clocks(RUN_CLOCKS);

        // reset in the middle of force, inputs moving
        assert_reset();
        en_mode  = 1;
        cmp_mode = 1;
        clocks(4);
        release_reset();
        clocks(FORCE_CLOCKS / 2);
        assert_reset();
        clocks(3);
        release_reset();
        clocks(RUN_CLOCKS);

        // reset pulse shorter than a clock during the discharge count
        assert_reset();
        clocks(2);
        release_reset();
        en_mode = 2;
        clocks(FORCE_CLOCKS + WAIT_CLOCKS + 20);
        #30.3;
        reset_n = 1'b0;
        #25.0;
        reset_n = 1'b1;
        en_mode = 1;
        clocks(RUN_CLOCKS);

        // held levels, EN never falls
        assert_reset();
        en_mode  = 2;
        cmp_mode = 2;
        clocks(3);
        release_reset();
        clocks(RUN_CLOCKS);

        $display("checked_clocks = %0d", checked_clocks);
        $display("finished_runs = %0d", runs_done);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("sequencer_reset_tb complete");
        $finish;
    end

endmodule
