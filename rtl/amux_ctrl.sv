// Channel controller of amux4: a one-hot select, and ready once the channel has settled.
module amux_ctrl #(
    parameter int SETTLE_CYCLES = 100  // 2 us at 50 MHz, the highest clock
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       req,
    input  logic [1:0] channel,
    output logic [3:0] sel,
    output logic       ready
);

    localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES);

    // RESET SYNCHRONISER
    // rst_n asserts at once and is released two edges later, on the clock.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // SELECT AND SETTLE COUNT
    // ready rises only for the channel of an accepted request, so after reset sel
    // holds channel 0 with ready low until the first request.
    logic                   armed;
    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sel   <= 4'b0000;
            ready <= 1'b0;
            armed <= 1'b0;
            count <= '0;
        end else if (req) begin
            sel   <= 4'b0001 << channel;
            ready <= 1'b0;
            armed <= 1'b1;
            count <= '0;
        end else begin
            if (sel == 4'b0000)
                sel <= 4'b0001;
            if (armed && !ready) begin
                if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1))
                    ready <= 1'b1;
                else
                    count <= count + 1'b1;
            end
        end

endmodule
