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

    typedef enum logic [2:0] {
        IDLE,
        FORCE,
        RELEASE,
        DISCHARGE,
        FINISHED
    } state_t;

    state_t      state;
    logic [10:0] count;
    logic [1:0]  en_sync;
    logic [1:0]  cmp_sync;
    logic        en_before;

    // Synchronizers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en_sync  <= 2'b00;
            cmp_sync <= 2'b00;
        end else begin
            en_sync  <= {en_sync[0], tm_en};
            cmp_sync <= {cmp_sync[0], tm_cmp};
        end
    end

    // Sequence
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            count     <= '0;
            en_before <= 1'b0;
            pass      <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    count <= '0;
                    state <= FORCE;
                end

                FORCE: begin
                    if (count == FORCE_CLOCKS - 1) begin
                        count <= '0;
                        state <= RELEASE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // EN is sampled on the last clock before the discharge step, so a
                // detector that never held EN cannot pass by an early fall.
                RELEASE: begin
                    if (count == WAIT_CLOCKS - 1) begin
                        count     <= '0;
                        en_before <= en_sync[1];
                        state     <= DISCHARGE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                DISCHARGE: begin
                    if (!en_sync[1]) begin
                        pass  <= en_before;
                        done  <= 1'b1;
                        state <= FINISHED;
                    end else if (count == LIMIT_CLOCKS - 1) begin
                        done  <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: state <= FINISHED;
            endcase
        end
    end

    // Outputs to the level shifters and test pin
    // The hold node's share of EN is removed once force is released, so EN
    // before the discharge step comes from the two peak nodes alone. The peak
    // nodes stay discharged after the result is latched, so EN rests low
    // until the tester drops reset or VDDT.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tm_force     <= 1'b0;
            tm_discharge <= 1'b0;
            hold_off     <= 1'b0;
            cmp_pin      <= 1'b0;
        end else begin
            tm_force     <= (state == IDLE) || (state == FORCE && count != FORCE_CLOCKS - 1);
            tm_discharge <= (state == RELEASE && count == WAIT_CLOCKS - 1) || state == DISCHARGE || state == FINISHED;
            hold_off     <= (state == RELEASE) || state == DISCHARGE || state == FINISHED;
            cmp_pin      <= (state == FORCE) && cmp_sync[1];
        end
    end

endmodule
