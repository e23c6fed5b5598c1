// Unit testbench of the channel model's equations, each against a known answer.
`timescale 1ns / 1ps

module stim_channel_model_tb;

    localparam real VMID = 2.5;
    localparam real SETTLE = 2.0e-6;
    localparam real SETTLE_NS = SETTLE * 1.0e9;

    real vin = VMID;
    logic pd = 1'b1;
    logic short = 1'b1;
    logic [4:0] code = '0;
    logic sign = 1'b0;
    real iout_27, iout_85;
    int failures = 0;

    stim_channel_model #(
        .TRANSFER(2.5e-3), .T_REF(27.0), .TEMP(27.0), .OFFSET(10.0e-6), .TRIM_STEP(5.0e-6),
        .CLAMP(3.0e-3), .SETTLE(SETTLE)
    ) typical (
        .VIN(vin), .VMID(VMID), .PD(pd), .SHORT(short), .TRIM(code), .TRIM_SIGN(sign), .IOUT(iout_27)
    );

    stim_channel_model #(
        .TRANSFER(2.5e-3), .T_REF(27.0), .TEMP(85.0), .OFFSET(0.0), .TRIM_STEP(5.0e-6),
        .CLAMP(3.0e-3), .SETTLE(SETTLE)
    ) hot (
        .VIN(vin), .VMID(VMID), .PD(pd), .SHORT(short), .TRIM(5'd0), .TRIM_SIGN(1'b0), .IOUT(iout_85)
    );

    task automatic check_value(input real value, input real wanted, input real tolerance, input string what);
        if (!(value >= wanted - tolerance && value <= wanted + tolerance)) begin
            failures++;
            $display("FAIL at %0.1f ns: %s is %g, expected %g", $realtime, what, value, wanted);
        end
    endtask

    task automatic release_and_settle();
        pd = 1'b0;
        short = 1'b0;
        #(10 * SETTLE_NS);
    endtask

    initial begin
        // MUTED AT START
        vin = VMID + 0.4;
        #100 check_value(iout_27, 0.0, 0.0, "current in power-down");

        // TRANSFER AND OFFSET
        release_and_settle();
        check_value(iout_27, 1.0e-3 + 10.0e-6, 1.0e-9, "current at +0.4 V, 27 C");
        check_value(iout_85, 1.0e-3 * (300.15 / 358.15) ** 0.9, 1.0e-9, "current at +0.4 V, 85 C");
        check_value(iout_85, 0.853e-3, 1.0e-6, "current at +0.4 V, 85 C, typed value");
        vin = VMID - 0.4;
        #(10 * SETTLE_NS) check_value(iout_27, -1.0e-3 + 10.0e-6, 1.0e-9, "current at -0.4 V, 27 C");

        // CLAMP
        vin = VMID + 2.0;
        #(10 * SETTLE_NS) check_value(iout_27, 3.0e-3, 1.0e-9, "current with VIN at +2 V");
        vin = VMID - 2.0;
        #(10 * SETTLE_NS) check_value(iout_27, -3.0e-3, 1.0e-9, "current with VIN at -2 V");

        // TRIM
        vin = VMID;
        code = 5'd31;
        sign = 1'b1;
        #(10 * SETTLE_NS) check_value(iout_27, 10.0e-6 + 155.0e-6, 1.0e-12, "current at code 31, sign high");
        sign = 1'b0;
        #(10 * SETTLE_NS) check_value(iout_27, 10.0e-6 - 155.0e-6, 1.0e-12, "current at code 31, sign low");
        code = 5'd2;
        #(10 * SETTLE_NS) check_value(iout_27, 0.0, 1.0e-12, "current at code 2, sign low");

        // MUTE
        vin = VMID + 0.4;
        code = 5'd0;
        #(10 * SETTLE_NS);
        short = 1'b1;
        #20 check_value(iout_27, 0.0, 0.0, "current with SHORT closed");
        short = 1'b0;
        pd = 1'b1;
        #20 check_value(iout_27, 0.0, 0.0, "current in power-down");
        pd = 1'bx;
        #20 check_value(iout_27, 0.0, 0.0, "current with PD unknown");

        // SETTLING
        // First order with 1 % left at SETTLE, so 1.58 % is left at 0.9 SETTLE.
        pd = 1'b0;
        #(0.9 * SETTLE_NS) check_value(iout_27, 1.01e-3 * (1.0 - 0.01585), 0.05e-6, "current at 0.9 SETTLE");
        #(0.2 * SETTLE_NS) check_value(iout_27, 1.01e-3 * (1.0 - 0.00631), 0.05e-6, "current at 1.1 SETTLE");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
