// -----------------------------------------------------------------------------
// sequencer.sv             Conveil self-test sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter int FORCE_CLOCKS = 500,
    parameter int WAIT_CLOCKS  = 100,
    parameter int LIMIT_CLOCKS = 1000
) (
    input  logic clk,
    input  logic reset_n,
    input  logic tm_en,
    input  logic tm_cmp,
    output logic tm_discharge,
    output logic tm_force,
    output logic hold_off,
    output logic cmp_pin,
    output logic pass,
    output logic done
);

    localparam int SYNC_STAGES = 2;
    localparam int COUNT_BITS  = $clog2(FORCE_CLOCKS + WAIT_CLOCKS + LIMIT_CLOCKS
                                        + SYNC_STAGES);

    typedef enum logic [2:0] {
        IDLE,
        FORCE,
        RELEASE,
        DISCHARGE,
        FINISHED
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [1:0]            reset_sync;
    logic                  run_n;
    logic                  en_level;
    logic                  cmp_level;
    logic [1:0]            en_sync;
    logic [1:0]            cmp_sync;
    logic                  en_before;

    // Reset synchronizer
    // Reset is asserted at once and released on the clock, so that every
    // register leaves IDLE on the same edge.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // Input levels
    // An unknown level from a level-down shifter (VDDT ramping, EN mid-rail)
    // is read as low, because the first synchronizer stage settles to one
    // level or the other and must not carry an X into the sequence in
    // simulation. Synthesis gives a plain flop input.
    always_comb begin
        en_level  = 1'b0;
        cmp_level = 1'b0;
        if (tm_en)
            en_level = 1'b1;
        if (tm_cmp)
            cmp_level = 1'b1;
    end

    // Synchronizers
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            en_sync  <= 2'b00;
            cmp_sync <= 2'b00;
        end else begin
            en_sync  <= {en_sync[0], en_level};
            cmp_sync <= {cmp_sync[0], cmp_level};
        end
    end

    // Sequence
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state        <= IDLE;
            count        <= '0;
            en_before    <= 1'b0;
            tm_force     <= 1'b0;
            hold_off     <= 1'b0;
            tm_discharge <= 1'b0;
            cmp_pin      <= 1'b0;
            pass         <= 1'b0;
            done         <= 1'b0;
        end else begin
            // test pin low unless forced
            cmp_pin <= 1'b0;

            case (state)
                IDLE: begin
                    tm_force <= 1'b1;
                    count    <= '0;
                    state    <= FORCE;
                end

                // Hold_off rises on the edge that releases force, so EN is
                // never left to the hold node once force has gone.
                FORCE: begin
                    if (count == FORCE_CLOCKS - 1) begin
                        tm_force <= 1'b0;
                        hold_off <= 1'b1;
                        count    <= '0;
                        state    <= RELEASE;
                    end else begin
                        cmp_pin <= cmp_sync[1];
                        count   <= count + 1'b1;
                    end
                end

                RELEASE: begin
                    if (count == WAIT_CLOCKS - 1) begin
                        tm_discharge <= 1'b1;
                        count        <= '0;
                        state        <= DISCHARGE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // The synchronizer delays TM_EN by two clocks, so the count
                // runs two clocks past the limit. The sample taken on the
                // discharge edge itself gives en_before, and a low sample on
                // any of the following LIMIT_CLOCKS edges is a fall in time.
                DISCHARGE: begin
                    count <= count + 1'b1;
                    if (count == SYNC_STAGES - 1) begin
                        en_before <= en_sync[1];
                    end else if (count >= SYNC_STAGES && !en_sync[1]) begin
                        pass  <= en_before;
                        done  <= 1'b1;
                        state <= FINISHED;
                    end else if (count == LIMIT_CLOCKS + SYNC_STAGES - 1) begin
                        done  <= 1'b1;
                        state <= FINISHED;
                    end
                end

                // The peak nodes stay discharged after the result, so EN
                // rests low until the tester drops reset or VDDT.
                FINISHED: begin
                    state <= FINISHED;
                end

                default: begin
                    tm_force     <= 1'b0;
                    hold_off     <= 1'b1;
                    tm_discharge <= 1'b1;
                    done         <= 1'b1;
                    state        <= FINISHED;
                end
            endcase
        end
    end

endmodule
