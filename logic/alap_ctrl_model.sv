`timescale 1ns / 1ps

module alap_ctrl_model #(
    // an input that changes within WINDOW before a rising edge of CLK, or on it, is taken
    // at that edge, or with LATE at the next one
    parameter bit      LATE   = 1'b0,
    parameter realtime WINDOW = 0.5
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic test,
    output logic bias_en,
    output logic wake,
    output logic sel_probe,
    output logic sel_tap,
    output logic div_en,
    output logic ready
);

    localparam int SYNC_EDGES  = 2;
    localparam int WAKE_EDGES  = SYNC_EDGES + 3;
    localparam int READY_EDGES = WAKE_EDGES + 10;

    // selector steps
    localparam int PROBE   = 0;
    localparam int DIVIDER = 1;
    localparam int OPEN    = 2;
    localparam int TAP     = 3;

    logic    enabled;
    realtime enabled_at = -1.0e9;
    realtime test_at    = -1.0e9;
    logic    test_now   = 1'b0;
    logic    test_was   = 1'b0;

    // edges at which the synchroniser has taken EN, saturating at READY_EDGES
    int edges = 0;

    // TEST as taken at the last two edges, newest first
    logic [SYNC_EDGES-1:0] test_taken = '0;
    int step = PROBE;

    assign enabled = rst_n === 1'b1 && en === 1'b1;

    always @(posedge enabled) enabled_at = $realtime;

    always @(test) begin
        test_was = test_now;
        test_now = test;
        test_at  = $realtime;
    end

    always @(negedge enabled) begin
        edges      = 0;
        test_taken = '0;
        step       = PROBE;
    end

    // an edge is taken 1 ps late, so an input that changes at the same instant is always seen
    always @(posedge clk) begin
        realtime edge_at;
        logic    test_at_edge;

        edge_at = $realtime;
        #0.001;
        test_at_edge = test_at > edge_at ? test_was : test_now;
        if (LATE && edge_at - test_at <= WINDOW && test_at <= edge_at)
            test_at_edge = test_was;

        if (enabled && enabled_at <= edge_at && !(LATE && edge_at - enabled_at <= WINDOW)) begin
            if (step < TAP && test_taken[SYNC_EDGES-1])
                step = step + 1;
            else if (step > PROBE && !test_taken[SYNC_EDGES-1])
                step = step - 1;

            test_taken = {test_taken[SYNC_EDGES-2:0], test_at_edge};
            if (edges < READY_EDGES)
                edges = edges + 1;
        end
    end

    assign bias_en   = enabled;
    assign wake      = enabled && edges < WAKE_EDGES;
    assign ready     = enabled && edges >= READY_EDGES;
    assign div_en    = enabled && step >= DIVIDER;
    assign sel_probe = enabled && step < OPEN;
    assign sel_tap   = enabled && step == TAP;

endmodule
