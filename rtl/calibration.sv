// -----------------------------------------------------------------------------
// calibration.sv   trim search by two opposed SAR passes
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [6:0] count,
    output logic [7:0] trim,
    output logic       cal,
    output logic       pol,
    output logic       done
);

    typedef enum logic [1:0] {
        IDLE,
        DISCARD,
        COMPARE,
        FINISHED
    } state_t;

    localparam logic [7:0] MID_CODE = 8'd128;

    state_t     state;
    logic       start_seen;
    logic [7:0] mask;
    logic [7:0] first_code;
    logic [6:0] taken;
    logic [6:0] ones;

    // Decision arithmetic
    // A count of 0 is taken as 1 so that a decision always ends.
    logic [6:0] needed;
    logic [6:0] ones_now;
    logic [7:0] twice_ones;
    logic       last_comparison;
    logic       majority;
    logic [7:0] decided;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [8:0] code_sum;
    /* verilator lint_on UNUSEDSIGNAL */

    assign needed          = (count == 7'd0) ? 7'd1 : count;
    assign ones_now        = ones + {6'd0, cmp};
    assign last_comparison = (taken + 7'd1 >= needed);
    assign twice_ones      = {ones_now, 1'b0};
    assign majority        = (twice_ones > {1'b0, needed});
    assign decided         = (majority ^ pol) ? trim : (trim & ~mask);
    assign code_sum        = {1'b0, first_code} + {1'b0, decided} + 9'd1;

    // Every register moves on the falling edge of clk, at the end of ph1.
    // cmp was latched by the zero comparator when the previous ph2 fell, and
    // it belongs to the trial code that was set at the previous falling edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            start_seen <= 1'b0;
            mask       <= 8'd0;
            first_code <= 8'd0;
            taken      <= 7'd0;
            ones       <= 7'd0;
            trim       <= MID_CODE;
            cal        <= 1'b0;
            pol        <= 1'b0;
            done       <= 1'b0;
        end else begin
            start_seen <= start;

            case (state)

                // Wait for a wake request
                IDLE, FINISHED: begin
                    if (start && !start_seen) begin
                        state <= DISCARD;
                        mask  <= MID_CODE;
                        taken <= 7'd0;
                        ones  <= 7'd0;
                        trim  <= MID_CODE;
                        cal   <= 1'b1;
                        pol   <= 1'b0;
                        done  <= 1'b0;
                    end
                end

                // The change of cal or pol at the previous edge spoilt the
                // sample that had just been taken, so its comparison is dropped.
                DISCARD: begin
                    state <= COMPARE;
                end

                // Majority of count comparisons per bit
                COMPARE: begin
                    if (!last_comparison) begin
                        taken <= taken + 7'd1;
                        ones  <= ones_now;
                    end else begin
                        taken <= 7'd0;
                        ones  <= 7'd0;

                        if (mask != 8'd1) begin
                            mask <= mask >> 1;
                            trim <= decided | (mask >> 1);
                        end else if (!pol) begin
                            first_code <= decided;
                            state      <= DISCARD;
                            mask       <= MID_CODE;
                            trim       <= MID_CODE;
                            pol        <= 1'b1;
                        end else begin
                            state <= FINISHED;
                            trim  <= code_sum[8:1];
                            cal   <= 1'b0;
                            pol   <= 1'b0;
                            done  <= 1'b1;
                        end
                    end
                end

                default: state <= IDLE;

            endcase
        end
    end

endmodule
