// ----------------------------------------------------------------------------
// fsm_reset_tb.sv    random resets of the FSM in Icarus
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fsm_reset_tb;

    localparam int PERIOD_NS        = 800;
    localparam int RESETS           = 400;
    localparam int SEED             = 11;
    localparam int LONGEST_RUN_NS   = 120 * PERIOD_NS;
    localparam int LONGEST_HOLD_NS  = 5 * PERIOD_NS;
    localparam int SHORTEST_HOLD_NS = 10;

    // Groups A, X, U, C2CM, NRM and CX closed, every phase enable off
    localparam logic [18:0] SAMPLE_ENABLES = 19'b000_1010_0001_1010_0001;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        en    = 1'b1;
    logic        hi    = 1'b0;
    logic        lo    = 1'b0;
    logic [18:0] sw;
    logic [9:0]  code;
    logic        done;

    integer seed                = SEED;
    integer resets              = 0;
    integer checks              = 0;
    integer unknown_bits        = 0;
    integer state_misses        = 0;
    integer restart_misses      = 0;
    integer edges_since_release = -1;   // -1 until the first release

    cyclic_fsm dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .hi    (hi),
        .lo    (lo),
        .sw    (sw),
        .code  (code),
        .done  (done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    function automatic integer draw(input integer low, input integer high);
        draw = low + {$random(seed)} % (high - low + 1);
    endfunction

    // Comparator outputs
    // The latches settle about 1 ns after the falling edge, and hi implies lo.
    always @(negedge clk) begin
        #1;
        hi = draw(0, 2) == 0;
        lo = hi || draw(0, 1) == 1;
    end

    // Output checks
    task automatic check_outputs;
        logic [29:0] outputs;
        outputs = {done, code, sw};
        checks = checks + 1;
        for (int bit_index = 0; bit_index < 30; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_bits = unknown_bits + 1;
        if (!rst_n && (sw !== SAMPLE_ENABLES || done !== 1'b0)) begin
            state_misses = state_misses + 1;
            if (state_misses <= 5)
                $display("at %0t ns with rst_n low: sw %b, done %b", $time, sw, done);
        end
    endtask

    // Every edge, after the registers have moved
    always @(clk) begin
        #0.1;
        check_outputs();
    end

    always @(negedge rst_n) begin
        #0.1;
        check_outputs();
    end

    // Schedule after a release: done in period 49 of every conversion
    always @(posedge clk) begin
        if (rst_n && edges_since_release >= 0) begin
            edges_since_release = edges_since_release + 1;
            #0.1;
            if (done !== (edges_since_release % 50 == 49)) begin
                restart_misses = restart_misses + 1;
                if (restart_misses <= 5)
                    $display("at %0t ns, edge %0d after release: done %b",
                             $time, edges_since_release, done);
            end
        end
    end

    // Reset pulses at random points of the conversion
    // A release never falls on a rising edge, because the SDC times rst_n as
    // launched from that edge.
    initial begin
        integer hold_ns;
        integer run_ns;
        for (resets = 0; resets < RESETS; resets = resets + 1) begin
            hold_ns = draw(SHORTEST_HOLD_NS, LONGEST_HOLD_NS);
            if (($time + hold_ns + PERIOD_NS / 2) % PERIOD_NS == 0)
                hold_ns = hold_ns + 1;
            #(hold_ns);
            rst_n = 1'b1;
            edges_since_release = 0;

            run_ns = draw(1, LONGEST_RUN_NS);
            #(run_ns);
            rst_n = 1'b0;
        end

        #(PERIOD_NS);
        $display("fsm_reset: %0d resets, %0d output checks", resets, checks);
        $display("fsm_reset: %0d unknown output bits, %0d sampling-state misses, %0d restart misses",
                 unknown_bits, state_misses, restart_misses);
        if (resets != RESETS || checks < RESETS * 4)
            $fatal(1, "fsm_reset: the bench did not run its resets");
        $display("unknown_outputs = %0d", unknown_bits + state_misses + restart_misses);
        $finish;
    end

endmodule
