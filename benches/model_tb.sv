// Model bench: the channel model woken by stim_seq, released at half scale, then held at each trim code.
`timescale 1ns / 1ps

module stim_model_tb #(
    parameter real TRANSFER = 2.5e-3,
    parameter real TEMP = 27.0,
    parameter real OFFSET = 0.0,
    parameter real TRIM_STEP = 5.0e-6,
    parameter real SETTLE = 2.0e-6,
    parameter int CODE = 0,               // the trim search's code and sign
    parameter bit SIGN = 1'b0,
    parameter int FIXED = 16,             // applied with each sign
    parameter real PLUS = 0.4,            // V of VIN - VMID for +1 mA
    parameter real MINUS = -0.4,          // V of VIN - VMID for -1 mA
    parameter real TRACE = 2.5e-6         // s of the release recorded
);

    localparam real VMID = 2.5;
    localparam real HOLD_NS = 20000.0;
    localparam real SAMPLE_NS = 10.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake = 1'b0;
    logic short_req = 1'b1;
    logic pd, short, ready;
    logic [4:0] code = 5'(CODE);
    logic sign = SIGN;
    real vin = VMID;
    real iout;
    realtime released;

    stim_seq sequencer (
        .CLK(clk), .RST_N(rst_n), .WAKE(wake), .SHORT_REQ(short_req),
        .PD(pd), .SHORT(short), .READY(ready)
    );

    stim_channel_model #(
        .TRANSFER(TRANSFER), .T_REF(TEMP), .TEMP(TEMP), .OFFSET(OFFSET),
        .TRIM_STEP(TRIM_STEP), .SETTLE(SETTLE)
    ) channel (
        .VIN(vin), .VMID(VMID), .PD(pd), .SHORT(short),
        .TRIM(code), .TRIM_SIGN(sign), .IOUT(iout)
    );

    // 1 MHz CLOCK
    initial begin
        #500;
        forever #500 clk = ~clk;
    end

    task automatic hold(input string role, input int new_code, input bit new_sign);
        code = 5'(new_code);
        sign = new_sign;
        vin = VMID + PLUS;
        #(HOLD_NS) $display("point %s plus %.9e", role, iout);
        vin = VMID + MINUS;
        #(HOLD_NS) $display("point %s minus %.9e", role, iout);
    endtask

    // SEQUENCE
    // The release is traced between the model's 10 ns updates, which fall on
    // the clock's edges, so no sample races an update.
    initial begin
        #50 rst_n = 1'b0;
        #150 rst_n = 1'b1;
        #2000 wake = 1'b1;
        wait (ready);
        vin = VMID + PLUS;
        #1010 short_req = 1'b0;
        @(negedge short) released = $realtime;
        #(SAMPLE_NS / 2);
        while ($realtime - released < TRACE * 1.0e9) begin
            $display("trace %.6e %.9e", ($realtime - released) * 1.0e-9, iout);
            #(SAMPLE_NS);
        end
        #(HOLD_NS - TRACE * 1.0e9);
        $display("point search plus %.9e", iout);
        vin = VMID + MINUS;
        #(HOLD_NS) $display("point search minus %.9e", iout);
        hold("high", FIXED, 1'b1);
        hold("low", FIXED, 1'b0);
        short_req = 1'b1;
        wake = 1'b0;
        #5000 $display("asleep_a = %.9e", iout);
        $finish;
    end

    // TIME LIMIT
    initial begin
        #400000 $display("error: the sequence did not finish");
        $fatal(1);
    end

endmodule
