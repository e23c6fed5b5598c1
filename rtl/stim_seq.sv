// Wake-up sequencer for the stimulator channel: power-down, electrode short and ready.
`timescale 1ns / 1ps

module stim_seq #(
    parameter int HOLD_CYCLES = 10  // SHORT held closed after PD clears
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic WAKE,
    input  logic SHORT_REQ,
    output logic PD,
    output logic SHORT,
    output logic READY
);

    localparam int COUNT_BITS = $clog2(HOLD_CYCLES + 1);

    typedef enum logic [1:0] {
        SLEEP,
        HOLD,
        ACTIVE,
        RELEASE
    } state_t;

    state_t state;
    logic [1:0] wake_sync;
    logic [1:0] request_sync;
    logic request_last;  // request_sync[1] one cycle late, for the edge
    logic [COUNT_BITS-1:0] count;

    wire wake = wake_sync[1];
    wire request = request_sync[1];
    wire request_fell = request_last & ~request;

    // SYNCHRONISERS
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            wake_sync <= 2'b00;
            request_sync <= 2'b00;
            request_last <= 1'b0;
        end else begin
            wake_sync <= {wake_sync[0], WAKE};
            request_sync <= {request_sync[0], SHORT_REQ};
            request_last <= request;
        end
    end

    // SEQUENCE
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= SLEEP;
            count <= '0;
            PD <= 1'b1;
            SHORT <= 1'b1;
            READY <= 1'b0;
        end else begin
            case (state)
                SLEEP: begin
                    PD <= 1'b1;
                    SHORT <= 1'b1;
                    READY <= 1'b0;
                    count <= '0;
                    if (wake) begin
                        PD <= 1'b0;
                        state <= HOLD;
                    end
                end

                HOLD: begin
                    if (!wake) begin
                        state <= RELEASE;
                    end else if (count == COUNT_BITS'(HOLD_CYCLES - 1)) begin
                        READY <= 1'b1;
                        state <= ACTIVE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // An edge is only taken here, so a request that fell before READY
                // leaves SHORT closed until it rises and falls again.
                ACTIVE: begin
                    if (!wake) begin
                        SHORT <= 1'b1;
                        READY <= 1'b0;
                        state <= RELEASE;
                    end else if (request) begin
                        SHORT <= 1'b1;
                    end else if (request_fell) begin
                        SHORT <= 1'b0;
                    end
                end

                // Electrode is shorted one edge before the output pair powers down
                RELEASE: begin
                    PD <= 1'b1;
                    state <= SLEEP;
                end

                default: state <= SLEEP;
            endcase
        end
    end

endmodule
