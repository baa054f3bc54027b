module alap_ctrl #(
    parameter int WAKE_CYCLES  = 3,
    parameter int READY_CYCLES = 10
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

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES + READY_CYCLES);

    logic clear_n;
    logic en_meta, en_sync;
    logic test_meta, test_sync;
    logic [COUNT_BITS-1:0] count;
    logic woken;
    logic probe_off;

    // en low acts as a second asynchronous reset
    assign clear_n = rst_n & en;

    // every register after the synchronisers sees D equal to its reset value while
    // the synchronisers are clear, so clear_n may be released at any point of the clock

    // synchronisers
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            en_meta   <= 1'b0;
            en_sync   <= 1'b0;
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            en_meta   <= 1'b1;
            en_sync   <= en_meta;
            test_meta <= test;
            test_sync <= test_meta;
        end
    end

    // wake-up timer
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            woken <= 1'b0;
            ready <= 1'b0;
        end else if (en_sync && !ready) begin
            count <= count + 1'b1;
            if (count == COUNT_BITS'(WAKE_CYCLES - 1))
                woken <= 1'b1;
            if (count == COUNT_BITS'(WAKE_CYCLES + READY_CYCLES - 1))
                ready <= 1'b1;
        end
    end

    // input selector
    // {sel_tap, probe_off, div_en} is a thermometer code stepping one place a clock
    // towards test_sync, so one selector output at most changes at each edge
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            div_en    <= 1'b0;
            probe_off <= 1'b0;
            sel_tap   <= 1'b0;
        end else begin
            div_en    <= test_sync | probe_off;
            probe_off <= test_sync ? div_en : sel_tap;
            sel_tap   <= test_sync & probe_off;
        end
    end

    assign bias_en   = clear_n;
    assign wake      = clear_n & ~woken;
    assign sel_probe = clear_n & ~probe_off;

endmodule
