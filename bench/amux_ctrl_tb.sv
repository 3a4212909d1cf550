`timescale 1ns / 1ps

module amux_ctrl_tb;

    localparam int  SYNC_STAGES   = 2;       // release edges that the reset synchroniser holds
    localparam real FAST_NS       = 20.0;    // 50 MHz, the highest clock
    localparam real SLOW_NS       = 50.0;    // 20 MHz
    localparam real SETTLE_NS     = 2000.0;
    localparam int  RANDOM_FAST   = 40000;   // rising edges of random requests at 50 MHz
    localparam int  RANDOM_SLOW   = 10000;   // and at 20 MHz
    localparam int  MESSAGES      = 20;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic       req     = 1'b0;
    logic [1:0] channel = 2'd0;
    logic [3:0] sel;
    logic       ready;

    int     settle_cycles;   // the design's own count, as shipped
    real    period_ns = FAST_NS;
    integer seed      = 1;
    int     failures  = 0;
    int     checks    = 0;
    int     edges     = 0;
    int     compares  = 0;

    amux_ctrl dut (
        .clk(clk), .rst_n(rst_n), .req(req), .channel(channel), .sel(sel), .ready(ready)
    );

    always #(period_ns / 2.0) clk = ~clk;

    task automatic check(input logic pass, input string what);
        checks++;
        if (pass !== 1'b1) begin
            failures++;
            if (failures <= MESSAGES)
                $display("error at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // REFERENCE MODEL
    // Blocking assignments at the rising edge are safe here, because the inputs change
    // only at the falling edge.
    logic       started = 1'b0; // the first reset has begun
    int         release_edges;  // rising edges since rst_n rose, up to SYNC_STAGES
    logic       running;        // the controller has left reset
    logic       armed;          // a request has been accepted since reset
    int         elapsed;        // rising edges since the accepted request
    logic [3:0] model_sel;
    logic       model_ready;

    // coverage of the rules
    int accepted, lost, back_to_back, during_settling, same_channel, at_ready_edge;
    int after_ready, ready_rises, slow_ready_rises, reset_in_count, reset_with_ready;
    logic accepted_last_edge;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            if (armed && !model_ready) reset_in_count++;
            if (model_ready) reset_with_ready++;
            started            = 1'b1;
            release_edges      = 0;
            running            = 1'b0;
            armed              = 1'b0;
            elapsed            = 0;
            model_sel          = 4'b0000;
            model_ready        = 1'b0;
            accepted_last_edge = 1'b0;
        end else if (release_edges < SYNC_STAGES) begin
            release_edges++;
            if (req) lost++;
        end else begin
            running = 1'b1;
            if (req) begin
                accepted++;
                if (accepted_last_edge) back_to_back++;
                if (armed && !model_ready) during_settling++;
                if (model_sel == 4'b0001 << channel) same_channel++;
                if (armed && !model_ready && elapsed == settle_cycles - 1) at_ready_edge++;
                if (model_ready) after_ready++;
                model_sel   = 4'b0001 << channel;
                model_ready = 1'b0;
                armed       = 1'b1;
                elapsed     = 0;
            end else begin
                if (model_sel == 4'b0000) model_sel = 4'b0001;
                if (armed && !model_ready) begin
                    elapsed++;
                    if (elapsed == settle_cycles) begin
                        model_ready = 1'b1;
                        ready_rises++;
                        if (period_ns == SLOW_NS) slow_ready_rises++;
                    end
                end
            end
            accepted_last_edge = req;
        end

    // RULE MONITORS
    // independent of the model
    realtime    edge_time;
    realtime    request_time;
    int         request_channel;  // -1 when no request since reset
    logic       request_at_edge;
    logic [3:0] last_sel;
    logic       last_ready;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            request_channel = -1;
            request_at_edge = 1'b0;
        end else begin
            edge_time       = $realtime;
            request_at_edge = req;
            edges++;
            if (req) begin
                request_time    = $realtime;
                request_channel = channel;
            end
        end

    always @(negedge rst_n) begin
        #0.5;
        check(sel === 4'b0000 && ready === 1'b0,
              $sformatf("rst_n did not clear the outputs at once (sel %b, ready %b)", sel, ready));
    end

    // COMPARISON AT EVERY EDGE
    // Outputs are undefined until the first reset, so comparison starts there.
    task automatic compare;
        compares++;
        check(sel === model_sel, $sformatf("sel %b, model %b", sel, model_sel));
        check(ready === model_ready, $sformatf("ready %b, model %b", ready, model_ready));
        check($onehot(sel) || (sel === 4'b0000 && !running),
              $sformatf("sel %b is neither one-hot nor reset", sel));

        if (clk && rst_n) begin
            if (sel !== last_sel && sel !== 4'b0000) begin
                check(ready === 1'b0, $sformatf("ready high on sel %b, which has just changed", sel));
                check(request_at_edge || last_sel === 4'b0000,
                      $sformatf("sel changed from %b to %b without a request", last_sel, sel));
            end
            if (ready === 1'b1 && last_ready !== 1'b1) begin
                check(request_channel >= 0 && sel === 4'b0001 << request_channel,
                      $sformatf("ready rose on sel %b, not the last request (channel %0d)",
                                sel, request_channel));
                check(edge_time - request_time >= SETTLE_NS - 0.001,
                      $sformatf("ready came %0.1f ns after the request", edge_time - request_time));
            end
            last_sel   = sel;
            last_ready = ready;
        end
    endtask

    always @(clk) begin
        #1;
        if (started) compare();
    end

    // STIMULUS
    // Every task starts and ends at a falling edge.
    function automatic int draw(input int range);
        draw = $unsigned($random(seed)) % range;
    endfunction

    task automatic idle(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic request(input logic [1:0] target);
        req     = 1'b1;
        channel = target;
        @(negedge clk);
        req     = 1'b0;
        channel = ~target;
    endtask

    task automatic assert_reset(input int count);
        #(period_ns / 4.0) rst_n = 1'b0;
        idle(count);
    endtask

    // request_edge counts rising edges after rst_n rises, 0 for none
    task automatic release_reset(input int request_edge, input logic [1:0] target);
        if (request_edge == 1) begin
            req     = 1'b1;
            channel = target;
        end
        #(period_ns / 4.0) rst_n = 1'b1;
        @(negedge clk);
        req = 1'b0;
        if (request_edge > 1) begin
            idle(request_edge - 2);
            request(target);
        end
    endtask

    task automatic directed(input real clock_ns);
        assert_reset(3);
        period_ns = clock_ns;
        idle(3);

        // no ready without a request
        release_reset(0, 2'd0);
        idle(3 * settle_cycles);

        // one request
        request(2'd2);
        idle(settle_cycles + 5);

        // back to back
        request(2'd0);
        request(2'd1);
        request(2'd3);
        request(2'd3);
        request(2'd2);
        idle(settle_cycles + 5);

        // during settling
        request(2'd1);
        idle(settle_cycles / 2);
        request(2'd3);
        idle(settle_cycles - 3);
        request(2'd0);
        idle(settle_cycles + 5);

        // same channel, while settling and once ready
        request(2'd0);
        idle(settle_cycles / 2);
        request(2'd0);
        idle(settle_cycles + 5);
        request(2'd0);
        idle(settle_cycles + 5);

        // one edge before, at and after the edge at which ready rises
        for (int offset = -1; offset <= 1; offset++) begin
            request(2'd1);
            idle(settle_cycles - 1 + offset);
            request(2'd2);
            idle(settle_cycles + 5);
        end

        // reset during a count and with ready high
        request(2'd3);
        idle(settle_cycles / 2);
        assert_reset(2);
        release_reset(0, 2'd0);
        idle(2 * settle_cycles);
        request(2'd1);
        idle(settle_cycles + 5);
        assert_reset(1);
        release_reset(0, 2'd0);
        idle(2 * settle_cycles);

        // a request at each of the first edges after release
        for (int request_edge = 1; request_edge <= SYNC_STAGES + 1; request_edge++) begin
            assert_reset(2);
            release_reset(request_edge, 2'd2);
            idle(2 * settle_cycles);
        end

        // a lost request, then an accepted one
        assert_reset(2);
        release_reset(1, 2'd3);
        idle(3);
        request(2'd1);
        idle(settle_cycles + 5);
    endtask

    task automatic random_requests(input real clock_ns, input int count);
        int stop;
        int action;

        assert_reset(2);
        period_ns = clock_ns;
        idle(2);
        release_reset(0, 2'd0);

        stop = edges + count;
        while (edges < stop) begin
            action = draw(100);
            if (action < 3) begin
                assert_reset(1 + draw(4));
                release_reset(draw(SYNC_STAGES + 2), draw(4));
            end else begin
                request(draw(4));
                if (action < 20)
                    idle(0);
                else if (action < 60)
                    idle(draw(settle_cycles));
                else
                    idle(settle_cycles + draw(settle_cycles));
            end
        end
    endtask

    task automatic require(input int count, input string what);
        check(count > 0, {"never exercised: ", what});
    endtask

    initial begin
        settle_cycles = dut.SETTLE_CYCLES;
        check(settle_cycles * FAST_NS >= SETTLE_NS,
              $sformatf("a count of %0d cycles is shorter than 2 us at 50 MHz", settle_cycles));
        @(negedge clk);

        directed(FAST_NS);
        directed(SLOW_NS);
        random_requests(FAST_NS, RANDOM_FAST);
        random_requests(SLOW_NS, RANDOM_SLOW);
        idle(2);

        // COVERAGE
        require(accepted, "accepted request");
        require(lost, "request lost at reset release");
        require(back_to_back, "requests on consecutive edges");
        require(during_settling, "request during settling");
        require(same_channel, "request for the selected channel");
        require(at_ready_edge, "request at the edge at which ready rises");
        require(after_ready, "request with ready high");
        require(ready_rises, "ready rising");
        require(slow_ready_rises, "ready rising at 20 MHz");
        require(reset_in_count, "reset during a count");
        require(reset_with_ready, "reset with ready high");
        check(edges >= RANDOM_FAST + RANDOM_SLOW, $sformatf("only %0d rising edges", edges));
        check(compares >= 2 * edges - 2, $sformatf("%0d comparisons over %0d rising edges", compares, edges));

        $display("checks: %0d over %0d rising edges, %0d ready rises", checks, edges, ready_rises);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
