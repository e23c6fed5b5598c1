// Real-number model of the stimulator channel's output current for chip simulation.
`timescale 1ns / 1ps

module stim_channel_model #(
    parameter real TRANSFER = 2.5e-3,     // A/V of VIN - VMID, at T_REF
    parameter real T_REF = 27.0,          // C
    parameter real TEMP = 27.0,           // die temperature, C
    parameter real TEMP_EXPONENT = 0.9,   // transfer goes as (T_REF / TEMP)^0.9 in kelvin
    parameter real OFFSET = 0.0,          // A at zero input, trim code 0
    parameter real TRIM_STEP = 5.0e-6,    // A per code with TRIM_SIGN high
    parameter real CLAMP = 3.0e-3,        // A
    parameter real SETTLE = 2.0e-6,       // s from release to within 1 %
    parameter real TIME_STEP = 10.0e-9    // s
) (
    input  real        VIN,
    input  real        VMID,
    input  logic       PD,
    input  logic       SHORT,
    input  logic [4:0] TRIM,
    input  logic       TRIM_SIGN,
    output real        IOUT               // A, out of OUTP through the electrode into OUTN
);

    localparam real KELVIN = 273.15;
    localparam real GAIN = TRANSFER * ((T_REF + KELVIN) / (TEMP + KELVIN)) ** TEMP_EXPONENT;
    localparam real TAU = SETTLE / $ln(100.0);
    localparam real DECAY = $exp(-TIME_STEP / TAU);
    localparam real STEP_NS = TIME_STEP * 1.0e9;

    real trim;
    real drive;
    real target;

    // STATIC TRANSFER
    always @* begin
        trim = (TRIM_SIGN ? 1.0 : -1.0) * TRIM_STEP * TRIM;
        drive = GAIN * (VIN - VMID) + OFFSET + trim;
        if (drive > CLAMP)
            target = CLAMP;
        else if (drive < -CLAMP)
            target = -CLAMP;
        else
            target = drive;
    end

    // RELEASE AND MUTE
    // A step of VIN settles with the same time constant as a release.
    // Power-down and a closed short both mute the output at once. An unknown
    // control mutes it too, so the output never follows a control it cannot read.
    initial IOUT = 0.0;

    always #(STEP_NS) begin
        if (PD !== 1'b0 || SHORT !== 1'b0)
            IOUT = 0.0;
        else
            IOUT = target + (IOUT - target) * DECAY;
    end

endmodule
