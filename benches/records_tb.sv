// Records bench: trim calibration over every code and sign, then a long train of biphasic pairs, on the model.
`timescale 1ns / 1ps

module stim_records_tb #(
    parameter real TRANSFER = 2.5e-3,
    parameter real TEMP = 27.0,
    parameter real OFFSET = 0.0,
    parameter real TRIM_STEP = 2.5e-6,
    parameter real SETTLE = 1.0e-6,
    parameter real FULL = 0.8,            // V of VIN - VMID for 2 mA
    parameter int PAIRS = 200
);

    localparam real VMID = 2.5;
    localparam real WIDTH_NS = 100000.0;
    localparam real GAP_NS = 20000.0;
    localparam real LEAD_NS = 5000.0;
    localparam real PERIOD_NS = 400000.0;
    localparam real STEP_NS = 10.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake = 1'b0;
    logic short_req = 1'b1;
    logic pd, short, ready;
    logic [4:0] code = '0;
    logic sign = 1'b0;
    real vin = VMID;
    real iout;

    real delivered = 0.0;                 // C of the positive phases
    real returned = 0.0;                  // C of the negative phases
    real best = 1.0;
    int best_code = 0;
    int best_sign = 0;

    stim_seq sequencer (
        .CLK(clk), .RST_N(rst_n), .WAKE(wake), .SHORT_REQ(short_req),
        .PD(pd), .SHORT(short), .READY(ready)
    );

    stim_channel_model #(
        .TRANSFER(TRANSFER), .T_REF(TEMP), .TEMP(TEMP), .OFFSET(OFFSET),
        .TRIM_STEP(TRIM_STEP), .SETTLE(SETTLE), .TIME_STEP(STEP_NS * 1.0e-9)
    ) channel (
        .VIN(vin), .VMID(VMID), .PD(pd), .SHORT(short),
        .TRIM(code), .TRIM_SIGN(sign), .IOUT(iout)
    );

    // 1 MHz CLOCK
    initial begin
        #500;
        forever #500 clk = ~clk;
    end

    // CHARGE
    // Rectangle rule at the model's own step, on the same grid.
    always #(STEP_NS) begin
        if (iout > 0.0)
            delivered = delivered + iout * STEP_NS * 1.0e-9;
        else
            returned = returned + iout * STEP_NS * 1.0e-9;
    end

    initial begin
        #50 rst_n = 1'b0;
        #150 rst_n = 1'b1;
        #2000 wake = 1'b1;
        wait (ready);
        #1010 short_req = 1'b0;
        wait (!short);

        // TRIM CALIBRATION
        // Every code of each sign at zero input, read after ten settling times.
        for (int s = 0; s < 2; s++) begin
            for (int c = 0; c < 32; c++) begin
                sign = s[0];
                code = c[4:0];
                #(10.0 * SETTLE * 1.0e9);
                $display("trim %0d %0d %.9e", s, c, iout);
                if ((iout < 0 ? -iout : iout) < best) begin
                    best = iout < 0 ? -iout : iout;
                    best_code = c;
                    best_sign = s;
                end
            end
        end
        sign = best_sign[0];
        code = best_code[4:0];
        $display("chosen %0d %0d %.9e", best_sign, best_code, best);

        // PULSE TRAIN
        // SHORT_REQ falls 5 us before each pair and rises after it, as the
        // datasheet asks; the charge counts from the first request on.
        short_req = 1'b1;
        #(PERIOD_NS);
        delivered = 0.0;
        returned = 0.0;
        for (int p = 0; p < PAIRS; p++) begin
            short_req = 1'b0;
            #(LEAD_NS) vin = VMID + FULL;
            #(WIDTH_NS) vin = VMID;
            #(GAP_NS) vin = VMID - FULL;
            #(WIDTH_NS) vin = VMID;
            #(STEP_NS) short_req = 1'b1;
            #(PERIOD_NS - LEAD_NS - 2 * WIDTH_NS - GAP_NS - STEP_NS);
        end
        $display("train %0d %.9e %.9e", PAIRS, delivered, returned);
        $finish;
    end

endmodule
