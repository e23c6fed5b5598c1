// Model bench: the channel model woken by stim_seq and driven to half scale of each sign.
`timescale 1ns / 1ps

module stim_model_tb #(
    parameter real TRANSFER = 2.5e-3,
    parameter real TEMP = 27.0,
    parameter real OFFSET = 0.0,
    parameter real TRIM_STEP = 5.0e-6,
    parameter real SETTLE = 3.0e-6,
    parameter int CODE = 0,
    parameter bit SIGN = 1'b0,
    parameter real HALF = 0.4             // V of VIN - VMID for half scale
);

    localparam real VMID = 2.5;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake = 1'b0;
    logic short_req = 1'b1;
    logic pd, short, ready;
    real vin = VMID;
    real iout;

    stim_seq sequencer (
        .CLK(clk), .RST_N(rst_n), .WAKE(wake), .SHORT_REQ(short_req),
        .PD(pd), .SHORT(short), .READY(ready)
    );

    stim_channel_model #(
        .TRANSFER(TRANSFER), .T_REF(TEMP), .TEMP(TEMP), .OFFSET(OFFSET),
        .TRIM_STEP(TRIM_STEP), .SETTLE(SETTLE)
    ) channel (
        .VIN(vin), .VMID(VMID), .PD(pd), .SHORT(short),
        .TRIM(CODE[4:0]), .TRIM_SIGN(SIGN), .IOUT(iout)
    );

    // 1 MHz CLOCK
    initial begin
        #500;
        forever #500 clk = ~clk;
    end

    // SEQUENCE
    // Each phase lasts 40 us, far longer than the settling time, and the
    // current is read at its end.
    initial begin
        #50 rst_n = 1'b0;
        #150 rst_n = 1'b1;
        #2000 wake = 1'b1;
        wait (ready);
        #1010 short_req = 1'b0;
        vin = VMID + HALF;
        #40000 $display("plus_a = %.9e", iout);
        vin = VMID - HALF;
        #40000 $display("minus_a = %.9e", iout);
        short_req = 1'b1;
        wake = 1'b0;
        #5000 $display("asleep_a = %.9e", iout);
        $finish;
    end

    // TIME LIMIT
    initial begin
        #200000 $display("error: the sequence did not finish");
        $fatal(1);
    end

endmodule
