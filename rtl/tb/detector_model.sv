// -----------------------------------------------------------------------------
// detector_model.sv        Behavioural detector and shifters for testbenches
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module detector_model (
    input  logic tm_discharge,
    input  logic tm_force,
    input  logic tm_hold_off,
    output logic tm_en,
    output logic tm_cmp
);

    // Case settings, written by the testbench before each sequence
    real shift_up_ns    = 23.6;
    real shift_down_ns  = 41.3;
    real peak_fall_ns   = 14000.0;
    real hold_fall_ns   = 2500.0;
    real early_fall_ns  = 0.0;
    bit  peak_p_charged = 1'b1;
    bit  peak_n_charged = 1'b1;
    bit  hold_charged   = 1'b1;
    bit  discharge_dead = 1'b0;
    bit  early_fall     = 1'b0;
    bit  en_stuck_high  = 1'b0;
    bit  en_stuck_low   = 1'b0;
    int  cmp_seed       = 1;

    // Store-domain nodes
    logic discharge  = 1'b0;
    logic force_en   = 1'b0;
    logic hold_off   = 1'b0;
    logic peak_p     = 1'b0;
    logic peak_n     = 1'b0;
    logic hold       = 1'b0;
    logic en;
    logic en_shifted = 1'b0;
    logic comparator = 1'b0;

    initial tm_cmp = 1'b0;

    // Level-up shifters
    always @(tm_discharge) discharge <= #(shift_up_ns) tm_discharge;
    always @(tm_force)     force_en  <= #(shift_up_ns) tm_force;
    always @(tm_hold_off)  hold_off  <= #(shift_up_ns) tm_hold_off;

    // Vibration before the sequence
    task automatic charge();
        peak_p = peak_p_charged;
        peak_n = peak_n_charged;
        hold   = hold_charged;
    endtask

    // Discharge step
    // The peak nodes cross the falling threshold peak_fall_ns after the
    // discharge reaches the detector, and the hold node hold_fall_ns after it.
    always @(posedge discharge) begin
        if (!discharge_dead) begin
            fork
                #(peak_fall_ns) begin
                    peak_p = 1'b0;
                    peak_n = 1'b0;
                end
                #(hold_fall_ns) hold = 1'b0;
            join_none
        end
    end

    // Peak nodes lost during the wait
    always @(posedge hold_off) begin
        if (early_fall) begin
            #(early_fall_ns);
            peak_p = 1'b0;
            peak_n = 1'b0;
        end
    end

    // Enable request
    assign en = force_en || (peak_p && peak_n) || (hold && !hold_off);

    // Level-down shifters
    always @(en) en_shifted <= #(shift_down_ns) en;

    assign tm_en = en_stuck_high ? 1'b1 : (en_stuck_low ? 1'b0 : en_shifted);

    // Comparator decision
    // The decision changes at random whole-nanosecond intervals from an
    // offset of 0.5 ns, so TM_CMP never moves on a clock edge of the
    // testbench (whole nanoseconds) and the expected sample is unambiguous.
    initial begin
        #0.5;
        forever begin
            #(150 + $unsigned($random(cmp_seed)) % 800);
            comparator = ~comparator;
        end
    end

    always @(comparator) tm_cmp <= #(shift_down_ns) comparator;

endmodule
