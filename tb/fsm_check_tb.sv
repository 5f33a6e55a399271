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
    integer periods_since_done = 0;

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
                failures = failures + 1;
                if (failures <= 20)
                    $display("fsm_check: vin %.7f V gave code %0d, ideal %0d",
                             inputs[converted], code, ideal_code(inputs[converted]));
            end
            converted = converted + 1;
            if (converted < inputs.size())
                vin = inputs[converted];
            else begin
                $display("fsm_check: %0d conversions, %0d switch shorts", converted, shorts);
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

endmodule
