// Self-checking bench of stim_seq driving the real-number channel model.
`timescale 1ns / 1ps

module sequencer_tb #(
    parameter real SETTLE = 2.0e-6,         // s, release to 1 %, the wake-up budget's figure
    parameter real LEAD = 5000.0            // ns, SHORT_REQ fall to the first edge of a phase
);

    localparam real PERIOD = 1000.0;        // 1 MHz bench clock
    localparam int HOLD_CYCLES = 10;
    localparam real VMID = 2.5;
    localparam real FULL_SCALE = 0.8;       // V of VIN - VMID for 2 mA at 27 C
    localparam real WIDTH = 100000.0;       // ns per phase
    localparam real GAP = 20000.0;          // ns between the phases of a pair
    localparam real STEP = 10.0;            // ns, the model's time step
    localparam real TOLERANCE = 0.01;       // of the target, from a phase's first edge
    // The model is exactly 1 % out SETTLE after release, so the limit allows for rounding.
    localparam real LIMIT = TOLERANCE * (1.0 + 1.0e-9);
    localparam real TIME_LIMIT = 3.0e6;     // ns

    // Held low from its declaration, so no simulator sees a negedge at time zero
    logic RST_N = 1'b0;
    logic CLK = 1'b0;
    logic WAKE = 1'b0;
    logic SHORT_REQ = 1'b1;
    wire PD, SHORT, READY;
    real vin = VMID;
    real iout;

    int failures = 0;
    int unknown_outputs = 0;
    bit released = 1'b0;

    stim_seq #(.HOLD_CYCLES(HOLD_CYCLES)) dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .WAKE(WAKE),
        .SHORT_REQ(SHORT_REQ),
        .PD(PD),
        .SHORT(SHORT),
        .READY(READY)
    );

    stim_channel_model #(.SETTLE(SETTLE), .TIME_STEP(STEP * 1.0e-9)) model (
        .VIN(vin),
        .VMID(VMID),
        .PD(PD),
        .SHORT(SHORT),
        .TRIM(5'd0),
        .TRIM_SIGN(1'b0),
        .IOUT(iout)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // EDGE BOOKKEEPING
    // The count moves in the active region and the outputs in the NBA region,
    // so an output event reads the number of the edge that caused it.
    int edge_count = 0;
    int pd_fall_edge, pd_rise_edge, short_rise_edge, short_fall_edge, ready_rise_edge, ready_fall_edge;
    realtime short_fall_time, short_rise_time;

    always @(posedge CLK) edge_count = edge_count + 1;

    always @(negedge PD) pd_fall_edge = edge_count;
    always @(posedge PD) pd_rise_edge = edge_count;
    always @(posedge READY) ready_rise_edge = edge_count;
    always @(negedge READY) ready_fall_edge = edge_count;
    always @(posedge SHORT) begin
        short_rise_edge = edge_count;
        short_rise_time = $realtime;
    end
    always @(negedge SHORT) begin
        short_fall_edge = edge_count;
        short_fall_time = $realtime;
    end

    // UNKNOWN OUTPUTS
    // Icarus 13 reports $isunknown true for any concatenation of nets, so the
    // reduction XOR is compared against x instead.
    function automatic bit unknown();
        return (^{PD, SHORT, READY}) === 1'bx;
    endfunction

    always @(PD or SHORT or READY or negedge CLK) begin
        if (released && unknown()) begin
            unknown_outputs++;
            $display("%0.1f ns: unknown output PD=%b SHORT=%b READY=%b", $realtime, PD, SHORT, READY);
        end
    end

    // MODEL WATCH
    // The model moves on multiples of its step, so it is read half a step later.
    bit watch_muted = 1'b0;
    bit watch_phase = 1'b0;
    bit watch_settle = 1'b0;
    real muted_worst;
    real phase_worst;
    realtime last_unsettled;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    initial begin
        real current, error;
        #(STEP / 2);
        forever begin
            current = magnitude(iout);
            error = magnitude((iout - model.target) / model.target);
            if (watch_muted && current > muted_worst) muted_worst = current;
            if (watch_phase && error > phase_worst) phase_worst = error;
            if (watch_settle && error > LIMIT) last_unsettled = $realtime;
            #(STEP);
        end
    end

    // LATENCY AND SETTLING
    realtime latency_max = 0.0;
    realtime latency_min = 1.0e9;
    realtime settle_max = 0.0;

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

    function automatic bit asleep();
        return PD === 1'b1 && SHORT === 1'b1 && READY === 1'b0;
    endfunction

    typedef enum {PD_FALL, PD_RISE, READY_RISE, SHORT_FALL, SHORT_RISE} output_event_t;

    // Wait for an output event with a limit, so a missing event fails the check.
    task automatic wait_event(input output_event_t which, input int cycles);
        fork : wait_limited
            case (which)
                PD_FALL: @(negedge PD);
                PD_RISE: @(posedge PD);
                READY_RISE: @(posedge READY);
                SHORT_FALL: @(negedge SHORT);
                SHORT_RISE: @(posedge SHORT);
            endcase
            #(cycles * PERIOD);
        join_any
        disable wait_limited;
        #1;
    endtask

    // CASES

    // reset held from time zero
    task automatic reset_from_start();
        #(3.3 * PERIOD);
        if (unknown()) begin
            unknown_outputs++;
            $display("%0.1f ns: unknown output at the end of the reset PD=%b SHORT=%b READY=%b",
                     $realtime, PD, SHORT, READY);
        end
        check(asleep(), "reset values at the end of a reset held from time zero");
        RST_N = 1'b1;
        released = 1'b1;
        wait_cycles(5);
        check(asleep(), "asleep after reset");
    endtask

    // wake sequence and hold
    task automatic wake_up(input realtime phase);
        int wake_edge;
        after_edge(phase);
        WAKE = 1'b1;
        wake_edge = edge_count;
        muted_worst = 0.0;
        watch_muted = 1'b1;
        wait_event(PD_FALL, 5);
        check(PD === 1'b0 && pd_fall_edge == wake_edge + 3, $sformatf(
              "PD falls on the third edge after WAKE (WAKE after edge %0d, PD on %0d)", wake_edge, pd_fall_edge));
        check(SHORT === 1'b1 && READY === 1'b0, "SHORT closed and READY low when PD clears");
        fork
            wait_event(READY_RISE, HOLD_CYCLES + 2);
            begin
                while (READY !== 1'b1 && edge_count <= pd_fall_edge + HOLD_CYCLES + 1) begin
                    @(negedge CLK);
                    if (READY !== 1'b1) check(SHORT === 1'b1, "SHORT closed during the hold");
                end
            end
        join
        watch_muted = 1'b0;
        check(READY === 1'b1 && ready_rise_edge - pd_fall_edge == HOLD_CYCLES, $sformatf(
              "READY %0d edges after PD, expected %0d", ready_rise_edge - pd_fall_edge, HOLD_CYCLES));
        check(SHORT === 1'b1, "SHORT still closed at READY");
        check(muted_worst == 0.0, $sformatf("current %0.3g A during the hold", muted_worst));
    endtask

    // SHORT opens on a falling request, within the synchroniser's latency
    task automatic open_short(input realtime phase);
        realtime request_time, latency;
        after_edge(phase);
        SHORT_REQ = 1'b0;
        request_time = $realtime;
        wait_event(SHORT_FALL, 4);
        check(SHORT === 1'b0, "SHORT opens on a falling SHORT_REQ");
        if (SHORT === 1'b0) begin
            latency = short_fall_time - request_time;
            if (latency > latency_max) latency_max = latency;
            if (latency < latency_min) latency_min = latency;
            check(latency > 2.0 * PERIOD && latency <= 3.0 * PERIOD,
                  $sformatf("open latency %0.1f ns, expected two to three cycles", latency));
        end
        check(READY === 1'b1 && PD === 1'b0, "READY high and PD low while open");
    endtask

    // SHORT closes on a rising request
    task automatic close_short(input realtime phase);
        realtime request_time;
        after_edge(phase);
        SHORT_REQ = 1'b1;
        request_time = $realtime;
        wait_event(SHORT_RISE, 4);
        check(SHORT === 1'b1, "SHORT closes on a rising SHORT_REQ");
        if (SHORT === 1'b1)
            check(short_rise_time - request_time <= 3.0 * PERIOD, $sformatf(
                  "close latency %0.1f ns", short_rise_time - request_time));
    endtask

    // sleep: SHORT closes one edge before PD rises
    task automatic go_to_sleep(input realtime phase);
        int short_edge_before = short_rise_edge;
        bit was_open = SHORT === 1'b0;
        after_edge(phase);
        WAKE = 1'b0;
        wait_event(PD_RISE, 5);
        check(PD === 1'b1, "PD rises after WAKE falls");
        if (was_open) begin
            check(short_rise_edge != short_edge_before && pd_rise_edge == short_rise_edge + 1, $sformatf(
                  "PD one edge after SHORT (SHORT on %0d, PD on %0d)", short_rise_edge, pd_rise_edge));
            check(ready_fall_edge == short_rise_edge, "READY falls with SHORT");
        end else begin
            check(short_rise_edge == short_edge_before, "SHORT stays closed into sleep");
        end
        check(asleep(), "asleep with SHORT closed");
        wait_cycles(3);
        check(asleep() && iout == 0.0, "asleep and no current");
    endtask

    // request already low at READY
    task automatic request_low_at_ready();
        SHORT_REQ = 1'b0;
        vin = VMID + FULL_SCALE;
        wake_up(600.0);
        muted_worst = 0.0;
        watch_muted = 1'b1;
        wait_cycles(20);
        watch_muted = 1'b0;
        check(SHORT === 1'b1, "a request low at READY leaves SHORT closed");
        check(muted_worst == 0.0, "no current while the early request waits");
        after_edge(200.0);
        SHORT_REQ = 1'b1;
        wait_cycles(4);
        check(SHORT === 1'b1 && short_rise_edge < ready_rise_edge, "SHORT stays closed while the request rises");
        open_short(800.0);
        vin = VMID;
        wait_cycles(5);
        go_to_sleep(450.0);
    endtask

    // WAKE dropped during the hold, a given number of cycles after PD clears
    task automatic wake_dropped(input int cycles, input realtime phase);
        int pd_fall_before = pd_fall_edge;
        int short_edge_before = short_rise_edge;
        int ready_edge_before = ready_rise_edge;
        SHORT_REQ = 1'b0;
        after_edge(phase);
        WAKE = 1'b1;
        wait_event(PD_FALL, 5);
        check(PD === 1'b0 && pd_fall_edge != pd_fall_before, "PD clears before the drop");
        repeat (cycles) @(posedge CLK);
        #(phase);
        WAKE = 1'b0;
        fork
            wait_event(PD_RISE, HOLD_CYCLES + 5);
            begin
                while (PD !== 1'b1 && edge_count <= pd_fall_edge + HOLD_CYCLES + 5) begin
                    @(negedge CLK);
                    check(SHORT === 1'b1 && READY === 1'b0, "SHORT closed and READY low after the drop");
                end
            end
        join
        check(PD === 1'b1, $sformatf("PD rises after WAKE drops %0d cycles into the hold", cycles));
        check(short_rise_edge == short_edge_before && ready_rise_edge == ready_edge_before,
              "SHORT and READY never move during an aborted hold");
        wait_cycles(5);
        check(asleep() && iout == 0.0, "asleep after the aborted hold");
    endtask

    // least lead of SHORT_REQ before a pair whose first phase has the given sign
    task automatic lead_pair(input real sign);
        realtime request_time, settle;
        int short_edge_before;
        SHORT_REQ = 1'b1;
        vin = VMID;
        wake_up(250.0);
        wait_cycles(2);

        // fall 1 ns after an edge, where the synchroniser takes longest
        after_edge(1.0);
        SHORT_REQ = 1'b0;
        request_time = $realtime;
        // drive already applied at release, so the model settles from zero
        vin = VMID + sign * FULL_SCALE;
        last_unsettled = 0.0;
        watch_settle = 1'b1;
        #(LEAD);

        // first phase
        phase_worst = 0.0;
        watch_phase = 1'b1;
        #(WIDTH);
        watch_phase = 1'b0;
        watch_settle = 1'b0;
        check(SHORT === 1'b0 && short_fall_time > request_time, "SHORT open in the first phase");
        if (SHORT === 1'b0 && short_fall_time > request_time) begin
            if (short_fall_time - request_time > latency_max) latency_max = short_fall_time - request_time;
            settle = last_unsettled + STEP / 2 - short_fall_time;
            if (settle > settle_max) settle_max = settle;
        end
        check(phase_worst <= LIMIT, $sformatf(
              "current %0.3f %% from its target in a phase %0.0f ns after SHORT_REQ fell",
              100.0 * phase_worst, LEAD));

        // gap and second phase under the same request
        short_edge_before = short_rise_edge;
        vin = VMID;
        #(GAP);
        vin = VMID - sign * FULL_SCALE;
        #(WIDTH);
        vin = VMID;
        check(short_rise_edge == short_edge_before && SHORT === 1'b0, "SHORT open from the first edge to the last");

        close_short(30.0);
        wait_cycles(1);
        check(iout == 0.0, "no current once SHORT closes");
        go_to_sleep(700.0);
    endtask

    // asynchronous reset while active
    task automatic reset_while_active();
        SHORT_REQ = 1'b1;
        wake_up(50.0);
        open_short(50.0);
        #(333.0);
        RST_N = 1'b0;
        #1;
        check(asleep(), "reset values at once while active");
        #(2.0 * PERIOD);
        RST_N = 1'b1;
        wait_cycles(3);
        check(asleep() && iout == 0.0, "asleep after a reset while active");
    endtask

    // SEQUENCE
    initial begin
        reset_from_start();

        // drive applied before WAKE, request high, then opened and closed over the clock phase
        vin = VMID + FULL_SCALE;
        wake_up(137.0);
        vin = VMID;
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
        go_to_sleep(300.0);

        request_low_at_ready();

        // first hold cycle, middle, and a drop seen on the edge that would raise READY
        wake_dropped(0, 100.0);
        wake_dropped(4, 900.0);
        wake_dropped(HOLD_CYCLES - 3, 20.0);

        lead_pair(1.0);
        lead_pair(-1.0);

        reset_while_active();

        // FIGURES
        $display("latency_min_us = %0.4f", latency_min / 1000.0);
        $display("latency_max_us = %0.4f", latency_max / 1000.0);
        $display("settle_us = %0.4f", settle_max / 1000.0);
        $display("least_lead_us = %0.4f", (latency_max + settle_max) / 1000.0);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // TIME LIMIT
    initial begin
        #(TIME_LIMIT);
        $display("error: the bench did not finish within %0.0f ns", TIME_LIMIT);
        $fatal(1);
    end

endmodule
