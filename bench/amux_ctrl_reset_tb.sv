`timescale 1ns / 1ps

module amux_ctrl_reset_tb;

    localparam int  SYNC_STAGES   = 2;     // release edges that the reset synchroniser holds
    localparam real PERIOD_NS     = 20.0;  // 50 MHz

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic       req     = 1'bx;
    logic [1:0] channel = 2'bxx;
    logic [3:0] sel;
    logic       ready;

    int   settle_cycles;
    logic counting  = 1'b0;
    int   samples   = 0;
    int   scheduled = 0;
    int   unknown   = 0;

    amux_ctrl dut (
        .clk(clk), .rst_n(rst_n), .req(req), .channel(channel), .sel(sel), .ready(ready)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // UNKNOWN COUNT
    always @(negedge clk)
        if (counting) begin
            samples++;
            unknown += $isunknown(sel) + $isunknown(ready);
        end

    // STIMULUS
    task automatic idle(input int count);
        repeat (count) @(negedge clk);
        scheduled += count;
    endtask

    task automatic request(input logic [1:0] target);
        req     = 1'b1;
        channel = target;
        idle(1);
        req     = 1'b0;
    endtask

    // The inputs stay unknown through the release edges too, because the synchroniser
    // still holds the controller in reset there.
    task automatic reset_with_unknown_inputs(input int count);
        req     = 1'bx;
        channel = 2'bxx;
        #(PERIOD_NS / 4.0) rst_n = 1'b0;
        counting = 1'b1;
        idle(count);
        #(PERIOD_NS / 4.0) rst_n = 1'b1;
        idle(SYNC_STAGES);
        req     = 1'b0;
        channel = 2'd0;
    endtask

    initial begin
        settle_cycles = dut.SETTLE_CYCLES;
        reset_with_unknown_inputs(4);
        idle(settle_cycles + 5);
        request(2'd1);
        idle(settle_cycles / 2);

        // mid-count
        reset_with_unknown_inputs(3);
        idle(5);
        request(2'd2);
        idle(settle_cycles + 5);

        // ready high
        reset_with_unknown_inputs(3);
        idle(settle_cycles);

        if (samples == 0 || samples != scheduled)
            $fatal(1, "the reset test took %0d samples of %0d falling edges", samples, scheduled);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
