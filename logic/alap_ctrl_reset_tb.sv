`timescale 1ns / 1ps

module alap_ctrl_reset_tb;

    localparam realtime PERIOD = 20.0;
    localparam realtime LIMIT  = 1.0e5;
    localparam int      LEVELS = 4;

    logic clk   = 1'bx;
    logic rst_n = 1'bx;
    logic [LEVELS-1:0] en   = 'x;
    logic [LEVELS-1:0] test = 'x;
    wire  [5:0] got [LEVELS];

    int checks  = 0;
    int unknown = 0;
    int unknown_before_reset = 0;
    int after_reset[] = '{1, 2, 3, 4, 6, 8, 12, 16, 24};

    // one controller for each pair of EN and TEST levels, every register starting unknown
    for (genvar i = 0; i < LEVELS; i++) begin : level
        alap_ctrl dut (
            .clk(clk), .rst_n(rst_n), .en(en[i]), .test(test[i]),
            .bias_en(got[i][5]), .wake(got[i][4]), .ready(got[i][3]),
            .sel_probe(got[i][2]), .sel_tap(got[i][1]), .div_en(got[i][0])
        );
    end

    function automatic int unknown_bits(input bit show);
        string names[6] = '{"div_en", "sel_tap", "sel_probe", "ready", "wake", "bias_en"};
        int count = 0;
        for (int i = 0; i < LEVELS; i++)
            for (int b = 0; b < 6; b++)
                if (got[i][b] !== 1'b0 && got[i][b] !== 1'b1) begin
                    count++;
                    if (show && unknown + count <= 20)
                        $display("%0.3f ns: %s is %b with EN %b and TEST %b", $realtime, names[b], got[i][b],
                                 en[i], test[i]);
                end
        return count;
    endfunction

    task automatic check();
        checks += LEVELS * $bits(got[0]);
        unknown += unknown_bits(1'b1);
    endtask

    // checks and input changes fall 5 ns before a rising edge, so none races the clock
    task automatic check_cycles();
        int cycle = 0;
        foreach (after_reset[k]) begin
            #((after_reset[k] - cycle) * PERIOD);
            cycle = after_reset[k];
            check();
        end
    endtask

    initial begin
        #(LIMIT);
        $fatal(1, "alap_ctrl_reset_tb: the stimulus did not end within %0.0f ns", LIMIT);
    end

    initial begin
        #2.0;
        unknown_before_reset = unknown_bits(1'b0);

        #3.0;
        rst_n = 1'b0;
        clk   = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none

        // reset with EN and TEST unknown, then at their levels
        #(4 * PERIOD + 4.999);
        check();
        #(PERIOD);
        for (int i = 0; i < LEVELS; i++) begin
            en[i]   = i[1];
            test[i] = i[0];
        end
        #(PERIOD);
        check();

        // after reset, then with every level swapped
        rst_n = 1'b1;
        check_cycles();
        en   = ~en;
        test = ~test;
        check_cycles();

        $display("alap_ctrl_reset_tb unknown before reset %0d", unknown_before_reset);
        if (unknown_before_reset == 0)
            $fatal(1, "alap_ctrl_reset_tb: no output started unknown, so the test proves nothing");
        $display("alap_ctrl_reset_tb result checks %0d unknown_outputs %0d", checks, unknown);
        $finish;
    end

endmodule
