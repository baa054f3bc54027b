`timescale 1ns / 1ps

module alap_ctrl_tb;

    localparam realtime PERIOD = 20.0;
    localparam realtime WINDOW = 0.5;
    localparam realtime LIMIT  = 2.0e6;
    localparam int      EVENTS = 400;
    localparam int      SHOWN  = 20;

    // every stimulus lands on a 10 ps grid and every check 1 ps off it, so no check races an input
    localparam realtime SETTLE = 0.049;

    logic phase   = 1'b0;
    logic clk     = 1'b0;
    logic running = 1'b1;
    logic rst_n   = 1'b0;
    logic en      = 1'b0;
    logic test    = 1'b0;
    integer seed  = 7411;

    wire bias_en, wake, sel_probe, sel_tap, div_en, ready;
    wire [5:0] got;
    wire [5:0] early_out, late_out;

    int checks     = 0;
    int mismatches = 0;
    int order      = 0;
    int ready_rises, tap_connects, probe_returns, clock_stops, uncertain_edges;

    bit timer_early   = 1'b1;
    bit timer_late    = 1'b1;
    bit select_early  = 1'b1;
    bit select_late   = 1'b1;

    alap_ctrl dut (
        .clk(clk), .rst_n(rst_n), .en(en), .test(test),
        .bias_en(bias_en), .wake(wake), .sel_probe(sel_probe), .sel_tap(sel_tap), .div_en(div_en), .ready(ready)
    );

    // An input that changes within WINDOW before a rising edge of CLK, or on it, may be taken by a
    // synchroniser at that edge or at the next, which the sequence leaves open. The two resolutions run
    // side by side, and the controller must follow one of them until they agree again, so the bench
    // allows exactly one cycle there and nowhere else.
    alap_ctrl_model #(.LATE(1'b0), .WINDOW(WINDOW)) early (
        .clk(clk), .rst_n(rst_n), .en(en), .test(test),
        .bias_en(early_out[5]), .wake(early_out[4]), .ready(early_out[3]),
        .sel_probe(early_out[2]), .sel_tap(early_out[1]), .div_en(early_out[0])
    );

    alap_ctrl_model #(.LATE(1'b1), .WINDOW(WINDOW)) late (
        .clk(clk), .rst_n(rst_n), .en(en), .test(test),
        .bias_en(late_out[5]), .wake(late_out[4]), .ready(late_out[3]),
        .sel_probe(late_out[2]), .sel_tap(late_out[1]), .div_en(late_out[0])
    );

    assign got = {bias_en, wake, ready, sel_probe, sel_tap, div_en};

    // phase runs free and marks where CLK's rising edges fall, whether CLK runs or not
    initial forever begin
        #(PERIOD / 2);
        phase = 1'b1;
        clk   = running;
        #(PERIOD / 2);
        phase = 1'b0;
        clk   = 1'b0;
    end

    // checking
    function automatic string outputs(input logic [5:0] value);
        return $sformatf("bias_en %b wake %b ready %b sel_probe %b sel_tap %b div_en %b",
                         value[5], value[4], value[3], value[2], value[1], value[0]);
    endfunction

    task automatic miss(input string what, input string where);
        mismatches++;
        if (mismatches <= SHOWN)
            $display("%0.3f ns %s: %s, got %s, expected %s or %s", $realtime, where, what,
                     outputs(got), outputs(early_out), outputs(late_out));
    endtask

    task automatic check(input string where);
        checks++;

        if (got[5] !== early_out[5])
            miss("bias_en", where);

        timer_early = timer_early && got[4:3] === early_out[4:3];
        timer_late  = timer_late && got[4:3] === late_out[4:3];
        if (!timer_early && !timer_late)
            miss("wake or ready", where);
        if (early.edges == late.edges) begin
            timer_early = 1'b1;
            timer_late  = 1'b1;
        end

        select_early = select_early && got[2:0] === early_out[2:0];
        select_late  = select_late && got[2:0] === late_out[2:0];
        if (!select_early && !select_late)
            miss("selector", where);
        if (early.step == late.step && early.test_taken == late.test_taken) begin
            select_early = 1'b1;
            select_late  = 1'b1;
        end

        if (sel_probe === 1'b1 && sel_tap === 1'b1)
            miss("sel_probe and sel_tap high together", where);
        if (sel_tap === 1'b1 && div_en !== 1'b1)
            miss("sel_tap high without div_en", where);
    endtask

    initial begin
        #(PERIOD / 2 + 0.199);
        forever begin
            check("after the edge");
            #(PERIOD / 2);
            check("mid-cycle");
            #(PERIOD / 2);
        end
    end

    always @(rst_n or en or test or running)
        fork
            #(SETTLE) check("after an input");
        join_none

    // break-before-make between checks
    always @(sel_probe or sel_tap or div_en) begin
        #0.001;
        if (sel_probe === 1'b1 && sel_tap === 1'b1) begin
            order++;
            miss("sel_probe and sel_tap overlap", "selector change");
        end
        if (sel_tap === 1'b1 && div_en !== 1'b1) begin
            order++;
            miss("sel_tap without div_en", "selector change");
        end
    end

    // coverage
    always @(posedge ready) ready_rises++;
    always @(posedge sel_tap) tap_connects++;
    always @(posedge sel_probe) if (div_en === 1'b1) probe_returns++;
    always @(negedge running) clock_stops++;
    always @(posedge phase) if (early.edges != late.edges || early.step != late.step) uncertain_edges++;

    // stimulus
    task automatic at_phase(input realtime offset);
        @(posedge phase);
        #(offset);
    endtask

    task automatic wait_cycles(input int count);
        #(count * PERIOD);
    endtask

    task automatic enable(input realtime offset);
        at_phase(offset);
        en = 1'b1;
    endtask

    task automatic disable_after(input int count);
        wait_cycles(count);
        at_phase(7.0);
        en = 1'b0;
        wait_cycles(2);
    endtask

    task automatic pulse_en(input realtime offset, input realtime width);
        at_phase(offset);
        en = 1'b0;
        #(width);
        en = 1'b1;
    endtask

    task automatic pulse_reset(input realtime offset, input realtime width);
        at_phase(offset);
        rst_n = 1'b0;
        #(width);
        rst_n = 1'b1;
    endtask

    task automatic set_test(input realtime offset, input logic level);
        at_phase(offset);
        test = level;
    endtask

    task automatic stop_clock(input realtime offset, input int count);
        at_phase(offset);
        running = 1'b0;
        wait_cycles(count);
        running = 1'b1;
    endtask

    function automatic int draw(input int low, input int high);
        return low + {$random(seed)} % (high - low + 1);
    endfunction

    // a phase in 10 ps steps, at least 1 ns clear of each rising edge
    function automatic realtime draw_phase();
        return draw(100, 1900) / 100.0;
    endfunction

    realtime phases[] = '{0.0, 0.3, 2.5, 5.0, 9.9, 10.1, 15.0, 19.0, 19.6, 19.9};
    realtime widths[] = '{0.3, 4.0, 13.0, 30.0, 50.0};

    initial begin
        #(LIMIT);
        $fatal(1, "alap_ctrl_tb: the stimulus did not end within %0.0f ns", LIMIT);
    end

    initial begin
        // reset at power-up, then EN within and after reset
        wait_cycles(3);
        enable(4.0);
        wait_cycles(3);
        at_phase(6.0);
        rst_n = 1'b1;
        disable_after(20);

        // EN at every phase of the clock, TEST low and high
        foreach (phases[i])
            for (int level = 0; level < 2; level++) begin
                set_test(1.0, level[0]);
                enable(phases[i]);
                disable_after(20);
            end
        set_test(1.0, 1'b0);

        // EN low pulses during wake-up and after READY
        foreach (widths[w])
            for (int cycle = 1; cycle <= 16; cycle += (cycle < 6 ? 1 : 5)) begin
                enable(5.0);
                wait_cycles(cycle - 1);
                pulse_en(cycle % 2 ? 8.0 : 17.0, widths[w]);
                disable_after(20);
            end

        // TEST with EN high, leaving each step of the sequence part-way
        enable(3.0);
        wait_cycles(18);
        foreach (phases[i]) begin
            set_test(phases[i], 1'b1);
            wait_cycles(8);
            set_test(phases[i], 1'b0);
            wait_cycles(8);
        end
        for (int cycle = 1; cycle <= 6; cycle++) begin
            set_test(4.0, 1'b1);
            wait_cycles(cycle - 1);
            set_test(12.0, 1'b0);
            wait_cycles(cycle - 1);
            set_test(16.0, 1'b1);
            wait_cycles(8);
            set_test(4.0, 1'b0);
            wait_cycles(cycle - 1);
            set_test(12.0, 1'b1);
            wait_cycles(8);
            set_test(4.0, 1'b0);
            wait_cycles(8);
        end

        // TEST pulses shorter than a cycle, clear of an edge and across one
        set_test(3.0, 1'b1);
        #(6.0) test = 1'b0;
        wait_cycles(8);
        set_test(19.0, 1'b1);
        #(2.0) test = 1'b0;
        wait_cycles(8);
        disable_after(1);

        // TEST with EN low
        for (int i = 0; i < 6; i++)
            set_test(2.0 + 3.0 * i, ~test);
        enable(11.0);
        wait_cycles(20);
        at_phase(7.0);
        en = 1'b0;
        set_test(5.0, 1'b1);
        set_test(13.0, 1'b0);
        set_test(9.0, 1'b1);
        enable(15.0);
        disable_after(20);
        set_test(1.0, 1'b0);

        // TEST during wake-up
        for (int cycle = 1; cycle <= 16; cycle += (cycle < 7 ? 1 : 4)) begin
            enable(5.0);
            wait_cycles(cycle - 1);
            set_test(13.0, 1'b1);
            wait_cycles(6);
            set_test(2.0, 1'b0);
            disable_after(12);
        end
        for (int cycle = 1; cycle <= 5; cycle++) begin
            set_test(1.0, 1'b1);
            enable(8.0);
            wait_cycles(cycle);
            set_test(6.0, 1'b0);
            disable_after(20);
        end
        set_test(1.0, 1'b0);

        // RST_N during wake-up and during the selector sequence
        foreach (widths[w]) begin
            for (int cycle = 2; cycle <= 14; cycle += 6) begin
                enable(5.0);
                wait_cycles(cycle - 1);
                pulse_reset(14.0, widths[w]);
                disable_after(20);
            end
            enable(5.0);
            wait_cycles(18);
            for (int step = 1; step <= 4; step++) begin
                set_test(3.0, 1'b1);
                wait_cycles(step);
                pulse_reset(11.0, widths[w]);
                wait_cycles(8);
                set_test(3.0, 1'b0);
                wait_cycles(8);
            end
            disable_after(1);
        end
        foreach (phases[i]) begin
            at_phase(2.0);
            rst_n = 1'b0;
            enable(6.0);
            at_phase(phases[i]);
            rst_n = 1'b1;
            disable_after(20);
        end

        // CLK stopped and restarted
        for (int cycle = 0; cycle <= 12; cycle += (cycle < 4 ? 1 : 4)) begin
            if (cycle == 0) begin
                at_phase(2.0);
                running = 1'b0;
                enable(6.0);
            end else begin
                enable(6.0);
                wait_cycles(cycle - 1);
                at_phase(15.0);
                running = 1'b0;
            end
            wait_cycles(30);
            if (cycle == 3) begin
                set_test(4.0, 1'b1);
                wait_cycles(4);
            end
            if (cycle == 8) begin
                pulse_en(9.0, 3.0);
                wait_cycles(4);
            end
            at_phase(12.0);
            running = 1'b1;
            wait_cycles(20);
            set_test(4.0, 1'b0);
            disable_after(8);
        end
        enable(5.0);
        wait_cycles(20);
        set_test(3.0, 1'b1);
        wait_cycles(1);
        stop_clock(17.0, 10);
        wait_cycles(6);
        set_test(3.0, 1'b0);
        wait_cycles(2);
        stop_clock(17.0, 10);
        disable_after(8);

        // random order with a fixed seed
        rst_n = 1'b1;
        for (int i = 0; i < EVENTS; i++) begin
            wait_cycles(draw(0, 18));
            case (draw(0, 9))
                0, 1, 2: set_test(draw_phase(), ~test);
                3, 4:    begin at_phase(draw_phase()); en = ~en; end
                5:       begin at_phase(draw_phase()); rst_n = ~rst_n; end
                6, 7:    begin
                             realtime start;
                             int cycles;
                             start  = draw_phase();
                             cycles = draw(0, 3);
                             at_phase(start);
                             en = ~en;
                             #(cycles == 0 ? 0.3 : cycles * PERIOD + draw_phase() - start);
                             en = ~en;
                         end
                8:       stop_clock(draw_phase(), draw(1, 12));
                default: begin
                             at_phase(draw_phase());
                             en = 1'b1;
                             rst_n = 1'b1;
                             wait_cycles(draw(16, 24));
                         end
            endcase
        end
        wait_cycles(30);

        $display("alap_ctrl_tb coverage ready_rises %0d tap_connects %0d probe_returns %0d clock_stops %0d uncertain_edges %0d",
                 ready_rises, tap_connects, probe_returns, clock_stops, uncertain_edges);
        if (ready_rises == 0 || tap_connects == 0 || probe_returns == 0 || clock_stops == 0 || uncertain_edges == 0)
            $fatal(1, "alap_ctrl_tb: a sequence was never reached, so the bench proves nothing");
        $display("alap_ctrl_tb result checks %0d mismatches %0d order %0d", checks, mismatches, order);
        $finish;
    end

endmodule
