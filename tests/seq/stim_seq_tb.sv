`timescale 1ns / 1ps

module stim_seq_tb;

    localparam real PERIOD = 1000.0;        // 1 MHz bench clock
    localparam int HOLD_CYCLES = 10;
    localparam int LATENCY_CYCLES = 3;      // worst case, SHORT_REQ fall to SHORT fall

    logic CLK = 1'b0;
    logic RST_N;
    logic WAKE = 1'b0;
    logic SHORT_REQ = 1'b1;
    wire PD, SHORT, READY;

    int failures = 0;
    int unknown_outputs = 0;
    bit checking_unknowns = 1'b0;

    int edge_count = 0;
    int pd_fall_edge, pd_rise_edge, short_rise_edge, ready_rise_edge, ready_fall_edge;
    realtime short_fall_time, short_rise_time;
    realtime latency_max = 0.0;
    realtime latency_min = 1.0e9;

    stim_seq #(.HOLD_CYCLES(HOLD_CYCLES)) dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .WAKE(WAKE),
        .SHORT_REQ(SHORT_REQ),
        .PD(PD),
        .SHORT(SHORT),
        .READY(READY)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // EDGE BOOKKEEPING
    // Outputs settle in the NBA region, after this count has moved on.
    always @(posedge CLK) edge_count = edge_count + 1;

    always @(negedge PD) pd_fall_edge = edge_count;
    always @(posedge PD) pd_rise_edge = edge_count;
    always @(posedge READY) ready_rise_edge = edge_count;
    always @(negedge READY) ready_fall_edge = edge_count;
    always @(posedge SHORT) begin
        short_rise_edge = edge_count;
        short_rise_time = $realtime;
    end
    always @(negedge SHORT) short_fall_time = $realtime;

    // UNKNOWN OUTPUTS
    // Icarus 13 reports $isunknown true for any concatenation of nets, so the
    // reduction XOR is compared against x instead.
    always @(PD or SHORT or READY or negedge CLK) begin
        if (checking_unknowns && (^{PD, SHORT, READY}) === 1'bx) begin
            unknown_outputs++;
            $display("%0.1f ns: unknown output PD=%b SHORT=%b READY=%b", $realtime, PD, SHORT, READY);
        end
    end

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns: %s (PD=%b SHORT=%b READY=%b)", $realtime, what, PD, SHORT, READY);
        end
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge CLK);
    endtask

    // Move to a given delay after the next rising clock edge.
    task automatic after_edge(input realtime delay);
        @(posedge CLK);
        #(delay);
    endtask

    task automatic wake_up(input realtime phase);
        int wake_edge;
        after_edge(phase);
        WAKE = 1'b1;
        wake_edge = edge_count;
        @(negedge PD);
        #1;
        check(pd_fall_edge == wake_edge + 3, "PD falls on the third edge after WAKE");
        check(SHORT === 1'b1 && READY === 1'b0, "SHORT closed and READY low when PD clears");
        fork
            begin
                @(posedge READY);
                #1;
            end
            begin
                while (READY !== 1'b1) begin
                    @(negedge CLK);
                    if (READY !== 1'b1) check(SHORT === 1'b1, "SHORT closed during hold");
                end
            end
        join
        check(ready_rise_edge - pd_fall_edge == HOLD_CYCLES, $sformatf(
              "READY %0d edges after PD, expected %0d", ready_rise_edge - pd_fall_edge, HOLD_CYCLES));
        check(SHORT === 1'b1, "SHORT still closed at READY");
    endtask

    task automatic open_short(input realtime phase);
        realtime request_time, latency;
        after_edge(phase);
        SHORT_REQ = 1'b0;
        request_time = $realtime;
        fork : wait_open
            @(negedge SHORT);
            #(LATENCY_CYCLES * PERIOD + 1.0);
        join_any
        disable wait_open;
        check(SHORT === 1'b0, "SHORT opens within the latency");
        if (SHORT === 1'b0) begin
            latency = short_fall_time - request_time;
            if (latency > latency_max) latency_max = latency;
            if (latency < latency_min) latency_min = latency;
            check(latency <= LATENCY_CYCLES * PERIOD, $sformatf("open latency %0.1f ns", latency));
            check(latency > 2.0 * PERIOD, $sformatf("open latency %0.1f ns below two cycles", latency));
        end
        check(READY === 1'b1 && PD === 1'b0, "READY high and PD low while open");
    endtask

    task automatic close_short(input realtime phase);
        realtime request_time;
        after_edge(phase);
        SHORT_REQ = 1'b1;
        request_time = $realtime;
        fork : wait_close
            @(posedge SHORT);
            #(LATENCY_CYCLES * PERIOD + 1.0);
        join_any
        disable wait_close;
        check(SHORT === 1'b1, "SHORT closes within the latency");
        if (SHORT === 1'b1)
            check(short_rise_time - request_time <= LATENCY_CYCLES * PERIOD, "close latency");
    endtask

    task automatic go_to_sleep(input realtime phase);
        after_edge(phase);
        WAKE = 1'b0;
        @(posedge PD);
        #1;
        check(pd_rise_edge == short_rise_edge + 1, $sformatf(
              "PD rises one edge after SHORT (SHORT %0d, PD %0d)", short_rise_edge, pd_rise_edge));
        check(ready_fall_edge == short_rise_edge, "READY falls with SHORT");
        check(SHORT === 1'b1 && READY === 1'b0, "asleep with SHORT closed");
    endtask

    initial begin
        // RESET
        RST_N = 1'b0;
        #1;
        checking_unknowns = 1'b1;
        check(PD === 1'b1 && SHORT === 1'b1 && READY === 1'b0, "reset values");
        #(3.3 * PERIOD);
        RST_N = 1'b1;
        wait_cycles(5);
        check(PD === 1'b1 && SHORT === 1'b1 && READY === 1'b0, "idle after reset");

        // REQUEST ALREADY LOW AT READY
        SHORT_REQ = 1'b0;
        wake_up(137.0);
        wait_cycles(20);
        check(SHORT === 1'b1, "request low at READY leaves SHORT closed");

        // OPEN AND CLOSE OVER CLOCK PHASE
        close_short(20.0);
        wait_cycles(4);
        open_short(1.0);
        wait_cycles(3);
        close_short(1.0);
        wait_cycles(3);
        open_short(250.0);
        wait_cycles(3);
        close_short(500.0);
        wait_cycles(3);
        open_short(500.0);
        wait_cycles(3);
        close_short(999.0);
        wait_cycles(3);
        open_short(999.0);
        wait_cycles(3);
        close_short(750.0);
        wait_cycles(3);
        open_short(750.0);
        wait_cycles(5);

        // SLEEP WITH SHORT OPEN
        go_to_sleep(300.0);
        wait_cycles(5);
        check(PD === 1'b1 && SHORT === 1'b1 && READY === 1'b0, "asleep");

        // SECOND WAKE WITH REQUEST HIGH
        SHORT_REQ = 1'b1;
        wake_up(600.0);
        open_short(400.0);
        go_to_sleep(850.0);

        // WAKE DROPPED DURING HOLD
        SHORT_REQ = 1'b0;
        after_edge(100.0);
        WAKE = 1'b1;
        @(negedge PD);
        wait_cycles(4);
        WAKE = 1'b0;
        wait_cycles(5);
        check(PD === 1'b1 && SHORT === 1'b1 && READY === 1'b0, "back asleep after short wake");
        check(ready_rise_edge < pd_fall_edge, "no READY during aborted hold");

        // ASYNCHRONOUS RESET WHILE ACTIVE
        SHORT_REQ = 1'b1;
        wake_up(50.0);
        open_short(50.0);
        #(333.0);
        RST_N = 1'b0;
        #1;
        check(PD === 1'b1 && SHORT === 1'b1 && READY === 1'b0, "reset while active");
        #(2.0 * PERIOD);
        RST_N = 1'b1;
        wait_cycles(3);

        $display("latency SHORT_REQ fall to SHORT fall: min %0.1f ns, max %0.1f ns (limit %0d cycles)",
                 latency_min, latency_max, LATENCY_CYCLES);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "stim_seq test failed");
        $finish;
    end

    initial begin
        #(400.0 * PERIOD);
        $display("FAIL: timeout");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(1, "stim_seq test timed out");
    end

endmodule
