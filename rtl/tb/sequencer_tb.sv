// -----------------------------------------------------------------------------
// sequencer_tb.sv          Self-checking testbench of the self-test sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int  FORCE_CLOCKS = 500;
    localparam int  WAIT_CLOCKS  = 100;
    localparam int  LIMIT_CLOCKS = 1000;
    localparam real CLOCK_NS     = 100.0;

    // The reset gap between cases outlasts every timer that the model
    // starts, so no case leaks into the next.
    localparam int  CASE_CLOCKS  = FORCE_CLOCKS + WAIT_CLOCKS + LIMIT_CLOCKS + 50;
    localparam int  GAP_CLOCKS   = 2 * LIMIT_CLOCKS;
    localparam int  AFTER_CLOCKS = 20;

    logic clk     = 1'b0;
    logic reset_n = 1'b0;
    logic tm_en;
    logic tm_cmp;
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

    detector_model model (
        .tm_discharge(tm_discharge),
        .tm_force    (tm_force),
        .tm_hold_off (hold_off),
        .tm_en       (tm_en),
        .tm_cmp      (tm_cmp)
    );

    // Tester clock, edges on whole nanoseconds
    always #(CLOCK_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Output monitor
    // -------------------------------------------------------------------------

    bit    monitoring;
    int    clock_index;
    int    force_rises;
    int    force_run;
    int    force_length;
    int    force_fall_clock;
    int    hold_rise_clock;
    int    discharge_rise_clock;
    int    order_errors;
    int    cmp_errors;
    int    cmp_high_clocks;
    int    cmp_low_clocks;
    logic  cmp_sample;
    logic  cmp_one_ago;
    logic  cmp_two_ago;
    logic  last_force;
    logic  last_hold_off;
    logic  last_discharge;
    logic  last_done;
    logic  last_pass;
    string order_note;

    task automatic clear_monitor();
        clock_index          = 0;
        force_rises          = 0;
        force_run            = 0;
        force_length         = 0;
        force_fall_clock     = -1;
        hold_rise_clock      = -1;
        discharge_rise_clock = -1;
        order_errors         = 0;
        cmp_errors           = 0;
        last_force           = 1'b0;
        last_hold_off        = 1'b0;
        last_discharge       = 1'b0;
        last_done            = 1'b0;
        last_pass            = 1'b0;
        order_note           = "";
    endtask

    task automatic order_error(input string note);
        if (order_errors == 0)
            order_note = note;
        order_errors++;
    endtask

    // TM_CMP never moves on a clock edge, so the value read at the edge is
    // the one the synchronizer takes. Outputs are read 1 ns after the edge.
    always @(posedge clk) begin
        cmp_sample = tm_cmp;
        #1;
        if (monitoring) begin
            clock_index++;

            // Comparator routing
            if (tm_force)
                force_run++;
            else
                force_run = 0;
            if (!tm_force && cmp_pin !== 1'b0)
                cmp_errors++;
            if (tm_force && force_run >= 3) begin
                if (cmp_pin !== cmp_two_ago)
                    cmp_errors++;
                else if (cmp_pin)
                    cmp_high_clocks++;
                else
                    cmp_low_clocks++;
            end

            // Output order
            if (tm_force && !last_force) begin
                force_rises++;
                if (force_rises > 1)
                    order_error("force asserted twice");
            end
            if (tm_force)
                force_length++;
            if (!tm_force && last_force) begin
                force_fall_clock = clock_index;
                if (force_length != FORCE_CLOCKS)
                    order_error($sformatf("force held %0d clocks", force_length));
            end
            if (hold_off && !last_hold_off) begin
                hold_rise_clock = clock_index;
                if (hold_rise_clock != force_fall_clock)
                    order_error("hold_off not raised with force release");
            end
            if (!hold_off && last_hold_off)
                order_error("hold_off dropped");
            if (tm_discharge && !last_discharge) begin
                discharge_rise_clock = clock_index;
                if (hold_rise_clock < 0
                        || discharge_rise_clock - hold_rise_clock != WAIT_CLOCKS)
                    order_error("discharge not WAIT_CLOCKS after release");
            end
            if (!tm_discharge && last_discharge)
                order_error("discharge dropped");
            if (tm_force && tm_discharge)
                order_error("force and discharge together");
            if (last_done && (!done || pass !== last_pass))
                order_error("result changed after done");
            if (pass && !done)
                order_error("pass without done");
            if ($isunknown(outputs))
                order_error("unknown output");

            last_force     = tm_force;
            last_hold_off  = hold_off;
            last_discharge = tm_discharge;
            last_done      = done;
            last_pass      = pass;
        end
        cmp_two_ago = cmp_one_ago;
        cmp_one_ago = cmp_sample;
    end

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    int failures = 0;
    int cases    = 0;

    // TM_EN falls this long after the clock edge that raises tm_discharge
    task automatic fall_after(input real delay_ns);
        model.peak_fall_ns = delay_ns - model.shift_up_ns - model.shift_down_ns;
    endtask

    // Healthy detector with fully charged nodes
    task automatic healthy();
        model.peak_p_charged = 1'b1;
        model.peak_n_charged = 1'b1;
        model.hold_charged   = 1'b1;
        model.discharge_dead = 1'b0;
        model.early_fall     = 1'b0;
        model.en_stuck_high  = 1'b0;
        model.en_stuck_low   = 1'b0;
        model.hold_fall_ns   = 2500.0;
        fall_after(14410.0);
    endtask

    task automatic run_case(input string name, input bit expect_pass);
        string verdict;
        int    clocks;

        reset_n    = 1'b0;
        monitoring = 1'b0;
        repeat (GAP_CLOCKS) @(posedge clk);
        model.charge();
        clear_monitor();

        // asynchronous release
        #37.3;
        reset_n    = 1'b1;
        monitoring = 1'b1;

        clocks = 0;
        while (!done && clocks < CASE_CLOCKS) begin
            @(posedge clk);
            clocks++;
        end
        repeat (AFTER_CLOCKS) @(posedge clk);
        #2;

        verdict = "";
        if (done !== 1'b1)
            verdict = "no done";
        else if (pass !== expect_pass)
            verdict = $sformatf("pass flag %b", pass);
        else if (order_errors > 0)
            verdict = order_note;
        else if (force_rises != 1 || discharge_rise_clock < 0)
            verdict = "force or discharge missing";
        else if (cmp_errors > 0)
            verdict = $sformatf("cmp_pin wrong on %0d clocks", cmp_errors);

        cases++;
        if (verdict == "") begin
            $display("%-28s PASS", name);
        end else begin
            failures++;
            $display("%-28s MISS  %s", name, verdict);
        end
    endtask

    initial begin
        cmp_high_clocks = 0;
        cmp_low_clocks  = 0;
        clear_monitor();

        // Detector that passes
        healthy();
        fall_after(350.0);
        run_case("fall_350ns", 1'b1);

        healthy();
        fall_after(5050.0);
        run_case("fall_5us", 1'b1);

        healthy();
        run_case("fall_14us", 1'b1);

        healthy();
        fall_after(50050.0);
        run_case("fall_50us", 1'b1);

        healthy();
        fall_after(99050.0);
        run_case("fall_99us", 1'b1);

        healthy();
        fall_after(99950.0);
        run_case("fall_999_5_clocks", 1'b1);

        healthy();
        model.hold_charged = 1'b0;
        run_case("hold_node_empty", 1'b1);

        // Detector that fails
        healthy();
        model.peak_p_charged = 1'b0;
        model.peak_n_charged = 1'b0;
        model.hold_charged   = 1'b0;
        run_case("en_low_at_discharge", 1'b0);

        healthy();
        model.early_fall    = 1'b1;
        model.early_fall_ns = 6000.0;
        run_case("en_falls_during_wait", 1'b0);

        // TM_EN falls 50 ns ahead of the discharge edge
        healthy();
        model.early_fall    = 1'b1;
        model.early_fall_ns = WAIT_CLOCKS * CLOCK_NS - 50.0
                            - model.shift_up_ns - model.shift_down_ns;
        run_case("en_falls_before_discharge", 1'b0);

        healthy();
        model.discharge_dead = 1'b1;
        run_case("en_never_falls", 1'b0);

        healthy();
        model.en_stuck_high = 1'b1;
        run_case("tm_en_stuck_high", 1'b0);

        healthy();
        model.en_stuck_low = 1'b1;
        run_case("tm_en_stuck_low", 1'b0);

        healthy();
        model.peak_p_charged = 1'b0;
        model.peak_n_charged = 1'b0;
        run_case("hold_node_alone", 1'b0);

        healthy();
        model.peak_n_charged = 1'b0;
        run_case("open_peak_diode", 1'b0);

        healthy();
        fall_after(100050.0);
        run_case("fall_1000_5_clocks", 1'b0);

        healthy();
        fall_after(101050.0);
        run_case("fall_101us", 1'b0);

        // Comparator routing, both levels seen over the forced clocks
        cases++;
        if (cmp_high_clocks > 0 && cmp_low_clocks > 0) begin
            $display("%-28s PASS", "cmp_pin_routing");
        end else begin
            failures++;
            $display("%-28s MISS  high %0d, low %0d clocks", "cmp_pin_routing",
                     cmp_high_clocks, cmp_low_clocks);
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("sequencer_tb complete");
        $finish;
    end

endmodule
