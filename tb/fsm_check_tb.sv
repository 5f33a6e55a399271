// ----------------------------------------------------------------------------
// fsm_check_tb.sv    self-checking bench of the FSM around the ideal model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fsm_check_tb;

    localparam real    PERIOD_NS = 800.0;
    localparam real    LSB       = 1.0 / 1024;
    localparam integer SWEEP     = 1200;
    localparam integer PERIODS   = 50;

    // Enable bits of cyclic_fsm
    localparam int SW_A    = 0;
    localparam int SW_B    = 1;
    localparam int SW_RP   = 2;
    localparam int SW_RN   = 3;
    localparam int SW_RZ   = 4;
    localparam int SW_X    = 5;
    localparam int SW_C1CM = 6;
    localparam int SW_C2CM = 8;
    localparam int SW_C2Y  = 9;
    localparam int SW_CDCM = 11;
    localparam int SW_CDX  = 12;
    localparam int SW_NRM  = 13;
    localparam int SW_CRS  = 14;

    // Groups in the order of the enable bits
    const string GROUP_NAMES[19] = '{
        "a", "b", "rp", "rn", "rz", "x", "c1cm", "u", "c2cm", "c2y",
        "cdy", "cdcm", "cdx", "nrm", "crs", "cx", "phr", "phc", "cmp"};

    // Steps in which each group is closed, bit s-1 for step s
    // The reference groups are closed in step 5 when Dk selects them.
    const logic [7:0] CLOSED_IN[19] = '{
        8'b0000_0001,   // a     1
        8'b1110_1110,   // b     2 3 4 6 7 8
        8'b0001_0000,   // rp    5, Dk = +1
        8'b0001_0000,   // rn    5, Dk = -1
        8'b0001_0000,   // rz    5, Dk = 0
        8'b1101_1111,   // x     1 2 3 4 5 7 8
        8'b0010_0000,   // c1cm  6
        8'b0000_0001,   // u     1
        8'b1100_1111,   // c2cm  1 2 3 4 7 8
        8'b0001_0000,   // c2y   5
        8'b1010_1000,   // cdy   4 6 8
        8'b1000_1000,   // cdcm  4 8
        8'b0010_0000,   // cdx   6
        8'b1101_1111,   // nrm   all but 6
        8'b0010_0000,   // crs   6
        8'b0010_0001,   // cx    1 6
        8'b0010_0010,   // phr   2 6
        8'b0100_0100,   // phc   3 7
        8'b0100_0100    // cmp   3 7
    };

    const string STEP_NAMES[8] = '{
        "sample", "hold", "compare", "store", "transfer", "restore", "residue", "store"};

    // Step of a period of the plan, 1 to 8
    // The plan gives period 49 (output) no step of its own, and the sample
    // step is expected there.
    function automatic integer step_of(input integer period);
        if (period <= 9 || period == PERIODS - 1) return 1;
        if (period == 10)                         return 2;
        if (period == 11)                         return 3;
        if (period == 12)                         return 4;
        return 5 + (period - 13) % 4;
    endfunction

    // Expected enables of a period, from the table above
    function automatic logic [18:0] expected_enables(input integer period, input integer decision);
        logic [18:0] closed;
        integer      step;
        step = step_of(period);
        for (int group = 0; group < 19; group++)
            closed[group] = CLOSED_IN[group][step - 1];
        closed[SW_RP] = closed[SW_RP] && decision > 0;
        closed[SW_RN] = closed[SW_RN] && decision < 0;
        closed[SW_RZ] = closed[SW_RZ] && decision == 0;
        return closed;
    endfunction

    // Closed pairs that short vin, a reference, vcm, the summing node or the
    // OTA output to another of them
    function automatic string short_of(input logic [18:0] sw);
        logic [4:0] plate_l;
        plate_l = {sw[SW_A], sw[SW_B], sw[SW_RP], sw[SW_RN], sw[SW_RZ]};
        if ($countones(plate_l) > 1)                  return "C1.l to two of vin, y, vrefp, vrefn, vcm";
        if (sw[SW_X] && sw[SW_C1CM])                  return "X and C1CM, summing node to vcm";
        if (sw[SW_C2CM] && sw[SW_C2Y])                return "C2CM and C2Y, OTA output to vcm";
        if (sw[SW_CDCM] && sw[SW_CDX])                return "CDCM and CDX, summing node to vcm";
        if (sw[SW_NRM] && sw[SW_CRS])                 return "NRM and CRS, OTA outputs together";
        return "";
    endfunction

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    real  vin = 0.0;
    logic [9:0] code;
    logic done;

    cricyc_model dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .vin   (vin),
        .code  (code),
        .done  (done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    real    inputs[$];
    integer failures = 0;
    integer converted = 0;
    integer shorts = 0;
    integer code_misses = 0;
    integer enable_misses = 0;
    integer decision_misses = 0;
    integer periods_compared = 0;
    integer periods_since_done = 0;

    // Schedule of the plan, counted from the release of rst_n
    integer period = 0;
    integer decision = 0;

    function automatic integer ideal_code(input real v);
        real level;
        level = $floor(1024.0 * v + 512.25);
        if (level < 0.0)    return 0;
        if (level > 1023.0) return 1023;
        return $rtoi(level);
    endfunction

    // Inputs
    initial begin
        inputs.push_back(0.0);
        inputs.push_back(0.5);
        inputs.push_back(-0.5);
        inputs.push_back(0.525);
        inputs.push_back(-0.525);
        inputs.push_back(0.5 - 0.3 * LSB);
        inputs.push_back(-0.5 + 0.3 * LSB);
        for (int side = -1; side <= 1; side += 2) begin
            inputs.push_back(side * 0.125);
            inputs.push_back(side * 0.125 + 0.3 * LSB);
            inputs.push_back(side * 0.125 - 0.3 * LSB);
            inputs.push_back(side * 0.125 + 1.0e-6);
            inputs.push_back(side * 0.125 - 1.0e-6);
        end
        for (int k = 0; k < SWEEP; k++)
            inputs.push_back(-0.53 + 1.06 * (k + 0.37) / SWEEP);
    end

    // Conversions
    initial begin
        #1;
        vin = inputs[0];
        #(2 * PERIOD_NS);
        rst_n = 1'b1;
        en    = 1'b1;
    end

    always @(posedge clk) begin
        if (rst_n) begin
            periods_since_done = periods_since_done + 1;
            if (periods_since_done > PERIODS + 1) begin
                $display("fsm_check: no done pulse for %0d periods", periods_since_done);
                failures = failures + 1;
                periods_since_done = 0;
            end
        end
        if (done && converted < inputs.size()) begin
            periods_since_done = 0;
            if (code !== 10'(ideal_code(inputs[converted]))) begin
                failures    = failures + 1;
                code_misses = code_misses + 1;
                if (code_misses <= 20)
                    $display("fsm_check: vin %.7f V gave code %0d, ideal %0d",
                             inputs[converted], code, ideal_code(inputs[converted]));
            end
            converted = converted + 1;
            if (converted < inputs.size())
                vin = inputs[converted];
            else begin
                $display("fsm_check: %0d conversions, %0d code misses, %0d switch shorts",
                         converted, code_misses, shorts);
                $display("fsm_check: %0d periods compared, %0d enable mismatches, %0d comparator pairs with no decision",
                         periods_compared, enable_misses, decision_misses);
                if (periods_compared != PERIODS * converted) begin
                    $display("fsm_check: %0d periods compared for %0d conversions",
                             periods_compared, converted);
                    failures = failures + 1;
                end
                $display("failures = %0d", failures);
                $finish;
            end
        end
    end

    // Enables of every step, 1 ns after the edge
    always @(posedge clk) begin
        #1;
        if ($isunknown(dut.sw)) begin
            failures = failures + 1;
            $display("fsm_check: unknown enables %b at %0t", dut.sw, $time);
        end
        if (short_of(dut.sw) != "") begin
            shorts   = shorts + 1;
            failures = failures + 1;
            if (shorts <= 20)
                $display("fsm_check: %s at %0t ns", short_of(dut.sw), $time);
        end
    end

    // Every enable against the plan
    task automatic compare_enables;
        logic [18:0] expected;
        expected = expected_enables(period, decision);
        periods_compared = periods_compared + 1;
        for (int group = 0; group < 19; group++)
            if (dut.sw[group] !== expected[group]) begin
                failures      = failures + 1;
                enable_misses = enable_misses + 1;
                if (enable_misses <= 10)
                    $display("fsm_check: period %0d (%s), %s is %b, plan %b, vin %.7f V",
                             period, STEP_NAMES[step_of(period) - 1], GROUP_NAMES[group],
                             dut.sw[group], expected[group], inputs[converted]);
            end
    endtask

    // Period 0 of the first conversion starts at the release.
    always @(posedge rst_n) begin
        #1;
        compare_enables();
    end

    // Decisions are read from the comparators at the end of steps 3 and 7.
    // An unknown output, or hi without lo, has no decision in the plan and fails.
    always @(posedge clk) begin
        if (rst_n) begin
            if (step_of(period) == 3 || step_of(period) == 7) begin
                decision = (dut.hi && dut.lo) ? 1 : (!dut.hi && !dut.lo) ? -1 : 0;
                if ($isunknown({dut.hi, dut.lo}) || (dut.hi && !dut.lo)) begin
                    failures        = failures + 1;
                    decision_misses = decision_misses + 1;
                    if (decision_misses <= 5)
                        $display("fsm_check: comparators hi %b, lo %b at the end of period %0d",
                                 dut.hi, dut.lo, period);
                end
            end
            period = (period == PERIODS - 1) ? 0 : period + 1;
            #1;
            compare_enables();
        end
    end

endmodule
